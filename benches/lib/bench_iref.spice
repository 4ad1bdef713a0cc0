* bench_iref: the SoC's reference as the PACEL benches model it (not part of the IP).
* A cascoded PMOS mirror on VDDA: its 10 uA reference diodes draw from a supply of their own (VREF,
* the SoC's reference block), and only the output devices draw from VDDA, so a bench that measures
* VDDA counts the reference current whenever the macro's IREF path conducts (PACEL design review,
* DR-2). The diodes' sources follow VDDA's pin voltage (erf, current from VREF), so a drop on VDDA
* moves both sides alike, and the cascodes hold the output device at the diode's drain voltage
* whatever the IREF pin sits at.
* Ports: VDDA VREF IREF (the output: 10 uA flows out of it into the macro's IREF pin).
* Parameters: i0, the reference current at t = 0 as a fraction of 10 uA (1: steady from the operating
* point on; 0: a late reference), and t_on, when it starts its 0.2 us ramp to 10 uA.
.subckt bench_iref VDDA VREF IREF i0=1 t_on=1n
erf vrs VREF VDDA VREF 1
* reference: 10 uA from the diodes, the bandgap-over-resistor current of the SoC
iref_src ncg 0 pwl(0 {10u*i0} {t_on} {10u*i0} {t_on+0.2u} 10u)
* diode and cascode diode, output and output cascode: pfet_01v8 W=16 L=2, V_ov ~0.15 V at 10 uA
xmd ndiode ndiode vrs vrs sky130_fd_pr__pfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xmdc ncg ncg ndiode vrs sky130_fd_pr__pfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xmo nc ndiode VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xmoc IREF ncg nc VDDA sky130_fd_pr__pfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
* the reference line's decoupling in the SoC
cdec ndiode vrs 2p
.ends bench_iref
