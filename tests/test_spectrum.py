import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from saunify import spectrum
from saunify.meancode import MeasurementError

FS = 128000.0
CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
STEP_V = 1.6 / 15
BAND_FRACTION = (1000.0 - 10.0) / (FS / 2)
OSR = 64
SHAPED_TOLERANCE_DB = 1.5


def tone_hz(length, near=317.0):
    # coherent: a whole number of periods in the record
    return round(near * length / FS) * FS / length


def sine(length, amplitude, frequency, phase_deg=0.0, delay=0):
    angle = 2 * np.pi * frequency * (np.arange(length) - delay) / FS
    return amplitude * np.sin(angle + math.radians(phase_deg))


def quantise(volts):
    return np.clip(np.round((volts * 15 / 0.8 + 15) / 2), 0, 15).astype(int)


def record(length=2 ** 14, amplitude=0.4, sigma=STEP_V / 2, seed=1, **options):
    frequency = tone_hz(length)
    noise = np.random.default_rng(seed).normal(0.0, sigma, length)
    return quantise(sine(length, amplitude, frequency, **options) + noise), frequency


def second_order_codes(length, amplitude, frequency, offset=0.0):
    """Codes of an ideal 16-level second-order loop, NTF (1 - z^-1)^2, started at rest."""
    codes = np.empty(length, dtype=int)
    error = earlier = 0.0
    for index, value in enumerate((offset + sine(length, amplitude, frequency)).tolist()):
        wanted = value - 2.0 * error + earlier
        code = min(max(round((wanted * 15 / 0.8 + 15) / 2), 0), 15)
        earlier, error = error, 0.8 * (2 * code - 15) / 15 - wanted
        codes[index] = code
    return codes


def textbook_sqnr_db(amplitude, osr=OSR):
    return (10 * math.log10(amplitude ** 2 / 2 / (STEP_V ** 2 / 12))
            - 10 * math.log10(math.pi ** 4 / 5) + 50 * math.log10(osr))


def amplitude_v(dbfs):
    return 0.8 * 10 ** (dbfs / 20)


def shaped_record(dbfs=-3.0):
    length = 2 ** 16
    # 163 periods, a prime, so the input does not repeat within the record
    frequency = tone_hz(length, near=318.0)
    amplitude = amplitude_v(dbfs)
    # From rest and without an offset the loop ends the record in the state it started from,
    # and such a record leaks nothing even through a rectangular window. An offset of half a
    # step over the record leaves the end state half a step away, as in a record cut from a
    # running modulator.
    codes = second_order_codes(length, amplitude, frequency, offset=STEP_V / (2 * length))
    return codes, frequency, textbook_sqnr_db(amplitude)


def dc_record(length=2 ** 16, tones=(), sigma=1e-4, offset=0.25, seed=5):
    """Output volts at a DC input: offset, white noise and (amplitude, frequency) tones."""
    volts = offset + np.random.default_rng(seed).normal(0.0, sigma, length)
    for amplitude, frequency in tones:
        volts += sine(length, amplitude, frequency)
    return volts


def lobe_floor_dbfs(sigma, length=2 ** 16):
    # white noise puts 2 sigma^2 / length in each bin, and a lobe is 2 * guard + 1 bins wide
    lobe = 2 * sigma ** 2 / length * (2 * spectrum.GUARD_BINS + 1)
    return 10 * math.log10(lobe / 0.32)


def write(path, codes, header="# test record\n"):
    path.write_text(header + "".join(f"{code}\n" for code in codes))
    return path


def test_white_noise_and_harmonic_known_answer():
    length = 2 ** 18
    frequency = tone_hz(length)
    amplitude, sigma, third = 0.4, 1e-3, 0.4e-3
    noise = np.random.default_rng(7).normal(0.0, sigma, length)
    volts = sine(length, amplitude, frequency) + sine(length, third, 3 * frequency) + noise
    result = spectrum.measure_volts(volts, FS, frequency, input_amplitude_v=amplitude)
    band_noise = sigma ** 2 * BAND_FRACTION
    # 67.1 dB from the noise alone, 59.2 dB with the harmonic
    snr = 10 * math.log10(amplitude ** 2 / 2 / band_noise)
    sndr = 10 * math.log10(amplitude ** 2 / 2 / (band_noise + third ** 2 / 2))
    assert result.snr_db == pytest.approx(snr, abs=0.5)
    assert result.sndr_db == pytest.approx(sndr, abs=0.5)
    assert result.amplitude_v == pytest.approx(amplitude, rel=1e-3)
    assert result.amplitude_dbfs == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert result.gain == pytest.approx(1.0, abs=1e-3)
    assert result.phase_deg == pytest.approx(0.0, abs=0.1)


def test_quantised_record_known_answer():
    codes, frequency = record(length=2 ** 18, seed=3)
    result = spectrum.measure(codes, FS, frequency, input_amplitude_v=0.4)
    # Gaussian noise of half a step makes the quantisation error uniform and white
    noise = ((STEP_V / 2) ** 2 + STEP_V ** 2 / 12) * BAND_FRACTION
    assert result.sndr_db == pytest.approx(10 * math.log10(0.08 / noise), abs=0.5)
    assert result.snr_db >= result.sndr_db
    spectrum.check_gain(result)


def test_shaped_noise_known_answer():
    codes, frequency, expected = shaped_record()
    # no overload: the quantiser never clips
    assert codes.min() > 0 and codes.max() < 15
    result = spectrum.measure(codes, FS, frequency)
    assert result.amplitude_dbfs == pytest.approx(-3.0, abs=0.01)
    # 99.7 dB from the textbook
    assert result.sndr_db == pytest.approx(expected, abs=SHAPED_TOLERANCE_DB)


def test_rectangular_window_fails_shaped_noise(monkeypatch):
    codes, frequency, expected = shaped_record()
    monkeypatch.setattr(spectrum, "blackman_harris", np.ones)
    result = spectrum.measure(codes, FS, frequency)
    # the noise shaped out of the band leaks back into it through the sidelobes
    assert result.sndr_db != pytest.approx(expected, abs=SHAPED_TOLERANCE_DB)
    assert result.sndr_db < expected - 10.0


def test_phase_of_input_and_delay():
    codes, frequency = record(phase_deg=30.0)
    assert spectrum.measure(codes, FS, frequency, input_amplitude_v=0.4,
                            input_phase_deg=30.0).phase_deg == pytest.approx(0.0, abs=0.5)
    # the phase refers to the first code of the whole record, before any skipped codes
    later = spectrum.measure(codes[1000:], FS, frequency, input_amplitude_v=0.4,
                             input_phase_deg=30.0, start=1000)
    assert later.phase_deg == pytest.approx(0.0, abs=0.5)
    codes, frequency = record(delay=2)
    result = spectrum.measure(codes, FS, frequency, input_amplitude_v=0.4)
    assert result.phase_deg == pytest.approx(-360.0 * frequency * 2 / FS, abs=0.5)
    assert result.gain == pytest.approx(1.0, abs=0.01)


def test_factor_two_fails():
    codes, frequency = record(amplitude=0.4)
    result = spectrum.measure(codes, FS, frequency, input_amplitude_v=0.2)
    assert result.gain == pytest.approx(2.0, abs=0.02)
    with pytest.raises(MeasurementError, match="off 1"):
        spectrum.check_gain(result)
    halved = spectrum.measure(codes, FS, frequency, input_amplitude_v=0.8)
    with pytest.raises(MeasurementError, match="off 1"):
        spectrum.check_gain(halved)


def test_swapped_sign_fails():
    codes, frequency = record()
    result = spectrum.measure(15 - codes, FS, frequency, input_amplitude_v=0.4)
    assert result.gain == pytest.approx(-1.0, abs=0.01)
    assert result.phase_deg == pytest.approx(0.0, abs=0.5)
    with pytest.raises(MeasurementError, match="inverted"):
        spectrum.check_gain(result)


def test_gain_needs_expected_input():
    codes, frequency = record()
    with pytest.raises(MeasurementError, match="not given"):
        spectrum.check_gain(spectrum.measure(codes, FS, frequency))


def test_signal_outside_band_fails():
    codes, _ = record()
    with pytest.raises(MeasurementError, match="outside the band"):
        spectrum.measure(codes, FS, 2000.0)


def test_reads_case_file():
    path = CASES / "record_twelve_codes.txt"
    assert list(spectrum.read_record(path)) == [0, 15, 7, 8, 7, 9, 6, 8, 10, 5, 8, 7]
    assert list(spectrum.read_record(path, count=8, skip=2)) == [7, 8, 7, 9, 6, 8, 10, 5]


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        spectrum.read_record(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "# header only\n"])
def test_empty_record_fails(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="no codes"):
        spectrum.read_record(path)


@pytest.mark.parametrize("line", ["16", "-1", "7.5", "x", "7 8", "", "# late comment"])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "bad.txt"
    path.write_text(f"# header\n7\n8\n{line}\n7\n")
    with pytest.raises(MeasurementError, match=r"bad.txt:4: .* is not a code"):
        spectrum.read_record(path)


def test_short_record_fails():
    with pytest.raises(MeasurementError, match="12 codes"):
        spectrum.read_record(CASES / "record_twelve_codes.txt", count=11, skip=2)


def test_sweep_peak_and_dynamic_range():
    # floor at -90 dBFS, overload above -3 dBFS
    points = [(amplitude, amplitude + 90.0) for amplitude in (-100, -80, -60, -40, -20, -6, -3)]
    points += [(-1.0, 70.0), (0.0, 40.0)]
    sweep = spectrum.sweep_figures(points)
    assert sweep.peak_sndr_db == 87.0
    assert sweep.peak_amplitude_dbfs == -3.0
    assert sweep.dynamic_range_db == pytest.approx(90.0)


def test_sweep_without_unit_slope_fails():
    points = [(-80.0, 5.0), (-60.0, 10.0), (-40.0, 15.0), (-3.0, 80.0)]
    with pytest.raises(MeasurementError, match="dB/dB"):
        spectrum.sweep_figures(points)


def test_largest_tone_known_answer():
    length = 2 ** 16
    frequency = tone_hz(length, near=400.0)
    # Gaussian noise of half a step makes the quantisation error uniform and white
    volts = dc_record(length, [(amplitude_v(-10.0), frequency)], sigma=STEP_V / 2)
    tone = spectrum.largest_tone(quantise(volts), FS)
    assert tone.frequency_hz == pytest.approx(frequency, abs=1e-6)
    assert tone.power_dbfs == pytest.approx(-10.0, abs=0.1)
    sigma = math.sqrt((STEP_V / 2) ** 2 + STEP_V ** 2 / 12)
    assert tone.floor_dbfs == pytest.approx(lobe_floor_dbfs(sigma, length), abs=1.0)


def test_largest_tone_ignores_dc_lobe_and_out_of_band():
    length = 2 ** 16
    frequency = tone_hz(length, near=500.0)
    # a drift two bins from DC spills into the band's first bins, inside the DC lobe
    drift = 2 * FS / length
    tones = [(amplitude_v(-20.0), drift), (amplitude_v(-20.0), 3000.0),
             (amplitude_v(-60.0), frequency)]
    tone = spectrum.largest_tone_volts(dc_record(length, tones), FS)
    assert tone.frequency_hz == pytest.approx(frequency, abs=1e-6)
    assert tone.power_dbfs == pytest.approx(-60.0, abs=0.1)


def test_tone_under_floor_reads_noise():
    floor = lobe_floor_dbfs(1e-4)
    volts = dc_record(tones=[(amplitude_v(floor - 10.0), tone_hz(2 ** 16, near=500.0))])
    tone = spectrum.largest_tone_volts(volts, FS)
    assert tone.floor_dbfs == pytest.approx(floor, abs=1.0)
    # the largest lobe of white noise alone stands a few dB above the floor
    assert tone.floor_dbfs < tone.power_dbfs < tone.floor_dbfs + 6.0


@pytest.mark.parametrize("low_dbfs, high_dbfs", [(-40.0, -46.0), (-46.0, -40.0)])
def test_larger_of_two_tones(low_dbfs, high_dbfs):
    length = 2 ** 16
    low_hz, high_hz = tone_hz(length, near=200.0), tone_hz(length, near=600.0)
    tones = [(amplitude_v(low_dbfs), low_hz), (amplitude_v(high_dbfs), high_hz)]
    tone = spectrum.largest_tone_volts(dc_record(length, tones), FS)
    larger_dbfs, larger_hz = max((low_dbfs, low_hz), (high_dbfs, high_hz))
    assert tone.frequency_hz == pytest.approx(larger_hz, abs=1e-6)
    assert tone.power_dbfs == pytest.approx(larger_dbfs, abs=0.1)


@pytest.mark.parametrize("codes", [[7, 8, 16] * 10000, [7, -1, 8] * 10000, [7, 7.5, 8] * 10000,
                                   [7, math.nan, 8] * 10000, [[7, 8]] * 10000, []])
def test_largest_tone_garbled_codes_fail(codes):
    with pytest.raises(MeasurementError):
        spectrum.largest_tone(codes, FS)


def test_largest_tone_short_record_fails():
    codes = quantise(dc_record(2 ** 12, [(amplitude_v(-10.0), 500.0)], sigma=STEP_V / 2))
    with pytest.raises(MeasurementError, match="record too short"):
        spectrum.largest_tone(codes, FS)


def test_largest_tone_still_record_fails():
    with pytest.raises(MeasurementError, match="does not move"):
        spectrum.largest_tone(np.full(2 ** 16, 7), FS)


def run(capsys, *arguments):
    code = spectrum.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return code, output.out, output.err


def test_command_line(tmp_path, capsys):
    codes, frequency = record()
    path = write(tmp_path / "record.txt", codes)
    code, out, err = run(capsys, path, "--fs", FS, "--signal", frequency, "--amplitude", 0.4)
    assert code == 0, err
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert set(figures) == {"sndr_db", "snr_db", "amplitude_v", "amplitude_dbfs", "gain",
                            "phase_deg"}
    assert float(figures["gain"]) == pytest.approx(1.0, abs=0.01)
    swapped = write(tmp_path / "swapped.txt", 15 - codes)
    code, out, err = run(capsys, swapped, "--fs", FS, "--signal", frequency, "--amplitude", 0.4)
    assert code != 0 and "inverted" in err


def test_command_line_exit_status(tmp_path):
    # one BLAS thread keeps the child's start-up cheap
    child = subprocess.run([sys.executable, "-m", "saunify.spectrum", str(tmp_path / "absent.txt"),
                            "--fs", "128000", "--signal", "300"], cwd=ROOT, capture_output=True,
                           text=True, env={**os.environ, "OPENBLAS_NUM_THREADS": "1"})
    assert child.returncode != 0 and "cannot read" in child.stderr
