PACEL model: the op-amp's slew rate and output range, open loop, overdriven both ways, loaded as in the core
* Bias and loads as stage_ac; the inputs are driven about VOCM by +-0.2 V of differential step with
* 0.1 ns edges; R_f || C_f and the next stage load the outputs, its summing-node side held at 0.65 V.
* Figures: the differential output's settled high and low, and its fastest slope.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/bench_iref.spice

vdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 0.5
xiref VDDA IREF bench_iref
vpd pd_src 0 0
rpd pd_src PD 200
xbias VDDA 0 PD IREF VBN VBC VSWH VOCM SUMP SUMN IBOA pacel_bias
vsp SUMP 0 0.65
vsn SUMN 0 0.65
vd vd 0 pwl(0 -0.2 100n -0.2 100.1n 0.2 400n 0.2 400.1n -0.2)
einp INP VOCM vd 0 0.5
einn INN VOCM vd 0 -0.5
xoa VDDA 0 PD INP INN OUTP OUTN VOCM IBOA pacel_opamp
xfb 0 SUMP OUTP SUMN OUTN pacel_fbnet
clp OUTP 0 5p
cln OUTN 0 5p
rl OUTP OUTN 20k
.save v(OUTP) v(OUTN)
.control
set num_threads=1
tran 0.1n 700n
let vo = v(OUTP)-v(OUTN)
wrdata slew.txt vo
.endc
.end
