#!/usr/bin/env bash
# test_controller through the stock OpenROAD flow, then DRC, antennas and timing of the routed block
# usage: flow/run.sh [WORK_FOLDER], by default $SIGNOFF_DIR or else build/flow
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work" && work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

fail() {
    echo "flow: $*" >&2
    exit 1
}

# every file of the run stays under the work folder
export JULLOWPASS_ROOT=$root WORK_HOME=$work NUM_CORES=1
results=$work/results/sky130hd/test_controller/base
logs=$work/logs/sky130hd/test_controller/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx_dir=$PDK_ROOT/sky130A/libs.tech/openlane
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/check"
mkdir -p "$work/check"

# place and route
start=$(date +%s)
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" finish) \
    > "$work/flow.log" 2>&1 || fail "the OpenROAD flow failed, see $work/flow.log"
for file in 6_final.odb 6_final.gds; do
    [ -s "$results/$file" ] || fail "missing $results/$file"
done
echo "flow took $(( $(date +%s) - start )) s"

# routing DRC, the last count that the detailed router printed
route_log=$logs/5_2_route.log
[ -s "$route_log" ] || fail "missing $route_log"
route_drc=$(grep -oE 'Number of violations = [0-9]+' "$route_log" | tail -n 1 | grep -oE '[0-9]+$')
[ -n "$route_drc" ] || fail "no violation count in $route_log"

# antennas and timing, one corner in each OpenROAD session
run_openroad() {
    local name=$1
    shift
    (cd "$work/check" && env "$@" openroad -exit -no_init -threads 1 "$root/flow/check.tcl") \
        > "$work/check/$name.log" 2>&1 || fail "OpenROAD check $name failed, see $work/check/$name.log"
}
run_openroad slow CHECK_ODB="$results/6_final.odb" CHECK_LIB="$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib" \
    CHECK_RCX="$rcx_dir/rules.openrcx.sky130A.max.calibre" CHECK_SDC="$root/flow/constraint.sdc"
run_openroad fast CHECK_ODB="$results/6_final.odb" CHECK_LIB="$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
    CHECK_RCX="$rcx_dir/rules.openrcx.sky130A.min.calibre" CHECK_SDC="$root/flow/constraint.sdc"

# A slack of 1e30 or more means that no path was constrained.
figure() {
    local value
    value=$(grep -E "^$2 = " "$work/check/$1.log" | tail -n 1 | awk '{ print $3 }')
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $2 in $work/check/$1.log"
    awk -v v="$value" 'BEGIN { exit !(v > -1e6 && v < 1e6) }' || fail "$2 = $value in $work/check/$1.log"
    echo "$value"
}
antennas=$(grep -oE 'Found [0-9]+ net violations' "$work/check/slow.log" | grep -oE '[0-9]+')
[[ $antennas =~ ^[0-9]+$ ]] || fail "no antenna count in $work/check/slow.log"
setup_slow=$(figure slow setup_slack) || exit 1
hold_slow=$(figure slow hold_slack) || exit 1
setup_fast=$(figure fast setup_slack) || exit 1
hold_fast=$(figure fast hold_slack) || exit 1

# DRC of the final GDS with the kit's Magic deck
(cd "$work/check" && CHECK_GDS="$results/6_final.gds" magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$root/flow/drc.tcl" < /dev/null) \
    > "$work/check/drc.log" 2>&1 || fail "Magic DRC failed, see $work/check/drc.log"
gds_drc=$(figure drc drc_errors) || exit 1

echo "route_drc = $route_drc"
echo "antenna_violations = $antennas"
echo "gds_drc = $gds_drc"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "violations = $((route_drc + antennas + gds_drc))"
awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { printf "setup_slack_ns = %.3f\n", (a < b) ? a : b }'
awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { printf "hold_slack_ns = %.3f\n", (a < b) ? a : b }'
