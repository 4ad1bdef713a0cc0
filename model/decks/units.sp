PACEL model: each element's current, bias and array at DC, one element on P at a time
* pacel_bias and the array at DC as in unit_mc: IREF from the SoC's PMOS mirror, summing nodes held
* at the bias's VOCM through 0 V ammeters. Every switch gate has its own source, so the control
* block puts one element on P at a time (its current is I_P less the leakage with all on N).
* @ARRAY@ is the array's subcircuit (the schematic's, with the kit's mismatch draw, for the model;
* the extracted one at the nominal draw for the comparison with the transistors).
.include @HEADER@
.include @NETLIST@
@ARRAYINC@
.include @ROOT@/benches/lib/bench_iref.spice

vdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 0.5
xiref VDDA IREF bench_iref
vpd pd_src 0 0
rpd pd_src PD 200
xbias VDDA 0 PD IREF VBN VBC VSWH VOCM SUMP SUMN IBOA pacel_bias
xoad IBOA IBOA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1

* switch gates: gp_k = VSWH level * on_k, gn_k = VSWH level * (1 - on_k)
@GATES@
xarr 0 VBN VBC
+ @SWPA@
+ @SWNA@
+ @SWPB@
+ @SWNB@
+ IPA INA @ARRAY@
vmp SUMP IPA 0
vmn SUMN INA 0
esump SUMG 0 VOCM 0 1
vsump SUMP SUMG 0
vsumn SUMN SUMG 0

.control
set num_threads=1
@STEPS@
.endc
@PARAMS@
.end
