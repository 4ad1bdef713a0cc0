PACEL opamp_offset: the I-V stage's differential output offset at code 32, real bias, array and load at DC, one mismatch draw a run
* pacel_bias (IREF from the SoC's PMOS mirror, bench_iref), pacel_array with its switch gates tied to
* VSWH or VSSA for code 32 (3 A and 6 B elements on, as the encoder leaves them from reset), the bias's
* bleed sources into the summing nodes, pacel_opamp (INP = SUMN, INN = SUMP; VOCM and IBOA from the
* bias), pacel_fbnet, and per output 5 pF to VSSA plus 20 kOhm between the outputs. PD low through 200 Ohm.
* The array drives the summing nodes as current sources, so the op-amp's offset reaches the output with
* a noise gain of 1: OUTP - OUTN differs from what the summing-node currents give through the feedback
* network by exactly V(SUMP) - V(SUMN) (no DC current enters the op-amp's gates). Mismatch in the array
* and the bias moves those currents, not this difference.
* Figures: out_offset_mv = |V(SUMP) - V(SUMN)| in mV (the offset referred to the output), vos_mv (the
* same, signed), vod_mv (OUTP - OUTN), voc_err_mv (output common mode less VOCM), v_sump_v, v_ocm_v,
* and tail_vsd_v (the input tail's V_SD).

.include $ROOT/spice/pacel_array.spice
.include $ROOT/benches/lib/bench_iref.spice

vdd vs 0 {vdd}
rvdd vs VDDA 0.5
xiref VDDA IREF bench_iref
vpd pds 0 0
rpd pds PD 200
xbias VDDA 0 PD IREF VBN VBC VSWH VOCM SUMP SUMN IBOA pacel_bias

* code 32: A0-A2 and B0-B5 on ("on" is SWP = VSWH, SWN = VSSA)
xarr 0 VBN VBC
+ VSWH VSWH VSWH 0 0 0 0 0 0 0 0
+ 0 0 0 VSWH VSWH VSWH VSWH VSWH VSWH VSWH VSWH
+ VSWH VSWH VSWH VSWH VSWH VSWH 0 0 0 0 0
+ 0 0 0 0 0 0 VSWH VSWH VSWH VSWH VSWH
+ SUMP SUMN pacel_array

xoa VDDA 0 PD SUMN SUMP OUTP OUTN VOCM IBOA pacel_opamp
xfb 0 SUMP OUTP SUMN OUTN pacel_fbnet
clp OUTP 0 5p
cln OUTN 0 5p
rl OUTP OUTN 20k

.save v(OUTP) v(OUTN) v(SUMP) v(SUMN) v(VOCM) v(VDDA) v(xoa.tail)
.control
set num_threads=1
* KLU: against the default sparse solver, mismatch sample 5 at tt_27C_1v80 printed every figure alike
* (out_offset_mv 0.127001) in 5.2 against 9.0 CPU-s (copies of a signoff sim run folder, 2026-12-24)
option klu
op
let vos_mv = 1e3*(v(SUMP) - v(SUMN))
let out_offset_mv = abs(vos_mv)
let vod_mv = 1e3*(v(OUTP) - v(OUTN))
let voc_err_mv = 1e3*((v(OUTP) + v(OUTN))/2 - v(VOCM))
let v_sump_v = v(SUMP)
let v_ocm_v = v(VOCM)
let tail_vsd_v = v(VDDA) - v(xoa.tail)
echo "vos_mv = $&vos_mv"
echo "vod_mv = $&vod_mv"
echo "voc_err_mv = $&voc_err_mv"
echo "v_sump_v = $&v_sump_v"
echo "v_ocm_v = $&v_ocm_v"
echo "tail_vsd_v = $&tail_vsd_v"
echo "out_offset_mv = $&out_offset_mv"
.endc
.end
