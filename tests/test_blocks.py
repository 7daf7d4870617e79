import math

import pytest

from saunify import blocks
from saunify.meancode import MeasurementError


def spectrum_rows(flicker_k, white_density, corner_hz):
    """A .noise spectrum: k/f plus a white floor rolled off by one pole."""
    rows = []
    for step in range(0, 181):
        hz = 10 ** (step / 20)
        power = flicker_k / hz + white_density / (1 + (hz / corner_hz) ** 2)
        rows.append((hz, math.sqrt(power)))
    return rows


def test_noise_terms_split_flicker_and_white():
    flicker_k, white_density, corner = 2e-12, 1e-15, 1e6
    fitted_k, white, band = blocks.noise_terms(spectrum_rows(flicker_k, white_density, corner))
    assert fitted_k == pytest.approx(flicker_k, rel=0.05)
    # one pole: the white part integrates to density x corner x pi / 2
    assert white == pytest.approx(white_density * corner * math.pi / 2, rel=0.05)
    expected_band = flicker_k * math.log(100) + white_density * 990
    assert band == pytest.approx(expected_band, rel=0.05)


def test_noise_terms_need_a_spectrum():
    with pytest.raises(MeasurementError):
        blocks.noise_terms([(hz, 1e-8) for hz in (1.0, 2.0, 5.0)])


def test_offsets_interpolated_between_three_thresholds():
    offsets = blocks.interpolate_offsets({-7: -1e-3, 0: 0.0, 7: 2e-3})
    assert offsets[0] == pytest.approx(-1e-3)
    assert offsets[7] == pytest.approx(0.0)
    assert offsets[14] == pytest.approx(2e-3)
    assert offsets[10] == pytest.approx(3 / 7 * 2e-3)


def test_output_swing_from_the_input_error(tmp_path):
    sweep = tmp_path / "swing.txt"
    lines = []
    for step in range(-160, 161):
        out = step / 100
        # gain of 5000 up to 0.9 V differential, then the input error grows fast
        error = out / 5000 + math.copysign(max(abs(out) - 0.9, 0) ** 2 * 0.5, out)
        lines.append(f"{out:.3f} {out:.6f} {error:.9f}")
    sweep.write_text("\n".join(lines) + "\n")
    limit = blocks.output_swing(sweep)
    assert 0.45 < limit < 0.5


def test_output_swing_fails_without_a_limit(tmp_path):
    sweep = tmp_path / "swing.txt"
    sweep.write_text("\n".join(f"{step / 100} {step / 100} {step / 1e6}" for step in range(-100, 101)) + "\n")
    with pytest.raises(MeasurementError):
        blocks.output_swing(sweep)


def write_sweep(path, offset=0.0, gain=5000.0, knee=0.9):
    lines = []
    for step in range(-160, 161):
        out = step / 100
        error = offset + out / gain + math.copysign(max(abs(out) - knee, 0) ** 2 * 0.5, out)
        lines.append(f"{out:.3f} {out:.6f} {error:.9f}")
    path.write_text("v(outp)-v(outn) v(inp)-v(inn)\n" + "\n".join(lines) + "\n")


def test_gain_curve_removes_the_offset_and_keeps_the_shape(tmp_path):
    sweep = tmp_path / "swing.txt"
    write_sweep(sweep, offset=1e-3)
    curve = blocks.gain_curve(sweep, points=65)
    assert len(curve) <= 66
    outs = [out for out, _ in curve]
    assert outs == sorted(outs) and outs[0] == pytest.approx(-1.6) and outs[-1] == pytest.approx(1.6)
    for out, error in curve:
        expected = out / 5000 + math.copysign(max(abs(out) - 0.9, 0) ** 2 * 0.5, out)
        assert error == pytest.approx(expected, abs=1e-9)


def test_gain_curve_keeps_only_rising_outputs(tmp_path):
    sweep = tmp_path / "swing.txt"
    rows = [f"{step / 100:.3f} {min(step / 100, 1.2):.6f} {step / 1e5:.9f}" for step in range(-150, 161)]
    sweep.write_text("\n".join(rows) + "\n")
    curve = blocks.gain_curve(sweep)
    outs = [out for out, _ in curve]
    assert all(b > a for a, b in zip(outs, outs[1:]))
    assert outs[-1] == pytest.approx(1.2)


def test_gain_curve_needs_both_signs(tmp_path):
    sweep = tmp_path / "swing.txt"
    sweep.write_text("\n".join(f"{step / 100} {step / 100} {step / 1e6}" for step in range(1, 100)) + "\n")
    with pytest.raises(MeasurementError):
        blocks.gain_curve(sweep)


NETLIST = """* cells
.subckt saunify_ota1 INP INN OUTP OUTN VCM P1 P1B P2 P2B IB AVDD AVSS
XCC1 OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 mf=1 m=1
XCS1 AP BP sky130_fd_pr__cap_mim_m3_1 w=6.5
+ l=6.5 mf=1 m=1
.ends
.subckt saunify_ota2 INP INN OUTP OUTN VCM P1 P1B P2 P2B IB AVDD AVSS
XCC1 OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=4.07 l=4.07 mf=1 m=1
XCS1 AP BP sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mf=1 m=1
.ends
.subckt saunify_unitcaps TP BP TN BN DP DN LP0 AVSS
X0 TP BP sky130_fd_pr__cap_mim_m3_1 l=4.07 w=4.07
X7 LP0 DP sky130_fd_pr__cap_mim_m3_1 l=4.1 w=4.07
.ends
"""


def test_cmfb_caps_of_both_otas(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    groups = blocks.cmfb_caps({"SIGNOFF_NETLIST": str(netlist)})
    assert groups["cmfb_sense1"] == ["w=6.5 l=6.5 mf=1 m=1"]
    assert groups["cmfb_refresh1"] == ["w=6.5  l=6.5 mf=1 m=1"]
    assert groups["cmfb_refresh2"] == ["w=3 l=3 mf=1 m=1"]


def test_cmfb_caps_fail_without_a_refresh_cap(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("XCS1 AP BP sky130_fd_pr__cap_mim_m3_1 w=3", "XCS1 AP BQ sky130_fd_pr__cap_mim_m3_1 w=3"))
    with pytest.raises(MeasurementError):
        blocks.cmfb_caps({"SIGNOFF_NETLIST": str(netlist)})


def test_drawn_unit_reads_the_dac_unit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    assert blocks.drawn_unit(netlist) == (4.07, 4.1, 1.0)
    netlist.write_text(NETLIST.replace("X7 LP0 DP", "X7 LP1 DP"))
    with pytest.raises(MeasurementError):
        blocks.drawn_unit(netlist)


def kit(tmp_path, term):
    folder = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
    folder.mkdir(parents=True)
    (folder / "sky130_fd_pr__cap_mim_m3_1.model.spice").write_text(
        f".param czero = 'carea + cperim+MC_MM_SWITCH*{term}'\n")
    return tmp_path


def test_kit_mim_coefficient_and_unit_sigma(tmp_path):
    root = kit(tmp_path, "AGAUSS(0,1.0,1)*0.01*2.8*(carea + cperim)/sqrt(wc*lc*mf)")
    assert blocks.kit_mim_coefficient(root) == pytest.approx(0.028)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    sigma, width, length = blocks.kit_unit_sigma({"SIGNOFF_NETLIST": str(netlist), "PDK_ROOT": str(root)})
    assert sigma == pytest.approx(0.028 / math.sqrt(4.07 * 4.1))
    assert (width, length) == (4.07, 4.1)


def test_kit_mim_coefficient_fails_on_another_form(tmp_path):
    root = kit(tmp_path, "AGAUSS(0,1.0,1)*0.01*2.8*(carea + cperim)/sqrt(wc*lc)")
    with pytest.raises(MeasurementError):
        blocks.kit_mim_coefficient(root)
    with pytest.raises(MeasurementError):
        blocks.kit_mim_coefficient(tmp_path / "nokit")


def array_nodes(deck, key):
    """Port of the drawn array to node, for the instance that measures one capacitor group."""
    ports = ["TP", "BP", "TN", "BN", "DP", "DN"] + [f"LP{bit}" for bit in range(blocks.LEVELS)] \
        + [f"LN{bit}" for bit in range(blocks.LEVELS)] + ["AVSS"]
    line = next(line for line in deck.splitlines() if line.startswith(f"xarr_{key} "))
    return dict(zip(ports, line.split()[1:-1]))


def test_dac_element_and_cs1_are_the_charge_on_both_sides_top_plates(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    deck = blocks.caps_deck({"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(netlist)})
    for key, latch, own, other in (("cu1p_3", "LP3", "P", "N"), ("cu1n_3", "LN3", "N", "P")):
        nodes = array_nodes(deck, key)
        assert nodes[latch] == f"a_{key}"
        metered = {port for port, node in nodes.items() if node.startswith("b_")}
        assert metered == {"DP", "TP", "DN", "TN"}
        assert all(node == "0" for port, node in nodes.items() if port not in metered | {latch})
        plus = f"i(vb_{key}_d{own.lower()}) + i(vb_{key}_t{own.lower()})"
        minus = f"- i(vb_{key}_d{other.lower()}) - i(vb_{key}_t{other.lower()})"
        assert f"let c = mag({plus} {minus}) / (2 * pi * {blocks.AC_HZ})" in deck
    # Cs1 is counted the same way, from its bottom plates
    for key, bottom, own, other in (("cs1p", "BP", "p", "n"), ("cs1n", "BN", "n", "p")):
        nodes = array_nodes(deck, key)
        assert nodes[bottom] == f"a_{key}"
        assert {port for port, node in nodes.items() if node.startswith("b_")} == {"DP", "TP", "DN", "TN"}
        plus = f"i(vb_{key}_t{own}) + i(vb_{key}_d{own})"
        minus = f"- i(vb_{key}_t{other}) - i(vb_{key}_d{other})"
        assert f"let c = mag({plus} {minus}) / (2 * pi * {blocks.AC_HZ})" in deck


def test_current_sum_signs():
    assert blocks.current_sum({"va": 1}) == "i(va)"
    assert blocks.current_sum({"va": 1, "vb": -1, "vc": 1}) == "i(va) - i(vb) + i(vc)"
