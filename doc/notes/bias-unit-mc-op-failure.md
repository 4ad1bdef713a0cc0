# unit_mc: no operating point at tt with the filtered bias lines

**Seen.** In the clean-clone CI run of 2026-12-24 at babe1c1 the nominal unit_mc run at tt_27C_1v80
logged dynamic gmin, true gmin and source stepping all failed (twice) and read i_unit_ua 16.78 with
the array at 1,292 uA (tr_unit_current, 4.95-5.05 uA): not an operating point of the circuit. The
same bench converged at ss_n40C_1v62 (4.980 uA) and ff_85C_1v98 (5.010 uA), its 30 mismatch
samples at tt gave mc_unit_sigma 0.287%, and a copy with the planted bias fault converged at tt
(5.706 uA, `signoff sim`, 2026-12-24).

The model_vs_tr bench's own DC block run (units.sp: the extracted array at tt, no mismatch) failed the
same way in that run and stopped the bench (row model_agreement not measured), while the model
bench's runs with the mismatch draw converged at all three corners.

**Cause, not yet found.** The bias's VBN and VBC lines now sit behind GOhm pseudo-resistors (lvt
PMOS strings) from their diodes: at DC the lines are nodes whose only conductance to the rest of the
circuit is that of the strings, of the order of ngspice's gmin, which is what gmin and source
stepping vary. This is the likely path; it was not run apart.

**Fix.** Not made. The row stands on the open items with this reading; a design failure.
