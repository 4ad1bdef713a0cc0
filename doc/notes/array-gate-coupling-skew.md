# Array: switching to N was 36 ps slower than switching to P after extraction

**Seen.** The first drawn array passed DRC and LVS, but its step bench (array_step, extracted,
tt_27C_1v80, gates driven by ideal complementary ramps) gave an on/off skew of 36.4 ps: every
element's step towards N took 200-209 ps of effective delay and its step towards P 162-173 ps. The
same bench on the schematic array (`--schematic`) gave 0.15 ps, so the layout made it.

**Cause.** In the first tail cell the SWN gate pad ran beside the switches' common node X for
1.2 um and the SWP pad for 0.6 um. The extraction gave X 0.30 fF to SWN and 0.16 fF to SWP. The
difference, times the 1.25 V gate swing, is 0.18 fC a unit, and the skew times a unit's current
(35 ps x 4.78 uA) is 0.17 fC. A 10 pF capacitor on VBC (a run with VBC held stiff) changed nothing
(38.7 ps), which ruled out the cascode bias.

**Fix.** The tail cell is mirror-symmetric about X: both gate pads are the same size, and the
cascode's drain strip sits straight above the switches' X, so X needs no jog past one pad. The
same bench on the new extraction gave 1.0 ps (t_eff 181.8 ps to P, 182.8 ps to N), t_settle 0.88 ns.

**Also found.** The first extraction ran every unit 4.4% low (4.739 uA against 4.958 uA in the
schematic, unit_mc at tt): the layout draws a unit's source as two W=4.75 halves, and the kit's
models bin W=4.75 apart from W=9.5 (two W=4.75 devices carry 4.2% less than one W=9.5 at the same
V_GS, one-line operating point at tt; one W=9.5 nf=2 device carries 1.1% less). The unit cell's
schematic now holds the same two halves, and every replica of the source in the bias must too.

**Mismatch of the halves.** unit_mc with 30 samples on the extracted array (sim runs) gave sigma
0.375% at tt_27C_1v80, 0.446% at ss_n40C_1v62 and 0.334% at ff_85C_1v98, against 0.257%, 0.307%
and 0.230% for the schematic's single W=9.5 source: the kit's mismatch for the W=4.75 bin is
larger. The specification's limit (0.5%) holds at every corner; the plan's 0.35% target where it
binds (ss) does not. Restoring it means ~60% more source area (about 145 um^2 a unit), which grows
VBN's capacitance and the wake-up's bias settling by the same factor; not done in this round.
