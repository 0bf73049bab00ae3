#!/usr/bin/env bash
# Route wrc_tot_counter through the stock OpenROAD flow and print its figures
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
design=wrc_tot_counter
platform=sky130hd
cores=2

fail() {
  echo "flow: $1" >&2
  exit 1
}

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
for tool in make yosys openroad python3 flock; do
  command -v "$tool" >/dev/null || fail "missing tool $tool"
done

# Yosys's abc hangs when TMPDIR is a long path
export TMPDIR=/tmp

results=$work/results/$platform/$design/base
logs=$work/logs/$platform/$design/base
reports=$work/reports/$platform/$design/base
flow=(make -f "$FLOW_HOME/Makefile" --no-print-directory
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=$cores)

# One run at a time
# A second run waits, because every run rebuilds the same folder.
mkdir -p "$work"
exec 9>"$work/.lock"
flock -w 1800 9 || fail "another run has held $work for 30 minutes"

# The flow drops scratch files into the folder it runs in
cd "$work"

# Fresh run from the RTL
for kind in results logs reports objects; do
  rm -rf "${work:?}/$kind/$platform/$design"
done
rm -f "$work/flow.log" "$work/timing.log"

start=$SECONDS
"${flow[@]}" finish >"$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  fail "a flow step failed, see $work/flow.log"
}
flow_seconds=$((SECONDS - start))

# Final timing
libraries() {
  local files
  files=$("${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p")
  [ -n "$files" ] || fail "config.mk gives no $1"
  echo "$files"
}
slow_libraries=$(libraries SLOW_LIB_FILES)
fast_libraries=$(libraries FAST_LIB_FILES)
FLOW_RESULTS=$results FLOW_SDC=$root/flow/$design.sdc \
SLOW_LIB_FILES=$slow_libraries FAST_LIB_FILES=$fast_libraries \
  openroad -exit -no_init -threads $cores "$root/flow/timing.tcl" >"$work/timing.log" 2>&1 || {
  tail -n 20 "$work/timing.log" >&2
  fail "the final timing failed, see $work/timing.log"
}

if [ -n "${SIGNOFF_DIR:-}" ]; then
  cp "$work/timing.log" "$reports/6_finish.rpt" "$reports/5_route_drc.rpt" "$SIGNOFF_DIR/"
fi

# Figures
echo "flow: ${flow_seconds} s, results in $results" >&2
grep '^design: ' "$work/timing.log" >&2 || fail "the final timing gives no design size"
cd "$root"
python3 -m wradcount.flow \
  --timing "$work/timing.log" \
  --drc "$reports/5_route_drc.rpt" \
  --route-log "$logs/5_2_route.log" \
  --metrics "$logs/6_report.json"
