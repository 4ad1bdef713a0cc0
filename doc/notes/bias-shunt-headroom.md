# Bias: the VSWH shunt MSH sat in triode at ss -40 C

**Seen.** The clean-clone CI run's settle log at ss_n40C_1v62 gave MSH (the flipped follower's shunt
from VDDA onto VSWH) a V_SG of 1.236 V against a V_SD of 0.203 V (VDDA 1.619 V, VSWH 1.417 V, DF
0.383 V), while its comment named ff as the corner that binds. At vswh_loop's operating points
(`signoff sim`, schematic leaves, 2026-12-24, commit fdaa663) the regular-Vt W=20 L=0.25 device had,
at ss, 0.225 V of V_SD over a V_dsat of 0.175 V with 10 uA of latch load and 0.230 V under a V_dsat of
0.255 V with 120 uA (gm/gds 3.8, against 14 at 10 uA and 18-25 at tt and ff).

**Cause.** MSH's V_SD is VDDA - VSWH, which is least at ss (0.21-0.23 V; 0.62 V at ff). Its size was
set at ff, where MSH's V_SG must stay near 1 V so that DF = VDDA - V_SG leaves MPF 0.33 V or more
of V_SD; a narrow regular-Vt device does that at ff, but at ss, cold, it needs 0.16-0.26 V of overdrive
for 95-205 uA. A wider regular-Vt device saturates at ss but lowers V_SG at ff: with W=60 MPF's V_SD
fell to 0.27 V against 0.25 V of V_dsat and VSWH rose 12.5-13.6 mV at ff, where the on/off skew
follows it (design-aid copies of vswh_loop's run folders, 2026-12-24).

**Fix.** MSH hvt W=60 L=0.25: near weak inversion at every corner (V_dsat 0.11-0.15 V at ss), and
its higher V_th (1.16 V at ss, 0.87 V at ff) keeps V_SG at ff at 0.96-1.02 V, so DF and MPF's V_SD
stay nearly where they were there. Saturated, MSH has about twice the transconductance: with RZ at
40 kOhm the loop's crossing rose to 28-36 MHz and the node pair's margin fell to 51 deg at ss (a
design failure of the first cut); RZ 40 -> 8 kOhm with CZ 3.6 -> 7.2 pF brings the crossing back
to 12-24 MHz. In the same change the sink MNS became 21 units of the reference device (W=4.75
L=4.75 on NR), so that MPF's current follows IREF (97, 109, 125 uA at ss, tt, ff) rather than the
short device's corner (85, 106, 131 uA): VSWH +10-13 mV at ss, -0.7 to -2.4 mV at ff (PACEL attempts,
tr_node_x, attempt 2). New project row tr_msh_headroom: MSH's V_SD less V_dsat, least of vswh_loop's three
loads, at least 50 mV.

vswh_loop (`signoff sim`, schematic leaves, 2026-12-24; before: commit fdaa663 with the bench's
new figures read from copies of its run folders, the 50 uA load not probed):

| figure | corner | before | after |
|---|---|---|---|
| msh_headroom_mv (10 / 120 uA) | ss_n40C_1v62 | 49.6 / -25.4 | 105.5 / 68.7 |
| msh_headroom_mv (10 / 120 uA) | tt_27C_1v80 | 222.3 / 153.9 | 298.1 / 260.9 |
| msh_headroom_mv (10 / 120 uA) | ff_85C_1v98 | 381.8 / 318.5 | 477.9 / 443.1 |
| MPF V_SD (10 / 120 uA) | ff_85C_1v98 | 0.381 / 0.467 V | 0.335 / 0.390 V (V_dsat 0.23 V) |
| vswh_v (10 / 50 / 120 uA) | ss_n40C_1v62 | 1.3948 / 1.3930 / 1.3900 | 1.4051 / 1.4042 / 1.4029 |
| vswh_v (10 / 50 / 120 uA) | tt_27C_1v80 | 1.3708 / 1.3689 / 1.3660 | 1.3746 / 1.3735 / 1.3719 |
| vswh_v (10 / 50 / 120 uA) | ff_85C_1v98 | 1.3608 / 1.3580 / 1.3542 | 1.3584 / 1.3562 / 1.3535 |
| zout_1m_ohm (10 / 120 uA) | ss_n40C_1v62 | 63.2 / 52.1 | 44.5 / 30.4 |
| zout_1m_ohm (10 / 120 uA) | ff_85C_1v98 | 89.6 / 54.8 | 76.9 / 42.7 |

MNS's 21 units put ~440 um2 more gate on NR; the wake-up at ss is read in the attempts file.
