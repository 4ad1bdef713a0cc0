# The op-amp's operating point needs ngspice's true gmin stepping

**Seen.** Every deck that holds pacel_opamp logs "Warning: Dynamic gmin stepping failed" at its
operating point, then "Note: True gmin stepping completed" (signoff sim, signoff's header and
start-up file, 2026-12-22): the block bench opamp_dc at tt_27C_1v80 and ss_n40C_1v62 in 3 of its 3
operating points (codes 0, 63, 32), at ff_85C_1v98 in none; opamp_ol, opamp_loops and core_dc at
tt; the whole-circuit sine at tt, the model's settle deck and the transistor ramp of model_vs_tr at
tt. The bias and latch block benches (bias_dc, latch_dc) and latch_skew_mc, which hold no op-amp,
converge at the first try. The points found are the intended ones: output common mode within
2.4 mV of VOCM and the differential output within 1 mV of the ideal at code 32 (opamp_dc, ss).
The same on 2026-12-23 (opamp_dc, signoff sim, schematic): 3 of 3 at tt and ss, 0 of 3 at ff; at
ff, too, plain Newton fails first and dynamic gmin stepping completes. opamp_ol (3 of 3) and
opamp_loops (7 of 7) at ss and each of opamp_offset's 30 runs at ss log it as well.

**Cause.** ngspice's gmin stepping starts in the op-amp's latched state, and that branch ends in a
fold before the stepped conductance reaches zero. Dynamic gmin stepping puts a conductance G from
every node to ground, solves at G = 1 mS, 100 uS and 10 uS, then walks G down, each step starting
from the last solution. At G of 1-10 uS the solution is the latched state (PACEL notes, op-amp
latched operating point): outputs and summing nodes near VDDA, the input pair and the CMFB's sense
half cut off, CMN at VSSA, so the loads are off as well, and X and Y are held only by G and by the
few uA of the anti-latch pull-ups MIP/MIN. That state stays a DC solution only while G holds X down
against MIP/MIN. At G = 1.55 uS (tt) and 1.01 uS (ss) the branch folds back. Dynamic gmin stepping
cannot pass a fold: its step shrinks until it gives up. True gmin stepping steps the devices' gmin
as well, so it takes another path, and one of its steps lands on the intended branch. At ff a step
of the dynamic stepping lands there by chance. Deleting single devices changes only whether one step
lands past the fold, which is why such deletions looked erratic. Reading (not measured): the fold
belongs to the common-mode latch, a positive loop (outputs, summing nodes, starved pair, X,
drivers) whose gain at G of a few uS is far above 1. No one device causes it. A stronger anti-latch
moved the fold in the copies run here and did not remove it. With 100 kOhm from each of 28 op-amp
nodes to VSSA the circuit has two DC solutions at tt, the latched one and the intended one. Real
leakage is orders of magnitude smaller, but only the anti-latch's few uA keep the latched state away.
Why plain Newton fails from ngspice's initial guess was not traced.

**Fix.** None adopted. The item stays open (signoff/pending, row opamp_op_convergence). The
bistability needs about 1.5 uS of conductance from every node to ground, far beyond any real
leakage, and the start-up latch that it resembles is held off by the threshold anti-latch (the
powerup bench's rows at every corner); the one change tried, below, removed the failed stepping
from the op-amp's block decks but not from the whole-circuit decks, and cost 13 dB of open-loop
gain at ss, so it was not taken into the product. A third try, the same bypass into the cascodes'
sources with no device body left on TAIL, cleared the block decks but not the whole-circuit loops
and settle decks at tt and ss, and moved GBW by -7% to +28% over the corners; not adopted either
(PACEL attempts, the op-amp's operating point without failed gmin stepping).

**Tried: a tail bypass (schematic, in a copy of the tree; not adopted).** Two lvt PMOS, M1BP and M1BN (50/1.5 um, the pair's L, n-well on
VDDA), run from TAIL into XP and XN with their gates at VB. VB is a replica of the input common mode
at which the tail runs out of V_SD: VB = VDDA - I R - V_SG, from RVB (high-poly, 28 kOhm), an lvt
diode MVB (3.8/1.5 um) at the bypass's density with the whole tail, and a sink MVS (2/2 um on NRB,
2.2-2.8 uA). As the input common mode nears VB, the bypass takes the tail's current from the pair
and puts it into X. So the current into X no longer falls as the pair starves, and the common-mode
loop through R_f and the summing nodes keeps no positive gain: the latched state is no DC point.
This is the second way named before: keep the current into X from starving, not the pair. A second
CMFB pair (VCMS against VOCM) feeding X was not built. Such a pair is saturated ~0.1 V above VOCM,
so its current into X is flat over the range where the input pair starves (1.1-1.4 V at tt, 0.8-1.0
V at ss). The current into X would still fall by the pair's 35 uA there, and the fold would stay.
The bypass hands on just what the pair loses.
- Sweep of the input common mode with the outputs held at 0.65 V (hand-run deck, schematic cells):
  the current into each X falls from 31.0 to 26.9 uA (ss) and from 34.6 to 29.6 uA (tt) as the
  inputs rise from 0.6 V to VDDA. Without the bypass it fell to 0 by 1.2 V (ss) and 1.6 V (tt).
- VB is 1.06 V at tt, 0.72 V at ss, 1.39 V at ff (opamp_dc copy, code 32). In operation the bypass
  carries < 0.0001 uA at tt and ff, and 1.1 of the pair's 31 uA at ss with the inputs at 0.65 V. 28
  kOhm puts the tail's V_SD at 0.07 V (ss) once the bypass carries it all. With 49 kOhm the bypass
  took 4.6 uA in operation at ss.
- Drains on X, not on the pair's drains: on the gmin path VB and TAIL sag, and with the drains on DP
  the PMOS cascodes starved (100 kOhm copy, ss: DP 1.04 V against a cascode V_th of 1.14 V).
- n-well on VDDA, not TAIL. In the first version the well was on TAIL, and the common-mode margin
  fell from 66.3 to 62.7 deg (tt) and from 63.8 to 59.6 deg (ff) (opamp_loops), and opamp_offset at
  tt still failed.
- Cost: 2.5 uA at tt (opamp_dc: 816.2 against 813.6 uA). In power-down the branch is off with NRB,
  as MNT is (opamp_pd).
- The threshold anti-latch (MCM, MTH, MIP, MIN, MSD, MTS, MAL) stays as it was.

What the bypass does not fix: whole-circuit decks (real bias and array) still fail dynamic gmin
stepping in loops at tt and ss and in opamp_offset at ss. The cause here is the stepping's own
conductance, not a latch. Dynamic gmin stepping puts G on each device's internal nodes as well, and
the kit's FET models have three internal body nodes each (rbodymod = 1). The pair's, the cascodes'
and (in the first version) the bypass's n-wells are on TAIL, and at G = 1.3 uS they took 35 uA from
TAIL at 1.14 V, as a conductance of 23 G (opamp_offset copy, tt). Near G = 1-2 uS that is most of
the tail current. It also behaves as a resistive tail: the current lost grows with TAIL, which
follows the input common mode, so on the gmin path the pair's current again falls as the inputs
rise. Along that path, X's own G keeps the loads near cut-off, so the CMFB is at the edge of its
range with little gain. The G-made positive loop then wins and the branch folds (loops copy, tt,
VOCM from an ideal source: fold at 1.399 uS, CMFB at CMN 0.06-0.09 V, VCMS 0.22-0.25 V above VOCM,
and the bypass carrying 7-8 uA). In the whole circuit the bias's outputs drift with G too: VOCM sits
at 0.1-0.35 V on the path. In opamp_offset at tt (first version), an ideal VOCM, IBOA or pair of
bleeds, any one of them, removed the fold. In loops at ss an ideal VOCM did, with 11 steps retried
(the copy with the bypass). In loops at tt it did not. Twice the CMFB's degeneration (76 kOhm) did not remove
the fold at tt or ss (loops copies).

**Run of the tried bypass.** `signoff sim`, schematic, 2026-12-23. Before is the product's op-amp; after is the
copy with the bypass (n-wells on VDDA). The gmin lines are per deck, "failed" meaning "Dynamic gmin
stepping failed" followed by "True gmin stepping completed". opamp_latch and opamp_pd print no gmin
line before or after.

| deck, corner | before | after |
|---|---|---|
| opamp_dc tt / ss / ff | failed 3 of 3 / 3 of 3 / 0 of 3 | 0 of 3 at each |
| opamp_ol tt / ss / ff | failed 3 / 3 / 0 of 3 | 0 of 3 at each |
| opamp_loops tt / ss / ff | failed 7 / 7 / 0 of 7 | 0 of 7 at each |
| loops (whole circuit) tt / ss / ff | failed 7 / 7 / 0 of 7 | failed 7 / 7 / 0 of 7 |
| opamp_offset, --samples 0, tt / ss / ff | failed 1 / 1 / 0 of 1 | 0 / 1 / 0 of 1 |
| settle tt | failed 2 of 2 | 0 of 2 |
| powerup ss | dynamic stepping completed (1 of 1) | no gmin line (initial transient solution by Newton) |

| figure (bench) | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| a0_db (opamp_ol) | 93.47, 93.47 | 102.44, 88.96 | 80.30, 80.30 |
| gbw_mhz (opamp_ol) | 35.9, 35.9 | 42.0, 40.2 | 31.6, 31.6 |
| en_100k_nv (opamp_ol) | 16.10, 16.10 | 13.67, 14.04 | 19.32, 19.32 |
| pm_dm_deg (opamp_loops) | 78.7, 78.6 | 86.5, 86.2 | 72.3, 72.2 |
| pm_cm_deg (opamp_loops) | 66.3, 65.8 | 70.3, 70.8 | 63.8, 63.4 |
| tr_pm_iv (loops) | 79.57, 79.45 | 87.60, 87.29 | 72.70, 72.60 |
| tr_pm_cm (loops) | 65.97, 65.46 | 70.26, 70.71 | 62.03, 61.57 |
| voc_err_mv at code 32 (opamp_dc) | 0.22, 0.22 | 2.33, 2.06 | -1.03, -1.03 |
| i_opamp_ua (opamp_dc) | 813.6, 816.2 | 773.7, 776.0 | 846.9, 849.7 |
| t_rec_ns (opamp_latch) | 444, 448 | 337, 293 | 1018, 1035 |
| i_pd_ua (opamp_pd) | 0.0040, 0.0041 | 0.00003, 0.00004 | 1.089, 1.093 |
| t_wake_ns (opamp_pd) | 216.5, 211.5 | 304.5, 285.5 | 150.8, 146.7 |
| out_offset_mv (opamp_offset, no mismatch) | 0.0006, 0.0006 | 0.0002, 0.0011 | 0.0021, 0.0021 |
| ocm_err_mv, vout_err_mv (powerup) | not run | 2.51, 4.26 -> 2.22, 4.32 | not run |
| tail_headroom_mv (settle) | 473.3, 473.3 | not run | not run |

The gain lost at ss (102.4 to 89.0 dB open loop; opamp_loops 99.5 to 86.1 dB at codes 0 and 63) is
the bypass's output conductance at X, where it carries 1.1 uA. With its n-well on TAIL it was 84.9
dB. The loops deck's tr_full_scale misses at ss (+9.9%) and ff (-11.4%) before and after alike; the
op-amp is not its cause.

Hand-run copies (signoff's header and start-up file), diagnostics in the copy only:
- opamp_dc, `set ngdebug`, the copy with the bypass, codes 0, 63 and 32: 10, 18 and 12 steps retried in all
  at tt, ss and ff, against 46 and 53 at tt and ss before, which ended in the fold. The crossing is
  steep but has no fold. With `.option gshunt` at code 32 the outputs leave the high state once and
  stay near VOCM below it: tt, 1.77 V at 3 uS, then 0.83, 0.80 and 0.70 V at 2, 1.8 and 1 uS; ss,
  1.61 V at 2 uS, then 1.59, 0.70, 0.64 and 0.69 V at 1.6, 1.5, 1.4 and 1 uS.
- 100 kOhm from each of the op-amp's internal nodes to VSSA (23 nodes before, 25 after), code 32. At
  tt the stepping ends on the intended point (outputs 0.69/0.70 V; before, 1.80 V). At ss both
  versions end at 1.62 V, with the op-amp's own bias nodes pulled down (first version: tail 22 of 62
  uA, VB 0.31 V). At ff both end at 0.01 V, with MIP firing because its resistor pulls PCI to 0.57
  V. At ss and ff this test loads the op-amp's bias nodes (TBG, NRB, VB, PCI) more than its
  common-mode loop, so it does not settle the question there.
- Not run: opamp_offset's 30 mismatch samples; settle at ss and ff; powerup at tt and ff; the model,
  sine and ramp decks; core_dc.

**Runs before the fix (2026-12-23).** Except for the first, the runs below are hand-run copies of opamp_dc's run.sp (signoff's
header and start-up file, schematic netlist, code 32 unless named), with diagnostics added to the
copy only.
- opamp_dc, signoff sim, 2026-12-23: "Dynamic gmin stepping failed" at 3 of 3 points at tt and ss,
  0 of 3 at ff; figures as on 2026-12-22 (tt code 32: outputs 0.6541/0.6463 V, voc_err 0.22 mV).
- `set ngdebug`, so ngspice prints each step. tt: the dynamic steps at 1 mS, 100 uS and 10 uS
  converge. Of its 28 steps, 12 are retried with a smaller factor, until the factor is below 1.00005
  at G = 1.5508 uS ("Last gmin step failed"). True gmin stepping retries at 1.0, 2.37, 3.28 and
  4.18 uS, then converges from 4.44 uS down to 1 pS. ss: the same, with the fold at 1.0136 uS.
  ff: steps between 2.4 and 1.2 uS are retried, then one lands and the stepping completes.
- `.option gshunt=G`, so the stepping ends at G. tt, at G = 10, 3, 1.7 and 1.56 uS: outputs 1.781,
  1.790, 1.793 and 1.739 V; X 0.24, 0.05, 0.11 and 0.65 V; CMN 0 V; pair drains 0 V; VCMS 0.81 to
  1.49 V. At 1.7 uS the input pair carries 0.1 nA and MIP carries 1.9 uA into XP. At 1.54 uS the
  dynamic stepping fails. ss, at G from 3 uS down to 1.02 uS: outputs 1.61 V, X 0 to 0.64 V, CMN 0 V.
- 100 kOhm from each of 28 op-amp nodes to VSSA, added in a copy of the cells file, tt: the stepping
  completes at outputs of 1.790/1.791 V, and a .nodeset from the intended point gives 0.702/0.695 V.
  With 333 kOhm, 1 MOhm or 10 MOhm both starts end on the intended branch.
- Copies of the cells file, tt. Without MPON the steps are identical to those above down to
  1.5522 uS, then one lands past the fold and the dynamic stepping completes. Without MPSD a step
  from 2.32 uS lands. Without all the PD NMOS the fold is at 2.2823 uS and the dynamic stepping fails.
- Anti-latch sizes, at codes 0, 63 and 32 at tt, ss and ff; ff completes in every copy. MAL at
  4/0.5 um: the dynamic stepping fails at 3 of 3 points (tt) and 1 of 3 (ss). MIP/MIN at 32/2 um:
  6 of 6. Both: 6 of 6, with the fold at 2.02 uS (tt). MIP/MIN at 800/2, MAL at 20/0.5, MTS at 30/1
  and MSD at 20/6 um: completes at 9 of 9. But at G from 2 to 100 uS the outputs sit at 0.01-0.08 V
  and X at 1.65-1.80 V (tt), and crossing near 1.47 uS (tt) and 1.09 uS (ss) took 7-10 retried
  steps.
- Not run: a trace of plain Newton from the initial guess; any circuit change beyond the sizes above;
  powerup, or any other bench, on a changed circuit.

**Earlier readings (2026-12-22).** With MIP/MIN held off, and with MAL held off, copies at ss still
needed true gmin stepping; `option itl1=1000` and the sparse solver did not help. A copy with the
CMFB opened at MCS's gate found no operating point and held both outputs at VDDA over the sweep (the
latched state without the CMFB). A closed-loop start with both outputs at 1.6 V (.nodeset, ss)
needed true gmin stepping and ended at the intended point.
