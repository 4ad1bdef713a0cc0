# Bias: the unit current was 1-3% low

**Seen.** unit_mc (nominal draw, summing nodes at 0.65 V) gave 4.958 uA a unit at tt_27C_1v80 and
4.856 uA at ss_n40C_1v62, for a target of 5.00 uA from IREF = 10 uA. Following the current down the
mirror at ss (bias_dc operating point): IREF 9.915 uA, the PMOS diode's sink MNP0/MNP1 9.728 uA
(-1.9%), the VBN diode 8 x 4.857 uA, a unit 4.856 uA.

**Cause.** The reference MR0/MR1 is a diode, so it works at V_DS = V_GS (0.78 V at ss -40 C), while
MNP0/MNP1 work at VBP, the PMOS diode's gate, which is only 0.36 V at ss -40 C 1.62 V (0.64 V tt,
0.91 V ff 85 C). Their channel-length modulation turned the difference into -1.9% at ss, -0.3% at tt
and +0.6% at ff.

**Fix.** MR0/MR1 sit under an lvt cascode MRC (W=32 L=1) whose gate is NR, so their drain NRD is
NR less one lvt V_GS, about 0.2 V. Every copy of NR that needs its current (MNP0/MNP1, MNI0/MNI1 for
IBOA, MNC) has the same cascode at the same density, so its drain sits at NRD too; VBP leaves MNPC
0.16 V at ss. Because MR0/MR1 now work at 0.2 V, NR sits 12-15 mV above VBN (before, 6-13 mV), which
put the VBN boost comparator at its trip point at ss (QO at 0.99 V of 1.62 V). MQ2 went from 1.5 x to
2.5 x MQ1, so the comparator trips ~25 mV below NR; QO is now 1.52 V at ss.

| bias_dc, schematic | IREF | unit | unit / (IREF/2) | IBOA |
|---|---|---|---|---|
| tt_27C_1v80 | 9.954 uA | 4.972 uA | -0.10% | 9.971 uA |
| ss_n40C_1v62 | 9.913 uA | 4.938 uA | -0.38% | 9.913 uA |
| ss -40 C 1.62 V, res and cap low (outside signoff) | 9.913 uA | 4.929 uA | -0.56% | 9.913 uA |
| ff_85C_1v98 | 9.987 uA | 5.003 uA | +0.19% | 10.022 uA |

What is left at ss is MNPC's drain-induced offset against MRC (NPD 5 mV below NRD, -0.2%), the PMOS
mirror (-0.1% with high resistors, -0.3% with low, where RPC gives the mirror units less V_SD) and
the VBN diode against a unit (-0.03%).

**Not fixed here: the benches' reference.** bench_iref delivers less than 10 uA. Its output device
works at the IREF pin (0.743 V at tt) while its diode's drain is at 0.507 V, which costs 0.26% at tt
and 0.6% at ss; and its diode sits on VREF while the output device is on VDDA behind 0.5 Ohm, so
each millivolt of VDDA drop costs ~0.75% (gm/I of the output device). In the whole core (core_dc,
operating point) IREF is 9.926 uA at tt, 9.883 uA at ss and 9.960 uA at ff, so a unit is about
4.96 uA at tt whatever the bias does, and full scale at tt reads ~0.8% low. The pin voltage is one
NMOS V_GS at 5 uA a unit of W/L; a lower pin (an lvt reference, with its own level for the boost
comparator) would remove the first part but not the second.
