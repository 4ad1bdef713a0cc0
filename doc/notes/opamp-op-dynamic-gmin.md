# The op-amp's operating point needs ngspice's true gmin stepping

**Seen.** Every deck that holds pacel_opamp logs "Warning: Dynamic gmin stepping failed" at its
operating point, then "Note: True gmin stepping completed" (signoff sim, signoff's header and
start-up file, 2026-12-22): the block bench opamp_dc at tt_27C_1v80 and ss_n40C_1v62 in 3 of its 3
operating points (codes 0, 63, 32), at ff_85C_1v98 in none; opamp_ol, opamp_loops and core_dc at
tt; the whole-circuit sine at tt, the model's settle deck and the transistor ramp of model_vs_tr at
tt. The bias and latch block benches (bias_dc, latch_dc) and latch_skew_mc, which hold no op-amp,
converge at the first try. The points found are the intended ones: output common mode within
2.4 mV of VOCM and the differential output within 1 mV of the ideal at code 32 (opamp_dc, ss).

**Reading.** Two copies of opamp_dc at ss_n40C_1v62 with the op-amp's anti-latch pull-ups (MIP,
MIN) held off, and with the start-up detector's pull-down (MAL) held off, still needed true gmin
stepping in 2 of 2 and 2 of 3 points: neither anti-latch path is the cause.

Newton alone does not converge with 1,000 iterations allowed (`option itl1=1000`), and the sparse
solver fails as KLU does. A copy with the CMFB loop opened at its sense input (MCS's gate on a swept
source, 0.1-1.4 V, code 32, ss) found no operating point at its first point (dynamic, true gmin and
source stepping all failed); the sweep that followed sat with both outputs at VSSA at 0.1 V and at
VDDA from 0.2 V on. Read with care, since its start failed: without the CMFB, a rise of the output
common mode raises the summing nodes through R_f (the array's currents are fixed) and the outputs
with them, a positive common-mode path, so the stage has a latched branch beside its operating
point; the anti-latch circuits were designed against it in transient.

**Cause.** Not found. The difficulty lies in the main amplifier and its common-mode loop; a high-gain
fully differential stage whose common mode is set only through the CMFB is a known hard start for
Newton's method, and a second DC solution has not been ruled out.

**Fix.** None yet. A failed dynamic gmin stepping counts as a design failure here, so it stands on
the open list (signoff/pending, row opamp_op_convergence) until the op-amp's operating point
converges without it at every corner.

**Later the same day.** The open-loop copy again, with every node of the closed loop's operating
point given as .nodeset and the swept source starting at the closed loop's VCMS (0.6523 V, ss): its
operating point still failed dynamic gmin, true gmin and source stepping, and both sweeps from there
(up to 1.2 V, down to 0.1 V, 1 mV steps) sat with both outputs at VDDA throughout, where a working
common-mode loop would pull them to VSSA at the top of the sweep. Without the CMFB the stage holds
the latched state (outputs at VDDA, the summing nodes pulled up through R_f), the state the
anti-latch circuits guard against. Whether the closed loop's DC equations keep a solution on that
branch, which would explain the solver's trouble, was looked for once: a closed-loop operating point
started with both outputs at 1.6 V (.nodeset, ss, code 32) again needed true gmin stepping and ended
at the intended point (outputs 0.657 and 0.648 V). Next: the closed loop's common mode swept through
VOCM from that start, at ss and tt, and the op-amp's Newton path watched node by node.
