#!/bin/sh

set -u

fail() {
  echo "flow: $*" >&2
  exit 1
}

root=$(pwd)
work=$root/build/flow
out=${SIGNOFF_DIR:-$work/run}
lib_dir=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx_dir=${PDK_ROOT:-}/sky130A/libs.tech/openlane
number='-?[0-9]+(\.[0-9]+)?'

# Yosys's abc hangs where TERM is unset and TMPDIR is long.
TMPDIR=/tmp
export TMPDIR

# TOOLS AND INPUTS
[ -f "$root/rtl/fcount.sv" ] && [ -f "$root/flow/config.mk" ] || fail "run from the project's root"
for tool in make openroad yosys klayout python3 timeout; do
  command -v "$tool" > /dev/null 2>&1 || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -f /opt/signoff/sdc.tcl ] || fail "/opt/signoff/sdc.tcl, which flow/fcount.sdc sources, is missing"
for file in "$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib" "$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
  "$rcx_dir/rules.openrcx.sky130A.max.calibre" "$rcx_dir/rules.openrcx.sky130A.min.calibre"; do
  [ -f "$file" ] || fail "$file is missing"
done

rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/run" "$work/flow_summary.txt" "$work/fcount.sv" || fail "cannot empty $work"
mkdir -p "$work" "$out" || fail "cannot make $work and $out"

results=$work/results/sky130hd/fcount/base
reports=$work/reports/sky130hd/fcount/base
logs=$work/logs/sky130hd/fcount/base

# FLOW
# The flow reads a copy of the RTL, named by its git blob in the record, so
# that an edit during the run can't mix two versions.
cp rtl/fcount.sv "$work/fcount.sv" || fail "cannot copy rtl/fcount.sv"
rtl_blob=$(git hash-object "$work/fcount.sv" 2> /dev/null) || rtl_blob=unknown
rtl=$(echo "$rtl_blob" | cut -c1-7)
head=$(git rev-parse --short HEAD 2> /dev/null) || head=unknown
start=$(date +%s)
timeout 1800 make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" FCOUNT_RTL="$work/fcount.sv" NUM_CORES=1 finish > "$out/flow.log" 2>&1
status=$?
if [ "$status" -ne 0 ]; then
  tail -30 "$out/flow.log" >&2
  [ "$status" -eq 124 ] && fail "the flow timed out after 30 minutes ($out/flow.log)"
  fail "the flow failed with status $status ($out/flow.log)"
fi
[ -s "$results/6_final.odb" ] || fail "no routed database $results/6_final.odb"
[ -s "$results/6_final.gds" ] || fail "no routed GDS $results/6_final.gds"

# TIMING
# Each corner in its own session: the slow library with the maximum RC
# rules, the fast library with the minimum ones.
for corner in slow fast; do
  if [ "$corner" = slow ]; then
    lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
    rcx=$rcx_dir/rules.openrcx.sky130A.max.calibre
  else
    lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
    rcx=$rcx_dir/rules.openrcx.sky130A.min.calibre
  fi
  FCOUNT_CORNER=$corner FCOUNT_ODB=$results/6_final.odb FCOUNT_LIB=$lib FCOUNT_RCX=$rcx \
    FCOUNT_SDC=$root/flow/fcount.sdc FCOUNT_OUT=$out \
    timeout 600 openroad -exit -no_init -no_splash "$root/flow/sta.tcl" > "$out/sta_$corner.log" 2>&1
  status=$?
  if [ "$status" -ne 0 ]; then
    tail -20 "$out/sta_$corner.log" >&2
    fail "timing at the $corner corner failed with status $status ($out/sta_$corner.log)"
  fi
  line=$(grep -E "^fcount_sta $corner setup_slack_ns=$number hold_slack_ns=$number\$" "$out/sta_$corner.log")
  [ -n "$line" ] || fail "no slack line in $out/sta_$corner.log"
  eval "setup_$corner=$(echo "$line" | sed -E 's/.*setup_slack_ns=([^ ]+).*/\1/')"
  eval "hold_$corner=$(echo "$line" | sed -E 's/.*hold_slack_ns=([^ ]+).*/\1/')"
done

# ROUTING
# The detailed router's count, from its metrics, its log and its report.
# The three must agree.
[ -f "$logs/5_2_route.json" ] || fail "no detailed routing metrics $logs/5_2_route.json"
[ -f "$logs/5_2_route.log" ] || fail "no detailed routing log $logs/5_2_route.log"
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed routing report $reports/5_route_drc.rpt"
metric=$(python3 -c '
import json, sys
value = json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]
if isinstance(value, bool) or not isinstance(value, int):
    sys.exit("not an integer: %r" % (value,))
print(value)
' "$logs/5_2_route.json") || fail "no violation count in $logs/5_2_route.json"
last=$(grep 'DRT-0199' "$logs/5_2_route.log" | tail -1)
logged=$(echo "$last" | sed -n -E 's/.*DRT-0199\] +Number of violations = ([0-9]+)\.$/\1/p')
[ -n "$logged" ] || fail "no violation count in the last DRT-0199 line of $logs/5_2_route.log: '$last'"
listed=$(grep -c -E '^ *violation type:' "$reports/5_route_drc.rpt")
if [ "$metric" != "$logged" ] || [ "$metric" != "$listed" ]; then
  fail "violation counts disagree: metrics $metric, log $logged, report $listed"
fi

# FIGURES
setup=$(awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { printf "%.4f", (a < b ? a : b) }')
hold=$(awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { printf "%.4f", (a < b ? a : b) }')
elapsed=$(($(date +%s) - start))
# The first two lines name the run and its figures; flow/plot.py draws them
# as the picture's title.
{
  echo "fcount rtl $rtl, flow/run.sh $(date -u '+%Y-%m-%d %H:%M') UTC"
  echo "setup $setup ns, hold $hold ns, $metric route violations"
  echo "rtl/fcount.sv: git blob $rtl_blob, HEAD $head"
  echo "flow and timing: $elapsed s"
  echo "slow (ss_100C_1v60, max RC): setup $setup_slow ns, hold $hold_slow ns"
  echo "fast (ff_n40C_1v95, min RC): setup $setup_fast ns, hold $hold_fast ns"
  echo "detailed routing violations: $metric"
} > "$work/flow_summary.txt" || fail "cannot write $work/flow_summary.txt"
[ "$out" = "$work/run" ] || cp "$work/flow_summary.txt" "$out/" || fail "cannot copy the summary to $out"
cat "$work/flow_summary.txt" >&2

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $metric"
