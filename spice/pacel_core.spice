* pacel_core: the PACEL analog macro, hand-written SPICE above the leaf cells.
* Ports: supplies VDDA, VDDD and VSSA; CLK (64 MHz) and PD (high = power down) from the SoC; IREF
* (10 uA flows into the pin); E1[10:0], E2[10:0] from the encoder (segment A weight 1, segment B weight
* 6, taken by the latches on the falling edge of CLK); OUTP, OUTN (1 V pp differential about VOCM).
* CLK, PD and E come at the levels of VDDD, the encoder's supply (1.62-1.98 V, above or below VDDA);
* VDDD feeds only the input side of the level shifters that bring them into VDDA (pacel_ls for PD
* here and for each data bit in pacel_drivers, the clock's own in pacel_clkdrv).
*
* Signal path (PACEL architecture, Analog blocks): 22 latches drive the switch pairs of 11 + 11
* elements (77 unit cells); the array sinks I_P = 5 uA * (D + 7) from SUMP and I_N = 5 uA * (70 - D)
* from SUMN; the bias's bleed sources put the array's mean, 192.5 uA, into each summing node, so the
* op-amp carries only the signal; R_f || C_f closes the loop: OUTP - OUTN = R_f * 5 uA * (2D - 63)
* through the 2 MHz pole.
* The op-amp convention is OUTP - OUTN = A * (INP - INN), so SUMP (fed back from OUTP) is its INN.

.subckt pacel_core VDDA VDDD VSSA CLK PD IREF
+ E1_10 E1_9 E1_8 E1_7 E1_6 E1_5 E1_4 E1_3 E1_2 E1_1 E1_0
+ E2_10 E2_9 E2_8 E2_7 E2_6 E2_5 E2_4 E2_3 E2_2 E2_1 E2_0
+ OUTP OUTN

* PD into VDDA (PDA) for the bias and the op-amp; pacel_clkdrv gates the clock with PD on VDDD
xspd VDDA VDDD VSSA PD PDA pacel_ls

* bias: VBN VBC for the cells, VSWH for the switch drivers, VOCM, bleed into the summing nodes
xbias VDDA VSSA PDA IREF VBN VBC VSWH VOCM SUMP SUMN IBOA pacel_bias

* clock driver and the 22 latches (VSWH reaches them through its wire, RWVSWH)
xdrv VDDA VDDD VSSA VSWHL CLK PD
+ E1_0 E1_1 E1_2 E1_3 E1_4 E1_5 E1_6 E1_7 E1_8 E1_9 E1_10
+ E2_0 E2_1 E2_2 E2_3 E2_4 E2_5 E2_6 E2_7 E2_8 E2_9 E2_10
+ SWPA0 SWPA1 SWPA2 SWPA3 SWPA4 SWPA5 SWPA6 SWPA7 SWPA8 SWPA9 SWPA10
+ SWNA0 SWNA1 SWNA2 SWNA3 SWNA4 SWNA5 SWNA6 SWNA7 SWNA8 SWNA9 SWNA10
+ SWPB0 SWPB1 SWPB2 SWPB3 SWPB4 SWPB5 SWPB6 SWPB7 SWPB8 SWPB9 SWPB10
+ SWNB0 SWNB1 SWNB2 SWNB3 SWNB4 SWNB5 SWNB6 SWNB7 SWNB8 SWNB9 SWNB10
+ pacel_drivers

* the unit-cell array: A elements of one unit, B elements of six (its VSSA and VBN through their
* straps, RWVSSA and RWVBN)
xarr VSSAR VBNR VBC
+ SWPA0 SWPA1 SWPA2 SWPA3 SWPA4 SWPA5 SWPA6 SWPA7 SWPA8 SWPA9 SWPA10
+ SWNA0 SWNA1 SWNA2 SWNA3 SWNA4 SWNA5 SWNA6 SWNA7 SWNA8 SWNA9 SWNA10
+ SWPB0 SWPB1 SWPB2 SWPB3 SWPB4 SWPB5 SWPB6 SWPB7 SWPB8 SWPB9 SWPB10
+ SWNB0 SWNB1 SWNB2 SWNB3 SWNB4 SWNB5 SWNB6 SWNB7 SWNB8 SWNB9 SWNB10
+ SUMP SUMN pacel_array

* current-to-voltage stage: op-amp (INP = SUMN, INN = SUMP) and R_f || C_f each side
xoa VDDA VSSA PDA SUMN SUMP OUTP OUTN VOCM IBOA pacel_opamp
xfb VSSA SUMP OUTP SUMN OUTN pacel_fbnet

* estimated wire loads at 0.1 fF/um (met2, with fringe) and 0.125 Ohm/sq; the array's own wiring is
* inside pacel_array
* summing nodes: array edge to the op-amp ~150 um, bleed sources to the summing nodes ~200 um
CWSUMP SUMP VSSA 35f
CWSUMN SUMN VSSA 35f
* VSWH: bias to the latch row ~100 um, then along 22 latches ~300 um, on a 4 um strap
CWVSWH VSWH VSSA 20f
RWVSWH VSWH VSWHL 12.5
CWVSWHL VSWHL VSSA 60f

* VSWH decoupling at the latch row: the latches' output stages charge the switch gates from VSWH
* within ~100 ps, faster than the follower in pacel_bias answers; 3.6 pF beside them keeps the rail
* (kit MIM, 4 x 30 um x 30 um, over the latches)
XCVSWH0 VSWHL VSSA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCVSWH1 VSWHL VSSA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCVSWH2 VSWHL VSSA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCVSWH3 VSWHL VSSA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
* VOCM and IBOA: bias to the op-amp, ~200 um each
CWVOCM VOCM VSSA 20f
CWIBOA IBOA VSSA 20f
* VBN: bias diode to the array's gate spine, ~200 um of 1 um met2
RWVBN VBN VBNR 25
CWVBN VBN VSSA 20f
* VSSA: the array's 385 uA through its 10 um strap to the macro's ground pin, ~80 squares of met2
* in parallel with met1; 1 Ohm moves the sources by 0.4 mV
RWVSSA VSSAR VSSA 1
* outputs to the macro's pins, ~300 um of 2 um met3 each
CWOUTP OUTP VSSA 30f
CWOUTN OUTN VSSA 30f
.ends pacel_core
