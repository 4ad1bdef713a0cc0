# Bias: node X dipped below 0.45 V at the switching edges, and VSWH followed the code

**Seen.** In the whole circuit playing its sine (sine, `signoff sim`, tt_27C_1v80) node X of the
units sat at 0.46-0.48 V at the rising edges and dipped to 0.409 V for ~0.3 ns at each switching
edge, against 0.45 V (tr_node_x); bias_dc gave X 0.508 V there. VSWH at the latch row, read at every
rising edge, moved 30 mV (1.253-1.283 V) with the code, against 5 mV (tr_vswh_ripple).

**Cause.** Two things. The off-going switch's falling gate kicks X down through its gate-source
capacitance while the on-going gate is still short of VSWH: 60-70 mV of dip that the bias cannot
remove, so the settled level must sit higher. And the latch row loads VSWH much more than the
20 uA of bias_dc: with the follower bias raised to 180 uA (~0.25 kOhm) the settled level still
moves ~15 mV, lowest near mid-scale, so the mean load moves by ~60-70 uA over the sine. On 50 uA
the follower ran out of current and VSWH sat 30-60 mV below its bias_dc level, and X with it.

**Fix (node X).** The replica's X level XR is ~35 mV higher: MF W=8 -> 16 and MD L=0.5 -> 0.6
(XR 0.507 V at ss_n40C_1v62, 0.540 V tt, 0.561 V ff_85C_1v98, bias_dc). MTOP W=3 -> 2.3 takes most
of it back from VOCM. The level shift MPL W=8 -> 11 lifts VSWH, and the units' X, by 13 mV more
without moving VOCM. The follower bias MPT 50 -> 180 uA (72 units) with MPF 6 -> 30 units keeps
the follower in current under the real load; MDD 1 -> 4 units keeps the wake-up sense diode's
threshold at 40 uA of follower current. The macro's tt active current is 1.559 mA (was 1.431 mA).

| run | node_x_min_v | vswh_pp_mv | vswh_spike_mv | vocm_v | vsum_v | i_vdda_ma | err_pct_fs |
|---|---|---|---|---|---|---|---|
| sine, tt_27C_1v80, schematic of 6df2d5a | 0.409 | 30 | | | | 1.431 | |
| sine, tt_27C_1v80, 180 uA follower, MPL W=8, MTOP W=1.9 | 0.4736 | 16.57 | 58.2 | 0.6538 | 0.6554 | 1.5604 | 0.90 |
| sine, ss_n40C_1v62, same | 0.4375 | 14.31 | 47.9 | 0.6394 | 0.6435 | 1.5006 | 1.145 |
| sine, tt_27C_1v80, final (MPL W=11, MTOP W=2.3) | 0.4864 | 16.78 | 59.5 | 0.6638 | 0.6654 | 1.5594 | 0.895 |
| sine, ss_n40C_1v62, final | 0.4501 | 14.45 | 49.3 | 0.6496 | 0.6538 | 1.4991 | 1.144 |

bias_dc (summing nodes 0.65 V, 20 uA on VSWH), final schematic:

| corner | VSWH | VOCM | node X | XR | cascode V_DS | VOCM - X | bias VDDA |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 1.376 V | 0.664 V | 0.558 V | 0.540 V | 0.243 V | 0.105 V | 315.6 uA |
| ss_n40C_1v62 | 1.418 V | 0.650 V | 0.525 V | 0.507 V | 0.231 V | 0.124 V | 307.3 uA |
| ff_85C_1v98 | 1.334 V | 0.672 V | 0.576 V | 0.561 V | 0.245 V | 0.096 V | 321.2 uA |

unit_mc (samples 0): i_unit_ua 4.985 at tt_27C_1v80, 4.953 at ss_n40C_1v62, 5.011 at ff_85C_1v98.
bias_pd at ff_85C_1v98 (final schematic): power-down current of the bias 0.219 uA, array within 1% 0.647 us
after release; the wakeup bench (the whole macro's i_pd_ua) was not run.

**Open.**
- Node X at ss_n40C_1v62 clears 0.45 V by 0.1 mV. The sine at ff_85C_1v98 was not run.
- VOCM at ss_n40C_1v62 is 0.650 V: inside 0.60-0.68 V, above the 0.62-0.64 V aimed. The switch's
  V_DS (VOCM - X) is the other bound: 0.096 V at ff_85C_1v98 in bias_dc, under the 0.10 V aimed
  (the real load lowers X, so the sine gives a little more; not measured). The lvt MTOP's V_GS falls
  ~30 mV more than the switch's from ss -40 C to ff 85 C, so raising X at ss costs V_DS at ff; a
  MTOP that tracks the switch would free both.
- VSWH's settled level still moves 14-17 mV with the code (doc/attempts/tr_vswh_ripple.md).
