import numpy as np
import pytest

from measure.count import ring_frequency, window_count
from measure.icarus import NAMES, compile_model, model_gain_db, run_model, write_params
from measure.response import (
    MeasurementError, attenuation_db, passband_edge, ripple_db,
)

# doubly terminated elliptic prototype, 0.5 dB ripple, edge at 1 rad/s
C1 = C3 = 1.5172
L2 = 1.0131
C2 = 0.1025
GM = 6.6e-6
EDGE_HZ = 100e3
SCALE = GM / (2 * np.pi * EDGE_HZ)
FREQ = np.geomspace(1.0, 20e6, 731)


def ladder_gain_db(freq, bridge_c):
    s = 1j * np.asarray(freq) / EDGE_HZ
    bridge = 1 / (s * L2) + s * bridge_c
    node1 = 1 + s * C1 + bridge
    node3 = 1 + s * C3 + bridge
    return 20 * np.log10(np.abs(bridge / (node1 * node3 - bridge ** 2)))


def prototype(**changes):
    """Ideal cells and the prototype's capacitors, so the model must give the prototype's response."""
    values = {name: 0.0 for name in NAMES}
    values.update({f"k0_code{code}": GM for code in range(16)})
    values.update(
        c_array1=(C1 + C2) * SCALE, c_array2=L2 * SCALE, c_array3=(C3 + C2) * SCALE, c_bridge=2 * C2 * SCALE,
        kick_current=0.5e-6, kick_conductance=-0.3e-6, kick_limit=0.12,
        trip_high=5e-3, trip_low=-5e-3, delay_rise=150e-9, delay_fall=150e-9,
    )
    values.update(changes)
    return values


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return folder, compile_model(folder)


def impulse(model, values, label, code=8):
    folder, vvp = model
    params = folder / f"{label}.txt"
    write_params(params, values, "test parameters")
    return model_gain_db(vvp, params, folder, label, code, FREQ)


def test_ideal_model_gives_the_prototype(model):
    gain = impulse(model, prototype(), "ideal")
    assert gain[0] == pytest.approx(-6.0206, abs=1e-3)
    assert passband_edge(FREQ, gain) == pytest.approx(EDGE_HZ, rel=2e-3)
    assert ripple_db(FREQ, gain, 1, 100e3) == pytest.approx(0.5, abs=0.01)
    assert attenuation_db(FREQ, gain) == pytest.approx(40.0, abs=0.2)


def test_edge_follows_the_code_and_the_bridge_moves_the_zero(model):
    values = prototype(k0_code3=GM * 1.2)
    assert passband_edge(FREQ, impulse(model, values, "code3", code=3)) == pytest.approx(1.2 * EDGE_HZ, rel=2e-3)
    # a bridge of half the size moves the zero up, so less is attenuated from 300 kHz
    weak = prototype(c_array1=(C1 + C2 / 2) * SCALE, c_array3=(C3 + C2 / 2) * SCALE, c_bridge=C2 * SCALE)
    measured = attenuation_db(FREQ, impulse(model, weak, "weak_bridge"))
    assert measured == pytest.approx(attenuation_db(FREQ, ladder_gain_db(FREQ, C2 / 2)), abs=0.1)
    assert measured < 37


def test_output_conductance_lowers_the_dc_gain(model):
    gain = impulse(model, prototype(g_out=GM / 100), "leaky")
    # node 3 sees G_l and two output conductances, node 1 likewise with three
    assert gain[0] < -6.0206 - 0.05


def test_test_mode_rings_at_the_resonator_frequency(model):
    folder, vvp = model
    params = folder / "ring.txt"
    values = prototype()
    write_params(params, values, "test parameters")
    table, changes = run_model(vvp, params, folder, "ring", "test", 8, 1.1e-3, every=10)
    count, span, _ = window_count(changes, 10.5e-6, stop=1.1e-3)

    # nodes 1 and 2 with the cells left on and no loss, node 3 damped by G_l and tied by the bridge
    c11, c22, c33, c13 = values["c_array1"], values["c_array2"], values["c_array3"], -values["c_bridge"] / 2
    matrix = np.linalg.solve(
        np.array([[c11, 0, c13], [0, c22, 0], [c13, 0, c33]]),
        np.array([[0, -GM, 0], [GM, 0, 0], [0, 0, -GM]]),
    )
    expected = np.max(np.abs(np.linalg.eigvals(matrix).imag)) / (2 * np.pi)
    assert ring_frequency(count, span) == pytest.approx(expected, rel=0.01)
    assert 0.7 < expected / EDGE_HZ < 0.85

    # node 1 limits at the kick source's amplitude, node 2 follows by the ratio of the resonator
    late = table[table[:, 0] > 0.9e-3, 2]
    ratio = np.sqrt(c11 / c22)
    assert 0.5 * np.ptp(late) == pytest.approx(0.12 * ratio, rel=0.1)


def test_missing_parameter_is_fatal(model):
    folder, vvp = model
    params = folder / "short.txt"
    write_params(params, prototype(), "test parameters")
    params.write_text("\n".join(line for line in params.read_text().splitlines() if not line.startswith("c_bridge")))
    with pytest.raises(MeasurementError, match="c_bridge"):
        run_model(vvp, params, folder, "short", "impulse", 8, 20e-6, amplitude=0.1)


@pytest.mark.parametrize("line", ["c_load", "c_load one", "c_load 1e-12 F"])
def test_unparsed_line_is_fatal(model, line):
    folder, vvp = model
    params = folder / "garbled.txt"
    write_params(params, prototype(), "test parameters")
    params.write_text(params.read_text().replace("c_load 0\n", line + "\n"))
    with pytest.raises(MeasurementError, match="unparsed"):
        run_model(vvp, params, folder, "garbled", "impulse", 8, 20e-6, amplitude=0.1)
