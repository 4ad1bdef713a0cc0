# pacel_clkdrv: slow CLK-to-CKL delay with an hvt NAND pull-up

**Seen.** First sizing: NAND2 with 1.5 um pfet_01v8_hvt pull-ups and 1.5 um series NMOS, then an
8/3 um inverter on CKL. latch_tran (schematic, tt_27C_1v80): CLK pin to CKL falling 266 ps.

**Cause.** The hvt pull-up on CLK conducts only once CLK is ~0.9 V below VDDA, half-way through
the edge, and 1.5 um then lifted the buffer's ~15 fF gate slowly; the 3 um pull-down of CKL then
drove ~130 fF (22 latch CK inputs with their Miller charge, 30 fF of wire) from a slow gate.

**Fix.** NAND2 pull-ups 3 um pfet_01v8 (CKN rests high in power-down, so they never sit off
across VDDA), series NMOS 3 um, buffer 10 um hvt / 4 um. latch_tran: CLK to CKL 177 ps falling,
169 ps rising; CKL 90-10% 0.12 ns, 10-90% 0.17 ns. The rising delay eats into the latches' hold
margin: the data move ~1 ns after CLK rises, the latches close ~0.2 ns after it.

**Later.** The NAND2 moved onto VDDD ahead of a level shifter (PACEL notes, VDDD-level inputs); the
buffer's sizes stand, and CLK to CKL is now ~235 ps falling and ~340 ps rising at tt (first-cut deck).
