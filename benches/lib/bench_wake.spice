* bench_wake: the wake-up measurement shared by the decks wakeup (D = 32) and wakeup63 (D = 63).
* The including deck sets .param mode_hi mode_lo (the code). From a power-down operating point,
* clock running, IREF from a PMOS mirror on VDDA; PD falls at 0.5 us; run to 3 us.
* Figures: i_pd_ua, the mean VDDA current over 0.2-0.5 us in power-down; vout_final, the mean of
* OUTP - OUTN over 2.5-3 us; wake.txt (OUTP, OUTN, OUTP - OUTN) for benches/pacel_meas.py settle,
* whose t_wake_us is the latest of the three to stay within 10 mV of its own final value. In
* power-down the outputs sit at VSSA, so OUTP and OUTN must climb to VOCM: at D = 32 the
* difference alone never leaves its band.
.param pd_start=1 t_release=0.5u t_vdda=0 t_iref=0
.include bench_macro.spice

eout vout 0 OUTP OUTN 1
.save v(OUTP) v(OUTN) v(vout) i(vdda)
.control
set num_threads=1
option klu
* time step at most 0.5 ns: against 0.1 ns, wakeup63 at ff_85C_1v98 gave the same t_wake_us (1.5871)
* and i_pd_ua within 0.12% (1.3476 against 1.3492) in 743 instead of 1,288 CPU-s (signoff sim, 2026-12-22)
tran 50p 3u 0 500p
meas tran ipd avg i(vdda) from=0.2u to=0.5u
let i_pd_ua = -ipd*1e6
echo "i_pd_ua = $&i_pd_ua"
meas tran vout_final avg v(vout) from=2.5u to=3u
wrdata wake.txt v(OUTP) v(OUTN) v(vout)
.endc
