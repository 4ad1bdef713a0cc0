# tr_powerup_ocm: output common mode after power-up (project row, at most 50 mV)

Attempts at the row where it was missed (ss_n40C_1v62). Figures are from the schematic.

## Attempt 1: a start-up detector on the CMFB's sense half
Before: 542 mV at ss_n40C_1v62 (powerup, `signoff sim`, 5 us version of the bench): the op-amp
latched with both outputs near VDDA. Change: MSD/MTS/MAL/MPSD in pacel_opamp (PACEL notes, op-amp
latched after power-up). After: no latch; 44.0 mV at ss_n40C_1v62 in the third full sign-off
run of 2026-12-21 (4.5 us version of the bench), so the row is met, with little room. What remains
at that corner is the steady common-mode error of the starved input tail, not a latch.

Next: more CMFB gain (one operating-point trial with 10 kOhm of degeneration in place of 25 kOhm
gave 17 mV) together with tail headroom at ss -40 C (summing nodes at 0.75 V leave the tail
0.12 V), rerunning the common-mode loop's margin at every corner.
