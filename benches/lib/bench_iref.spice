* bench_iref: the SoC's reference as the PACEL benches model it (not part of the IP).
* A cascoded PMOS mirror on VDDA: its 10 uA reference diodes draw from a supply of their own (the
* SoC's reference block), and only the output devices draw from VDDA, so a bench that measures
* VDDA counts the reference current whenever the macro's IREF path conducts (PACEL design review,
* DR-2). That supply is a ground-referenced VCVS that follows VDDA's pin voltage (erf), so a drop on
* VDDA moves both sides alike, and the cascodes hold the output device at the diode's drain voltage
* whatever the IREF pin sits at. (An earlier form referred the VCVS to a second supply source; with
* it ngspice needed ~12x the Newton iterations a time point: PACEL notes, bench reference's VCVS.)
* Ports: VDDA IREF (the output: 10 uA flows out of it into the macro's IREF pin).
* Parameters: i0, the reference current at t = 0 as a fraction of 10 uA (1: steady from the operating
* point on; 0: a late reference), and t_on, when it starts its 0.2 us ramp to 10 uA.
.subckt bench_iref VDDA IREF i0=1 t_on=1n
erf vrs 0 VDDA 0 1
* reference: 10 uA into the mirror's diode, the bandgap-over-resistor current of the SoC, and a second
* 10 uA for the cascodes' gate line
iref_src ndiode 0 pwl(0 {10u*i0} {t_on} {10u*i0} {t_on+0.2u} 10u)
ibias_src ncg 0 pwl(0 {10u*i0} {t_on} {10u*i0} {t_on+0.2u} 10u)
* wide-swing cascoded mirror, pfet_01v8 W=16 L=2 (VSG ~1.2 V at 10 uA, tt): the diode xmd takes its
* gate from the cascode's drain, so no node sits below ground (ncg 0.08 V at ss -40 C 1.62 V, 0.32 V
* at tt); xmb at 1/6 of the width sets the cascodes' gate ~0.37 V (tt) below the diodes' V_SG, which
* leaves xmd and xmo 0.19-0.23 V of V_SD; output 10.00 uA from IREF = 0.75 to 1.1 V at every corner
xmb ncg ncg vrs vrs sky130_fd_pr__pfet_01v8 L=2 W=2.65 nf=1 ad=0.77 as=0.77 pd=6.88 ps=6.88 nrd=0.109 nrs=0.109 sa=0 sb=0 sd=0 mult=1 m=1
xmd nd1 ndiode vrs vrs sky130_fd_pr__pfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xmdc ndiode ncg nd1 vrs sky130_fd_pr__pfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xmo nc ndiode VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xmoc IREF ncg nc VDDA sky130_fd_pr__pfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
* the reference line's decoupling in the SoC
cdec ndiode vrs 2p
.ends bench_iref
