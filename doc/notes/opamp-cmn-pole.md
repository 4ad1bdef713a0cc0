# Op-amp: common-mode margin lost at the CMN node

**Seen.** After the loads grew to 16/6 um (PACEL notes, op-amp load noise), the common-mode loop's phase
at unity gain fell from about -110 to -143 deg (UGF ~13 MHz; quick deck, VOCM-injection estimate).

**Cause.** CMN drives both loads and its own diode: ~240 um2 of gate against the diode's 0.11 mS puts a
pole near 10 MHz, inside a CMFB loop of ~13 MHz.

**Tried.** (a) Fixed quiet loads, CMFB steering part of the tail: a latched operating point (PACEL notes,
op-amp latch). (b) Sense attenuated to 1/4 by 13.4 kOhm from VCMS to VOCM: 66 deg with an ideal VOCM,
but the bias's VOCM is a replica node of high impedance; in the loops bench it was pulled to 1.23 V
through the attenuator and the stage latched. (c) A small pair (5 uA a side) plus a fixed 15 uA into
CMN: the mirrors' V_DS errors, ~1 uA, over the pair's 0.085 mS left 24 mV of output common-mode error.

**Fix.** The pair keeps 20 uA a side from split tails (V_SD like the input tail's, so the ratios still
match) with 25 kOhm between the two sources: gm 0.3 -> 0.063 mS, no DC drop, VOCM sees a gate only.
Common-mode loop now 4.2 MHz, 64 deg; output common-mode error 0.7 mV (loops, opamp_dc; schematic,
tt_27C_1v80).
