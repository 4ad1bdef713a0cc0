# bias: the array's own PMOS line (VBPA)

**Seen (1).** With MR0/MR1 at the unit's area (W=L=9.5) for full scale's mismatch, every NR copy
drawn in W=L=4.75 (MNP0/MNP1 for VBP, MNI0/MNI1 for IBOA, MNC, MYS, MQT) carried 4.28 instead of
5 uA at ss_n40C_1v62 (unit_mc's operating point, 2026-12-24), the bleeds 165 instead of 192.5 uA:
the two lengths' threshold voltages differ. A composite of the copies' device (two W=L=4.75 in
series for one W=L=9.5) left them at +3.8%. **Fix.** The reference keeps the copies' geometry;
full scale's sigma 0.92% instead of 0.78% (fs_mc, 30 draws at tt).

**Seen (2).** With only MPN (VBN's feed) moved to the new line VBPA, noise63 at tt rose from 34.5
to 44.9 uV (the Y diode MYD, MD, MPD and MNP0/MNP1 all higher in .noise's device list): the
replicas that set VBC, X's reference and A were fed from VBP while their partner devices hang on
VBND, whose current now came from VBPA, so the two lines' noise no longer cancelled in the levels.
**Fix.** The feeds of VBC (MPC), P1 (MP1), A (MPA) and YG (MPY) on VBPA too, in the same W=8 L=4
units: noise63 32.2 uV at tt (with MPA left on VBP 35.2 uV), `signoff sim` 2026-12-24.

## The VBPA line's wake-up

**Seen (3).** In the clean-clone CI run of 2026-12-24 at 7e9d366 (the first with every replica feed
on VBPA, the op-amp's cascode wells on their sources and the VSWH shunt's changes together) the
wake-up took 1.392 / 1.196 / 1.698 us at D = 32 and 1.618 / 1.196 / 1.869 us at D = 63 at tt / ss
/ ff, against 0.759 / 1.071 / 0.843 us at D = 32 on the tree with only MPN on VBPA (`signoff sim`,
2026-12-24) and 0.665-1.112 us in the run at babe1c1. Both rows hold (at most 2 us); the 1 us
stretch is missed at every corner, and tr_wakeup_d63 keeps 0.13 us at ff.

**Likely cause, not run apart.** VBPA now carries 38 units of W=8 L=4 (about 1,200 um2 of gate,
~10 pF) on a 10 uA diode, so every level the array's replicas take (VBC, P1, A, YG, VBND) waits for
that line after the release. **Fix, not made.** A wake-up boost on VBPA (as VBN's comparator boosts
VBND), or the replica feeds back on VBP with VBP's own diode in the large units; an open item.
