PACEL vswh_loop: loop gain of the flipped follower that holds VSWH in pacel_bias, with the 79 pF and the latch row's load
* pacel_bias as in pacel_core: VBN/VBC to the 77-unit pacel_array, its switch gates driven by the 22
* latches of pacel_drivers (clock driver and latches on VSWH through the strap of pacel_core, 12.5 Ohm
* and 3.6 pF of kit MIM beside the latches), clock held low through 50 Ohm, the encoder's bits at the
* mid-scale pattern (A0-A2, B0-B5 on) through 200 Ohm, summing nodes held at 0.65 V by the I-V
* stage's virtual ground, IBOA into a PMOS diode from VDDA, IREF from the SoC's PMOS mirror (bench_iref).
* The latches' mean switching load on VSWH is a DC current at the latch row, stepped over the range
* that the codes give it: 10, 50 and 120 uA.
* The loop closes inside pacel_bias through two nodes: DF (MPF's drain, the gate of the shunt MSH)
* and VSWH (MSH's drain, MPF's source). It is broken at one wire: the one from DF to MSH's gate, the
* only way from MPF's drain back onto VSWH but MPF's own reverse transmission, which stays in place.
* The bench runs pacel_bias_brk (make netlist: pacel_bias's netlist with MSH's gate on a port DFG of
* its own beside DF, nothing else changed) and joins DFG to DF through vx, 0 V, so the circuit and
* its operating point are pacel_bias's. Tian's double injection at that wire (Middlebrook's general
* form, both injections at one point, every impedance of the loop in place): a voltage injection vx
* gives Tv = -V(DF)/V(DFG), a current injection ix into DFG gives Ti = I(vx)/(1 - I(vx)) (the wire
* current from DF over the current into MSH's gate), and T = (Tv*Ti - 1)/(Tv + Ti + 2), exact for a
* break at a wire that every path of the loop crosses. (Checked by hand on a known answer: a VCCS
* loop with RC on both sides of the wire, T = g*Za*Zb/(Za+Zb) at DC, 50 and 100 MHz to 6 digits.)
* The node pair's return ratio that this bench read before, -(V(VSWH)/V(DF), current into DF) *
* (V(DF)/V(VSWH), current into VSWH), is kept beside it as np_pm_deg for comparison only.
* Figures: pm_deg, the worst (lowest) phase margin of the three loads at the break, and for each load
* (_l10, _l50, _l120): pm_deg, ugf_mhz, a0_db (loop gain at 1 kHz), np_pm_deg, vswh_v, zout_1m_ohm
* (VSWH's closed-loop output impedance at 1 MHz, at the bias pin), and msh_headroom_mv, the shunt
* MSH's V_SD (VDDA - VSWH) less its V_dsat at the operating point; msh_headroom_mv is the least of the
* three loads (the heaviest load draws the most through MSH). A margin outside 0-180 deg at any load
* is undecided: undecided counts them and pm_deg is then not printed, so the row fails for want of a
* value.

.include $ROOT/spice/pacel_array.spice
.include $ROOT/spice/pacel_drivers.spice
.include $ROOT/benches/lib/bench_iref.spice
.include $ROOT/build/netlist/pacel_bias_brk.spice

vdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 0.5
* the encoder's supply VDDD (the macro's level shifters' input side), through 0.5 ohm with 1 nF
vdig vdig_src 0 {vddd}
rvdig vdig_src VDDD 0.5
cvdig VDDD 0 1n
xiref VDDA IREF bench_iref
vpd pd_src 0 0
rpd pd_src PD 200
vclk clk_src 0 0
rclk clk_src CLK 50
xbias VDDA 0 PD IREF VBN VBC VSWH VOCM SUMP SUMN IBOA DF DFG pacel_bias_brk
* the loop's break: the wire from DF to MSH's gate, 0 V at DC
vx DFG DF dc 0 ac 0
ix 0 DFG dc 0 ac 0
xoad IBOA IBOA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
* VSWH to the latch row as in pacel_core
CWVSWH VSWH 0 20f
RWVSWH VSWH VSWHL 12.5
CWVSWHL VSWHL 0 60f
XCVSWH0 VSWHL 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCVSWH1 VSWHL 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCVSWH2 VSWHL 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCVSWH3 VSWHL 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
* the encoder's bits, mid-scale pattern
vhi hi_s 0 {vdd}
rhi hi_s EHI 200
vlo lo_s 0 0
rlo lo_s ELO 200
xdrv VDDA VDDD 0 VSWHL CLK PD
+ EHI EHI EHI ELO ELO ELO ELO ELO ELO ELO ELO
+ EHI EHI EHI EHI EHI EHI ELO ELO ELO ELO ELO
+ SWPA0 SWPA1 SWPA2 SWPA3 SWPA4 SWPA5 SWPA6 SWPA7 SWPA8 SWPA9 SWPA10
+ SWNA0 SWNA1 SWNA2 SWNA3 SWNA4 SWNA5 SWNA6 SWNA7 SWNA8 SWNA9 SWNA10
+ SWPB0 SWPB1 SWPB2 SWPB3 SWPB4 SWPB5 SWPB6 SWPB7 SWPB8 SWPB9 SWPB10
+ SWNB0 SWNB1 SWNB2 SWNB3 SWNB4 SWNB5 SWNB6 SWNB7 SWNB8 SWNB9 SWNB10
+ pacel_drivers
xarr 0 VBN VBC
+ SWPA0 SWPA1 SWPA2 SWPA3 SWPA4 SWPA5 SWPA6 SWPA7 SWPA8 SWPA9 SWPA10
+ SWNA0 SWNA1 SWNA2 SWNA3 SWNA4 SWNA5 SWNA6 SWNA7 SWNA8 SWNA9 SWNA10
+ SWPB0 SWPB1 SWPB2 SWPB3 SWPB4 SWPB5 SWPB6 SWPB7 SWPB8 SWPB9 SWPB10
+ SWNB0 SWNB1 SWNB2 SWNB3 SWNB4 SWNB5 SWNB6 SWNB7 SWNB8 SWNB9 SWNB10
+ SUMP SUMN pacel_array
vsump SUMP 0 0.65
vsumn SUMN 0 0.65
* the latches' mean switching load, at the latch row
isw VSWHL 0 dc 10u
* current injections for the node pair's return ratio (comparison only)
iia 0 DF dc 0 ac 0
iib 0 VSWH dc 0 ac 0
.save v(VSWH) v(DF) v(DFG) v(VDDA) i(vx)

.control
set num_threads=1
* Default sparse solver, not KLU: with the loop's break (pacel_bias_brk, DF and DFG at the top) KLU's
* operating point at tt_27C_1v80 needed true gmin stepping after dynamic gmin stepping failed, with the
* former bias sizes as with the present ones; the default solver reaches the same operating point by
* dynamic gmin stepping at every corner (PACEL notes, VSWH loop at a true break)
let pm_deg = 1000
let hr_mv = 1000
let und = 0
foreach l 10 50 120
  alter isw dc = {$l}e-6
  op
  let vs = v(VSWH)
  echo "vswh_v_l$l = $&vs"
  let hr = 1e3*(v(VDDA) - v(VSWH) - @m.xbias.xmsh.msky130_fd_pr__pfet_01v8_hvt[vdsat])
  echo "msh_headroom_mv_l$l = $&hr"
  if hr < hr_mv
    let hr_mv = hr
  end
  alter vx acmag = 1
  ac dec 20 1k 2g
  set pv = $curplot
  alter vx acmag = 0
  alter ix acmag = 1
  ac dec 20 1k 2g
  set pj = $curplot
  alter ix acmag = 0
  alter iia acmag = 1
  alter iib acmag = 0
  ac dec 20 1k 2g
  set pa = $curplot
  alter iia acmag = 0
  alter iib acmag = 1
  ac dec 20 1k 2g
  set pb = $curplot
  alter iib acmag = 0
  let tnp = -({$pa}.v(VSWH)/{$pa}.v(DF))*({$pb}.v(DF)/{$pb}.v(VSWH))
  let tnp_db = db(tnp)
  let tnp_ph = 180/pi*cph(tnp)
  meas ac np_ugf_hz_l$l when tnp_db=0
  meas ac np_ph_l$l find tnp_ph when tnp_db=0
  let np_pm = 180+np_ph_l$l
  echo "np_pm_deg_l$l = $&np_pm"
  meas ac zout_1m_ohm_l$l find vm(VSWH) at=1e6
  let tv = -{$pv}.v(DF)/{$pv}.v(DFG)
  let ti = {$pj}.i(vx)/(1 - {$pj}.i(vx))
  let t = (tv*ti - 1)/(tv + ti + 2)
  let t_db = db(t)
  let t_ph = 180/pi*cph(t)
  meas ac ugf_hz_l$l when t_db=0
  meas ac ph_l$l find t_ph when t_db=0
  meas ac a0_db_l$l find t_db at=1e3
  let pm = 180+ph_l$l
  if pm > 180
    let und = und+1
  end
  if pm < 0
    let und = und+1
  end
  let ugf_mhz = ugf_hz_l$l/1e6
  echo "pm_deg_l$l = $&pm"
  echo "ugf_mhz_l$l = $&ugf_mhz"
  if pm < pm_deg
    let pm_deg = pm
  end
  wrdata vswh_loop_l{$l}.txt t_db t_ph
end
echo "msh_headroom_mv = $&hr_mv"
echo "undecided = $&und"
if und = 0
  echo "pm_deg = $&pm_deg"
end
.endc
.end
