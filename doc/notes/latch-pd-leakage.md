# pacel_latch, pacel_clkdrv: pfet_01v8 leaks too much for the power-down budget

**Seen.** A single-device deck (W=1 L=0.15, V_GS = 0, |V_DS| = 1.98 V, ff 85 C): pfet_01v8 leaks
57 nA/um, pfet_01v8_hvt 0.09 nA/um, nfet_01v8 0.05 nA/um. In power-down the latches sit static
with one PMOS off across VDDA in each complementary pair of inverters (~4.4 um a latch), and the
clock buffer's 10 um pull-up is off with CKL low; with pfet_01v8 that is ~6 uA against a budget of
0.6 uA for the latches and the clock.

**Cause.** The kit's standard-Vt PMOS has a low threshold at the fast corner; the standard cells
use pfet_01v8_hvt for this reason.

**Fix.** Every PMOS that can sit off across VDDA in power-down is pfet_01v8_hvt (data inverters,
keeper, buffers, PD inverter, clock buffer pull-up). Three kinds stay pfet_01v8 for speed, each
because it cannot leak then: the latch pass gates (CKL rests low in power-down, both ends at one
level), the output pull-ups on VSWH (gate at VDDA, 0.65 V above their source: 2 pA at ff 85 C)
and the NAND2 pull-ups of the clock gate (on in power-down). latch_pd at tt_27C_1v80 gives
0.0031 uA; the ff 85 C figure has not been run.
