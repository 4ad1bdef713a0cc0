# Bias: wake-up from power-down was slew-limited

**Seen.** bias_pd (tt): from PD release the array current took 1.63 us to settle within 1%, against
0.6 us that the wake-up budget gives the bias (PACEL architecture, Budgets).

**Cause.** In power-down every gate line is on its off rail, and each then slews on a small current:
the reference diode NR (10 uA on ~4 pF, 0.2 us), the PMOS gate line VBP (10 uA on ~11 pF of mirror
gates, 0.6 us), VBN (40 uA on ~47 pF of source gates, ~0.8 us: the 40 uA branch sets the small-signal
tau to 0.12 us but not the slew from 0 V), VBC (5 uA on 1.5 pF), and VSWH (the follower's 50 uA on its
decoupling). They come up one after another.

**Fix.**
- Reference and NMOS mirror devices at a quarter of the unit source's area (W=L=4.75): NR ~1 pF.
- PMOS mirror unit W=2 L=1 (was W=4 L=2) and lvt cascode unit W=2 L=0.5: ~3 pF on VBP, 0.2 us.
- VBC branch 10 uA (was 5 uA).
- VBN boost: a comparator (lvt pair, 5 uA) of VBN against NR, which has the same device density and
  so VBN's final value, turns on a PMOS charger while VBN < NR - 15 mV. The trip point sits 4 sigma
  of the pair's offset below NR, so the charger is off at the operating point. A first version used a
  pfet_01v8_lvt charger, which leaked 0.39 uA into VBN at ff 85 C (QO only 0.15 V below VDDA) and
  raised every unit 1% against the bleed; the charger is now a pfet_01v8.
- VSWH boost: a diode under the follower senses its current; below ~10 uA (VSWH far below its
  target) an inverter pair turns on a PMOS charger of ~0.4 mA. With the normal load the follower
  carries >= 20 uA and the charger stays off (bias_ripple: GB at VDDA throughout).

bias_pd after the fix: array current within 1% in 0.78 us (tt); one look at the other corners gave
0.99 us (ss_n40C_1v62) and 0.74 us (ff_85C_1v98). Still above the 0.6 us share: VBN overshoots by
~45 mV when the units' Y nodes charge through the source gates' capacitance, and recovers with the
diode's 0.12 us. Not done: ordering VBC and VSWH ahead of VBN so that the Y nodes charge before
the sources turn on.

**Later change.** The resistor-free Y reference, the cascoded reference and the quarter-density
follower bias (notes on VOCM and the resistor corner, the unit current and the follower headroom)
added ~250 um2 of gate (~2 pF) to NR and a second gate line, VBT. MQ2 is now 2.5 x MQ1 (trip ~25 mV below NR), since
NR sits 12-15 mV above VBN at the operating point. bias_pd after these changes: array current within
1% in 0.80 us (tt_27C_1v80), 1.02 us (ss_n40C_1v62) and 0.77 us (ff_85C_1v98); VBN's small-signal
time constant (bias_tau) is 0.117, 0.100 and 0.130 us.
