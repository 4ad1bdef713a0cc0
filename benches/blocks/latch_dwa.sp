PACEL latch_dwa: mean VDDA and VSWH current of pacel_drivers with the encoder's mid-scale data pattern, 64 MHz, into pacel_array
* pacel_drivers (pacel_clkdrv and 22 pacel_latch) drive the switch gates of pacel_array (77 pacel_unit),
* biased from fixed VBN/VBC at its typical operating point, outputs at 0.65 V. VSWH from {vswh}
* through 50 ohm with 100 pF; CLK (0/VDDD, 64 MHz, 100 ps edges) and PD (low) through 50 ohm.
* Data: the encoder's output for a constant input D = 32 (first-order modular loop and data-weighted
* averaging, PACEL architecture, The encoder), from its reset pattern (A0-A2, B0-B5 on), changing
* 1 ns after each rising edge of CLK, 100 ps edges, 200 ohm. Over clocks 2-13 (one period of the loop
* state and of segment A's pointer) 21, 21, 21, 21, 21, 16, ... of the 22 elements toggle: 20.2 a clock.
* Figures, averaged over clocks 2-13 (12 x 15.625 ns):
*   i_vdda_ua   mean VDDA current of pacel_drivers (budget with the clock: 120 uA at tt 1.8 V)
*   i_vswh_ua   mean current drawn from VSWH (the switch gates' charge, supplied by pacel_bias)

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

* ---- data: the encoder's mid-scale pattern (toggles at clocks 1-14: 21 21 21 21 21 21 16 21 21 21 21 16 21 21) ----
vea0 ea0_s 0 pwl(0 {1*vddd} 32.250n {1*vddd} 32.350n {0*vddd} 47.875n {0*vddd} 47.975n {1*vddd}
+ 63.500n {1*vddd} 63.600n {0*vddd} 79.125n {0*vddd} 79.225n {1*vddd} 94.750n {1*vddd} 94.850n
+ {0*vddd} 126.000n {0*vddd} 126.100n {1*vddd} 141.625n {1*vddd} 141.725n {0*vddd} 157.250n {0*vddd}
+ 157.350n {1*vddd} 172.875n {1*vddd} 172.975n {0*vddd} 188.500n {0*vddd} 188.600n {1*vddd} 219.750n
+ {1*vddd} 219.850n {0*vddd})
rea0 ea0_s EA0 200
vea1 ea1_s 0 pwl(0 {1*vddd} 16.625n {1*vddd} 16.725n {0*vddd} 32.250n {0*vddd} 32.350n {1*vddd}
+ 63.500n {1*vddd} 63.600n {0*vddd} 79.125n {0*vddd} 79.225n {1*vddd} 94.750n {1*vddd} 94.850n
+ {0*vddd} 126.000n {0*vddd} 126.100n {1*vddd} 141.625n {1*vddd} 141.725n {0*vddd} 157.250n {0*vddd}
+ 157.350n {1*vddd} 172.875n {1*vddd} 172.975n {0*vddd} 188.500n {0*vddd} 188.600n {1*vddd} 204.125n
+ {1*vddd} 204.225n {0*vddd} 219.750n {0*vddd} 219.850n {1*vddd})
rea1 ea1_s EA1 200
vea2 ea2_s 0 pwl(0 {1*vddd} 16.625n {1*vddd} 16.725n {0*vddd} 32.250n {0*vddd} 32.350n {1*vddd}
+ 47.875n {1*vddd} 47.975n {0*vddd} 63.500n {0*vddd} 63.600n {1*vddd} 94.750n {1*vddd} 94.850n
+ {0*vddd} 126.000n {0*vddd} 126.100n {1*vddd} 141.625n {1*vddd} 141.725n {0*vddd} 157.250n {0*vddd}
+ 157.350n {1*vddd} 172.875n {1*vddd} 172.975n {0*vddd} 188.500n {0*vddd} 188.600n {1*vddd} 204.125n
+ {1*vddd} 204.225n {0*vddd} 219.750n {0*vddd} 219.850n {1*vddd})
rea2 ea2_s EA2 200
vea3 ea3_s 0 pwl(0 {0*vddd} 16.625n {0*vddd} 16.725n {1*vddd} 47.875n {1*vddd} 47.975n {0*vddd}
+ 63.500n {0*vddd} 63.600n {1*vddd} 79.125n {1*vddd} 79.225n {0*vddd} 94.750n {0*vddd} 94.850n
+ {1*vddd} 110.375n {1*vddd} 110.475n {0*vddd} 126.000n {0*vddd} 126.100n {1*vddd} 141.625n {1*vddd}
+ 141.725n {0*vddd} 157.250n {0*vddd} 157.350n {1*vddd} 172.875n {1*vddd} 172.975n {0*vddd} 204.125n
+ {0*vddd} 204.225n {1*vddd})
rea3 ea3_s EA3 200
vea4 ea4_s 0 pwl(0 {0*vddd} 16.625n {0*vddd} 16.725n {1*vddd} 32.250n {1*vddd} 32.350n {0*vddd}
+ 47.875n {0*vddd} 47.975n {1*vddd} 79.125n {1*vddd} 79.225n {0*vddd} 94.750n {0*vddd} 94.850n
+ {1*vddd} 110.375n {1*vddd} 110.475n {0*vddd} 126.000n {0*vddd} 126.100n {1*vddd} 141.625n {1*vddd}
+ 141.725n {0*vddd} 157.250n {0*vddd} 157.350n {1*vddd} 172.875n {1*vddd} 172.975n {0*vddd} 204.125n
+ {0*vddd} 204.225n {1*vddd} 219.750n {1*vddd} 219.850n {0*vddd})
rea4 ea4_s EA4 200
vea5 ea5_s 0 pwl(0 {0*vddd} 16.625n {0*vddd} 16.725n {1*vddd} 32.250n {1*vddd} 32.350n {0*vddd}
+ 47.875n {0*vddd} 47.975n {1*vddd} 63.500n {1*vddd} 63.600n {0*vddd} 79.125n {0*vddd} 79.225n
+ {1*vddd} 110.375n {1*vddd} 110.475n {0*vddd} 126.000n {0*vddd} 126.100n {1*vddd} 141.625n {1*vddd}
+ 141.725n {0*vddd} 157.250n {0*vddd} 157.350n {1*vddd} 172.875n {1*vddd} 172.975n {0*vddd} 204.125n
+ {0*vddd} 204.225n {1*vddd} 219.750n {1*vddd} 219.850n {0*vddd})
rea5 ea5_s EA5 200
vea6 ea6_s 0 pwl(0 {0*vddd} 16.625n {0*vddd} 16.725n {1*vddd} 32.250n {1*vddd} 32.350n {0*vddd}
+ 47.875n {0*vddd} 47.975n {1*vddd} 63.500n {1*vddd} 63.600n {0*vddd} 79.125n {0*vddd} 79.225n
+ {1*vddd} 94.750n {1*vddd} 94.850n {0*vddd} 110.375n {0*vddd} 110.475n {1*vddd} 141.625n {1*vddd}
+ 141.725n {0*vddd} 157.250n {0*vddd} 157.350n {1*vddd} 172.875n {1*vddd} 172.975n {0*vddd} 204.125n
+ {0*vddd} 204.225n {1*vddd} 219.750n {1*vddd} 219.850n {0*vddd})
rea6 ea6_s EA6 200
vea7 ea7_s 0 pwl(0 {0*vddd} 16.625n {0*vddd} 16.725n {1*vddd} 32.250n {1*vddd} 32.350n {0*vddd}
+ 47.875n {0*vddd} 47.975n {1*vddd} 63.500n {1*vddd} 63.600n {0*vddd} 79.125n {0*vddd} 79.225n
+ {1*vddd} 94.750n {1*vddd} 94.850n {0*vddd} 110.375n {0*vddd} 110.475n {1*vddd} 126.000n {1*vddd}
+ 126.100n {0*vddd} 141.625n {0*vddd} 141.725n {1*vddd} 172.875n {1*vddd} 172.975n {0*vddd} 204.125n
+ {0*vddd} 204.225n {1*vddd} 219.750n {1*vddd} 219.850n {0*vddd})
rea7 ea7_s EA7 200
vea8 ea8_s 0 pwl(0 {0*vddd} 16.625n {0*vddd} 16.725n {1*vddd} 32.250n {1*vddd} 32.350n {0*vddd}
+ 47.875n {0*vddd} 47.975n {1*vddd} 63.500n {1*vddd} 63.600n {0*vddd} 79.125n {0*vddd} 79.225n
+ {1*vddd} 94.750n {1*vddd} 94.850n {0*vddd} 110.375n {0*vddd} 110.475n {1*vddd} 126.000n {1*vddd}
+ 126.100n {0*vddd} 141.625n {0*vddd} 141.725n {1*vddd} 157.250n {1*vddd} 157.350n {0*vddd} 172.875n
+ {0*vddd} 172.975n {1*vddd} 188.500n {1*vddd} 188.600n {0*vddd} 204.125n {0*vddd} 204.225n {1*vddd}
+ 219.750n {1*vddd} 219.850n {0*vddd})
rea8 ea8_s EA8 200
vea9 ea9_s 0 pwl(0 {0*vddd} 16.625n {0*vddd} 16.725n {1*vddd} 32.250n {1*vddd} 32.350n {0*vddd}
+ 47.875n {0*vddd} 47.975n {1*vddd} 63.500n {1*vddd} 63.600n {0*vddd} 79.125n {0*vddd} 79.225n
+ {1*vddd} 94.750n {1*vddd} 94.850n {0*vddd} 126.000n {0*vddd} 126.100n {1*vddd} 157.250n {1*vddd}
+ 157.350n {0*vddd} 172.875n {0*vddd} 172.975n {1*vddd} 188.500n {1*vddd} 188.600n {0*vddd} 204.125n
+ {0*vddd} 204.225n {1*vddd} 219.750n {1*vddd} 219.850n {0*vddd})
rea9 ea9_s EA9 200
vea10 ea10_s 0 pwl(0 {0*vddd} 16.625n {0*vddd} 16.725n {1*vddd} 32.250n {1*vddd} 32.350n {0*vddd}
+ 47.875n {0*vddd} 47.975n {1*vddd} 63.500n {1*vddd} 63.600n {0*vddd} 79.125n {0*vddd} 79.225n
+ {1*vddd} 94.750n {1*vddd} 94.850n {0*vddd} 126.000n {0*vddd} 126.100n {1*vddd} 141.625n {1*vddd}
+ 141.725n {0*vddd} 157.250n {0*vddd} 157.350n {1*vddd} 188.500n {1*vddd} 188.600n {0*vddd} 204.125n
+ {0*vddd} 204.225n {1*vddd} 219.750n {1*vddd} 219.850n {0*vddd})
rea10 ea10_s EA10 200
veb0 eb0_s 0 pwl(0 {1*vddd} 16.625n {1*vddd} 16.725n {0*vddd} 32.250n {0*vddd} 32.350n {1*vddd}
+ 47.875n {1*vddd} 47.975n {0*vddd} 63.500n {0*vddd} 63.600n {1*vddd} 79.125n {1*vddd} 79.225n
+ {0*vddd} 94.750n {0*vddd} 94.850n {1*vddd} 126.000n {1*vddd} 126.100n {0*vddd} 141.625n {0*vddd}
+ 141.725n {1*vddd} 157.250n {1*vddd} 157.350n {0*vddd} 172.875n {0*vddd} 172.975n {1*vddd} 188.500n
+ {1*vddd} 188.600n {0*vddd} 204.125n {0*vddd} 204.225n {1*vddd} 219.750n {1*vddd} 219.850n
+ {0*vddd})
reb0 eb0_s EB0 200
veb1 eb1_s 0 pwl(0 {1*vddd} 16.625n {1*vddd} 16.725n {0*vddd} 32.250n {0*vddd} 32.350n {1*vddd}
+ 47.875n {1*vddd} 47.975n {0*vddd} 63.500n {0*vddd} 63.600n {1*vddd} 79.125n {1*vddd} 79.225n
+ {0*vddd} 94.750n {0*vddd} 94.850n {1*vddd} 110.375n {1*vddd} 110.475n {0*vddd} 126.000n {0*vddd}
+ 126.100n {1*vddd} 141.625n {1*vddd} 141.725n {0*vddd} 157.250n {0*vddd} 157.350n {1*vddd} 172.875n
+ {1*vddd} 172.975n {0*vddd} 188.500n {0*vddd} 188.600n {1*vddd} 204.125n {1*vddd} 204.225n {0*vddd}
+ 219.750n {0*vddd} 219.850n {1*vddd})
reb1 eb1_s EB1 200
veb2 eb2_s 0 pwl(0 {1*vddd} 16.625n {1*vddd} 16.725n {0*vddd} 32.250n {0*vddd} 32.350n {1*vddd}
+ 47.875n {1*vddd} 47.975n {0*vddd} 63.500n {0*vddd} 63.600n {1*vddd} 79.125n {1*vddd} 79.225n
+ {0*vddd} 94.750n {0*vddd} 94.850n {1*vddd} 110.375n {1*vddd} 110.475n {0*vddd} 126.000n {0*vddd}
+ 126.100n {1*vddd} 141.625n {1*vddd} 141.725n {0*vddd} 157.250n {0*vddd} 157.350n {1*vddd} 172.875n
+ {1*vddd} 172.975n {0*vddd} 188.500n {0*vddd} 188.600n {1*vddd} 204.125n {1*vddd} 204.225n {0*vddd}
+ 219.750n {0*vddd} 219.850n {1*vddd})
reb2 eb2_s EB2 200
veb3 eb3_s 0 pwl(0 {1*vddd} 16.625n {1*vddd} 16.725n {0*vddd} 32.250n {0*vddd} 32.350n {1*vddd}
+ 47.875n {1*vddd} 47.975n {0*vddd} 63.500n {0*vddd} 63.600n {1*vddd} 79.125n {1*vddd} 79.225n
+ {0*vddd} 94.750n {0*vddd} 94.850n {1*vddd} 110.375n {1*vddd} 110.475n {0*vddd} 126.000n {0*vddd}
+ 126.100n {1*vddd} 141.625n {1*vddd} 141.725n {0*vddd} 157.250n {0*vddd} 157.350n {1*vddd} 172.875n
+ {1*vddd} 172.975n {0*vddd} 188.500n {0*vddd} 188.600n {1*vddd} 204.125n {1*vddd} 204.225n {0*vddd}
+ 219.750n {0*vddd} 219.850n {1*vddd})
reb3 eb3_s EB3 200
veb4 eb4_s 0 pwl(0 {1*vddd} 16.625n {1*vddd} 16.725n {0*vddd} 32.250n {0*vddd} 32.350n {1*vddd}
+ 47.875n {1*vddd} 47.975n {0*vddd} 63.500n {0*vddd} 63.600n {1*vddd} 79.125n {1*vddd} 79.225n
+ {0*vddd} 94.750n {0*vddd} 94.850n {1*vddd} 110.375n {1*vddd} 110.475n {0*vddd} 126.000n {0*vddd}
+ 126.100n {1*vddd} 141.625n {1*vddd} 141.725n {0*vddd} 157.250n {0*vddd} 157.350n {1*vddd} 172.875n
+ {1*vddd} 172.975n {0*vddd} 188.500n {0*vddd} 188.600n {1*vddd} 204.125n {1*vddd} 204.225n {0*vddd}
+ 219.750n {0*vddd} 219.850n {1*vddd})
reb4 eb4_s EB4 200
veb5 eb5_s 0 pwl(0 {1*vddd} 16.625n {1*vddd} 16.725n {0*vddd} 32.250n {0*vddd} 32.350n {1*vddd}
+ 47.875n {1*vddd} 47.975n {0*vddd} 63.500n {0*vddd} 63.600n {1*vddd} 79.125n {1*vddd} 79.225n
+ {0*vddd} 94.750n {0*vddd} 94.850n {1*vddd} 110.375n {1*vddd} 110.475n {0*vddd} 126.000n {0*vddd}
+ 126.100n {1*vddd} 141.625n {1*vddd} 141.725n {0*vddd} 157.250n {0*vddd} 157.350n {1*vddd} 172.875n
+ {1*vddd} 172.975n {0*vddd} 188.500n {0*vddd} 188.600n {1*vddd} 204.125n {1*vddd} 204.225n {0*vddd}
+ 219.750n {0*vddd} 219.850n {1*vddd})
reb5 eb5_s EB5 200
veb6 eb6_s 0 pwl(0 {0*vddd} 16.625n {0*vddd} 16.725n {1*vddd} 32.250n {1*vddd} 32.350n {0*vddd}
+ 47.875n {0*vddd} 47.975n {1*vddd} 63.500n {1*vddd} 63.600n {0*vddd} 79.125n {0*vddd} 79.225n
+ {1*vddd} 94.750n {1*vddd} 94.850n {0*vddd} 110.375n {0*vddd} 110.475n {1*vddd} 126.000n {1*vddd}
+ 126.100n {0*vddd} 141.625n {0*vddd} 141.725n {1*vddd} 157.250n {1*vddd} 157.350n {0*vddd} 172.875n
+ {0*vddd} 172.975n {1*vddd} 204.125n {1*vddd} 204.225n {0*vddd} 219.750n {0*vddd} 219.850n
+ {1*vddd})
reb6 eb6_s EB6 200
veb7 eb7_s 0 pwl(0 {0*vddd} 16.625n {0*vddd} 16.725n {1*vddd} 32.250n {1*vddd} 32.350n {0*vddd}
+ 47.875n {0*vddd} 47.975n {1*vddd} 63.500n {1*vddd} 63.600n {0*vddd} 79.125n {0*vddd} 79.225n
+ {1*vddd} 94.750n {1*vddd} 94.850n {0*vddd} 110.375n {0*vddd} 110.475n {1*vddd} 126.000n {1*vddd}
+ 126.100n {0*vddd} 141.625n {0*vddd} 141.725n {1*vddd} 157.250n {1*vddd} 157.350n {0*vddd} 172.875n
+ {0*vddd} 172.975n {1*vddd} 188.500n {1*vddd} 188.600n {0*vddd} 204.125n {0*vddd} 204.225n {1*vddd}
+ 219.750n {1*vddd} 219.850n {0*vddd})
reb7 eb7_s EB7 200
veb8 eb8_s 0 pwl(0 {0*vddd} 16.625n {0*vddd} 16.725n {1*vddd} 32.250n {1*vddd} 32.350n {0*vddd}
+ 47.875n {0*vddd} 47.975n {1*vddd} 63.500n {1*vddd} 63.600n {0*vddd} 79.125n {0*vddd} 79.225n
+ {1*vddd} 94.750n {1*vddd} 94.850n {0*vddd} 110.375n {0*vddd} 110.475n {1*vddd} 126.000n {1*vddd}
+ 126.100n {0*vddd} 141.625n {0*vddd} 141.725n {1*vddd} 157.250n {1*vddd} 157.350n {0*vddd} 172.875n
+ {0*vddd} 172.975n {1*vddd} 188.500n {1*vddd} 188.600n {0*vddd} 204.125n {0*vddd} 204.225n {1*vddd}
+ 219.750n {1*vddd} 219.850n {0*vddd})
reb8 eb8_s EB8 200
veb9 eb9_s 0 pwl(0 {0*vddd} 16.625n {0*vddd} 16.725n {1*vddd} 32.250n {1*vddd} 32.350n {0*vddd}
+ 47.875n {0*vddd} 47.975n {1*vddd} 63.500n {1*vddd} 63.600n {0*vddd} 79.125n {0*vddd} 79.225n
+ {1*vddd} 94.750n {1*vddd} 94.850n {0*vddd} 110.375n {0*vddd} 110.475n {1*vddd} 126.000n {1*vddd}
+ 126.100n {0*vddd} 141.625n {0*vddd} 141.725n {1*vddd} 157.250n {1*vddd} 157.350n {0*vddd} 172.875n
+ {0*vddd} 172.975n {1*vddd} 188.500n {1*vddd} 188.600n {0*vddd} 204.125n {0*vddd} 204.225n {1*vddd}
+ 219.750n {1*vddd} 219.850n {0*vddd})
reb9 eb9_s EB9 200
veb10 eb10_s 0 pwl(0 {0*vddd} 16.625n {0*vddd} 16.725n {1*vddd} 32.250n {1*vddd} 32.350n {0*vddd}
+ 47.875n {0*vddd} 47.975n {1*vddd} 63.500n {1*vddd} 63.600n {0*vddd} 79.125n {0*vddd} 79.225n
+ {1*vddd} 94.750n {1*vddd} 94.850n {0*vddd} 110.375n {0*vddd} 110.475n {1*vddd} 126.000n {1*vddd}
+ 126.100n {0*vddd} 141.625n {0*vddd} 141.725n {1*vddd} 157.250n {1*vddd} 157.350n {0*vddd} 172.875n
+ {0*vddd} 172.975n {1*vddd} 188.500n {1*vddd} 188.600n {0*vddd} 204.125n {0*vddd} 204.225n {1*vddd}
+ 219.750n {1*vddd} 219.850n {0*vddd})
reb10 eb10_s EB10 200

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

.save i(vdda) i(vsw)
.control
set num_threads=1
tran 10p 218.75n 0 20p
meas tran tmp_idd avg i(vdda) from=31.25n to=218.75n
meas tran tmp_isw avg i(vsw) from=31.25n to=218.75n
let i_vdda_ua = -tmp_idd*1e6
let i_vswh_ua = -tmp_isw*1e6
echo "i_vdda_ua = $&i_vdda_ua"
echo "i_vswh_ua = $&i_vswh_ua"
.endc
.end
