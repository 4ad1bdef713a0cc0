PACEL opamp_ol: open-loop differential gain, unity-gain frequency and input-referred noise of pacel_opamp, code 32 DC point, loaded as in the I-V stage, at the corner
* The I-V stage at DC (INP = SUMN, INN = SUMP through 1 GH, so the feedback network sets the DC point
* exactly as in the core), opened for AC: each input pin is held by 1 F to VOCM, and the test source
* vid sits in series with INP. Load as in the core: pacel_fbnet into the summing nodes (high impedance:
* the array's DC at code 32 as ideal sinks with 1 pF each, the bleed as 192.5 uA sources), 5 pF per
* output to VSSA, 20 kOhm between the outputs. Bench stand-ins: 10 uA sunk from IBOA, VOCM 0.65 V
* through 1 kOhm, VDDA through 0.5 Ohm, PD low through 200 Ohm.
* Figures: a0_db (gain at 10 Hz), gbw_mhz (|A| = 1), pm_ol_deg (180 deg + phase of A at gbw, with this
* load; the loop's margins are the loops bench's), and the input-referred noise density en_1k_nv,
* en_10k_nv, en_100k_nv, en_1m_nv (nV/rtHz; a .noise estimate, default sparse solver), and
* corner_1f_khz, the frequency where the density is sqrt(2) times its 1 MHz value (1/f equals white).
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
* DC through the feedback network, AC open at the pins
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
.save v(OUTP) v(OUTN)
.control
set num_threads=1
option sparse
op
ac dec 20 1 1g
let a_db = db(v(OUTP)-v(OUTN))
let a_ph = 180/pi*cph(v(OUTP)-v(OUTN))
meas ac a0_db find a_db at=10
meas ac gbw_hz when a_db=0
meas ac ph_gbw find a_ph when a_db=0
let gbw_mhz = gbw_hz/1e6
let pm_ol_deg = 180+ph_gbw
echo "gbw_mhz = $&gbw_mhz"
echo "pm_ol_deg = $&pm_ol_deg"
* the noise vectors need a full save list
save all
noise v(OUTP,OUTN) vid dec 20 100 10meg
setplot noise1
* 20 points a decade from 100 Hz: 1 kHz, 10 kHz, 100 kHz and 1 MHz are points 20, 40, 60, 80
let en = inoise_spectrum*1e9
let f = frequency
if abs(f[60]/1e5-1) > 1e-6
  echo "noise grid is not on 100 kHz"
  quit 1
end
let en_1k_nv = en[20]
let en_10k_nv = en[40]
let en_100k_nv = en[60]
let en_1m_nv = en[80]
echo "en_1k_nv = $&en_1k_nv"
echo "en_10k_nv = $&en_10k_nv"
echo "en_100k_nv = $&en_100k_nv"
echo "en_1m_nv = $&en_1m_nv"
* 1/f corner: first point, from the top down, where the density passes sqrt(2) times its 1 MHz value
let lim = en_1m_nv*sqrt(2)
let k = 80
while en[k] < lim
  let k = k - 1
end
let corner_1f_khz = f[k]/1e3
echo "corner_1f_khz = $&corner_1f_khz"
.endc
.end
