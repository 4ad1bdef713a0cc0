PACEL opamp_dc: pacel_opamp operating point in the I-V stage at codes 0, 32, 63 (output swing, driver currents, supply currents, headroom), array and bias stood in by bench sources, at the corner
* The I-V stage at DC: pacel_opamp (INP = SUMN, INN = SUMP), pacel_fbnet, 5 pF per output and 20 kOhm
* between the outputs. Stand-ins: the array's DC at the code (5 uA (D+7) from SUMP, 5 uA (70-D) from
* SUMN) as ideal sinks with 1 pF, the bleed as 192.5 uA sources from a supply of their own (so VDDA
* feeds the op-amp alone), 10 uA sunk from IBOA, VOCM 0.65 V through 1 kOhm.
* Per code (_c0, _c32, _c63): vop_v, von_v (outputs), vod_err_mv (OUTP - OUTN less the ideal
* 1562.5 Ohm * 5 uA * (2D - 63)), voc_err_mv (output common mode less VOCM), vsum_v (SUMP),
* i_drvp_ua, i_drvn_ua (stage-2 NMOS drivers), vsd_in_mv (input pair's V_SD - V_dsat, lower side),
* vds_cas_mv (PMOS cascode's V_SD - V_dsat, lower side).
* Then: drv_min_pct (lowest driver current at codes 0 and 63 in % of the code-32 mean), and at
* code 32: i_opamp_ua (VDDA into the op-amp, the IBOA diode's 10 uA included), i_stage2_ua,
* i_stage1_ua (tail, cascode bias branch and the tail gate's reference), i_cmfb_ua (CMFB tails and the anti-latch threshold),
* v_iboa_v (the IBOA pin), v_tail_v.
.param code=32
vdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 0.5
vbl bl_src 0 {vdd}
rbl bl_src VBL 0.5
vpd pd_src 0 0
rpd pd_src PD 200
iboa IBOA 0 10u
vocm vocm_src 0 0.65
rocm vocm_src VOCM 1k
iap SUMP 0 {5u*(code+7)}
ian SUMN 0 {5u*(70-code)}
ibp VBL SUMP 192.5u
ibn VBL SUMN 192.5u
cap SUMP 0 1p
can SUMN 0 1p
xoa VDDA 0 PD SUMN SUMP OUTP OUTN VOCM IBOA pacel_opamp
xfb 0 SUMP OUTP SUMN OUTN pacel_fbnet
clp OUTP 0 5p
cln OUTN 0 5p
rl OUTP OUTN 20k
.control
set num_threads=1
let drv_min = 1e3
foreach c 0 63 32
  alterparam code = $c
  reset
  op
  let vop = v(OUTP)
  let von = v(OUTN)
  let vod_err_mv = 1e3*((v(OUTP)-v(OUTN)) - 1562.5*5e-6*(2*{$c}-63))
  let voc_err_mv = 1e3*((v(OUTP)+v(OUTN))/2 - v(VOCM))
  let vsum = v(SUMP)
  let idp = 1e6*@m.xoa.xm2p.msky130_fd_pr__nfet_01v8[id]
  let idn = 1e6*@m.xoa.xm2n.msky130_fd_pr__nfet_01v8[id]
  let vip = 1e3*(@m.xoa.xm1p.msky130_fd_pr__pfet_01v8_lvt[vds]-@m.xoa.xm1p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let vin = 1e3*(@m.xoa.xm1n.msky130_fd_pr__pfet_01v8_lvt[vds]-@m.xoa.xm1n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let vkp = 1e3*(@m.xoa.xmkp.msky130_fd_pr__pfet_01v8[vds]-@m.xoa.xmkp.msky130_fd_pr__pfet_01v8[vdsat])
  let vkn = 1e3*(@m.xoa.xmkn.msky130_fd_pr__pfet_01v8[vds]-@m.xoa.xmkn.msky130_fd_pr__pfet_01v8[vdsat])
  * the kit's PMOS report vds, vdsat and id as magnitudes
  let vsd_in = vip
  if vin < vsd_in
    let vsd_in = vin
  end
  let vds_cas = vkp
  if vkn < vds_cas
    let vds_cas = vkn
  end
  echo "vop_v_c$c = $&vop"
  echo "von_v_c$c = $&von"
  echo "vod_err_mv_c$c = $&vod_err_mv"
  echo "voc_err_mv_c$c = $&voc_err_mv"
  echo "vsum_v_c$c = $&vsum"
  echo "i_drvp_ua_c$c = $&idp"
  echo "i_drvn_ua_c$c = $&idn"
  echo "vsd_in_mv_c$c = $&vsd_in"
  echo "vds_cas_mv_c$c = $&vds_cas"
  if $c < 32
    let drv_min = idn
  end
  if $c > 32
    if idp < drv_min
      let drv_min = idp
    end
  end
end
* the last run is code 32
let drv_q = (idp + idn)/2
let drv_min_pct = 100*drv_min/drv_q
let i_opamp_ua = -1e6*i(vdda)
let i_stage2_ua = 1e6*(@m.xoa.xms2p.msky130_fd_pr__pfet_01v8[id]+@m.xoa.xms2n.msky130_fd_pr__pfet_01v8[id])
let i_stage1_ua = 1e6*(@m.xoa.xmt.msky130_fd_pr__pfet_01v8[id]+@m.xoa.xmbc.msky130_fd_pr__pfet_01v8_lvt[id]+@m.xoa.xmbt.msky130_fd_pr__pfet_01v8_lvt[id]+@m.xoa.xmtb.msky130_fd_pr__pfet_01v8[id])
let i_cmfb_ua = 1e6*(@m.xoa.xmcts.msky130_fd_pr__pfet_01v8[id]+@m.xoa.xmctr.msky130_fd_pr__pfet_01v8[id]+@m.xoa.xmth.msky130_fd_pr__pfet_01v8_lvt[id])
let v_iboa_v = v(IBOA)
let v_tail_v = v(xoa.tail)
echo "drv_min_pct = $&drv_min_pct"
echo "i_opamp_ua = $&i_opamp_ua"
echo "i_stage2_ua = $&i_stage2_ua"
echo "i_stage1_ua = $&i_stage1_ua"
echo "i_cmfb_ua = $&i_cmfb_ua"
echo "v_iboa_v = $&v_iboa_v"
echo "v_tail_v = $&v_tail_v"
.endc
.end
