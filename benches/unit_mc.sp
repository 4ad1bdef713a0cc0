PACEL unit_mc: one unit's current (A element 0) against the array mean, bias and array at DC, fixed-seed mismatch draw
* pacel_bias and pacel_array at DC. IREF comes from the SoC's PMOS mirror on VDDA, held at 10.0 uA at every
* corner (bench_iref track = 0: the row judges the mirror from IREF = 10 uA; bench_iref: its
* reference diode on a supply of its own, only the output device on VDDA). The summing nodes are held
* at the bias's VOCM, where the I-V stage's common-mode loop puts them at the corner, through 0 V
* ammeters on the array's IP and IN; the bleed sources BLP/BLN feed the same nodes. Switch gates from VSWH and VSSA: A element 0
* steers its unit to IP, every other unit steers to IN. IBOA is loaded by a PMOS diode from VDDA, as
* the op-amp's bias input loads it.
* Figures: unit_err_pct = 100 * (I_IP - I_mean) / I_mean with I_mean = (I_IP + I_IN) / 77;
* i_unit_ua = I_mean (the mean unit current, 5 uA from IREF = 10 uA);
* i_array_ua = I_IP + I_IN (the summing-node current sum); i_bleed_ua = BLP + BLN;
* i_virtual_ground_ua: what the two virtual grounds absorb, bleed minus array.

.include $ROOT/spice/pacel_array.spice
.include $ROOT/benches/lib/bench_iref.spice

vdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 0.5
xiref VDDA IREF bench_iref track=0
vpd pd_src 0 0
rpd pd_src PD 200

xbias VDDA 0 PD IREF VBN VBC VSWH VOCM SUMP SUMN IBOA pacel_bias
* the op-amp's bias input: a diode-connected pfet_01v8_lvt from VDDA
xoad IBOA IBOA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1

xarr 0 VBN VBC
+ VSWH 0 0 0 0 0 0 0 0 0 0
+ 0 VSWH VSWH VSWH VSWH VSWH VSWH VSWH VSWH VSWH VSWH
+ 0 0 0 0 0 0 0 0 0 0 0
+ VSWH VSWH VSWH VSWH VSWH VSWH VSWH VSWH VSWH VSWH VSWH
+ IPA INA pacel_array
vmp SUMP IPA 0
vmn SUMN INA 0
* virtual grounds of the I-V stage: VOCM, through 0 V ammeters
esump SUMG 0 VOCM 0 1
vsump SUMP SUMG 0
vsumn SUMN SUMG 0
* a dummy source for a one-point DC sweep that the .meas lines read
vdum dum 0 0
rdum dum 0 1k

.dc vdum 0 1 0.5
.meas dc i_ip find i(vmp) at=0.5
.meas dc i_in find i(vmn) at=0.5
.meas dc i_vgp find i(vsump) at=0.5
.meas dc i_vgn find i(vsumn) at=0.5
.meas dc i_mean param='(i_ip + i_in) / 77'
.meas dc unit_err_pct param='100 * (i_ip - i_mean) / i_mean'
.meas dc i_unit_ua param='1e6 * i_mean'
.meas dc i_array_ua param='1e6 * (i_ip + i_in)'
.meas dc i_bleed_ua param='1e6 * (i_ip + i_in + i_vgp + i_vgn)'
.meas dc i_virtual_ground_ua param='1e6 * (i_vgp + i_vgn)'
.save i(vmp) i(vmn) i(vsump) i(vsumn)
.control
set num_threads=1
* KLU: against the default sparse solver, mismatch sample 5 at tt_27C_1v80 printed every figure alike
* (i_unit_ua 5.13142) in 5.2 against 10.2 CPU-s (copies of a signoff sim run folder, 2026-12-24)
option klu
.endc
.end
