PACEL bias_ripple: VSWH ripple and node X of pacel_bias under the switching load of 22 latches at mid-scale
* pacel_bias with its real load: 22 pacel_latch (output drivers on VSWH) driving the 77-unit pacel_array,
* summing nodes held at 0.65 V by the I-V stage's virtual ground. Clock 64 MHz, 0/vdd with 100 ps edges
* through 50 Ohm; the data change 1 ns after each rising edge (as from the encoder) and follow data-
* weighted averaging at D = 32 (segment A: 3 elements a clock, segment B: 6), so about 16 elements
* toggle at each falling edge. Figures over the last 8 clocks of 24: ripple_mv (VSWH peak-to-peak
* within a clock, worst clock),
* vswh_mean_v, i_swload_ua (mean current out of the bias's VSWH pin), node_x_min_v (unit A0).

.param tclk=15.625n
.include $ROOT/spice/pacel_array.spice
.include $ROOT/benches/lib/bench_iref.spice

vdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 0.5
xiref VDDA IREF bench_iref
vpd pd_src 0 0
rpd pd_src PD 200
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clk_src CK 50
xbias VDDA 0 PD IREF VBN VBC VSWHB VOCM SUMP SUMN IBOA pacel_bias
vmsw VSWHB VSWH 0
xoad IBOA IBOA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
* estimated wire load of the VSWH net to the 22 latches: ~600 um of met2 at 0.1 fF/um
cwsw VSWH 0 60f
vda0 da0_s 0 pwl(0 {1*vdd} 16.6250n {1*vdd} 16.7250n {0*vdd} 47.8750n {0*vdd} 47.9750n {1*vdd} 63.5000n {1*vdd} 63.6000n {0*vdd} 110.3750n {0*vdd} 110.4750n {1*vdd} 126.0000n {1*vdd} 126.1000n {0*vdd} 172.8750n {0*vdd} 172.9750n {1*vdd} 188.5000n {1*vdd} 188.6000n {0*vdd} 219.7500n {0*vdd} 219.8500n {1*vdd} 235.3750n {1*vdd} 235.4750n {0*vdd} 282.2500n {0*vdd} 282.3500n {1*vdd} 297.8750n {1*vdd} 297.9750n {0*vdd} 344.7500n {0*vdd} 344.8500n {1*vdd} 360.3750n {1*vdd} 360.4750n {0*vdd})
rda0 da0_s DA0 200
xla0 VDDA 0 VSWH CK DA0 SWPA0 SWNA0 pacel_latch
vda1 da1_s 0 pwl(0 {1*vdd} 16.6250n {1*vdd} 16.7250n {0*vdd} 63.5000n {0*vdd} 63.6000n {1*vdd} 79.1250n {1*vdd} 79.2250n {0*vdd} 110.3750n {0*vdd} 110.4750n {1*vdd} 126.0000n {1*vdd} 126.1000n {0*vdd} 172.8750n {0*vdd} 172.9750n {1*vdd} 188.5000n {1*vdd} 188.6000n {0*vdd} 235.3750n {0*vdd} 235.4750n {1*vdd} 251.0000n {1*vdd} 251.1000n {0*vdd} 282.2500n {0*vdd} 282.3500n {1*vdd} 297.8750n {1*vdd} 297.9750n {0*vdd} 344.7500n {0*vdd} 344.8500n {1*vdd} 360.3750n {1*vdd} 360.4750n {0*vdd})
rda1 da1_s DA1 200
xla1 VDDA 0 VSWH CK DA1 SWPA1 SWNA1 pacel_latch
vda2 da2_s 0 pwl(0 {1*vdd} 16.6250n {1*vdd} 16.7250n {0*vdd} 63.5000n {0*vdd} 63.6000n {1*vdd} 79.1250n {1*vdd} 79.2250n {0*vdd} 126.0000n {0*vdd} 126.1000n {1*vdd} 141.6250n {1*vdd} 141.7250n {0*vdd} 172.8750n {0*vdd} 172.9750n {1*vdd} 188.5000n {1*vdd} 188.6000n {0*vdd} 235.3750n {0*vdd} 235.4750n {1*vdd} 251.0000n {1*vdd} 251.1000n {0*vdd} 297.8750n {0*vdd} 297.9750n {1*vdd} 313.5000n {1*vdd} 313.6000n {0*vdd} 344.7500n {0*vdd} 344.8500n {1*vdd} 360.3750n {1*vdd} 360.4750n {0*vdd})
rda2 da2_s DA2 200
xla2 VDDA 0 VSWH CK DA2 SWPA2 SWNA2 pacel_latch
vda3 da3_s 0 pwl(0 {0*vdd} 16.6250n {0*vdd} 16.7250n {1*vdd} 32.2500n {1*vdd} 32.3500n {0*vdd} 63.5000n {0*vdd} 63.6000n {1*vdd} 79.1250n {1*vdd} 79.2250n {0*vdd} 126.0000n {0*vdd} 126.1000n {1*vdd} 141.6250n {1*vdd} 141.7250n {0*vdd} 188.5000n {0*vdd} 188.6000n {1*vdd} 204.1250n {1*vdd} 204.2250n {0*vdd} 235.3750n {0*vdd} 235.4750n {1*vdd} 251.0000n {1*vdd} 251.1000n {0*vdd} 297.8750n {0*vdd} 297.9750n {1*vdd} 313.5000n {1*vdd} 313.6000n {0*vdd} 360.3750n {0*vdd} 360.4750n {1*vdd})
rda3 da3_s DA3 200
xla3 VDDA 0 VSWH CK DA3 SWPA3 SWNA3 pacel_latch
vda4 da4_s 0 pwl(0 {0*vdd} 16.6250n {0*vdd} 16.7250n {1*vdd} 32.2500n {1*vdd} 32.3500n {0*vdd} 79.1250n {0*vdd} 79.2250n {1*vdd} 94.7500n {1*vdd} 94.8500n {0*vdd} 126.0000n {0*vdd} 126.1000n {1*vdd} 141.6250n {1*vdd} 141.7250n {0*vdd} 188.5000n {0*vdd} 188.6000n {1*vdd} 204.1250n {1*vdd} 204.2250n {0*vdd} 251.0000n {0*vdd} 251.1000n {1*vdd} 266.6250n {1*vdd} 266.7250n {0*vdd} 297.8750n {0*vdd} 297.9750n {1*vdd} 313.5000n {1*vdd} 313.6000n {0*vdd} 360.3750n {0*vdd} 360.4750n {1*vdd})
rda4 da4_s DA4 200
xla4 VDDA 0 VSWH CK DA4 SWPA4 SWNA4 pacel_latch
vda5 da5_s 0 pwl(0 {0*vdd} 16.6250n {0*vdd} 16.7250n {1*vdd} 32.2500n {1*vdd} 32.3500n {0*vdd} 79.1250n {0*vdd} 79.2250n {1*vdd} 94.7500n {1*vdd} 94.8500n {0*vdd} 141.6250n {0*vdd} 141.7250n {1*vdd} 157.2500n {1*vdd} 157.3500n {0*vdd} 188.5000n {0*vdd} 188.6000n {1*vdd} 204.1250n {1*vdd} 204.2250n {0*vdd} 251.0000n {0*vdd} 251.1000n {1*vdd} 266.6250n {1*vdd} 266.7250n {0*vdd} 313.5000n {0*vdd} 313.6000n {1*vdd} 329.1250n {1*vdd} 329.2250n {0*vdd} 360.3750n {0*vdd} 360.4750n {1*vdd})
rda5 da5_s DA5 200
xla5 VDDA 0 VSWH CK DA5 SWPA5 SWNA5 pacel_latch
vda6 da6_s 0 pwl(0 {0*vdd} 32.2500n {0*vdd} 32.3500n {1*vdd} 47.8750n {1*vdd} 47.9750n {0*vdd} 79.1250n {0*vdd} 79.2250n {1*vdd} 94.7500n {1*vdd} 94.8500n {0*vdd} 141.6250n {0*vdd} 141.7250n {1*vdd} 157.2500n {1*vdd} 157.3500n {0*vdd} 204.1250n {0*vdd} 204.2250n {1*vdd} 219.7500n {1*vdd} 219.8500n {0*vdd} 251.0000n {0*vdd} 251.1000n {1*vdd} 266.6250n {1*vdd} 266.7250n {0*vdd} 313.5000n {0*vdd} 313.6000n {1*vdd} 329.1250n {1*vdd} 329.2250n {0*vdd})
rda6 da6_s DA6 200
xla6 VDDA 0 VSWH CK DA6 SWPA6 SWNA6 pacel_latch
vda7 da7_s 0 pwl(0 {0*vdd} 32.2500n {0*vdd} 32.3500n {1*vdd} 47.8750n {1*vdd} 47.9750n {0*vdd} 94.7500n {0*vdd} 94.8500n {1*vdd} 110.3750n {1*vdd} 110.4750n {0*vdd} 141.6250n {0*vdd} 141.7250n {1*vdd} 157.2500n {1*vdd} 157.3500n {0*vdd} 204.1250n {0*vdd} 204.2250n {1*vdd} 219.7500n {1*vdd} 219.8500n {0*vdd} 266.6250n {0*vdd} 266.7250n {1*vdd} 282.2500n {1*vdd} 282.3500n {0*vdd} 313.5000n {0*vdd} 313.6000n {1*vdd} 329.1250n {1*vdd} 329.2250n {0*vdd})
rda7 da7_s DA7 200
xla7 VDDA 0 VSWH CK DA7 SWPA7 SWNA7 pacel_latch
vda8 da8_s 0 pwl(0 {0*vdd} 32.2500n {0*vdd} 32.3500n {1*vdd} 47.8750n {1*vdd} 47.9750n {0*vdd} 94.7500n {0*vdd} 94.8500n {1*vdd} 110.3750n {1*vdd} 110.4750n {0*vdd} 157.2500n {0*vdd} 157.3500n {1*vdd} 172.8750n {1*vdd} 172.9750n {0*vdd} 204.1250n {0*vdd} 204.2250n {1*vdd} 219.7500n {1*vdd} 219.8500n {0*vdd} 266.6250n {0*vdd} 266.7250n {1*vdd} 282.2500n {1*vdd} 282.3500n {0*vdd} 329.1250n {0*vdd} 329.2250n {1*vdd} 344.7500n {1*vdd} 344.8500n {0*vdd})
rda8 da8_s DA8 200
xla8 VDDA 0 VSWH CK DA8 SWPA8 SWNA8 pacel_latch
vda9 da9_s 0 pwl(0 {0*vdd} 47.8750n {0*vdd} 47.9750n {1*vdd} 63.5000n {1*vdd} 63.6000n {0*vdd} 94.7500n {0*vdd} 94.8500n {1*vdd} 110.3750n {1*vdd} 110.4750n {0*vdd} 157.2500n {0*vdd} 157.3500n {1*vdd} 172.8750n {1*vdd} 172.9750n {0*vdd} 219.7500n {0*vdd} 219.8500n {1*vdd} 235.3750n {1*vdd} 235.4750n {0*vdd} 266.6250n {0*vdd} 266.7250n {1*vdd} 282.2500n {1*vdd} 282.3500n {0*vdd} 329.1250n {0*vdd} 329.2250n {1*vdd} 344.7500n {1*vdd} 344.8500n {0*vdd})
rda9 da9_s DA9 200
xla9 VDDA 0 VSWH CK DA9 SWPA9 SWNA9 pacel_latch
vda10 da10_s 0 pwl(0 {0*vdd} 47.8750n {0*vdd} 47.9750n {1*vdd} 63.5000n {1*vdd} 63.6000n {0*vdd} 110.3750n {0*vdd} 110.4750n {1*vdd} 126.0000n {1*vdd} 126.1000n {0*vdd} 157.2500n {0*vdd} 157.3500n {1*vdd} 172.8750n {1*vdd} 172.9750n {0*vdd} 219.7500n {0*vdd} 219.8500n {1*vdd} 235.3750n {1*vdd} 235.4750n {0*vdd} 282.2500n {0*vdd} 282.3500n {1*vdd} 297.8750n {1*vdd} 297.9750n {0*vdd} 329.1250n {0*vdd} 329.2250n {1*vdd} 344.7500n {1*vdd} 344.8500n {0*vdd})
rda10 da10_s DA10 200
xla10 VDDA 0 VSWH CK DA10 SWPA10 SWNA10 pacel_latch
vdb0 db0_s 0 pwl(0 {1*vdd} 32.2500n {1*vdd} 32.3500n {0*vdd} 47.8750n {0*vdd} 47.9750n {1*vdd} 63.5000n {1*vdd} 63.6000n {0*vdd} 79.1250n {0*vdd} 79.2250n {1*vdd} 94.7500n {1*vdd} 94.8500n {0*vdd} 110.3750n {0*vdd} 110.4750n {1*vdd} 126.0000n {1*vdd} 126.1000n {0*vdd} 141.6250n {0*vdd} 141.7250n {1*vdd} 157.2500n {1*vdd} 157.3500n {0*vdd} 172.8750n {0*vdd} 172.9750n {1*vdd} 204.1250n {1*vdd} 204.2250n {0*vdd} 219.7500n {0*vdd} 219.8500n {1*vdd} 235.3750n {1*vdd} 235.4750n {0*vdd} 251.0000n {0*vdd} 251.1000n {1*vdd} 266.6250n {1*vdd} 266.7250n {0*vdd} 282.2500n {0*vdd} 282.3500n {1*vdd} 297.8750n {1*vdd} 297.9750n {0*vdd} 313.5000n {0*vdd} 313.6000n {1*vdd} 329.1250n {1*vdd} 329.2250n {0*vdd} 344.7500n {0*vdd} 344.8500n {1*vdd})
rdb0 db0_s DB0 200
xlb0 VDDA 0 VSWH CK DB0 SWPB0 SWNB0 pacel_latch
vdb1 db1_s 0 pwl(0 {1*vdd} 16.6250n {1*vdd} 16.7250n {0*vdd} 32.2500n {0*vdd} 32.3500n {1*vdd} 63.5000n {1*vdd} 63.6000n {0*vdd} 79.1250n {0*vdd} 79.2250n {1*vdd} 94.7500n {1*vdd} 94.8500n {0*vdd} 110.3750n {0*vdd} 110.4750n {1*vdd} 126.0000n {1*vdd} 126.1000n {0*vdd} 141.6250n {0*vdd} 141.7250n {1*vdd} 157.2500n {1*vdd} 157.3500n {0*vdd} 172.8750n {0*vdd} 172.9750n {1*vdd} 188.5000n {1*vdd} 188.6000n {0*vdd} 204.1250n {0*vdd} 204.2250n {1*vdd} 235.3750n {1*vdd} 235.4750n {0*vdd} 251.0000n {0*vdd} 251.1000n {1*vdd} 266.6250n {1*vdd} 266.7250n {0*vdd} 282.2500n {0*vdd} 282.3500n {1*vdd} 297.8750n {1*vdd} 297.9750n {0*vdd} 313.5000n {0*vdd} 313.6000n {1*vdd} 329.1250n {1*vdd} 329.2250n {0*vdd} 344.7500n {0*vdd} 344.8500n {1*vdd} 360.3750n {1*vdd} 360.4750n {0*vdd})
rdb1 db1_s DB1 200
xlb1 VDDA 0 VSWH CK DB1 SWPB1 SWNB1 pacel_latch
vdb2 db2_s 0 pwl(0 {1*vdd} 16.6250n {1*vdd} 16.7250n {0*vdd} 32.2500n {0*vdd} 32.3500n {1*vdd} 47.8750n {1*vdd} 47.9750n {0*vdd} 63.5000n {0*vdd} 63.6000n {1*vdd} 94.7500n {1*vdd} 94.8500n {0*vdd} 110.3750n {0*vdd} 110.4750n {1*vdd} 126.0000n {1*vdd} 126.1000n {0*vdd} 141.6250n {0*vdd} 141.7250n {1*vdd} 157.2500n {1*vdd} 157.3500n {0*vdd} 172.8750n {0*vdd} 172.9750n {1*vdd} 188.5000n {1*vdd} 188.6000n {0*vdd} 204.1250n {0*vdd} 204.2250n {1*vdd} 219.7500n {1*vdd} 219.8500n {0*vdd} 235.3750n {0*vdd} 235.4750n {1*vdd} 266.6250n {1*vdd} 266.7250n {0*vdd} 282.2500n {0*vdd} 282.3500n {1*vdd} 297.8750n {1*vdd} 297.9750n {0*vdd} 313.5000n {0*vdd} 313.6000n {1*vdd} 329.1250n {1*vdd} 329.2250n {0*vdd} 344.7500n {0*vdd} 344.8500n {1*vdd} 360.3750n {1*vdd} 360.4750n {0*vdd})
rdb2 db2_s DB2 200
xlb2 VDDA 0 VSWH CK DB2 SWPB2 SWNB2 pacel_latch
vdb3 db3_s 0 pwl(0 {1*vdd} 16.6250n {1*vdd} 16.7250n {0*vdd} 32.2500n {0*vdd} 32.3500n {1*vdd} 47.8750n {1*vdd} 47.9750n {0*vdd} 63.5000n {0*vdd} 63.6000n {1*vdd} 79.1250n {1*vdd} 79.2250n {0*vdd} 94.7500n {0*vdd} 94.8500n {1*vdd} 126.0000n {1*vdd} 126.1000n {0*vdd} 141.6250n {0*vdd} 141.7250n {1*vdd} 157.2500n {1*vdd} 157.3500n {0*vdd} 172.8750n {0*vdd} 172.9750n {1*vdd} 188.5000n {1*vdd} 188.6000n {0*vdd} 204.1250n {0*vdd} 204.2250n {1*vdd} 219.7500n {1*vdd} 219.8500n {0*vdd} 235.3750n {0*vdd} 235.4750n {1*vdd} 251.0000n {1*vdd} 251.1000n {0*vdd} 266.6250n {0*vdd} 266.7250n {1*vdd} 297.8750n {1*vdd} 297.9750n {0*vdd} 313.5000n {0*vdd} 313.6000n {1*vdd} 329.1250n {1*vdd} 329.2250n {0*vdd} 344.7500n {0*vdd} 344.8500n {1*vdd} 360.3750n {1*vdd} 360.4750n {0*vdd})
rdb3 db3_s DB3 200
xlb3 VDDA 0 VSWH CK DB3 SWPB3 SWNB3 pacel_latch
vdb4 db4_s 0 pwl(0 {1*vdd} 16.6250n {1*vdd} 16.7250n {0*vdd} 32.2500n {0*vdd} 32.3500n {1*vdd} 47.8750n {1*vdd} 47.9750n {0*vdd} 63.5000n {0*vdd} 63.6000n {1*vdd} 79.1250n {1*vdd} 79.2250n {0*vdd} 94.7500n {0*vdd} 94.8500n {1*vdd} 110.3750n {1*vdd} 110.4750n {0*vdd} 126.0000n {0*vdd} 126.1000n {1*vdd} 157.2500n {1*vdd} 157.3500n {0*vdd} 172.8750n {0*vdd} 172.9750n {1*vdd} 188.5000n {1*vdd} 188.6000n {0*vdd} 204.1250n {0*vdd} 204.2250n {1*vdd} 219.7500n {1*vdd} 219.8500n {0*vdd} 235.3750n {0*vdd} 235.4750n {1*vdd} 251.0000n {1*vdd} 251.1000n {0*vdd} 266.6250n {0*vdd} 266.7250n {1*vdd} 282.2500n {1*vdd} 282.3500n {0*vdd} 297.8750n {0*vdd} 297.9750n {1*vdd} 329.1250n {1*vdd} 329.2250n {0*vdd} 344.7500n {0*vdd} 344.8500n {1*vdd} 360.3750n {1*vdd} 360.4750n {0*vdd})
rdb4 db4_s DB4 200
xlb4 VDDA 0 VSWH CK DB4 SWPB4 SWNB4 pacel_latch
vdb5 db5_s 0 pwl(0 {1*vdd} 16.6250n {1*vdd} 16.7250n {0*vdd} 32.2500n {0*vdd} 32.3500n {1*vdd} 47.8750n {1*vdd} 47.9750n {0*vdd} 63.5000n {0*vdd} 63.6000n {1*vdd} 79.1250n {1*vdd} 79.2250n {0*vdd} 94.7500n {0*vdd} 94.8500n {1*vdd} 110.3750n {1*vdd} 110.4750n {0*vdd} 126.0000n {0*vdd} 126.1000n {1*vdd} 141.6250n {1*vdd} 141.7250n {0*vdd} 157.2500n {0*vdd} 157.3500n {1*vdd} 188.5000n {1*vdd} 188.6000n {0*vdd} 204.1250n {0*vdd} 204.2250n {1*vdd} 219.7500n {1*vdd} 219.8500n {0*vdd} 235.3750n {0*vdd} 235.4750n {1*vdd} 251.0000n {1*vdd} 251.1000n {0*vdd} 266.6250n {0*vdd} 266.7250n {1*vdd} 282.2500n {1*vdd} 282.3500n {0*vdd} 297.8750n {0*vdd} 297.9750n {1*vdd} 313.5000n {1*vdd} 313.6000n {0*vdd} 329.1250n {0*vdd} 329.2250n {1*vdd} 360.3750n {1*vdd} 360.4750n {0*vdd})
rdb5 db5_s DB5 200
xlb5 VDDA 0 VSWH CK DB5 SWPB5 SWNB5 pacel_latch
vdb6 db6_s 0 pwl(0 {0*vdd} 16.6250n {0*vdd} 16.7250n {1*vdd} 47.8750n {1*vdd} 47.9750n {0*vdd} 63.5000n {0*vdd} 63.6000n {1*vdd} 79.1250n {1*vdd} 79.2250n {0*vdd} 94.7500n {0*vdd} 94.8500n {1*vdd} 110.3750n {1*vdd} 110.4750n {0*vdd} 126.0000n {0*vdd} 126.1000n {1*vdd} 141.6250n {1*vdd} 141.7250n {0*vdd} 157.2500n {0*vdd} 157.3500n {1*vdd} 172.8750n {1*vdd} 172.9750n {0*vdd} 188.5000n {0*vdd} 188.6000n {1*vdd} 219.7500n {1*vdd} 219.8500n {0*vdd} 235.3750n {0*vdd} 235.4750n {1*vdd} 251.0000n {1*vdd} 251.1000n {0*vdd} 266.6250n {0*vdd} 266.7250n {1*vdd} 282.2500n {1*vdd} 282.3500n {0*vdd} 297.8750n {0*vdd} 297.9750n {1*vdd} 313.5000n {1*vdd} 313.6000n {0*vdd} 329.1250n {0*vdd} 329.2250n {1*vdd} 344.7500n {1*vdd} 344.8500n {0*vdd} 360.3750n {0*vdd} 360.4750n {1*vdd})
rdb6 db6_s DB6 200
xlb6 VDDA 0 VSWH CK DB6 SWPB6 SWNB6 pacel_latch
vdb7 db7_s 0 pwl(0 {0*vdd} 16.6250n {0*vdd} 16.7250n {1*vdd} 32.2500n {1*vdd} 32.3500n {0*vdd} 47.8750n {0*vdd} 47.9750n {1*vdd} 79.1250n {1*vdd} 79.2250n {0*vdd} 94.7500n {0*vdd} 94.8500n {1*vdd} 110.3750n {1*vdd} 110.4750n {0*vdd} 126.0000n {0*vdd} 126.1000n {1*vdd} 141.6250n {1*vdd} 141.7250n {0*vdd} 157.2500n {0*vdd} 157.3500n {1*vdd} 172.8750n {1*vdd} 172.9750n {0*vdd} 188.5000n {0*vdd} 188.6000n {1*vdd} 204.1250n {1*vdd} 204.2250n {0*vdd} 219.7500n {0*vdd} 219.8500n {1*vdd} 251.0000n {1*vdd} 251.1000n {0*vdd} 266.6250n {0*vdd} 266.7250n {1*vdd} 282.2500n {1*vdd} 282.3500n {0*vdd} 297.8750n {0*vdd} 297.9750n {1*vdd} 313.5000n {1*vdd} 313.6000n {0*vdd} 329.1250n {0*vdd} 329.2250n {1*vdd} 344.7500n {1*vdd} 344.8500n {0*vdd} 360.3750n {0*vdd} 360.4750n {1*vdd})
rdb7 db7_s DB7 200
xlb7 VDDA 0 VSWH CK DB7 SWPB7 SWNB7 pacel_latch
vdb8 db8_s 0 pwl(0 {0*vdd} 16.6250n {0*vdd} 16.7250n {1*vdd} 32.2500n {1*vdd} 32.3500n {0*vdd} 47.8750n {0*vdd} 47.9750n {1*vdd} 63.5000n {1*vdd} 63.6000n {0*vdd} 79.1250n {0*vdd} 79.2250n {1*vdd} 110.3750n {1*vdd} 110.4750n {0*vdd} 126.0000n {0*vdd} 126.1000n {1*vdd} 141.6250n {1*vdd} 141.7250n {0*vdd} 157.2500n {0*vdd} 157.3500n {1*vdd} 172.8750n {1*vdd} 172.9750n {0*vdd} 188.5000n {0*vdd} 188.6000n {1*vdd} 204.1250n {1*vdd} 204.2250n {0*vdd} 219.7500n {0*vdd} 219.8500n {1*vdd} 235.3750n {1*vdd} 235.4750n {0*vdd} 251.0000n {0*vdd} 251.1000n {1*vdd} 282.2500n {1*vdd} 282.3500n {0*vdd} 297.8750n {0*vdd} 297.9750n {1*vdd} 313.5000n {1*vdd} 313.6000n {0*vdd} 329.1250n {0*vdd} 329.2250n {1*vdd} 344.7500n {1*vdd} 344.8500n {0*vdd} 360.3750n {0*vdd} 360.4750n {1*vdd})
rdb8 db8_s DB8 200
xlb8 VDDA 0 VSWH CK DB8 SWPB8 SWNB8 pacel_latch
vdb9 db9_s 0 pwl(0 {0*vdd} 16.6250n {0*vdd} 16.7250n {1*vdd} 32.2500n {1*vdd} 32.3500n {0*vdd} 47.8750n {0*vdd} 47.9750n {1*vdd} 63.5000n {1*vdd} 63.6000n {0*vdd} 79.1250n {0*vdd} 79.2250n {1*vdd} 94.7500n {1*vdd} 94.8500n {0*vdd} 110.3750n {0*vdd} 110.4750n {1*vdd} 141.6250n {1*vdd} 141.7250n {0*vdd} 157.2500n {0*vdd} 157.3500n {1*vdd} 172.8750n {1*vdd} 172.9750n {0*vdd} 188.5000n {0*vdd} 188.6000n {1*vdd} 204.1250n {1*vdd} 204.2250n {0*vdd} 219.7500n {0*vdd} 219.8500n {1*vdd} 235.3750n {1*vdd} 235.4750n {0*vdd} 251.0000n {0*vdd} 251.1000n {1*vdd} 266.6250n {1*vdd} 266.7250n {0*vdd} 282.2500n {0*vdd} 282.3500n {1*vdd} 313.5000n {1*vdd} 313.6000n {0*vdd} 329.1250n {0*vdd} 329.2250n {1*vdd} 344.7500n {1*vdd} 344.8500n {0*vdd} 360.3750n {0*vdd} 360.4750n {1*vdd})
rdb9 db9_s DB9 200
xlb9 VDDA 0 VSWH CK DB9 SWPB9 SWNB9 pacel_latch
vdb10 db10_s 0 pwl(0 {0*vdd} 16.6250n {0*vdd} 16.7250n {1*vdd} 32.2500n {1*vdd} 32.3500n {0*vdd} 47.8750n {0*vdd} 47.9750n {1*vdd} 63.5000n {1*vdd} 63.6000n {0*vdd} 79.1250n {0*vdd} 79.2250n {1*vdd} 94.7500n {1*vdd} 94.8500n {0*vdd} 110.3750n {0*vdd} 110.4750n {1*vdd} 126.0000n {1*vdd} 126.1000n {0*vdd} 141.6250n {0*vdd} 141.7250n {1*vdd} 172.8750n {1*vdd} 172.9750n {0*vdd} 188.5000n {0*vdd} 188.6000n {1*vdd} 204.1250n {1*vdd} 204.2250n {0*vdd} 219.7500n {0*vdd} 219.8500n {1*vdd} 235.3750n {1*vdd} 235.4750n {0*vdd} 251.0000n {0*vdd} 251.1000n {1*vdd} 266.6250n {1*vdd} 266.7250n {0*vdd} 282.2500n {0*vdd} 282.3500n {1*vdd} 297.8750n {1*vdd} 297.9750n {0*vdd} 313.5000n {0*vdd} 313.6000n {1*vdd} 344.7500n {1*vdd} 344.8500n {0*vdd} 360.3750n {0*vdd} 360.4750n {1*vdd})
rdb10 db10_s DB10 200
xlb10 VDDA 0 VSWH CK DB10 SWPB10 SWNB10 pacel_latch
xarr 0 VBN VBC
+ SWPA0 SWPA1 SWPA2 SWPA3 SWPA4 SWPA5 SWPA6 SWPA7 SWPA8 SWPA9 SWPA10
+ SWNA0 SWNA1 SWNA2 SWNA3 SWNA4 SWNA5 SWNA6 SWNA7 SWNA8 SWNA9 SWNA10
+ SWPB0 SWPB1 SWPB2 SWPB3 SWPB4 SWPB5 SWPB6 SWPB7 SWPB8 SWPB9 SWPB10
+ SWNB0 SWNB1 SWNB2 SWNB3 SWNB4 SWNB5 SWNB6 SWNB7 SWNB8 SWNB9 SWNB10
+ SUMP SUMN pacel_array
vsump SUMP 0 0.65
vsumn SUMN 0 0.65
.save v(VSWH) i(vmsw) v(xarr.xa0_x)
.control
set num_threads=1
tran 10p 375n
* ripple: peak-to-peak of VSWH inside each clock period, worst of the last 8 (the slow drift from
* clock to clock is the follower settling from its unloaded start, not ripple)
meas tran vmax16 max v(VSWH) from=2.500000e-07 to=2.656250e-07
meas tran vmin16 min v(VSWH) from=2.500000e-07 to=2.656250e-07
let pp16 = vmax16 - vmin16
meas tran vmax17 max v(VSWH) from=2.656250e-07 to=2.812500e-07
meas tran vmin17 min v(VSWH) from=2.656250e-07 to=2.812500e-07
let pp17 = vmax17 - vmin17
meas tran vmax18 max v(VSWH) from=2.812500e-07 to=2.968750e-07
meas tran vmin18 min v(VSWH) from=2.812500e-07 to=2.968750e-07
let pp18 = vmax18 - vmin18
meas tran vmax19 max v(VSWH) from=2.968750e-07 to=3.125000e-07
meas tran vmin19 min v(VSWH) from=2.968750e-07 to=3.125000e-07
let pp19 = vmax19 - vmin19
meas tran vmax20 max v(VSWH) from=3.125000e-07 to=3.281250e-07
meas tran vmin20 min v(VSWH) from=3.125000e-07 to=3.281250e-07
let pp20 = vmax20 - vmin20
meas tran vmax21 max v(VSWH) from=3.281250e-07 to=3.437500e-07
meas tran vmin21 min v(VSWH) from=3.281250e-07 to=3.437500e-07
let pp21 = vmax21 - vmin21
meas tran vmax22 max v(VSWH) from=3.437500e-07 to=3.593750e-07
meas tran vmin22 min v(VSWH) from=3.437500e-07 to=3.593750e-07
let pp22 = vmax22 - vmin22
meas tran vmax23 max v(VSWH) from=3.593750e-07 to=3.750000e-07
meas tran vmin23 min v(VSWH) from=3.593750e-07 to=3.750000e-07
let pp23 = vmax23 - vmin23
let ripple_mv = 1000 * max(max(max(pp16, pp17), max(pp18, pp19)), max(max(pp20, pp21), max(pp22, pp23)))
meas tran vswh_mean_v avg v(VSWH) from=2.500000e-07 to=3.750000e-07
meas tran iload avg i(vmsw) from=2.500000e-07 to=3.750000e-07
meas tran node_x_min_v min v(xarr.xa0_x) from=2.500000e-07 to=3.750000e-07
let i_swload_ua = 1e6 * iload
echo "ripple_mv = $&ripple_mv"
echo "i_swload_ua = $&i_swload_ua"
.endc
.end
