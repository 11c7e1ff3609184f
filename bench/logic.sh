#!/usr/bin/env bash
# test_controller around the real-number model at each corner's parameters, and its reset test
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

fail() {
    echo "logic: $*" >&2
    exit 1
}

corners="typical slow_cold fast_hot"
for file in rtl/test_controller.sv model/jullowpass.sv tests/rtl/logic_model_tb.sv tests/rtl/logic_reset_tb.sv; do
    [ -s "$root/$file" ] || fail "missing $file"
done
for corner in $corners; do
    [ -s "$root/model/params/$corner.txt" ] || fail "missing model/params/$corner.txt"
done

# build
iverilog -g2012 -Wall -o "$work/logic_model_tb.vvp" "$root/rtl/test_controller.sv" \
    "$root/model/jullowpass.sv" "$root/tests/rtl/logic_model_tb.sv" > "$work/compile_model.log" 2>&1 \
    || { cat "$work/compile_model.log" >&2; fail "the model bench did not compile"; }
iverilog -g2012 -Wall -o "$work/logic_reset_tb.vvp" "$root/rtl/test_controller.sv" \
    "$root/tests/rtl/logic_reset_tb.sv" > "$work/compile_reset.log" 2>&1 \
    || { cat "$work/compile_reset.log" >&2; fail "the reset test did not compile"; }

# the model bench, one run for each corner's parameter file
failures=0
for corner in $corners; do
    log=$work/model_$corner.log
    (cd "$work" && vvp -n logic_model_tb.vvp "+model_params=$root/model/params/$corner.txt") > "$log" 2>&1 \
        || { tail -n 20 "$log" >&2; fail "the model bench stopped at $corner, see $log"; }
    count=$(grep -E '^failures = [0-9]+$' "$log" | tail -n 1 | awk '{ print $3 }')
    [ -n "$count" ] || fail "no failure count at $corner, see $log"
    grep -E '^(PASS|FAIL|  FAIL)' "$log" | sed "s/^/$corner: /"
    failures=$((failures + count))
done

# reset test
log=$work/reset.log
(cd "$work" && vvp -n logic_reset_tb.vvp) > "$log" 2>&1 \
    || { tail -n 20 "$log" >&2; fail "the reset test stopped, see $log"; }
grep -E '^  unknown output' "$log" | head -n 20
unknown=$(grep -E '^unknown_outputs = [0-9]+$' "$log" | tail -n 1 | awk '{ print $3 }')
[ -n "$unknown" ] || fail "no unknown output count, see $log"

echo "failures = $failures"
echo "unknown_outputs = $unknown"
