PACEL fs_mc: full scale at DC, D = 63 against D = 0 in one circuit, with the prescribed reference (VREF over R_ref), fixed-seed mismatch draw
* One copy of the analog path (one mismatch draw serves both codes): bench_iref as the datasheet
* prescribes it (VREF = 0.5 V over 32 segments of R_f's res_high_po), pacel_bias, pacel_array,
* BLP/BLN into the summing nodes, pacel_opamp with pacel_fbnet and the next stage's load (5 pF a side,
* 20 kOhm across). The switch gates follow a selector sel through two behavioural sources from VSWH:
* sel = 0 is D = 0 (v1 = 7, v2 = 0: A0-A6 on), sel = 1 is D = 63 (v1 = 4, v2 = 11: A0-A3 and every B
* element on); "on" is SWP = VSWH, SWN = VSSA. A two-point DC sweep of sel gives both codes.
* Figures: fs_err_pct, 100 x ((OUTP - OUTN at D = 63) - (OUTP - OUTN at D = 0)) / (63/64 V) - 100;
* vout63_v and vout0_v, OUTP - OUTN at each code; i_iref_ua, the reference current at D = 63.

.include $ROOT/spice/pacel_array.spice
.include $ROOT/benches/lib/bench_iref.spice

vdd vs 0 {vdd}
rvdd vs VDDA 0.5
xiref VDDA IREFS bench_iref
vmiref IREFS IREF 0
vpd pds 0 0
rpd pds PD 200
xbias VDDA 0 PD IREF VBN VBC VSWH VOCM SUMP SUMN IBOA pacel_bias
vsel sel 0 0
* G0: high at D = 0 only; G63: high at D = 63 only
bg0 G0 0 v = v(VSWH) * (1 - v(sel))
bg63 G63 0 v = v(VSWH) * v(sel)
xarr 0 VBN VBC
+ VSWH VSWH VSWH VSWH G0 G0 G0 0 0 0 0
+ 0 0 0 0 G63 G63 G63 VSWH VSWH VSWH VSWH
+ G63 G63 G63 G63 G63 G63 G63 G63 G63 G63 G63
+ G0 G0 G0 G0 G0 G0 G0 G0 G0 G0 G0
+ SUMP SUMN pacel_array
xoa VDDA 0 PD SUMN SUMP OUTP OUTN VOCM IBOA pacel_opamp
xfb 0 SUMP OUTP SUMN OUTN pacel_fbnet
clp OUTP 0 5p
cln OUTN 0 5p
rl OUTP OUTN 20k

.dc vsel 0 1 1
.meas dc vout0_v find par('v(OUTP) - v(OUTN)') at=0
.meas dc vout63_v find par('v(OUTP) - v(OUTN)') at=1
.meas dc fs_err_pct param='100 * ((vout63_v - vout0_v) / (63/64) - 1)'
.meas dc i_iref_ua find par('1e6 * i(vmiref)') at=1
.save v(OUTP) v(OUTN) i(vmiref) v(VSWH)
.control
set num_threads=1
.endc
.end
