# Op-amp: the input pair at the edge of triode at fast and hot

**Seen.** At ff_85C_1v98 the input pair had 38 mV of V_SD over its V_dsat in the loops deck (CI's
settle log: TAIL 1.070 V, DP 0.877 V, V_SD 0.193 V against 0.160 V), against 94 mV at tt and
151 mV at ss; the open-loop gain read 81.6 dB at ff against 94.9 at tt (opamp_ol, 2026-12-24).

**Cause.** The PMOS cascodes' gate sits at VSSA in operation (PDC), so the pair's drains sit one
cascode V_SG above ground, while TAIL sits one pair V_SG above the inputs. At ff 85 C the lvt pair's
V_SG falls more than the regular-Vt cascodes' does, and the cascodes' n-wells, on TAIL, gave them
0.17-0.21 V of reverse body bias that raised their V_SG further (first noted in PACEL notes, op-amp
stage-1 gain). A sweep of the cascodes' gate in opamp_ol copies at ff (ideal source in place of
PDC) showed the cost: 81.6 dB and 31.8 MHz at 0 V, 84.4 dB and 34.5-35.9 MHz at -0.05 to -0.1 V.

**Fix.** The cascodes' n-wells on their own sources (MKP on DP, MKN on DN), the gate still at
VSSA. Their V_SG falls by ~50 mV, and the pair's margin in the loops deck is 149 mV at tt, 208 at
ss and 89 at ff. The same gate sweep with the wells moved puts 0 V within 1 dB of the best gate at
every corner (ff 82.9 against 83.0 dB near -0.02 V; tt 96.7 against 97.7 at -0.05 V; ss 104.6
against 104.9), so no other gate level is worth its circuit. New row tr_pair_headroom (loops,
at least 45 mV; signoff/pacel.toml says why).

**Tried and dropped: a cascode gate that tracks TAIL.** A replica from TAIL (a high-poly resistor
for V_SD, then a diode at the cascodes' density into a 3 uA sink on NRB, MT widened 288 to 300 um
for the current taken from TAIL; hand-run copies of the block decks, 2026-12-24). With regular-Vt
cascodes the gate would have to sit below VSSA at ff, where the margin is short. With lvt cascodes,
which take a gate of 0.45-0.6 V, the pair's margin at ff rose to 50-60 mV but the open-loop gain
fell: 81.6, 94.9, 104.1 dB (ff, tt, ss) before against 71.7, 81.6, 87.2 (lvt 240/0.5), 74.8, 89.6,
96.1 (240/1) and 77.7, 94.8, 101.6 (480/2, with pm_dm down to 47 deg at ff): the lvt cascode's
output resistance costs more than the headroom gains. The replica's diode also runs at V_SD = V_SG
against the cascodes' 0.1-0.3 V, so its level is off by their DIBL.

**Cost.** With the wells on DP and DN each cascode has an n-well of its own (no longer the pair's);
its well capacitance to substrate sits on the pair's drain, a node at 1/gm of the cascode:
pm_dm_deg moves by -1 deg (below).

**Runs** (schematic; block benches by `make block`, loops and noise63 by `signoff sim ... --samples
0`; before at fdaa663 with the opamp_dc bench's model name mended, after with this change; all
2026-12-24):

| figure (bench) | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| pair_vsd_mv (loops) | 93.9, 148.6 | 150.8, 207.6 | 38.1, 89.2 |
| PMOS cascode V_SD - V_dsat, lower side (loops copy) | 209, 155 | 318, 261 | 112, 60 |
| a0_db (opamp_ol) | 94.94, 96.66 | 104.1, 104.6 | 81.55, 82.88 |
| gbw_mhz (opamp_ol) | 36.23, 36.87 | 42.27, 41.90 | 31.84, 34.18 |
| pm_ol_deg (opamp_ol) | 84.42, 83.31 | 92.71, 91.85 | 77.01, 75.41 |
| en_100k_nv (opamp_ol) | 16.10, 15.87 | 13.67, 13.67 | 19.32, 18.18 |
| en_1k_nv (opamp_ol) | 77.77, 76.56 | 70.07, 70.09 | 88.48, 83.09 |
| pm_dm_deg (opamp_loops) | 78.98, 77.90 | 86.23, 85.34 | 72.15, 70.60 |
| pm_cm_deg (opamp_loops) | 65.89, 70.14 | 69.81, 73.77 | 63.37, 66.99 |
| tr_pm_iv, pm_dm_deg (loops) | 80.07, 78.99 | 86.19, 85.26 | 73.82, 72.48 |
| tr_pm_cm, pm_cm_deg (loops) | 65.68, 70.01 | 69.31, 73.32 | 62.45, 66.54 |
| loop gain at 10 Hz, code 0 (loops) | 93.43, 94.78 | 100.5, 101.1 | 80.37, 80.84 |
| tr_full_scale, fs_err_pct (loops) | -0.1031, -0.1019 | -0.2647, -0.2645 | 0.0682, 0.0712 |
| voc_err_mv at code 32 (opamp_dc) | 0.22, 0.15 | 2.33, 2.21 | -1.03, -1.16 |
| i_opamp_ua (opamp_dc) | 827.1, 827.1 | 765.7, 765.7 | 852.3, 852.3 |
| v_tail_v (opamp_dc) | 1.217, 1.215 | 1.409, 1.408 | 1.048, 1.043 |
| tr_noise_d63, noise_inband_uv (noise63) | 34.52, 34.44 | 33.84, 33.83 | 48.45, 48.25 |
| i_pd_ua (opamp_pd) | 0.00027, 0.00027 | 0.000033, 0.000033 | 0.0523, 0.0523 |
| t_wake_ns (opamp_pd) | 80.2, 79.5 | 124.0, 127.9 | 58.7, 58.9 |
| t_rec_ns (opamp_latch) | 456.2, 462.1 | 336.9, 349.9 | 1025, 1029 |

The before values of opamp_pd and opamp_latch come from hand-run copies of the after run folders
with the earlier op-amp cells (the copies reproduce the after runs' figures exactly with the new
cells). The cascodes' margin is the loops deck's operating point in hand-run copies. The failed
gmin stepping is unchanged by this change (PACEL attempts, the op-amp's operating point without
failed gmin stepping, attempt 4).

Whole-circuit confirmation with the change (signoff sim, schematic, 2026-12-24):

| deck, corner | figures | before |
|---|---|---|
| settle tt_27C_1v80 | tail_headroom_mv 475.7, t_settle_ns 4.75, on_off_skew_ps 3.92, node_x_v 0.557 | 473.8 and 4.82 on 2026-12-23 (not rerun) |
| settle ss_n40C_1v62 | tail_headroom_mv 152.8, t_settle_ns 5.03, on_off_skew_ps 2.96, node_x_v 0.511 | 151.7, 5.12, 3.02, 0.511 (hand-run copy of the after run folder with the earlier op-amp cells) |
| powerup ss_n40C_1v62 | ocm_err_mv 2.02, vout_err_mv 2.93, VOCM 0.638 V; dynamic gmin stepping completed | 2.51 and 4.26 on 2026-12-23 (not rerun) |
| opamp_offset tt_27C_1v80, 30 samples | out_offset_mv worst 2.459 (sample 22), vos sigma 1.10 mV | not rerun |
| opamp_offset, nominal draw, tt / ss / ff | out_offset_mv 0.0005 / 0.0002 / 0.0019 | 0.0006 / 0.0002 / 0.0021 on 2026-12-23 |

Not run with the change: sine, wakeup, wakeup63, the model's decks, settle and powerup at ff,
powerup at tt.
