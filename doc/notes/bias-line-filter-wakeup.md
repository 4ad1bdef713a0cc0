# Bias: the filtered VBN line at the wake-up (bypass too weak, timer too short, VBC too slow)

**Seen.** After the VBN and VBC lines were put behind GOhm pseudo-resistors (MFR, MFRC) with a timed
bypass (MBY, MBYC) for the wake-up, a block transient of pacel_bias with the 77-unit array (the
bias_dc circuit with PD released at 0.5 us; schematic, 2026-12-24) gave:
- ff_85C_1v98, regular-Vt bypass W=4 L=0.15 with the comparator on VBND, timer 0.45 pF: the line
  reached only 0.654 V (VBND 0.715 V) when the bypass opened 1.45 us after the release, and kept it:
  the array current stayed at 58% of its value for the RC of the filter (seconds).
- ff, the comparator moved to the line and 5 pF of gate added on the VBC line: VBN overshot to
  0.775 V (final 0.715) and settled within 1% only 1.67 us after the release.
- ss_n40C_1v62, regular-Vt bypass W=16: the line stayed at 0.40 V (VBND 0.84 V) for 12 us; the array
  carried nothing.
- The wakeup bench at ss_n40C_1v62 on the first of these (whole circuit): not settled in the final
  window.

**Cause.** The line (~45 pF of source gates) is charged only through the bypass. A regular-Vt PMOS in
VBND's well has V_SG = VBND, 0.75-0.84 V, barely above its threshold at ss -40 C. With the boost
(MBN) on VBND and its comparator on VBND, the boost stops when VBND is near NR, long before the line
is. The timer's 0.45 pF opened the bypass 1.45 us after the release at ff. And 5 pF on the VBC line,
charged by MPC's 10 uA, held the cascodes off while VBN was already up: when VBC rose, the units' Y
nodes rose from VSSA and their sources' gate-channel charge kicked the line 60 mV high.

**Fix.** Comparator input MQ2 on the line (a gate: no junction on the filtered node), the boost on
VBND reaching the line through the bypass; bypasses lvt (MBY W=48, MBYC W=8, L=0.35) with dummies
(MBYD, MBYCD) on the complement TB to take back their charge when they open; no added capacitance on
VBC (its filter is four lvt halves in series instead); timer capacitor 1.25 pF (the bypass opens
~3.8 us after the release at ff, ~3.9 us at ss). Block transient after the fix: array current within
1% of its final value 0.96 us after the release at ff_85C_1v98 and 1.04 us at ss_n40C_1v62; the
opening of the bypass moves the array current by -0.15% at ss and +0.45% at ff (dummy of half the
bypass width; a third gave +0.14% and +0.8%), and that step stays on the line for the filter's RC,
which is seconds at tt: open. Not tried for want of time: a slow edge on BYG so that the line still
follows VBND while the bypass turns off. The wakeup benches end 2.5 us after the release, before the
bypass opens, so they do not see this step; nor does any DC or operating-point bench (the line sits
at VBND there, within 30 nV at tt and ff).
