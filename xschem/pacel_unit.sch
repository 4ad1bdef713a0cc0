v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pacel_unit: one 5 uA cascoded nfet_01v8 current cell with its NMOS switch pair (PACEL architecture, Analog blocks)} -400 -260 0 0 0.3 0.3 {}
T {Operating point from pacel_bias, tt 27 C 1.8 V (settle's operating point, unit A0, 2026-12-24): VBN 0.73 V, VBC 1.05 V, VSWH 1.375 V; Y (source drain) 0.32 V, X (switches' common source) 0.56 V, IP/IN at VOCM 0.66 V} -400 -225 0 0 0.2 0.2 {}
T {Headroom at ss -40 C 1.62 V, summing nodes 0.60 V: source V_DS >= 0.25 V, cascode >= 0.15 V, switch >= 0.10 V, so X >= 0.45 V} -400 -205 0 0 0.2 0.2 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=VSSA}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=VBN}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=VBC}
C {ipin.sym} -400 -100 0 0 {name=p4 lab=SWP}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=SWN}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=IP}
C {iopin.sym} -400 -40 0 0 {name=p7 lab=IN}
C {sky130_fd_pr/nfet_01v8.sym} -140 0 0 0 {name=MSP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -30 0 0 {name=l8 lab=IP}
C {lab_pin.sym} -160 0 0 0 {name=l9 lab=SWP}
C {lab_pin.sym} -120 30 0 0 {name=l10 lab=X}
C {lab_pin.sym} -120 0 0 0 {name=l11 lab=VSSA}
T {MSP: switch to IP, W=2 L=0.15 (final size): V_GS 0.82 V at 5 uA with its source at X 0.56 V (body effect) at tt, 0.89 V at ss -40 C (X 0.52 V), so VSWH 1.375 V tt, 1.405 V ss (settle's operating point, 2026-12-24), under 1.62 V with the shunt's headroom; at the first cut's X (0.47-0.49 V) W=0.5 needed ~0.11 V more than W=2; ~3 fF of gate; minimum L for a fast node X (step settles in 0.5 ns)} -80 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 0 0 0 {name=MSN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l12 lab=IN}
C {lab_pin.sym} 120 0 0 0 {name=l13 lab=SWN}
C {lab_pin.sym} 160 30 0 0 {name=l14 lab=X}
C {lab_pin.sym} 160 0 0 0 {name=l15 lab=VSSA}
T {MSN: switch to IN, the twin of MSP} 200 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MC L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l16 lab=X}
C {lab_pin.sym} -20 140 0 0 {name=l17 lab=VBC}
C {lab_pin.sym} 20 170 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 20 140 0 0 {name=l19 lab=VSSA}
T {MC: cascode, W=4 L=0.5: V_dsat 0.08 V at 5 uA, saturated with the 0.23-0.26 V across it (0.23 V at ss -40 C, 0.24 V tt, 0.26 V ff 85 C; settle's operating point, unit A0, 2026-12-24); gm*ro ~40 on the source's 1.5 MOhm; 1.2 um2 of drain on node X} 60 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MS0 L=9.5 W=4.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l20 lab=Y}
C {lab_pin.sym} -20 280 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 20 310 0 0 {name=l22 lab=VSSA}
C {lab_pin.sym} 20 280 0 0 {name=l23 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 280 0 0 {name=MS1 L=9.5 W=4.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 250 0 0 {name=l24 lab=Y}
C {lab_pin.sym} 280 280 0 0 {name=l25 lab=VBN}
C {lab_pin.sym} 320 310 0 0 {name=l26 lab=VSSA}
C {lab_pin.sym} 320 280 0 0 {name=l27 lab=VSSA}
T {MS0, MS1: source, two halves W=4.75 L=9.5 (90 um2 in all), as the array draws them (a B unit's halves side by side, an A unit's point-symmetric); V_ov ~0.20 V at 5 uA. Kit A_VT 3.356 mV*um: unit_mc gave sigma(I)/I 0.257% at tt, 0.307% at ss -40 C (gm/I highest), 0.230% at ff (30 samples), inside the 0.35% target. The kit bins W=4.75 apart from W=9.5 (2 x 4.75 carry 4.2% less than one 9.5 at the same V_GS, tt), so every replica of this source in pacel_bias is made of the same halves} 60 330 0 0 0.2 0.2 {}
