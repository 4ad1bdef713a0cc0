PACEL core_dc: whole-core operating point and 300 ns at the mid-scale pattern with the clock running
* pacel_bias, pacel_drivers, pacel_array and the I-V stage exactly as in the settle bench, the encoder's
* data held at the mid-scale pattern (A0-A2, B0-B5 on). The operating point must converge at every
* corner (its log must not say "gmin stepping failed" or "source stepping failed"). Figures from the
* operating point: vocm_v, vsum_v (mean of SUMP and SUMN), vsum_vocm_mv (their difference), ocm_vocm_mv
* (output common mode less VOCM), vswh_v, node_x_v (unit A0, on), vsd_follower_v and vdsat_follower_v
* (the shunt MSH of the flipped follower that holds VSWH), i_iref_ua (what the bench's SoC mirror delivers with VDDA
* behind its 0.5 Ohm), tail_vsd_v; from 200-300 ns of the transient: vsum_vocm_tran_mv, vswh_tran_v,
* node_x_min_v and i_vdda_ma.

.param tclk=15.625n
.include $ROOT/spice/pacel_array.spice
.include $ROOT/spice/pacel_drivers.spice
.include $ROOT/benches/lib/bench_iref.spice

vdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 0.5
cvdda VDDA 0 1n
* the encoder's supply VDDD (the macro's level shifters' input side), through 0.5 ohm with 1 nF
vdig vdig_src 0 {vddd}
rvdig vdig_src VDDD 0.5
cvdig VDDD 0 1n
xiref VDDA IREF bench_iref
vclk clk_src 0 pulse(0 {vddd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clk_src CLK 50
vpd PD 0 0

* ---- data from the encoder: held at the mid-scale pattern (A0-A2, B0-B5 on) ----
vea0 ea0_s 0 {1*vddd}
rea0 ea0_s EA0 200
vea1 ea1_s 0 {1*vddd}
rea1 ea1_s EA1 200
vea2 ea2_s 0 {1*vddd}
rea2 ea2_s EA2 200
vea3 ea3_s 0 {0*vddd}
rea3 ea3_s EA3 200
vea4 ea4_s 0 {0*vddd}
rea4 ea4_s EA4 200
vea5 ea5_s 0 {0*vddd}
rea5 ea5_s EA5 200
vea6 ea6_s 0 {0*vddd}
rea6 ea6_s EA6 200
vea7 ea7_s 0 {0*vddd}
rea7 ea7_s EA7 200
vea8 ea8_s 0 {0*vddd}
rea8 ea8_s EA8 200
vea9 ea9_s 0 {0*vddd}
rea9 ea9_s EA9 200
vea10 ea10_s 0 {0*vddd}
rea10 ea10_s EA10 200
veb0 eb0_s 0 {1*vddd}
reb0 eb0_s EB0 200
veb1 eb1_s 0 {1*vddd}
reb1 eb1_s EB1 200
veb2 eb2_s 0 {1*vddd}
reb2 eb2_s EB2 200
veb3 eb3_s 0 {1*vddd}
reb3 eb3_s EB3 200
veb4 eb4_s 0 {1*vddd}
reb4 eb4_s EB4 200
veb5 eb5_s 0 {1*vddd}
reb5 eb5_s EB5 200
veb6 eb6_s 0 {0*vddd}
reb6 eb6_s EB6 200
veb7 eb7_s 0 {0*vddd}
reb7 eb7_s EB7 200
veb8 eb8_s 0 {0*vddd}
reb8 eb8_s EB8 200
veb9 eb9_s 0 {0*vddd}
reb9 eb9_s EB9 200
veb10 eb10_s 0 {0*vddd}
reb10 eb10_s EB10 200

* ---- blocks as in pacel_core, with ammeters on the array's outputs ----
xbias VDDA 0 PD IREF VBN VBC VSWH VOCM SUMP SUMN IBOA pacel_bias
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
+ IPA INA pacel_array
vmp SUMP IPA 0
vmn SUMN INA 0
CWSUMP SUMP 0 15f
CWSUMN SUMN 0 15f
xoa VDDA 0 PD SUMN SUMP OUTP OUTN VOCM IBOA pacel_opamp
xfb 0 SUMP OUTP SUMN OUTN pacel_fbnet
cloadp OUTP 0 5p
cloadn OUTN 0 5p
rload OUTP OUTN 20k

eclkn clkn 0 CLK 0 {1/vddd}
.save v(VOCM) v(SUMP) v(SUMN) v(OUTP) v(OUTN) v(VSWH) v(xarr.xa0_x) v(VDDA) v(xoa.tail) i(vmp) i(vmn) i(vdda)
.control
set num_threads=1
option klu
op
let vocm_v = v(VOCM)
let vsum_v = (v(SUMP) + v(SUMN)) / 2
let vsum_vocm_mv = 1e3 * (vsum_v - vocm_v)
let ocm_vocm_mv = 1e3 * ((v(OUTP) + v(OUTN)) / 2 - vocm_v)
let vswh_v = v(VSWH)
let node_x_v = v(xarr.xa0_x)
let vsd_follower_v = v(VDDA) - v(VSWH)
let vdsat_follower_v = @m.xbias.xmsh.msky130_fd_pr__pfet_01v8[vdsat]
let i_iref_ua = 1e6 * abs(@m.xiref.xmo.msky130_fd_pr__pfet_01v8[id])
let tail_vsd_v = v(VDDA) - v(xoa.tail)
echo "vocm_v = $&vocm_v"
echo "vsum_v = $&vsum_v"
echo "vsum_vocm_mv = $&vsum_vocm_mv"
echo "ocm_vocm_mv = $&ocm_vocm_mv"
echo "vswh_v = $&vswh_v"
echo "node_x_v = $&node_x_v"
echo "vsd_follower_v = $&vsd_follower_v"
echo "vdsat_follower_v = $&vdsat_follower_v"
echo "i_iref_ua = $&i_iref_ua"
echo "tail_vsd_v = $&tail_vsd_v"
tran 20p 300n 0 20p
meas tran vocm_avg avg v(VOCM) from=200n to=300n
meas tran sump_avg avg v(SUMP) from=200n to=300n
meas tran sumn_avg avg v(SUMN) from=200n to=300n
meas tran vswh_tran_v avg v(VSWH) from=200n to=300n
meas tran node_x_min_v min v(xarr.xa0_x) from=200n to=300n
meas tran ivdda_avg avg i(vdda) from=200n to=300n
let vsum_vocm_tran_mv = 1e3 * ((sump_avg + sumn_avg) / 2 - vocm_avg)
let i_vdda_ma = -1e3 * ivdda_avg
echo "vsum_vocm_tran_mv = $&vsum_vocm_tran_mv"
echo "i_vdda_ma = $&i_vdda_ma"
.endc
.end
