"""Production test modes: pins, known levels and the decimator's expected output."""

from dataclasses import dataclass

from saunify.meancode import LEVELS, MeasurementError

# T18 - T10 is eight of the string's 28 segments of VREF, and full scale is
# 15 Cu x VREF / Cs1 with Cs1 = 28.125 Cu, so the level is 15/28 of full scale
# whatever VREF is.
TAP_FRACTION = 15 / 28
DECIMATION = 64
SINC_ORDER = 3


@dataclass(frozen=True)
class Mode:
    pins: str
    fraction: float
    bridge_v: float


MODES = {
    "vcm": Mode("01", 0.0, 0.4),
    "taps_up": Mode("10", TAP_FRACTION, -0.4),
    "taps_down": Mode("11", -TAP_FRACTION, 0.4),
}


def mean_ones(fraction):
    """Mean ones count of the thermometer at an input of fraction x full scale."""
    if not -1.0 <= fraction <= 1.0:
        raise MeasurementError(f"level {fraction} is outside full scale")
    return LEVELS * (1.0 + fraction) / 2.0


def decimator_code(fraction):
    """Mean sinc3 output of the decimator: ones count times its DC gain of 64^3."""
    return mean_ones(fraction) * DECIMATION ** SINC_ORDER


def tolerance_codes(limit_pct):
    """A mean-code limit in % FS as decimator output codes (2 ones per code step of the row)."""
    return limit_pct / 100.0 * LEVELS / 2.0 * DECIMATION ** SINC_ORDER


def sinc3(ones, decimation=DECIMATION):
    """Decimator outputs of a ones-count sequence, once the filter has filled."""
    if len(ones) < SINC_ORDER * decimation:
        raise MeasurementError(f"{len(ones)} codes do not fill a sinc{SINC_ORDER} of {decimation}")
    # impulse response of three boxcars of length 64
    taps = [1]
    for _ in range(SINC_ORDER):
        wider = [0] * (len(taps) + decimation - 1)
        for index, value in enumerate(taps):
            for shift in range(decimation):
                wider[index + shift] += value
        taps = wider
    span = len(taps)
    outputs = []
    for end in range(span - 1, len(ones), decimation):
        window = ones[end - span + 1:end + 1]
        outputs.append(sum(tap * value for tap, value in zip(taps, reversed(window))))
    return outputs
