PACEL latch_tran: clock-edge-to-switch-gate delay, crossing and skew of the 22 latches, every element toggling each clock, 64 MHz, into pacel_array
* pacel_drivers (pacel_clkdrv and 22 pacel_latch) drive the switch gates of pacel_array (77 pacel_unit)
* as in pacel_core. The array is biased from fixed VBN/VBC at its typical operating point and its
* outputs sit at 0.65 V, the summing-node level. VSWH comes from {vswh} through 50 ohm with 100 pF of
* decoupling. CLK (0/VDDD, 64 MHz, 100 ps edges) and PD (low) come through 50 ohm. Data, through
* 200 ohm with 100 ps edges, change 1 ns after each rising edge of CLK, as from the encoder: every
* element toggles at every clock, even-numbered ones starting low, odd-numbered ones high, so that
* each falling edge moves 11 lines up and 11 down (~20 of 22 toggle in the encoder's mid-scale pattern).
* Figures, over the 4th and 5th falling edges of CLK (44 transitions, both directions of every element):
*   tck_sw_ps      mean delay from CK (CKL at the latches) falling through VDDA/2 to the SWP = SWN crossing
*   tck_sw_a_ps, tck_sw_b_ps   the same, mean over segment A and over segment B elements
*   tck_sw_max_ps, tck_sw_min_ps, skew_ps = max - min
*   tclk_sw_ps     mean delay from the CLK pin falling through VDDD/2 (clock driver included)
*   tclk_ckl_fall_ps, tclk_ckl_rise_ps   CLK pin to CKL, both through VDDA/2; the latches close on the
*                  rising edge, which must come well before the data move (~1 ns after CLK rises)
*   vcross_min_v, vcross_max_v   SWP (= SWN) at the crossing; vswh_v: VSWH at the edge
*   vcross_rel_min = vcross_min_v / vswh_v (must exceed 0.5)
*   hold_glitch_mv largest peak-to-peak of a switch gate from CKL rising to the next CKL falling
*                  (the data move 1 ns after CLK rises, while the latches hold)
*   node_x_min_v, node_x_max_v   the switches' common node X of units A0 and B0/0 around both edges
*                  (a dip means both switches were off; VSWH here is a fixed source, not pacel_bias's)
*   i_vdda_ua      mean VDDA current of pacel_drivers over clocks 2-4; i_vswh_ua: mean current out of VSWH

.param tclk=15.625n vswh=1.15
.include $ROOT/spice/pacel_array.spice
.include $ROOT/spice/pacel_drivers.spice

vdda VDDA 0 {vdd}
* the encoder's supply VDDD (the macro's level shifters' input side), through 0.5 ohm with 1 nF
vdig vdig_src 0 {vddd}
rvdig vdig_src VDDD 0.5
cvdig VDDD 0 1n
vsw vsw_src 0 {vswh}
rsw vsw_src VSWH 50
csw VSWH 0 100p
vclk clk_src 0 pulse(0 {vddd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clk_src CLK 50
vpd pd_src 0 0
rpd pd_src PD 50

* ---- data: every element toggles 1 ns after each rising edge of CLK from the second one ----
vde de_src 0 pulse(0 {vddd} {tclk+1n} 100p 100p {tclk-100p} {2*tclk})
vdo do_src 0 pulse({vddd} 0 {tclk+1n} 100p 100p {tclk-100p} {2*tclk})
rea0 de_src EA0 200
rea1 do_src EA1 200
rea2 de_src EA2 200
rea3 do_src EA3 200
rea4 de_src EA4 200
rea5 do_src EA5 200
rea6 de_src EA6 200
rea7 do_src EA7 200
rea8 de_src EA8 200
rea9 do_src EA9 200
rea10 de_src EA10 200
reb0 de_src EB0 200
reb1 do_src EB1 200
reb2 de_src EB2 200
reb3 do_src EB3 200
reb4 de_src EB4 200
reb5 do_src EB5 200
reb6 de_src EB6 200
reb7 do_src EB7 200
reb8 de_src EB8 200
reb9 do_src EB9 200
reb10 de_src EB10 200

* ---- device under test and its load ----
xdrv VDDA VDDD 0 VSWH CLK PD
+ EA0 EA1 EA2 EA3 EA4 EA5 EA6 EA7 EA8 EA9 EA10
+ EB0 EB1 EB2 EB3 EB4 EB5 EB6 EB7 EB8 EB9 EB10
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
+ IP IN pacel_array
* array bias at the unit cell's typical operating point; summing nodes held at 0.65 V
vbn VBN 0 0.73
vbc VBC 0 1.0
vip IP 0 0.65
vin IN 0 0.65

.save v(CLK) v(xdrv.ckl) v(VSWH) v(VDDA) i(vdda) i(vsw) v(xarr.xa0_x) v(xarr.xb0_0_x)
+ v(SWPA0) v(SWPA1) v(SWPA2) v(SWPA3) v(SWPA4) v(SWPA5) v(SWPA6) v(SWPA7) v(SWPA8) v(SWPA9) v(SWPA10)
+ v(SWNA0) v(SWNA1) v(SWNA2) v(SWNA3) v(SWNA4) v(SWNA5) v(SWNA6) v(SWNA7) v(SWNA8) v(SWNA9) v(SWNA10)
+ v(SWPB0) v(SWPB1) v(SWPB2) v(SWPB3) v(SWPB4) v(SWPB5) v(SWPB6) v(SWPB7) v(SWPB8) v(SWPB9) v(SWPB10)
+ v(SWNB0) v(SWNB1) v(SWNB2) v(SWNB3) v(SWNB4) v(SWNB5) v(SWNB6) v(SWNB7) v(SWNB8) v(SWNB9) v(SWNB10)
.control
set num_threads=1
tran 5p 85.9375n 0 10p
let vh = v(VDDA)[0]/2
* CLK falling edges 4 and 5 (3.5 and 4.5 clocks), and the CKL edges at the latches
meas tran tc4 when v(CLK)=$&vh fall=4
meas tran tc5 when v(CLK)=$&vh fall=5
meas tran tf4 when v(xdrv.ckl)=$&vh fall=4
meas tran tf5 when v(xdrv.ckl)=$&vh fall=5
meas tran tr5 when v(xdrv.ckl)=$&vh rise=5
meas tran tcr5 when v(CLK)=$&vh rise=5
meas tran vsw4 find v(VSWH) at=tf4
let td4 = tf4 - 0.1n
let td5 = tf5 - 0.1n
let dmax = 0
let dmin = 1e6
let dsum = 0
let dsa = 0
let dsb = 0
let vxmin = 10
let vxmax = 0
let gmax = 0
let n = 0
foreach el a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10
  meas tran tmp_t4 when v(swp$el)=v(swn$el) cross=1 td=$&td4
  meas tran tmp_v4 find v(swp$el) when v(swp$el)=v(swn$el) cross=1 td=$&td4
  meas tran tmp_t5 when v(swp$el)=v(swn$el) cross=1 td=$&td5
  meas tran tmp_v5 find v(swp$el) when v(swp$el)=v(swn$el) cross=1 td=$&td5
  meas tran tmp_g4 pp v(swp$el) from=$&tr5 to=$&tf5
  meas tran tmp_g5 pp v(swn$el) from=$&tr5 to=$&tf5
  let d4 = (tmp_t4 - tf4)*1e12
  let d5 = (tmp_t5 - tf5)*1e12
  let dmax = (dmax + d4 + abs(dmax - d4))/2
  let dmax = (dmax + d5 + abs(dmax - d5))/2
  let dmin = (dmin + d4 - abs(dmin - d4))/2
  let dmin = (dmin + d5 - abs(dmin - d5))/2
  let vxmin = (vxmin + tmp_v4 - abs(vxmin - tmp_v4))/2
  let vxmin = (vxmin + tmp_v5 - abs(vxmin - tmp_v5))/2
  let vxmax = (vxmax + tmp_v4 + abs(vxmax - tmp_v4))/2
  let vxmax = (vxmax + tmp_v5 + abs(vxmax - tmp_v5))/2
  let gmax = (gmax + tmp_g4 + abs(gmax - tmp_g4))/2
  let gmax = (gmax + tmp_g5 + abs(gmax - tmp_g5))/2
  let dsum = dsum + d4 + d5
  if n < 11
    let dsa = dsa + d4 + d5
  else
    let dsb = dsb + d4 + d5
  end
  let n = n + 1
end
let tck_sw_ps = dsum/(2*n)
let tck_sw_a_ps = dsa/22
let tck_sw_b_ps = dsb/22
let tck_sw_max_ps = dmax
let tck_sw_min_ps = dmin
let skew_ps = dmax - dmin
let tclk_sw_ps = tck_sw_ps + ((tf4 - tc4) + (tf5 - tc5))/2*1e12
let vcross_min_v = vxmin
let vcross_max_v = vxmax
let vswh_v = vsw4
let vcross_rel_min = vxmin/vsw4
let hold_glitch_mv = gmax*1e3
let tclk_ckl_fall_ps = ((tf4 - tc4) + (tf5 - tc5))/2*1e12
let tclk_ckl_rise_ps = (tr5 - tcr5)*1e12
let tx0 = tf4 - 0.1n
let tx1 = tf5 + 2n
meas tran tmp_xa_min min v(xarr.xa0_x) from=$&tx0 to=$&tx1
meas tran tmp_xa_max max v(xarr.xa0_x) from=$&tx0 to=$&tx1
meas tran tmp_xb_min min v(xarr.xb0_0_x) from=$&tx0 to=$&tx1
meas tran tmp_xb_max max v(xarr.xb0_0_x) from=$&tx0 to=$&tx1
let node_x_min_v = (tmp_xa_min + tmp_xb_min - abs(tmp_xa_min - tmp_xb_min))/2
let node_x_max_v = (tmp_xa_max + tmp_xb_max + abs(tmp_xa_max - tmp_xb_max))/2
meas tran tmp_idd avg i(vdda) from=31.25n to=62.5n
meas tran tmp_isw avg i(vsw) from=31.25n to=62.5n
let i_vdda_ua = -tmp_idd*1e6
let i_vswh_ua = -tmp_isw*1e6
echo "tck_sw_ps = $&tck_sw_ps"
echo "tck_sw_a_ps = $&tck_sw_a_ps"
echo "tck_sw_b_ps = $&tck_sw_b_ps"
echo "tck_sw_max_ps = $&tck_sw_max_ps"
echo "tck_sw_min_ps = $&tck_sw_min_ps"
echo "skew_ps = $&skew_ps"
echo "tclk_sw_ps = $&tclk_sw_ps"
echo "tclk_ckl_fall_ps = $&tclk_ckl_fall_ps"
echo "tclk_ckl_rise_ps = $&tclk_ckl_rise_ps"
echo "vcross_min_v = $&vcross_min_v"
echo "vcross_max_v = $&vcross_max_v"
echo "vswh_v = $&vswh_v"
echo "vcross_rel_min = $&vcross_rel_min"
echo "hold_glitch_mv = $&hold_glitch_mv"
echo "node_x_min_v = $&node_x_min_v"
echo "node_x_max_v = $&node_x_max_v"
echo "i_vdda_ua = $&i_vdda_ua"
echo "i_vswh_ua = $&i_vswh_ua"
.endc
.end
