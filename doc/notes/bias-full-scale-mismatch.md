# Bias: full scale's spread from mismatch

**Seen.** fs_mc (full scale at DC, D = 63 against D = 0 in one circuit, from the prescribed reference;
tt, 30 fixed-seed samples, schematic, 2026-12-24): fs_err_pct -5.86 to +1.94%, sigma 2.27% against
tr_full_scale_sigma's 1%. The reference current itself (i_iref_ua) 9.688-10.226 uA, sigma 0.136 uA
(1.36%). unit_mc (30 samples, IREF held at 10.0 uA): mean unit current 4.713-5.127 uA, sigma 0.117 uA
(2.34%).

**Cause.** The mean unit current goes through the reference chain IREF -> NR (MR0/MR1, 2 x W=L=4.75)
-> MNP0/MNP1 -> the PMOS diode MPD (4 units W=2 L=1, 8 um2) -> MPN (16 units, 32 um2) -> the VBN diode
stacks, and each mirror's offset is a gain error of the whole array; the PMOS units, sized small for
the wake-up (~3 pF on VBP), lead. In the prescribed source the SoC's own mirror (W=16 L=2) adds 1.36%.

**Fix (2026-12-24).** The array's PMOS step has its own line: NR -> MNPA (2 x W=L=4.75, 10 uA,
the NR copies' geometry) -> the diode MPDA (4 units W=8 L=4, 128 um2) on VBPA -> MPN (16 units W=8
L=4, 512 um2) -> the VBN diode stacks; the feeds of VBC, P1, A and YG are on VBPA too (so that the
replicas keep following VBND), and only the bleeds stay on VBP with their small units. The
datasheet prescribes the SoC's mirror at 512 um2 a device (the benches: pfet_01v8 W=64 L=8), 0.37%
sigma of its own. fs_mc at tt, 30 draws (`signoff sim`, 2026-12-24, schematic): 0.92% as built
(PACEL attempts, full scale's spread under mismatch, attempt 2). It costs 10 uA from VDDA.
