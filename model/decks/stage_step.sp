PACEL model: the I-V stage's response to a current step from code 32 to 0 and back, real bias and loads
* pacel_bias (IREF from the SoC's mirror, bleed into the summing nodes), pacel_opamp and pacel_fbnet,
* 5 pF per output and 20 kOhm differential. The array is stood in for by ideal sinks stepping with
* 100 ps edges (I_P = 5 uA * (D + 7), I_N = 5 uA * (70 - D)) and 1 pF on each summing node.
* step.txt: OUTP - OUTN, to which the model's I-V stage (output resistance, GBW, slew) is fitted.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/bench_iref.spice

vdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 0.5
xiref VDDA IREF bench_iref
vpd pd_src 0 0
rpd pd_src PD 200
xbias VDDA 0 PD IREF VBN VBC VSWH VOCM SUMP SUMN IBOA pacel_bias
iap SUMP 0 pwl(0 195u 50n 195u 50.1n 35u 400n 35u 400.1n 195u)
ian SUMN 0 pwl(0 190u 50n 190u 50.1n 350u 400n 350u 400.1n 190u)
cap SUMP 0 1p
can SUMN 0 1p
xoa VDDA 0 PD SUMN SUMP OUTP OUTN VOCM IBOA pacel_opamp
xfb 0 SUMP OUTP SUMN OUTN pacel_fbnet
clp OUTP 0 5p
cln OUTN 0 5p
rl OUTP OUTN 20k
.save v(OUTP) v(OUTN)
.control
set num_threads=1
option method=gear
tran 50p 750n 0 50p
let vo = v(OUTP)-v(OUTN)
wrdata step.txt vo
.endc
.end
