* bench_iref: the SoC's reference as the PACEL benches model it (not part of the IP).
* The datasheet's prescribed source: a reference voltage VREF = 0.500 V forced across R_ref, 32
* segments of res_high_po W = 2.85 um L = 12.46 um in series (each the geometry of R_f in pacel_fbnet,
* 1.562 kOhm at tt 27 C; 50.0 kOhm in all), so IREF = VREF / R_ref = 10.0 uA at tt and full scale,
* 64 units x IREF/2 x 2 R_f, goes as VREF x R_f / R_ref: the resistor corner and temperature cancel.
* The SoC forces VREF with an amplifier on the gate line of a cascoded PMOS mirror on VDDA, and the
* mirror's output device gives the current to the IREF pin: its reference side draws from a supply of
* its own (the SoC's reference block), only the output devices draw from VDDA, so a bench that measures
* VDDA counts the reference current whenever the macro's IREF path conducts (PACEL design review,
* DR-2). That supply is a ground-referenced VCVS that follows VDDA's pin voltage (erf), so a drop on
* VDDA moves both sides alike (an earlier form referred the VCVS to a second supply source; with it
* ngspice needed ~12x the Newton iterations a time point: PACEL notes, bench reference's VCVS).
* The amplifier and VREF are noiseless here; R_ref and the mirror devices are not.
* Ports: VDDA IREF (the output: 10 uA flows out of it into the macro's IREF pin).
* Parameters: i0, the reference at t = 0 as a fraction of VREF (1: steady from the operating point on;
* 0: a late reference), t_on, when it starts its 0.2 us ramp to VREF, and track (1: the prescribed
* source, VREF over R_ref; 0: VREF over an ideal 50 kOhm, 10.0 uA at every corner, for the benches that
* judge the macro's mirror from IREF = 10 uA; R_ref is then shorted).
.subckt bench_iref VDDA IREF i0=1 t_on=1n track=1
.param vref=0.5
erf vrs 0 VDDA 0 1
vref_src nref 0 pwl(0 {vref*i0} {t_on} {vref*i0} {t_on+0.2u} {vref})
* R_ref: 32 segments of R_f's geometry (track = 1), or the ideal rfix (track = 0)
rfix nr nrr {track > 0.5 ? 1m : 50k}
rsh nrr 0 {track > 0.5 ? 1e12 : 1m}
xrr0 nrr nr1 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr1 nr1 nr2 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr2 nr2 nr3 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr3 nr3 nr4 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr4 nr4 nr5 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr5 nr5 nr6 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr6 nr6 nr7 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr7 nr7 nr8 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr8 nr8 nr9 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr9 nr9 nr10 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr10 nr10 nr11 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr11 nr11 nr12 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr12 nr12 nr13 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr13 nr13 nr14 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr14 nr14 nr15 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr15 nr15 nr16 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr16 nr16 nr17 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr17 nr17 nr18 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr18 nr18 nr19 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr19 nr19 nr20 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr20 nr20 nr21 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr21 nr21 nr22 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr22 nr22 nr23 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr23 nr23 nr24 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr24 nr24 nr25 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr25 nr25 nr26 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr26 nr26 nr27 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr27 nr27 nr28 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr28 nr28 nr29 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr29 nr29 nr30 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr30 nr30 nr31 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
xrr31 nr31 0 0 sky130_fd_pr__res_high_po W=2.85 L=12.46 mult=1 m=1
* the amplifier: a gain of 1000 about an offset of 1 V below the supply (error ~0.1 mV, 0.02%), with a
* 10 MOhm, 20 pF pole (loop crossing ~1 MHz); it raises the mirror's gate line while the sensed
* voltage (R_ref's top, or rfix's drop) sits above VREF
esense nsense 0 nrr 0 {1 - track}
ecmp ncmp 0 nr nsense 1
vofs vrs nofs 1
eamp namp nofs ncmp nref 1000
ramp namp ndiode 10meg
cdec ndiode vrs 20p
* 10 uA for the cascodes' gate line (its value does not set IREF)
ibias_src ncg 0 pwl(0 {10u*i0} {t_on} {10u*i0} {t_on+0.2u} 10u)
* wide-swing cascoded mirror: the mirror pair xmd, xmo pfet_01v8 W=64 L=8 (512 um2 each, as the
* datasheet prescribes for the SoC's mirror: its output current's sigma 0.37% over 30 draws, against
* 1.36% at W=16 L=2; fs_mc at tt, 2026-12-24), cascodes xmdc, xmoc W=16 L=2; xmb (W=2.65 L=2, at 1/6
* of the cascodes' W/L) sets the cascodes' gate ~0.37 V (tt) below the mirror's V_SG, which leaves
* xmd and xmo 0.19-0.23 V of V_SD; xmdc feeds R_ref (its top at VREF = 0.5 V), xmoc the IREF pin
* (0.75 to 1.1 V)
xmb ncg ncg vrs vrs sky130_fd_pr__pfet_01v8 L=2 W=2.65 nf=1 ad=0.77 as=0.77 pd=6.88 ps=6.88 nrd=0.109 nrs=0.109 sa=0 sb=0 sd=0 mult=1 m=1
xmd nd1 ndiode vrs vrs sky130_fd_pr__pfet_01v8 L=8 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1
xmdc nr ncg nd1 vrs sky130_fd_pr__pfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xmo nc ndiode VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1
xmoc IREF ncg nc VDDA sky130_fd_pr__pfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
.ends bench_iref
