PACEL latch_dc: switch-gate levels of the 22 latches at DC with CK static low, both data polarities and in power-down, into pacel_array
* pacel_drivers into pacel_array as in pacel_core (array biased from fixed VBN/VBC, outputs at
* 0.65 V); VSWH from {vswh} through 50 ohm; CLK held at 0 V through 50 ohm, so the latches are
* transparent and their outputs must follow the data at DC (the AC loop bench relies on it).
* Three operating points: even-numbered elements at D = 1 and odd ones at D = 0 (PD low); the
* reverse; the first pattern again with PD high (CKL held low by the clock driver).
* Expected: D = 1 gives SWP = VSWH and SWN = 0 V, D = 0 the reverse.
* Figures: dc_err_mv, the largest deviation of a switch gate from its expected level over the three
* operating points; vswh_v; swpa0_v, swna0_v, swpb1_v, swnb1_v from the first operating point.

.param vswh=1.15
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
vclk clk_src 0 0
rclk clk_src CLK 50
vpd pd_src 0 0
rpd pd_src PD 50

* ---- data: even-numbered elements from vde, odd-numbered from vdo ----
vde de_src 0 {vddd}
vdo do_src 0 0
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
vbn VBN 0 0.73
vbc VBC 0 1.0
vip IP 0 0.65
vin IN 0 0.65

.control
set num_threads=1
* operating point 1: even elements D = 1, odd D = 0
op
let vdda_v = v(VDDA)
set vddv = "$&vdda_v"
let vswh_v = v(VSWH)
let swpa0_v = v(swpa0)
let swna0_v = v(swna0)
let swpb1_v = v(swpb1)
let swnb1_v = v(swnb1)
echo "vswh_v = $&vswh_v"
echo "swpa0_v = $&swpa0_v"
echo "swna0_v = $&swna0_v"
echo "swpb1_v = $&swpb1_v"
echo "swnb1_v = $&swnb1_v"
let em = 0
foreach el a0 a2 a4 a6 a8 a10 b0 b2 b4 b6 b8 b10
  let e = abs(v(swp$el) - v(VSWH))
  let em = (em + e + abs(em - e))/2
  let e = abs(v(swn$el))
  let em = (em + e + abs(em - e))/2
end
foreach el a1 a3 a5 a7 a9 b1 b3 b5 b7 b9
  let e = abs(v(swn$el) - v(VSWH))
  let em = (em + e + abs(em - e))/2
  let e = abs(v(swp$el))
  let em = (em + e + abs(em - e))/2
end
set em1 = "$&em"
* operating point 2: the reverse
alter vde dc = 0
alter vdo dc = $vddv
op
let em = 0
foreach el a1 a3 a5 a7 a9 b1 b3 b5 b7 b9
  let e = abs(v(swp$el) - v(VSWH))
  let em = (em + e + abs(em - e))/2
  let e = abs(v(swn$el))
  let em = (em + e + abs(em - e))/2
end
foreach el a0 a2 a4 a6 a8 a10 b0 b2 b4 b6 b8 b10
  let e = abs(v(swn$el) - v(VSWH))
  let em = (em + e + abs(em - e))/2
  let e = abs(v(swp$el))
  let em = (em + e + abs(em - e))/2
end
set em2 = "$&em"
* operating point 3: pattern 1 in power-down
alter vde dc = $vddv
alter vdo dc = 0
alter vpd dc = $vddv
op
let em = 0
foreach el a0 a2 a4 a6 a8 a10 b0 b2 b4 b6 b8 b10
  let e = abs(v(swp$el) - v(VSWH))
  let em = (em + e + abs(em - e))/2
  let e = abs(v(swn$el))
  let em = (em + e + abs(em - e))/2
end
foreach el a1 a3 a5 a7 a9 b1 b3 b5 b7 b9
  let e = abs(v(swn$el) - v(VSWH))
  let em = (em + e + abs(em - e))/2
  let e = abs(v(swp$el))
  let em = (em + e + abs(em - e))/2
end
set em3 = "$&em"
let e12 = ($em1 + $em2 + abs($em1 - $em2))/2
let dc_err_mv = (e12 + $em3 + abs(e12 - $em3))/2*1e3
echo "dc_err_mv = $&dc_err_mv"
.endc
.end
