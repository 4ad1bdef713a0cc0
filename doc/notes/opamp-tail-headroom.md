# Op-amp: no DC operating point at slow and cold (starved input tail)

**Seen.** At ss_n40C_1v62 no whole-circuit bench found an operating point: gmin and source stepping
both failed and ngspice fell back to a transient point that was still charging the Miller
capacitors. The loops bench ran 29 minutes there and printed no common-mode margin. The input tail
(pfet_01v8_lvt 96/1 um on IBOA) had 0.09-0.12 V of V_SD against a V_dsat of 0.135 V and carried 49 of
its 80 uA. A sweep of VOCM on the opamp_dc stand-ins (quick deck, ss -40 C 1.62 V, first cut) gave
the tail 70 uA at V_SD 0.25 V (VOCM 0.60 V), 67 uA at 0.19 V (0.65 V) and 47 uA at 0.08 V (0.70 V),
where the stage latched high, with the summing nodes at 0.81 V and the output common mode 105 mV
above VOCM.

**Cause.** The feedback network carries the output common mode to the summing nodes, so a tail that
loses current as the input common mode rises closes a positive loop. Less pair current lets the
loads pull X down, the drivers let go and the outputs rise. The CMFB (25 kOhm degeneration,
0.063 mS) has to outweigh that. An lvt L=1 tail at the IBOA diode's density has both a high V_dsat
and a soft output (DIBL) at 0.1-0.25 V of V_SD, and at 1.62 V and -40 C only
1.62 V - V_in - V_SG(pair) = 0.12-0.2 V is left for it. Two more faults showed up once the tail was
mended:
- The CMFB pair (lvt 50/0.5 um) had a lower V_SG than the input pair (100/1 um), so its split tails
  kept their current after the input tail starved. The loads then outlived the pair, and ngspice's
  gmin stepping still found a latched DC point (summing nodes 0.85 V), although a transient from
  that point recovered.
- With the tails' ratio now exact, the load mirror's own error showed. The CMFB diode sat at
  V_DS = V_GS = 0.92 V against the loads' 0.41 V, the loads ran 2% short, and the output common
  mode sat 16 mV below VOCM at every corner.

**Fix.**
- The input tail and both CMFB tails are regular-Vt pfet_01v8 (288/1 um and 72/1 um) on their own
  gate TBG. TBG is a diode (MTB, 66/1 um) at a third of IBOA's density, fed 16 uA by MNT from a new
  reference (MBT, one IBOA unit, into the NMOS diode MNR). V_dsat is 0.08 V at ss -40 C, and the
  regular-Vt device keeps its current down to about 0.15 V of V_SD. MPUT holds TBG at VDDA in
  power-down. TBG sits at 0.45 V at ss, too low for an L=8 copy of MNB to sink, hence MNR.
- The CMFB pair is 50/1 um, the input pair's density and length, so its tail runs out of V_SD no
  later than the input tail.
- MNDS and MNDR cascode the CMFB diodes from VNC, so the diodes' drains sit at the loads' V_DS.
- The degeneration grew to 38 kOhm (0.69/80 um), because with the L=1 pair the common-mode margin
  at ff 85 C had fallen to 55.7 deg with 25 kOhm.
- At ff 85 C the first cut's loop gain was 53 dB at codes 0 and 63, with the input pair and its
  cascode sharing 0.27 V between TAIL and X. The drivers are now 120/0.35 um (X lower) and the PMOS
  cascodes 240/0.5 um, which gives 74 dB there.
- The input pair is 150/1.5 um (W/L kept at 100), since with 100/1 um its mismatch gave the stage an
  offset of sigma 1.48 mV and 3.4 mV worst of 30 samples at tt. The Miller capacitors grew to
  31x31 um to keep GBW inside 30-45 MHz.

**Tried and dropped.** lvt anti-latch pull-ups (MIP, MIN), meant to lift X harder when fired at
ss -40 C, overcorrected after power-up there: the outputs swung between about 1.2 V and 0.1 V and
powerup read 421 mV of common-mode error (`signoff sim`, ss_n40C_1v62). With the regular-Vt
pull-ups of the first cut the same deck read 2.6 mV (quick copy of that run's deck).

**Runs** (schematic, `signoff sim`, final schematic):

| figure | ss_n40C_1v62 | tt_27C_1v80 | ff_85C_1v98 |
|---|---|---|---|
| loops: pm_dm_deg | 88.1 | 80.3 | 74.6 |
| loops: pm_cm_deg | 69.8 | 66.1 | 66.3 |
| loops: loop gain at 10 Hz, codes 0/63 | 104.0 dB | 91.5 dB | 73.9 dB |
| loops: summing node at code 32 | 0.674 V | 0.651 V | 0.619 V |
| loops: run time | 84 s | 84 s | 26 s |
| opamp_ol: GBW | 42.0 MHz | 35.9 MHz | 31.6 MHz |
| opamp_ol: input noise at 100 kHz (.noise estimate) | 13.7 nV/rtHz | 16.1 | 19.3 |
| settle: tail V_SD, V_dsat | 0.189 V, 0.077 V | not run | not run |
| settle: array_settle, node X | 4.40 ns, 0.520 V | not run | not run |
| settle: run time | 12 min | | |
| powerup: ocm_err_mv (first cut 44.0, 0.59, 14.8) | 2.64 | not run | 1.26 (row read no value) |
| opamp_pd: t_wake_ns | 304.5 | 216.5 | 150.8 |

Every loops operating point converges. At ss and tt ngspice's dynamic gmin stepping fails and
true gmin stepping completes (seven times a run, once an analysis); at ff dynamic gmin stepping
completes. No source stepping and no transient operating point is used at any corner.

On the opamp_dc stand-ins (quick deck, VOCM swept over 0.60-0.75 V) the tail keeps 0.26 V down to
0.11 V of V_SD at ss, and the output common-mode error stays within 4 mV for VOCM up to 0.70 V at
every corner (10 mV at ss with VOCM at 0.75 V).

The settle log at ss shows the same convergence path as loops (dynamic gmin stepping fails, true
gmin stepping completes). An operating point of the settle deck without its transient (quick copy
of that run's deck) gives the tail 0.581 V of V_SD against 0.094 V of V_dsat at tt and 0.956 V
against 0.108 V at ff.

Offset (opamp_offset, `signoff sim --samples 30`, tt_27C_1v80, before the input pair grew):
vos_mv sigma 1.48 mV, out_offset_mv worst 3.42 mV (sample 10) against the 3 mV row. The same 30
sample decks rerun one by one on the final schematic (quick copies, same seeds) give sigma 0.97 mV
and worst 2.42 mV (sample 10). The same decks show the output common mode against VOCM spread with
sigma 9.4 mV (worst 21 mV), from the tail and CMFB mirrors over the degenerated CMFB pair.

At ff_85C_1v98 powerup printed ocm_err_mv = 1.26, and `signoff sim` took the figure for one printed
without its unit's prefix (against a 50 mV limit), so tr_powerup_ocm read no value there. The
powerup bench needs as_printed = ["ocm_err_mv"] in the sign-off configuration; that entry is not
made here.
