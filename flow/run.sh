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

# FIGURES
for value in "$violations" "${setup[@]}" "${hold[@]}"; do
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "a figure could not be read"
done
worst() { printf '%s\n' "$@" | sort -g | head -n 1; }
echo "route_violations = $violations"
echo "setup_slack_ns = $(worst "${setup[@]}")"
echo "hold_slack_ns = $(worst "${hold[@]}")"
