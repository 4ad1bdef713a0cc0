PACEL opamp_fbnet: R_f, C_f and the pole of pacel_fbnet (one side driven, the other idle), at the corner
* SUMP driven by a 1 A AC current (DC 0) with OUTP held at VSSA by 1 mOhm; the SUMN side is tied off.
* Figures: r_f_ohm (|Z| at 1 kHz), f_pole_mhz (|Z| down 3 dB), c_f_pf = 1/(2 pi R_f f_pole).
i1 0 SUMP dc 0 ac 1
rop OUTP 0 1m
xfb 0 SUMP OUTP SUMN 0 pacel_fbnet
rsn SUMN 0 1
.save v(SUMP)
.control
set num_threads=1
op
ac dec 100 1k 100meg
let z = mag(v(SUMP))
meas ac r_f_ohm find z at=1e3
let zh = r_f_ohm/sqrt(2)
meas ac f_pole_hz when z=zh
let f_pole_mhz = f_pole_hz/1e6
let c_f_pf = 1e12/(2*pi*r_f_ohm*f_pole_hz)
echo "f_pole_mhz = $&f_pole_mhz"
echo "c_f_pf = $&c_f_pf"
.endc
.end
