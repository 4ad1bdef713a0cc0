# pacel_encoder: set flops and output buffers overran the latches' setup

**Seen.** The first pass of the stock flow (slow corner ss 100 C 1.60 V, default synthesis)
missed setup at the outputs by 0.14 ns after clock-tree synthesis. On e2[5] the clock tree took
0.54 ns, the set flop (dfstp_1) 1.17 ns and the output buffer (buf_6) 0.24 ns, so the enable
arrived at 1.95 ns. The 6 ns setup before the latches' falling edge leaves 1.81 ns.

**Cause.** The bits of e1/e2 that reset to the mid-scale pattern were mapped to set flops, which
are slow at the slow corner. A check of the single cells into 30 fF also showed that the kit's
slow views are slower cold than hot at 1.60 V (dfstp_1 1.56 ns at -40 C, 1.31 ns at 100 C;
dfrtp_1 0.97 and 0.92 ns), so ss 100 C 1.60 V was not the slowest corner.

**Fix.** The slow corner is now ss -40 C 1.60 V. The set flops are on the flow's don't-use list,
so synthesis builds them from reset flops with an inverter on each side. The outputs are not
buffered, and the last gate drives the wire to the latch row. After routing (flow bench, 5% derate,
50% core utilisation) the worst output is e2[8], with 0.54 ns of clock tree and 1.10 ns in a
dfrtp_1 that drives the 30 fF load itself, which gives 0.18 ns of setup slack at the slow corner.
