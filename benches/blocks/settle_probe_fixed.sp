PACEL settle_probe_fixed: settle_probe with bench stand-ins for pacel_bias and the I-V stage
* As benches/blocks/settle_probe.sp, but with bench stand-ins for pacel_bias and the I-V stage: VBN, VBC
* and VSWH from fixed sources at the levels pacel_bias gives at tt (VSWH through 50 ohm with 100 pF),
* the summing nodes held at 0.65 V behind the 0 V ammeters. A figure that differs from
* settle_probe's comes from the bias or the I-V stage, not from the latches or the array. Only three
* elements move: B6 (starts off) flips 1 ns after rising edges 4, 6, 8 and 10, B0 (starts on) after
* 12, 14, 16 and 18, A3 (starts off) after 20, 22, 24 and 26; every other element holds the mid-scale pattern (A0-A2, B0-B5 on).
* Each element thus makes one pair of steps after a long hold (from t = 0) and one pair 31 ns after
* its last step, so a change with the hold shows as a difference between its two pairs.
* Figures (benches/blocks/probe_steps.py): t_eff of each of the 12 steps (effective delay, as
* benches/pacel_meas.py steps), and per pair the delay towards P minus towards N (skew_pair<k>_ps).
* The latch's interlock nodes N1/N2, Q, A, B, the switch gates and the unit's X and Y nodes of B6 and
* A3 are saved for a look at the waveforms (probe.raw).

.param tclk=15.625n
.include $ROOT/spice/pacel_array.spice
.include $ROOT/spice/pacel_drivers.spice

vdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 0.5
cvdda VDDA 0 1n
* the encoder's supply VDDD (the macro's level shifters' input side), through 0.5 ohm with 1 nF
vdig vdig_src 0 {vddd}
rvdig vdig_src VDDD 0.5
cvdig VDDD 0 1n
vclk clk_src 0 pulse(0 {vddd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clk_src CLK 50
vpd PD 0 0

* ---- data: B6, B0 and A3 flip for two clocks, back for two, twice; the rest hold mid-scale ----
vd1 d1_s 0 {vddd}
vd0 d0_s 0 0
rea0 d1_s EA0 200
rea1 d1_s EA1 200
rea2 d1_s EA2 200
vea3 ea3_s 0 pwl(0 {0*vddd} 313.5000n {0*vddd} 313.6500n {1*vddd} 344.7500n {1*vddd} 344.9000n {0*vddd} 376.0000n {0*vddd} 376.1500n {1*vddd} 407.2500n {1*vddd} 407.4000n {0*vddd})
rea3 ea3_s EA3 200
rea4 d0_s EA4 200
rea5 d0_s EA5 200
rea6 d0_s EA6 200
rea7 d0_s EA7 200
rea8 d0_s EA8 200
rea9 d0_s EA9 200
rea10 d0_s EA10 200
veb0 eb0_s 0 pwl(0 {1*vddd} 188.5000n {1*vddd} 188.6500n {0*vddd} 219.7500n {0*vddd} 219.9000n {1*vddd} 251.0000n {1*vddd} 251.1500n {0*vddd} 282.2500n {0*vddd} 282.4000n {1*vddd})
reb0 eb0_s EB0 200
reb1 d1_s EB1 200
reb2 d1_s EB2 200
reb3 d1_s EB3 200
reb4 d1_s EB4 200
reb5 d1_s EB5 200
veb6 eb6_s 0 pwl(0 {0*vddd} 63.5000n {0*vddd} 63.6500n {1*vddd} 94.7500n {1*vddd} 94.9000n {0*vddd} 126.0000n {0*vddd} 126.1500n {1*vddd} 157.2500n {1*vddd} 157.4000n {0*vddd})
reb6 eb6_s EB6 200
reb7 d0_s EB7 200
reb8 d0_s EB8 200
reb9 d0_s EB9 200
reb10 d0_s EB10 200

* ---- drivers and array; bias and virtual grounds are stand-ins ----
vbn VBN 0 0.7275
vbc VBC 0 1.0302
vsw vsw_src 0 1.3288
rsw vsw_src VSWH 50
csw VSWH 0 100p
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
vsump SUMP 0 0.65
vsumn SUMN 0 0.65

eclkn clkn 0 CLK 0 {1/vddd}
.save v(clkn) i(vmp) i(vmn) v(VSWH) v(VBN) v(VBC) v(SUMP) v(SUMN) v(xdrv.ckl)
+ v(xdrv.xlb6.n1) v(xdrv.xlb6.n2) v(xdrv.xlb6.q) v(xdrv.xlb6.qb) v(xdrv.xlb6.a) v(xdrv.xlb6.b) v(SWPB6) v(SWNB6)
+ v(xdrv.xlb6.d) v(xdrv.xlb6.db) v(xdrv.xlb6.dt)
+ v(xarr.xb6_0_x) v(xarr.xb6_0_y)
+ v(xdrv.xla3.n1) v(xdrv.xla3.n2) v(SWPA3) v(SWNA3) v(xarr.xa3_x) v(xarr.xa3_y)
+ v(xdrv.xlb0.n1) v(xdrv.xlb0.n2) v(SWPB0) v(SWNB0) v(xarr.xb0_0_x)
.control
set num_threads=1
option klu
tran 10p 450n 0 20p
let idiff = i(vmp) - i(vmn)
wrdata probe.txt v(clkn) idiff
write probe.raw
.endc
.end
