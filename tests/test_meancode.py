from pathlib import Path

import pytest

from saunify import meancode

VDD = 1.8
CASES = Path(__file__).parent / "cases"


def rows_for(code_list, period=1.0, phase=0.75, first=0, vdd=VDD):
    rows = []
    for index, code in enumerate(code_list):
        high = (code + meancode.LEVELS) // 2
        bits = [vdd if bit < high else 0.0 for bit in range(meancode.LEVELS)]
        rows.append([(first + index + phase) * period] + bits)
    return rows


def write(path, rows, header=True):
    with open(path, "w") as handle:
        if header:
            handle.write("time " + " ".join(f"v(d{bit})" for bit in range(15)) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_half_scale_known_answer():
    pattern = [7, 7, 9, 7] * 50
    code_list = meancode.codes(rows_for(pattern), VDD, 1.0, 0.75, 0, 200)
    assert code_list == pattern
    assert meancode.mean_code_error_pct(code_list, 0.4) == pytest.approx(0.0, abs=1e-12)


def test_error_scale_catches_factor_two():
    code_list = [9] * 200
    # 9 / 15 of full scale is 0.48 V, so 0.4 V reads 10 % of full scale high
    assert meancode.mean_code_error_pct(code_list, 0.4) == pytest.approx(10.0)
    assert meancode.mean_code_error_pct(code_list, 0.48) == pytest.approx(0.0, abs=1e-12)


def test_sign_of_input():
    code_list = [7, 7, 9, 7] * 50
    assert meancode.mean_code_error_pct(code_list, -0.4) == pytest.approx(100.0)
    negative = [-code for code in code_list]
    assert meancode.mean_code_error_pct(negative, -0.4) == pytest.approx(0.0, abs=1e-12)


def test_counts_only_the_window():
    pattern = [15] * 20 + [1, -1] * 100
    rows = rows_for(pattern)
    code_list = meancode.codes(rows, VDD, 1.0, 0.75, 20, 200)
    assert len(code_list) == 200
    assert meancode.mean_code_error_pct(code_list, 0.0) == pytest.approx(0.0, abs=1e-12)


def test_sample_phase_and_period():
    pattern = [3, 5] * 100
    rows = rows_for(pattern, period=7.8125e-6, phase=31 / 32)
    code_list = meancode.codes(rows, VDD, 7.8125e-6, 31 / 32, 0, 200)
    assert sum(code_list) / 200 == pytest.approx(4.0)


def test_worst_keeps_sign_in_both_orders():
    assert meancode.worst([0.1, -0.3, 0.2]) == -0.3
    assert meancode.worst([0.2, -0.3, 0.1]) == -0.3
    assert meancode.worst([0.05, 0.4]) == 0.4
    assert meancode.worst([0.4, 0.05]) == 0.4
    with pytest.raises(meancode.MeasurementError):
        meancode.worst([])


def test_undecided_bit_fails():
    rows = rows_for([1] * 200)
    rows[5][3] = 0.9
    with pytest.raises(meancode.MeasurementError, match="undecided"):
        meancode.codes(rows, VDD, 1.0, 0.75, 0, 200)


def test_missing_cycle_fails():
    rows = rows_for([1] * 200)
    del rows[100]
    with pytest.raises(meancode.MeasurementError, match="no sample"):
        meancode.codes(rows, VDD, 1.0, 0.75, 0, 200)


def test_bubble_count():
    rows = rows_for([1, 1])
    rows[1][2] = 0.0
    rows[1][5] = VDD
    assert meancode.bubbles(rows, VDD) == 1


def test_reads_written_file(tmp_path):
    path = tmp_path / "samples.txt"
    pattern = [7, 7, 9, 7] * 50
    write(path, rows_for(pattern))
    rows = meancode.read_samples(path)
    assert meancode.codes(rows, VDD, 1.0, 0.75, 0, 200) == pattern


def test_case_file():
    rows = meancode.read_samples(CASES / "thermometer_half_scale.txt")
    code_list = meancode.codes(rows, VDD, 7.8125e-6, 31 / 32, 0, 8)
    assert code_list == [7, 9, 7, 7, 7, 9, 7, 7]
    assert meancode.mean_code_error_pct(code_list, 0.4) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("text, message", [
    ("", "no samples"),
    ("time a b\n0.0 1.8 0\n", "columns"),
    ("time\n" + "0.75 " + "1.8 " * 14 + "x\n", "not a number"),
    ("time\n" + "0.75 " + "1.8 " * 14 + "nan\n", "not finite"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(meancode.MeasurementError, match=message):
        meancode.read_samples(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        meancode.read_samples(tmp_path / "absent.txt")
