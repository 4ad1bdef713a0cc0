# Attempts: full scale's spread under mismatch (tr_full_scale_sigma, at most 1% sigma at tt)

The row holds full scale (OUTP - OUTN at D = 63 against D = 0, at DC, from the datasheet's
prescribed reference: VREF over R_ref, mirrored by the SoC) over 30 fixed-seed mismatch samples at
tt_27C_1v80 (bench fs_mc, schematic leaves).

## Attempt 1: the reference tracks R_f, the chain as it was

The reference became VREF = 0.5 V over R_ref (32 segments of res_high_po in R_f's geometry), so full
scale follows the resistor corner no more (tr_full_scale_corners: -0.41 to +0.10% over the three
corners, `signoff sim` of fs_mc, 2026-12-24), but the reference chain inside pacel_bias was not
resized. Result (`signoff sim signoff/pacel.toml fs_mc --corner tt_27C_1v80`, 30 samples,
2026-12-24, on the bias's branch before the level shifters were merged): sigma 2.27%, range -5.86
to +1.94%. Of it, the SoC's mirror in the prescribed source gives 1.36% (its output current's
sigma), and the chain IREF -> NR (MR0/MR1) -> MNP0/MNP1 -> MPD (8 um2) -> MPN (32 um2) -> VBN the
rest, about 1.8% (PACEL notes, bias: full scale's spread from mismatch).

What would meet it, by the same figures: the macro's chain at about a fifth of its sigma (its
devices at about 25 times the area, or the PMOS step taken out by taking the current from the
reference resistor inside the macro), and the prescription bounding the SoC's mirror at about 0.5%.
Both move the bias's capacitance on VBP and NR, and so the wake-up, which must be run again at
every corner; not done in this attempt. The row stays missed and on the open items.
