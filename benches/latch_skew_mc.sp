PACEL latch_skew_mc: spread of the 22 latches' switching instants at two clock edges, one mismatch draw a run
* pacel_clkdrv and the 22 pacel_latch of pacel_drivers drive the switch gates of pacel_array (77
* pacel_unit, the real gate loads, with the drivers' wire and dummy loads) as in pacel_core. pacel_bias
* gives VSWH, VBN and VBC with their real source impedance, from IREF through the SoC's mirror
* (bench_iref). The I-V stage's virtual grounds are stand-ins: the array's outputs and the bleed
* sources sit on 0.65 V sources. VDDA from {vdd} and VDDD from {vddd}, each through 0.5 ohm with 1 nF;
* CLK (0/{vddd}, 64 MHz, 100 ps edges) and PD (low) through 50 ohm; the data (0/{vddd}) through 200 ohm
* with 100 ps edges, into the level shifters of pacel_drivers, changing
* 1 ns after rising edges 1 and 2 of CLK as from the encoder. Even-numbered elements start at 0 and
* odd ones at 1, so at each of the falling edges 2 and 3 of CLK every element switches, 11 each way,
* and each element switches both ways once.
* Figures:
*   latch_skew_ps  the largest minus the smallest delay from CKL falling through VDDA/2 (at the
*                  latches) to the SWP = SWN crossing, over the 44 transitions: every element, both
*                  directions (PACEL architecture, Analog blocks: skew at most 30 ps)
*   tck_sw_max_ps, tck_sw_min_ps   those two delays
*   vcross_rel_min the lowest crossing over VSWH at the edge (the crossing stays above mid-swing)
* signoff draws the mismatch: a run is one sample.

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
vpd pd_src 0 0
rpd pd_src PD 50

* ---- data: even-numbered elements rise 1 ns after rising edge 1 and fall after edge 2, odd ones the reverse ----
vde de_src 0 pwl(0 0 {tclk+1n} 0 {tclk+1.1n} {vddd} {2*tclk+1n} {vddd} {2*tclk+1.1n} 0)
vdo do_src 0 pwl(0 {vddd} {tclk+1n} {vddd} {tclk+1.1n} 0 {2*tclk+1n} 0 {2*tclk+1.1n} {vddd})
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

* ---- device under test, its load and its bias ----
xbias VDDA 0 PD IREF VBN VBC VSWH VOCM SUMP SUMN IBOA pacel_bias
* the op-amp's bias input: a diode-connected pfet_01v8_lvt from VDDA, as in unit_mc
xoad IBOA IBOA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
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
+ SUMP SUMN pacel_array
* virtual grounds of the I-V stage (bench stand-ins)
vsump SUMP 0 0.65
vsumn SUMN 0 0.65

.save v(xdrv.ckl) v(VSWH) v(VDDA)
+ v(swpa0) v(swpa1) v(swpa2) v(swpa3) v(swpa4) v(swpa5) v(swpa6) v(swpa7) v(swpa8) v(swpa9) v(swpa10) v(swpb0) v(swpb1) v(swpb2) v(swpb3) v(swpb4) v(swpb5) v(swpb6) v(swpb7) v(swpb8) v(swpb9) v(swpb10)
+ v(swna0) v(swna1) v(swna2) v(swna3) v(swna4) v(swna5) v(swna6) v(swna7) v(swna8) v(swna9) v(swna10) v(swnb0) v(swnb1) v(swnb2) v(swnb3) v(swnb4) v(swnb5) v(swnb6) v(swnb7) v(swnb8) v(swnb9) v(swnb10)
.control
set num_threads=1
option klu
* Time step at most 20 ps. Mismatch sample 6 at tt_27C_1v80 (signoff's header and start-up file,
* 2026-12-22) read latch_skew_ps 16.62 at most 2 ps, 16.63 at 10 ps (the step before) and 16.75 at
* 20 ps; the 30 samples and the nominal run took 1,304 CPU-s at 20 ps against 1,921 at 10 ps.
* Run to 41 ns, 1.2 ns past the last crossing: against 45 ns the nominal run and sample 6 at
* tt_27C_1v80 read the same figures to every printed digit (2026-12-23).
tran 5p 41n 0 20p
let vh = v(VDDA)[0]/2
* A failed meas leaves its vector as it was, so each one starts from the sentinel 1 s and is counted
* when it did not move off it; any failure withholds the figures, and a missing figure fails the row.
let nfail = 0
let tf2 = 1
let tf3 = 1
let vsw2 = 1
let vsw3 = 1
* CKL falls 2nd and 3rd times (CLK's falling edges 2 and 3); the data moved before each
meas tran tf2 when v(xdrv.ckl)=$&vh fall=2
meas tran tf3 when v(xdrv.ckl)=$&vh fall=3
meas tran vsw2 find v(VSWH) at=tf2
meas tran vsw3 find v(VSWH) at=tf3
if tf2 = 1
  let nfail = nfail + 1
end
if tf3 = 1
  let nfail = nfail + 1
end
let td2 = tf2 - 0.1n
let td3 = tf3 - 0.1n
let dmax = 0
let dmin = 1e6
let vrmin = 10
foreach el a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10
  let tmp_t2 = 1
  let tmp_v2 = 1
  let tmp_t3 = 1
  let tmp_v3 = 1
  meas tran tmp_t2 when v(swp$el)=v(swn$el) cross=1 td=$&td2
  meas tran tmp_v2 find v(swp$el) when v(swp$el)=v(swn$el) cross=1 td=$&td2
  meas tran tmp_t3 when v(swp$el)=v(swn$el) cross=1 td=$&td3
  meas tran tmp_v3 find v(swp$el) when v(swp$el)=v(swn$el) cross=1 td=$&td3
  if tmp_t2 = 1
    let nfail = nfail + 1
  end
  if tmp_t3 = 1
    let nfail = nfail + 1
  end
  let d2 = (tmp_t2 - tf2)*1e12
  let d3 = (tmp_t3 - tf3)*1e12
  let dmax = (dmax + d2 + abs(dmax - d2))/2
  let dmax = (dmax + d3 + abs(dmax - d3))/2
  let dmin = (dmin + d2 - abs(dmin - d2))/2
  let dmin = (dmin + d3 - abs(dmin - d3))/2
  let r2 = tmp_v2/vsw2
  let r3 = tmp_v3/vsw3
  let vrmin = (vrmin + r2 - abs(vrmin - r2))/2
  let vrmin = (vrmin + r3 - abs(vrmin - r3))/2
end
let latch_skew_ps = dmax - dmin
let tck_sw_max_ps = dmax
let tck_sw_min_ps = dmin
let vcross_rel_min = vrmin
echo "failed_crossings = $&nfail"
if nfail > 0
  echo "no figures: $&nfail edge or crossing measurements failed"
  quit 1
end
echo "latch_skew_ps = $&latch_skew_ps"
echo "tck_sw_max_ps = $&tck_sw_max_ps"
echo "tck_sw_min_ps = $&tck_sw_min_ps"
echo "vcross_rel_min = $&vcross_rel_min"
.endc
.end
