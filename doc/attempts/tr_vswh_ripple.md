# tr_vswh_ripple: VSWH's settled level at the latch row (project row, at most 5 mV)

Attempts at the row where it is missed (sine, tt_27C_1v80 and ss_n40C_1v62). Figures are from the
schematic of pacel_bias and the drawn array (`signoff sim signoff/pacel.toml sine`).

## Before
30 mV at tt_27C_1v80 (1.253-1.283 V; sine, schematic of 6df2d5a): follower MPF 6 x W=8 L=0.5 lvt on MPT's 50 uA.

## Attempt 1: more follower current
Change: MPT 20 -> 72 units (50 -> 180 uA), MPF 6 -> 30 units (48 -> 240 um, the level shift's
density at 150 uA), MDD 1 -> 4 units (the wake-up sense diode, so that the boost threshold is
40 uA of follower current). The macro's tt active current rose from 1.431 to 1.560 mA.
After (sine, run 1 of this change, MPL W=8): 16.6 mV at tt_27C_1v80 (1.341-1.358 V), 14.3 mV at
ss_n40C_1v62 (1.387-1.402 V).
Read at every rising edge, VSWH is lowest near mid-scale (0.75-0.9 us and ~1.8 us) and highest
near the sine's peaks: the level follows the latch row's mean load, not a settling tail. With
MPF's ~0.25 kOhm (130-180 uA) 16 mV means the mean load moves by ~60-70 uA over the sine, three
times the 20 uA that bias_dc and bias_ripple assume. The first cut's 30 mV was the follower
running out of current (50 uA bias), held up by the wake-up boost.

Next: more current cannot reach 5 mV (it needs ~70 Ohm, ~0.5 mA in a weak-inversion follower;
the budget leaves 40 uA). A loop is needed: a flipped voltage follower (MPF's current held by a
sink, a PMOS shunt on VSWH driven from MPF's drain) or an error amplifier from A and VSWH onto
MPF's gate, compensated against the 79 pF on VSWH, and checked in `loops`. MPT can then go back
to ~50 uA.

## Attempt 2: the same follower, level shift MPL W=8 -> 11, MTOP W=1.9 -> 2.3 (for node X)
After (sine, run 2 of this change): 16.8 mV at tt_27C_1v80 (1.357-1.374 V), 14.5 mV at
ss_n40C_1v62 (1.401-1.416 V). Unchanged: the level shift only moves the level.
