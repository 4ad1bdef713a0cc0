PACEL powerup: whole circuit (transistors) as VDDA ramps with PD low and the reference current late; output common mode
* Whole macro pacel_core in its SoC setting (benches/lib/bench_macro.spice), the encoder in d_cosim
* holding D = 63 and the clock running from t = 0. PD stays low. VDDA ramps from 0 to {vdd} over
* 1 us; the SoC's reference current stays at 0 until 1.2 us and then ramps to 10 uA over 0.2 us,
* so every bias arrives after the supply, the bleed sources and the op-amp in whatever order their
* own time constants give. Run to 4.5 us (the wake-up at D = 63 takes up to ~1.6 us).
* Figures (means over 4-4.5 us): ocm_err_mv, |(OUTP + OUTN)/2 - VOCM| (a start-up that latches the
* op-amp with both outputs high leaves hundreds of mV); vout_v, OUTP - OUTN, and vout_err_mv, its
* distance from the ideal: I_u (2D - 63) at D = 63 (I_u = IREF / 2, 315 uA at 10 uA) through the kit's own R_f (a second
* pacel_fbnet on ideal summing nodes, as in the sine bench), so a dead or latched macro that still
* holds its common mode fails here while the resistor corner does not; vocm_v, VOCM itself.
.param mode_hi=1 mode_lo=0 pd_start=0 t_release=1n t_vdda=1u t_iref=1.2u
.model pacel_cosim d_cosim simulation="$ROOT/build/cosim/pacel_cosim.so"
.include $ROOT/benches/lib/bench_macro.spice

* ---- ideal path at D = 63: I_u * (63 - 31.5) out of each side's R_f || C_f, I_u = IREF / 2 ----
vsid_p sid_p 0 0.65
vsid_n sid_n 0 0.65
bidp 0 oid_p i=0.5*i(viref)*31.5
bidn 0 oid_n i=-0.5*i(viref)*31.5
xfbid 0 sid_p oid_p sid_n oid_n pacel_fbnet

eout vout 0 OUTP OUTN 1
eid videal 0 oid_p oid_n 1
ecm vcmerr 0 vol='(v(OUTP) + v(OUTN))/2 - v(xdut.VOCM)'
.save v(vout) v(videal) v(vcmerr) v(xdut.VOCM)
.control
set num_threads=1
option klu
* Time step at most 0.5 ns: against 0.1 ns the same deck at ss_n40C_1v62 read ocm_err_mv 2.5070 and
* 2.5071, vout_err_mv 4.2657 and 4.2672, VOCM 0.65018 V both, in 771 against 1,185 CPU-seconds
* (ngspice with signoff's init, the reference of this tree, 2026-12-22)
tran 20p 4.5u 0 500p
meas tran cmerr avg v(vcmerr) from=4u to=4.5u
meas tran vo avg v(vout) from=4u to=4.5u
meas tran vid avg v(videal) from=4u to=4.5u
meas tran vocm_v avg v(xdut.VOCM) from=4u to=4.5u
let ocm_err_mv = abs(cmerr)*1e3
let vout_v = vo
let vout_err_mv = abs(vo - vid)*1e3
echo "ocm_err_mv = $&ocm_err_mv"
echo "vout_v = $&vout_v"
echo "vout_err_mv = $&vout_err_mv"
.endc
.end
