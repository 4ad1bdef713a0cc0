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

## Attempt 2: the chain in large devices, the array's PMOS step on its own line

Each step of the chain at several times its area, without touching the bleeds' mirror: MR0/MR1 at
the unit's area (W=L=9.5, was 4.75); a second NR copy MNPA (2 x W=L=9.5, 10 uA, cascode MNPAC) into
a PMOS diode MPDA of 4 units W=8 L=4 on its own gate line VBPA (cascode MPDAC on VBPC, pulled to
VDDA in power-down by MUPA); MPN on VBPA in 16 units W=8 L=4 (was 16 units W=2 L=1 on VBP). The
datasheet's prescribed SoC mirror at 512 um2 a device (W=64 L=8, was W=16 L=2). fs_mc at
tt_27C_1v80, 30 samples, schematic (`signoff sim`, 2026-12-24, worktree of the change):

| change | sigma of full scale | i_iref sigma |
|---|---|---|
| none (clean-clone CI at babe1c1) | 2.31% | 1.36% |
| SoC mirror at 512 um2 | 1.99% | 0.37% |
| and the chain, MNPA 5 uA, MPDA 2 units | 0.92% | 0.37% |
| and MNPA 10 uA, MPDA 4 units | 0.78% | 0.37% |
| MR0/MR1 and MNPA back in the NR copies' geometry (W=L=4.75), VBC's, P1's, A's and YG's feeds also on VBPA (built) | 0.92% | 0.37% |

Met (0.92% as built). MR0/MR1 at W=L=9.5 gave the lowest sigma but every NR copy in W=L=4.75
(the VBP diode's MNP0/MNP1, IBOA's MNI0/MNI1, MNS, MYS) then carried 4.28 instead of 5 uA at
ss_n40C_1v62 (unit_mc's operating point: the bleeds at 165 instead of 192.5 uA), a systematic shift
of the whole bias; two series W=L=4.75 devices in place of one W=L=9.5 (a composite of the copies'
own device) left the copies +3.8% at ss; so the reference keeps the copies' geometry. With only MPN
on VBPA the replicas fed from VBP no longer followed VBND and noise63 at tt rose from 34.5 to 44.9
uV; with the feeds of VBC, P1, A and YG on VBPA 32.2 uV. tr_full_scale_corners at the nominal
draw: -0.13 / -0.23 / -0.03% at tt / ss / ff; unit_mc's nominal unit current 4.994 / 4.987 / 5.002
uA with no failed stepping (`signoff sim`, 2026-12-24).
