
import pytest

from saunify import agreement, loopmodel
from saunify.meancode import MeasurementError



@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return loopmodel.compile_model(tmp_path_factory.mktemp("model"))


def test_cmfb_pulls_the_common_mode_back_each_cycle(image, tmp_path):
    trace = tmp_path / "trace.txt"
    loopmodel.run(image, tmp_path / "codes.txt", None, 4, noise=False,
                  start={"x1c": 0.1, "x2c": -0.04}, trace=trace)
    states = agreement.read_trace(trace)
    # nominal sense and refresh caps are equal: half the error is left each cycle
    assert states["x1c"] == pytest.approx([0.05, 0.025, 0.0125, 0.00625])
    assert states["x2c"] == pytest.approx([-0.02, -0.01, -0.005, -0.0025])


def test_start_state_sets_the_first_decision(image, tmp_path):
    # integrator 2 started 0.3 V up: above the thresholds of latches 0 to 9
    codes = tmp_path / "codes.txt"
    loopmodel.run(image, codes, None, 1, noise=False, start={"x2d": 0.3})
    assert codes.read_text().split() == ["10"]
    loopmodel.run(image, codes, None, 1, noise=False, start={"x2d": -0.3})
    assert codes.read_text().split() == ["5"]


def bits(line):
    return [int(bit) for bit in reversed(line.strip())]


def test_rotation_moves_the_block_by_each_code(image, tmp_path):
    patterns = tmp_path / "patterns.txt"
    loopmodel.run(image, tmp_path / "codes.txt", None, 300, dc_v=0.13, noise=False, rotate=True,
                  patterns=patterns)
    pointer = 0
    wrapped = 0
    for line in patterns.read_text().splitlines():
        pattern = bits(line)
        ones = sum(pattern)
        expected = [1 if (latch - pointer) % 15 < ones else 0 for latch in range(15)]
        assert pattern == expected
        wrapped += pattern[0] and pattern[14]
        pointer = (pointer + ones) % 15
    assert wrapped > 10


def test_without_rotation_the_code_is_a_thermometer(image, tmp_path):
    patterns = tmp_path / "patterns.txt"
    loopmodel.run(image, tmp_path / "codes.txt", None, 300, dc_v=0.13, noise=False, patterns=patterns)
    for line in patterns.read_text().splitlines():
        pattern = bits(line)
        ones = sum(pattern)
        assert pattern == [1] * ones + [0] * (15 - ones)


def gain_parameters(path, outs, errors):
    lines = [f"gain1_points {len(outs)}"]
    lines += [f"gain1_out_{index} {out}" for index, out in enumerate(outs)]
    lines += [f"gain1_in_{index} {error}" for index, error in enumerate(errors)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_output_stops_at_the_end_of_the_gain_curve(image, tmp_path):
    # OTA1 gives at most 0.2 V differential
    parameters = gain_parameters(tmp_path / "params.txt", [-0.2, 0.0, 0.2], [-0.2 / 5000, 0.0, 0.2 / 5000])
    swings = loopmodel.run(image, tmp_path / "codes.txt", parameters, 2000, amplitude_v=0.7, noise=False)
    assert swings["swing1_diff_v"] == pytest.approx(0.2, abs=1e-6)
    free = loopmodel.run(image, tmp_path / "codes.txt", None, 2000, amplitude_v=0.7, noise=False)
    assert free["swing1_diff_v"] > 0.3


def test_folded_gain_curve_fails(image, tmp_path):
    parameters = gain_parameters(tmp_path / "params.txt", [-0.2, 0.1, 0.0, 0.2], [-4e-5, 0.0, 0.0, 4e-5])
    with pytest.raises(MeasurementError):
        loopmodel.run(image, tmp_path / "codes.txt", parameters, 10, noise=False)


def test_unknown_parameter_fails(image, tmp_path):
    parameters = tmp_path / "params.txt"
    parameters.write_text("ota3_gain 100\n")
    with pytest.raises(MeasurementError):
        loopmodel.run(image, tmp_path / "codes.txt", parameters, 10, noise=False)


def test_side_by_side_keeps_the_order_and_raises():
    assert loopmodel.side_by_side([lambda value=value: value * value for value in (3, 1, 2)]) == [9, 1, 4]
    assert loopmodel.side_by_side([]) == []

    def broken():
        raise MeasurementError("model run failed")

    with pytest.raises(MeasurementError):
        loopmodel.side_by_side([lambda: 1, broken])


def mean_ones(path):
    ones = [int(value) for value in path.read_text().split()]
    return sum(ones[200:]) / len(ones[200:])


def test_test_modes_read_their_levels(image, tmp_path):
    codes = tmp_path / "codes.txt"
    # the bridge at a large input must not reach the loop in a test mode
    loopmodel.run(image, codes, None, 2200, dc_v=0.6, noise=False, test_mode=1)
    assert mean_ones(codes) == pytest.approx(7.5, abs=0.01)
    loopmodel.run(image, codes, None, 2200, dc_v=-0.6, noise=False, test_mode=2)
    assert mean_ones(codes) == pytest.approx(7.5 * (1 + 15 / 28), abs=0.01)
    loopmodel.run(image, codes, None, 2200, dc_v=0.6, noise=False, test_mode=3)
    assert mean_ones(codes) == pytest.approx(7.5 * (1 - 15 / 28), abs=0.01)


def test_test_mode_outside_the_pins_fails(image, tmp_path):
    with pytest.raises(MeasurementError):
        loopmodel.run(image, tmp_path / "codes.txt", None, 10, noise=False, test_mode=4)


def test_input_gain_scales_the_bridge_only(image, tmp_path):
    parameters = tmp_path / "params.txt"
    parameters.write_text("input_gain 0.5\n")
    codes = tmp_path / "codes.txt"
    loopmodel.run(image, codes, parameters, 2200, dc_v=0.4, noise=False)
    assert mean_ones(codes) == pytest.approx(7.5 * 1.25, abs=0.01)
    loopmodel.run(image, codes, parameters, 2200, dc_v=0.4, noise=False, test_mode=2)
    assert mean_ones(codes) == pytest.approx(7.5 * (1 + 15 / 28), abs=0.01)
    assert loopmodel.input_gain(parameters) == 0.5
    assert loopmodel.input_gain(None) == 1.0


def test_input_gain_not_a_number_fails(tmp_path):
    parameters = tmp_path / "params.txt"
    parameters.write_text("input_gain half\n")
    with pytest.raises(MeasurementError):
        loopmodel.input_gain(parameters)


def test_test_level_outside_the_modes_fails(image, tmp_path):
    parameters = tmp_path / "params.txt"
    parameters.write_text("test_level_4 0.4\n")
    with pytest.raises(MeasurementError):
        loopmodel.run(image, tmp_path / "codes.txt", parameters, 10, noise=False)
