PACEL pd_current: whole circuit (transistors) in power-down, clock running, the supply currents
* Whole macro pacel_core in its SoC setting (benches/lib/bench_macro.spice), the encoder in d_cosim
* (D = 32), PD high from the start and never released: the power-down phase of the wake-up decks
* alone, a sixth of their length. VDDA and VDDD each through their own source impedance; run with
* --at vddd=... to put the encoder's supply on either side of VDDA.
* Figures: i_pd_ua, the mean VDDA current over 0.2-0.5 us (as the wake-up decks read it);
* i_pd_vddd_ua, the mean current the macro draws from VDDD over the same time (the level shifters'
* input side; the encoder in d_cosim draws nothing from the node).
.param mode_hi=0 mode_lo=1 pd_start=1 t_release=1 t_vdda=0 t_iref=0
.model pacel_cosim d_cosim simulation="$ROOT/build/cosim/pacel_cosim.so"
.include $ROOT/benches/lib/bench_macro.spice
.save i(vdda) i(vdig)
.control
set num_threads=1
option klu
* time step at most 0.5 ns, as in bench_wake
tran 50p 0.5u 0 500p
meas tran ipd avg i(vdda) from=0.2u to=0.5u
meas tran ipdd avg i(vdig) from=0.2u to=0.5u
let i_pd_ua = -ipd*1e6
let i_pd_vddd_ua = -ipdd*1e6
echo "i_pd_ua = $&i_pd_ua"
echo "i_pd_vddd_ua = $&i_pd_vddd_ua"
.endc
.end
