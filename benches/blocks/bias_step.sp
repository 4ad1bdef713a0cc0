PACEL bias_step: one A and one B element stepped through their latches, current settling at the ideal virtual ground, tt
* pacel_bias and the 77-unit pacel_array; elements A0 (one unit) and B0 (six units) are driven by their
* own pacel_latch from VSWH, the other 20 elements sit at the mid-scale pattern with their switch gates
* tied to VSWH/VSSA. The summing nodes are ideal 0.65 V sources (0 V ammeters on IP/IN), so the figures
* are the cells' own settling, not the I-V stage's. Clock 64 MHz 0/vdd, 100 ps edges through 50 Ohm;
* D of A0 falls 1 ns after the rising edge at 2T and rises again after 4T; D of B0 falls after 6T and
* rises after 8T (data through 200 Ohm, 100 ps edges). Each step is taken by the latch at the falling
* edge half a period later. t_a_ns / t_b_ns: worst of the element's two steps, from the falling edge of
* CK until I_P - I_N stays within 1% of its step (0.1 uA for A0, 0.6 uA for B0) up to the next rising edge;
* glitch_a_ua / glitch_b_ua: largest departure from that value in the half period after the rising edge
* (clock feedthrough of the latch).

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
xbias VDDA 0 PD IREF VBN VBC VSWH VOCM SUMP SUMN IBOA pacel_bias
xoad IBOA IBOA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
vda da_s 0 pwl(0 {vdd} 32.2500n {vdd} 32.3500n 0 63.5000n 0 63.6000n {vdd})
rda da_s DA0 200
vdb db_s 0 pwl(0 {vdd} 94.7500n {vdd} 94.8500n 0 126.0000n 0 126.1000n {vdd})
rdb db_s DB0 200
xla VDDA 0 VSWH CK DA0 SWPA0 SWNA0 pacel_latch
xlb VDDA 0 VSWH CK DB0 SWPB0 SWNB0 pacel_latch
xarr 0 VBN VBC
+ SWPA0 VSWH VSWH 0 0 0 0 0 0 0 0
+ SWNA0 0 0 VSWH VSWH VSWH VSWH VSWH VSWH VSWH VSWH
+ SWPB0 VSWH VSWH VSWH VSWH VSWH 0 0 0 0 0
+ SWNB0 0 0 0 0 0 VSWH VSWH VSWH VSWH VSWH
+ IPA INA pacel_array
vmp SUMP IPA 0
vmn SUMN INA 0
* virtual grounds: 10 Ohm, the closed-loop input impedance of the I-V stage at a few hundred MHz
rsump SUMP vgp 10
rsumn SUMN vgn 10
vsump vgp 0 0.65
vsumn vgn 0 0.65
.save i(vmp) i(vmn) v(CK) v(VSWH)
.control
set num_threads=1
tran 10p 150n
let idiff = i(vmp) - i(vmn)
meas tran a1_fin find idiff at=4.667500e-08
let e_a1 = abs(idiff - a1_fin) - 1e-07
meas tran a1_t when e_a1=0 fall=last from=3.906250e-08 to=4.667500e-08
let g_a1 = abs(idiff - a1_fin)
meas tran a1_glitch max g_a1 from=4.677500e-08 to=5.448750e-08
let a1_ns = 1e9 * (a1_t - 3.906250e-08)
meas tran a2_fin find idiff at=7.792500e-08
let e_a2 = abs(idiff - a2_fin) - 1e-07
meas tran a2_t when e_a2=0 fall=last from=7.031250e-08 to=7.792500e-08
let g_a2 = abs(idiff - a2_fin)
meas tran a2_glitch max g_a2 from=7.802500e-08 to=8.573750e-08
let a2_ns = 1e9 * (a2_t - 7.031250e-08)
meas tran b1_fin find idiff at=1.091750e-07
let e_b1 = abs(idiff - b1_fin) - 6e-07
meas tran b1_t when e_b1=0 fall=last from=1.015625e-07 to=1.091750e-07
let g_b1 = abs(idiff - b1_fin)
meas tran b1_glitch max g_b1 from=1.092750e-07 to=1.169875e-07
let b1_ns = 1e9 * (b1_t - 1.015625e-07)
meas tran b2_fin find idiff at=1.404250e-07
let e_b2 = abs(idiff - b2_fin) - 6e-07
meas tran b2_t when e_b2=0 fall=last from=1.328125e-07 to=1.404250e-07
let g_b2 = abs(idiff - b2_fin)
meas tran b2_glitch max g_b2 from=1.405250e-07 to=1.482375e-07
let b2_ns = 1e9 * (b2_t - 1.328125e-07)
let t_a_ns = max(a1_ns, a2_ns)
let t_b_ns = max(b1_ns, b2_ns)
let glitch_a_ua = 1e6 * max(a1_glitch, a2_glitch)
let glitch_b_ua = 1e6 * max(b1_glitch, b2_glitch)
meas tran vswh_min min v(VSWH) from=30n to=150n
meas tran vswh_max max v(VSWH) from=30n to=150n
let vswh_pp_mv = 1000 * (vswh_max - vswh_min)
echo "a1_ns = $&a1_ns"
echo "a2_ns = $&a2_ns"
echo "b1_ns = $&b1_ns"
echo "b2_ns = $&b2_ns"
echo "t_a_ns = $&t_a_ns"
echo "t_b_ns = $&t_b_ns"
echo "vswh_pp_mv = $&vswh_pp_mv"
echo "glitch_a_ua = $&glitch_a_ua"
echo "glitch_b_ua = $&glitch_b_ua"
.endc
.end
