#!/usr/bin/env bash
# Build and run the test_controller testbench in Icarus
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/rtl"
mkdir -p "$build"

iverilog -g2012 -Wall -o "$build/test_controller_tb.vvp" \
    "$root/rtl/test_controller.sv" "$root/tests/rtl/test_controller_tb.sv" || exit 2

vvp -n "$build/test_controller_tb.vvp" > "$build/test_controller_tb.log" 2>&1
status=$?
grep -v '^[0-9]* passed, [0-9]* failed$' "$build/test_controller_tb.log"

# The summary goes last, because the tester reads the closing line.
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$build/test_controller_tb.log" | tail -n 1)
if [ -z "$summary" ]; then
    echo "0 passed, 1 failed"
    exit 1
fi
echo "$summary"
case "$summary" in
    *" 0 failed") [ "$status" -eq 0 ] || exit 1 ;;
    *) exit 1 ;;
esac
