PACEL model: the I-V stage's op-amp open loop (gain, GBW) and R_f || C_f, real bias, code 32 at DC
* As opamp_ol: INP = SUMN, INN = SUMP through 1 GH, so R_f sets the DC point as in the core, and each
* input is held by 1 F to VOCM for AC; vid in series with INP. The bias is pacel_bias (IREF from the
* SoC's mirror); the array's DC at code 32 as ideal sinks with 1 pF each, the bleed from pacel_bias.
* Load: pacel_fbnet, 5 pF per output, 20 kOhm differential. A second pacel_fbnet (xfr) between
* 0.65 V nodes, with 1 V of AC on its output side, gives R_f and C_f from its admittance.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/bench_iref.spice

vdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 0.5
xiref VDDA IREF bench_iref
vpd pd_src 0 0
rpd pd_src PD 200
xbias VDDA 0 PD IREF VBN VBC VSWH VOCM SUMP SUMN IBOA pacel_bias
iap SUMP 0 {5u*39}
ian SUMN 0 {5u*38}
cap SUMP 0 1p
can SUMN 0 1p
lsp SUMN INPS 1g
lsn SUMP INN 1g
cgp INPS VOCM 1
cgn INN VOCM 1
vid INP INPS dc 0 ac 1
xoa VDDA 0 PD INP INN OUTP OUTN VOCM IBOA pacel_opamp
xfb 0 SUMP OUTP SUMN OUTN pacel_fbnet
clp OUTP 0 5p
cln OUTN 0 5p
rl OUTP OUTN 20k

vrs rs 0 0.65
vro ro 0 dc 0.65 ac 1
xfr 0 rs ro rs rs2 pacel_fbnet
vro2 rs2 rs 0

.save v(OUTP) v(OUTN) i(vro)
.control
set num_threads=1
option sparse
op
ac dec 20 1 1g
let a_db = db(v(OUTP)-v(OUTN))
meas ac a0_db find a_db at=10
meas ac gbw_hz when a_db=0
let yre = real(-i(vro))
let yim = imag(-i(vro))
meas ac g10 find yre at=10
meas ac b1m find yim at=1e6
let r_f = 1/g10
let c_f = b1m/(2*pi*1e6)
echo "r_f = $&r_f"
echo "c_f = $&c_f"
.endc
.end
