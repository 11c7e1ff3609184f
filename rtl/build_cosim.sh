#!/usr/bin/env bash
# Compile test_controller for ngspice's d_cosim (Icarus through ivlng)
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$root/build/cosim"

# One top module only, because ivlng takes the first root scope as the device.
iverilog -g2012 -s test_controller -o "$root/build/cosim/test_controller.vvp" \
    "$root/rtl/test_controller.sv"

# ngspice finds ivlng.so, ivlng.vpi and libvvp.so in its own library folder.
libdir=$(dirname "$(command -v ngspice)")/../lib/ngspice
for file in ivlng.so ivlng.vpi libvvp.so; do
    if [ ! -e "$libdir/$file" ]; then
        echo "missing $libdir/$file: ngspice was built without Icarus co-simulation" >&2
        exit 1
    fi
done
