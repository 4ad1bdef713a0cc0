v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -440 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -440 -280 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -440 -260 0 0 {name=p3 lab=VSSA}
C {ipin.sym} -440 -240 0 0 {name=p4 lab=CLK}
C {ipin.sym} -440 -220 0 0 {name=p5 lab=PD}
C {opin.sym} -440 -200 0 0 {name=p6 lab=CKL}
T {pacel_clkdrv: power-down clock gate, level shifter and buffer for the 22 latches (PACEL architecture, Analog blocks)} -460 -560 0 0 0.35 0.35 {}
T {CKL = CLK and not PD: in phase with CLK, so the latches take their data at the falling edge of CLK. PD = 1 holds CKL low: the latches are then} -460 -520 0 0 0.2 0.2 {}
T {transparent and show the encoder's frozen mid-scale pattern, nothing toggles, and an operating point taken in power-down is defined by the data.} -460 -502 0 0 0.2 0.2 {}
T {CLK and PD come at VDDD levels (the encoder's supply, 1.62-1.98 V, either side of VDDA). The gate is on VDDD, ahead of the level shifter, so in} -460 -484 0 0 0.2 0.2 {}
T {power-down the running clock moves nothing on VDDA; the shifter (cross-coupled hvt PMOS on VDDA, NMOS inputs at VDDD levels) has no gate on VDDA} -460 -466 0 0 0.2 0.2 {}
T {at a VDDD level, so nothing conducts at either split of the supplies. Path: CLK -> NAND2 on VDDD (CKND) -> X (shifter) -> CKN -> CKL.} -460 -448 0 0 0.2 0.2 {}
T {Falling edge (the latches sample): CKND rises, MNB pulls X down, two inverters: four NMOS-led stages. Rising edge (the latches close): MNA1 pulls} -460 -430 0 0 0.2 0.2 {}
T {XB down from CLK directly and MPX2 lifts X; pacel_ls has the same path, so the data never overtake the closing edge.} -460 -412 0 0 0.2 0.2 {}
T {Load: 22 latch CK inputs (two 2 um PMOS pass gates each, ~4.5 fF with Miller charge) and the clock wire, ~300 um at 0.1 fF/um (CW in pacel_drivers): ~130 fF.} -460 -394 0 0 0.2 0.2 {}
T {PMOS that sit off across VDDA or VDDD in power-down (MPP, MPX1, MPI1, MPC) are pfet_01v8_hvt, for leakage at ff 85 C; the NAND2 pull-ups are on then.} -460 -376 0 0 0.2 0.2 {}
T {On VDDD: PDB = not PD; CKND = not (CLK and PDB)} 0 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 60 0 0 0 {name=MPP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 80 -30 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 80 30 0 1 {name=l2 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 40 0 0 0 {name=l3 sig_type=std_logic lab=PD}
C {lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=VDDD}
T {PD inverter on VDDD, PDB = not PD; static, minimum drive.
PD and PDB are both VDDD levels.} 150 -40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 0 {name=MNP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l5 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 600 30 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 560 0 0 0 {name=l7 sig_type=std_logic lab=PD}
C {lab_pin.sym} 600 0 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {PD inverter pull-down, minimum size.} 670 -40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 260 0 0 {name=MPN1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 230 0 1 {name=l9 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 80 290 0 1 {name=l10 sig_type=std_logic lab=CKND}
C {lab_pin.sym} 40 260 0 0 {name=l11 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 80 260 0 1 {name=l12 sig_type=std_logic lab=VDDD}
T {NAND2 pull-up on CLK: CLK falling lifts CKND, which starts
the latches' sampling edge. Standard Vt, 3 um: lifts MNB's
3 um gate in ~40 ps. CKND rests high in power-down.} 150 220 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 260 0 0 {name=MPN2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 230 0 1 {name=l13 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 600 290 0 1 {name=l14 sig_type=std_logic lab=CKND}
C {lab_pin.sym} 560 260 0 0 {name=l15 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 600 260 0 1 {name=l16 sig_type=std_logic lab=VDDD}
T {NAND2 pull-up on PDB: holds CKND high (X low, CKL low)
in power-down; static in use.} 670 220 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 260 0 0 {name=MNN1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 230 0 1 {name=l17 sig_type=std_logic lab=CKND}
C {lab_pin.sym} 1120 290 0 1 {name=l18 sig_type=std_logic lab=NX}
C {lab_pin.sym} 1080 260 0 0 {name=l19 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1120 260 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {NAND2 series pull-down, PDB on top: in power-down it
cuts CKND off from NX.} 1190 220 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 260 0 0 {name=MNN2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 230 0 1 {name=l21 sig_type=std_logic lab=NX}
C {lab_pin.sym} 1640 290 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1600 260 0 0 {name=l23 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1640 260 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {NAND2 series pull-down on CLK.} 1710 220 0 0 0.16 0.16 {}
T {Level shifter on VDDA: X = CLK and PDB, XB its complement} 0 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 520 0 0 {name=MNA2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 490 0 1 {name=l25 sig_type=std_logic lab=XB}
C {lab_pin.sym} 80 550 0 1 {name=l26 sig_type=std_logic lab=NA}
C {lab_pin.sym} 40 520 0 0 {name=l27 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 80 520 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {XB pull-down, gated by PDB (off in power-down, so CLK
on MNA1 moves nothing on VDDA then). On top of the stack.} 150 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 520 0 0 {name=MNA1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 490 0 1 {name=l29 sig_type=std_logic lab=NA}
C {lab_pin.sym} 600 550 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 560 520 0 0 {name=l31 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 600 520 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {XB pull-down on CLK itself: CLK rising pulls XB down
with no gate before it (the closing edge). 3 um with
MNA2 in series outvotes MPX1 at ss -40 C, VDDD 1.62 V,
VDDA 1.98 V.} 670 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 520 0 0 {name=MNB L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 490 0 1 {name=l33 sig_type=std_logic lab=X}
C {lab_pin.sym} 1120 550 0 1 {name=l34 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1080 520 0 0 {name=l35 sig_type=std_logic lab=CKND}
C {lab_pin.sym} 1120 520 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {X pull-down on CKND: CLK falling -> CKND rising -> X
falling, the sampling edge. 3 um against MPX2's 2 um hvt.} 1190 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1620 520 0 0 {name=MPX1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1640 490 0 1 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1640 550 0 1 {name=l38 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1600 520 0 0 {name=l39 sig_type=std_logic lab=X}
C {lab_pin.sym} 1640 520 0 1 {name=l40 sig_type=std_logic lab=VDDA}
T {Pull-up of XB, gated by X.} 1710 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2140 520 0 0 {name=MPX2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2160 490 0 1 {name=l41 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2160 550 0 1 {name=l42 sig_type=std_logic lab=X}
C {lab_pin.sym} 2120 520 0 0 {name=l43 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2160 520 0 1 {name=l44 sig_type=std_logic lab=VDDA}
T {Pull-up of X, gated by XB: sets the closing edge. 2 um
against 1 um: CLK to CKL rising 491 to 468 ps at ss
-40 C 1.62 V (first-cut deck); wider slows the sampling
edge, which MNB must win against it.} 2230 480 0 0 0.16 0.16 {}
T {Inverters on VDDA: CKN = not X; clock buffer CKL = not CKN} 0 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 60 860 0 0 {name=MPI1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 80 830 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 890 0 1 {name=l46 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 40 860 0 0 {name=l47 sig_type=std_logic lab=X}
C {lab_pin.sym} 80 860 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {CKN pull-up: its rise is the sampling edge. 4 um hvt lifts
the buffer's ~20 fF gate in ~60 ps; small on X.} 150 820 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 860 0 0 {name=MNI1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 830 0 1 {name=l49 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 600 890 0 1 {name=l50 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 560 860 0 0 {name=l51 sig_type=std_logic lab=X}
C {lab_pin.sym} 600 860 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {CKN pull-down.} 670 820 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 860 0 0 {name=MPC L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1120 830 0 1 {name=l53 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 890 0 1 {name=l54 sig_type=std_logic lab=CKL}
C {lab_pin.sym} 1080 860 0 0 {name=l55 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 1120 860 0 1 {name=l56 sig_type=std_logic lab=VDDA}
T {Clock buffer pull-up: 10 um hvt (~1.3 mA) raises
~130 fF (22 latch CK inputs, 30 fF of wire), 10-90%
in ~0.17 ns.} 1190 820 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 860 0 0 {name=MNC L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 830 0 1 {name=l57 sig_type=std_logic lab=CKL}
C {lab_pin.sym} 1640 890 0 1 {name=l58 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1600 860 0 0 {name=l59 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 1640 860 0 1 {name=l60 sig_type=std_logic lab=VSSA}
T {Clock buffer pull-down: 4 um (~1.7 mA), the falling
edge that opens the latches: 90-10% in ~0.12 ns into
~130 fF.} 1710 820 0 0 0.16 0.16 {}
