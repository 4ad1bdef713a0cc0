# pacel_latch: a clocked pull-down write left one latch node slow

**Seen.** The first latch wrote Q/QB only through clocked NMOS pull-downs (a series stack gated by
CKB and by D or DB) into a weak cross-coupled keeper, and drove the VSWH output stages straight
from Q and QB. In a two-latch scratch deck at tt 27 C 1.8 V (six nfet_01v8 W=0.5 gates and 10 fF
per output, VSWH 1.15 V) the node going low fell in ~0.1 ns, but the node going high rose only
through the keeper's 0.42/0.5 PMOS, ~0.4 ns; the output it drives fell late, and CK-to-crossing
was 0.54 ns.

**Cause.** A ratioed latch writes one side only: the other side follows through the keeper,
which must stay weak for the write to win.

**Fix.** Both nodes are written at once from DT = D and DB = not D through PMOS pass gates on CK
(no local clock inverter), the keeper only holds, and buffers A = not QB, B = not Q keep the output
stages' gates off the latch nodes. Each output stage's pull-down sits in series with an interlock
gated by the other output, so the pair crosses near 1.0 V (VSWH 1.15 V) whatever the edge order.
Now (latch_tran, schematic, tt_27C_1v80): CK to crossing 390 ps, crossing 1.00 V.
