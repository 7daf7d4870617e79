"""Bubble correction of the decimator on thermometer patterns rotated by data-weighted averaging."""

import re
from dataclasses import dataclass

import numpy as np

from saunify.meancode import LEVELS, MeasurementError

PATTERN = re.compile(f"[01]{{{LEVELS}}}")


@dataclass
class BubbleEffect:
    changed: int
    changed_fraction: float
    mean_shift_codes: float
    largest_shift_codes: int


def read_patterns(path):
    """Bits of each pattern in a file of 15-bit binary strings, bit 14 first, after any '#' lines.

    Column i of the result is latch i.
    """
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                text = line.strip()
                if text.startswith("#") and not rows:
                    continue
                if not PATTERN.fullmatch(text):
                    raise MeasurementError(f"{path}:{number}: {text!r} is not {LEVELS} bits")
                rows.append([int(bit) for bit in reversed(text)])
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the patterns: {error.strerror}") from error
    if not rows:
        raise MeasurementError(f"{path}: no patterns")
    return np.array(rows, dtype=int)


def checked(bits):
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[0] == 0 or bits.shape[1] != LEVELS:
        raise MeasurementError(f"patterns of shape {bits.shape}, not (n, {LEVELS})")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("patterns hold values other than 0 and 1")
    return bits.astype(int)


def corrected_ones(bits):
    """Ones count of each pattern after the decimator's three-input majority."""
    bits = checked(bits)
    # as the RTL pads the thermometer, {0, D, 1}: a 1 below latch 0 and a 0 above latch 14
    below = np.ones((bits.shape[0], 1), dtype=int)
    above = np.zeros((bits.shape[0], 1), dtype=int)
    padded = np.hstack((below, bits, above))
    majority = (padded[:, :-2] + padded[:, 1:-1] + padded[:, 2:]) >= 2
    return majority.sum(axis=1)


def bubble_effect(bits):
    """Patterns whose corrected count differs from the plain ones count, and by how much."""
    bits = checked(bits)
    shift = corrected_ones(bits) - bits.sum(axis=1)
    changed = int(np.count_nonzero(shift))
    return BubbleEffect(changed=changed, changed_fraction=changed / shift.size,
                        mean_shift_codes=float(shift.mean()),
                        largest_shift_codes=int(np.abs(shift).max()))


def rotated_block(pointer, ones):
    """Bits of a block of `ones` latches from latch `pointer` up, wrapping from 14 to 0."""
    if not 0 <= pointer < LEVELS or not 0 <= ones <= LEVELS:
        raise MeasurementError(f"pointer {pointer} or block of {ones} is outside 0 to {LEVELS}")
    bits = np.zeros(LEVELS, dtype=int)
    bits[(pointer + np.arange(ones)) % LEVELS] = 1
    return bits


def pointer_from_select(levels, vdd):
    """Pointer value of one sample of the select lines SEL0 .. SEL14: the one line high."""
    high = [index for index, level in enumerate(levels) if level > 0.5 * vdd]
    if len(high) != 1:
        raise MeasurementError(f"select lines not one-hot: {len(high)} high")
    return high[0]


def block_holds(bits, pointer):
    """True if the latches that fired are the block of ones(bits) from latch `pointer` up.

    A latch next to the block's top end may swap with its neighbour (a bubble at
    the transition, where a latch sits within its offset of the input).
    """
    bits = checked(np.atleast_2d(bits))[0]
    ones = int(bits.sum())
    ordered = bits[(pointer + np.arange(LEVELS)) % LEVELS]
    block = rotated_block(0, ones)
    if np.array_equal(ordered, block):
        return True
    if 0 < ones < LEVELS:
        swapped = block.copy()
        swapped[ones - 1], swapped[ones] = 0, 1
        return bool(np.array_equal(ordered, swapped))
    return False


def rotation_errors(bit_rows, pointers):
    """Cycles whose latch pattern is not the block starting at the traced pointer."""
    if len(bit_rows) != len(pointers):
        raise MeasurementError(f"{len(bit_rows)} patterns against {len(pointers)} pointer values")
    return sum(not block_holds(bits, pointer) for bits, pointer in zip(bit_rows, pointers))
