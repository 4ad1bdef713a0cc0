PACEL wakeup at D = 32: whole circuit (transistors) from power-down, PD released at 0.5 us, output settling
* Whole macro pacel_core in its SoC setting (benches/lib/bench_macro.spice), the encoder in d_cosim
* holding D = 32; the measurement is benches/lib/bench_wake.spice. t_wake_us: time from the release
* until OUTP, OUTN and OUTP - OUTN each stay within 1% of full scale (10 mV) of their final values
* (benches/pacel_meas.py settle, the latest of the three).
.param mode_hi=0 mode_lo=1
.model pacel_cosim d_cosim simulation="$ROOT/build/cosim/pacel_cosim.so"
.include $ROOT/benches/lib/bench_wake.spice
.end
