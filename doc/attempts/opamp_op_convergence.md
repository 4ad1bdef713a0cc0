# Attempts: the op-amp's operating point without failed gmin stepping

The open item opamp_op_convergence (signoff/pending): every deck that holds pacel_opamp finds its
operating point only by ngspice's true gmin stepping, after "Warning: Dynamic gmin stepping
failed". The cause found so far is in PACEL notes, the op-amp's operating point needs ngspice's
true gmin stepping (Cause): the stepping starts in the op-amp's common-mode latched state and that
branch folds; in whole-circuit decks the stepping's own conductance on the body nodes of the
devices whose n-wells sit on TAIL makes a second such path.

Goal of each attempt: no "stepping failed" line in opamp_dc, opamp_ol and opamp_loops (block
benches, `make block`) and in the whole-circuit loops and settle decks (`signoff sim
signoff/pacel.toml loops|settle --corner C`), at tt_27C_1v80, ss_n40C_1v62 and ff_85C_1v98, with
the op-amp's figures within about 1 dB, 1 deg or 2% of the values before, at every corner, and
the powerup rows at ss_n40C_1v62 kept. Ngspice options, .nodeset, .ic and bench changes do not
count.

## Before

"Failed" counts the operating points that log "Dynamic gmin stepping failed" (each followed by
"True gmin stepping completed"), out of the operating points the deck solves.

| deck | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 | run |
|---|---|---|---|---|
| opamp_dc | 3 of 3 | 3 of 3 | 0 of 3 | signoff sim, 2026-12-23, schematic |
| opamp_ol | 3 of 3 | 3 of 3 | 0 of 3 | the note's table |
| opamp_loops | 7 of 7 | 7 of 7 | 0 of 7 | the note's table |
| loops | 7 of 7 | 7 of 7 | 0 of 7 | signoff sim, 2026-12-23, schematic |
| settle | 2 of 2 | 2 of 2 | 0 of 2 | signoff sim, 2026-12-23, schematic |
| powerup (ss) | | dynamic stepping completed, 1 of 1 | | the note's table |

## Attempt 1: anti-latch sizes

From PACEL notes, the op-amp's operating point needs ngspice's true gmin stepping (Runs before the
fix). Larger anti-latch devices (MIP/MIN 32/2 um, MAL 4/0.5 um, both) moved the fold along the
stepped conductance but left it: at tt the fold went from 1.55 to 2.02 uS. Only at sizes with no
place in the product (MIP/MIN 800/2, MAL 20/0.5, MTS 30/1, MSD 20/6 um) did opamp_dc complete at
its 9 points, and then the stepping ran through the opposite state (outputs at 0.01-0.08 V, X at
1.65-1.80 V) and crossed with 7-10 retried steps. Not adopted.

## Attempt 2: a tail bypass into X

From the same note (Tried: a tail bypass). Two lvt PMOS M1BP/M1BN (50/1.5 um, n-well on VDDA)
from TAIL into XP/XN, gates at VB, a replica of the input common mode at which the tail runs out of
V_SD (RVB 28 kOhm, diode MVB 3.8/1.5 um, sink MVS 2/2 um on NRB). It cleared opamp_dc, opamp_ol and
opamp_loops at every corner, but not the whole-circuit loops deck at tt and ss, and it cost 13.5 dB
of open-loop gain at ss (102.4 to 89.0 dB): in operation there it carries 1.1 uA into X, whose
output conductance the gain cannot afford. Not adopted.

## Attempt 3: the bypass into the cascodes' sources, and no device body on TAIL

### Change (tried in the schematic for the runs below; not committed, the schematic is unchanged)

- M1BP/M1BN as in attempt 2 (lvt 50/1.5 um, 5 fingers, n-well on VDDA, gates at VB from the same
  RVB 28 kOhm, MVB 3.8/1.5 um, MVS 2/2 um on NRB), but with their drains on the pair's drains DP/DN,
  the PMOS cascodes' sources, not on X.
- The input pair's n-wells (M1P, M1N) on VDDA instead of TAIL.
- The PMOS cascodes' n-wells (MKP, MKN) on their own sources DP/DN instead of TAIL.

Reasons:
- Into DP/DN the bypass's current still reaches X through the cascodes, so the current into X no
  longer falls as the pair starves (the first positive loop of the note's Cause), but its output
  conductance sits behind the cascode, so the gain lost in attempt 2 is not lost here.
- No body node on TAIL: the stepping's conductance on the kit's three internal body nodes per
  device (rbodymod) then loads VDDA or DP/DN instead of TAIL. On TAIL it is a resistive load that
  grows with TAIL, that is with the input common mode (the note's second path). Hand-run copies
  showed both wells have to move: with the cascodes' wells alone off TAIL (on their sources or on
  VDDA) the whole-circuit copies at tt still failed, and with the pair's wells alone off TAIL
  (no bypass) opamp_dc at tt still failed 3 of 3.
- Cascode wells on their sources rather than VDDA: with the pair's wells on VDDA, TAIL rises by
  the pair's body effect; cascode wells on VDDA as well (a variant, below) keep the pair's V_SD
  margin near its old value but left opamp_loops failing at tt and ss (7 of 7).

### Gmin lines (signoff sim, 2026-12-23, schematic with the change; before: table above)

| deck | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| opamp_dc | 3 of 3, 0 of 3 | 3 of 3, 0 of 3 | 0 of 3, 0 of 3 |
| opamp_ol | 3 of 3, 0 of 3 | 3 of 3, 0 of 3 | 0 of 3, 0 of 3 |
| opamp_loops | 7 of 7, 0 of 7 | 7 of 7, 0 of 7 | 0 of 7, 0 of 7 |
| loops | 7 of 7, 7 of 7 | 7 of 7, 7 of 7 | 0 of 7, 0 of 7 |
| settle | 2 of 2, 2 of 2 | 2 of 2, 2 of 2 | 0 of 2, 0 of 2 |
| powerup | not run | dynamic stepping completed, 1 of 1; after: no gmin line (Newton from the start) | not run |
| opamp_latch, opamp_pd | no gmin line, no gmin line | same | same |

No deck fell back to source stepping or a transient operating point, before or after.

### Figures (benches as named, signoff sim, 2026-12-23, schematic; before: the note's table)

| figure (bench) | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| a0_db (opamp_ol) | 93.47, 99.20 | 102.44, 102.79 | 80.30, 91.50 |
| gbw_mhz (opamp_ol) | 35.9, 40.4 | 42.0, 39.0 | 31.6, 40.6 |
| en_100k_nv (opamp_ol) | 16.10, 14.78 | 13.67, 14.29 | 19.32, 15.87 |
| pm_dm_deg (opamp_loops) | 78.7, 77.9 | 86.5, 86.3 | 72.3, 70.3 |
| pm_cm_deg (opamp_loops) | 66.3, 68.2 | 70.3, 72.1 | 63.8, 63.6 |
| tr_pm_iv (loops) | 79.57, 78.93 | 87.60, 87.34 | 72.70, 71.25 |
| tr_pm_cm (loops) | 65.97, 68.01 | 70.26, 72.09 | 62.03, 62.83 |
| i_opamp_ua (opamp_dc) | 813.6, 815.4 | 773.7, 774.9 | 846.9, 848.9 |
| voc_err_mv at code 32 (opamp_dc) | 0.22, 4.43 | 2.33, 7.50 | -1.03, 3.98 |
| t_rec_ns (opamp_latch) | 444, 431 | 337, 295 | 1018, 994 |
| i_pd_ua (opamp_pd) | 0.0040, 0.0041 | 0.00003, 0.00004 | 1.089, 1.093 |
| t_wake_ns (opamp_pd) | 216.5, 197.8 | 304.5, 243.5 | 150.8, 141.6 |
| ocm_err_mv, vout_err_mv (powerup) | not run | 2.51, 4.26 -> 7.64, 4.27 | not run |
| tail_headroom_mv (settle) | 473.8, 371.0 | 133.2, 95.0 | 802.0, 646.5 |
| t_settle_ns, array_settle (settle) | 4.82, 4.79 | 4.83, 4.70 | 2.86, 5.08 |

The settle figures before are from signoff sim runs of the unchanged schematic on 2026-12-23 (the
note's table gave 473.3 mV at tt). At ff the array's settling time after the change (5.08 ns, row at
most 6) is its worst step's (step 6), against step 36 before; not traced. The powerup rows after:
tr_powerup_ocm 7.64 mV (at most 50) and tr_powerup_vout 4.27 mV (at most 10), both met. loops'
tr_full_scale misses at ss and ff after as before; the op-amp is not its cause (the note's table).

Where the figures move:
- The pair's n-well on VDDA gives the pair reverse body bias (0.48 V at tt, 0.78 V at ff, 0.17 V
  at ss; opamp_dc, code 32). With the cascodes' wells on their sources their threshold falls, DP
  sits lower and the pair's V_SD margin grows from 83 to 250 mV (tt) and from 14 to 234 mV (ff):
  the pair no longer sits at the edge of triode at ff, which reads as the 11 dB of gain there.
  GBW rises 12% at tt and 28% at ff and the input noise falls. Reading, not separated by a run:
  the reverse body bias lowers the pair's slope factor, so its gm at the same current rises; the
  variant with the cascodes' wells on VDDA, whose pair keeps its old V_SD margin, still gains 10%
  of GBW at tt.
- The body effect raises TAIL by 105 mV (tt), 38 mV (ss) and 157 mV (ff) (opamp_dc, code 32): the
  tail's headroom at ss falls from 133 to 95 mV (row at least 50), close to the 70 mV over V_dsat
  down to which the tail holds its current (PACEL notes, op-amp: no DC operating point at slow and
  cold). The output common-mode error grows to 4-7.5 mV.
- At ss the bypass conducts in operation: TAIL is 0.17 V below VDDA and VB 0.72 V is 0.07 V above
  the inputs, so the bypass takes 2 x 2.7 uA of the tail (each half of the pair 27.9 against
  30.9 uA before), and GBW falls 7% there. The latch's recovery and the wake-up are shorter as
  well (t_rec 12% and t_wake 20% shorter at ss).

### Hand-run copies

Copies of signoff's run decks with its header and start-up file (SPICE_USERINIT_DIR on the run
folder's spice/), diagnostics in the copies only: the loops deck cut to one code (its bias, array,
op-amp and network; the operating point only), opamp_dc, the settle deck's operating point;
ngspice's step trace (`set ngdebug`) and `.option gshunt` to stop the stepping at a conductance G.
- Bypass into DP/DN, wells left on TAIL, loops copy at code 32, tt: the stepping folds at
  1.385 uS. On the branch it leaves (G = 1.4 uS) the tail carries 56 uA, the bypass passes 2 x
  10.3 uA and ~35 uA go to the stepping's conductance on TAIL and the 12 body nodes there; X sits
  at 0.64 V with 5.0 uA through each cascode and 2.3 uA from MIP; VOCM from the bias has sagged to
  0.43 V. The pair starts to conduct at 1.385 uS with the summing nodes at 1.16 V, while the CMFB
  is saturated (CMN ~0 V, VCMS 1.1 V): nothing opposes TAIL's load falling as the inputs fall.
  The copies at codes 0 and 63, and all three at ss, fail as well.
- The change above, single-code loops copies: all pass at tt and ff. The loops deck itself (three
  codes in one circuit; its first operating point, hand-run) still fails at tt, with the fold at
  0.678 uS not in the op-amp but in the bias: MPF's n-well WF, held on VSWH only by MWS
  (regular Vt 4/0.25 um, gate at 0 V), droops under the stepping's conductance on MPF's body nodes
  (WF 0.43 to 1.15 V, VSWH 1.03 to 1.19 V across the fold). With MWS as lvt 4/0.35 um in a copy of
  the cells the loops copy passes at tt and ff, not at ss. The settle deck's operating point at tt
  still fails with that copy, at 2.13 uS, in the op-amp: the outputs jump from 0.99 to 0.07 V, the
  summing nodes from 1.08 to 0.43 V, CMN from 0 to 0.56 V.
- At ss (loops copy, code 32) the fold is at 0.98 uS, where the pair starts to take the tail from
  the bypass with the summing nodes at 0.81 V. The bias has sagged under the stepping (VOCM
  0.435 V, TBG 0.48 V, the tail at 33 of its 62 uA), so the CMFB is saturated there (CMN 3 mV)
  and any residual positive dependence (the tail's output conductance, TAIL's own conductance)
  makes the fold. With RVB at 40 kOhm (VB lower, so the pair takes over lower) 2 of the 3 codes
  pass at ss, at the cost of more bypass current in operation.
- The bypass's current in operation at ss (opamp_dc copy): 2.7 uA with 28 kOhm, 1.8 uA with 20 kOhm,
  1.3 uA with 14 kOhm. Narrower bypass devices (10 or 5 um, replica kept at 3.8 or 7.6 um, 28 or 14
  kOhm) cut it to 0.11-0.6 uA but no longer carry the tail: opamp_dc fails 1-3 of 3 at tt and at ss
  in each of the four copies. With the tail's 0.17-0.21 V of V_SD at ss, a hand-over that starts
  above the operating input common mode and takes less than 2% of the pair's current needs ~0.2 V in
  moderate inversion, which is not there.
- Variant with the cascodes' wells on VDDA (signoff sim, block benches, 2026-12-23): opamp_dc and
  opamp_ol complete at every corner, opamp_loops still fails 7 of 7 at tt and ss; a0_db 95.8,
  102.0, 86.0; gbw_mhz 39.4, 39.2, 35.8; pm_dm_deg 79.4, 87.2, 73.2; pm_cm_deg 68.5, 72.1, 65.2
  (tt, ss, ff): the pair's slope factor moves GBW here as well.
- Also tried in copies, no better: an NMOS follower from VCMS into each X (1/0.5 and 4/0.5 um),
  an output common-mode clamp that is off in operation: opamp_dc at ff then failed 3 of 3 and the
  whole-circuit copies still failed at tt and ss. The bypass gated by PCI (the anti-latch's node,
  so it is off in operation) in place of VB: opamp_dc at tt failed 3 of 3 with the wells off TAIL,
  2 of the 3 whole-circuit copies at tt failed with the wells on TAIL.

### Result

Not adopted; the schematic is unchanged. The change clears the failed stepping from the op-amp's
block decks at every corner and from the whole-circuit decks at ff (as before), but not from loops
and settle at tt and ss. It moves GBW by +12%, -7% and +28% (tt, ss, ff), the open-loop gain at ff
by 11 dB and the tail's headroom at ss by -38 mV, far outside the 2% and 1 dB asked.

What the runs show for a next attempt:
- The whole-circuit fold is not the op-amp's alone. Under the stepping the bias's outputs sag
  (VOCM to 0.1-0.45 V, IBOA's branches and TBG), so the CMFB saturates where the pair takes over,
  and the bias has a fold of its own at MPF's well switch MWS once the op-amp's is gone.
- Any body node on TAIL is a load that follows the input common mode; taking the pair's well off
  TAIL changes its gm by ~10% and costs ~40 mV of the tail's headroom at ss.
- A hand-over of the tail's current that is passive (a fixed VB) cannot be both off in operation
  at ss and complete before the tail leaves saturation there.

### Run and not run

Run (signoff sim, schematic, 2026-12-23): with the change, opamp_dc, opamp_ol, opamp_loops,
opamp_latch and opamp_pd at the three corners, loops and settle at the three corners, powerup at
ss_n40C_1v62; before, opamp_dc, loops and settle at the three corners (the other before values are
the note's table). The variant with the cascodes' wells on VDDA: opamp_dc, opamp_ol, opamp_loops at
the three corners. Hand-run copies as listed above. Not run: powerup at tt and ff; opamp_offset, its
mismatch samples and the sine, wakeup, model and ramp decks with the change; the variant with the
cascodes' wells on VDDA in the whole-circuit decks; the MWS change outside the hand-run copies.

## Attempt 4: a common-mode loop with authority outside the input pair (2026-12-24)

### Before, on 2026-12-24 (signoff sim, schematic at fdaa663 with the opamp_dc bench's model name mended)

| deck | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| opamp_dc | 3 of 3 | 3 of 3 | 0 of 3 |
| opamp_ol | 3 of 3 | 3 of 3 | 0 of 3 |
| opamp_loops | 7 of 7 | 7 of 7 | 0 of 7 |
| loops | 7 of 7 | 7 of 7 | 7 of 7 |
| noise63 | 3 of 3 | 3 of 3 | 3 of 3 |

loops at ff now fails as well (0 of 7 on 2026-12-23); noise63 was not counted before.

### Why a loop on stage 1 alone cannot be monotonic

With the outputs above VOCM the CMFB's sense half loses current at its degenerated slope, about
21 uS (38 kOhm, 2 x 17.5 uA tails), and each load loses twice that, 42 uS a side. Once the input
tail leaves saturation it loses current at its triode conductance, ~70 uA over its 0.08 V of
V_dsat, which with the pair's gm in series is about 540 uS in all, 270 uS a side. The current into
X then falls six times faster than the loads let go, so the loop through the summing nodes has a
positive gain above 1 there, whatever the CMFB's sizes, and only a path that does not depend on
the pair's current can hold X up. The four tries below each add such a path.

### Tried (hand-run copies of the block decks' run folders, signoff's start-up file, schematic
cells with the op-amp's subcircuit edited; figures as "failed points" of opamp_dc at tt and ss)

1. CMFB on stage 2: the stage-2 diode S2G fed from a mirror of CMN (5/6 um, cascode on VNC) in
   place of MN2S, or half of it: 3 of 3 and 3 of 3, or 2 of 3 and 2 of 3. Under the stepping's
   conductance the S2G node's own G sets a few uA in the diode, 31 times that in MS2P/N.
2. A complementary CMFB: the reference half's current (CMR) mirrored into X by PMOS sources
   (k = 0.5, 1 or 2 times its 17.5 uA, with and without a cascode on VNC, loads widened to keep the
   balance): 3 of 3 at tt and ss in every copy. At the fold (k = 2, tt, G = 1.966 uS) TAIL sits at
   1.74 V and MT gives 61 uA, of which the pair takes 2.3 uA a side: the rest goes to the stepping's
   conductance on TAIL and the body nodes of the four devices whose n-wells are on it. The
   reference half carries 10 of its 21 uA (the rest to the body nodes on CTR and CTS), the new
   sources give X 11.9 uA, X sits at 0.67 V, M2P sinks 243 uA against MS2P's 263 uA and the outputs
   stay at 1.34 V. With G near 2 uS the pair is dead whatever the common-mode loop does.
3. VNC stiffer (MBC and MNB four times as wide, 20 uA): no change.
4. The tail bypass of attempt 3 into the pair's drains, lvt 50/1.5 um, VB from its replica (RVB
   28 kOhm, MVB 3.8/1.5 um, MVS 2/2 um on NRB), n-wells on VDDA, with the cascodes' wells on their
   sources (the change now in the schematic, PACEL notes, op-amp input pair headroom) and the
   pair's wells left on TAIL: opamp_dc, opamp_ol, opamp_loops 0, 0, 0 at tt and at ff; 2 of 3,
   0 of 3, 7 of 7 at ss. At ss (codes 0 and 63) the dynamic stepping folds at 1.3685 uS: VB has
   sagged from 0.737 to 0.40 V under the stepping, the bypass takes the tail (17 uA a side), TAIL
   is held at 1.27 V and the pair is off. In operation at ss the bypass takes 0.70 uA a side and
   GBW falls 2.7%. A replica at 10 uA (4x wider, a quarter of the resistor) made it worse: 1-2 of
   3 at ss and 1-2 of 3 at tt, with opamp_loops failing 7 of 7 at both; 38 and 48 kOhm of RVB left
   ss at 2 of 3 and 7 of 7 (48 kOhm put tt at 2 of 3).
5. A regular-Vt bypass with its gate on VOCM (no replica; higher threshold than the lvt pair, so
   it takes 3 nA at ss in operation), 150 to 900 um wide: the counts came and went with the width
   (opamp_dc at ss and tt, opamp_loops at ss and tt: 150 um 1, 3, 0, 7; 300 and 450 um 2, 2, 7, 7;
   600 um 0, 0, 7, 0; 900 um 1, 1, 7, 0; 600/1 um 0, 0, 7, 7), the sign of a fold that single steps
   land past by chance, not of a loop without one.

### The whole circuit

The loops deck's operating point at ff (before, hand-run copy, `set ngdebug`): the dynamic
stepping folds at 4.03 uS. At G = 4.1 uS (`option gshunt`) the outputs of the code-32 copy sit at
1.905 V with VOCM from the bias at 0.38 V; at 3.9 uS they sit at 0.03 V with VOCM at 0.25 V. The
path crosses from one rail to the other with the bias's outputs sagged, so the whole-circuit
decks need the bias's outputs (VOCM, the bleeds' gates) to hold under the stepping as well as an
op-amp without a fold.

### Result

Not adopted: none of the five removes the fold at ss in the block decks, and none was taken to
the whole-circuit decks. What the runs add for a next attempt: at G of 1-4 uS the stepping's
conductance on nodes that carry many device bodies (TAIL: the pair's and the cascodes' n-wells;
DP and DN once the cascodes' wells sit there; CTR and CTS) takes most of their current, and every
bias node below ~10 uA (VB, VNC, PCI, VOCM in the whole circuit) sags by tenths of a volt. A path
that is to hold X or the outputs through the fold needs its own currents well above n x G x V
(n the node's count of body nodes) at G of a few uS, from nodes that do not sag.

### Run and not run

Run: the before table (signoff sim, 2026-12-24); the hand-run copies above at tt and ss, with ff
checked for the bypass copies (0 failed points in opamp_dc, opamp_ol, opamp_loops for the copy of
item 4). Not run: any of the five in the whole-circuit decks, settle or powerup.
