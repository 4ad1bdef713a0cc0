# VSWH loop at a true break: the node pair's return ratio read 2-5 deg high

**Seen.** tr_pm_vswh read the VSWH loop's margin from the return ratio of the node pair DF, VSWH
(-(V(VSWH)/V(DF), current into DF) x (V(DF)/V(VSWH), current into VSWH)). That is one stability
function of the loop, not the gain around it at a break; a hand-run deck that broke the loop at
MSH's gate (tt, light load, not kept) had read about 65 deg where the bench read about 75 (PACEL
attempts, tr_vswh_ripple, attempt 3), so tt might have been under the row's 60 deg.

**Cause.** The node pair's product counts MPF's reverse transmission (DF back onto VSWH through its
r_o, drain-well and gate-drain capacitance) and MSH's gate-drain capacitance inside both transfers,
where a break at one wire leaves them as loading on either side.

**Fix.** vswh_loop now breaks the loop at one wire, the one from DF to MSH's gate, which every path
of the loop crosses but MPF's reverse transmission, and measures it by Tian's double injection
(Middlebrook's general form: a series voltage injection and a shunt current injection at the same
point, T = (Tv*Ti - 1)/(Tv + Ti + 2)), so every impedance of the loop stays in place. make netlist
derives pacel_bias_brk from pacel_bias's netlist with MSH's gate on a port DFG of its own (nothing
else changed, the rule fails unless exactly that gate moved); the bench joins DFG to DF through the
0 V injection source, so the operating point is pacel_bias's (VSWH alike to 0.1 mV with the former
bench). The formulas were checked by hand on a known answer: a VCCS loop with RC on both sides of
the wire, T = g*Za*Zb/(Za + Zb), matched to 6 digits at DC, 50 and 100 MHz (ngspice, 2026-12-24).
The node pair's figure stays in the log as np_pm_deg.

Runs (before: copies of vswh_loop's run folders at commit fdaa663 with both methods added; after:
`signoff sim signoff/pacel.toml vswh_loop`, this change; schematic leaves, 2026-12-24). Loads 10,
50 and 120 uA; break at MSH's gate against the node pair:

| corner | before, break | before, node pair | after, break | after, node pair |
|---|---|---|---|---|
| tt_27C_1v80 | 75.5 / 73.6 / 71.6 | 78.5 / 76.1 / 73.5 | 76.2 / 74.3 / 72.0 | 78.2 / 75.8 / 73.1 |
| ss_n40C_1v62 | 77.1 / 75.8 / 76.2 | 80.0 / 78.1 / 78.3 | 77.1 / 74.4 / 71.5 | 78.9 / 75.7 / 72.4 |
| ff_85C_1v98 | 78.9 / 76.5 / 73.6 | 84.2 / 80.3 / 76.2 | 78.1 / 76.3 / 74.0 | 82.3 / 79.3 / 76.0 |

The break reads 1-5 deg under the node pair, not ~10 deg; the hand-run deck's 65 deg is not
reproduced (its circuit and break are not on record). The row holds with 11.5 deg of margin at the
worst point (ss, 120 uA).

**On the way.** With the break, KLU's operating point at tt needed true gmin stepping after dynamic
gmin stepping failed, at each load, with the former bias sizes as with the new ones; the same
circuit without the split port (pacel_bias, the former bench) converges by dynamic gmin stepping, as
does the split circuit under ngspice's default sparse solver at every corner. The bench now runs on
the default solver (0 failures in the three corners' logs).
