PACEL bias_dc: pacel_bias operating point, array at the mid-scale pattern, summing nodes at vsum (0.65 V), 20 uA load on VSWH
* pacel_bias loaded as in pacel_core: VBN/VBC by the 77-unit pacel_array (mid-scale pattern: A0-A2 and
* B0-B5 steer to IP, the rest to IN), the switch gates at VSWH/VSSA, BLP/BLN into the summing nodes,
* which the I-V stage's virtual ground holds at vsum (0.65 V; 0.60 V for the headroom case), IBOA
* into a PMOS diode from VDDA as the op-amp's bias input. IREF from the SoC's PMOS mirror on VDDA.
* Figures (operating point): the bias outputs, unit A0's stack (on, to IP), the replica inside the
* bias, the output currents, and the VDDA current of the bias (i_bias_ua: VDDA less bleed, with the
* IREF mirror's 10 uA, IBOA's 10 uA and the 20 uA VSWH load in it).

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
.save v(SUMP) v(VBN) v(VBC) v(VSWH) v(VOCM) v(xarr.xa0_x) v(xarr.xa0_y) v(xbias.xr) v(xbias.yb) v(xbias.a)
.save i(vmiref) i(vmbp) i(vmbn) i(vmib) i(vdda) i(vmp) i(vmn)
.control
set num_threads=1
op
let vbn_v = v(VBN)
let vbc_v = v(VBC)
let vswh_v = v(VSWH)
let vocm_v = v(VOCM)
let node_x_v = v(xarr.xa0_x)
let vds_src_v = v(xarr.xa0_y)
let vds_cas_v = v(xarr.xa0_x) - v(xarr.xa0_y)
let vds_sw_v = v(SUMP) - v(xarr.xa0_x)
let replica_x_v = v(xbias.xr)
let replica_y_v = v(xbias.yb)
let i_iref_ua = 1e6 * i(vmiref)
let i_blp_ua = 1e6 * i(vmbp)
let i_bln_ua = 1e6 * i(vmbn)
let i_iboa_ua = -1e6 * i(vmib)
let i_array_ua = 1e6 * (i(vmp) + i(vmn))
let i_vdda_ua = -1e6 * i(vdda)
let i_bias_ua = i_vdda_ua - i_blp_ua - i_bln_ua
echo "vbn_v = $&vbn_v"
echo "vbc_v = $&vbc_v"
echo "vswh_v = $&vswh_v"
echo "vocm_v = $&vocm_v"
echo "node_x_v = $&node_x_v"
echo "vds_src_v = $&vds_src_v"
echo "vds_cas_v = $&vds_cas_v"
echo "vds_sw_v = $&vds_sw_v"
echo "replica_x_v = $&replica_x_v"
echo "replica_y_v = $&replica_y_v"
echo "i_iref_ua = $&i_iref_ua"
echo "i_blp_ua = $&i_blp_ua"
echo "i_bln_ua = $&i_bln_ua"
echo "i_iboa_ua = $&i_iboa_ua"
echo "i_array_ua = $&i_array_ua"
echo "i_vdda_ua = $&i_vdda_ua"
echo "i_bias_ua = $&i_bias_ua"
.endc
.end
