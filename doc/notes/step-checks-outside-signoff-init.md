# Time-step checks run outside signoff's start-up file compared another circuit

**Seen.** Copies of `signoff sim` run folders, run again by hand with one largest time step changed,
seemed to show the benches' own steps as outliers: sine 0.7536% FS at 50 ps against 0.8187 in the
run folder (100 ps), a latch_skew_mc sample 11.4 ps at 2 and 20 ps against 16.63 (10 ps), the model's
transistor ramp 0.648% FS against 0.277 (100 ps), and the op-amp's step run 4.8 mV from its own
run (2026-12-22). None of this was committed.

**Cause.** signoff runs ngspice with its own start-up file (SPICE_USERINIT_DIR: `set
ngbehavior=hsa`, `set numdgt=10` and others); the copies ran without it ("No compatibility mode
selected" in their logs), so the kit's models were read differently and the data files carried
fewer digits. Run again with that start-up file, the same copies agree with the run folders: the
latch sample 16.62 ps at 2 ps, 16.63 at 10 ps, 16.75 at 20 ps; the op-amp's step run within 0.1 mV
of 10 ps at 50 ps, the same fit.

**Fix.** A hand-run copy of a deck takes the run's own start-up file: `SPICE_USERINIT_DIR=
build/signoff/CONFIG.sim.BENCH/spice ngspice -b run.sp`, and its log must say "Compatibility modes
selected: hs a".
