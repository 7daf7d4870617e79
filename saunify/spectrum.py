"""SNDR, SNR and gain of a record of modulator output codes."""

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from saunify.meancode import FULL_SCALE_V, LEVELS, MeasurementError

BAND_HZ = (10.0, 1000.0)
GUARD_BINS = 8
HARMONICS = 5
GAIN_TOLERANCE = 0.05
SMALL_SIGNAL_POINTS = 3
SLOPE_TOLERANCE = 0.2

# 7-term Blackman-Harris, sidelobes near -180 dB, so a tone off its bin leaks nothing into the band
WINDOW_TERMS = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
                0.01081174209837, 0.00077658482522, 0.00001388721735)

CODE_PATTERN = re.compile(r"[0-9]+")


@dataclass
class Measurement:
    sndr_db: float
    snr_db: float
    amplitude_v: float
    amplitude_dbfs: float
    gain: float
    phase_deg: float


@dataclass
class Tone:
    power_dbfs: float
    frequency_hz: float
    floor_dbfs: float


@dataclass
class Sweep:
    peak_sndr_db: float
    peak_amplitude_dbfs: float
    dynamic_range_db: float


def read_record(path, count=None, skip=0):
    """Codes of a record file, one a line after any '#' lines; count of them after skip, or all."""
    codes = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                text = line.strip()
                if text.startswith("#") and not codes:
                    continue
                if not CODE_PATTERN.fullmatch(text) or int(text) > LEVELS:
                    raise MeasurementError(f"{path}:{number}: {text!r} is not a code 0 to {LEVELS}")
                codes.append(int(text))
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the record: {error.strerror}") from error
    if not codes:
        raise MeasurementError(f"{path}: no codes")
    wanted = len(codes) - skip if count is None else count
    if skip < 0 or wanted <= 0 or skip + wanted > len(codes):
        raise MeasurementError(f"{path}: {len(codes)} codes, {skip} skipped and {wanted} wanted")
    return np.array(codes[skip:skip + wanted])


def code_volts(codes):
    """Differential output voltage of each code, -0.8 V at code 0 and +0.8 V at code 15."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasurementError("codes are not a non-empty list")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise MeasurementError("codes are not integers")
    if codes.min() < 0 or codes.max() > LEVELS:
        raise MeasurementError(f"codes outside 0 to {LEVELS}: {codes.min()} to {codes.max()}")
    return FULL_SCALE_V * (2.0 * codes - LEVELS) / LEVELS


def blackman_harris(length):
    # periodic form, so a coherent tone fills thirteen bins exactly
    phase = 2.0 * np.pi * np.arange(length) / length
    return sum((-1) ** order * term * np.cos(order * phase)
               for order, term in enumerate(WINDOW_TERMS))


def power_spectrum(volts, fs):
    """Frequencies and one-sided power per bin in V^2; a tone's lobe sums to its mean square."""
    volts = np.asarray(volts, dtype=float)
    window = blackman_harris(volts.size)
    spectrum = np.abs(np.fft.rfft((volts - volts.mean()) * window)) ** 2
    spectrum *= 2.0 / (volts.size * np.sum(window ** 2))
    return np.fft.rfftfreq(volts.size, 1.0 / fs), spectrum


def folded(frequency, fs):
    frequency = math.fmod(frequency, fs)
    return fs - frequency if frequency > fs / 2 else frequency


def runs(mask):
    """First and last index of each run of True."""
    edges = np.diff(np.concatenate(([0], mask.astype(int), [0])))
    return zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1) - 1)


def band_noise(spectrum, in_band, excluded, guard):
    """Noise power of the band: its clean bins, and an estimate for the bins under excluded lobes.

    A hidden run takes the mean of the clean bins within two guard widths of it, which follows
    the shaped noise floor better than the mean of the whole band.
    """
    clean = in_band & ~excluded
    if not np.any(clean):
        raise MeasurementError("no bin of the band is free of the signal and its harmonics")
    total = spectrum[clean].sum()
    for first, last in runs(in_band & excluded):
        near = np.zeros_like(clean)
        near[max(first - 2 * guard, 0):last + 2 * guard + 1] = True
        neighbours = spectrum[clean & near]
        if neighbours.size == 0:
            raise MeasurementError(f"no clean bin near bins {first} to {last} for the noise")
        total += neighbours.mean() * (last - first + 1)
    return total


def sine_fit(volts, fs, frequency):
    """Amplitude and phase in degrees of B sin(2 pi f n / fs + phase), by windowed correlation."""
    # the spectrum's window keeps DC and the shaped noise out of the fit
    window = blackman_harris(volts.size)
    angle = 2.0 * np.pi * frequency * np.arange(volts.size) / fs
    weighted = (volts - volts.mean()) * window * (2.0 / window.sum())
    in_phase = np.sum(weighted * np.sin(angle))
    quadrature = np.sum(weighted * np.cos(angle))
    return math.hypot(in_phase, quadrature), math.degrees(math.atan2(quadrature, in_phase))


def measure(codes, fs, signal_hz, band=BAND_HZ, input_amplitude_v=None, input_phase_deg=0.0,
            start=0, guard=GUARD_BINS, harmonics=HARMONICS):
    """SNDR, SNR (harmonics 2 to `harmonics` removed), amplitude and gain of a record of codes.

    The expected input is input_amplitude_v * sin(2 pi signal_hz n / fs + input_phase_deg),
    n = start at the first code given (the number of codes skipped before it). Without an
    expected amplitude, gain and phase are NaN.
    """
    return measure_volts(code_volts(codes), fs, signal_hz, band, input_amplitude_v,
                         input_phase_deg, start, guard, harmonics)


def measure_volts(volts, fs, signal_hz, band=BAND_HZ, input_amplitude_v=None, input_phase_deg=0.0,
                  start=0, guard=GUARD_BINS, harmonics=HARMONICS):
    """The same from output voltages."""
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or not np.all(np.isfinite(volts)):
        raise MeasurementError("output voltages are not a finite list")
    frequency, spectrum = power_spectrum(volts, fs)
    resolution = fs / volts.size
    bins = np.arange(spectrum.size)
    low, high = band
    if not 0 < low < high < fs / 2:
        raise MeasurementError(f"band {low} to {high} Hz is not inside 0 to fs/2")
    if not low <= signal_hz <= high:
        raise MeasurementError(f"signal at {signal_hz} Hz is outside the band {low} to {high} Hz")
    signal_bin = round(signal_hz / resolution)
    if signal_bin <= 2 * guard:
        raise MeasurementError(f"signal in bin {signal_bin} is near DC: record too short")
    in_band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(in_band) < 8 * guard:
        raise MeasurementError(f"{np.count_nonzero(in_band)} bins in the band: record too short")

    def lobe(centre):
        return np.abs(bins - centre) <= guard

    dc = lobe(0)
    signal = lobe(signal_bin)
    distortion = np.zeros_like(signal)
    for order in range(2, harmonics + 1):
        harmonic_hz = folded(order * signal_hz, fs)
        if low <= harmonic_hz <= high:
            distortion |= lobe(round(harmonic_hz / resolution))

    signal_power = spectrum[signal].sum()
    noise_distortion = band_noise(spectrum, in_band, dc | signal, guard)
    # harmonics under the noise floor remove nothing
    noise = min(band_noise(spectrum, in_band, dc | signal | distortion, guard), noise_distortion)
    if not signal_power > 0 or not noise > 0:
        raise MeasurementError("signal or noise power is zero: the record does not move")
    amplitude = math.sqrt(2.0 * signal_power)

    gain = phase = math.nan
    if input_amplitude_v is not None:
        if not input_amplitude_v > 0:
            raise MeasurementError(f"expected amplitude {input_amplitude_v} V is not positive")
        fitted, fitted_phase = sine_fit(volts, fs, signal_hz)
        # sign convention: gain < 0 if the output is inverted; phase in (-90, 90], < 0 if it lags
        gain = fitted / input_amplitude_v
        expected_phase = input_phase_deg + 360.0 * math.fmod(signal_hz * start / fs, 1.0)
        phase = (fitted_phase - expected_phase + 180.0) % 360.0 - 180.0
        if phase > 90.0:
            gain, phase = -gain, phase - 180.0
        elif phase <= -90.0:
            gain, phase = -gain, phase + 180.0

    return Measurement(
        sndr_db=10.0 * math.log10(signal_power / noise_distortion),
        snr_db=10.0 * math.log10(signal_power / noise),
        amplitude_v=amplitude,
        amplitude_dbfs=20.0 * math.log10(amplitude / FULL_SCALE_V),
        gain=gain,
        phase_deg=phase,
    )


def check_gain(result, tolerance=GAIN_TOLERANCE, max_phase_deg=None):
    """Fail when the gain is negative, off 1 by more than the tolerance, or the phase too large."""
    if not math.isfinite(result.gain):
        raise MeasurementError("no gain measured: the expected input amplitude was not given")
    if result.gain < 0:
        raise MeasurementError(f"gain is {result.gain:.4f}: the output is inverted")
    if abs(result.gain - 1.0) > tolerance:
        raise MeasurementError(f"gain is {result.gain:.4f}, more than {tolerance:.1%} off 1")
    if max_phase_deg is not None and abs(result.phase_deg) > max_phase_deg:
        raise MeasurementError(f"phase is {result.phase_deg:.2f} deg, beyond {max_phase_deg} deg")


def largest_tone(codes, fs, band=BAND_HZ, guard=GUARD_BINS):
    """Largest in-band line of a record at a DC input, with the noise floor of one lobe."""
    return largest_tone_volts(code_volts(codes), fs, band, guard)


def largest_tone_volts(volts, fs, band=BAND_HZ, guard=GUARD_BINS):
    """The same from output voltages.

    The line is the largest in-band bin outside the DC lobe; its power is the sum of the bins
    within guard of it. The floor is the mean power of the other in-band bins outside the DC
    lobe times the width of a lobe. Powers are in dBFS, 0 dBFS a sine of full-scale amplitude.
    """
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or volts.size == 0 or not np.all(np.isfinite(volts)):
        raise MeasurementError("output voltages are not a finite non-empty list")
    low, high = band
    if not 0 < low < high < fs / 2:
        raise MeasurementError(f"band {low} to {high} Hz is not inside 0 to fs/2")
    frequency, spectrum = power_spectrum(volts, fs)
    bins = np.arange(spectrum.size)
    in_band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(in_band) < 8 * guard:
        raise MeasurementError(f"{np.count_nonzero(in_band)} bins in the band: record too short")

    # peak outside the DC lobe
    search = in_band & (bins > guard)
    peak = np.flatnonzero(search)[np.argmax(spectrum[search])]
    line = np.abs(bins - peak) <= guard
    clean = search & ~line
    if not np.any(clean):
        raise MeasurementError("no bin of the band is free of DC and the line")

    # line and floor powers
    full_scale_power = FULL_SCALE_V ** 2 / 2.0
    power = spectrum[line].sum()
    floor = spectrum[clean].mean() * np.count_nonzero(line)
    if not power > 0 or not floor > 0:
        raise MeasurementError("the band holds no power: the record does not move")
    return Tone(power_dbfs=10.0 * math.log10(power / full_scale_power),
                frequency_hz=float(frequency[peak]),
                floor_dbfs=10.0 * math.log10(floor / full_scale_power))


def sweep_figures(points, small_signal_points=SMALL_SIGNAL_POINTS):
    """Peak SNDR and dynamic range of (amplitude_dbfs, sndr_db) points of an amplitude sweep."""
    if len(points) < small_signal_points or small_signal_points < 2:
        needed = max(small_signal_points, 2)
        raise MeasurementError(f"{len(points)} sweep points, at least {needed} needed")
    values = np.array(points, dtype=float)
    if values.ndim != 2 or values.shape[1] != 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("sweep points are not finite (amplitude_dbfs, sndr_db) pairs")
    peak = values[np.argmax(values[:, 1])]
    small = values[np.argsort(values[:, 0])[:small_signal_points]]
    if np.ptp(small[:, 0]) == 0:
        raise MeasurementError("the smallest sweep points share one amplitude")
    slope = np.polyfit(small[:, 0], small[:, 1], 1)[0]
    if abs(slope - 1.0) > SLOPE_TOLERANCE:
        raise MeasurementError(f"SNDR rises {slope:.2f} dB/dB at the smallest amplitudes, not 1")
    # dynamic range: 0 dBFS down to the level where the small-signal line reaches 0 dB SNDR
    dynamic_range = float(np.mean(small[:, 1] - small[:, 0]))
    return Sweep(peak_sndr_db=float(peak[1]), peak_amplitude_dbfs=float(peak[0]),
                 dynamic_range_db=dynamic_range)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saunify.spectrum", description=__doc__)
    parser.add_argument("record", help="file of codes 0 to 15, one a line")
    parser.add_argument("--fs", type=float, required=True, help="sample rate in Hz")
    parser.add_argument("--signal", type=float, required=True, help="signal frequency in Hz")
    parser.add_argument("--band", type=float, nargs=2, default=BAND_HZ, metavar=("LOW", "HIGH"))
    parser.add_argument("--skip", type=int, default=0, help="codes dropped at the start")
    parser.add_argument("--count", type=int, help="codes measured after the skipped ones")
    parser.add_argument("--amplitude", type=float, help="expected input amplitude in V")
    parser.add_argument("--phase", type=float, default=0.0,
                        help="expected input phase in deg at the first code of the file")
    parser.add_argument("--tolerance", type=float, default=GAIN_TOLERANCE, help="gain tolerance")
    arguments = parser.parse_args(argv)
    try:
        codes = read_record(arguments.record, arguments.count, arguments.skip)
        result = measure(codes, arguments.fs, arguments.signal, tuple(arguments.band),
                         arguments.amplitude, arguments.phase, arguments.skip)
        print(f"sndr_db = {result.sndr_db:.2f}")
        print(f"snr_db = {result.snr_db:.2f}")
        print(f"amplitude_v = {result.amplitude_v:.5f}")
        print(f"amplitude_dbfs = {result.amplitude_dbfs:.2f}")
        if arguments.amplitude is not None:
            print(f"gain = {result.gain:.4f}")
            print(f"phase_deg = {result.phase_deg:.2f}")
            check_gain(result, arguments.tolerance)
    except MeasurementError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
