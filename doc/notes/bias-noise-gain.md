# Bias: the reference chain's noise as a gain noise at full scale

**Seen.** bias_noise (.noise estimate of the I-V stage with the real bias, array and bleeds; tt,
schematic, 2026-12-24): 166.7 uV in band (10 Hz-500 kHz) at code 63 against 23.9 uV at code 32;
224.5 nV/rtHz at 100 kHz and 1168 nV/rtHz at 1 kHz at code 63.

**Cause.** Every unit's current follows VBN and VBC, so the noise of whatever sets them (IREF from
the SoC, MR0/MR1, MNP0/MNP1, MPD, MPN, the VBN diode stacks; the Y reference diode MYD on VBC) moves
all units alike: it cancels between OUTP and OUTN only at code 32 and is a gain noise elsewhere.
Per device at code 63 (tt): MPD 71.8 uV, MR0, MR1, MNP0, MNP1 59 uV each, the SoC mirror 46 uV each
side, MPN 35.8 uV; with VBN filtered, MYD 48.4 uV through VBC.

**Fix.** Both lines filtered: the array's gates on VBN and VBC hang behind lvt PMOS pseudo-resistors
(two in series on VBN, four on VBC) with gate, source and well on the diode side, so that no junction
on the filtered line is biased and the line sits at the diode's voltage at DC; a timed bypass closes
them from power-down until ~4 us after the release. bias_noise at code 63 with the final circuit (schematic, 2026-12-24): 34.2 / 34.3 / 44.4 uV at
tt / ss / ff (code 32: 23.8 / 23.9 / 23.5 uV). An earlier form, with 5 pF of gate on the VBC line and
regular-Vt bypasses, gave 23.9 uV at tt and 30.1 at ff, but could not wake (PACEL notes, the filtered
VBN line at the wake-up); what is left at code 63 comes mostly from MYD (through VBC), MD and MSR
(the VOCM replica), 15.6, 13.6 and 8.8 uV at ss. Cutting the wake-up comparator's tail once the
bypass opens (MQE) changed nothing in it.
Open: the filter's time constant is seconds at tt and longer at ss -40 C (the lvt devices' leakage);
a temperature ramp faster than that leaves VBN behind its diode. The VBC line's filter would want
more capacitance, with a faster way to charge it at the wake-up.
