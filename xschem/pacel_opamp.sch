v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pacel_opamp: two-stage Miller, fully differential, for the PACEL current-to-voltage stage. OUTP - OUTN = A
(INP - INN). Stage 1: lvt PMOS pair (n-well on its source), regular-Vt tail on its own low-density gate (TBG),
regular-Vt PMOS cascodes gated at PDC with n-wells on their sources, NMOS cascodes, NMOS loads set by the CMFB. Stage 2: class-A NMOS
drivers, regular-Vt PMOS sources on their own diode (S2G); Miller C with nulling R. CMFB: resistive sense to VCMS, degenerated lvt pair with
split tails on TBG against VOCM (a gate only), cascoded diode CMN mirrored into the loads; anti-latch
detectors on the reference side (MCM) and, for power-up at slow and cold, on the sense side (MSD, MAL). All
currents from the 10 uA the bias sinks from IBOA. PD = 1: every gate at its off rail, outputs at VSSA.
Figures: schematic, benches opamp_ol, opamp_loops, opamp_dc, opamp_pd, opamp_latch at the corner named.} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=VSSA}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=PD}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -220 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -200 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -180 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=VOCM}
C {iopin.sym} -400 -140 0 0 {name=p8 lab=IBOA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MB0 L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l0 lab=VDDA}
C {lab_pin.sym} 180 0 0 1 {name=l1 lab=IBOA}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=IBOA}
C {lab_pin.sym} 220 0 0 0 {name=l3 lab=VDDA}
T {IBOA diode, 2 units (10 uA). LVT: the pin sits ~0.63 V below
VDDA (1.17 V at tt), leaving the bias's sink its headroom} 260 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MT L=1 W=288 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l4 lab=VDDA}
C {lab_pin.sym} 880 0 0 1 {name=l5 lab=TBG}
C {lab_pin.sym} 920 30 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 920 0 0 0 {name=l7 lab=VDDA}
T {input tail 288/1 um, regular Vt, on TBG: 69 uA at tt (62 at ss,
74 at ff, so GBW stays in 31-44 MHz), V_dsat 0.08 V and a flat
output at ss -40 C 1.62 V, where an input common mode of 0.70 V
leaves it 0.17 V (the lvt L=1 tail on IBOA fell from 70 to 47 uA
as its V_SD went from 0.25 to 0.08 V, and the DC common-mode loop
turned positive)} 960 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MCTS L=1 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l8 lab=VDDA}
C {lab_pin.sym} 1580 0 0 1 {name=l9 lab=TBG}
C {lab_pin.sym} 1620 30 0 0 {name=l10 lab=CTS}
C {lab_pin.sym} 1620 0 0 0 {name=l11 lab=VDDA}
T {CMFB tail, sense half: 72/1 um, 18 uA (tt), on TBG with MT, so the
loads' ratio to the pair holds when the tails are short of V_SD} 1660 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MCTR L=1 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l12 lab=VDDA}
C {lab_pin.sym} 2280 0 0 1 {name=l13 lab=TBG}
C {lab_pin.sym} 2320 30 0 0 {name=l14 lab=CTR}
C {lab_pin.sym} 2320 0 0 0 {name=l15 lab=VDDA}
T {CMFB tail, reference half: 72/1 um, 18 uA (tt), on TBG} 2360 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MS2P L=1 W=372 nf=62 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l16 lab=VDDA}
C {lab_pin.sym} 2980 0 0 1 {name=l17 lab=S2G}
C {lab_pin.sym} 3020 30 0 0 {name=l18 lab=OUTP}
C {lab_pin.sym} 3020 0 0 0 {name=l19 lab=VDDA}
T {stage-2 source P, 62 units = 332 uA: at codes 0/63 the far
driver still carries 137 uA (41 %). Regular Vt on its own
diode MB2D: in power-down it has the whole supply across it
(outputs at VSSA) with V_SG = 0, where the lvt device leaked
0.50 uA at ff 85 C 1.98 V (PACEL notes, op-amp power-down leak)} 3060 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 0 0 0 {name=MS2N L=1 W=372 nf=62 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -30 0 0 {name=l20 lab=VDDA}
C {lab_pin.sym} 3680 0 0 1 {name=l21 lab=S2G}
C {lab_pin.sym} 3720 30 0 0 {name=l22 lab=OUTN}
C {lab_pin.sym} 3720 0 0 0 {name=l23 lab=VDDA}
T {stage-2 source N, as MS2P: regular Vt on S2G} 3760 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MBC L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l24 lab=VDDA}
C {lab_pin.sym} 180 300 0 1 {name=l25 lab=IBOA}
C {lab_pin.sym} 220 330 0 0 {name=l26 lab=VNC}
C {lab_pin.sym} 220 300 0 0 {name=l27 lab=VDDA}
T {1 unit (5 uA) into MNB: the NMOS cascode bias} 260 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 300 0 0 {name=MTH L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l28 lab=VDDA}
C {lab_pin.sym} 880 300 0 1 {name=l29 lab=IBOA}
C {lab_pin.sym} 920 330 0 0 {name=l30 lab=PCI}
C {lab_pin.sym} 920 300 0 0 {name=l31 lab=VDDA}
T {anti-latch threshold, 1 unit (5 uA) against MCM's 3.75 uA:
PCI sits near VDDA in operation} 960 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MNB L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l32 lab=VNC}
C {lab_pin.sym} 1580 300 0 1 {name=l33 lab=VNC}
C {lab_pin.sym} 1620 330 0 0 {name=l34 lab=VSSA}
C {lab_pin.sym} 1620 300 0 0 {name=l35 lab=VSSA}
T {cascode bias diode 1/8 um at 5 uA: VNC 1.20 V puts Y at 0.41
V (load V_dsat 0.31 V)} 1660 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 300 0 0 {name=M1P L=1.5 W=150 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 270 0 0 {name=l36 lab=TAIL}
C {lab_pin.sym} 2280 300 0 1 {name=l37 lab=INP}
C {lab_pin.sym} 2320 330 0 0 {name=l38 lab=DP}
C {lab_pin.sym} 2320 300 0 0 {name=l39 lab=TAIL}
T {input INP: lvt 150/1.5 um (15 fingers), 35 uA, W/L 100 sets gm and V_SG
as 100/1 did; 225 um2 for offset (100 um2 gave sigma 1.48 mV, worst 3.4
of 30 at tt, opamp_offset) and 1/f; n-well on the pair's source (TAIL)} 2360 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 300 0 0 {name=MKP L=0.5 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l40 lab=DP}
C {lab_pin.sym} 2980 300 0 1 {name=l41 lab=PDC}
C {lab_pin.sym} 3020 330 0 0 {name=l42 lab=XP}
C {lab_pin.sym} 3020 300 0 0 {name=l43 lab=DP}
T {PMOS cascode 240/0.5 um, regular Vt, gate at PDC (0 V in operation),
n-well on its own source (DP): with no reverse body bias its V_SG is
~50 mV lower than with the well on TAIL, so the pair keeps 57 mV over
V_dsat at ff 85 C (14 mV before; 135 at tt, 218 at ss) and the gain is
within 1 dB of the best fixed cascode gate at each corner (gate sweep).
At ff it and the pair share 0.36 V between TAIL and X: L=0.5 for gm/gds,
W=240 for V_dsat (120/0.35 gave 73 dB and 168/0.5 gave 20.9 nV/rtHz
there, opamp_loops and opamp_ol). A gate tracking TAIL would need to sit
below VSSA at ff; lvt cascodes, which allow it, lost 5-13 dB of gain} 3060 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 300 0 0 {name=MNCP L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 270 0 0 {name=l44 lab=XP}
C {lab_pin.sym} 3680 300 0 1 {name=l45 lab=VNC}
C {lab_pin.sym} 3720 330 0 0 {name=l46 lab=YP}
C {lab_pin.sym} 3720 300 0 0 {name=l47 lab=VSSA}
T {NMOS cascode 16/0.5 um: V_DS 0.36 V at X = 0.77 V; with MK
gives ~80 dB DC gain} 3760 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MLP L=6 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l48 lab=YP}
C {lab_pin.sym} 180 600 0 1 {name=l49 lab=CMN}
C {lab_pin.sym} 220 630 0 0 {name=l50 lab=VSSA}
C {lab_pin.sym} 220 600 0 0 {name=l51 lab=VSSA}
T {load 16/6 um, 40 uA, gm/Id 5.5: low gm and 96 um2 keep its
noise at 9 nV/rtHz (input) at 100 kHz; gate from the CMFB} 260 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=M1N L=1.5 W=150 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l52 lab=TAIL}
C {lab_pin.sym} 880 600 0 1 {name=l53 lab=INN}
C {lab_pin.sym} 920 630 0 0 {name=l54 lab=DN}
C {lab_pin.sym} 920 600 0 0 {name=l55 lab=TAIL}
T {input INN: lvt 150/1.5 um (15 fingers), 35 uA, W/L 100 sets gm and V_SG
as 100/1 did; 225 um2 for offset (100 um2 gave sigma 1.48 mV, worst 3.4
of 30 at tt, opamp_offset) and 1/f; n-well on the pair's source (TAIL)} 960 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MKN L=0.5 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l56 lab=DN}
C {lab_pin.sym} 1580 600 0 1 {name=l57 lab=PDC}
C {lab_pin.sym} 1620 630 0 0 {name=l58 lab=XN}
C {lab_pin.sym} 1620 600 0 0 {name=l59 lab=DN}
T {PMOS cascode 240/0.5 um, regular Vt, gate at PDC (0 V in operation),
n-well on its own source (DN): with no reverse body bias its V_SG is
~50 mV lower than with the well on TAIL, so the pair keeps 57 mV over
V_dsat at ff 85 C (14 mV before; 135 at tt, 218 at ss) and the gain is
within 1 dB of the best fixed cascode gate at each corner (gate sweep).
At ff it and the pair share 0.36 V between TAIL and X: L=0.5 for gm/gds,
W=240 for V_dsat (120/0.35 gave 73 dB and 168/0.5 gave 20.9 nV/rtHz
there, opamp_loops and opamp_ol). A gate tracking TAIL would need to sit
below VSSA at ff; lvt cascodes, which allow it, lost 5-13 dB of gain} 1660 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 600 0 0 {name=MNCN L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 570 0 0 {name=l60 lab=XN}
C {lab_pin.sym} 2280 600 0 1 {name=l61 lab=VNC}
C {lab_pin.sym} 2320 630 0 0 {name=l62 lab=YN}
C {lab_pin.sym} 2320 600 0 0 {name=l63 lab=VSSA}
T {NMOS cascode 16/0.5 um: V_DS 0.36 V at X = 0.77 V; with MK
gives ~80 dB DC gain} 2360 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=MLN L=6 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l64 lab=YN}
C {lab_pin.sym} 2980 600 0 1 {name=l65 lab=CMN}
C {lab_pin.sym} 3020 630 0 0 {name=l66 lab=VSSA}
C {lab_pin.sym} 3020 600 0 0 {name=l67 lab=VSSA}
T {load 16/6 um, 40 uA, gm/Id 5.5: low gm and 96 um2 keep its
noise at 9 nV/rtHz (input) at 100 kHz; gate from the CMFB} 3060 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 600 0 0 {name=M2P L=0.35 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 570 0 0 {name=l68 lab=OUTP}
C {lab_pin.sym} 3680 600 0 1 {name=l69 lab=XP}
C {lab_pin.sym} 3720 630 0 0 {name=l70 lab=VSSA}
C {lab_pin.sym} 3720 600 0 0 {name=l71 lab=VSSA}
T {driver 120/0.35 um (24 fingers), 332 uA: its V_GS sets X, and at ff
85 C the pair and its cascode share TAIL - X (0.27 V with 40 um, loop
gain 52.9 dB at codes 0/63, loops); 120 um gives them 0.09 V more} 3760 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 900 0 0 {name=RZP W=1 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 870 0 0 {name=l72 lab=XP}
C {lab_pin.sym} 200 930 0 0 {name=l73 lab=ZP}
C {lab_pin.sym} 180 900 0 1 {name=l74 lab=VSSA}
T {nulling R 1/3 um, 1.3 kOhm > 1/gm2 (0.25 kOhm): left-half-
plane zero near 80 MHz} 260 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=CCP model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l75 lab=ZP}
C {lab_pin.sym} 900 930 0 0 {name=l76 lab=OUTP}
T {Miller C 31x31 um, 1.94 pF: GBW = gm1/(2 pi Cc), 33-43 MHz over the
corners (ff 85 C to ss -40 C); bottom plate (c1) on the output} 960 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M2N L=0.35 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l77 lab=OUTN}
C {lab_pin.sym} 1580 900 0 1 {name=l78 lab=XN}
C {lab_pin.sym} 1620 930 0 0 {name=l79 lab=VSSA}
C {lab_pin.sym} 1620 900 0 0 {name=l80 lab=VSSA}
T {driver 120/0.35 um (24 fingers), 332 uA: its V_GS sets X, and at ff
85 C the pair and its cascode share TAIL - X (0.27 V with 40 um, loop
gain 52.9 dB at codes 0/63, loops); 120 um gives them 0.09 V more} 1660 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2300 900 0 0 {name=RZN W=1 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 870 0 0 {name=l81 lab=XN}
C {lab_pin.sym} 2300 930 0 0 {name=l82 lab=ZN}
C {lab_pin.sym} 2280 900 0 1 {name=l83 lab=VSSA}
T {nulling R 1/3 um, 1.3 kOhm > 1/gm2 (0.25 kOhm): left-half-
plane zero near 80 MHz} 2360 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 900 0 0 {name=CCN model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 870 0 0 {name=l84 lab=ZN}
C {lab_pin.sym} 3000 930 0 0 {name=l85 lab=OUTN}
T {Miller C 31x31 um, 1.94 pF: GBW = gm1/(2 pi Cc), 33-43 MHz over the
corners (ff 85 C to ss -40 C); bottom plate (c1) on the output} 3060 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3700 900 0 0 {name=RSP W=0.69 L=170 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3700 870 0 0 {name=l86 lab=OUTP}
C {lab_pin.sym} 3700 930 0 0 {name=l87 lab=VCMS}
C {lab_pin.sym} 3680 900 0 1 {name=l88 lab=VSSA}
T {CM sense 0.69/170 um, 80 kOhm: 4x the 20 kOhm load, so it
costs little DM gain; VCMS pole ~100 MHz on the small sense
gate} 3760 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=RSN W=0.69 L=170 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 0 {name=l89 lab=OUTN}
C {lab_pin.sym} 200 1230 0 0 {name=l90 lab=VCMS}
C {lab_pin.sym} 180 1200 0 1 {name=l91 lab=VSSA}
T {CM sense 0.69/170 um, 80 kOhm: 4x the 20 kOhm load, so it
costs little DM gain; VCMS pole ~100 MHz on the small sense
gate} 260 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1200 0 0 {name=MCS L=1 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l92 lab=CTS}
C {lab_pin.sym} 880 1200 0 1 {name=l93 lab=VCMS}
C {lab_pin.sym} 920 1230 0 0 {name=l94 lab=CMN}
C {lab_pin.sym} 920 1200 0 0 {name=l95 lab=CTS}
T {CMFB pair, sense side: lvt 50/1 um, 20 uA, the input pair's
density and length, so CTS runs out of V_SD no later than TAIL
(with L=0.5 the loads outlived a starved tail at ss -40 C and the
DC point latched high); n-well on its source} 960 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=MCR L=1 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l96 lab=CTR}
C {lab_pin.sym} 1580 1200 0 1 {name=l97 lab=VOCM}
C {lab_pin.sym} 1620 1230 0 0 {name=l98 lab=CMR}
C {lab_pin.sym} 1620 1200 0 0 {name=l99 lab=CTR}
T {CMFB pair, reference side, as MCS: VOCM sees a gate only} 1660 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2300 1200 0 0 {name=RDG W=0.69 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 1170 0 0 {name=l100 lab=CTS}
C {lab_pin.sym} 2300 1230 0 0 {name=l101 lab=CTR}
C {lab_pin.sym} 2280 1200 0 1 {name=l102 lab=VSSA}
T {pair degeneration 0.69/80 um, 38 kOhm between split tails (tt):
CM loop UGF ~3.4 MHz, 62.8 deg at ff 85 C (25 kOhm gave 55.7 with
the L=1 pair); no DC drop at balance} 2360 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=MDS L=6 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 0 {name=l103 lab=CDS}
C {lab_pin.sym} 2980 1200 0 1 {name=l104 lab=CMN}
C {lab_pin.sym} 3020 1230 0 0 {name=l105 lab=VSSA}
C {lab_pin.sym} 3020 1200 0 0 {name=l106 lab=VSSA}
T {CMFB diode 8/6 um, 20 uA: one load finger at the loads' density,
so each load mirrors x2 = 40 uA; drain under MNDS at the loads' V_DS} 3060 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1200 0 0 {name=MDR L=6 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 1170 0 0 {name=l107 lab=CDR}
C {lab_pin.sym} 3680 1200 0 1 {name=l108 lab=CMR}
C {lab_pin.sym} 3720 1230 0 0 {name=l109 lab=VSSA}
C {lab_pin.sym} 3720 1200 0 0 {name=l110 lab=VSSA}
T {reference-side diode, as MDS: equal V_DS on both halves of
the pair} 3760 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MCM L=6 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l111 lab=PCI}
C {lab_pin.sym} 180 1500 0 1 {name=l112 lab=CMR}
C {lab_pin.sym} 220 1530 0 0 {name=l113 lab=VSSA}
C {lab_pin.sym} 220 1500 0 0 {name=l114 lab=VSSA}
T {anti-latch detector 1.5/6 um: 3/16 of MDR, 3.75 uA < MTH's 5
uA in operation; exceeds it once MCR carries > 27 uA of the
pair's 40 (output CM > VOCM + ~0.2 V)} 260 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=MIP L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l115 lab=VDDA}
C {lab_pin.sym} 880 1500 0 1 {name=l116 lab=PCI}
C {lab_pin.sym} 920 1530 0 0 {name=l117 lab=XP}
C {lab_pin.sym} 920 1500 0 0 {name=l118 lab=VDDA}
T {anti-latch pull-up 8/2 um: off in operation (V_SG ~0.1 V);
when fired it lifts X (the loads are off with MCS off), and the
drivers pull the outputs down. Regular Vt: an lvt pull-up overcorrected
at power-up (ss -40 C: outputs swung between 1.2 V and 0.1 V, powerup
ocm_err_mv 421)} 960 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MIN L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l119 lab=VDDA}
C {lab_pin.sym} 1580 1500 0 1 {name=l120 lab=PCI}
C {lab_pin.sym} 1620 1530 0 0 {name=l121 lab=XN}
C {lab_pin.sym} 1620 1500 0 0 {name=l122 lab=VDDA}
T {anti-latch pull-up 8/2 um: off in operation (V_SG ~0.1 V);
when fired it lifts X (the loads are off with MCS off), and the
drivers pull the outputs down. Regular Vt: an lvt pull-up overcorrected
at power-up (ss -40 C: outputs swung between 1.2 V and 0.1 V, powerup
ocm_err_mv 421)} 1660 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1500 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1470 0 0 {name=l123 lab=PDB}
C {lab_pin.sym} 2280 1500 0 1 {name=l124 lab=PD}
C {lab_pin.sym} 2320 1530 0 0 {name=l125 lab=VSSA}
C {lab_pin.sym} 2320 1500 0 0 {name=l126 lab=VSSA}
T {PD inverter, minimum size} 2360 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 1500 0 0 {name=MI1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 0 {name=l127 lab=VDDA}
C {lab_pin.sym} 2980 1500 0 1 {name=l128 lab=PD}
C {lab_pin.sym} 3020 1530 0 0 {name=l129 lab=PDB}
C {lab_pin.sym} 3020 1500 0 0 {name=l130 lab=VDDA}
T {PD inverter, minimum size; hvt: off in power-down with the
whole supply across it (pfet_01v8 leaked 37 nA at ff 85 C)} 3060 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1500 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 1470 0 0 {name=l131 lab=PDC}
C {lab_pin.sym} 3680 1500 0 1 {name=l132 lab=PDB}
C {lab_pin.sym} 3720 1530 0 0 {name=l133 lab=VSSA}
C {lab_pin.sym} 3720 1500 0 0 {name=l134 lab=VSSA}
T {PDC buffer: cascode gates at VSSA in operation, VDDA in PD} 3760 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=MI2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l135 lab=VDDA}
C {lab_pin.sym} 180 1800 0 1 {name=l136 lab=PDB}
C {lab_pin.sym} 220 1830 0 0 {name=l137 lab=PDC}
C {lab_pin.sym} 220 1800 0 0 {name=l138 lab=VDDA}
T {PDC buffer} 260 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1800 0 0 {name=MPU L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l139 lab=VDDA}
C {lab_pin.sym} 880 1800 0 1 {name=l140 lab=PDB}
C {lab_pin.sym} 920 1830 0 0 {name=l141 lab=IBOA}
C {lab_pin.sym} 920 1800 0 0 {name=l142 lab=VDDA}
T {PD: PMOS mirror gates (IBOA) to VDDA} 960 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MPPI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l143 lab=VDDA}
C {lab_pin.sym} 1580 1800 0 1 {name=l144 lab=PDB}
C {lab_pin.sym} 1620 1830 0 0 {name=l145 lab=PCI}
C {lab_pin.sym} 1620 1800 0 0 {name=l146 lab=VDDA}
T {PD: anti-latch pull-up gates to VDDA} 1660 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1800 0 0 {name=MPXP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1770 0 0 {name=l147 lab=XP}
C {lab_pin.sym} 2280 1800 0 1 {name=l148 lab=PD}
C {lab_pin.sym} 2320 1830 0 0 {name=l149 lab=VSSA}
C {lab_pin.sym} 2320 1800 0 0 {name=l150 lab=VSSA}
T {PD: XP to VSSA} 2360 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1800 0 0 {name=MPXN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1770 0 0 {name=l151 lab=XN}
C {lab_pin.sym} 2980 1800 0 1 {name=l152 lab=PD}
C {lab_pin.sym} 3020 1830 0 0 {name=l153 lab=VSSA}
C {lab_pin.sym} 3020 1800 0 0 {name=l154 lab=VSSA}
T {PD: XN to VSSA} 3060 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1800 0 0 {name=MPCS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 1770 0 0 {name=l155 lab=CMN}
C {lab_pin.sym} 3680 1800 0 1 {name=l156 lab=PD}
C {lab_pin.sym} 3720 1830 0 0 {name=l157 lab=VSSA}
C {lab_pin.sym} 3720 1800 0 0 {name=l158 lab=VSSA}
T {PD: CMN to VSSA} 3760 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2100 0 0 {name=MPCR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2070 0 0 {name=l159 lab=CMR}
C {lab_pin.sym} 180 2100 0 1 {name=l160 lab=PD}
C {lab_pin.sym} 220 2130 0 0 {name=l161 lab=VSSA}
C {lab_pin.sym} 220 2100 0 0 {name=l162 lab=VSSA}
T {PD: CMR to VSSA} 260 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2100 0 0 {name=MPNC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=l163 lab=VNC}
C {lab_pin.sym} 880 2100 0 1 {name=l164 lab=PD}
C {lab_pin.sym} 920 2130 0 0 {name=l165 lab=VSSA}
C {lab_pin.sym} 920 2100 0 0 {name=l166 lab=VSSA}
T {PD: VNC to VSSA} 960 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=MPOP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 0 {name=l167 lab=OUTP}
C {lab_pin.sym} 1580 2100 0 1 {name=l168 lab=PD}
C {lab_pin.sym} 1620 2130 0 0 {name=l169 lab=VSSA}
C {lab_pin.sym} 1620 2100 0 0 {name=l170 lab=VSSA}
T {PD: output to VSSA, so wake-up starts with the CM low, the
side from which the CMFB recovers} 1660 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2100 0 0 {name=MPON L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2070 0 0 {name=l171 lab=OUTN}
C {lab_pin.sym} 2280 2100 0 1 {name=l172 lab=PD}
C {lab_pin.sym} 2320 2130 0 0 {name=l173 lab=VSSA}
C {lab_pin.sym} 2320 2100 0 0 {name=l174 lab=VSSA}
T {PD: output to VSSA, so wake-up starts with the CM low, the
side from which the CMFB recovers} 2360 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 300 0 0 {name=MTS L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 270 0 0 {name=l175 lab=VDDA}
C {lab_pin.sym} 4380 300 0 1 {name=l176 lab=IBOA}
C {lab_pin.sym} 4420 330 0 0 {name=l177 lab=PCS}
C {lab_pin.sym} 4420 300 0 0 {name=l178 lab=VDDA}
T {start-up threshold: half a unit (2.5 uA) into PCS against MSD} 4460 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 600 0 0 {name=MSD L=6 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 570 0 0 {name=l179 lab=PCS}
C {lab_pin.sym} 4380 600 0 1 {name=l180 lab=CMN}
C {lab_pin.sym} 4420 630 0 0 {name=l181 lab=VSSA}
C {lab_pin.sym} 4420 600 0 0 {name=l182 lab=VSSA}
T {start-up detector 2/6 um: 1/4 of MDS, 5 uA in operation, so PCS sits
near VSSA; once the CMFB's sense half carries < 10 uA (outputs far above
VOCM, the pair starved), MTS lifts PCS} 4460 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 900 0 0 {name=MAL L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 870 0 0 {name=l183 lab=PCI}
C {lab_pin.sym} 4380 900 0 1 {name=l184 lab=PCS}
C {lab_pin.sym} 4420 930 0 0 {name=l185 lab=VSSA}
C {lab_pin.sym} 4420 900 0 0 {name=l186 lab=VSSA}
T {start-up pull-down 1/0.5 um: PCS high pulls PCI low, so MIP/MIN lift X
and the drivers pull the outputs down; works where MCM cannot (ss -40 C
1.62 V: the reference half reaches only 25 uA, MCM 3.8 uA against MTH)} 4460 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1200 0 0 {name=MPSD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1170 0 0 {name=l187 lab=PCS}
C {lab_pin.sym} 4380 1200 0 1 {name=l188 lab=PD}
C {lab_pin.sym} 4420 1230 0 0 {name=l189 lab=VSSA}
C {lab_pin.sym} 4420 1200 0 0 {name=l190 lab=VSSA}
T {PD: PCS to VSSA, so MAL stays off in power-down} 4460 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 1500 0 0 {name=MBT L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 1470 0 0 {name=l191 lab=VDDA}
C {lab_pin.sym} 4380 1500 0 1 {name=l192 lab=IBOA}
C {lab_pin.sym} 4420 1530 0 0 {name=l193 lab=NRB}
C {lab_pin.sym} 4420 1500 0 0 {name=l194 lab=VDDA}
T {1 unit into MNR (5.3 uA at tt): the tail gate's reference} 4460 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1800 0 0 {name=MNR L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1770 0 0 {name=l195 lab=NRB}
C {lab_pin.sym} 4380 1800 0 1 {name=l196 lab=NRB}
C {lab_pin.sym} 4420 1830 0 0 {name=l197 lab=VSSA}
C {lab_pin.sym} 4420 1800 0 0 {name=l198 lab=VSSA}
T {tail reference diode 4/2 um} 4460 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 2100 0 0 {name=MNT L=2 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 2070 0 0 {name=l199 lab=TBG}
C {lab_pin.sym} 4380 2100 0 1 {name=l200 lab=NRB}
C {lab_pin.sym} 4420 2130 0 0 {name=l201 lab=VSSA}
C {lab_pin.sym} 4420 2100 0 0 {name=l202 lab=VSSA}
T {tail gate sink, 3 x MNR = 16 uA (tt): TBG sits at 0.45 V at ss
-40 C 1.62 V, so this must be a low-V_ov device (an L=8 copy of
MNB cannot sink there); 16 uA slews TBG's ~4 pF in 0.3 us at
wake-up} 4460 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 2400 0 0 {name=MTB L=1 W=66 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 2370 0 0 {name=l203 lab=VDDA}
C {lab_pin.sym} 4380 2400 0 1 {name=l204 lab=TBG}
C {lab_pin.sym} 4420 2430 0 0 {name=l205 lab=TBG}
C {lab_pin.sym} 4420 2400 0 0 {name=l206 lab=VDDA}
T {tail gate diode, regular Vt 66/1 um at 16 uA (0.24 uA/um, a
third of IBOA's density): V_dsat 0.08 V for MT, MCTS, MCTR at
ss -40 C 1.62 V} 4460 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 2700 0 0 {name=MPUT L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 2670 0 0 {name=l207 lab=VDDA}
C {lab_pin.sym} 4380 2700 0 1 {name=l208 lab=PDB}
C {lab_pin.sym} 4420 2730 0 0 {name=l209 lab=TBG}
C {lab_pin.sym} 4420 2700 0 0 {name=l210 lab=VDDA}
T {PD: tail gate to VDDA} 4460 2660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 300 0 0 {name=MNDS L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 270 0 0 {name=l211 lab=CMN}
C {lab_pin.sym} 5080 300 0 1 {name=l212 lab=VNC}
C {lab_pin.sym} 5120 330 0 0 {name=l213 lab=CDS}
C {lab_pin.sym} 5120 300 0 0 {name=l214 lab=VSSA}
T {diode cascode 8/0.5 um, one finger of MNCP on VNC: MDS's drain
sits at the loads' V_DS (0.41 V), so the x2 mirror holds; with the
diode at 0.92 V the loads ran 2% short and the output common
mode sat 16 mV below VOCM once the tails matched} 5160 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 600 0 0 {name=MNDR L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 570 0 0 {name=l215 lab=CMR}
C {lab_pin.sym} 5080 600 0 1 {name=l216 lab=VNC}
C {lab_pin.sym} 5120 630 0 0 {name=l217 lab=CDR}
C {lab_pin.sym} 5120 600 0 0 {name=l218 lab=VSSA}
T {reference-side cascode, as MNDS} 5160 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 900 0 0 {name=MN2S L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 870 0 0 {name=l501 lab=S2G}
C {lab_pin.sym} 5080 900 0 1 {name=l502 lab=VNC}
C {lab_pin.sym} 5120 930 0 0 {name=l503 lab=VSSA}
C {lab_pin.sym} 5120 900 0 0 {name=l504 lab=VSSA}
T {stage-2 reference sink 2/8 um on VNC, twice MNB
(1/8 um at MBC's 5 uA): 10 uA out of MB2D. Off in
power-down (VNC at VSSA).} 5160 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 1200 0 0 {name=MB2D L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 1170 0 0 {name=l505 lab=VDDA}
C {lab_pin.sym} 5080 1200 0 1 {name=l506 lab=S2G}
C {lab_pin.sym} 5120 1230 0 0 {name=l507 lab=S2G}
C {lab_pin.sym} 5120 1200 0 0 {name=l508 lab=VDDA}
T {stage-2 diode, 2 units regular Vt (12/1 um) at 10 uA:
MS2P/MS2N mirror it 31:1 in the same device type, so
the 332 uA holds at every corner as it did from IBOA} 5160 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 1500 0 0 {name=MPU2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 1470 0 0 {name=l509 lab=VDDA}
C {lab_pin.sym} 5080 1500 0 1 {name=l510 lab=PDB}
C {lab_pin.sym} 5120 1530 0 0 {name=l511 lab=S2G}
C {lab_pin.sym} 5120 1500 0 0 {name=l512 lab=VDDA}
T {PD: stage-2 gates (S2G) to VDDA} 5160 1460 0 0 0.15 0.15 {}
