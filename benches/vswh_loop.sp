PACEL vswh_loop: loop gain of the flipped follower that holds VSWH in pacel_bias, with the 79 pF and the latch row's load
* pacel_bias as in pacel_core: VBN/VBC to the 77-unit pacel_array, its switch gates driven by the 22
* latches of pacel_drivers (clock driver and latches on VSWH through the strap of pacel_core, 12.5 Ohm
* and 3.6 pF of kit MIM beside the latches), clock held low through 50 Ohm, the encoder's bits at the
* mid-scale pattern (A0-A2, B0-B5 on) through 200 Ohm, summing nodes held at 0.65 V by the I-V
* stage's virtual ground, IBOA into a PMOS diode from VDDA, IREF from the SoC's PMOS mirror (bench_iref).
* The latches' mean switching load on VSWH is a DC current at the latch row, stepped over the range
* that the codes give it: 10, 50 and 120 uA.
* The loop closes inside pacel_bias through two nodes: DF (MPF's drain, the gate of the shunt MSH)
* and VSWH (MSH's drain, MPF's source). Its return ratio at that node pair is
* T = -(V(VSWH)/V(DF) with a current injected into DF) * (V(DF)/V(VSWH) with a current injected into
* VSWH), exact for the pair whatever passes between the two nodes (the product equals
* y12*y21/(y11*y22) of the pair's admittance matrix). Figures: pm_deg, the worst (lowest) phase margin
* of the three loads, and for each load (_l10, _l50, _l120): pm_deg, ugf_mhz, a0_db (loop gain at
* 1 kHz), vswh_v, and zout_1m_ohm (VSWH's closed-loop output impedance at 1 MHz, at the bias pin).
* A margin outside 0-180 deg at any load is undecided: undecided counts them and pm_deg is then not
* printed, so the row fails for want of a value.

.include $ROOT/spice/pacel_array.spice
.include $ROOT/spice/pacel_drivers.spice
.include $ROOT/benches/lib/bench_iref.spice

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
xbias VDDA 0 PD IREF VBN VBC VSWH VOCM SUMP SUMN IBOA pacel_bias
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
* current injections for the return ratio
iia 0 xbias.df dc 0 ac 0
iib 0 VSWH dc 0 ac 0
.save v(VSWH) v(xbias.df)

.control
set num_threads=1
* KLU: against the default sparse solver the same deck at tt_27C_1v80 printed every figure alike
* (pm_deg 68.7431 at the three loads) in 23 against 39 CPU-s (copies of a signoff sim run folder, 2026-12-24)
option klu
let pm_deg = 1000
let und = 0
foreach l 10 50 120
  alter isw dc = {$l}e-6
  op
  let vs = v(VSWH)
  echo "vswh_v_l$l = $&vs"
  alter iia acmag = 1
  alter iib acmag = 0
  ac dec 20 1k 2g
  set pa = $curplot
  alter iia acmag = 0
  alter iib acmag = 1
  ac dec 20 1k 2g
  set pb = $curplot
  alter iib acmag = 0
  let t = -({$pa}.v(VSWH)/{$pa}.v(xbias.df))*({$pb}.v(xbias.df)/{$pb}.v(VSWH))
  let t_db = db(t)
  let t_ph = 180/pi*cph(t)
  meas ac ugf_hz_l$l when t_db=0
  meas ac ph_l$l find t_ph when t_db=0
  meas ac a0_db_l$l find t_db at=1e3
  meas ac zout_1m_ohm_l$l find vm(VSWH) at=1e6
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
echo "undecided = $&und"
if und = 0
  echo "pm_deg = $&pm_deg"
end
.endc
.end
