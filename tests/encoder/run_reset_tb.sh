#!/usr/bin/env bash
# Icarus reset test of the encoder; prints unknown_outputs and unknown_state_bits only if the test
# ran to its end.
set -euo pipefail
cd "$(dirname "$0")/../.."
out="${SIGNOFF_DIR:-build/encoder_reset}"
mkdir -p "$out"
rm -f "$out/reset_tb.vvp" "$out/reset_tb.log"

iverilog -g2012 -Wall -Wno-timescale -o "$out/reset_tb.vvp" rtl/pacel_encoder.sv tests/encoder/reset_tb.sv >&2
vvp -n "$out/reset_tb.vvp" > "$out/reset_tb.log" 2>&1 || { tail -20 "$out/reset_tb.log" >&2; exit 1; }
grep -q '^reset test done' "$out/reset_tb.log" || { tail -20 "$out/reset_tb.log" >&2; echo "reset test did not finish" >&2; exit 1; }
grep -v -E '^unknown_(outputs|state_bits) = ' "$out/reset_tb.log" | tail -20 >&2
grep -E '^unknown_outputs = [0-9]+$' "$out/reset_tb.log"
grep -E '^unknown_state_bits = [0-9]+$' "$out/reset_tb.log"
