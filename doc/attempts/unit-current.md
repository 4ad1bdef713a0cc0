# Unit current against 5.00 uA (full scale at tt within 0.5%)

The target is 5.00 uA a unit from IREF = 10 uA, within about 0.3% at tt and 1% at every corner.
Figures are from the schematic, bias_dc unless named (summing nodes 0.65 V, 20 uA on VSWH), with
IREF from the benches' SoC mirror (bench_iref). The mirror from IREF to a unit now meets its share;
the absolute current does not, because the benches' reference delivers less than 10 uA.

## Attempt 1: cascode the reference and every copy of NR
Before: 4.958 uA at tt, 4.856 uA at ss_n40C_1v62 (unit_mc, nominal draw); MNP0/MNP1 lost 1.9% at
ss against the reference diode (note: bias, unit current low). Change: lvt cascodes MRC, MNPC, MNIC,
MNCC at W=16 L=0.5. After: unit / (IREF/2) -0.39% at tt, -0.95% at ss; the VBN stacks sat at 0.20 V
of V_DS then (the Y reference was still being sized), which cost 0.24% between the VBN diode and a
unit.

## Attempt 2: cascode length and density
W=8, 16, 32 at L=1 and W=8, 16 at L=2, with the Y reference at its final size. W=32 L=1 was best:
MNP0/MNP1 within -0.22% of the reference at ss, -0.05% at tt, +0.11% at ff. Adopted. The unit then
reads 4.972 uA at tt (IREF 9.954 uA: -0.10% for the mirror), 4.938 uA at ss (IREF 9.913 uA:
-0.38%), 5.003 uA at ff (+0.19%).

## Attempt 3: the PMOS mirror's cascodes and V_SD
MPDC and MPNC at W=4 L=1 in place of W=2 L=0.5, and RPC at L=72 (0.36 V of V_SD) in place of 60: the
unit at ss moved from 4.938 to 4.942 uA (res high) and from 4.929 to 4.937 uA (res low), under
0.2%. Not adopted, since it takes V_SD from the VBC feed's cascode at ss.

## What is left
bench_iref gives 9.954 uA at tt into the pin (0.743 V) in bias_dc and 9.926 uA in the whole core
(core_dc), where VDDA's 0.5 Ohm drops 0.7 mV under the output device while its diode sits on VREF.
So a unit reads ~4.96 uA at tt in the whole circuit, ~0.8% low, and the full-scale row at tt would
miss 0.5% by the reference alone. Lowering the pin (an lvt reference, with a level of its own for
the VBN boost comparator) would remove ~0.26% at tt and ~0.4% at ss; the supply-drop part belongs to
how the bench models the SoC's mirror.
