# unit_mc: no operating point at tt with the filtered bias lines

**Seen.** In the clean-clone CI run of 2026-12-24 at babe1c1 the nominal unit_mc run at tt_27C_1v80
logged dynamic gmin, true gmin and source stepping all failed (twice) and read i_unit_ua 16.78 with
the array at 1,292 uA (tr_unit_current, 4.95-5.05 uA): not an operating point of the circuit. The
same bench converged at ss_n40C_1v62 (4.980 uA) and ff_85C_1v98 (5.010 uA), its 30 mismatch
samples at tt gave mc_unit_sigma 0.287%. The model_vs_tr bench's own DC block run (units.sp: the
extracted array at tt, no mismatch) failed the same way and stopped that bench, and the planted
bias fault's check could not run (its row failed without the fault too).

**Cause.** The VBN line sat behind two lvt PMOS channels in series with V_SG = 0 (MFR, MFR2), the
second in a well of its own on a node with no other connection. At DC the line's only path to its
diode VBND was that leakage, near ngspice's gmin of 1 pS, and gmin and source stepping could not
carry the line to VBND. Copies of the failing run folder (2026-12-24, ngspice by hand): with a
10 GOhm resistor from VBND to VBN the operating point converged at once (4.994 uA); with 100 GOhm,
or with 1 GOhm across the VBC line instead, it failed as before; the default sparse solver in place
of KLU failed the same way.

**Fix.** MFR is now one lvt channel whose V_SG is set by a replica (MFRR, W/L 6,100 times MFR's,
diode on GFR from VBND, same well) carrying ~0.1 uA from the NR mirror (MFRS, MFRS2); MFRF gives
VBND the same 0.1 uA back from VBP, so the diode stacks keep the units' current. MFR2 and its
floating well are gone. Operating points of unit_mc (`signoff sim`, 2026-12-24): MFR 0.31 nS at
tt, 0.18 nS at ss, 1.73 nS at ff (there the lvt replica needs only 15 mV of V_SG, so the channel is
near its V_SG = 0 leakage); no failed stepping in unit_mc at any corner; i_unit_ua 4.995 / 4.986 /
5.008. A replica four times wider per current (W=4) gave 3.6 nS and the filter's own thermal noise
raised noise63 at tt to 47.5 uV; W=80 gives 34.5 uV (33.8 with the earlier filter).

The VBC line keeps its four V_SG = 0 channels (MFRC to MFRC4): a 1 GOhm path across it changed
nothing in the failing copy, and its operating point converges; its intermediate wells still float
(a leakage-defined node in silicon; an open item).
