PACEL bias_pd: pacel_bias power-down current and wake-up of the array current after PD release, array attached
* pacel_bias with the 77-unit pacel_array at the mid-scale pattern (switch gates on VSWH/VSSA), summing
* nodes held at 0.65 V by the I-V stage's virtual ground, IBOA into a PMOS diode from VDDA, IREF from
* the SoC's PMOS mirror on VDDA (bench_iref), so the reference counts whenever the IREF path conducts.
* Starts from the power-down operating point (PD = vdd); PD falls at 0.5 us (100 ps edge, 200 Ohm).
* This bench has no clock: the latches and clock driver, which add their own power-down current, are
* not in it. Figures: i_pd_ua, mean VDDA current 0.2-0.5 us (bias, bleed, IREF and IBOA paths);
* t_array_us, from release until the array current stays within 1%
* of its final value; t_vbn_us, until VBN stays within 1 mV (1% of the unit current); t_vswh_us, until
* VSWH stays within 5 mV; t_vocm_us, until VOCM stays within 5 mV (all against the values at 4 us).

.include $ROOT/spice/pacel_array.spice
.include $ROOT/benches/lib/bench_iref.spice

vdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 0.5
xiref VDDA IREF bench_iref
vpd pd_src 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0)
rpd pd_src PD 200
xbias VDDA 0 PD IREF VBN VBC VSWH VOCM SUMP SUMN IBOA pacel_bias
xoad IBOA IBOA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xarr 0 VBN VBC
+ VSWH VSWH VSWH 0 0 0 0 0 0 0 0
+ 0 0 0 VSWH VSWH VSWH VSWH VSWH VSWH VSWH VSWH
+ VSWH VSWH VSWH VSWH VSWH VSWH 0 0 0 0 0
+ 0 0 0 0 0 0 VSWH VSWH VSWH VSWH VSWH
+ IPA INA pacel_array
vmp SUMP IPA 0
vmn SUMN INA 0
vsump SUMP 0 0.65
vsumn SUMN 0 0.65
.save v(VBN) v(VSWH) v(VOCM) i(vdda) i(vmp) i(vmn)
.control
set num_threads=1
tran 1n 4u
let iarr = i(vmp) + i(vmn)
meas tran ipd avg i(vdda) from=0.2u to=0.5u
meas tran iarr_end find iarr at=4u
meas tran vbn_end find v(VBN) at=4u
meas tran vswh_end find v(VSWH) at=4u
meas tran vocm_end find v(VOCM) at=4u
let i_pd_ua = -1e6 * ipd
let earr = abs(iarr - iarr_end) - 0.01 * abs(iarr_end)
let evbn = abs(v(VBN) - vbn_end) - 1m
let evswh = abs(v(VSWH) - vswh_end) - 5m
let evocm = abs(v(VOCM) - vocm_end) - 5m
meas tran tarr when earr=0 fall=last
meas tran tvbn when evbn=0 fall=last
meas tran tvswh when evswh=0 fall=last
meas tran tvocm when evocm=0 fall=last
let t_array_us = 1e6 * (tarr - 0.5u)
let t_vbn_us = 1e6 * (tvbn - 0.5u)
let t_vswh_us = 1e6 * (tvswh - 0.5u)
let t_vocm_us = 1e6 * (tvocm - 0.5u)
echo "i_pd_ua = $&i_pd_ua"
echo "t_array_us = $&t_array_us"
echo "t_vbn_us = $&t_vbn_us"
echo "t_vswh_us = $&t_vswh_us"
echo "t_vocm_us = $&t_vocm_us"
.endc
.end
