import math

import pytest

from saunify import agreement
from saunify.meancode import MeasurementError

PERIOD = 1 / 128e3
PHASE = 31 / 32


def traces(cycles, x1d, x2d, x1c=0.0, x2c=0.0, vcm=0.75):
    """Traced nodes at 32 points a period, each state held through its cycle."""
    columns = {name: [] for name in ("time", "v(xmod.vcm)", "v(xmod.o1p)", "v(xmod.o1n)",
                                      "v(xmod.o2p)", "v(xmod.o2n)")}
    for cycle in range(cycles):
        for step in range(32):
            columns["time"].append((cycle + step / 32) * PERIOD)
            columns["v(xmod.vcm)"].append(vcm)
            columns["v(xmod.o1p)"].append(vcm + x1c + x1d(cycle) / 2)
            columns["v(xmod.o1n)"].append(vcm + x1c - x1d(cycle) / 2)
            columns["v(xmod.o2p)"].append(vcm + x2c + x2d(cycle) / 2)
            columns["v(xmod.o2n)"].append(vcm + x2c - x2d(cycle) / 2)
    return columns


def test_transistor_states_split_differential_and_common_mode():
    columns = traces(5, lambda cycle: 0.1 * cycle, lambda cycle: -0.05 * cycle, x1c=0.004, x2c=-0.002)
    states = agreement.transistor_states(columns, PERIOD, PHASE, 5)
    assert states["x1d"] == pytest.approx([0.0, 0.1, 0.2, 0.3, 0.4])
    assert states["x2d"] == pytest.approx([0.0, -0.05, -0.1, -0.15, -0.2])
    assert states["x1c"] == pytest.approx([0.004] * 5)
    assert states["x2c"] == pytest.approx([-0.002] * 5)


def test_transistor_states_need_every_node():
    columns = traces(3, lambda cycle: 0.0, lambda cycle: 0.0)
    del columns["v(xmod.o2n)"]
    with pytest.raises(MeasurementError):
        agreement.transistor_states(columns, PERIOD, PHASE, 3)


def test_difference_known_answer():
    found = agreement.difference([0.010, -0.020, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0])
    assert found.largest_mv == pytest.approx(20.0)
    assert found.rms_mv == pytest.approx(1e3 * math.sqrt((0.01 ** 2 + 0.02 ** 2) / 4))
    # the larger error is found in either order and with either sign
    assert agreement.difference([0.0, 0.003], [0.001, 0.0]).largest_mv == pytest.approx(3.0)
    assert agreement.difference([0.003, 0.0], [0.0, -0.001]).largest_mv == pytest.approx(3.0)


def test_difference_needs_equal_series():
    with pytest.raises(MeasurementError):
        agreement.difference([0.0, 0.1], [0.0])
    with pytest.raises(MeasurementError):
        agreement.difference([], [])


def test_codes_differing():
    assert agreement.codes_differing([1, 3, 5, 7], [1, 3, 5, 7]) == 0
    assert agreement.codes_differing([1, 3, 5, 7], [1, 1, 5, 9]) == 2
    with pytest.raises(MeasurementError):
        agreement.codes_differing([1, 3], [1])


def test_first_differing():
    assert agreement.first_differing([1, 3, 5, 7], [1, 3, 5, 7]) == 4
    assert agreement.first_differing([1, 3, 5, 7], [1, 3, 7, 5]) == 2
    assert agreement.first_differing([9, 3, 5, 7], [1, 3, 5, 7]) == 0
    with pytest.raises(MeasurementError):
        agreement.first_differing([], [])


def test_read_trace(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("# cycle x1d x1c x2d x2c ones\n0 1e-3 0 2e-3 0 7\n1 2e-3 0 -1e-3 0 8\n")
    trace = agreement.read_trace(path)
    assert trace["x1d"] == [1e-3, 2e-3]
    assert trace["ones"] == [7, 8]


@pytest.mark.parametrize("text", [
    "",
    "0 1e-3 0 2e-3 0\n",
    "0 1e-3 0 2e-3 0 seven\n",
    "0 1e-3 0 2e-3 0 7\n2 1e-3 0 2e-3 0 7\n",
    "0 nan 0 2e-3 0 7\n",
])
def test_read_trace_fails_on_garbled_files(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        agreement.read_trace(path)


def test_read_trace_fails_without_a_file(tmp_path):
    with pytest.raises(MeasurementError):
        agreement.read_trace(tmp_path / "missing.txt")
