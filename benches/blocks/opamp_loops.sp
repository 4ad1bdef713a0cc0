PACEL opamp_loops: loop gain of pacel_opamp in its I-V stage (differential and common-mode), codes 0, 32, 63, array and bias stood in by bench sources, at the corner
* Three copies of the current-to-voltage stage, one a code, each on its own supply source: pacel_opamp
* (INP = SUMN, INN = SUMP), pacel_fbnet, and per output 5 pF to VSSA plus 20 kOhm between the
* outputs (the next stage). Stand-ins for the blocks around it (development only; benches/loops.sp
* uses the real bias and array): the array's DC at the code, 5 uA (D+7) from SUMP and 5 uA (70-D)
* from SUMN, as ideal sinks with 1 pF each; the bleed, 192.5 uA into each summing node; 10 uA sunk
* from IBOA; VOCM 0.65 V through 1 kOhm.
* Differential loop: Tian's double injection at the op-amp's output pins (series source and shunt
* current, differential), loading and DC point kept.
* Common-mode loop: it has two paths from the outputs, the CMFB (sense -> VCMS -> pair -> CMN -> loads)
* and the feedback network (R_f, C_f -> summing nodes -> input pair's common mode -> TAIL). R1 is the
* CMFB path's return ratio, broken at the gate of the pair's sense device: the forward ratio
* V(CMN)/V(VCMS) with a current injected into VCMS, times the return ratio V(VCMS)/V(CMN) with a
* current injected into CMN (both transfers pass gates only, so the ratios are those of the broken
* loop). R2 is the network path's return ratio: Tian's injection at the op-amp's input pins,
* common mode. The loop broken where both paths start, at the output, is T = Q/(1 - Q) with
* Q = R1/(1+R1) + R2/(1+R2). (Checked once against a direct break at the stage-2 drains in a
* modified copy of the netlist: within 0.2 deg and 0.1 dB; PACEL notes, op-amp common-mode loop.)
* Figures: pm_dm_deg, pm_cm_deg (worst of the three codes), and for each code _c0, _c32, _c63:
* pm_dm_deg, ugf_dm_mhz, a0_dm_db (loop gain at 10 Hz), pm_cm_deg, ugf_cm_mhz; the measures print
* ugf_dm_hz, ph_dm, ugf_cm_hz, ph_cm (Hz, deg) on the way.

.subckt standin_array VDDA SUMP SUMN code=32
iap SUMP 0 {5u*(code+7)}
ian SUMN 0 {5u*(70-code)}
ibp VDDA SUMP 192.5u
ibn VDDA SUMN 192.5u
cap SUMP 0 1p
can SUMN 0 1p
.ends standin_array

* ---- code 0
vdd0 vs0 0 {vdd}
rvdd0 vs0 VDDA0 0.5
vpd0 pds0 0 0
rpd0 pds0 PD0 200
iboa0 IBOA0 0 10u
vocm0 vos0 0 0.65
rocm0 vos0 VOCM0 1k
xarr0 VDDA0 SUMP0 SUMN0 standin_array code=0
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
* ---- code 32
vdd32 vs32 0 {vdd}
rvdd32 vs32 VDDA32 0.5
vpd32 pds32 0 0
rpd32 pds32 PD32 200
iboa32 IBOA32 0 10u
vocm32 vos32 0 0.65
rocm32 vos32 VOCM32 1k
xarr32 VDDA32 SUMP32 SUMN32 standin_array code=32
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
* ---- code 63
vdd63 vs63 0 {vdd}
rvdd63 vs63 VDDA63 0.5
vpd63 pds63 0 0
rpd63 pds63 PD63 200
iboa63 IBOA63 0 10u
vocm63 vos63 0 0.65
rocm63 vos63 VOCM63 1k
xarr63 VDDA63 SUMP63 SUMN63 standin_array code=63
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

.save v(OAP0) v(OAN0) v(OUTP0) v(OUTN0) v(INP0) v(INN0) v(SUMP0) v(SUMN0) v(xoa0.vcms) v(xoa0.cmn)
.save i(vzp0) i(vzn0) i(vip0) i(vin0)
.save v(OAP32) v(OAN32) v(OUTP32) v(OUTN32) v(INP32) v(INN32) v(SUMP32) v(SUMN32) v(xoa32.vcms) v(xoa32.cmn)
.save i(vzp32) i(vzn32) i(vip32) i(vin32)
.save v(OAP63) v(OAN63) v(OUTP63) v(OUTN63) v(INP63) v(INN63) v(SUMP63) v(SUMN63) v(xoa63.vcms) v(xoa63.cmn)
.save i(vzp63) i(vzn63) i(vip63) i(vin63)

.control
set num_threads=1
op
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
  meas ac ugf_cm_hz_c$c when cm_db=0
  meas ac ph_cm_c$c find cm_ph when cm_db=0
  let pm_cm = 180+ph_cm_c$c
  let ugf_cm_mhz = ugf_cm_hz_c$c/1e6
  echo "pm_cm_deg_c$c = $&pm_cm"
  echo "ugf_cm_mhz_c$c = $&ugf_cm_mhz"
  if pm_cm < pm_cm_deg
    let pm_cm_deg = pm_cm
  end
end
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end
