"""Cycle-by-cycle comparison of the model's integrator states and codes with a transistor run."""

import math
from dataclasses import dataclass
from pathlib import Path

from saunify.meancode import MeasurementError
from saunify.settling import per_cycle

STATES = ("x1d", "x1c", "x2d", "x2c")
TRACE_COLUMNS = ("cycle",) + STATES + ("ones",)


@dataclass
class Difference:
    largest_mv: float
    rms_mv: float


def transistor_states(columns, period, phase, cycles, common="v(xmod.vcm)"):
    """Differential output and output common mode against VCM of both integrators, each cycle."""
    nodes = {1: ("v(xmod.o1p)", "v(xmod.o1n)"), 2: ("v(xmod.o2p)", "v(xmod.o2n)")}
    reference = per_cycle(columns, common, period, phase, cycles)
    states = {}
    for number, (positive, negative) in nodes.items():
        high = per_cycle(columns, positive, period, phase, cycles)
        low = per_cycle(columns, negative, period, phase, cycles)
        states[f"x{number}d"] = [a - b for a, b in zip(high, low)]
        states[f"x{number}c"] = [(a + b) / 2 - vcm for a, b, vcm in zip(high, low, reference)]
    return states


def read_trace(path):
    """States and ones count of each cycle from the model's trace file, by column name."""
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the model trace: {error.strerror}") from error
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(TRACE_COLUMNS):
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, expected {len(TRACE_COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value not finite")
        if values[0] != len(rows):
            raise MeasurementError(f"{path}:{number}: cycle {values[0]:.0f} out of order")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: no cycles in the model trace")
    return {name: [row[index] for row in rows] for index, name in enumerate(TRACE_COLUMNS)}


def difference(model, transistors):
    """Largest and rms difference of two equally long series of volts, in mV."""
    if len(model) != len(transistors) or not model:
        raise MeasurementError(f"series of {len(model)} and {len(transistors)} cycles cannot be compared")
    errors = [a - b for a, b in zip(model, transistors)]
    return Difference(1e3 * max(abs(error) for error in errors),
                      1e3 * math.sqrt(sum(error * error for error in errors) / len(errors)))


def codes_differing(model, transistors):
    if len(model) != len(transistors) or not model:
        raise MeasurementError(f"{len(model)} and {len(transistors)} codes cannot be compared")
    return sum(1 for a, b in zip(model, transistors) if a != b)


def first_differing(model, transistors):
    """Index of the first code that differs, or the length if none does."""
    codes_differing(model, transistors)
    return next((index for index, (a, b) in enumerate(zip(model, transistors)) if a != b), len(model))
