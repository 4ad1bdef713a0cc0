# Bias: node X fell under 0.45 V at ss -40 C after the latch buffers were doubled

**Seen.** The clean-clone CI run of the tree with the doubled latch buffers (PACEL notes, latch skew:
mismatch in the buffers) read the lowest node X over the sine at 0.4463 V at ss_n40C_1v62, against
0.45 V (tr_node_x); the run before the latch change read 0.4501 V.

**Cause.** The doubled buffers draw more charge from VSWH at each edge, and node X follows VSWH
less the switch's V_GS; its margin at ss had been 0.1 mV.

**Fix.** The level shift MPL in pacel_bias, W=11 -> 13, lifts VSWH and X by ~6 mV without moving
VOCM. W=16 lifted X by 14 mV at ss but raised the on/off skew at ff_85C_1v98 over its 6 ps; the
settle bench, corrected at the same time to pacel_core's VSWH strap and MIM decoupling (design review
R3-19), reads the skew with each change on its own:

| run (signoff sim, 2026-12-22) | node_x_min_v, sine ss_n40C_1v62 | on_off_skew_ps, settle ff_85C_1v98 |
|---|---|---|
| MPL W=11, old settle strap (CI run) | 0.4463 | 5.34 (earlier sim) |
| MPL W=11, settle strap as pacel_core | | 5.540 |
| MPL W=16, old settle strap | | 6.255 |
| MPL W=16, settle strap as pacel_core | 0.4601 | 6.523 |
| MPL W=13, settle strap as pacel_core (kept) | 0.4525 | 5.900 |

With W=16: sine tt_27C_1v80 node X 0.4936 V, i_vdda 1.5713 mA, error 0.819% FS; ff_85C_1v98 node X
0.5133 V, error 0.768% FS. With W=13 at ss: error 0.950% FS, i_vdda 1.515 mA, VOCM 0.650 V. The sine
at tt and ff and the other benches with W=13 were not run apart; the next full CI run reads them.

**Open.** Both rows now hold by thin margins (2.5 mV and 0.1 ps): raising X at ss costs on/off skew
at ff, which the VSWH level sets through the switches' gate overdrive. A level that tracks the
switch's V_GS over corners (PACEL notes, bias node X switching dip, "Open") would free both.
