# Benches: the SoC reference's VCVS cost ~12x the Newton iterations

**Seen.** The clean-clone CI run of 2026-12-22 spent 30,630 CPU-seconds on signoff/pacel.toml; one
latch_skew_mc sample took ~450 s for 45 ns. ngspice's `rusage all` on that sample's deck (tt, 4 ns)
counted 12,380 transient iterations for 502 time points, ~25 a point, where 2-4 is usual.

**Cause.** bench_iref (the benches' model of the SoC's 10 uA reference, not part of the IP) fed its
reference diodes from a VCVS whose output was referred to a second supply source
(`erf vrs VREF VDDA VREF 1`). One run per suspect on the same 4 ns deck: the bench reference replaced
by an ideal current source, 1,391 iterations; the VCVS replaced by a wire to VDDA or to VREF, 988;
the VCVS referred to ground (`erf vrs 0 VDDA 0 1`) or a B source, 988; the decoupling or the ramp of
the reference current left out, 11,400-12,500; the mirror in low-Vt devices, 12,811. The floating
VCVS alone made the difference. The mirror's cascode-gate node also sat at -0.88 V (two stacked
pfet_01v8 diodes need ~2.7 V), a node no SoC has.

**Fix.** The VCVS is referred to ground (its current still comes from neither VDDA nor the macro,
so the reference current stays out of the VDDA figures, PACEL design review DR-2), the second
supply port is gone, and the mirror is a wide-swing cascode whose gate line comes from a 1/6-width
diode on a second 10 uA: every node sits inside the rails (the gate line 0.08 V at ss -40 C 1.62 V,
0.32 V at tt), and the output gives 10.00 uA from IREF = 0.75 V to 1.1 V at all three corners
(operating points, schematic). A latch_skew_mc sample now takes ~75 s of CPU instead of ~450 s;
its nominal draw reads 22.67 ps against 22.71 ps before (signoff sim, tt_27C_1v80, 2026-12-22).
