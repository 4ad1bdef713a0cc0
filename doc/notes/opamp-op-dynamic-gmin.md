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

**Fix.** None found. Making the anti-latch stronger is not a fix. At moderate sizes dynamic stepping
still fails. At an extreme size the path reaches the same fold from a second, low latched branch and
gets past it only by a lucky step, and such a pull-up would fight the loads. A fix has to remove the
bistability. One way gives the common-mode loop a path that lifts X while the sense half is cut off,
in proportion to the output common mode rather than at a threshold. The other keeps the input pair
from starving over the common-mode range the outputs can reach. Neither has been designed or run.
The item stays open (signoff/pending, row opamp_op_convergence).

**Run.** Except for the first, the runs below are hand-run copies of opamp_dc's run.sp (signoff's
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
