#!/bin/sh

out=build/logic
mkdir -p "$out" || exit 1

# COMPILE
iverilog -g2012 -I tests/logic -o "$out/fcount_tb.vvp" rtl/fcount.sv tests/logic/fcount_tb.sv || exit 1
iverilog -g2012 -I tests/logic -I model -o "$out/fcount_model_tb.vvp" rtl/fcount.sv model/belcross_model.sv tests/logic/fcount_model_tb.sv || exit 1
iverilog -g2012 -o "$out/fcount_reset_tb.vvp" rtl/fcount.sv tests/logic/fcount_reset_tb.sv || exit 1

# RUN
# The model runs on the plan's tank and on two inductances that take the
# carrier to 1.98 and 3.02 GHz. The runs are independent and go in parallel.
vvp -n "$out/fcount_tb.vvp" > "$out/fcount_tb.log" 2>&1 &
bench=$!
vvp -n "$out/fcount_model_tb.vvp" > "$out/model_plan.log" 2>&1 &
plan=$!
vvp -n "$out/fcount_model_tb.vvp" +inductance_h=2.61e-9 > "$out/model_low.log" 2>&1 &
low=$!
vvp -n "$out/fcount_model_tb.vvp" +inductance_h=1.47e-9 > "$out/model_high.log" 2>&1 &
high=$!
vvp -n "$out/fcount_reset_tb.vvp" > "$out/fcount_reset_tb.log" 2>&1 &
reset=$!

status=0
for run in "$bench fcount_tb" "$plan model_plan" "$low model_low" "$high model_high" "$reset fcount_reset_tb"; do
  set -- $run
  if ! wait "$1"; then
    cat "$out/$2.log" >&2
    status=1
  fi
done
[ "$status" -eq 0 ] || exit 1

# FIGURES
# Every bench log must end with its figure, and anything vvp reports as an
# error counts as a failure.
failures=0
for log in fcount_tb model_plan model_low model_high; do
  grep -E 'FAIL|ERROR|error' "$out/$log.log" >&2
  errors=$(grep -v '^FAIL' "$out/$log.log" | grep -c -E 'ERROR|error')
  line=$(grep -E '^failures = [0-9]+$' "$out/$log.log")
  if [ -z "$line" ]; then
    echo "logic: $log ended without its figure" >&2
    exit 1
  fi
  failures=$((failures + ${line#failures = } + errors))
done

# CARRIER RANGE
# The model runs together must reach the 2.0 to 3.0 GHz range of the carrier.
range=$(cat "$out/model_plan.log" "$out/model_low.log" "$out/model_high.log" | awk '
  /^carrier_low_mhz = / { if (low == "" || $3 < low) low = $3 }
  /^carrier_high_mhz = / { if (high == "" || $3 > high) high = $3 }
  END { if (low == "" || high == "") print "none"; else if (low <= 2000 && high >= 3000) print "covered"; else print low " to " high " MHz" }')
if [ "$range" = "none" ]; then
  echo "logic: a model run ended without its carrier range" >&2
  exit 1
fi
if [ "$range" != "covered" ]; then
  echo "FAIL: the model runs reach only $range, not 2000 to 3000 MHz" >&2
  failures=$((failures + 1))
fi

unknowns=$(grep -E '^reset_unknowns = [0-9]+$' "$out/fcount_reset_tb.log")
if [ -z "$unknowns" ]; then
  echo "logic: fcount_reset_tb ended without its figure" >&2
  exit 1
fi

echo "failures = $failures"
echo "$unknowns"
