* bench_macro: the PACEL macro in its SoC setting, shared by the whole-circuit benches (sine,
* wakeup). Not part of the IP. The including deck sets:
*   .param mode_hi mode_lo    the cosim's mode pins, 0 or 1 (0 0: sine; 0 1: D = 32; 1 0: D = 63)
*   .param pd_start t_release pd_start = 1 holds PD high from t = 0 until t_release, 0 never
*   .param t_vdda t_iref      VDDA ramps from 0 to {vdd} over t_vdda and the SoC's reference
*                             current ramps from 0 to 10 uA over 0.2 us from t_iref; t_vdda = 0
*                             and t_iref = 0 give both steady from the operating point on
* The macro's SPICE levels and the bench's reference come in here (paths relative to this file).
* Nodes for probes: OUTP OUTN (macro outputs), CLK (macro clock pin), clk_src, a_dp5..a_dp0 (the
* ideal path's word D' as 0/vddd levels), vdda (the supply source, for i(vdda)), vdig (VDDD's
* source, for i(vdig)), viref (the reference current into the IREF pin, for i(viref): the ideal
* paths take their unit current from it, IREF / 2, so that they follow the prescribed reference as
* the macro does).

.param tclk=15.625n
.include ../../spice/pacel_array.spice
.include ../../spice/pacel_drivers.spice
.include ../../spice/pacel_core.spice
.include bench_iref.spice

* ---- supplies: VDDA through the package and bond wire, with the SoC's decoupling ----
vdda vdda_src 0 pwl(0 {t_vdda > 0 ? 0 : vdd} {max(t_vdda, 1n)} {vdd})
rvdda vdda_src VDDA 0.5
cvdda VDDA 0 1n
* ---- VDDD, the encoder's supply, which also feeds the macro's level shifters: through 0.5 ohm with
* the SoC's decoupling; steady from the operating point on ----
vdig vdig_src 0 {vddd}
rvdig vdig_src VDDD 0.5
cvdig VDDD 0 1n

* ---- SoC reference: VREF over R_ref (10 uA at tt) from a PMOS mirror on VDDA ----
xiref VDDA IREFS bench_iref i0={t_iref > 0 ? 0 : 1} t_on={max(t_iref, 1n)}
viref IREFS IREF 0

* ---- clock and controls from the SoC: 100 ps edges, through 50 ohm (clock) and 1 kOhm ----
vclk clk_src 0 pulse(0 {vddd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clk_src CLK 50
vpd pd_src 0 pwl(0 {pd_start*vddd} {t_release} {pd_start*vddd} {t_release+100p} 0)
rpd pd_src PD 1k
vrst rst_src 0 pwl(0 0 10n 0 10.1n {vddd})
vmode1 mode1 0 {mode_hi*vddd}
vmode0 mode0 0 {mode_lo*vddd}

* ---- encoder and host in d_cosim (build/cosim/pacel_cosim.so, `make cosim`) ----
* The cosim sees the clock 0.3 ns late, as the encoder's clock tree would deliver it.
abrin [mode1 mode0 PD rst_src CLK] [d_mode1 d_mode0 d_pd d_rst d_clk] bin
.model bin adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=300p fall_delay=300p
acos [d_mode1 d_mode0 d_pd d_rst d_clk] [d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_e2_10 d_e2_9 d_e2_8 d_e2_7 d_e2_6 d_e2_5 d_e2_4 d_e2_3 d_e2_2 d_e2_1 d_e2_0 d_e1_10 d_e1_9 d_e1_8 d_e1_7 d_e1_6 d_e1_5 d_e1_4 d_e1_3 d_e1_2 d_e1_1 d_e1_0] pacel_cosim
* (the including deck gives .model pacel_cosim d_cosim simulation="$ROOT/build/cosim/pacel_cosim.so",
* since only the deck itself has $ROOT replaced)
abrout [d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_e2_10 d_e2_9 d_e2_8 d_e2_7 d_e2_6 d_e2_5 d_e2_4 d_e2_3 d_e2_2 d_e2_1 d_e2_0 d_e1_10 d_e1_9 d_e1_8 d_e1_7 d_e1_6 d_e1_5 d_e1_4 d_e1_3 d_e1_2 d_e1_1 d_e1_0] [a_dp5 a_dp4 a_dp3 a_dp2 a_dp1 a_dp0 a_e2_10 a_e2_9 a_e2_8 a_e2_7 a_e2_6 a_e2_5 a_e2_4 a_e2_3 a_e2_2 a_e2_1 a_e2_0 a_e1_10 a_e1_9 a_e1_8 a_e1_7 a_e1_6 a_e1_5 a_e1_4 a_e1_3 a_e1_2 a_e1_1 a_e1_0] bout
.model bout dac_bridge out_low=0 out_high={vddd} t_rise=150p t_fall=150p
* encoder output drive: a standard cell's output resistance
re1_0 a_e1_0 E1_0 200
re2_0 a_e2_0 E2_0 200
re1_1 a_e1_1 E1_1 200
re2_1 a_e2_1 E2_1 200
re1_2 a_e1_2 E1_2 200
re2_2 a_e2_2 E2_2 200
re1_3 a_e1_3 E1_3 200
re2_3 a_e2_3 E2_3 200
re1_4 a_e1_4 E1_4 200
re2_4 a_e2_4 E2_4 200
re1_5 a_e1_5 E1_5 200
re2_5 a_e2_5 E2_5 200
re1_6 a_e1_6 E1_6 200
re2_6 a_e2_6 E2_6 200
re1_7 a_e1_7 E1_7 200
re2_7 a_e2_7 E2_7 200
re1_8 a_e1_8 E1_8 200
re2_8 a_e2_8 E2_8 200
re1_9 a_e1_9 E1_9 200
re2_9 a_e2_9 E2_9 200
re1_10 a_e1_10 E1_10 200
re2_10 a_e2_10 E2_10 200

* ---- the macro, loaded by the next stage: 5 pF per output, 20 kOhm differential ----
xdut VDDA VDDD 0 CLK PD IREF
+ E1_10 E1_9 E1_8 E1_7 E1_6 E1_5 E1_4 E1_3 E1_2 E1_1 E1_0
+ E2_10 E2_9 E2_8 E2_7 E2_6 E2_5 E2_4 E2_3 E2_2 E2_1 E2_0
+ OUTP OUTN pacel_core
cloadp OUTP 0 5p
cloadn OUTN 0 5p
rload OUTP OUTN 20k
