#!/usr/bin/env bash
# Run test_controller inside ngspice through d_cosim and check what comes back
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
bash "$root/rtl/build_cosim.sh" || exit 2
work="$root/build/cosim/check"
mkdir -p "$work"

# ngspice lowers the case of sim_args paths, so the object is linked into the run folder.
ln -sf ../test_controller.vvp "$work/test_controller.vvp"
sed 's|\$ROOT/build/cosim/test_controller.vvp|./test_controller.vvp|' \
    "$root/tests/rtl/cosim_check.sp" > "$work/cosim_check.sp"
(cd "$work" && ngspice -b cosim_check.sp > cosim_check.log 2>&1)
grep -E '^(kick_us|frame_us|count|span) = ' "$work/cosim_check.log"

# The 78 kHz stand-in gives a 4 us kick and a 20-bit frame. Its first counted
# change is at 49.8 us, and 80 changes 6.41 us apart end 506 cycles later.
read -r kick frame count span < <(awk '
    /^kick_us = /  { k = $3 } /^frame_us = / { f = $3 }
    /^count = /    { c = $3 } /^span = /     { s = $3 }
    END { print k, f, c, s }' "$work/cosim_check.log")
passed=0
failed=0
for check in "kick $kick 4" "frame $frame 20" "count $count 80" "span $span 506"; do
    set -- $check
    if awk -v got="$2" -v want="$3" 'BEGIN { exit !(got != "" && got - want < 0.01 && want - got < 0.01) }'; then
        passed=$((passed + 1))
    else
        echo "FAIL $1: got '$2', expected $3"
        failed=$((failed + 1))
    fi
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
