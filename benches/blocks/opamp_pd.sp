PACEL opamp_pd: pacel_opamp supply current in power-down and its release, I-V stage at code 32, array and bias stood in by bench sources, at the corner
* The I-V stage: pacel_opamp (INP = SUMN, INN = SUMP), pacel_fbnet, 5 pF per output and 20 kOhm between
* the outputs. PD (VDDA level, through 200 Ohm, 100 ps edges) is high until 1 us, then low. The bias
* stand-ins follow it as the bias does: the 10 uA sunk from IBOA, the bleed (192.5 uA into each summing
* node) and the array's DC at code 32 (195 uA from SUMP, 190 uA from SUMN) are off in power-down and
* ramp up over 200 ns after the release; VOCM is 0 V in power-down and 0.65 V after (through 1 kOhm).
* The bleed and array stand-ins have a supply of their own, so VDDA feeds the op-amp alone.
* Figures: i_pd_ua, the mean VDDA current from 0.5 to 1 us (PD high; all gates at their off rails);
* vout_pd_mv, the higher output during power-down (the output clamps hold them at VSSA);
* t_wake_ns, from the release until OUTP - OUTN stays within 10 mV (1 % of full scale) of its value
* at 3 us; i_on_ua, the mean VDDA current from 2.5 to 3 us.
vdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 0.5
vbl bl_src 0 {vdd}
rbl bl_src VBL 0.5
vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
rpd pd_src PD 200
iboa IBOA 0 pwl(0 0 1u 0 1.2u 10u)
vocm vocm_src 0 pwl(0 0 1u 0 1.2u 0.65)
rocm vocm_src VOCM 1k
iap SUMP 0 pwl(0 0 1u 0 1.2u 195u)
ian SUMN 0 pwl(0 0 1u 0 1.2u 190u)
ibp VBL SUMP pwl(0 0 1u 0 1.2u 192.5u)
ibn VBL SUMN pwl(0 0 1u 0 1.2u 192.5u)
cap SUMP 0 1p
can SUMN 0 1p
xoa VDDA 0 PD SUMN SUMP OUTP OUTN VOCM IBOA pacel_opamp
xfb 0 SUMP OUTP SUMN OUTN pacel_fbnet
clp OUTP 0 5p
cln OUTN 0 5p
rl OUTP OUTN 20k
.save v(OUTP) v(OUTN) i(vdda)
.control
set num_threads=1
tran 1n 3u
let ivdda = -i(vdda)
meas tran i_pd_a avg ivdda from=0.5u to=1u
meas tran i_on_a avg ivdda from=2.5u to=3u
meas tran vop_pd max v(OUTP) from=0.5u to=1u
meas tran von_pd max v(OUTN) from=0.5u to=1u
let i_pd_ua = i_pd_a*1e6
let i_on_ua = i_on_a*1e6
let vout_pd_mv = 1e3*vop_pd
if von_pd > vop_pd
  let vout_pd_mv = 1e3*von_pd
end
echo "i_pd_ua = $&i_pd_ua"
echo "i_on_ua = $&i_on_ua"
echo "vout_pd_mv = $&vout_pd_mv"
* settling: the last time the differential output is more than 10 mV from its value at 3 us
let vod = v(OUTP) - v(OUTN)
let vfin = vod[length(vod)-1]
let err = abs(vod - vfin)
let k = length(vod) - 1
while err[k] < 0.01
  let k = k - 1
end
let t_wake_ns = (time[k] - 1u)*1e9
echo "t_wake_ns = $&t_wake_ns"
.endc
.end
