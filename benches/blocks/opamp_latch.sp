PACEL opamp_latch: recovery of pacel_opamp from the latched state (outputs and summing nodes high, input pair cut off), I-V stage at code 32, array and bias stood in by bench sources, at the corner
* The I-V stage: pacel_opamp (INP = SUMN, INN = SUMP), pacel_fbnet, 5 pF per output and 20 kOhm between
* the outputs; stand-ins: the array's DC at code 32 as ideal sinks with 1 pF, the bleed as 192.5 uA
* sources, 10 uA sunk from IBOA, VOCM 0.65 V through 1 kOhm. The run starts with the outputs at 1.75 V,
* the summing nodes at 1.7 V and the stage-1 outputs at 0.3 V: the common-mode latch that the feedback
* network's positive common-mode path can hold when the CMFB alone acts (PACEL notes, op-amp latch).
* Figures: t_rec_ns, from the start until both outputs stay within 10 mV of their values at 3 us;
* vout_start_v, OUTP at the start;
* vout_end_v, OUTP at 3 us; v_pci_v, the anti-latch node at 3 us (near VDDA: detector released).
.param code=32
vdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 0.5
vpd pd_src 0 0
rpd pd_src PD 200
iboa IBOA 0 10u
vocm vocm_src 0 0.65
rocm vocm_src VOCM 1k
iap SUMP 0 {5u*(code+7)}
ian SUMN 0 {5u*(70-code)}
ibp VDDA SUMP 192.5u
ibn VDDA SUMN 192.5u
cap SUMP 0 1p
can SUMN 0 1p
xoa VDDA 0 PD SUMN SUMP OUTP OUTN VOCM IBOA pacel_opamp
xfb 0 SUMP OUTP SUMN OUTN pacel_fbnet
clp OUTP 0 5p
cln OUTN 0 5p
rl OUTP OUTN 20k
.ic v(OUTP)=1.75 v(OUTN)=1.75 v(SUMP)=1.7 v(SUMN)=1.7 v(xoa.xp)=0.3 v(xoa.xn)=0.3
.save v(OUTP) v(OUTN) v(xoa.pci)
.control
set num_threads=1
tran 1n 3u
let n = length(time) - 1
let errp = abs(v(OUTP) - v(OUTP)[n])
let errn = abs(v(OUTN) - v(OUTN)[n])
let k = n
while errp[k] < 0.01 & errn[k] < 0.01
  let k = k - 1
end
let t_rec_ns = time[k]*1e9
let vout_end_v = v(OUTP)[n]
let v_pci_v = v(xoa.pci)[n]
let vout_start_v = v(OUTP)[0]
echo "vout_start_v = $&vout_start_v"
echo "t_rec_ns = $&t_rec_ns"
echo "vout_end_v = $&vout_end_v"
echo "v_pci_v = $&v_pci_v"
.endc
.end
