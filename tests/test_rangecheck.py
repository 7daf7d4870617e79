import pytest

from saunify import meancode, rangecheck

VDD = 1.8
VREF = 1.5
NAMES = ["time", "v(avdd)", "v(vref)", "v(xmod.vcm)",
         "v(xmod.o1p)", "v(xmod.o1n)", "v(xmod.o2p)", "v(xmod.o2n)", "v(xmod.xbias.ng)", "v(xmod.xbias.pg)"]
NOMINAL = {"v(avdd)": VDD, "v(vref)": VREF, "v(xmod.vcm)": 0.75,
           "v(xmod.o1p)": 0.78, "v(xmod.o1n)": 0.72, "v(xmod.o2p)": 0.70, "v(xmod.o2n)": 0.80,
           "v(xmod.xbias.ng)": 0.62, "v(xmod.xbias.pg)": 0.45}
PERIOD = 7.8125e-6


def trace(path, changes=(), names=NAMES, cycles=20, steps=8):
    """A settled modulator trace; changes are (first time, node, value) held from then on."""
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for step in range(cycles * steps):
            time = step * PERIOD / steps
            values = dict(NOMINAL)
            for start, node, value in changes:
                if time >= start:
                    values[node] = value
            handle.write(" ".join(f"{time:.6e}" if name == "time" else f"{values[name]:.6e}"
                                  for name in names) + "\n")
    return path


def ranges():
    return rangecheck.physical_ranges(VDD, VREF)


def test_settled_run_passes(tmp_path):
    rangecheck.check(trace(tmp_path / "nodes.txt"), ranges())


def test_false_solution_fails(tmp_path):
    # the false solution of the mismatch run: VCM to 4.7 V, then 12.5 V, AVDD pulled to 2.35 V
    path = trace(tmp_path / "nodes.txt", [(121.204e-6, "v(xmod.vcm)", 4.7),
                                          (121.3e-6, "v(xmod.vcm)", 12.5),
                                          (121.3e-6, "v(avdd)", 2.35)], cycles=17)
    with pytest.raises(rangecheck.RangeError, match=r"v\(xmod.vcm\) reached 12.500 V"):
        rangecheck.check(path, ranges())


def test_bias_false_solution_fails(tmp_path):
    # the false solution of the ss run at zero input: ng held at 2.3 V, 0.6 V above AVDD = 1.7 V,
    # while every loop node stayed inside its range
    path = trace(tmp_path / "nodes.txt", [(65.03 * PERIOD, "v(xmod.xbias.ng)", 2.3),
                                          (65.03 * PERIOD, "v(xmod.xbias.pg)", 1.71),
                                          (65.03 * PERIOD, "v(xmod.o2p)", 0.37)], cycles=70)
    with pytest.raises(rangecheck.RangeError, match=r"v\(xmod.xbias.ng\) reached 2.300 V"):
        rangecheck.check(path, rangecheck.physical_ranges(1.7, VREF))


def test_supply_step_fails(tmp_path):
    path = trace(tmp_path / "nodes.txt", [(50e-6, "v(avdd)", VDD + 0.06)])
    with pytest.raises(rangecheck.RangeError, match=r"v\(avdd\)"):
        rangecheck.check(path, ranges())


def test_supply_inside_tolerance_passes(tmp_path):
    rangecheck.check(trace(tmp_path / "nodes.txt", [(50e-6, "v(avdd)", VDD + 0.04)]), ranges())


def test_integrator_below_ground_fails(tmp_path):
    path = trace(tmp_path / "nodes.txt", [(30e-6, "v(xmod.o2n)", -0.35)])
    with pytest.raises(rangecheck.RangeError, match=r"v\(xmod.o2n\) reached -0.350 V"):
        rangecheck.check(path, ranges())


def test_worst_node_named_in_both_orders(tmp_path):
    small, large = (30e-6, "v(xmod.o1p)", VDD + 0.4), (60e-6, "v(xmod.o2p)", VDD + 0.9)
    for order in ([small, large], [large, small]):
        path = trace(tmp_path / "nodes.txt", order)
        with pytest.raises(rangecheck.RangeError, match=r"v\(xmod.o2p\) reached 2.700 V.*1 more"):
            rangecheck.check(path, ranges())


def test_worst_time_of_one_node_in_both_orders(tmp_path):
    columns = {"time": [1e-6, 2e-6], "v(xmod.vcm)": [2.0, 5.0]}
    bounds = {"v(xmod.vcm)": (0.0, 1.8)}
    assert rangecheck.excursions(columns, bounds)[0][2:4] == (2e-6, 5.0)
    columns["v(xmod.vcm)"].reverse()
    assert rangecheck.excursions(columns, bounds)[0][2:4] == (1e-6, 5.0)


def test_untraced_node_fails(tmp_path):
    path = trace(tmp_path / "nodes.txt", names=[name for name in NAMES if name != "v(xmod.vcm)"])
    with pytest.raises(meancode.MeasurementError, match="not traced"):
        rangecheck.check(path, ranges())


def test_garbled_line_fails(tmp_path):
    path = trace(tmp_path / "nodes.txt")
    with open(path, "a") as handle:
        handle.write("1.0e-4 1.8 1.5 nan 0.7 0.7 0.7 0.7 0.62 0.45\n")
    with pytest.raises(meancode.MeasurementError, match="not finite"):
        rangecheck.check(path, ranges())


def test_short_line_fails(tmp_path):
    path = trace(tmp_path / "nodes.txt")
    with open(path, "a") as handle:
        handle.write("1.0e-4 1.8 1.5\n")
    with pytest.raises(meancode.MeasurementError, match="columns"):
        rangecheck.check(path, ranges())


def test_empty_file_fails(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("")
    with pytest.raises(meancode.MeasurementError, match="no samples"):
        rangecheck.check(path, ranges())


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rangecheck.check(tmp_path / "absent.txt", ranges())


def ramp_trace(path):
    """Supplies from 0 over the first cycle, then settled."""
    path = trace(path)
    lines = path.read_text().splitlines()
    names = lines[0].split()
    out = [lines[0]]
    for line in lines[1:]:
        values = [float(field) for field in line.split()]
        scale = min(values[0] / PERIOD, 1.0)
        out.append(" ".join(f"{value:.6e}" if name == "time" else f"{value * scale:.6e}"
                            for name, value in zip(names, values)))
    path.write_text("\n".join(out) + "\n")
    return path


def test_supply_ramp_before_start_passes(tmp_path):
    rangecheck.check(ramp_trace(tmp_path / "nodes.txt"), ranges(), start=PERIOD)


def test_supply_ramp_after_start_fails(tmp_path):
    with pytest.raises(rangecheck.RangeError, match="v\\(avdd\\)"):
        rangecheck.check(ramp_trace(tmp_path / "nodes.txt"), ranges(), start=PERIOD / 2)


def test_run_ending_before_start_fails(tmp_path):
    with pytest.raises(rangecheck.RangeError, match="before the check starts"):
        rangecheck.check(trace(tmp_path / "nodes.txt", cycles=2), ranges(), start=5 * PERIOD)
