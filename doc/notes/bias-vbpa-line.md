# bias: the array's own PMOS line (VBPA): two failures on the way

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
