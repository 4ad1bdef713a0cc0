PACEL model comparison: whole circuit (transistors) plays a 128-clock ramp from the encoder in d_cosim
* The macro in its SoC setting as in the sine bench (benches/lib/bench_macro.spice), the bench-side
* digital in its ramp mode (benches/cosim/pacel_cosim.v, mode 3): D = 32 for 40 clocks after reset,
* then 0..63 and 63..0.
* ramp.txt: clock (0..1), OUTP - OUTN and the ideal path's word D', for reading at each rising edge.
.include @HEADER@
.include @NETLIST@
.param mode_hi=1 mode_lo=1 pd_start=0 t_release=1n t_vdda=0 t_iref=0
.model pacel_cosim d_cosim simulation="@ROOT@/build/cosim/pacel_cosim.so"
.include @DIR@/bench_macro.spice

bdp dpval 0 v=(32*v(a_dp5)+16*v(a_dp4)+8*v(a_dp3)+4*v(a_dp2)+2*v(a_dp1)+v(a_dp0))/vddd
eclkn clkn 0 clk_src 0 {1/vddd}
eout vout 0 OUTP OUTN 1
.save v(clkn) v(vout) v(dpval)
.control
set num_threads=1
option klu
* Time step at most 250 ps. At tt_27C_1v80 (signoff's header and start-up file, 2026-12-22) the
* output at every compared edge lies within 0.04 mV of a run at most 50 ps; the model's largest error
* against them reads 0.2768 and 0.2777% FS (0.2767 at 100 ps, the step before).
tran 50p 2.78u 0 250p
wrdata ramp.txt v(clkn) v(vout) v(dpval)
.endc
.end
