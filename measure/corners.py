"""The typical corner's header made from another corner's sign-off header."""

import re

from .response import MeasurementError

TYPICAL = {
    r"parameters_fet_\w+\.spice": "parameters_fet_tt.spice",
    r"parameters_res_\w+\.spice": "parameters_res_nom.spice",
    r"parameters_cap_\w+\.spice": "parameters_cap_nom.spice",
    r"corners/\w+\.spice": "corners/tt.spice",
    r"corners/\w+/specialized_cells": "corners/tt/specialized_cells",
    r"res_\w+?__cap_\w+?(__lin)?\.spice": r"res_typical__cap_typical\1.spice",
    r"^\.temp .*$": ".temp 27",
    r"^\.param vdd=.*$": ".param vdd=1.8",
}


def typical_header(text):
    """Every process, passive, temperature and supply line set to typical.

    A line that is not found would leave the corner in the reference, so it fails.
    """
    rewritten = text
    for pattern, replacement in TYPICAL.items():
        rewritten, found = re.subn(pattern, replacement, rewritten, flags=re.MULTILINE)
        if not found:
            raise MeasurementError(f"the header has no line matching {pattern}")
    if rewritten == text:
        raise MeasurementError("the header is already typical")
    return rewritten


def without_mismatch(text):
    """The same header with the kit's mismatch switched off, for a sample's nominal reference."""
    rewritten, found = re.subn(r"^\.param MC_MM_SWITCH=1\s*$", ".param MC_MM_SWITCH=0", text, flags=re.MULTILINE)
    if not found:
        raise MeasurementError("the header has no mismatch switch set to 1")
    return rewritten


def at_point(text, vdd, temp):
    """The same process and passives at another supply and temperature, such as the trim's 1.8 V and 27 C."""
    rewritten = text
    for pattern, replacement in ((r"^\.temp .*$", f".temp {temp:g}"), (r"^\.param vdd=.*$", f".param vdd={vdd:g}")):
        rewritten, found = re.subn(pattern, replacement, rewritten, flags=re.MULTILINE)
        if found != 1:
            raise MeasurementError(f"the header has {found} lines matching {pattern}")
    return rewritten
