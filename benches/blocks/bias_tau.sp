PACEL bias_tau: small-signal time constant of VBN, pacel_bias with the 77-unit array, operating point as in bias_dc
* The same load as bias_dc (array at the mid-scale pattern, summing nodes at vsum, 20 uA on VSWH). An AC
* current into VBN sees the VBN diode (8 stacks, 40 uA) in parallel with the gates of every source on the
* line. Figures: tau_vbn_us = 1 / (2 pi f_3dB) of that impedance (PACEL design review DR-5: at most
* 0.15 us), i_vbn_diode_ua (the diode branch, 8 x one stack's drain current), gm_vbn_diode_us.

.param vsum=0.65 iswl=20u
.include $ROOT/spice/pacel_array.spice
.include $ROOT/benches/lib/bench_iref.spice

vdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 0.5
xiref VDDA IREFS bench_iref
vmiref IREFS IREF 0
vpd pd_src 0 0
rpd pd_src PD 200
xbias VDDA 0 PD IREF VBN VBC VSWH VOCM BLPA BLNA IBOAA pacel_bias
vmbp BLPA SUMP 0
vmbn BLNA SUMN 0
vmib IBOAA IBOA 0
xoad IBOA IBOA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xarr 0 VBN VBC
+ VSWH VSWH VSWH 0 0 0 0 0 0 0 0
+ 0 0 0 VSWH VSWH VSWH VSWH VSWH VSWH VSWH VSWH
+ VSWH VSWH VSWH VSWH VSWH VSWH 0 0 0 0 0
+ 0 0 0 0 0 0 VSWH VSWH VSWH VSWH VSWH
+ IPA INA pacel_array
* the latches' mean switching load on VSWH at mid-scale (the bias_ripple bench measures it)
isw VSWH 0 {iswl}
vmp SUMP IPA 0
vmn SUMN INA 0
vsump SUMP 0 {vsum}
vsumn SUMN 0 {vsum}
iac 0 VBN dc 0 ac 1
.control
set num_threads=1
op
let i_vbn_diode_ua = 8e6 * @m.xbias.xmbs0.msky130_fd_pr__nfet_01v8[id]
let gm_vbn_diode_us = 8e6 * @m.xbias.xmbs0.msky130_fd_pr__nfet_01v8[gm]
echo "i_vbn_diode_ua = $&i_vbn_diode_ua"
echo "gm_vbn_diode_us = $&gm_vbn_diode_us"
ac dec 50 1k 100meg
let zmag = mag(v(VBN))
let zdc = zmag[0]
meas ac f3db when zmag=zdc/sqrt(2)
let tau_vbn_us = 1e6 / (2 * pi * f3db)
echo "tau_vbn_us = $&tau_vbn_us"
.endc
.end
