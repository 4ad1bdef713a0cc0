PACEL model: output noise of the I-V stage with the array and the bleed sources attached, code @CODE@ (.noise estimate)
* pacel_bias (IREF from the SoC's mirror), the extracted array steering code @CODE@'s pattern from
* VSWH and VSSA (encoder from reset, y = D + 7 = v1 + 6 v2, the first elements of each segment on;
* the bench writes the gate lines), pacel_opamp with pacel_fbnet and the next stage's load. The AC
* source iin between the summing nodes carries no DC and no noise; the input-referred spectrum is
* the output's over |V(OUTP,OUTN)/I(iin)|, so the two give the stage's transfer. Default sparse
* solver (KLU breaks .noise). Columns of noise_c@CODE@.txt: f, output density (V/rtHz), f, input
* density (A/rtHz).
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/bench_iref.spice

vdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 0.5
xiref VDDA IREF bench_iref
vpd pd_src 0 0
rpd pd_src PD 200
xbias VDDA 0 PD IREF VBN VBC VSWH VOCM SUMP SUMN IBOA pacel_bias
xarr 0 VBN VBC
@GATES@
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
let vout_dc = v(OUTP)-v(OUTN)
echo "vout_dc = $&vout_dc"
noise v(OUTP,OUTN) iin dec 20 10 32meg
setplot noise1
wrdata noise_c@CODE@.txt onoise_spectrum inoise_spectrum
.endc
.end
