from pathlib import Path

import numpy as np
import pytest

from saunify import rotation
from saunify.meancode import MeasurementError

CASES = Path(__file__).parent / "cases"


def corrected(pointer, ones):
    return int(rotation.corrected_ones([rotation.rotated_block(pointer, ones)])[0])


def latches(*on):
    bits = np.zeros(15, dtype=int)
    bits[list(on)] = 1
    return bits


def test_rotated_block_wraps():
    assert list(np.flatnonzero(rotation.rotated_block(10, 8))) == [0, 1, 2, 10, 11, 12, 13, 14]
    assert list(np.flatnonzero(rotation.rotated_block(3, 4))) == [3, 4, 5, 6]
    assert not rotation.rotated_block(5, 0).any()
    assert rotation.rotated_block(5, 15).all()


@pytest.mark.parametrize("pointer, ones", [(-1, 3), (15, 3), (0, 16), (0, -1)])
def test_rotated_block_outside_range_fails(pointer, ones):
    with pytest.raises(MeasurementError):
        rotation.rotated_block(pointer, ones)


@pytest.mark.parametrize("ones", range(16))
def test_plain_thermometer_unchanged(ones):
    assert corrected(0, ones) == ones


@pytest.mark.parametrize("ones", range(2, 15))
def test_block_from_latch_one_gains_one(ones):
    # latch 0 is a lone 0 between the padded 1 and the block
    assert corrected(1, ones) == ones + 1


@pytest.mark.parametrize("ones", range(2, 14))
def test_block_ending_at_latch_fourteen_unchanged(ones):
    # the padded 0 above latch 14 leaves the top edge as it is
    assert corrected(15 - ones, ones) == ones


@pytest.mark.parametrize("ones", range(2, 14))
def test_wrapped_block_from_latch_fourteen_loses_one(ones):
    # latch 14 is a lone 1 between latch 13 and the padded 0
    assert corrected(14, ones) == ones - 1


def test_wrapped_block_unchanged():
    assert corrected(10, 8) == 8
    assert corrected(13, 8) == 8


def test_code_one_blocks():
    counts = [corrected(pointer, 1) for pointer in range(15)]
    # at latch 0 it is kept, at latch 1 it moves to latch 0, elsewhere it is removed
    assert counts == [1, 1] + [0] * 13


def test_code_fourteen_blocks():
    counts = [corrected(pointer, 14) for pointer in range(15)]
    # the lone 0 is filled unless it is latch 14; from latch 14 the lone 1 there goes as well
    assert counts == [14] + [15] * 13 + [14]


def test_effect_over_all_pointers():
    bits = [rotation.rotated_block(pointer, 7) for pointer in range(15)]
    effect = rotation.bubble_effect(bits)
    # pointer 1 gains one, pointer 14 loses one
    assert effect.changed == 2
    assert effect.changed_fraction == pytest.approx(2 / 15)
    assert effect.mean_shift_codes == pytest.approx(0.0)
    assert effect.largest_shift_codes == 1
    bits = [rotation.rotated_block(pointer, 14) for pointer in range(15)]
    fourteen = rotation.bubble_effect(bits)
    assert (fourteen.changed, fourteen.largest_shift_codes) == (13, 1)
    assert fourteen.mean_shift_codes == pytest.approx(13 / 15)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_shift_in_both_orders(order):
    gains_one = latches(*range(1, 8))
    loses_two = latches(4, 9)
    effect = rotation.bubble_effect([gains_one, loses_two][::order])
    assert effect.largest_shift_codes == 2
    assert effect.mean_shift_codes == pytest.approx(-0.5)
    assert effect.changed == 2


def test_reads_case_file():
    bits = rotation.read_patterns(CASES / "patterns_rotated.txt")
    expected = [rotation.rotated_block(0, 7), rotation.rotated_block(1, 7),
                rotation.rotated_block(14, 7), rotation.rotated_block(7, 7), latches(14)]
    assert np.array_equal(bits, expected)
    assert list(rotation.corrected_ones(bits)) == [7, 8, 6, 7, 0]


@pytest.mark.parametrize("line", ["00000000111111", "0000000011111111", "00000000111111x",
                                  "000000001111112", "0000000 1111111", "xxxxxxxxxxxxxxx", "",
                                  "# late comment"])
def test_garbled_pattern_fails(tmp_path, line):
    path = tmp_path / "bad.txt"
    path.write_text(f"# header\n000000001111111\n{line}\n000000001111111\n")
    with pytest.raises(MeasurementError, match=r"bad.txt:3: .* is not 15 bits"):
        rotation.read_patterns(path)


@pytest.mark.parametrize("text", ["", "# header only\n"])
def test_empty_pattern_file_fails(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="no patterns"):
        rotation.read_patterns(path)


def test_missing_pattern_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        rotation.read_patterns(tmp_path / "absent.txt")


@pytest.mark.parametrize("bits", [np.zeros((3, 14)), np.zeros((0, 15)), np.zeros(15),
                                  np.full((2, 15), 2), np.full((2, 15), np.nan)])
def test_garbled_bits_fail(bits):
    with pytest.raises(MeasurementError):
        rotation.corrected_ones(bits)
    with pytest.raises(MeasurementError):
        rotation.bubble_effect(bits)


# the rotation check of the transistor runs

def test_block_at_pointer_holds_at_every_pointer_and_count():
    for pointer in range(15):
        for ones in range(16):
            assert rotation.block_holds(rotation.rotated_block(pointer, ones), pointer)


def test_bubble_at_the_top_end_holds():
    # block of 5 from latch 12 with the latch at threshold 4 and 5 swapped
    assert rotation.block_holds(latches(12, 13, 14, 0, 2), 12)


def test_bubble_inside_the_block_breaks():
    assert not rotation.block_holds(latches(12, 14, 0, 1, 2), 12)


def test_block_from_the_wrong_latch_breaks():
    assert not rotation.block_holds(rotation.rotated_block(4, 6), 5)


def test_rotation_the_wrong_way_is_counted():
    # k = (j + p) mod 15: the block runs downwards from latch p
    wrong = [latches(*[(pointer - k) % 15 for k in range(7)]) for pointer in range(15)]
    assert rotation.rotation_errors(wrong, list(range(15))) == 15


def test_pointer_from_one_hot_select_lines():
    levels = [0.0] * 15
    levels[9] = 1.8
    assert rotation.pointer_from_select(levels, 1.8) == 9


@pytest.mark.parametrize("high", [[], [3, 4]])
def test_select_lines_not_one_hot_fail(high):
    levels = [1.8 if line in high else 0.0 for line in range(15)]
    with pytest.raises(MeasurementError):
        rotation.pointer_from_select(levels, 1.8)


def test_rotation_errors_needs_a_pointer_each_cycle():
    with pytest.raises(MeasurementError):
        rotation.rotation_errors([rotation.rotated_block(0, 3)], [0, 1])
