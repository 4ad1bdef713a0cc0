v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -440 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -440 -280 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -440 -260 0 0 {name=p3 lab=VSSA}
C {ipin.sym} -440 -240 0 0 {name=p4 lab=IN}
C {opin.sym} -440 -220 0 0 {name=p5 lab=OUT}
T {pacel_ls: level shifter from the encoder's supply VDDD into VDDA, for one VDDD-level input (PACEL architecture, Analog blocks)} -460 -540 0 0 0.35 0.35 {}
T {OUT = IN, 0/VDDA, with VDDD and VDDA each anywhere in 1.62-1.98 V and in either order. An inverter on VDDA driven from VDDD levels conducts} -460 -500 0 0 0.2 0.2 {}
T {through its PMOS while the input sits high and VDDD is below VDDA (9.4 uA over the macro in power-down at ff 85 C, VDDA 1.98 V, VDDD 1.62 V).} -460 -482 0 0 0.2 0.2 {}
T {Here no gate on VDDA sees a VDDD level: IN and its complement INB (inverter on VDDD) drive only the NMOS of a cross-coupled PMOS pair on} -460 -464 0 0 0.2 0.2 {}
T {VDDA, which settles with one side of each branch off. Both NMOS outvote their PMOS at the worst split (NMOS at VGS = 1.62 V, hvt PMOS at 1.98 V).} -460 -446 0 0 0.2 0.2 {}
T {Path: X = IN at VDDA -> XN -> OUT (two inverters). The same structure as the clock shifter in pacel_clkdrv: IN rising reaches OUT through} -460 -428 0 0 0.2 0.2 {}
T {MN1, MP2 and two inverters, as CLK rising reaches CKL (the latches' closing edge), so the data cannot outrun the closing clock at any corner.} -460 -410 0 0 0.2 0.2 {}
T {PMOS are pfet_01v8_hvt (off-state leakage ~0.1 nA/um at ff 85 C). Load: one pacel_latch D input (~8 fF of gate).} -460 -392 0 0 0.2 0.2 {}
T {Complement on VDDD: INB = not IN} 0 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 60 0 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 80 -30 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 80 30 0 1 {name=l2 sig_type=std_logic lab=INB}
C {lab_pin.sym} 40 0 0 0 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=VDDD}
T {Inverter on VDDD: IN and INB are both at VDDD levels.
Minimum drive: its load is MN2's 1 um gate.} 150 -40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l5 sig_type=std_logic lab=INB}
C {lab_pin.sym} 600 30 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 560 0 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 600 0 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {INB pull-down, minimum size.} 670 -40 0 0 0.16 0.16 {}
T {Cross-coupled pair on VDDA} 0 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 260 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 230 0 1 {name=l9 sig_type=std_logic lab=XB}
C {lab_pin.sym} 80 290 0 1 {name=l10 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 40 260 0 0 {name=l11 sig_type=std_logic lab=IN}
C {lab_pin.sym} 80 260 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {IN high pulls XB down against MP1. 1 um: at ss -40 C with
VDDD 1.62 V and VDDA 1.98 V it still sinks several times
what the 0.42 um hvt PMOS gives.} 150 220 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 260 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 230 0 1 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} 600 290 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 560 260 0 0 {name=l15 sig_type=std_logic lab=INB}
C {lab_pin.sym} 600 260 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {INB high pulls X down against MP2, as MN1.} 670 220 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 260 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1120 230 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 290 0 1 {name=l18 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1080 260 0 0 {name=l19 sig_type=std_logic lab=X}
C {lab_pin.sym} 1120 260 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {Pull-up of XB, gated by X: off once X is high.
Minimum width, so that the NMOS outvote it.} 1190 220 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1620 260 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1640 230 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1640 290 0 1 {name=l22 sig_type=std_logic lab=X}
C {lab_pin.sym} 1600 260 0 0 {name=l23 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1640 260 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {Pull-up of X, gated by XB, as MP1. It sets the
slower edge of X (IN rising): ~0.2 ns at tt.} 1710 220 0 0 0.16 0.16 {}
T {Output inverters on VDDA: XN = not X, OUT = not XN} 0 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 60 520 0 0 {name=MPO1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 80 490 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 550 0 1 {name=l26 sig_type=std_logic lab=XN}
C {lab_pin.sym} 40 520 0 0 {name=l27 sig_type=std_logic lab=X}
C {lab_pin.sym} 80 520 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {First output inverter: keeps the latch's gate load off X.} 150 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 520 0 0 {name=MNO1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 490 0 1 {name=l29 sig_type=std_logic lab=XN}
C {lab_pin.sym} 600 550 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 560 520 0 0 {name=l31 sig_type=std_logic lab=X}
C {lab_pin.sym} 600 520 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {Its pull-down.} 670 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 520 0 0 {name=MPO2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1120 490 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 550 0 1 {name=l34 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1080 520 0 0 {name=l35 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1120 520 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {Output inverter: drives the latch's D (~8 fF) in ~0.05 ns.} 1190 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 520 0 0 {name=MNO2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 490 0 1 {name=l37 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1640 550 0 1 {name=l38 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1600 520 0 0 {name=l39 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1640 520 0 1 {name=l40 sig_type=std_logic lab=VSSA}
T {Its pull-down.} 1710 480 0 0 0.16 0.16 {}
