PACEL bias_noise: in-band output noise of the I-V stage with the real bias, array and bleeds, codes 63 and 32 (.noise estimate)
* Two copies of the analog path at DC, one a code, each on its own supply source (as in the loops
* bench): bench_iref into pacel_bias, pacel_array with its switch gates tied to VSWH or VSSA for the
* code (D = 63: v1 = 4, v2 = 11; D = 32: v1 = 3, v2 = 6), BLP/BLN into the summing nodes, pacel_opamp
* with pacel_fbnet and the next stage's load (5 pF a side, 20 kOhm across). The AC source between
* the summing nodes carries no DC and no noise. The units' shared current noise (VBN, VBC, the
* reference chain and IREF) cancels between OUTP and OUTN at code 32 only: elsewhere it is a gain
* noise, so code 63 is the bias's worst case. The array is a clocked circuit held static here: the
* figures are a .noise estimate of the held code.
* Figures: vn63_uv and vn32_uv, OUTP - OUTN integrated from 10 Hz to 500 kHz (uV rms);
* nd63_nv and nd32_nv, the density at 100 kHz (nV/rtHz); nd63_1k_nv, the density at 1 kHz.

.include $ROOT/spice/pacel_array.spice
.include $ROOT/benches/lib/bench_iref.spice

* ---- D = 63 ----
vdda63 vs63 0 {vdd}
rvdda63 vs63 VDDA63 0.5
xiref63 VDDA63 IREF63 bench_iref
vpd63 pds63 0 0
rpd63 pds63 PD63 200
xbias63 VDDA63 0 PD63 IREF63 VBN63 VBC63 VSWH63 VOCM63 SUMP63 SUMN63 IBOA63 pacel_bias
xarr63 0 VBN63 VBC63
+ VSWH63 VSWH63 VSWH63 VSWH63 0 0 0 0 0 0 0
+ 0 0 0 0 VSWH63 VSWH63 VSWH63 VSWH63 VSWH63 VSWH63 VSWH63
+ VSWH63 VSWH63 VSWH63 VSWH63 VSWH63 VSWH63 VSWH63 VSWH63 VSWH63 VSWH63 VSWH63
+ 0 0 0 0 0 0 0 0 0 0 0
+ SUMP63 SUMN63 pacel_array
iin63 SUMP63 SUMN63 dc 0 ac 1
xoa63 VDDA63 0 PD63 SUMN63 SUMP63 OUTP63 OUTN63 VOCM63 IBOA63 pacel_opamp
xfb63 0 SUMP63 OUTP63 SUMN63 OUTN63 pacel_fbnet
clp63 OUTP63 0 5p
cln63 OUTN63 0 5p
rl63 OUTP63 OUTN63 20k

* ---- D = 32 ----
vdda32 vs32 0 {vdd}
rvdda32 vs32 VDDA32 0.5
xiref32 VDDA32 IREF32 bench_iref
vpd32 pds32 0 0
rpd32 pds32 PD32 200
xbias32 VDDA32 0 PD32 IREF32 VBN32 VBC32 VSWH32 VOCM32 SUMP32 SUMN32 IBOA32 pacel_bias
xarr32 0 VBN32 VBC32
+ VSWH32 VSWH32 VSWH32 0 0 0 0 0 0 0 0
+ 0 0 0 VSWH32 VSWH32 VSWH32 VSWH32 VSWH32 VSWH32 VSWH32 VSWH32
+ VSWH32 VSWH32 VSWH32 VSWH32 VSWH32 VSWH32 0 0 0 0 0
+ 0 0 0 0 0 0 VSWH32 VSWH32 VSWH32 VSWH32 VSWH32
+ SUMP32 SUMN32 pacel_array
iin32 SUMP32 SUMN32 dc 0 ac 1
xoa32 VDDA32 0 PD32 SUMN32 SUMP32 OUTP32 OUTN32 VOCM32 IBOA32 pacel_opamp
xfb32 0 SUMP32 OUTP32 SUMN32 OUTN32 pacel_fbnet
clp32 OUTP32 0 5p
cln32 OUTN32 0 5p
rl32 OUTP32 OUTN32 20k

.control
set num_threads=1
option sparse
op
noise v(OUTP63,OUTN63) iin63 dec 20 10 500k
setplot noise1
let nd63_nv = 1e9 * onoise_spectrum[80]
let nd63_1k_nv = 1e9 * onoise_spectrum[40]
setplot noise2
let vn63_uv = 1e6 * onoise_total
noise v(OUTP32,OUTN32) iin32 dec 20 10 500k
setplot noise3
let nd32_nv = 1e9 * onoise_spectrum[80]
setplot noise4
let vn32_uv = 1e6 * onoise_total
echo "vn63_uv = $&noise2.vn63_uv"
echo "vn32_uv = $&noise4.vn32_uv"
echo "nd63_nv = $&noise1.nd63_nv"
echo "nd63_1k_nv = $&noise1.nd63_1k_nv"
echo "nd32_nv = $&noise3.nd32_nv"
.endc
.end
