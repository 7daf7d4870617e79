"""The pointer in ngspice through d_cosim and Icarus, as the transistor runs use it."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "saunify_pointer_cosim.sv", ROOT / "rtl" / "saunify_pointer.sv"]
PERIOD = 7.8125e-6
VDD = 1.8
# ones of each code and rot, one a cycle; p + ones reaches 15 and 29, and
# rot drops for two cycles
CODES = [5, 5, 5, 5, 7, 8, 7, 8, 15, 0, 14, 14, 1, 9, 6, 13, 3, 12, 11, 2, 15, 15, 4]
ROT = [1] * 15 + [0, 0] + [1] * 6
# released between edges; the pointer retimes the release by two clocks
RELEASE = 2.25 * PERIOD
RETIMING = 2



def levels(values, name):
    # each value from the falling clock edge k T on; CLK rises at (k + 1/2) T
    points = []
    for k, value in enumerate(values):
        points.append(f"{k * PERIOD:.6e} {value * VDD:g}")
        if k + 1 < len(values):
            points.append(f"{(k + 1) * PERIOD - 2e-9:.6e} {value * VDD:g}")
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def deck(model):
    bits = range(14, -1, -1)
    inputs = [f"t{b}" for b in bits] + ["rot", "rst_n", "clk"]
    outputs = [f"selb{j}" for j in bits] + [f"sel{j}" for j in bits]
    lines = ["* pointer through d_cosim",
             f"vclk clk 0 pulse(0 {VDD} {PERIOD / 2} 1n 1n {PERIOD / 2 - 1e-9} {PERIOD})",
             f"vrst rst_n 0 pwl(0 0 {RELEASE} 0 {RELEASE + 1e-9} {VDD})",
             levels(ROT, "rot")]
    lines += [levels([int(b < ones) for ones in CODES], f"t{b}") for b in range(15)]
    lines += [
        f"ain [{' '.join(inputs)}] [{' '.join('d_' + n for n in inputs)}] tocosim",
        f".model tocosim adc_bridge in_low={VDD / 2} in_high={VDD / 2}",
        f"aptr [{' '.join('d_' + n for n in inputs)}] [{' '.join(outputs)}] ptr",
        f'.model ptr d_cosim simulation="ivlng" sim_args=["{model}"]',
        f"aout [{' '.join(outputs)}] [{' '.join('v_' + n for n in outputs)}] fromcosim",
        f".model fromcosim dac_bridge out_low=0 out_high={VDD}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 50n {len(CODES) * PERIOD}",
        "wrdata lines.txt " + " ".join(f"v(v_sel{j})" for j in range(15)) + " "
        + " ".join(f"v(v_selb{j})" for j in range(15)),
        "quit",
        ".endc",
        ".end"]
    return "\n".join(lines) + "\n"


def expected_pointers():
    pointers, p = [], 0
    for k, (ones, rot) in enumerate(zip(CODES, ROT)):
        edge = (k + 0.5) * PERIOD
        edges_after_release = sum(1 for j in range(k + 1) if (j + 0.5) * PERIOD > RELEASE)
        if edge > RELEASE and edges_after_release > RETIMING:
            p = (p + ones) % 15 if rot else 0
        pointers.append(p)
    return pointers


def test_pointer_moves_in_ngspice(tmp_path):
    model = tmp_path / "saunify_pointer_cosim"
    subprocess.run(["iverilog", "-g2012", "-o", str(model)] + [str(s) for s in SOURCES],
                   check=True, capture_output=True, timeout=60)
    (tmp_path / "pointer.cir").write_text(deck(model))
    # a hang, not a failure, is how ivlng meets a port of more than 32 bits
    result = subprocess.run(["ngspice", "-b", "pointer.cir"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    rows = [[float(x) for x in line.split()] for line in (tmp_path / "lines.txt").read_text().splitlines()
            if line.strip() and not line.lstrip().startswith(("t", "v"))]
    pointers = []
    for k in range(len(CODES)):
        # three quarters into the cycle, well after the rising edge
        at = (k + 0.75) * PERIOD
        row = min(rows, key=lambda r: abs(r[0] - at))
        sel = [value > VDD / 2 for value in row[1:16]]
        selb = [value > VDD / 2 for value in row[16:31]]
        assert sum(sel) == 1, f"cycle {k}: sel {sel}"
        assert selb == [not s for s in sel], f"cycle {k}: selb not the complement of sel"
        pointers.append(sel.index(True))
    assert pointers == expected_pointers()
