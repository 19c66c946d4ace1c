#!/bin/sh

out=build/logic
mkdir -p "$out" || exit 1

# COMPILE
iverilog -g2012 -o "$out/fcount_tb.vvp" rtl/fcount.sv tests/logic/fcount_tb.sv || exit 1
iverilog -g2012 -o "$out/fcount_reset_tb.vvp" rtl/fcount.sv tests/logic/fcount_reset_tb.sv || exit 1

# RUN
vvp -n "$out/fcount_tb.vvp" > "$out/fcount_tb.log" 2>&1 || { cat "$out/fcount_tb.log" >&2; exit 1; }
vvp -n "$out/fcount_reset_tb.vvp" > "$out/fcount_reset_tb.log" 2>&1 || { cat "$out/fcount_reset_tb.log" >&2; exit 1; }

# FIGURES
grep FAIL "$out/fcount_tb.log" >&2
failures=$(grep -E '^failures = [0-9]+$' "$out/fcount_tb.log")
unknowns=$(grep -E '^reset_unknowns = [0-9]+$' "$out/fcount_reset_tb.log")
if [ -z "$failures" ] || [ -z "$unknowns" ]; then
  echo "logic: a bench ended without its figure" >&2
  exit 1
fi
echo "$failures"
echo "$unknowns"
