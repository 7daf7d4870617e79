"""Mean output code of the modulator from sampled thermometer outputs."""

import math

LEVELS = 15
FULL_SCALE_V = 0.8


class MeasurementError(ValueError):
    pass


def read_samples(path, columns=LEVELS + 1):
    """Rows of (time, bit0 .. bit14) from an ngspice wrdata file with one time column."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if number == 1:
                    continue
                raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}")
            if len(values) != columns:
                raise MeasurementError(f"{path}:{number}: {len(values)} columns, expected {columns}")
            if not all(math.isfinite(value) for value in values):
                raise MeasurementError(f"{path}:{number}: value not finite")
            rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: no samples")
    return rows


def codes(rows, vdd, period, sample_phase, first_cycle, cycles):
    """Output code 2n - 15 of each counted cycle, n the number of thermometer bits high.

    A bit between 20 % and 80 % of the supply is undecided and fails the measurement.
    """
    wanted = {}
    for row in rows:
        cycle = (row[0] - sample_phase * period) / period
        index = round(cycle)
        if abs(cycle - index) < 1e-3 and first_cycle <= index < first_cycle + cycles:
            wanted[index] = row[1:]
    missing = [index for index in range(first_cycle, first_cycle + cycles) if index not in wanted]
    if missing:
        raise MeasurementError(f"{len(missing)} cycles have no sample, first {missing[0]}")
    result = []
    for index in range(first_cycle, first_cycle + cycles):
        high = 0
        for bit in wanted[index]:
            if 0.2 * vdd < bit < 0.8 * vdd:
                raise MeasurementError(f"cycle {index}: bit at {bit:.3f} V is undecided")
            high += bit >= 0.8 * vdd
        result.append(2 * high - LEVELS)
    return result


def bubbles(rows, vdd):
    """Samples whose thermometer has a 0 above a 1."""
    count = 0
    for row in rows:
        bits = [bit > 0.5 * vdd for bit in row[1:]]
        if any(upper and not lower for lower, upper in zip(bits, bits[1:])):
            count += 1
    return count


def mean_code_error_pct(code_list, vin_diff, full_scale=FULL_SCALE_V):
    """Mean code against the ideal vin / full scale, in percent of full scale."""
    if not code_list:
        raise MeasurementError("no codes")
    mean = sum(code_list) / len(code_list)
    return 100.0 * (mean / LEVELS - vin_diff / full_scale)


def worst(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise MeasurementError("no errors to compare")
    return max(errors, key=abs)
