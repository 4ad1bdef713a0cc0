# Bias: MPL's leakage in power-down

**Seen.** Power-down current 1.904 uA of the 2 uA budget at ff_85C_1v98 (wakeup bench, CI run at
d10181e); of it 0.748 uA through MPL (pfet_01v8_lvt W=52 L=0.5), an operating point in power-down.

**Cause.** In power-down MUG pulls GF (MPL's gate and drain) to VDDA and MAP pulls A (its source) to
VSSA: the lvt device sits at V_SG = 0 with 1.98 V across it.

**Fix.** A regular-Vt series switch MPLS (pfet_01v8 W=16 L=0.25, gate PD) between A and MPL's source
AL: open in power-down, ~0.2 kOhm at 20 uA when active (VSWH 1.3728 V against 1.373 V at tt,
bias_dc). Wakeup bench at ff_85C_1v98 after it (schematic, 2026-12-24): i_pd_ua 1.163.
Not done here: the op-amp's tail-gate pair MPUT/MNT and its node NRB, which the bias's IBOA does not
hold in power-down (pacel_opamp's own devices).
