PACEL latch_pd: VDDA current of pacel_drivers in power-down with the clock running, data frozen at the mid-scale pattern, into pacel_array
* pacel_drivers into pacel_array as in pacel_core (array biased from fixed VBN/VBC, outputs at
* 0.65 V); VSWH from {vswh} through 50 ohm with 100 pF; PD high through 50 ohm from the start;
* CLK (0/VDDD, 64 MHz, 100 ps edges) through 50 ohm keeps running; the data stand at the encoder's
* power-down pattern (A0-A2, B0-B5 on), through 200 ohm.
* Figures, over clocks 2-9 (8 x 15.625 ns):
*   i_vdda_pd_ua   mean VDDA current of pacel_drivers (budget 0.6 uA with the latches at ff 85 C 1.98 V)
*   i_vswh_pd_ua   mean current drawn from VSWH (here held at {vswh}; pacel_bias sets it in power-down)
*   ckl_pp_mv      peak-to-peak of CKL, the latches' clock, which must stay low
*   sw_pp_mv       largest peak-to-peak of a switch gate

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
vpd pd_src 0 {vddd}
rpd pd_src PD 50

* ---- data: the power-down (mid-scale) pattern, static ----
vd1 d1_src 0 {vddd}
vd0 d0_src 0 0
rea0 d1_src EA0 200
rea1 d1_src EA1 200
rea2 d1_src EA2 200
rea3 d0_src EA3 200
rea4 d0_src EA4 200
rea5 d0_src EA5 200
rea6 d0_src EA6 200
rea7 d0_src EA7 200
rea8 d0_src EA8 200
rea9 d0_src EA9 200
rea10 d0_src EA10 200
reb0 d1_src EB0 200
reb1 d1_src EB1 200
reb2 d1_src EB2 200
reb3 d1_src EB3 200
reb4 d1_src EB4 200
reb5 d1_src EB5 200
reb6 d0_src EB6 200
reb7 d0_src EB7 200
reb8 d0_src EB8 200
reb9 d0_src EB9 200
reb10 d0_src EB10 200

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
vbn VBN 0 0.73
vbc VBC 0 1.0
vip IP 0 0.65
vin IN 0 0.65

.save i(vdda) i(vsw) v(xdrv.ckl)
+ v(SWPA0) v(SWPA1) v(SWPA2) v(SWPA3) v(SWPA4) v(SWPA5) v(SWPA6) v(SWPA7) v(SWPA8) v(SWPA9) v(SWPA10)
+ v(SWNA0) v(SWNA1) v(SWNA2) v(SWNA3) v(SWNA4) v(SWNA5) v(SWNA6) v(SWNA7) v(SWNA8) v(SWNA9) v(SWNA10)
+ v(SWPB0) v(SWPB1) v(SWPB2) v(SWPB3) v(SWPB4) v(SWPB5) v(SWPB6) v(SWPB7) v(SWPB8) v(SWPB9) v(SWPB10)
+ v(SWNB0) v(SWNB1) v(SWNB2) v(SWNB3) v(SWNB4) v(SWNB5) v(SWNB6) v(SWNB7) v(SWNB8) v(SWNB9) v(SWNB10)
.control
set num_threads=1
tran 10p 156.25n 0 20p
meas tran tmp_idd avg i(vdda) from=31.25n to=156.25n
meas tran tmp_isw avg i(vsw) from=31.25n to=156.25n
meas tran tmp_ck pp v(xdrv.ckl) from=31.25n to=156.25n
let gmax = 0
foreach el a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10
  meas tran tmp_gp pp v(swp$el) from=31.25n to=156.25n
  meas tran tmp_gn pp v(swn$el) from=31.25n to=156.25n
  let gmax = (gmax + tmp_gp + abs(gmax - tmp_gp))/2
  let gmax = (gmax + tmp_gn + abs(gmax - tmp_gn))/2
end
let i_vdda_pd_ua = -tmp_idd*1e6
let i_vswh_pd_ua = -tmp_isw*1e6
let ckl_pp_mv = tmp_ck*1e3
let sw_pp_mv = gmax*1e3
echo "i_vdda_pd_ua = $&i_vdda_pd_ua"
echo "i_vswh_pd_ua = $&i_vswh_pd_ua"
echo "ckl_pp_mv = $&ckl_pp_mv"
echo "sw_pp_mv = $&sw_pp_mv"
.endc
.end
