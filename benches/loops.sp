PACEL loops: loop gain of the current-to-voltage stage (differential and common-mode), codes 0, 32, 63, with the real bias, array and load, at the corner
* Three copies of the analog path at DC, one a code, each on its own supply source: pacel_bias (IREF
* from the SoC's PMOS mirror, bench_iref), pacel_array with its switch gates tied to VSWH or VSSA as
* the latches hold them for the code, the bias's bleed sources BLP/BLN into the summing nodes,
* pacel_opamp (INP = SUMN, INN = SUMP; VOCM and IBOA from the bias), pacel_fbnet, and per output
* 5 pF to VSSA plus 20 kOhm between the outputs (the next stage). PD low through 200 Ohm.
* Static patterns (encoder from reset, y = D + 7 = v1 + 6 v2, first elements of each segment on):
* D = 0: v1 = 7, v2 = 0; D = 32: v1 = 3, v2 = 6; D = 63: v1 = 4, v2 = 11. "On" is SWP = VSWH, SWN = VSSA.
* Differential loop: Tian's double injection at the op-amp's output pins (series source and shunt
* current, differential), loading and DC point kept.
* Common-mode loop: two paths leave the outputs, the CMFB (sense -> VCMS -> pair -> CMN -> loads) and
* the feedback network (R_f, C_f -> summing nodes -> the input pair's common mode -> TAIL). R1, the
* CMFB path's return ratio broken at the gate of the pair's sense device, is the forward ratio
* V(CMN)/V(VCMS) with a current injected into VCMS times the ratio V(VCMS)/V(CMN) with a current
* injected into CMN (both transfers pass gates only). R2, the network path's, is Tian's injection at
* the op-amp's input pins, common mode. The loop broken where both paths start, at the output, is
* T = Q/(1 - Q) with Q = R1/(1+R1) + R2/(1+R2) (checked against a direct break at the stage-2 drains
* in a modified copy of the netlist: within 0.2 deg and 0.1 dB; PACEL notes, op-amp common-mode loop).
* Figures: pm_dm_deg and pm_cm_deg, the worst (lowest) of the three codes, and for each code
* (_c0, _c32, _c63): pm_dm_deg, ugf_dm_mhz, a0_dm_db (loop gain at 10 Hz), pm_cm_deg, ugf_cm_mhz,
* and v_sump (summing node, V) and vout (OUTP - OUTN, V) from the operating point; fs_err_pct, full
* scale (vout at D = 63 minus D = 0) against 63/64 V in %; vsum_ocm_mv, the summing nodes' largest
* distance from VOCM; pair_vsd_mv (and _c0, _c32, _c63), the input pair's V_SD less V_dsat at the
* operating point, lower half, lowest of the codes; the measures print ugf_dm_hz, ph_dm,
* ugf_cm_hz, ph_cm (Hz, deg) on the way. A margin outside 0-180 deg at any code is undecided:
* undecided_dm and undecided_cm count them, and the loop's worst figure (pm_dm_deg or pm_cm_deg) is
* then not printed, so its row fails for want of a value. The common-mode figure's phase at DC is not
* used: with ~80 dB of loop gain, T = Q/(1 - Q) takes its sign there from a difference of ~1e-4
* (PACEL notes, loops margin at positive feedback).

.include $ROOT/spice/pacel_array.spice
.include $ROOT/benches/lib/bench_iref.spice
* ---- code 0: 7 A elements and 0 B elements on
vdd0 vs0 0 {vdd}
rvdd0 vs0 VDDA0 0.5
xiref0 VDDA0 IREF0 bench_iref
vpd0 pds0 0 0
rpd0 pds0 PD0 200
xbias0 VDDA0 0 PD0 IREF0 VBN0 VBC0 VSWH0 VOCM0 SUMP0 SUMN0 IBOA0 pacel_bias
xarr0 0 VBN0 VBC0
+ VSWH0 VSWH0 VSWH0 VSWH0 VSWH0 VSWH0 VSWH0 0 0 0 0
+ 0 0 0 0 0 0 0 VSWH0 VSWH0 VSWH0 VSWH0
+ 0 0 0 0 0 0 0 0 0 0 0
+ VSWH0 VSWH0 VSWH0 VSWH0 VSWH0 VSWH0 VSWH0 VSWH0 VSWH0 VSWH0 VSWH0
+ SUMP0 SUMN0 pacel_array
vip0 INP0 SUMN0 dc 0 ac 0
vin0 INN0 SUMP0 dc 0 ac 0
iip0 0 INP0 dc 0 ac 0
iin0 0 INN0 dc 0 ac 0
xoa0 VDDA0 0 PD0 INP0 INN0 OAP0 OAN0 VOCM0 IBOA0 pacel_opamp
vzp0 OUTP0 OAP0 dc 0 ac 0
vzn0 OUTN0 OAN0 dc 0 ac 0
izp0 0 OUTP0 dc 0 ac 0
izn0 0 OUTN0 dc 0 ac 0
igs0 0 xoa0.vcms dc 0 ac 0
igc0 0 xoa0.cmn dc 0 ac 0
xfb0 0 SUMP0 OUTP0 SUMN0 OUTN0 pacel_fbnet
clp0 OUTP0 0 5p
cln0 OUTN0 0 5p
rl0 OUTP0 OUTN0 20k

* ---- code 32: 3 A elements and 6 B elements on
vdd32 vs32 0 {vdd}
rvdd32 vs32 VDDA32 0.5
xiref32 VDDA32 IREF32 bench_iref
vpd32 pds32 0 0
rpd32 pds32 PD32 200
xbias32 VDDA32 0 PD32 IREF32 VBN32 VBC32 VSWH32 VOCM32 SUMP32 SUMN32 IBOA32 pacel_bias
xarr32 0 VBN32 VBC32
+ VSWH32 VSWH32 VSWH32 0 0 0 0 0 0 0 0
+ 0 0 0 VSWH32 VSWH32 VSWH32 VSWH32 VSWH32 VSWH32 VSWH32 VSWH32
+ VSWH32 VSWH32 VSWH32 VSWH32 VSWH32 VSWH32 0 0 0 0 0
+ 0 0 0 0 0 0 VSWH32 VSWH32 VSWH32 VSWH32 VSWH32
+ SUMP32 SUMN32 pacel_array
vip32 INP32 SUMN32 dc 0 ac 0
vin32 INN32 SUMP32 dc 0 ac 0
iip32 0 INP32 dc 0 ac 0
iin32 0 INN32 dc 0 ac 0
xoa32 VDDA32 0 PD32 INP32 INN32 OAP32 OAN32 VOCM32 IBOA32 pacel_opamp
vzp32 OUTP32 OAP32 dc 0 ac 0
vzn32 OUTN32 OAN32 dc 0 ac 0
izp32 0 OUTP32 dc 0 ac 0
izn32 0 OUTN32 dc 0 ac 0
igs32 0 xoa32.vcms dc 0 ac 0
igc32 0 xoa32.cmn dc 0 ac 0
xfb32 0 SUMP32 OUTP32 SUMN32 OUTN32 pacel_fbnet
clp32 OUTP32 0 5p
cln32 OUTN32 0 5p
rl32 OUTP32 OUTN32 20k

* ---- code 63: 4 A elements and 11 B elements on
vdd63 vs63 0 {vdd}
rvdd63 vs63 VDDA63 0.5
xiref63 VDDA63 IREF63 bench_iref
vpd63 pds63 0 0
rpd63 pds63 PD63 200
xbias63 VDDA63 0 PD63 IREF63 VBN63 VBC63 VSWH63 VOCM63 SUMP63 SUMN63 IBOA63 pacel_bias
xarr63 0 VBN63 VBC63
+ VSWH63 VSWH63 VSWH63 VSWH63 0 0 0 0 0 0 0
+ 0 0 0 0 VSWH63 VSWH63 VSWH63 VSWH63 VSWH63 VSWH63 VSWH63
+ VSWH63 VSWH63 VSWH63 VSWH63 VSWH63 VSWH63 VSWH63 VSWH63 VSWH63 VSWH63 VSWH63
+ 0 0 0 0 0 0 0 0 0 0 0
+ SUMP63 SUMN63 pacel_array
vip63 INP63 SUMN63 dc 0 ac 0
vin63 INN63 SUMP63 dc 0 ac 0
iip63 0 INP63 dc 0 ac 0
iin63 0 INN63 dc 0 ac 0
xoa63 VDDA63 0 PD63 INP63 INN63 OAP63 OAN63 VOCM63 IBOA63 pacel_opamp
vzp63 OUTP63 OAP63 dc 0 ac 0
vzn63 OUTN63 OAN63 dc 0 ac 0
izp63 0 OUTP63 dc 0 ac 0
izn63 0 OUTN63 dc 0 ac 0
igs63 0 xoa63.vcms dc 0 ac 0
igc63 0 xoa63.cmn dc 0 ac 0
xfb63 0 SUMP63 OUTP63 SUMN63 OUTN63 pacel_fbnet
clp63 OUTP63 0 5p
cln63 OUTN63 0 5p
rl63 OUTP63 OUTN63 20k

.save v(VOCM0) v(VOCM32) v(VOCM63)
.save v(OAP0) v(OAN0) v(OUTP0) v(OUTN0) v(INP0) v(INN0) v(SUMP0) v(SUMN0) v(xoa0.vcms) v(xoa0.cmn)
.save i(vzp0) i(vzn0) i(vip0) i(vin0)
.save v(OAP32) v(OAN32) v(OUTP32) v(OUTN32) v(INP32) v(INN32) v(SUMP32) v(SUMN32) v(xoa32.vcms) v(xoa32.cmn)
.save i(vzp32) i(vzn32) i(vip32) i(vin32)
.save v(OAP63) v(OAN63) v(OUTP63) v(OUTN63) v(INP63) v(INN63) v(SUMP63) v(SUMN63) v(xoa63.vcms) v(xoa63.cmn)
.save i(vzp63) i(vzn63) i(vip63) i(vin63)

.control
set num_threads=1
* KLU: against the default sparse solver the same deck at tt_27C_1v80 printed every figure alike
* (fs_err_pct -0.084726, pm_dm_deg 79.6355, pm_cm_deg 66.009) in 110 against ~229 CPU-s
* (copies of a signoff sim run folder under its start-up file, 2026-12-24)
option klu
op
foreach c 0 32 63
  let vs = v(SUMP$c)
  echo "v_sump_c$c = $&vs"
  let vo = v(OUTP$c) - v(OUTN$c)
  echo "vout_c$c = $&vo"
end
* full scale: OUTP - OUTN at D = 63 minus D = 0 against 63/64 V (an LSB of 15.625 mV)
let fs_err_pct = 100*((v(OUTP63) - v(OUTN63) - v(OUTP0) + v(OUTN0))/(63/64) - 1)
echo "fs_err_pct = $&fs_err_pct"
* the summing nodes against VOCM, worst of both sides and the three codes
let vso = 0
foreach c 0 32 63
  let dp = abs(v(SUMP$c) - v(VOCM$c))
  let dn = abs(v(SUMN$c) - v(VOCM$c))
  if dp > vso
    let vso = dp
  end
  if dn > vso
    let vso = dn
  end
end
let vsum_ocm_mv = vso*1e3
echo "vsum_ocm_mv = $&vsum_ocm_mv"
* the input pair's headroom at the operating point: V_SD less V_dsat (the kit's PMOS report both as
* magnitudes), the lower half at each code and the lowest of the three codes
let vpm = 1e3
foreach c 0 32 63
  let vp = 1e3*(@m.xoa{$c}.xm1p.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xoa{$c}.xm1p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let vn = 1e3*(@m.xoa{$c}.xm1n.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xoa{$c}.xm1n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let vpc = vp
  if vn < vpc
    let vpc = vn
  end
  echo "pair_vsd_mv_c$c = $&vpc"
  if vpc < vpm
    let vpm = vpc
  end
end
let pair_vsd_mv = vpm
echo "pair_vsd_mv = $&pair_vsd_mv"
* ac1: differential voltage injection at the output pins
foreach c 0 32 63
  alter vzp$c acmag=0.5
  alter vzn$c acmag=-0.5
end
ac dec 20 10 1g
* ac2: differential current injection at the output pins
foreach c 0 32 63
  alter vzp$c acmag=0
  alter vzn$c acmag=0
  alter izp$c acmag=0.5
  alter izn$c acmag=-0.5
end
ac dec 20 10 1g
* ac3: current into CMN
foreach c 0 32 63
  alter izp$c acmag=0
  alter izn$c acmag=0
  alter igc$c acmag=1
end
ac dec 20 10 1g
* ac4: current into VCMS
foreach c 0 32 63
  alter igc$c acmag=0
  alter igs$c acmag=1
end
ac dec 20 10 1g
* ac5: common-mode voltage injection at the input pins
foreach c 0 32 63
  alter igs$c acmag=0
  alter vip$c acmag=1
  alter vin$c acmag=1
end
ac dec 20 10 1g
* ac6: common-mode current injection at the input pins
foreach c 0 32 63
  alter vip$c acmag=0
  alter vin$c acmag=0
  alter iip$c acmag=0.5
  alter iin$c acmag=0.5
end
ac dec 20 10 1g
let pm_dm_deg = 1000
let pm_cm_deg = 1000
let und_dm = 0
let und_cm = 0
* a measure that finds nothing leaves no vector of its per-code name, and the lines after it fail
foreach c 0 32 63
  * differential loop (Tian)
  let tv = -(ac1.v(OAP$c)-ac1.v(OAN$c))/(ac1.v(OUTP$c)-ac1.v(OUTN$c))
  let idr = ac2.i(vzp$c)-ac2.i(vzn$c)
  let ti = idr/(1-idr)
  let tdm = (tv*ti-1)/(tv+ti+2)
  let dm_db = db(tdm)
  let dm_ph = 180/pi*cph(tdm)
  meas ac ugf_dm_hz_c$c when dm_db=0
  meas ac ph_dm_c$c find dm_ph when dm_db=0
  meas ac a0_dm_db_c$c find dm_db at=10
  let pm_dm = 180+ph_dm_c$c
  if pm_dm > 180
    let und_dm = und_dm+1
  end
  if pm_dm < 0
    let und_dm = und_dm+1
  end
  let ugf_dm_mhz = ugf_dm_hz_c$c/1e6
  echo "pm_dm_deg_c$c = $&pm_dm"
  echo "ugf_dm_mhz_c$c = $&ugf_dm_mhz"
  if pm_dm < pm_dm_deg
    let pm_dm_deg = pm_dm
  end
  * common-mode loop from the two paths
  let r1 = -(ac4.v(xoa{$c}.cmn)/ac4.v(xoa{$c}.vcms))*(ac3.v(xoa{$c}.vcms)/ac3.v(xoa{$c}.cmn))
  let tv2 = -(ac5.v(SUMN$c)+ac5.v(SUMP$c))/(ac5.v(INP$c)+ac5.v(INN$c))
  let id2 = ac6.i(vip$c)+ac6.i(vin$c)
  let ti2 = id2/(1-id2)
  let r2 = (tv2*ti2-1)/(tv2+ti2+2)
  let q = r1/(1+r1)+r2/(1+r2)
  let tcm = q/(1-q)
  let cm_db = db(tcm)
  let cm_ph = 180/pi*cph(tcm)
  * both loop gains of this code for the datasheet's plot (benches/plots/plot_datasheet.py loops)
  wrdata loops_c{$c}.txt dm_db dm_ph cm_db cm_ph
  meas ac ugf_cm_hz_c$c when cm_db=0
  meas ac ph_cm_c$c find cm_ph when cm_db=0
  let pm_cm = 180+ph_cm_c$c
  if pm_cm > 180
    let und_cm = und_cm+1
  end
  if pm_cm < 0
    let und_cm = und_cm+1
  end
  let ugf_cm_mhz = ugf_cm_hz_c$c/1e6
  echo "pm_cm_deg_c$c = $&pm_cm"
  echo "ugf_cm_mhz_c$c = $&ugf_cm_mhz"
  if pm_cm < pm_cm_deg
    let pm_cm_deg = pm_cm
  end
end
* a margin outside 0-180 deg is no margin (the loop's phase at its 0 dB crossing lies beyond
* -180 deg or above 0 deg, as when the loop has turned positive at DC): the worst figures are then
* not printed, so the rows get no value and fail
echo "undecided_dm = $&und_dm"
echo "undecided_cm = $&und_cm"
if und_dm = 0
  echo "pm_dm_deg = $&pm_dm_deg"
end
if und_cm = 0
  echo "pm_cm_deg = $&pm_cm_deg"
end
.endc
.end
