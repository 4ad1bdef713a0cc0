* pacel_drivers: the clock driver, the 22 data level shifters and the 22 latch/switch drivers of PACEL
* (PACEL architecture, Analog blocks), hand-written SPICE above the leaf cells pacel_clkdrv, pacel_ls
* and pacel_latch.
* Ports: supplies VDDA, VDDD (the encoder's supply, 1.62-1.98 V on either side of VDDA) and VSSA; VSWH,
* the switch-gate high rail from pacel_bias; CLK (64 MHz) and PD (high = power down) from the SoC, at
* VDDD levels; EA0..EA10 (segment A, weight 1) and EB0..EB10 (segment B, weight 6) from the encoder,
* 0/VDDD, changing ~1 ns after the rising edge of CLK; the switch gates of the array, SWPA_i/SWNA_i
* (element A_i, one unit) and SWPB_i/SWNB_i (element B_i, six units).
* Every VDDD-level input reaches VDDA through a level shifter, so that no gate on VDDA is driven from
* a VDDD level (an inverter so driven conducts while VDDD is below VDDA): CLK and PD inside
* pacel_clkdrv, each data bit through its own pacel_ls (all 22 alike, each loaded by one latch) to
* DA_i/DB_i at 0/VDDA. The latches take DA_i/DB_i at the falling edge of CLK and drive SWP_i = VSWH,
* SWN_i = VSSA for a 1. The data settle ~6 ns before that edge, so the shifters' delay and its
* spread between elements do not reach the switching instant; the clock's path sets it for all 22.

.subckt pacel_drivers VDDA VDDD VSSA VSWH CLK PD
+ EA0 EA1 EA2 EA3 EA4 EA5 EA6 EA7 EA8 EA9 EA10
+ EB0 EB1 EB2 EB3 EB4 EB5 EB6 EB7 EB8 EB9 EB10
+ SWPA0 SWPA1 SWPA2 SWPA3 SWPA4 SWPA5 SWPA6 SWPA7 SWPA8 SWPA9 SWPA10
+ SWNA0 SWNA1 SWNA2 SWNA3 SWNA4 SWNA5 SWNA6 SWNA7 SWNA8 SWNA9 SWNA10
+ SWPB0 SWPB1 SWPB2 SWPB3 SWPB4 SWPB5 SWPB6 SWPB7 SWPB8 SWPB9 SWPB10
+ SWNB0 SWNB1 SWNB2 SWNB3 SWNB4 SWNB5 SWNB6 SWNB7 SWNB8 SWNB9 SWNB10

* clock: CLK gated by PD and buffered to CKL, the latches' clock (low while PD = 1)
xclk VDDA VDDD VSSA CLK PD CKL pacel_clkdrv
* estimated clock wire along the 22 latches: ~300 um of met2 at 0.1 fF/um
CWCKL CKL VSSA 30f

* data level shifters, one per element: E at VDDD levels -> D at VDDA levels
xsa0 VDDA VDDD VSSA EA0 DA0 pacel_ls
xsa1 VDDA VDDD VSSA EA1 DA1 pacel_ls
xsa2 VDDA VDDD VSSA EA2 DA2 pacel_ls
xsa3 VDDA VDDD VSSA EA3 DA3 pacel_ls
xsa4 VDDA VDDD VSSA EA4 DA4 pacel_ls
xsa5 VDDA VDDD VSSA EA5 DA5 pacel_ls
xsa6 VDDA VDDD VSSA EA6 DA6 pacel_ls
xsa7 VDDA VDDD VSSA EA7 DA7 pacel_ls
xsa8 VDDA VDDD VSSA EA8 DA8 pacel_ls
xsa9 VDDA VDDD VSSA EA9 DA9 pacel_ls
xsa10 VDDA VDDD VSSA EA10 DA10 pacel_ls
xsb0 VDDA VDDD VSSA EB0 DB0 pacel_ls
xsb1 VDDA VDDD VSSA EB1 DB1 pacel_ls
xsb2 VDDA VDDD VSSA EB2 DB2 pacel_ls
xsb3 VDDA VDDD VSSA EB3 DB3 pacel_ls
xsb4 VDDA VDDD VSSA EB4 DB4 pacel_ls
xsb5 VDDA VDDD VSSA EB5 DB5 pacel_ls
xsb6 VDDA VDDD VSSA EB6 DB6 pacel_ls
xsb7 VDDA VDDD VSSA EB7 DB7 pacel_ls
xsb8 VDDA VDDD VSSA EB8 DB8 pacel_ls
xsb9 VDDA VDDD VSSA EB9 DB9 pacel_ls
xsb10 VDDA VDDD VSSA EB10 DB10 pacel_ls

* segment A latches, element A_i: one unit cell's switch pair
xla0 VDDA VSSA VSWH CKL DA0 SWPA0 SWNA0 pacel_latch
xla1 VDDA VSSA VSWH CKL DA1 SWPA1 SWNA1 pacel_latch
xla2 VDDA VSSA VSWH CKL DA2 SWPA2 SWNA2 pacel_latch
xla3 VDDA VSSA VSWH CKL DA3 SWPA3 SWNA3 pacel_latch
xla4 VDDA VSSA VSWH CKL DA4 SWPA4 SWNA4 pacel_latch
xla5 VDDA VSSA VSWH CKL DA5 SWPA5 SWNA5 pacel_latch
xla6 VDDA VSSA VSWH CKL DA6 SWPA6 SWNA6 pacel_latch
xla7 VDDA VSSA VSWH CKL DA7 SWPA7 SWNA7 pacel_latch
xla8 VDDA VSSA VSWH CKL DA8 SWPA8 SWNA8 pacel_latch
xla9 VDDA VSSA VSWH CKL DA9 SWPA9 SWNA9 pacel_latch
xla10 VDDA VSSA VSWH CKL DA10 SWPA10 SWNA10 pacel_latch

* segment B latches, element B_i: six unit cells' switch pairs
xlb0 VDDA VSSA VSWH CKL DB0 SWPB0 SWNB0 pacel_latch
xlb1 VDDA VSSA VSWH CKL DB1 SWPB1 SWNB1 pacel_latch
xlb2 VDDA VSSA VSWH CKL DB2 SWPB2 SWNB2 pacel_latch
xlb3 VDDA VSSA VSWH CKL DB3 SWPB3 SWNB3 pacel_latch
xlb4 VDDA VSSA VSWH CKL DB4 SWPB4 SWNB4 pacel_latch
xlb5 VDDA VSSA VSWH CKL DB5 SWPB5 SWNB5 pacel_latch
xlb6 VDDA VSSA VSWH CKL DB6 SWPB6 SWNB6 pacel_latch
xlb7 VDDA VSSA VSWH CKL DB7 SWPB7 SWNB7 pacel_latch
xlb8 VDDA VSSA VSWH CKL DB8 SWPB8 SWNB8 pacel_latch
xlb9 VDDA VSSA VSWH CKL DB9 SWPB9 SWNB9 pacel_latch
xlb10 VDDA VSSA VSWH CKL DB10 SWPB10 SWNB10 pacel_latch

* load-matching dummies on the segment A switch-gate lines: an A line carries one unit switch gate
* (nfet_01v8 W=2 L=0.15, pacel_unit), a B line six, and in the drawn array ~7 fF of wire against
* ~1 fF. Seven dummy gates of that size (one W=14 nf=7 device, source, drain and body on VSSA) give
* an A line a B line's delay: in latch_skew_mc (extracted array, pacel_bias's VSWH ~1.38 V, tt,
* nominal draw) A switched 20 ps early with four, 14 ps early with five, 7 ps with six; with seven
* the 44 delays spread 1.9 ps. They follow the unit's switch size and the array's wiring.
XMDSWPA0 VSSA SWPA0 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMDSWPA1 VSSA SWPA1 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMDSWPA2 VSSA SWPA2 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMDSWPA3 VSSA SWPA3 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMDSWPA4 VSSA SWPA4 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMDSWPA5 VSSA SWPA5 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMDSWPA6 VSSA SWPA6 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMDSWPA7 VSSA SWPA7 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMDSWPA8 VSSA SWPA8 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMDSWPA9 VSSA SWPA9 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMDSWPA10 VSSA SWPA10 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMDSWNA0 VSSA SWNA0 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMDSWNA1 VSSA SWNA1 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMDSWNA2 VSSA SWNA2 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMDSWNA3 VSSA SWNA3 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMDSWNA4 VSSA SWNA4 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMDSWNA5 VSSA SWNA5 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMDSWNA6 VSSA SWNA6 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMDSWNA7 VSSA SWNA7 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMDSWNA8 VSSA SWNA8 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMDSWNA9 VSSA SWNA9 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMDSWNA10 VSSA SWNA10 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0

* estimated switch-gate wires from each latch to its element in the array: ~100 um at 0.1 fF/um
CWSWPA0 SWPA0 VSSA 10f
CWSWPA1 SWPA1 VSSA 10f
CWSWPA2 SWPA2 VSSA 10f
CWSWPA3 SWPA3 VSSA 10f
CWSWPA4 SWPA4 VSSA 10f
CWSWPA5 SWPA5 VSSA 10f
CWSWPA6 SWPA6 VSSA 10f
CWSWPA7 SWPA7 VSSA 10f
CWSWPA8 SWPA8 VSSA 10f
CWSWPA9 SWPA9 VSSA 10f
CWSWPA10 SWPA10 VSSA 10f
CWSWNA0 SWNA0 VSSA 10f
CWSWNA1 SWNA1 VSSA 10f
CWSWNA2 SWNA2 VSSA 10f
CWSWNA3 SWNA3 VSSA 10f
CWSWNA4 SWNA4 VSSA 10f
CWSWNA5 SWNA5 VSSA 10f
CWSWNA6 SWNA6 VSSA 10f
CWSWNA7 SWNA7 VSSA 10f
CWSWNA8 SWNA8 VSSA 10f
CWSWNA9 SWNA9 VSSA 10f
CWSWNA10 SWNA10 VSSA 10f
CWSWPB0 SWPB0 VSSA 10f
CWSWPB1 SWPB1 VSSA 10f
CWSWPB2 SWPB2 VSSA 10f
CWSWPB3 SWPB3 VSSA 10f
CWSWPB4 SWPB4 VSSA 10f
CWSWPB5 SWPB5 VSSA 10f
CWSWPB6 SWPB6 VSSA 10f
CWSWPB7 SWPB7 VSSA 10f
CWSWPB8 SWPB8 VSSA 10f
CWSWPB9 SWPB9 VSSA 10f
CWSWPB10 SWPB10 VSSA 10f
CWSWNB0 SWNB0 VSSA 10f
CWSWNB1 SWNB1 VSSA 10f
CWSWNB2 SWNB2 VSSA 10f
CWSWNB3 SWNB3 VSSA 10f
CWSWNB4 SWNB4 VSSA 10f
CWSWNB5 SWNB5 VSSA 10f
CWSWNB6 SWNB6 VSSA 10f
CWSWNB7 SWNB7 VSSA 10f
CWSWNB8 SWNB8 VSSA 10f
CWSWNB9 SWNB9 VSSA 10f
CWSWNB10 SWNB10 VSSA 10f
.ends pacel_drivers
