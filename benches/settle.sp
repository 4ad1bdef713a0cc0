PACEL settle: each element's current step after the latch's clock edge, latches + clock driver + array into the real I-V stage
* pacel_bias, pacel_drivers (clock driver and 22 latches), pacel_array and the I-V stage (pacel_opamp,
* pacel_fbnet, loaded by 5 pF per output and 20 kOhm differential), as in pacel_core, with 0 V
* ammeters between the array's IP/IN and the summing nodes. Starting from the mid-scale pattern
* (A0-A2, B0-B5 on), each of the 22 elements in turn flips for one clock and flips back the next,
* so every clock carries one step, as data-weighted averaging switches elements; the data change
* 1 ns after a rising edge, as from the encoder, and the latches take them at the falling edge.
* t_settle_ns: the slowest of the 44 steps of I_P - I_N, from the falling edge of CLK at the macro's
* pin until the current stays within 1% of its step (benches/pacel_meas.py steps, every edge).
* on_off_skew_ps: the worst element's effective delay switching to P minus switching to N (the charge
* each step loses against an ideal step at its edge, over the step).
* Also node_x_v (the switches' common node of unit A0, on, before the first step; >= 0.45 V at
* ss -40 C 1.62 V, PACEL design review DR-3), tail_vsd_v (V_SD of the op-amp's input-pair tail,
* DR-6), tail_vdsat_v (its V_dsat) and tail_headroom_mv (V_SD less V_dsat), from the operating point.

.param tclk=15.625n
.include $ROOT/spice/pacel_array.spice
.include $ROOT/spice/pacel_drivers.spice
.include $ROOT/benches/lib/bench_iref.spice

vdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 0.5
cvdda VDDA 0 1n
* the encoder's supply VDDD (the macro's level shifters' input side), through 0.5 ohm with 1 nF
vdig vdig_src 0 {vddd}
rvdig vdig_src VDDD 0.5
cvdig VDDD 0 1n
xiref VDDA IREF bench_iref
vclk clk_src 0 pulse(0 {vddd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clk_src CLK 50
vpd pd_src 0 0
rpd pd_src PD 1k

* ---- data from the encoder: one element at a time flips for one clock and flips back ----
* (element k flips 1 ns after rising edge 4 + 2k and returns 1 ns after rising edge 5 + 2k; 0.15 ns edges)
vea0 ea0_s 0 pwl(0 {1*vddd} 63.5000n {1*vddd} 63.6500n {0*vddd} 79.1250n {0*vddd} 79.2750n {1*vddd})
rea0 ea0_s EA0 200
vea1 ea1_s 0 pwl(0 {1*vddd} 94.7500n {1*vddd} 94.9000n {0*vddd} 110.3750n {0*vddd} 110.5250n {1*vddd})
rea1 ea1_s EA1 200
vea2 ea2_s 0 pwl(0 {1*vddd} 126.0000n {1*vddd} 126.1500n {0*vddd} 141.6250n {0*vddd} 141.7750n {1*vddd})
rea2 ea2_s EA2 200
vea3 ea3_s 0 pwl(0 {0*vddd} 157.2500n {0*vddd} 157.4000n {1*vddd} 172.8750n {1*vddd} 173.0250n {0*vddd})
rea3 ea3_s EA3 200
vea4 ea4_s 0 pwl(0 {0*vddd} 188.5000n {0*vddd} 188.6500n {1*vddd} 204.1250n {1*vddd} 204.2750n {0*vddd})
rea4 ea4_s EA4 200
vea5 ea5_s 0 pwl(0 {0*vddd} 219.7500n {0*vddd} 219.9000n {1*vddd} 235.3750n {1*vddd} 235.5250n {0*vddd})
rea5 ea5_s EA5 200
vea6 ea6_s 0 pwl(0 {0*vddd} 251.0000n {0*vddd} 251.1500n {1*vddd} 266.6250n {1*vddd} 266.7750n {0*vddd})
rea6 ea6_s EA6 200
vea7 ea7_s 0 pwl(0 {0*vddd} 282.2500n {0*vddd} 282.4000n {1*vddd} 297.8750n {1*vddd} 298.0250n {0*vddd})
rea7 ea7_s EA7 200
vea8 ea8_s 0 pwl(0 {0*vddd} 313.5000n {0*vddd} 313.6500n {1*vddd} 329.1250n {1*vddd} 329.2750n {0*vddd})
rea8 ea8_s EA8 200
vea9 ea9_s 0 pwl(0 {0*vddd} 344.7500n {0*vddd} 344.9000n {1*vddd} 360.3750n {1*vddd} 360.5250n {0*vddd})
rea9 ea9_s EA9 200
vea10 ea10_s 0 pwl(0 {0*vddd} 376.0000n {0*vddd} 376.1500n {1*vddd} 391.6250n {1*vddd} 391.7750n {0*vddd})
rea10 ea10_s EA10 200
veb0 eb0_s 0 pwl(0 {1*vddd} 407.2500n {1*vddd} 407.4000n {0*vddd} 422.8750n {0*vddd} 423.0250n {1*vddd})
reb0 eb0_s EB0 200
veb1 eb1_s 0 pwl(0 {1*vddd} 438.5000n {1*vddd} 438.6500n {0*vddd} 454.1250n {0*vddd} 454.2750n {1*vddd})
reb1 eb1_s EB1 200
veb2 eb2_s 0 pwl(0 {1*vddd} 469.7500n {1*vddd} 469.9000n {0*vddd} 485.3750n {0*vddd} 485.5250n {1*vddd})
reb2 eb2_s EB2 200
veb3 eb3_s 0 pwl(0 {1*vddd} 501.0000n {1*vddd} 501.1500n {0*vddd} 516.6250n {0*vddd} 516.7750n {1*vddd})
reb3 eb3_s EB3 200
veb4 eb4_s 0 pwl(0 {1*vddd} 532.2500n {1*vddd} 532.4000n {0*vddd} 547.8750n {0*vddd} 548.0250n {1*vddd})
reb4 eb4_s EB4 200
veb5 eb5_s 0 pwl(0 {1*vddd} 563.5000n {1*vddd} 563.6500n {0*vddd} 579.1250n {0*vddd} 579.2750n {1*vddd})
reb5 eb5_s EB5 200
veb6 eb6_s 0 pwl(0 {0*vddd} 594.7500n {0*vddd} 594.9000n {1*vddd} 610.3750n {1*vddd} 610.5250n {0*vddd})
reb6 eb6_s EB6 200
veb7 eb7_s 0 pwl(0 {0*vddd} 626.0000n {0*vddd} 626.1500n {1*vddd} 641.6250n {1*vddd} 641.7750n {0*vddd})
reb7 eb7_s EB7 200
veb8 eb8_s 0 pwl(0 {0*vddd} 657.2500n {0*vddd} 657.4000n {1*vddd} 672.8750n {1*vddd} 673.0250n {0*vddd})
reb8 eb8_s EB8 200
veb9 eb9_s 0 pwl(0 {0*vddd} 688.5000n {0*vddd} 688.6500n {1*vddd} 704.1250n {1*vddd} 704.2750n {0*vddd})
reb9 eb9_s EB9 200
veb10 eb10_s 0 pwl(0 {0*vddd} 719.7500n {0*vddd} 719.9000n {1*vddd} 735.3750n {1*vddd} 735.5250n {0*vddd})
reb10 eb10_s EB10 200

* ---- blocks as in pacel_core, with ammeters on the array's outputs ----
xbias VDDA 0 PD IREF VBN VBC VSWH VOCM SUMP SUMN IBOA pacel_bias
xdrv VDDA VDDD 0 VSWHL CLK PD
+ EA0 EA1 EA2 EA3 EA4 EA5 EA6 EA7 EA8 EA9 EA10
+ EB0 EB1 EB2 EB3 EB4 EB5 EB6 EB7 EB8 EB9 EB10
+ SWPA0 SWPA1 SWPA2 SWPA3 SWPA4 SWPA5 SWPA6 SWPA7 SWPA8 SWPA9 SWPA10
+ SWNA0 SWNA1 SWNA2 SWNA3 SWNA4 SWNA5 SWNA6 SWNA7 SWNA8 SWNA9 SWNA10
+ SWPB0 SWPB1 SWPB2 SWPB3 SWPB4 SWPB5 SWPB6 SWPB7 SWPB8 SWPB9 SWPB10
+ SWNB0 SWNB1 SWNB2 SWNB3 SWNB4 SWNB5 SWNB6 SWNB7 SWNB8 SWNB9 SWNB10
+ pacel_drivers
xarr VSSAR VBNR VBC
+ SWPA0 SWPA1 SWPA2 SWPA3 SWPA4 SWPA5 SWPA6 SWPA7 SWPA8 SWPA9 SWPA10
+ SWNA0 SWNA1 SWNA2 SWNA3 SWNA4 SWNA5 SWNA6 SWNA7 SWNA8 SWNA9 SWNA10
+ SWPB0 SWPB1 SWPB2 SWPB3 SWPB4 SWPB5 SWPB6 SWPB7 SWPB8 SWPB9 SWPB10
+ SWNB0 SWNB1 SWNB2 SWNB3 SWNB4 SWNB5 SWNB6 SWNB7 SWNB8 SWNB9 SWNB10
+ IPA INA pacel_array
vmp SUMP IPA 0
vmn SUMN INA 0
* pacel_core's estimated wire loads
CWSUMP SUMP 0 35f
CWSUMN SUMN 0 35f
CWVSWH VSWH 0 20f
RWVSWH VSWH VSWHL 12.5
CWVSWHL VSWHL 0 60f
* VSWH decoupling at the latch row, as in pacel_core (kit MIM, 4 x 30 um x 30 um)
XCVSWH0 VSWHL 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCVSWH1 VSWHL 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCVSWH2 VSWHL 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCVSWH3 VSWHL 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
CWVOCM VOCM 0 20f
CWIBOA IBOA 0 20f
RWVBN VBN VBNR 25
CWVBN VBN 0 20f
RWVSSA VSSAR 0 1
CWOUTP OUTP 0 30f
CWOUTN OUTN 0 30f
xoa VDDA 0 PD SUMN SUMP OUTP OUTN VOCM IBOA pacel_opamp
xfb 0 SUMP OUTP SUMN OUTN pacel_fbnet
cloadp OUTP 0 5p
cloadn OUTN 0 5p
rload OUTP OUTN 20k

eclkn clkn 0 CLK 0 {1/vddd}
.save v(clkn) i(vmp) i(vmn) v(xarr.xa0_x) v(xoa.tail) v(VDDA)
.control
set num_threads=1
option klu
* Gear integration: the default trapezoidal rule leaves an undamped point-to-point error in the
* capacitive current that the 0 V ammeters read, until the next source breakpoint (PACEL notes,
* settle: trapezoidal ringing)
option method=gear
op
let node_x_v = v(xarr.xa0_x)
let tail_vsd_v = v(VDDA) - v(xoa.tail)
echo "node_x_v = $&node_x_v"
let tail_vdsat_v = @m.xoa.xmt.msky130_fd_pr__pfet_01v8[vdsat]
let tail_headroom_mv = 1e3*(tail_vsd_v - tail_vdsat_v)
echo "tail_vsd_v = $&tail_vsd_v"
echo "tail_vdsat_v = $&tail_vdsat_v"
echo "tail_headroom_mv = $&tail_headroom_mv"
tran 10p 765n 0 20p
let idiff = i(vmp) - i(vmn)
wrdata settle.txt v(clkn) idiff
.endc
.end
