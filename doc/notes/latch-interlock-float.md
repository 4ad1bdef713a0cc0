# pacel_latch: a floating interlock node and a shared data inverter gave the on/off skew

**Seen.** settle (schematic, tt_27C_1v80, run 3): on_off_skew_ps = 19.1 against the 6 ps row;
elements that start off read +18 ps, those that start on -10 ps (PACEL notes, settle on/off skew).
The cut-down settle_probe bench (benches/settle_probe.sp, schematic, tt_27C_1v80: the whole settle
circuit, but only B6, B0 and A3 move, each flipped twice, two clocks each way) gave the same at
once. Each element's first pair of steps, after holding since t = 0, read t_P - t_N = +18.0
(B6), -11.6 (B0), +18.2 ps (A3). Its second pair, 31 ns after its own last step, read +4.9,
+2.2 and +4.8 ps. Only the first step after the hold was late, by ~13 ps; the steps that follow a
step of the same element were alike in both pairs.

**Suspects, one run each** (all settle_probe, schematic, tt_27C_1v80):

| run | suspect | what it showed |
|---|---|---|
| 1 | latch interlock nodes N1/N2; unit X and Y; the bench and its measure | N1 (or N2) of the element rests at +32 mV at the operating point, but a switch leaves it at -0.235 V: it floats between the two off devices of its stack, and the interlock device's gate (SWN or SWP) falling to 0 V pushes it below ground. It creeps back only slowly (-0.235 V just after B6's last step, -0.193 V 280 ns later), so the charge the next SWP or SWN fall shares with it depends on how long the element held. X of B6 and A3 follows VSWH within 0.2 mV before every edge, and Y stays at 0.3013 V: no history there. The measure treats both pairs alike and only the first was off, so the bench and its measure are not the cause. The bench does start every element from the operating point, where N1/N2 are fully relaxed, which is the worst case of the hold, but the circuit gets there too after a long enough hold. |
| 2 | the floating nodes, with hold-down devices MNH1/MNH2 added | the hold term was gone: first and second pairs agreed within 0.8 ps (B6 +5.2/+4.8, B0 +1.2/+1.9, A3 +5.3/+4.7). The latch's SWP = SWN crossing then came 3.3 ps later towards P than towards N in every element. |
| 3 | the data inverters (run 2's circuit, DB and DT saved) | towards P, Q crossed mid-rail at 115.8 ps after CK and B at 180.5 ps; towards N, QB crossed at 111.4 ps and A at 176.5 ps. DT was made from DB: while QB was written low into DB, DB rose by 71 mV, which weakened the DT inverter's pull-up just as DT was writing Q high (DT dipped by 0.34 V). The mirror case has no such path: DT drove nothing but its pass gate. |
| 4 | DT from its own input inverter | crossing towards P and towards N equal within 0.4 ps; t_P - t_N: B6 +1.6/+1.2, B0 -2.4/-1.6, A3 +1.8/+1.2 ps. What is left (~2 ps, the step away from mid-scale later than the step back) follows the code and is not in the latch. |

**Cause.** (1) In each output stage's pull-down stack (MNO1 over the interlock MNI1, and MNO2
over MNI2) the middle node floats while the element holds, and is left at -0.23 V by the charge
of the interlock device turning off; it relaxes over microseconds, so an element's delay depends
on how long ago it last switched (inter-symbol interference), 13 ps at the extreme. (2) The DT
inverter took its input from DB, so the write of QB disturbed the write of Q but not the reverse:
3.3 ps that follows the direction.

**Fix.** (1) MNH1 (N1 to VSSA, gate A) and MNH2 (N2 to VSSA, gate B), minimum nfet_01v8: each
holds its node at VSSA exactly while its stack is off. The interlock is kept: A falls before B
rises (QB is passed high fast, Q low slowly, and B only rises once QB has risen), so MNH1 is off
before MNO1 turns on and SWP still waits for SWN; MNH2 likewise. (2) A third inverter DI = not D
(pfet_01v8_hvt W=1, nfet W=0.42) drives the DT inverter, so DT and DB each drive their own pass
gate only.

**After** (latch_tran, schematic, tt_27C_1v80): skew_ps 6.53 -> 3.01, tck_sw_ps 390.5 -> 395.8,
crossing 0.999-1.003 V -> 1.003-1.007 V (vcross_rel_min 0.873), hold glitch 1.45 mV, node X at
least 0.338 V, i_vdda_ua 78.0 -> 80.7 (the extra gates and N1/N2 now pulled to 0 each switch).
The settle figures are in PACEL notes, settle on/off skew.
