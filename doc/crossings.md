# PACEL crossings

The specification's ranges allow corners beyond the three that CI runs: slow transistors cold at
the high supply, fast transistors hot at the low supply, and the passives at the opposite corner
to the transistors. `make crossings` runs each block's shortest bench once at each of them
(benches/crossings/crossings.toml, outside signoff/, so CI does not run it). The table below was written by
`benches/crossings/crossings_table.py build/crossings` from the run of 2026-12-23 on commit f898e68 with the
VSWH loop's bench added (the circuits as released: the flipped VSWH follower, PACEL attempts,
tr_vswh_ripple, attempt 3), the leaves as schematics and the array extracted. Its 28 runs (seven
benches at four corners) all ended with their figures; `make crossings` returned 0.

| corner | process | temperature | VDDA | resistors and capacitors |
|---|---|---|---|---|
| ss_n40C_1v98 | ss | -40 C | 1.98 V | high |
| ff_85C_1v62 | ff | 85 C | 1.62 V | low |
| ss_n40C_1v62_rclow | ss | -40 C | 1.62 V | low |
| ff_85C_1v98_rchigh | ff | 85 C | 1.98 V | high |

| figure (bench) | ss_n40C_1v98 | ff_85C_1v62 | ss_n40C_1v62_rclow | ff_85C_1v98_rchigh |
|---|---|---|---|---|
| VOCM (V) (bias_dc) | 0.6619 | 0.6591 | 0.6517 | 0.6682 |
| VSWH (V) (bias_dc) | 1.401 | 1.341 | 1.424 | 1.321 |
| node X, DC (V) (bias_dc) | 0.5115 | 0.5811 | 0.5305 | 0.5678 |
| IBOA (uA) (bias_dc) | 10.01 | 10.02 | 9.997 | 10.04 |
| unit current (uA) (unit_mc) | 4.999 | 4.99 | 4.973 | 5.009 |
| bleed less array (uA) (unit_mc) | -0.004288 | 0.01333 | 0.2658 | -0.05868 |
| latches' skew, nominal draw (ps) (latch_skew_mc) | 2.71 | 2.33 | 1.58 | 1.4 |
| op-amp DC gain (dB) (opamp_ol) | 102.4 | 80.6 | 102.3 | 80.4 |
| op-amp GBW (MHz) (opamp_ol) | 48.64 | 30 | 45.89 | 27.05 |
| input noise at 100 kHz, .noise estimate (nV/rtHz) (opamp_ol) | 13.21 | 19.66 | 13.67 | 19.33 |
| differential margin, worst code (deg) (loops) | 89.54 | 72.18 | 74.09 | 85.05 |
| common-mode margin, worst code (deg) (loops) | 72.14 | 61.72 | 59.35 | 71.97 |
| full scale against 63/64 V (%) (loops) | 10.29 | -11.83 | -17.62 | 17.9 |
| summing nodes against VOCM (mV) (loops) | 1.464 | 0.9731 | 2.041 | 1.497 |
| VSWH loop's margin, worst load (deg) (vswh_loop) | 67.76 | 72.66 | 76.95 | 74.31 |
| reconstruction pole (MHz) (opamp_fbnet) | 1.617 | 2.56 | 2.732 | 1.515 |
| R_f (Ohm) (opamp_fbnet) | 1724 | 1381 | 1294 | 1840 |

opamp_ol at ss_n40C_1v98: dynamic gmin stepping failed and true gmin stepping completed (converged).

loops at ss_n40C_1v98: dynamic gmin stepping failed and true gmin stepping completed (converged).

loops at ss_n40C_1v62_rclow: dynamic gmin stepping failed and true gmin stepping completed (converged).

Each of these three runs logged "Dynamic gmin stepping failed" at every operating point it
solved (3 points for opamp_ol, 7 for each loops run) and then "True gmin stepping completed": the
op-amp's operating point, which is open at the sign-off corners too (PACEL notes, the op-amp's
operating point needs ngspice's true gmin stepping). No run fell back to a transient operating
point.

## Reading

Every block works at every crossing. VOCM stays inside its window (0.652-0.668 V; the slow-cold
window's top is 0.68 V), VSWH between 1.32 and 1.42 V, the unit current within 0.6% of 5 uA
(4.973 uA at ss with low resistors is the lowest), the bleed sources within 0.27 uA of the array,
and the summing nodes within 2.1 mV of VOCM. The latches' spread at the nominal draw is 1.4-2.7 ps
against the row's 30 ps. The loops keep their margins: the lowest are 72.2 deg differential
(fast, hot, 1.62 V; row at least 55), 59.4 deg common mode (ss with low resistors; at least 45)
and 67.8 deg for the VSWH loop (ss -40 C 1.98 V; at least 60, and the loop bench's method reads
about 10 deg above a break at the shunt's gate, PACEL attempts, tr_vswh_ripple).

Full scale moves with R_f, as it must with a fixed IREF: -18% with low resistors, +18% with high.
In the SoC the reference is V_BG/R on the same res_high_po, so the two track; the benches keep
IREF fixed, and the full-scale row holds at typical only.

Earlier passes: the first ran latch_tran, the latch's block bench, in place of latch_skew_mc, and
gave 104 ps of skew at ss -40 C at both supplies, because its VSWH is a fixed 1.15 V stand-in;
latch_skew_mc, which takes VSWH from pacel_bias, replaced it. The pass of 2026-12-22 (commit
f8d19d5) read an earlier bias and latch buffer (VOCM 0.631-0.643 V, the latches' nominal spread up
to 29.97 ps); this table replaces it.

Not run at the crossings: the whole-circuit benches (sine, wakeup, powerup, settle), which take
~15 CPU-minutes each; the mismatch runs (latch_skew_mc and unit_mc ran their nominal draw only).
