# tr_vswh_ripple: VSWH's settled level at the latch row (project row, at most 5 mV)

Attempts at the row where it is missed (sine, tt_27C_1v80 and ss_n40C_1v62). Figures are from the
schematic of pacel_bias and the drawn array (`signoff sim signoff/pacel.toml sine`).

## Before
30 mV at tt_27C_1v80 (1.253-1.283 V; sine, schematic of 6df2d5a): follower MPF 6 x W=8 L=0.5 lvt on MPT's 50 uA.

## Attempt 1: more follower current
Change: MPT 20 -> 72 units (50 -> 180 uA), MPF 6 -> 30 units (48 -> 240 um, the level shift's
density at 150 uA), MDD 1 -> 4 units (the wake-up sense diode, so that the boost threshold is
40 uA of follower current). The macro's tt active current rose from 1.431 to 1.560 mA.
After (sine, run 1 of this change, MPL W=8): 16.6 mV at tt_27C_1v80 (1.341-1.358 V), 14.3 mV at
ss_n40C_1v62 (1.387-1.402 V).
Read at every rising edge, VSWH is lowest near mid-scale (0.75-0.9 us and ~1.8 us) and highest
near the sine's peaks: the level follows the latch row's mean load, not a settling tail. With
MPF's ~0.25 kOhm (130-180 uA) 16 mV means the mean load moves by ~60-70 uA over the sine, three
times the 20 uA that bias_dc and bias_ripple assume. The first cut's 30 mV was the follower
running out of current (50 uA bias), held up by the wake-up boost.

Next: more current cannot reach 5 mV (it needs ~70 Ohm, ~0.5 mA in a weak-inversion follower;
the budget leaves 40 uA). A loop is needed: a flipped voltage follower (MPF's current held by a
sink, a PMOS shunt on VSWH driven from MPF's drain) or an error amplifier from A and VSWH onto
MPF's gate, compensated against the 79 pF on VSWH, and checked in `loops`. MPT can then go back
to ~50 uA.

## Attempt 2: the same follower, level shift MPL W=8 -> 11, MTOP W=1.9 -> 2.3 (for node X)
After (sine, run 2 of this change): 16.8 mV at tt_27C_1v80 (1.357-1.374 V), 14.5 mV at
ss_n40C_1v62 (1.401-1.416 V). Unchanged: the level shift only moves the level.

## Attempt 3: a loop: the follower flipped (constant follower current, a shunt from VDDA)
Change (pacel_bias): the follower MPF keeps its gate GF = A - V_SG(MPL) and its source on VSWH,
but its current is now held by a sink on its drain DF (MNS, 8 x W=4 L=1 on NR, 95-113 uA over
the corners), and VSWH is fed by a PMOS shunt from VDDA whose gate is DF (MSH, W=20 L=0.25). When
the latches draw more, VSWH and MPF's current start to fall, DF falls and MSH delivers the
difference, so MPF's V_SG, and VSWH = GF + V_SG, hold. Chosen over an error amplifier onto MPF's
gate: one local loop with a single internal node (DF) of ~0.1 pF, no extra branch current, and
MPF's current constant by construction; an amplifier would have had to drive MPF's gate (~1 pF at
the old size) with a pole above the loop's 0 dB crossing. With 79 pF on VSWH the output pole is
dominant and the loop's transconductance sets the impedance: ~0.25 kOhm before; 46-111 Ohm at
1 MHz over the corners and loads of vswh_loop, the highest at ff 85 C with 10 uA of load, where
the loop gain is lowest (19 dB). Sizes and the reasons are in the schematic; in short:
- MPF 30 -> 8 units (lvt W=8 L=0.5), n-well on VSWH through MWS (MUW holds it at VDDA in
  power-down): keeps VSWH's level and its fall from ss to ff (PACEL notes, flipped follower level).
- MSH regular-Vt L=0.25: its V_SG at ff 85 C leaves MPF ~0.33 V of V_SD, where VDDA - VSWH is
  0.65 V. At wake-up it is also the boost: DF is low until VSWH reaches its level.
- RZ 40 kOhm + CZ 3.6 pF from DF to VDDA: a zero under the output pole, DF's pole above the
  crossing.
- MDU, a diode under the power-down pull-up MUD: DF rests ~0.24 V below VDDA, so MPF is held off
  with VSWH at VSSA (PACEL notes, flipped follower power-down current).
- MPL W=13 -> 52 at 20 uA (MPA 4 -> 10 units, MNG 1 -> 4 pairs): GF's lower impedance against MPF's
  gate-source coupling (3-4 deg of margin; at ff 85 C the excursion in a design-aid transient rose
  ~15% with MPL at 5 uA). It costs ~0.55 uA of power-down leakage (MPL, lvt, between GF at VDDA and
  A at VSSA).
- Removed: MPT and its bias line (MPTD, MNT, MUT), the sense diode MDD and the boost MBS with its
  sense and inverter (MDM, MDP, MDI, MGP, MGU, MDOP).
- Loop gain: new bench vswh_loop (return ratio at the node pair DF, VSWH, with the 79 pF, the strap,
  the 3.6 pF at the latch row and 22 latches, mean loads 10, 50 and 120 uA) and project row
  tr_pm_vswh (at least 60 deg). The node pair's return ratio is one stability function of the
  loop, not the return ratio of one device: a hand-run deck that broke the loop at MSH's gate
  (tt_27C_1v80, light load; not kept as a bench) read about 65 deg where the bench's method reads
  about 10 deg more, so the row's 60 deg has less margin by that measure. Not run at the other
  corners and loads.

Figures (`signoff sim signoff/pacel.toml BENCH --corner ...`, schematic leaves, extracted array,
2026-12-23). Before: the clean-clone CI run of 2026-12-22 (the datasheet's figures). Run 1: the
loop's first schematic (RZ 40 kOhm, MWS L=0.15, DF pulled to VDDA in power-down). Run 2: with the
drain switch MSF and RZ 30 kOhm (not kept: ff excursion 5.18 mV; PACEL notes, flipped follower
power-down current). Final: the committed schematic (RZ 40 kOhm, MWS L=0.25, MDU, no MSF), run 3.
An empty cell was not run.

| figure | corner | before | run 1 | run 2 | final |
|---|---|---|---|---|---|
| sine.vswh_pp_mv | tt_27C_1v80 | 17.27 | 2.906 | 3.398 | 2.977 |
| sine.vswh_pp_mv | ss_n40C_1v62 | 14.58 | 3.003 | 3.300 | 3.047 |
| sine.vswh_pp_mv | ff_85C_1v98 | 19.47 | 4.319 | 5.185 | 4.366 |
| sine.err_pct_fs | tt_27C_1v80 | 0.819 | 0.8248 | 0.8247 | 0.8243 |
| sine.err_pct_fs | ss_n40C_1v62 | 0.950 | 0.9525 | 0.9529 | 0.9533 |
| sine.err_pct_fs | ff_85C_1v98 | 0.767 | 0.7655 | 0.7662 | 0.7659 |
| sine.node_x_min_v | tt_27C_1v80 | 0.486 | 0.4893 | 0.4900 | 0.4892 |
| sine.node_x_min_v | ss_n40C_1v62 | 0.453 | 0.4543 | 0.4561 | 0.4545 |
| sine.node_x_min_v | ff_85C_1v98 | 0.507 | 0.5104 | 0.5116 | 0.5105 |
| sine.i_vdda_ma (tr_active_current) | tt_27C_1v80 | 1.571 | 1.5434 | 1.5434 | 1.5434 |
| wakeup.t_wake_us | ff_85C_1v98 | 1.289 | 1.182 | 1.196 | 1.182 |
| wakeup.i_pd_ua | ff_85C_1v98 | 1.347 | 2.963 | 1.153 | 1.904 |
| wakeup63.t_wake_us | ff_85C_1v98 | 1.587 | 1.259 | 1.260 | |
| wakeup63.t_wake_us | ss_n40C_1v62 | 0.979 | | | 0.925 |
| settle.on_off_skew_ps | ff_85C_1v98 | 5.90 | 5.064 | | 5.070 |
| vswh_loop.pm_deg (tr_pm_vswh) | tt_27C_1v80 | | | 68.88 | 68.74 |
| vswh_loop.pm_deg (tr_pm_vswh) | ss_n40C_1v62 | | | 77.93 | 77.79 |
| vswh_loop.pm_deg (tr_pm_vswh) | ff_85C_1v98 | | | 73.79 | 72.19 |

Result: tr_vswh_ripple is met at every corner with the final schematic: 2.98 mV at tt_27C_1v80,
3.05 mV at ss_n40C_1v62, 4.37 mV at ff_85C_1v98. The binding corner is
ff 85 C, where VDDA - VSWH (0.65 V) leaves MPF the least V_SD under MSH's V_SG and the loop gain is
lowest; 0.6 mV of margin. The rows the change touches hold: node X (lowest at ss), the on/off skew at
ff (5.07 ps, from 5.90: VSWH's level sits where the old follower's sat under the sine's mean load,
~12 mV under its bias_dc level), wake-up (the shunt is the boost), the tt active current (1.543 mA,
from 1.571: the shunt supplies only the load and MPF's ~100 uA, where MPT supplied 180 uA always)
and the power-down current at ff, by 0.1 uA (1.904 uA: MPL's leakage at 20 uA). Not run with the
final schematic: wakeup at ss_n40C_1v62 and tt_27C_1v80, wakeup63 at tt_27C_1v80, settle at tt and
ss, and the other benches (powerup, unit_mc, loops, model); the next full CI run reads them.
