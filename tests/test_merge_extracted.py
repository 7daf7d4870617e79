import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/extracted_fingers.spice"

spec = importlib.util.spec_from_file_location("merge_extracted", ROOT / "layout/merge_extracted.py")
merge_extracted = importlib.util.module_from_spec(spec)
sys.modules["merge_extracted"] = merge_extracted
spec.loader.exec_module(merge_extracted)


def devices(text):
    """Name to (nets, model, parameters) of each transistor line."""
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and merge_extracted.is_mos(tokens[5] if len(tokens) > 5 else ""):
            params = {key: float(value) for key, value in (token.split("=") for token in tokens[6:])}
            found[tokens[0]] = (tokens[1:5], tokens[5], params)
    return found


@pytest.fixture
def merged():
    text, before, after = merge_extracted.merge(CASE.read_text())
    return text, before, after, devices(text)


def test_counts(merged):
    _, before, after, found = merged
    assert (before, after) == (6, 4)
    assert sorted(found) == ["X0", "X3", "X4", "X5"]


def test_parallel_fingers_merge(merged):
    # X1 is drawn source first: its drain junction is X0's source
    nets, model, params = merged[3]["X0"]
    assert nets == ["D", "G", "S", "VSS"]
    assert params["m"] == params["mult"] == 2
    assert params["w"] * params["m"] == pytest.approx(2.0)
    assert params["ad"] * params["m"] == pytest.approx(0.29 + 0.4)
    assert params["as"] * params["m"] == pytest.approx(0.35 + 0.29)
    assert params["pd"] * params["m"] == pytest.approx(2.58 + 3.4)
    assert params["ps"] * params["m"] == pytest.approx(3.1 + 2.58)


def test_shorted_dummy_dropped(merged):
    assert "X2" not in merged[3]
    assert "VSS VSS VSS VSS" not in merged[0]


def test_other_length_or_nets_kept(merged):
    found = merged[3]
    assert found["X3"][2]["l"] == 1 and "m" not in found["X3"][2]
    assert found["X4"][0] == ["D", "G", "A", "VSS"] and "m" not in found["X4"][2]
    assert found["X5"][1] == "sky130_fd_pr__pfet_01v8" and found["X5"][2]["w"] == 1


def test_other_lines_kept(merged):
    text = merged[0]
    for line in ("X6 A B sky130_fd_pr__cap_mim_m3_1 l=5.3 w=5.3", "Cw0 A VSS 1.2e-15", "Cw1 D G 3.4e-16",
                 ".subckt four_fingers A B G D S VDD VSS", ".ends four_fingers"):
        assert line in text.splitlines()


@pytest.mark.parametrize("line", [
    "X7 D G S sky130_fd_pr__nfet_01v8 w=1 l=0.5",
    "X7 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd w=1 l=0.5",
    "X7 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.29u w=1 l=0.5",
    "X7 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.29",
    "Cw9 A",
    "garbled text",
])
def test_garbled_line_raises(line):
    text = CASE.read_text().replace(".ends", line + "\n.ends")
    with pytest.raises(ValueError, match="line 13"):
        merge_extracted.merge(text)
