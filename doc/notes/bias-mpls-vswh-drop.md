# Bias: the power-down switch under MPL took VSWH down at ss

**Seen.** With the series switch MPLS (pfet_01v8 W=16 L=0.25) between A and MPL's source, the
whole circuit's operating point at ss_n40C_1v62 (a copy of the sine deck's run folder, `op` only,
2026-12-24, schematic leaves, extracted array) put 16.6 mV across MPLS (A 1.3727 V, AL 1.3561 V),
VSWH at 1.3796 V and node X of unit a0 at 0.4981 V; the sine at tt read VSWH 1.352-1.355 V over the
sine and node_x_min_v 0.4766 V (0.489 V before), where tr_node_x has its least margin at ss.

**Cause.** MPLS sits inside the VSWH loop's level: VSWH follows AL, so the switch's drop subtracts
from VSWH and from every unit's node X. The bias's block bench had read it at tt only, at the
block's own load, a few mV.

**Fix.** MPLS at W=128 L=0.25 in four fingers: the same op copy read AL 1.3709 V (1.6 mV across
the switch), VSWH 1.3965 V and node X 0.5116 V at ss. tr_pm_vswh stayed 73.5-78.2 deg at the three
corners and the power-down current at ff_85C_1v98 0.130 uA with VDDD at 1.62 or 1.98 V (`signoff
sim` of vswh_loop and pd_current, 2026-12-24).
