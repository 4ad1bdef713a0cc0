# PACEL crossings

The specification's ranges allow corners beyond the three that CI runs: slow transistors cold at
the high supply, fast transistors hot at the low supply, and the passives at the opposite corner
to the transistors. `make crossings` runs each block's shortest bench once at each of them
(benches/crossings.toml, outside signoff/, so CI does not run it). The table below was written by
`benches/crossings_table.py build/crossings` from the run of 2026-12-22 on commit f8d19d5, with the
leaves as schematics and the array extracted. That commit is the circuit before the last change to
the VSWH follower and the replica (PACEL notes, bias node X switching dip) and before the follower
became a flipped follower with a loop of its own (PACEL attempts, tr_vswh_ripple, attempt 3), so
the bias rows show an earlier circuit; the crossings were not run again after either change, and
the new loop's margin (vswh_loop) has no crossing figure yet. The op-amp, the latches and the array are
as released, but every figure that takes a bias from pacel_bias (unit_mc, latch_skew_mc, loops)
was read with that earlier bias.

| corner | process | temperature | VDDA | resistors and capacitors |
|---|---|---|---|---|
| ss_n40C_1v98 | ss | -40 C | 1.98 V | high |
| ff_85C_1v62 | ff | 85 C | 1.62 V | low |
| ss_n40C_1v62_rclow | ss | -40 C | 1.62 V | low |
| ff_85C_1v98_rchigh | ff | 85 C | 1.98 V | high |

| figure (bench) | ss_n40C_1v98 | ff_85C_1v62 | ss_n40C_1v62_rclow | ff_85C_1v98_rchigh |
|---|---|---|---|---|
| VOCM (V) (bias_dc) | 0.6433 | 0.6305 | 0.6352 | 0.6382 |
| VSWH (V) (bias_dc) | 1.385 | 1.241 | 1.369 | 1.257 |
| node X, DC (V) (bias_dc) | 0.4993 | 0.5071 | 0.4867 | 0.5192 |
| IBOA (uA) (bias_dc) | 9.996 | 9.985 | 9.937 | 10.03 |
| unit current (uA) (unit_mc) | 4.991 | 4.973 | 4.944 | 5.007 |
| bleed less array (uA) (unit_mc) | 0.01367 | 0.1217 | 0.3295 | -0.01039 |
| latches' skew, nominal draw (ps) (latch_skew_mc) | 29.97 | 18.59 | 23.32 | 23.63 |
| op-amp DC gain (dB) (opamp_ol) | 102.4 | 80.6 | 102.3 | 80.4 |
| op-amp GBW (MHz) (opamp_ol) | 48.64 | 30 | 45.89 | 27.05 |
| input noise at 100 kHz, .noise estimate (nV/rtHz) (opamp_ol) | 13.21 | 19.66 | 13.67 | 19.33 |
| differential margin, worst code (deg) (loops) | 89.53 | 72.91 | 74.07 | 85.16 |
| common-mode margin, worst code (deg) (loops) | 72.16 | 63.98 | 59.63 | 73.34 |
| full scale against 63/64 V (%) (loops) | 10.1 | -12.14 | -18.11 | 17.85 |
| summing nodes against VOCM (mV) (loops) | 1.468 | 1 | 1.943 | 1.601 |
| reconstruction pole (MHz) (opamp_fbnet) | 1.617 | 2.56 | 2.732 | 1.515 |
| R_f (Ohm) (opamp_fbnet) | 1724 | 1381 | 1294 | 1840 |

opamp_ol at ss_n40C_1v98: dynamic gmin stepping failed and true gmin stepping completed (converged).

loops at ss_n40C_1v98: dynamic gmin stepping failed and true gmin stepping completed (converged).

loops at ss_n40C_1v62_rclow: dynamic gmin stepping failed and true gmin stepping completed (converged).

## Reading

Every block works at every crossing. VOCM stays inside its window (0.630-0.643 V), the unit
current within 1.2% of 5 uA (4.944 uA at ss with low resistors is the lowest), the bleed sources
within 0.33 uA of the array, and the summing nodes within 2 mV of VOCM. The latches' spread at the
nominal draw reaches 29.97 ps at ss -40 C 1.98 V against the plan's 30 ps, which is why the
latches' skew is now a row at every sign-off corner as well as under mismatch at typical
(tr_latch_skew_corners). Both loops keep their margins, the lowest being 59.6 deg for the common
mode at ss with low resistors.

Full scale moves with R_f, as it must with a fixed IREF: -18% with low resistors, +18% with high.
In the SoC the reference is V_BG/R on the same res_high_po, so the two track; the benches keep
IREF fixed, and the full-scale row holds at typical only.

The first pass ran latch_tran, the latch's block bench, in place of latch_skew_mc. It gave
104 ps of skew at ss -40 C at both supplies, because its VSWH is a fixed 1.15 V stand-in (the real
rail is 1.33-1.42 V there); latch_skew_mc, which takes VSWH from pacel_bias, replaced it.

Not run at the crossings: the whole-circuit benches (sine, wakeup, powerup, settle), which take
~15 CPU-minutes each; the mismatch runs. The first pass's logs were not kept, so only the second
pass's operating-point lines are in the table's notes.
