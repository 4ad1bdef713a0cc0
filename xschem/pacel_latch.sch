v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -440 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -440 -280 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -440 -260 0 0 {name=p3 lab=VSWH}
C {ipin.sym} -440 -240 0 0 {name=p4 lab=CK}
C {ipin.sym} -440 -220 0 0 {name=p5 lab=D}
C {opin.sym} -440 -200 0 0 {name=p6 lab=SWP}
C {opin.sym} -440 -180 0 0 {name=p7 lab=SWN}
T {pacel_latch: data latch and low-swing switch driver for one element (PACEL architecture, Analog blocks)} -460 -520 0 0 0.35 0.35 {}
T {Transparent while CK is low: the outputs move at the falling edge of CK. D (0/VDDA, from its level shifter pacel_ls) changes ~1 ns after the rising edge} -460 -480 0 0 0.2 0.2 {}
T {of CLK, while CK is high and the latch holds, and has settled ~6.8 ns before the next falling edge. With CK static low the outputs follow D at DC.} -460 -462 0 0 0.2 0.2 {}
T {D = 1: SWP = VSWH, SWN = VSSA; D = 0: the reverse. Path: D -> DB and D -> DI -> DT (inverters) -> PMOS pass gates on CK -> Q, QB (weak keeper) -> buffers A, B} -460 -444 0 0 0.2 0.2 {}
T {-> output stages on VSWH. Each output pull-down is in series with an interlock gated by the other output, so a falling gate waits until} -460 -426 0 0 0.2 0.2 {}
T {the rising one is near VSWH: the pair crosses high (1.21-1.24 V at VSWH 1.375 V, tt: latch_tran, 2026-12-24) and the unit cell always has a switch on.} -460 -408 0 0 0.2 0.2 {}
T {PMOS on VDDA are pfet_01v8_hvt: ~0.1 nA/um off leakage at ff 85 C against ~57 nA/um for pfet_01v8 (power-down budget 0.6 uA for 22 latches} -460 -390 0 0 0.2 0.2 {}
T {and the clock). The pass gates and output pull-ups are pfet_01v8: the pass gates have equal levels on both ends when CK rests low,} -460 -372 0 0 0.2 0.2 {}
T {and the pull-ups are held off by a gate at VDDA, above their source at VSWH. Output-stage n-wells on VSWH.} -460 -354 0 0 0.2 0.2 {}
T {Load: a segment B element, six unit switch gates (nfet_01v8 W=2 L=0.15) and ~10 fF of wire; A elements get seven dummy gates (one W=14 nf=7 device) in pacel_drivers.} -460 -336 0 0 0.2 0.2 {}
T {Data inverters: DB = not D, DI = not D, DT = not DI = D} 0 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 60 0 0 0 {name=MPD1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 80 -30 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 30 0 1 {name=l9 sig_type=std_logic lab=DB}
C {lab_pin.sym} 40 0 0 0 {name=l10 sig_type=std_logic lab=D}
C {lab_pin.sym} 80 0 0 1 {name=l11 sig_type=std_logic lab=VDDA}
T {Data inverter, DB = not D. 2 um hvt: it sources the
write current that lifts QB through MPS2 at the
clock edge (D has settled ~6.8 ns before).} 150 -40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 0 {name=MND1 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l12 sig_type=std_logic lab=DB}
C {lab_pin.sym} 600 30 0 1 {name=l13 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 560 0 0 0 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 600 0 0 1 {name=l15 sig_type=std_logic lab=VSSA}
T {DB pull-down: 0.75 um, about as strong as the 2 um
hvt PMOS; sinks the write current when QB falls.} 670 -40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 0 0 0 {name=MPD2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 30 0 1 {name=l17 sig_type=std_logic lab=DT}
C {lab_pin.sym} 1080 0 0 0 {name=l18 sig_type=std_logic lab=DI}
C {lab_pin.sym} 1120 0 0 1 {name=l19 sig_type=std_logic lab=VDDA}
T {Second data inverter, DT = not DI = D, the twin of
the DB inverter, so Q and QB are written from equal
sources. Driven from DI, not from DB: the write charge
that QB dumps into DB moved DT while DT wrote Q, so Q
rose late and the element switched 3.3 ps later to P
than to N (settle_probe, tt). DT and DB now each drive
their own pass gate only.} 1190 -40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 0 0 0 {name=MND2 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -30 0 1 {name=l20 sig_type=std_logic lab=DT}
C {lab_pin.sym} 1640 30 0 1 {name=l21 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1600 0 0 0 {name=l22 sig_type=std_logic lab=DI}
C {lab_pin.sym} 1640 0 0 1 {name=l23 sig_type=std_logic lab=VSSA}
T {DT pull-down, as MND1.} 1710 -40 0 0 0.16 0.16 {}
T {PMOS pass gates, on while CK is low} 0 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 260 0 0 {name=MPS1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 230 0 1 {name=l24 sig_type=std_logic lab=DT}
C {lab_pin.sym} 80 290 0 1 {name=l25 sig_type=std_logic lab=Q}
C {lab_pin.sym} 40 260 0 0 {name=l26 sig_type=std_logic lab=CK}
C {lab_pin.sym} 80 260 0 1 {name=l27 sig_type=std_logic lab=VDDA}
T {Pass gate DT -> Q, on while CK is low. A PMOS alone
is gated by CK directly: no local clock inverter,
its delay or its clock load. Standard Vt to pass a
low quickly down to ~1 V; the keeper finishes it. 2
um: Q and QB cross mid-rail ~0.15 ns after CK.} 150 220 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 260 0 0 {name=MPS2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 230 0 1 {name=l28 sig_type=std_logic lab=DB}
C {lab_pin.sym} 600 290 0 1 {name=l29 sig_type=std_logic lab=QB}
C {lab_pin.sym} 560 260 0 0 {name=l30 sig_type=std_logic lab=CK}
C {lab_pin.sym} 600 260 0 1 {name=l31 sig_type=std_logic lab=VDDA}
T {Pass gate DB -> QB, the twin of MPS1.} 670 220 0 0 0.16 0.16 {}
T {Keeper: weak cross-coupled inverters on Q, QB} 0 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 60 520 0 0 {name=MPK1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 80 490 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 550 0 1 {name=l33 sig_type=std_logic lab=Q}
C {lab_pin.sym} 40 520 0 0 {name=l34 sig_type=std_logic lab=QB}
C {lab_pin.sym} 80 520 0 1 {name=l35 sig_type=std_logic lab=VDDA}
T {Keeper pull-up of Q (cross-coupled with QB), holds
the state while CK is high. Weak, 0.42/0.5, so that
MPS1 pulls Q down through it.} 150 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 520 0 0 {name=MNK1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 490 0 1 {name=l36 sig_type=std_logic lab=Q}
C {lab_pin.sym} 600 550 0 1 {name=l37 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 560 520 0 0 {name=l38 sig_type=std_logic lab=QB}
C {lab_pin.sym} 600 520 0 1 {name=l39 sig_type=std_logic lab=VSSA}
T {Keeper pull-down of Q: takes Q from ~1 V, where MPS1
stops, to VSSA. 0.42/0.5: it fights MPS1 while Q is
written high, so its mismatch set the delay: at
0.42/0.15 sigma 7.6 ps a transition, at L=0.5 3.1 ps
(latch_one_mc, 30 samples, tt), delay unchanged.
Weak, so that MPS2 still lifts QB against MNK2.} 670 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 520 0 0 {name=MPK2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1120 490 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 550 0 1 {name=l41 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1080 520 0 0 {name=l42 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1120 520 0 1 {name=l43 sig_type=std_logic lab=VDDA}
T {Keeper pull-up of QB, as MPK1.} 1190 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 520 0 0 {name=MNK2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 490 0 1 {name=l44 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1640 550 0 1 {name=l45 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1600 520 0 0 {name=l46 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1640 520 0 1 {name=l47 sig_type=std_logic lab=VSSA}
T {Keeper pull-down of QB, as MNK1.} 1710 480 0 0 0.16 0.16 {}
T {Buffers: A = not QB, B = not Q} 0 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 60 780 0 0 {name=MPA L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 80 750 0 1 {name=l48 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 810 0 1 {name=l49 sig_type=std_logic lab=A}
C {lab_pin.sym} 40 780 0 0 {name=l50 sig_type=std_logic lab=QB}
C {lab_pin.sym} 80 780 0 1 {name=l51 sig_type=std_logic lab=VDDA}
T {Buffer A = not QB (Q polarity) for the SWN stage:
keeps the 7.5 um of output-stage gate off the latch
node. 4 um hvt with 1.5 um n: threshold near 0.8 V.
Twice the first 2/0.75: the buffers' threshold spread
set most of the skew under mismatch (latch_skew_mc).} 150 740 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 780 0 0 {name=MNA L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 750 0 1 {name=l52 sig_type=std_logic lab=A}
C {lab_pin.sym} 600 810 0 1 {name=l53 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 560 780 0 0 {name=l54 sig_type=std_logic lab=QB}
C {lab_pin.sym} 600 780 0 1 {name=l55 sig_type=std_logic lab=VSSA}
T {Buffer A pull-down; A falling turns on MPO2 (SWN
rising). 1.5 um: MNA/MNB's threshold spread set
most of the skew under mismatch (latch_skew_mc, tt).} 670 740 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 780 0 0 {name=MPB L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1120 750 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 810 0 1 {name=l57 sig_type=std_logic lab=B}
C {lab_pin.sym} 1080 780 0 0 {name=l58 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1120 780 0 1 {name=l59 sig_type=std_logic lab=VDDA}
T {Buffer B = not Q for the SWP stage, the twin of MPA.} 1190 740 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 780 0 0 {name=MNB L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 750 0 1 {name=l60 sig_type=std_logic lab=B}
C {lab_pin.sym} 1640 810 0 1 {name=l61 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1600 780 0 0 {name=l62 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1640 780 0 1 {name=l63 sig_type=std_logic lab=VSSA}
T {Buffer B pull-down, as MNA.} 1710 740 0 0 0.16 0.16 {}
T {SWP output stage on VSWH, pull-down interlocked by SWN} 0 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1040 0 0 {name=MPO1 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1010 0 1 {name=l64 sig_type=std_logic lab=VSWH}
C {lab_pin.sym} 80 1070 0 1 {name=l65 sig_type=std_logic lab=SWP}
C {lab_pin.sym} 40 1040 0 0 {name=l66 sig_type=std_logic lab=B}
C {lab_pin.sym} 80 1040 0 1 {name=l67 sig_type=std_logic lab=VSWH}
T {SWP pull-up from VSWH. |VGS| = VSWH, 1.36-1.41 V over
the corners (vswh_loop, 2026-12-24), gives ~64 uA/um at
tt (drain at VSWH/2): 6 um drive ~28 fF (six switch
gates and wire). Off with its gate at VDDA, 0.21-0.62
V above its source (ss-ff): no leakage from VSWH. nf=2 halves the drain on SWP.} 150 1000 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1040 0 0 {name=MNO1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 1010 0 1 {name=l68 sig_type=std_logic lab=SWP}
C {lab_pin.sym} 600 1070 0 1 {name=l69 sig_type=std_logic lab=N1}
C {lab_pin.sym} 560 1040 0 0 {name=l70 sig_type=std_logic lab=B}
C {lab_pin.sym} 600 1040 0 1 {name=l71 sig_type=std_logic lab=VSSA}
T {SWP pull-down, in series with the interlock MNI1.
1.5 um: with MNI1 it pulls 28 fF down in ~0.2 ns
once enabled.} 670 1000 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1040 0 0 {name=MNI1 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1010 0 1 {name=l72 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1120 1070 0 1 {name=l73 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1080 1040 0 0 {name=l74 sig_type=std_logic lab=SWN}
C {lab_pin.sym} 1120 1040 0 1 {name=l75 sig_type=std_logic lab=VSSA}
T {Interlock: SWP falls only once SWN has risen most of
the way, so the pair crosses at 0.88-0.90 of VSWH and
the unit always has a switch on. 3 um so that it is
not the slower of the pair at VSWH-level gate drive.} 1190 1000 0 0 0.16 0.16 {}
T {SWN output stage on VSWH, pull-down interlocked by SWP} 0 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1300 0 0 {name=MPO2 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1270 0 1 {name=l76 sig_type=std_logic lab=VSWH}
C {lab_pin.sym} 80 1330 0 1 {name=l77 sig_type=std_logic lab=SWN}
C {lab_pin.sym} 40 1300 0 0 {name=l78 sig_type=std_logic lab=A}
C {lab_pin.sym} 80 1300 0 1 {name=l79 sig_type=std_logic lab=VSWH}
T {SWN pull-up from VSWH, as MPO1.} 150 1260 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1300 0 0 {name=MNO2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 1270 0 1 {name=l80 sig_type=std_logic lab=SWN}
C {lab_pin.sym} 600 1330 0 1 {name=l81 sig_type=std_logic lab=N2}
C {lab_pin.sym} 560 1300 0 0 {name=l82 sig_type=std_logic lab=A}
C {lab_pin.sym} 600 1300 0 1 {name=l83 sig_type=std_logic lab=VSSA}
T {SWN pull-down, as MNO1.} 670 1260 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1300 0 0 {name=MNI2 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1270 0 1 {name=l84 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1120 1330 0 1 {name=l85 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1080 1300 0 0 {name=l86 sig_type=std_logic lab=SWP}
C {lab_pin.sym} 1120 1300 0 1 {name=l87 sig_type=std_logic lab=VSSA}
T {Interlock of SWN, gated by SWP, as MNI1.} 1190 1260 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 1040 0 0 {name=MNH1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 1010 0 1 {name=l88 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1640 1070 0 1 {name=l89 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1600 1040 0 0 {name=l90 sig_type=std_logic lab=A}
C {lab_pin.sym} 1640 1040 0 1 {name=l91 sig_type=std_logic lab=VSSA}
T {Hold-down of N1: on (gate A high) while SWP is high and
the stack MNO1/MNI1 is off, so N1 never floats. Floating,
N1 was kicked to -0.23 V by MNI1 turning off and crept back
towards +0.03 V over microseconds: the next SWP fall came
earlier the sooner it followed (13 ps of hold-dependent
delay). A falls before B rises (QB is passed high fast,
Q low slowly), so it is off before MNO1 turns on and the
interlock still waits for SWN. Minimum size: it holds
N1 against ~2 fC of MNI1 channel charge in ~10 ps.} 1710 960 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 1300 0 0 {name=MNH2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 1270 0 1 {name=l92 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1640 1330 0 1 {name=l93 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1600 1300 0 0 {name=l94 sig_type=std_logic lab=B}
C {lab_pin.sym} 1640 1300 0 1 {name=l95 sig_type=std_logic lab=VSSA}
T {Hold-down of N2, gate B, as MNH1.} 1710 1260 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2140 0 0 0 {name=MPD3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2160 -30 0 1 {name=l96 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2160 30 0 1 {name=l97 sig_type=std_logic lab=DI}
C {lab_pin.sym} 2120 0 0 0 {name=l98 sig_type=std_logic lab=D}
C {lab_pin.sym} 2160 0 0 1 {name=l99 sig_type=std_logic lab=VDDA}
T {Inverter DI = not D, the input of the DT inverter
only: it keeps the DT inverter off DB. Small (its
load is the 2.75 um of MPD2/MND2 gate); hvt for
leakage in power-down.} 2230 -40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2660 0 0 0 {name=MND3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 -30 0 1 {name=l100 sig_type=std_logic lab=DI}
C {lab_pin.sym} 2680 30 0 1 {name=l101 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2640 0 0 0 {name=l102 sig_type=std_logic lab=D}
C {lab_pin.sym} 2680 0 0 1 {name=l103 sig_type=std_logic lab=VSSA}
T {DI pull-down, minimum size.} 2750 -40 0 0 0.16 0.16 {}
