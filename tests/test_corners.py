from pathlib import Path

import pytest

from measure.corners import typical_header, without_mismatch
from measure.response import MeasurementError

HEADER = (Path(__file__).parent / "cases" / "header_slow_cold.spice").read_text()

TYPICAL_LINES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
    ".temp 27",
    ".param vdd=1.8",
]


def test_every_corner_line_is_rewritten():
    rewritten = typical_header(HEADER)
    lines = rewritten.splitlines()
    for wanted in TYPICAL_LINES:
        assert any(line.endswith(wanted) for line in lines), wanted
    for gone in ("_ss", "/ss", "high", ".temp 0", "1.62"):
        assert gone not in rewritten
    assert ".option seed=1 reltol=1e-4" in lines
    assert len(lines) == len(HEADER.splitlines())


@pytest.mark.parametrize("missing", ["parameters_fet_ss", "parameters_res_high", "parameters_cap_high",
                                     "corners/ss.spice", "specialized_cells", "rescap/res_high",
                                     ".temp", ".param vdd"])
def test_a_missing_line_fails(missing):
    text = "\n".join(line for line in HEADER.splitlines() if missing not in line) + "\n"
    assert text != HEADER
    with pytest.raises(MeasurementError, match="no line"):
        typical_header(text)


def test_a_typical_header_fails():
    with pytest.raises(MeasurementError, match="already typical"):
        typical_header(typical_header(HEADER))


def test_an_empty_header_fails():
    with pytest.raises(MeasurementError):
        typical_header("")


def test_mismatch_is_switched_off_for_a_sample_reference():
    sample = HEADER.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    rewritten = without_mismatch(sample)
    assert ".param MC_MM_SWITCH=0" in rewritten.splitlines()
    assert ".param MC_MM_SWITCH=1" not in rewritten
    assert rewritten == HEADER


def test_a_header_without_mismatch_fails():
    with pytest.raises(MeasurementError):
        without_mismatch(HEADER)
