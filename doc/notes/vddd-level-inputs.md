# Power-down current: inverters on VDDA driven from VDDD levels

**Seen.** The datasheet gives VDDD, the encoder's supply, its own 1.62-1.98 V range, but every corner
set VDDD equal to VDDA, so no bench put a VDDD-level input below VDDA. pd_current (the power-down
phase of the wake-up decks alone, `signoff sim`, 2026-12-24, ff_85C_1v98, schematic leaves,
extracted array) on the tree before the fix: 9.409 uA from VDDA with VDDD at 1.62 V against
1.904 uA with VDDD at 1.98 V (tr_pd_current's limit 2 uA). An operating point of the same state
put the extra in the PD inverter of pacel_bias (MPI, 3.27 uA), the op-amp's PD inverter (MI1P,
2.47 uA), the clock gate's PD inverter (MPP, 0.11 uA) and 66 nA in each latch's data inverter
holding a high.

**Cause.** PD, CLK, E1[10:0] and E2[10:0] come at VDDD levels and drove gates on VDDA directly. A
high input at 1.62 V leaves a PMOS on 1.98 V with |V_GS| = 0.36 V, on at the fast corner: each such
inverter conducts from VDDA to VSSA for as long as the input stays high. In power-down PD stays
high, so every PD inverter conducts all the time; the data inverters conduct for the frozen ones.

**Fix.** Every VDDD-level input reaches VDDA through a level shifter, and no gate on VDDA sees a
VDDD level. pacel_ls (new leaf): an inverter on VDDD makes the complement, the true and the
complement drive the two NMOS of a cross-coupled hvt PMOS pair on VDDA, two inverters on VDDA
drive the load; one per data bit (22, in pacel_drivers, each loaded by one latch) and one for PD
(pacel_core: PDA for pacel_bias and pacel_opamp). pacel_clkdrv gates CLK with PD on VDDD, ahead of
its own shifter, so that in power-down the running clock moves nothing on VDDA (a shifter behind
the gate would switch ~10 fF at 64 MHz, ~1 uA). pacel_core has a VDDD pin; the benches feed it
from {vddd} through 0.5 ohm with 1 nF.

**Timing.** The shifters add stages to the clock: CLK to CKL falling (the latches sample) grew from
177 to ~235 ps and CLK to CKL rising (they close) from 169 to ~340 ps at tt (first-cut deck of the
clock driver and one data shifter, 130 fF on CKL). The closing edge goes through the shifter's PMOS
pull-up (MPX2), the slow edge of a cross-coupled pair: at ss -40 C it read 554 ps with a 1 um MPX2
and 468 ps with 2 um (VDDA 1.62 V, VDDD 1.62 V). The data must not reach the latch before it closes,
so pacel_ls has the same path: a data bit rising reaches D through MN1, MP2 and two inverters, as
CLK rising reaches CKL through MNA1, MPX2 and two inverters, and the two track at every corner and
split. One latch behind the new clock driver and pacel_ls took the old data until its input moved
more than ~100 ps before CLK rose, at tt, ff (both splits) and ss (first-cut deck); the encoder's
data move 0.3-1 ns after. The data settle ~6 ns before the sampling edge, so a shifter's delay and
its spread between elements do not reach the switching instant.

**After.** `signoff sim`, 2026-12-24, schematic leaves, extracted array, with the op-amp's stage-2
sources in regular Vt as well (PACEL notes, op-amp power-down leak):
- pd_current, ff_85C_1v98: 0.907 uA with VDDD at 1.62 V and 0.907 uA at 1.98 V (VDDD itself
  0.005 uA), before the op-amp's PD inverter pull-up went hvt; of it, 0.748 uA flows in the bias's
  MPL. With the pull-up in hvt: 0.870 uA at both VDDD levels (0.122 uA besides MPL); wakeup at
  ff_85C_1v98: i_pd_ua 0.870 (VDDD = VDDA), t_wake_us 0.993 (1.176 before).
- latch_skew_mc, nominal draw: 0.52 / 1.05 / 1.06 ps at tt / ss / ff (0.60 / 1.45 / 1.28 before);
  30 samples at tt (run one at a time from the run folder's decks, seeds 1-30): 9.60-16.67 ps
  (9.63-17.08 before), no failed crossing. CKL to crossing 351 ps at tt, unchanged in kind: the
  bench times from CKL.
- settle: t_settle_ns 4.905 / 2.934, on_off_skew_ps 3.44 / 5.18 at tt / ff (4.82 / 2.86 and
  3.65 / 5.07 before): the sampling edge is ~60-100 ps later from the CLK pin.
- sine, tt_27C_1v80: err_pct_fs 0.819 (0.824 before); i_vdda_ma 1.577 (1.543 before: the 10 uA of
  the op-amp's stage-2 reference and the shifters' switching). VDDA 1.98 V with VDDD 1.62 V:
  err_pct_fs 0.724; VDDA 1.62 V with VDDD 1.98 V: 0.956 (the run folder's decks rerun by hand, the
  measure as the bench's post line).

Rows tr_pd_current_vddd (VDDD at both ends), tr_sine_vddd_low and tr_sine_vddd_high (VDDA and VDDD
0.36 V apart, both ways) hold the split.
