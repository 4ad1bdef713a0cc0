# Op-amp: DC gain short of 70 dB in the first cut

**Seen.** First cut of pacel_opamp (lvt input pair 100/0.5 um, regular-Vt PMOS cascodes 80/0.35 um with
their n-well on TAIL, NMOS loads 16/2 um, no NMOS cascode): loop gain at 1 kHz 66.6 dB at code 32
(quick ngspice deck, tt 27 C 1.8 V, stand-in array sources). Target 70 dB.

**Cause.** The input pair sat at V_SD 0.125 V against V_dsat 0.110 V: the cascode's V_SG (1.01 V, raised
by its n-well on TAIL) left the pair's drain too close to TAIL. The pair's g_ds (135 uS) cut the
cascode's output resistance to ~0.3 MOhm, and the loads (0.42 MOhm) set the rest: stage 1 gave ~40 dB.

**Fix.** Input pair L = 1 um (V_SG up 0.09 V: V_SD 0.21 V, 80 mV above V_dsat), cascodes 120/0.35 um, and
NMOS cascodes on the loads (16/0.5 um, gate VNC from a 1/8 um diode on 5 uA). DC loop gain now 80.0 dB
(codes 0, 63) to 82.5 dB (code 32); benches opamp_loops and loops, schematic, tt_27C_1v80.
