#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/work/flow}")
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs")
results=$work/orfs/results/sky130hd/prism_sar/base
export TMPDIR=/tmp

fail() { echo "flow: $*" >&2; exit 1; }

# STOCK FLOW
rm -rf "$work/orfs"
mkdir -p "$work/orfs"
if ! (cd "$work" && "${orfs[@]}" NUM_CORES="${NUM_CORES:-2}") > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    fail "the OpenROAD flow stopped, see $work/flow.log"
fi

# ROUTING VIOLATIONS
# The report lists each violation and is empty when there are none, so its count is
# checked against the router's own last count in the log.
drc=$work/orfs/reports/sky130hd/prism_sar/base/5_route_drc.rpt
route_log=$work/orfs/logs/sky130hd/prism_sar/base/5_2_route.log
[[ -f $drc && -f $route_log ]] || fail "no routing report in $work/orfs"
violations=$(grep -c '^violation type' "$drc" || true)
last=$(grep -o 'Number of violations = [0-9]*' "$route_log" | tail -n 1 | grep -o '[0-9]*$' || true)
[[ $violations == "$last" ]] || fail "the routing report counts $violations violations, the router's log '$last'"

# TIMING AT EACH CORNER
setup=() hold=()
for corner in slow fast; do
    lib=$(cd "$work" && "${orfs[@]}" -s "print-${corner^^}_LIB_FILES" | sed -n 's/^[A-Z_]*: //p')
    [[ -f $lib ]] || fail "no Liberty for the $corner corner"
    log=$work/timing_$corner.log
    CORNER_LIB=$lib RESULTS=$results SDC=$root/flow/prism_sar.sdc \
        openroad -no_splash -exit "$root/flow/timing.tcl" > "$log" 2>&1 \
        || fail "timing at the $corner corner stopped, see $log"
    if grep -q '^\[ERROR' "$log"; then fail "errors in $log"; fi
    setup+=("$(awk '$1 == "setup_slack" { print $2 }' "$log")")
    hold+=("$(awk '$1 == "hold_slack" { print $2 }' "$log")")
done

# CLOCK TO OUTPUT
# The typical view is timed for this table only, and its slacks are no figures. A row holds the
# latest bit of an output among those launched by one clock edge.
typical=$(dirname "$lib")/sky130_fd_sc_hd__tt_025C_1v80.lib
[[ -f $typical ]] || fail "no Liberty for the typical view"
CORNER_LIB=$typical RESULTS=$results SDC=$root/flow/prism_sar.sdc \
    openroad -no_splash -exit "$root/flow/timing.tcl" > "$work/timing_typical.log" 2>&1 \
    || fail "timing at the typical view stopped, see $work/timing_typical.log"
awk '
    FNR == 1 { view++ }
    $1 == "clock_to_output" {
        name = $2; sub(/\[.*/, "", name)
        key = name " " $3
        if (!(key in order)) { order[key] = ++rows; keys[rows] = key }
        if (!((key, view) in delay) || $4 > delay[key, view]) delay[key, view] = $4
    }
    END {
        printf "%-10s %-7s %8s %8s %8s\n", "output", "launch", "slow_ns", "fast_ns", "typ_ns"
        for (i = 1; i <= rows; i++) {
            split(keys[i], part, " ")
            printf "%-10s %-7s %8.3f %8.3f %8.3f\n", part[1], part[2], delay[keys[i], 1], delay[keys[i], 2], delay[keys[i], 3]
        }
    }' "$work/timing_slow.log" "$work/timing_fast.log" "$work/timing_typical.log" > "$work/clock_to_output.txt"
[[ $(wc -l < "$work/clock_to_output.txt") -gt 1 ]] || fail "no clock-to-output delays in the timing logs"

# FIGURES
for value in "$violations" "${setup[@]}" "${hold[@]}"; do
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "a figure could not be read"
done
worst() { printf '%s\n' "$@" | sort -g | head -n 1; }
echo "route_violations = $violations"
echo "setup_slack_ns = $(worst "${setup[@]}")"
echo "hold_slack_ns = $(worst "${hold[@]}")"
