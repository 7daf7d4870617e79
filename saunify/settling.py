"""Cycle from which the loop states and the OTA output common modes have settled."""

from saunify.meancode import MeasurementError

COMMON_MODE_TOLERANCE_V = 0.005
GUARD = 10
# Integrator 2 wanders between idle patterns at a DC input: at ff, 1.7 V and
# zero input it swung +-0.12 V from cycle 24 to 34 and +-0.07 V while counted.
STATE_MARGIN_V = 0.1


def per_cycle(columns, name, period, phase, cycles):
    """Value of a traced node at the given phase of each cycle, from the nearest point."""
    if name not in columns:
        raise MeasurementError(f"{name} is not traced")
    times = columns["time"]
    values = columns[name]
    result = []
    index = 0
    for cycle in range(cycles):
        target = (cycle + phase) * period
        while index + 1 < len(times) and abs(times[index + 1] - target) <= abs(times[index] - target):
            index += 1
        if abs(times[index] - target) > period / 64:
            raise MeasurementError(f"no point of {name} near {target * 1e6:.3f} us")
        result.append(values[index])
    return result


def last_departure(series, inside, first, last):
    """First cycle from which every value up to GUARD cycles into the count passes inside().

    Later cycles are not judged: the loop can change idle pattern at any time,
    which moves a common mode by a few mV for a cycle or two.
    """
    if not first < last <= len(series):
        raise MeasurementError(f"counted cycles {first} to {last} outside a trace of {len(series)}")
    end = min(last, first + GUARD)
    settled = end
    for cycle in range(end - 1, -1, -1):
        if not inside(series[cycle]):
            break
        settled = cycle
    return settled


def settled_after(series, tolerance, first, last):
    """First cycle from which every value stays within tolerance of the median over [first, last)."""
    if not first < last <= len(series):
        raise MeasurementError(f"counted cycles {first} to {last} outside a trace of {len(series)}")
    reference = sorted(series[first:last])[(last - first) // 2]
    return last_departure(series, lambda value: abs(value - reference) <= tolerance, first, last)


def entered_band(series, margin, first, last):
    """First cycle from which every value stays inside the band of [first, last), widened by margin."""
    if not first < last <= len(series):
        raise MeasurementError(f"counted cycles {first} to {last} outside a trace of {len(series)}")
    low = min(series[first:last]) - margin
    high = max(series[first:last]) + margin
    return last_departure(series, lambda value: low <= value <= high, first, last)


def settled_cycle(columns, pairs, period, phase, first, last):
    """Latest settling cycle over the pairs' common modes and differential states, and its name.

    A common mode settles to a value. A differential state keeps moving with the
    code, so it is settled once it stays inside the band it covers while counted.
    """
    worst = None
    for positive, negative in pairs:
        high = per_cycle(columns, positive, period, phase, last)
        low = per_cycle(columns, negative, period, phase, last)
        common = [(a + b) / 2 for a, b in zip(high, low)]
        state = [a - b for a, b in zip(high, low)]
        found = [(settled_after(common, COMMON_MODE_TOLERANCE_V, first, last), f"common mode of {positive}, {negative}"),
                 (entered_band(state, STATE_MARGIN_V, first, last), f"state {positive} - {negative}")]
        for cycle, label in found:
            if worst is None or cycle > worst[0]:
                worst = (cycle, label)
    return worst
