# Benches: the ideal path kept a fixed 5 uA unit after the reference began to track R_f

**Seen.** After the prescribed reference (VREF over R_ref, so IREF follows the resistor corner),
powerup at ss_n40C_1v62 and ff_85C_1v98 read vout_err_mv 54.8 and 55.9 against at most 10
(`signoff sim`, 2026-12-24): OUTP - OUTN 0.488 and 0.491 V, the ideal 0.543 and 0.435 V.

**Cause.** The ideal path of the power-up and sine benches drove the kit's own R_f with a fixed
5 uA a unit. With a fixed IREF that cancelled the resistor corner; with a tracking IREF the macro's
output no longer moves with the corner while the ideal still did.

**Fix.** bench_macro passes the reference through a zero-volt source (viref), and both ideal paths
take I_u = i(viref) / 2, the reference the macro itself receives. powerup at ff_85C_1v98 then read
vout_err_mv 1.056 (`signoff sim`, 2026-12-24).
