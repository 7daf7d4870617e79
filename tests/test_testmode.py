import pytest

from saunify import testmode
from saunify.meancode import MeasurementError


def test_expected_codes_known_answer():
    # 7.5 ones at VCM; 15/28 of full scale is 7.5 x 43/28 ones either way
    assert testmode.decimator_code(0.0) == 1966080
    assert testmode.decimator_code(testmode.TAP_FRACTION) == pytest.approx(3019337.14, abs=0.01)
    assert testmode.decimator_code(-testmode.TAP_FRACTION) == pytest.approx(912822.86, abs=0.01)


def test_modes_pins_and_signs():
    assert {name: mode.pins for name, mode in testmode.MODES.items()} == {
        "vcm": "01", "taps_up": "10", "taps_down": "11"}
    assert testmode.MODES["taps_up"].fraction > 0 > testmode.MODES["taps_down"].fraction
    # the bridge sits opposite each level, so a bridge left connected shows
    for mode in testmode.MODES.values():
        assert mode.bridge_v * mode.fraction <= 0


def test_tolerance_half_percent():
    # 0.5 % of full scale is 0.0375 ones, 0.0375 / 2 x 64^3 ... counted as code steps of two ones
    assert testmode.tolerance_codes(0.5) == pytest.approx(0.005 * 7.5 * 262144)
    assert testmode.tolerance_codes(1.0) == pytest.approx(2 * testmode.tolerance_codes(0.5))


def test_sinc3_dc_gain_and_length():
    ones = [7, 8] * 400
    outputs = testmode.sinc3(ones)
    span = 3 * 63 + 1
    assert len(outputs) == len(range(span - 1, len(ones), 64))
    assert all(value == pytest.approx(7.5 * 64 ** 3) for value in outputs)


def test_sinc3_step_response_known_answer():
    # a step from 0 to 1 reaches the full gain of 64^3 only once it has passed all 190 taps
    ones = [0] * 190 + [1] * 400
    outputs = testmode.sinc3(ones)
    assert outputs[0] == 0
    assert outputs[-1] == 64 ** 3


def test_sinc3_short_record_fails():
    with pytest.raises(MeasurementError):
        testmode.sinc3([7] * 189)


def test_level_outside_full_scale_fails():
    with pytest.raises(MeasurementError):
        testmode.mean_ones(1.2)
