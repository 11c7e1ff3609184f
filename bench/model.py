"""Real-number model against the transistors, with its parameters from block runs at the same corner."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from common import ROOT, corner, emit, load_filter, percent, response, set_conditions, trim_search
from measure.conductance import limit_amplitude, odd_polynomial, small_signal
from measure.icarus import compile_model, model_gain_db, write_params
from measure.netlist import element_value, subcircuit
from measure.response import (
    MeasurementError, attenuation_db, passband_edge, ripple_db,
)
from measure.spice import read_wrdata, run_deck

CODE = 8
PHASE_HZ = 100e3
FIT_SPAN = 0.25
KICK_LENGTH = 4e-6

# supply, reference and bias as in the cell bench, one cell's inputs from vdiff about vcm and its outputs held at vcm
CELL_FIXTURE = """
Vsupply vdd 0 {{vdd}}
Iref vdd iref 1u
Xbias vdd 0 iref low low vcm vbn vbp vbc vbk vbq bias_generator
Ecommon common 0 vcm 0 1
Vhigh high 0 {{vdd}}
Vlow low 0 0
Vdiff diff 0 dc 0 ac 1
Ep ip common diff 0 0.5
En in common diff 0 -0.5
Vop op common 0
Von on common 0
"""

# The cell alone at every code, its code set on the bit sources. ngspice's HSPICE mode solves
# each point of a DC sweep from scratch, at a cost that grows with the circuit, so the cells
# for the output admittance are in a deck of their own.
CODES = CELL_FIXTURE + """
Ebit0 bit0 0 high 0 0
Ebit1 bit1 0 high 0 0
Ebit2 bit2 0 high 0 0
Ebit3 bit3 0 high 0 0
Xcell vdd 0 ip in op on vbn vbn vbp vbc high bit0 bit1 bit2 bit3 transconductor
.control
set num_threads=1
{runs}
.endc
.end
"""

CODE_RUN = """
alter ebit0 gain={bit0}
alter ebit1 gain={bit1}
alter ebit2 gain={bit2}
alter ebit3 gain={bit3}
ac lin 1 1 1
let k0_{code} = real((i(vop)-i(von))/2)
echo "k0_{code} = $&k0_{code}"
dc vdiff -{span:g} {span:g} 0.01
let curve = (i(vop)-i(von))/2
wrdata gm_curve_{code}.txt curve
"""

# The middle code's excess phase and capacitances, and the output admittance with the cell on and off.
# Test mode switches four cells off (en low) on nodes that keep their common mode, so the off cell's
# capacitances are taken the same way, one copy for its inputs and one for its outputs.
MIDDLE = CELL_FIXTURE + """
Xcell vdd 0 ip in op on vbn vbn vbp vbc high {bits} transconductor
Vop_on op_on common 0 ac 0.5
Von_on on_on common 0 ac -0.5
Xon vdd 0 common common op_on on_on vbn vbn vbp vbc high low low low high transconductor
Vop_off op_off common 0 ac 0.5
Von_off on_off common 0 ac -0.5
Xoff vdd 0 common common op_off on_off vbn vbn vbp vbc low low low low high transconductor
Ep_off ip_off common diff 0 0.5
En_off in_off common diff 0 -0.5
Xoff_input vdd 0 ip_off in_off common common vbn vbn vbp vbc low low low low high transconductor
.control
set num_threads=1
ac lin 1 1 1
let g_out = real((i(von_on)-i(vop_on))/2)
let g_out_off = real((i(von_off)-i(vop_off))/2)
echo "g_out = $&g_out"
echo "g_out_off = $&g_out_off"
ac lin 1 {phase_hz:g} {phase_hz:g}
let excess_phase = -phase((i(vop)-i(von))/2)
let c_in = -imag(i(ep))/(2*pi*{phase_hz:g}*0.5)
let c_out = imag((i(von_on)-i(vop_on))/2)/(2*pi*{phase_hz:g}*0.5)
let c_in_off = -imag(i(ep_off))/(2*pi*{phase_hz:g}*0.5)
let c_out_off = imag((i(von_off)-i(vop_off))/2)/(2*pi*{phase_hz:g}*0.5)
echo "excess_phase = $&excess_phase"
echo "c_in = $&c_in"
echo "c_out = $&c_out"
echo "c_in_off = $&c_in_off"
echo "c_out_off = $&c_out_off"
.endc
.end
"""


def figures(log, names):
    """name = value lines printed by a deck; every one asked for must be there and finite."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+) = (\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise MeasurementError(f"the deck printed no value for {' '.join(missing)}")
    return {name: found[name] for name in names}


def deck(title, body):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def reused(name):
    """A block bench's deck body, less its title line, for this bench's own run."""
    lines = (ROOT / "bench" / name).read_text().splitlines()
    return "\n".join(lines[1:])


def transconductor():
    runs = "".join(CODE_RUN.format(code=code, span=FIT_SPAN, **{f"bit{bit}": code >> bit & 1 for bit in range(4)})
                   for code in range(16))
    log = run_deck("model_transconductor", deck("jullowpass model bench, transconductor at every code",
                                                CODES.format(runs=runs)))
    found = figures(log, [f"k0_{code}" for code in range(16)])
    values = {f"k0_code{code}": found[f"k0_{code}"] for code in range(16)}

    bits = " ".join("high" if CODE >> bit & 1 else "low" for bit in range(4))
    log = run_deck("model_transconductor_middle", deck("jullowpass model bench, transconductor at the middle code",
                                                       MIDDLE.format(bits=bits, phase_hz=PHASE_HZ)))
    values.update(figures(log, ["g_out", "g_out_off", "excess_phase", "c_in", "c_out", "c_in_off", "c_out_off"]))

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for code in range(16):
        voltage, (current,) = read_wrdata(folder / f"gm_curve_{code}.txt", 1)
        linear, cubic = odd_polynomial(voltage, current, FIT_SPAN)
        if abs(linear / values[f"k0_code{code}"] - 1) > 0.02:
            raise MeasurementError(f"code {code}: DC slope {linear:.4g} S against {values[f'k0_code{code}']:.4g} S in AC")
        values[f"k2_code{code}"] = cubic
    return values


def capacitors():
    log = run_deck("model_capacitors", deck("jullowpass model bench, capacitor array", reused("capacitors.sp")))
    found = figures(log, ["c_node1_pf", "c_node2_pf", "c_node3_pf", "c_bridge_pf"])
    values = {f"c_array{node}": found[f"c_node{node}_pf"] * 1e-12 for node in (1, 2, 3)}
    values["c_bridge"] = found["c_bridge_pf"] * 1e-12

    # routing between blocks from the top netlist, output load from the fixture
    top = "\n".join(subcircuit((ROOT / "spice" / "jullowpass.spice").read_text(), "jullowpass_core"))
    for node in (1, 2, 3):
        values[f"c_wire{node}"] = (element_value(top, f"cw_n{node}p") + element_value(top, f"cw_n{node}n")) / 2
    fixture = (ROOT / "bench" / "filter_fixture.spice").read_text()
    values["c_load"] = (element_value(fixture, "cload_p") + element_value(fixture, "cload_n")) / 2
    return values


def kick():
    log = run_deck("model_kick", deck("jullowpass model bench, kick source", reused("kick.sp")))
    found = figures(log, ["kick_charge_pc"])
    voltage, (current,) = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "kick_curve.txt", 1)
    return {
        "kick_current": found["kick_charge_pc"] * 1e-12 / KICK_LENGTH,
        "kick_conductance": small_signal(voltage, current),
        "kick_limit": limit_amplitude(voltage, current),
    }


def comparator():
    log = run_deck("model_comparator", deck("jullowpass model bench, comparator", reused("comparator.sp")))
    found = figures(log, ["trip_high_mv", "trip_low_mv", "delay_rise_ns", "delay_fall_ns"])
    return {
        "trip_high": found["trip_high_mv"] * 1e-3,
        "trip_low": found["trip_low_mv"] * 1e-3,
        "delay_rise": found["delay_rise_ns"] * 1e-9,
        "delay_fall": found["delay_fall_ns"] * 1e-9,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)
    vdd, temp = corner()
    label = os.environ.get("SIGNOFF_CORNER", "corner")

    # block runs
    values = {}
    for block in (transconductor, capacitors, kick, comparator):
        values.update(block())
    params = folder / "params.txt"
    write_params(params, values, f"model parameters from the model bench's block runs at {label}")
    for name, value in values.items():
        print(f"parameter {name} {value:.6g}")

    # whole filter on transistors, then the model on the same frequencies
    simulator = load_filter("vsig sig 0 dc 0 ac 1")
    trimmed, _ = trim_search(simulator)
    set_conditions(simulator, vdd, temp, code=CODE)
    freq, transistor_gain = response(simulator, per_decade=100)
    transistor_edge = passband_edge(freq, transistor_gain)

    vvp = compile_model(folder)
    model_gain = model_gain_db(vvp, params, folder, f"impulse_code{CODE}", CODE, freq)
    model_edge = passband_edge(freq, model_gain)
    np.savetxt(folder / "responses.txt", np.column_stack([freq, transistor_gain, model_gain]),
               header="frequency_hz transistor_db model_db")

    # attenuation at the code the trim bench picks on the transistors
    if trimmed == CODE:
        trimmed_gain = model_gain
    else:
        trimmed_gain = model_gain_db(vvp, params, folder, f"impulse_code{trimmed}", trimmed, freq)
    print(f"attenuation judged at trim code {trimmed}")

    emit(
        edge_error_pct=abs(percent(model_edge, transistor_edge)),
        model_edge_khz=model_edge / 1e3,
        transistor_edge_khz=transistor_edge / 1e3,
        ripple_db=ripple_db(freq, model_gain),
        attenuation_db=attenuation_db(freq, trimmed_gain),
        trim_code=trimmed,
        attenuation_code8_db=attenuation_db(freq, model_gain),
        dc_gain_db=float(model_gain[0]),
        transistor_ripple_db=ripple_db(freq, transistor_gain),
        transistor_attenuation_db=attenuation_db(freq, transistor_gain),
        gm_code8_us=values["k0_code8"] * 1e6,
        excess_phase_mrad=values["excess_phase"] * 1e3,
        c_bridge_pf=values["c_bridge"] * 1e12,
    )


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model: {error}")
