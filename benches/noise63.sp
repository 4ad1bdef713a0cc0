PACEL noise63: in-band output noise at D = 63 (10 Hz to 500 kHz), a .noise estimate, with the real bias, array, bleed sources and load, at the corner
* At D = 63 every element but three of segment A's steers to P, so the units' shared current noise
* (VBN, VBC and the reference chain behind them) reaches OUTP - OUTN as a gain noise on nearly the
* whole full scale; at D = 32 it cancels between the two outputs (PACEL architecture, Revisions
* after the review of the drawn, signed-off circuit: noise counted at every code).
* pacel_bias (IREF from the SoC's PMOS mirror, bench_iref) on its own supply source; pacel_array
* with its switch gates tied to VSWH or VSSA as the latches hold D = 63 from reset (y = D + 7 =
* v1 + 6 v2 with v1 = 4, v2 = 11: A0-A3 and B0-B10 on; "on" is SWP = VSWH, SWN = VSSA); the bias's
* bleed sources into the summing nodes; pacel_opamp (INP = SUMN, INN = SUMP; VOCM and IBOA from the
* bias) around pacel_fbnet, whose R_f (res_high_po) carries the kit's thermal and flicker noise;
* per output 5 pF to VSSA and 20 kOhm between the outputs (the next stage). PD low through 200 Ohm.
* The AC source iin between the summing nodes carries no DC and no noise: it is only .noise's
* input. Default sparse solver (KLU breaks .noise). The clocked latches are held static: this is a
* .noise estimate of the held code, not the noise of the running circuit.
* Band: 10 Hz to 100 kHz on 20 points a decade and 100 kHz to 500 kHz on 5 kHz steps (both grids
* end on their band edges), each integrated by ngspice; the two add in power.
* Figures: noise_inband_uv (OUTP - OUTN, uV rms, 10 Hz to 500 kHz), noise_rf_uv (the part of it
* from both R_f's bodies and heads), vout_v (OUTP - OUTN at the operating point, V).

.include $ROOT/spice/pacel_array.spice
.include $ROOT/benches/lib/bench_iref.spice

vdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 0.5
xiref VDDA IREF bench_iref
vpd pd_src 0 0
rpd pd_src PD 200
xbias VDDA 0 PD IREF VBN VBC VSWH VOCM SUMP SUMN IBOA pacel_bias
xarr 0 VBN VBC
+ VSWH VSWH VSWH VSWH 0 0 0 0 0 0 0
+ 0 0 0 0 VSWH VSWH VSWH VSWH VSWH VSWH VSWH
+ VSWH VSWH VSWH VSWH VSWH VSWH VSWH VSWH VSWH VSWH VSWH
+ 0 0 0 0 0 0 0 0 0 0 0
+ SUMP SUMN pacel_array
iin SUMP SUMN dc 0 ac 1
xoa VDDA 0 PD SUMN SUMP OUTP OUTN VOCM IBOA pacel_opamp
xfb 0 SUMP OUTP SUMN OUTN pacel_fbnet
clp OUTP 0 5p
cln OUTN 0 5p
rl OUTP OUTN 20k

.control
set num_threads=1
option sparse
op
let vout_v = v(OUTP) - v(OUTN)
echo "vout_v = $&vout_v"
* low part of the band; the last argument asks for each device's integrated share
noise v(OUTP,OUTN) iin dec 20 10 100k 1
setplot noise2
let lo_total = onoise_total
let lo_rf = onoise_total_r.xfb.xrfp.rbody^2 + onoise_total_r.xfb.xrfn.rbody^2 + onoise_total_r.xfb.xrfp.rhead^2 + onoise_total_r.xfb.xrfn.rhead^2
* high part
noise v(OUTP,OUTN) iin lin 81 100k 500k 1
setplot noise4
let hi_total = onoise_total
let hi_rf = onoise_total_r.xfb.xrfp.rbody^2 + onoise_total_r.xfb.xrfn.rbody^2 + onoise_total_r.xfb.xrfp.rhead^2 + onoise_total_r.xfb.xrfn.rhead^2
let noise_inband_uv = 1e6*sqrt(noise2.lo_total^2 + hi_total^2)
let noise_rf_uv = 1e6*sqrt(noise2.lo_rf + hi_rf)
let noise_lo_uv = 1e6*noise2.lo_total
echo "noise_lo_uv = $&noise_lo_uv"
echo "noise_rf_uv = $&noise_rf_uv"
echo "noise_inband_uv = $&noise_inband_uv"
.endc
.end
