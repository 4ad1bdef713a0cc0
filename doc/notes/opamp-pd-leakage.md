# Power-down current at ff 85 C: half of it is the op-amp's stage-2 sources (fixed)

**Seen.** tr_pd_current (at most 2 uA, ff_85C_1v98) reads 1.904 uA in the clean-clone CI run of
2026-12-23 (commit 771d8a0): met, with 5% to spare. An operating point of a copy of the wakeup
deck in power-down (`signoff sim` run folder of 2026-12-23, ff_85C_1v98, schematic leaves,
extracted array, `show m : id` added in the copy only) draws 1.898 uA from VDDA, of which 0.50 uA
each flows through the op-amp's stage-2 sources MS2P and MS2N (lvt, 372/1 um each) into the
output pull-downs MPOP and MPON.

**Cause.** In power-down IBOA is pulled to VDDA, so MS2P/MS2N have V_SG = 0, but each still has
the whole supply across it (the outputs are held at VSSA), and an lvt PMOS of 372 um at fast, hot
and 1.98 V leaks about 1.3 nA/um there. The op-amp's block bench opamp_pd reads 1.089 uA at
ff_85C_1v98 (signoff sim, 2026-12-23, schematic).

**Tried (a copy of the tree; not adopted).** The seven PMOS on IBOA's gate (MB0, MS2P, MS2N, MBC,
MTH, MTS, MBT) in regular Vt, sizes unchanged (block benches, `signoff sim benches/blocks.toml`,
2026-12-23, schematic):

| figure (bench) | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| i_pd_ua (opamp_pd) | 0.0040, 0.0003 | 0.00003, 0.00003 | 1.089, 0.037 |
| i_on_ua (opamp_pd) | 813.6, 757.5 | 773.7, 748.0 | 846.9, 762.6 |
| t_wake_ns (opamp_pd) | 216.5, 346.5 | 304.5, 421.5 | 150.8, 308.5 |
| a0_db (opamp_ol) | 93.47, 95.09 | 102.44, 104.36 | 80.30, 81.99 |
| gbw_mhz (opamp_ol) | 35.9, 33.9 | 42.0, 41.4 | 31.6, 29.4 |
| en_100k_nv (opamp_ol) | 16.10, 16.47 | 13.67, 13.81 | 19.32, 19.85 |

The leak goes, but the mirrors from IBOA no longer give the currents the sizes were set for
(7-10% less in all, GBW 2-7% lower) and the op-amp wakes ~100-160 ns later; opamp_dc, the loops
and the whole-circuit benches were not run on it. Taking it needs the mirror ratios set again for
regular Vt and the whole circuit rerun at every corner, which was not done. The row is met as it
stands; the margin is named among the datasheet's open points.

**Fix (adopted).** MS2P and MS2N in regular Vt, sizes unchanged, on a gate of their own (S2G)
rather than on IBOA: a regular-Vt diode of two units, MB2D (12/1 um), carries 10 uA from MN2S
(2/8 um, twice the cascode-bias diode MNB on VNC, which MBC feeds with one unit from IBOA), and
MS2P/MS2N mirror it 31:1 within one device type, so the stage-2 current keeps its ratio at every
corner; the other lvt mirrors on IBOA keep their sizes and currents. In power-down VNC is at VSSA
(MN2S off) and MPU2 pulls S2G to VDDA. The PD inverter's pull-up MI1P is hvt (standard Vt, off with
the whole supply across it, it leaked 37 nA at ff 85 C). The stage adds 10 uA in operation.
After (`signoff sim`, 2026-12-24, schematic leaves, extracted array; the level shifters of PACEL
notes, VDDD-level inputs, in the same tree): an operating point of pd_current in power-down at
ff_85C_1v98 has 0.32 nA in each of MPOP/MPON (the output clamps) against 0.50 uA before; the
whole macro draws 0.870 uA (pd_current, with MI1P in hvt), of which 0.748 uA is the bias's MPL. loops: tr_pm_iv
79.95 / 72.65 deg and tr_pm_cm 65.59 / 61.64 deg at tt / ff (79.6 / 72.8 and 66.0 / 62.0 before);
settle: tr_tail_headroom 474 / 802 mV at tt / ff (474 / 802 before). Block benches (`signoff sim
benches/blocks.toml`, 2026-12-24, schematic): opamp_pd at ff_85C_1v98 i_pd_ua 0.052 (1.089 before;
the rest is the lvt mirrors on IBOA, MBC, MBT and MTS, and what MBT's leak sets in MNT), i_on_ua 852.3 (846.9),
t_wake_ns 58.6 (150.8: IBOA no longer carries the 744 um of stage-2 gate); at tt_27C_1v80 i_pd_ua
0.0003, i_on_ua 827.1 (813.6), t_wake_ns 80.2 (216.5); opamp_ol at ff_85C_1v98 a0_db 81.55 (80.30),
gbw_mhz 31.84 (31.6), en_100k_nv 19.32 (19.32). The slow corner was not rerun on this change.
