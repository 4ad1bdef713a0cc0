PACEL array_step: each element's current step, the extracted array alone, gates driven as the latches drive them
* pacel_array (drawn, extracted) with its gates driven from VSSA to VSWH and back, each through
* 700 Ohm (the on-resistance of pacel_latch's output pair) with 150 ps edges, complementary, into
* the summing-node load: the I-V stage's virtual ground, stood in for by a 0.65 V source behind
* 10 Ohm with 1 pF (input pair and wiring), through 0 V ammeters on IP and IN.
* Bench bias, as pacel_bias makes it: VBN from eight units' source halves and cascodes at 40 uA,
* VBC from a W=8 L=0.5 diode at 15 uA on 0.27 V of res_high_po, VSWH from a switch-device diode at
* 5 uA whose source is held at 0.47 V (node X's design level).
* Starting from the mid-scale pattern (A0-A2, B0-B5 on), element k flips at falling edge 4 + 4k of
* a 64 MHz reference clock (its ramp starts at the clock's mid-swing crossing) and flips back two
* clocks later, as in the settle bench.
* Figures (benches/pacel_meas.py steps): t_settle_ns, the slowest of the 44 steps of I_P - I_N from
* its drive edge until it stays within 1% of its step, and on_off_skew_ps.

.param tclk=15.625n

* ---- bench bias, its reference currents from the supply ----
vdda VDDA 0 {vdd}
ivbn VDDA VBN 40u
xbc0 VBN VBC yn 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbc1 VBN VBC yn 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbc2 VBN VBC yn 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbc3 VBN VBC yn 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbc4 VBN VBC yn 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbc5 VBN VBC yn 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbc6 VBN VBC yn 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbc7 VBN VBC yn 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbs0a yn VBN 0 0 sky130_fd_pr__nfet_01v8 L=9.5 W=4.75 nf=1 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 nrd=0.061 nrs=0.061 sa=0 sb=0 sd=0 mult=1 m=1
xbs0b yn VBN 0 0 sky130_fd_pr__nfet_01v8 L=9.5 W=4.75 nf=1 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 nrd=0.061 nrs=0.061 sa=0 sb=0 sd=0 mult=1 m=1
xbs1a yn VBN 0 0 sky130_fd_pr__nfet_01v8 L=9.5 W=4.75 nf=1 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 nrd=0.061 nrs=0.061 sa=0 sb=0 sd=0 mult=1 m=1
xbs1b yn VBN 0 0 sky130_fd_pr__nfet_01v8 L=9.5 W=4.75 nf=1 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 nrd=0.061 nrs=0.061 sa=0 sb=0 sd=0 mult=1 m=1
xbs2a yn VBN 0 0 sky130_fd_pr__nfet_01v8 L=9.5 W=4.75 nf=1 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 nrd=0.061 nrs=0.061 sa=0 sb=0 sd=0 mult=1 m=1
xbs2b yn VBN 0 0 sky130_fd_pr__nfet_01v8 L=9.5 W=4.75 nf=1 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 nrd=0.061 nrs=0.061 sa=0 sb=0 sd=0 mult=1 m=1
xbs3a yn VBN 0 0 sky130_fd_pr__nfet_01v8 L=9.5 W=4.75 nf=1 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 nrd=0.061 nrs=0.061 sa=0 sb=0 sd=0 mult=1 m=1
xbs3b yn VBN 0 0 sky130_fd_pr__nfet_01v8 L=9.5 W=4.75 nf=1 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 nrd=0.061 nrs=0.061 sa=0 sb=0 sd=0 mult=1 m=1
xbs4a yn VBN 0 0 sky130_fd_pr__nfet_01v8 L=9.5 W=4.75 nf=1 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 nrd=0.061 nrs=0.061 sa=0 sb=0 sd=0 mult=1 m=1
xbs4b yn VBN 0 0 sky130_fd_pr__nfet_01v8 L=9.5 W=4.75 nf=1 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 nrd=0.061 nrs=0.061 sa=0 sb=0 sd=0 mult=1 m=1
xbs5a yn VBN 0 0 sky130_fd_pr__nfet_01v8 L=9.5 W=4.75 nf=1 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 nrd=0.061 nrs=0.061 sa=0 sb=0 sd=0 mult=1 m=1
xbs5b yn VBN 0 0 sky130_fd_pr__nfet_01v8 L=9.5 W=4.75 nf=1 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 nrd=0.061 nrs=0.061 sa=0 sb=0 sd=0 mult=1 m=1
xbs6a yn VBN 0 0 sky130_fd_pr__nfet_01v8 L=9.5 W=4.75 nf=1 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 nrd=0.061 nrs=0.061 sa=0 sb=0 sd=0 mult=1 m=1
xbs6b yn VBN 0 0 sky130_fd_pr__nfet_01v8 L=9.5 W=4.75 nf=1 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 nrd=0.061 nrs=0.061 sa=0 sb=0 sd=0 mult=1 m=1
xbs7a yn VBN 0 0 sky130_fd_pr__nfet_01v8 L=9.5 W=4.75 nf=1 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 nrd=0.061 nrs=0.061 sa=0 sb=0 sd=0 mult=1 m=1
xbs7b yn VBN 0 0 sky130_fd_pr__nfet_01v8 L=9.5 W=4.75 nf=1 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 nrd=0.061 nrs=0.061 sa=0 sb=0 sd=0 mult=1 m=1
ivbc VDDA VBC 15u
xcd VBC VBC yb 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xry yb 0 0 sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
ivswh VDDA VSWH 5u
xsw VSWH VSWH xr 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vxr xr 0 0.47
cvswh VSWH 0 1n

* ---- reference clock (its falling edges are the drive edges) and the gate drive ----
vclk clkn 0 pulse(0 1 0 100p 100p {tclk/2-100p} {tclk})
vsa0 sa0 0 pwl(0 1 70.3625n 1 70.5125n 0 101.6125n 0 101.7625n 1)
bpa0 pa0 0 v=v(VSWH)*v(sa0)
bna0 na0 0 v=v(VSWH)*(1-v(sa0))
rpa0 pa0 SWPA0 700
rna0 na0 SWNA0 700
vsa1 sa1 0 pwl(0 1 132.8625n 1 133.0125n 0 164.1125n 0 164.2625n 1)
bpa1 pa1 0 v=v(VSWH)*v(sa1)
bna1 na1 0 v=v(VSWH)*(1-v(sa1))
rpa1 pa1 SWPA1 700
rna1 na1 SWNA1 700
vsa2 sa2 0 pwl(0 1 195.3625n 1 195.5125n 0 226.6125n 0 226.7625n 1)
bpa2 pa2 0 v=v(VSWH)*v(sa2)
bna2 na2 0 v=v(VSWH)*(1-v(sa2))
rpa2 pa2 SWPA2 700
rna2 na2 SWNA2 700
vsa3 sa3 0 pwl(0 0 257.8625n 0 258.0125n 1 289.1125n 1 289.2625n 0)
bpa3 pa3 0 v=v(VSWH)*v(sa3)
bna3 na3 0 v=v(VSWH)*(1-v(sa3))
rpa3 pa3 SWPA3 700
rna3 na3 SWNA3 700
vsa4 sa4 0 pwl(0 0 320.3625n 0 320.5125n 1 351.6125n 1 351.7625n 0)
bpa4 pa4 0 v=v(VSWH)*v(sa4)
bna4 na4 0 v=v(VSWH)*(1-v(sa4))
rpa4 pa4 SWPA4 700
rna4 na4 SWNA4 700
vsa5 sa5 0 pwl(0 0 382.8625n 0 383.0125n 1 414.1125n 1 414.2625n 0)
bpa5 pa5 0 v=v(VSWH)*v(sa5)
bna5 na5 0 v=v(VSWH)*(1-v(sa5))
rpa5 pa5 SWPA5 700
rna5 na5 SWNA5 700
vsa6 sa6 0 pwl(0 0 445.3625n 0 445.5125n 1 476.6125n 1 476.7625n 0)
bpa6 pa6 0 v=v(VSWH)*v(sa6)
bna6 na6 0 v=v(VSWH)*(1-v(sa6))
rpa6 pa6 SWPA6 700
rna6 na6 SWNA6 700
vsa7 sa7 0 pwl(0 0 507.8625n 0 508.0125n 1 539.1125n 1 539.2625n 0)
bpa7 pa7 0 v=v(VSWH)*v(sa7)
bna7 na7 0 v=v(VSWH)*(1-v(sa7))
rpa7 pa7 SWPA7 700
rna7 na7 SWNA7 700
vsa8 sa8 0 pwl(0 0 570.3625n 0 570.5125n 1 601.6125n 1 601.7625n 0)
bpa8 pa8 0 v=v(VSWH)*v(sa8)
bna8 na8 0 v=v(VSWH)*(1-v(sa8))
rpa8 pa8 SWPA8 700
rna8 na8 SWNA8 700
vsa9 sa9 0 pwl(0 0 632.8625n 0 633.0125n 1 664.1125n 1 664.2625n 0)
bpa9 pa9 0 v=v(VSWH)*v(sa9)
bna9 na9 0 v=v(VSWH)*(1-v(sa9))
rpa9 pa9 SWPA9 700
rna9 na9 SWNA9 700
vsa10 sa10 0 pwl(0 0 695.3625n 0 695.5125n 1 726.6125n 1 726.7625n 0)
bpa10 pa10 0 v=v(VSWH)*v(sa10)
bna10 na10 0 v=v(VSWH)*(1-v(sa10))
rpa10 pa10 SWPA10 700
rna10 na10 SWNA10 700
vsb0 sb0 0 pwl(0 1 757.8625n 1 758.0125n 0 789.1125n 0 789.2625n 1)
bpb0 pb0 0 v=v(VSWH)*v(sb0)
bnb0 nb0 0 v=v(VSWH)*(1-v(sb0))
rpb0 pb0 SWPB0 700
rnb0 nb0 SWNB0 700
vsb1 sb1 0 pwl(0 1 820.3625n 1 820.5125n 0 851.6125n 0 851.7625n 1)
bpb1 pb1 0 v=v(VSWH)*v(sb1)
bnb1 nb1 0 v=v(VSWH)*(1-v(sb1))
rpb1 pb1 SWPB1 700
rnb1 nb1 SWNB1 700
vsb2 sb2 0 pwl(0 1 882.8625n 1 883.0125n 0 914.1125n 0 914.2625n 1)
bpb2 pb2 0 v=v(VSWH)*v(sb2)
bnb2 nb2 0 v=v(VSWH)*(1-v(sb2))
rpb2 pb2 SWPB2 700
rnb2 nb2 SWNB2 700
vsb3 sb3 0 pwl(0 1 945.3625n 1 945.5125n 0 976.6125n 0 976.7625n 1)
bpb3 pb3 0 v=v(VSWH)*v(sb3)
bnb3 nb3 0 v=v(VSWH)*(1-v(sb3))
rpb3 pb3 SWPB3 700
rnb3 nb3 SWNB3 700
vsb4 sb4 0 pwl(0 1 1007.8625n 1 1008.0125n 0 1039.1125n 0 1039.2625n 1)
bpb4 pb4 0 v=v(VSWH)*v(sb4)
bnb4 nb4 0 v=v(VSWH)*(1-v(sb4))
rpb4 pb4 SWPB4 700
rnb4 nb4 SWNB4 700
vsb5 sb5 0 pwl(0 1 1070.3625n 1 1070.5125n 0 1101.6125n 0 1101.7625n 1)
bpb5 pb5 0 v=v(VSWH)*v(sb5)
bnb5 nb5 0 v=v(VSWH)*(1-v(sb5))
rpb5 pb5 SWPB5 700
rnb5 nb5 SWNB5 700
vsb6 sb6 0 pwl(0 0 1132.8625n 0 1133.0125n 1 1164.1125n 1 1164.2625n 0)
bpb6 pb6 0 v=v(VSWH)*v(sb6)
bnb6 nb6 0 v=v(VSWH)*(1-v(sb6))
rpb6 pb6 SWPB6 700
rnb6 nb6 SWNB6 700
vsb7 sb7 0 pwl(0 0 1195.3625n 0 1195.5125n 1 1226.6125n 1 1226.7625n 0)
bpb7 pb7 0 v=v(VSWH)*v(sb7)
bnb7 nb7 0 v=v(VSWH)*(1-v(sb7))
rpb7 pb7 SWPB7 700
rnb7 nb7 SWNB7 700
vsb8 sb8 0 pwl(0 0 1257.8625n 0 1258.0125n 1 1289.1125n 1 1289.2625n 0)
bpb8 pb8 0 v=v(VSWH)*v(sb8)
bnb8 nb8 0 v=v(VSWH)*(1-v(sb8))
rpb8 pb8 SWPB8 700
rnb8 nb8 SWNB8 700
vsb9 sb9 0 pwl(0 0 1320.3625n 0 1320.5125n 1 1351.6125n 1 1351.7625n 0)
bpb9 pb9 0 v=v(VSWH)*v(sb9)
bnb9 nb9 0 v=v(VSWH)*(1-v(sb9))
rpb9 pb9 SWPB9 700
rnb9 nb9 SWNB9 700
vsb10 sb10 0 pwl(0 0 1382.8625n 0 1383.0125n 1 1414.1125n 1 1414.2625n 0)
bpb10 pb10 0 v=v(VSWH)*v(sb10)
bnb10 nb10 0 v=v(VSWH)*(1-v(sb10))
rpb10 pb10 SWPB10 700
rnb10 nb10 SWNB10 700

* ---- the array, into the summing-node load ----
xarr 0 VBN VBC
+ SWPA0 SWPA1 SWPA2 SWPA3 SWPA4 SWPA5 SWPA6 SWPA7 SWPA8 SWPA9 SWPA10
+ SWNA0 SWNA1 SWNA2 SWNA3 SWNA4 SWNA5 SWNA6 SWNA7 SWNA8 SWNA9 SWNA10
+ SWPB0 SWPB1 SWPB2 SWPB3 SWPB4 SWPB5 SWPB6 SWPB7 SWPB8 SWPB9 SWPB10
+ SWNB0 SWNB1 SWNB2 SWNB3 SWNB4 SWNB5 SWNB6 SWNB7 SWNB8 SWNB9 SWNB10
+ IPA INA pacel_array
vmp sump IPA 0
vmn sumn INA 0
rsp sump vgp 10
rsn sumn vgn 10
csp sump 0 1p
csn sumn 0 1p
vgp vgp 0 0.65
vgn vgn 0 0.65

.save v(clkn) i(vmp) i(vmn)
.control
set num_threads=1
option klu
tran 10p 1450n 0 20p
let idiff = i(vmp) - i(vmn)
wrdata step.txt v(clkn) idiff
.endc
.end
