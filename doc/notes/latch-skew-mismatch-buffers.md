# pacel_latch, pacel_drivers: A lines early on the drawn array, and the buffers' pull-downs set the skew under mismatch

**Seen.** latch_skew_mc (schematic leaves, extracted array, tt_27C_1v80, `signoff sim`, 2026-12-22):
the nominal draw spread 22.7 ps and 30 fixed-seed samples 29.1-42.1 ps (CI run). Each element's
two delays printed apart (the bench's deck with its measure loop echoing every delay, ngspice run
directly): at the nominal draw every A element switched at 319.8-321.6 ps and every B element at
339.9-342.5 ps; within a segment the delays differ only by direction (+-1-2.5 ps), not by position
(the deck's clock line is one node). Sample 1 (seed 1) read 38.1 ps, with sigma 4.1/4.9 ps a
transition about the nominal at the two edges.

**Cause, one run per suspect** (sample 1, mismatch switched off by a local `.param MC_MM_SWITCH=0`
in the other subcircuits; the nested runs draw other numbers, so each reads as a sigma over the
44 transitions):

| mismatch only in | sigma at edge 2 / edge 3 (ps) |
|---|---|
| everything | 4.07 / 4.92 |
| the 22 latches | 3.95 / 4.78 |
| array, bias, clock driver | 0.49 / 0.49 (and a common shift of 2.5 ps) |
| latch output stages (MPO, MNO, MNI, MNH) | 1.09 / 1.27 |
| latch buffers (MPA, MNA, MPB, MNB) | 3.75 / 2.26 |
| pass gates and keeper | 1.43 / 1.31 |
| data inverters | 0.68 / 0.68 |
| buffer PMOS MPA/MPB only (7 dummies) | 0.66 / 0.40 |
| buffer NMOS MNA/MNB only (7 dummies) | 4.66 / 2.95 |

(1) The A/B offset: the drawn array puts ~7 fF of wire on each B line and ~1 fF on each A line,
and VSWH rose from the 1.15 V the four dummies were tuned at to ~1.38 V; four dummy gates left A
20 ps early. (2) Under mismatch the buffers' 0.75/0.15 pull-downs MNA/MNB (sigma V_T ~10 mV) set
most of the spread: each drives the 6 um output PMOS's gate alone.

**Fix.** Seven dummy gates on each A line (W=14 nf=7, pacel_drivers): nominal spread 1.9 ps. Buffers
doubled (MPA/MPB 4 um hvt, MNA/MNB 1.5 um). The figures are in PACEL attempts, tr_latch_skew.
