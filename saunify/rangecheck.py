"""Physical range of the supplies, the reference and the loop nodes over a transient."""

import math

from saunify.meancode import MeasurementError

SUPPLY_TOLERANCE_V = 0.05
RAIL_MARGIN_V = 0.3


class RangeError(MeasurementError):
    pass


def physical_ranges(vdd, vref):
    """Bounds a real modulator node cannot leave, keyed by the traced vector name."""
    supply = (vdd - SUPPLY_TOLERANCE_V, vdd + SUPPLY_TOLERANCE_V)
    reference = (vref - SUPPLY_TOLERANCE_V, vref + SUPPLY_TOLERANCE_V)
    tap = (-RAIL_MARGIN_V, vref + RAIL_MARGIN_V)
    output = (-RAIL_MARGIN_V, vdd + RAIL_MARGIN_V)
    ranges = {"v(avdd)": supply, "v(vref)": reference, "v(xmod.vcm)": tap}
    # the bias cell's gate lines: a false solution at ss held ng at 2.3 V
    for node in ("o1p", "o1n", "o2p", "o2n", "xbias.ng", "xbias.pg"):
        ranges[f"v(xmod.{node})"] = output
    return ranges


def read_traces(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no samples")
    names = lines[0]
    if names[0] != "time":
        raise MeasurementError(f"{path}: first column is {names[0]!r}, not time")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {' '.join(fields)!r}")
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def excursions(columns, ranges, start=0.0):
    """The farthest point outside its bounds of each node that leaves them, worst first.

    Points before start, the supply ramp, are not judged.
    """
    found = []
    for name, (low, high) in ranges.items():
        if name not in columns:
            raise MeasurementError(f"{name} is not traced")
        worst = None
        for time, value in zip(columns["time"], columns[name]):
            if time < start:
                continue
            distance = max(low - value, value - high)
            if distance > 0 and (worst is None or distance > worst[0]):
                worst = (distance, time, value)
        if worst is not None:
            found.append((worst[0], name, worst[1], worst[2], low, high))
    found.sort(reverse=True)
    return found


def check(path, ranges, start=0.0):
    """Fail when any traced node leaves its physical range after start, naming the worst one."""
    columns = read_traces(path)
    if columns["time"][-1] <= start:
        raise RangeError(f"{path}: the run ends at {columns['time'][-1] * 1e6:.3f} us, before the check starts")
    found = excursions(columns, ranges, start)
    if found:
        _, name, time, value, low, high = found[0]
        others = f" ({len(found) - 1} more nodes out of range)" if len(found) > 1 else ""
        raise RangeError(f"{name} reached {value:.3f} V at {time * 1e6:.3f} us, outside "
                         f"{low:.2f} to {high:.2f} V: not a physical solution{others}")
