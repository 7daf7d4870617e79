import math

import pytest

from saunify import blocks
from saunify.meancode import MeasurementError


def spectrum_rows(flicker_k, white_density, corner_hz):
    """A .noise spectrum: k/f plus a white floor rolled off by one pole."""
    rows = []
    for step in range(0, 181):
        hz = 10 ** (step / 20)
        power = flicker_k / hz + white_density / (1 + (hz / corner_hz) ** 2)
        rows.append((hz, math.sqrt(power)))
    return rows


def test_noise_terms_split_flicker_and_white():
    flicker_k, white_density, corner = 2e-12, 1e-15, 1e6
    fitted_k, white, band = blocks.noise_terms(spectrum_rows(flicker_k, white_density, corner))
    assert fitted_k == pytest.approx(flicker_k, rel=0.05)
    # one pole: the white part integrates to density x corner x pi / 2
    assert white == pytest.approx(white_density * corner * math.pi / 2, rel=0.05)
    expected_band = flicker_k * math.log(100) + white_density * 990
    assert band == pytest.approx(expected_band, rel=0.05)


def test_noise_terms_need_a_spectrum():
    with pytest.raises(MeasurementError):
        blocks.noise_terms([(hz, 1e-8) for hz in (1.0, 2.0, 5.0)])


def test_offsets_interpolated_between_three_thresholds():
    offsets = blocks.interpolate_offsets({-7: -1e-3, 0: 0.0, 7: 2e-3})
    assert offsets[0] == pytest.approx(-1e-3)
    assert offsets[7] == pytest.approx(0.0)
    assert offsets[14] == pytest.approx(2e-3)
    assert offsets[10] == pytest.approx(3 / 7 * 2e-3)


def test_output_swing_from_the_input_error(tmp_path):
    sweep = tmp_path / "swing.txt"
    lines = []
    for step in range(-160, 161):
        out = step / 100
        # gain of 5000 up to 0.9 V differential, then the input error grows fast
        error = out / 5000 + math.copysign(max(abs(out) - 0.9, 0) ** 2 * 0.5, out)
        lines.append(f"{out:.3f} {out:.6f} {error:.9f}")
    sweep.write_text("\n".join(lines) + "\n")
    limit = blocks.output_swing(sweep)
    assert 0.45 < limit < 0.5


def test_output_swing_fails_without_a_limit(tmp_path):
    sweep = tmp_path / "swing.txt"
    sweep.write_text("\n".join(f"{step / 100} {step / 100} {step / 1e6}" for step in range(-100, 101)) + "\n")
    with pytest.raises(MeasurementError):
        blocks.output_swing(sweep)
