"""Modulator bench: mean code at zero and +-half scale, three single-threaded ngspice runs.

With --rot the modulator with threshold rotation runs with ROT high, its pointer
in Icarus through d_cosim, and every counted cycle is checked against the pointer.
"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from saunify import meancode, rangecheck, rotation, settling, slots  # noqa: E402

PERIOD = 1 / 128e3
STEPS_PER_PERIOD = 32
SAMPLE_PHASE = 31 / 32
# Every run starts from a supply ramp with no operating point (uic), as the
# chip powers up: DC operating points of the whole loop were found with AVDD
# at 2.30 V and with the bias cell off. The clock starts one period in, and
# the range check from then on.
RAMP = 4e-6
CHECK_START = PERIOD
LEVELS = {"zero": 0.0, "pos": 0.4, "neg": -0.4}
# KLU once jumped to a false solution at a strobe edge (the string tap VCM at
# 12.5 V, AVDD pulled to 2.35 V), with trapezoidal and with Gear integration.
# rshunt gives every node 1e12 Ohm to ground (under 1 pA, a few aC a cycle on a
# summing node); two decks that jumped without it (VCM to 9.8 V at ss, -4.6 V
# at ss with low resistors and caps) ran clean with it. A run that still
# leaves the physical range is run once more on the Sparse solver, which is
# 2.5 times slower. trtol and reltol are loose, which did not move the mean
# code by more than one code in 200 cycles.
TRTOL = 40
OPTIONS = f".options interp klu method=gear trtol={TRTOL} reltol=2e-3 rshunt=1e12"
RERUN_OPTIONS = f".options interp sparse method=gear trtol={TRTOL} reltol=2e-3 rshunt=1e12"
TRACED = ["avdd", "vref", "xmod.vcm", "xmod.o1p", "xmod.o1n", "xmod.o2p", "xmod.o2n", "xmod.xbias.ng",
           "xmod.xbias.pg"]
PAIRS = [("v(xmod.o1p)", "v(xmod.o1n)"), ("v(xmod.o2p)", "v(xmod.o2n)")]
ABOVE_LEAVES = ["saunify_inputsel", "saunify_integrator1", "saunify_integrator2", "saunify_modulator"]
ROT_LEAVES = ["saunify_inputsel", "saunify_integrator1", "saunify_integrator2", "saunify_modulator_rot"]
POINTER = ROOT / "build" / "cosim" / "saunify_pointer_cosim"
# The pointer's reset is released in the first clock period, once the supplies
# are up; it retimes the release by two clock edges. ROT rises with AVDD.
POINTER_DECK = """
* pointer: logic in Icarus through d_cosim, select lines on AVDD levels
VROT rot 0 pwl(0 0 {ramp} {{vdd}})
VRSTN rst_n 0 pwl(0 0 {release} 0 {release_end} {{vdd}})
ain [{logic_in}] [{logic_in_d}] tocosim
.model tocosim adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}
aptr [{logic_in_d}] [{logic_out_d}] ptr
.model ptr d_cosim simulation="ivlng" sim_args=["{pointer}"]
aout [{logic_out_d}] [{logic_out_l}] fromcosim
.model fromcosim dac_bridge out_low=0 out_high=1
* the logic runs on AVDD: its outputs rise with the supply ramp
{followers}
"""
SELECT = [f"sel{line}" for line in range(15)]
DECK = """* saunify modulator, mean code at {vin} V
.include {header}
.include {netlist}
{above}

* supplies and reference rise from 0 through their source impedance
VAVDD avdd_src 0 pwl(0 0 {ramp} {{vdd}})
RAVDD avdd_src avdd 2
VVREF vref_src 0 pwl(0 0 {ramp} {{vref}})
RVREF vref_src vref 2
CVREF vref 0 100n

* bench clock, low through the ramp, then P1 first from the second period
VCLK clk_src 0 pulse(0 {{vdd}} {clock_delay} 2n 2n {half_w} {period})
RCLK clk_src clk 1k

* bridge, Thevenin equivalent excited from VREF, 2.5 kOhm a leg
.param vin={vin}
EBP bp 0 vref 0 {{0.5 + vin / 3}}
EBN bn 0 vref 0 {{0.5 - vin / 3}}
RBP bp vinp 2.5k
RBN bn vinn 2.5k

* test-mode pins, static, on AVDD levels
VTEST1 test1_src 0 {test1}
RTEST1 test1_src test1 1k
VTEST0 test0_src 0 {test0}
RTEST0 test0_src test0 1k

XMOD vinp vinn clk test1 test0 vref {bits} avdd 0 {modulator}
{pointer}
* decimator input load
{loads}

* charge meters on both supplies
FQDD 0 qdd VAVDD 1
CQDD qdd 0 1
RQDD qdd 0 1e15
FQREF 0 qref VVREF 1
CQREF qref 0 1
RQREF qref 0 1e15

{options}
.tran {step} {stop} uic
.control
save {saves}
{stops}
{xtrtol}run
rusage tranpoints trantime
set wr_singlescale
set wr_vecnames
wrdata samples.txt {saves_bits}
{save_select}wrdata nodes.txt {saves_traced}
meas tran qdd_a find v(qdd) at={t_first}
meas tran qdd_b find v(qdd) at={t_last}
meas tran qref_a find v(qref) at={t_first}
meas tran qref_b find v(qref) at={t_last}
.endc
.end
"""


def test_pin(level, ramp=RAMP):
    """Source of one test-mode pin: 0, or AVDD rising with the supply."""
    return f"pwl(0 0 {ramp:.4e} {{vdd}})" if level == "1" else "dc 0"


def pointer_lines(period):
    """The pointer's d_cosim element and bridges; vectors from the highest bit down."""
    # clocked by P1, after P2 has opened: the comparators are off the rotator as it moves
    logic_in = [f"d{bit}" for bit in range(14, -1, -1)] + ["rot", "rst_n", "p1"]
    logic_out = [f"selb{line}" for line in range(14, -1, -1)] + [f"sel{line}" for line in range(14, -1, -1)]
    return POINTER_DECK.format(
        ramp=f"{RAMP:.4e}", release=f"{0.5 * period:.6e}", release_end=f"{0.5 * period + 2e-9:.6e}",
        logic_in=" ".join(logic_in), logic_in_d=" ".join(f"x_{name}" for name in logic_in),
        logic_out_d=" ".join(f"x_{name}" for name in logic_out),
        logic_out_l=" ".join(f"{name}_l" for name in logic_out),
        followers="\n".join(f"B{name} {name} 0 v = v(avdd)*v({name}_l)" for name in logic_out),
        pointer=POINTER)


def deck(vin, settle, count, env, options=OPTIONS, mode="00", rot=False):
    period = PERIOD
    cycles = settle + count
    bits = " ".join(f"d{bit}" for bit in range(15))
    selects = " ".join(SELECT) + " " + " ".join(f"selb{line}" for line in range(15))
    above = "\n".join(f".include {ROOT}/cells/{name}.spice" for name in (ROT_LEAVES if rot else ABOVE_LEAVES))
    # A run that leaves the physical range after the ramp stops there; the range
    # check after the run judges it as before.
    ranges = rangecheck.physical_ranges(float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VREF"]))
    stops = []
    for name, (low, high) in ranges.items():
        stops.append(f"stop when time > {CHECK_START:.6e} when {name} > {high:.4f}")
        stops.append(f"stop when time > {CHECK_START:.6e} when {name} < {low:.4f}")
    return DECK.format(
        vin=vin,
        test1=test_pin(mode[0]),
        test0=test_pin(mode[1]),
        stops="\n".join(stops),
        options=options,
        header=env["SIGNOFF_HEADER"],
        netlist=env["SIGNOFF_NETLIST"],
        above=above,
        ramp=f"{RAMP:.4e}",
        clock_delay=f"{period - 1e-9:.6e}",
        half_w=f"{period / 2 - 2e-9:.6e}",
        period=f"{period:.6e}",
        bits=f"{bits} {selects} p1" if rot else bits,
        modulator="saunify_modulator_rot" if rot else "saunify_modulator",
        pointer=pointer_lines(period) if rot else "",
        # ngspice sets trtol to 1 in a circuit with XSPICE devices unless xtrtol is set
        xtrtol=f"set xtrtol={TRTOL}\n" if rot else "",
        save_select=f"wrdata select.txt {' '.join(f'v({name})' for name in SELECT)}\n" if rot else "",
        loads="\n".join(f"CD{bit} d{bit} 0 5f" for bit in range(15)),
        step=f"{period / STEPS_PER_PERIOD:.6e}",
        stop=f"{(cycles + 1 / STEPS_PER_PERIOD) * period:.6e}",
        saves=" ".join(f"v({name})" for name in bits.split() + TRACED + (SELECT if rot else [])) + " v(qdd) v(qref)",
        saves_traced=" ".join(f"v({name})" for name in TRACED),
        saves_bits=" ".join(f"v({name})" for name in bits.split()),
        t_first=f"{settle * period:.6e}",
        t_last=f"{cycles * period:.6e}",
    )


def figure(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise meancode.MeasurementError(f"{name} missing from the ngspice log")
    return float(found[-1])


def simulate(work, levels, settings, env, options, suffix, modes=None):
    """Single-threaded ngspice runs of the levels, each in a machine-wide slot; their folders."""
    modes = modes or {}
    folders = {name: work / f"{name}{suffix}" for name in levels}
    cycles = settings.settle + settings.count
    for name in levels:
        print(f"run {name}{suffix}: {cycles} cycles, queued for a slot", file=sys.stderr, flush=True)
    codes = slots.run_ngspice({folders[name]: deck(vin, settings.settle, settings.count, env, options,
                                                   modes.get(name, "00"), getattr(settings, "rot", False))
                               for name, vin in levels.items()},
                              {folders[name]: slots.Progress(f"{name}{suffix}", cycles, PERIOD) for name in levels})
    failed = [name for name, folder in folders.items() if codes[folder] != 0]
    if failed:
        sys.exit(f"ngspice failed at {', '.join(failed)}{suffix}")
    return folders


def run_levels(work, levels, settings, env, modes=None):
    """Runs of the levels, each checked against the physical range and rerun once on Sparse."""
    ranges = rangecheck.physical_ranges(float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VREF"]))
    folders = simulate(work, levels, settings, env, OPTIONS, "", modes)
    rejected = {}
    for name, folder in folders.items():
        try:
            rangecheck.check(folder / "nodes.txt", ranges, CHECK_START)
        except meancode.MeasurementError as error:
            print(f"run {name} left the physical range, run again on Sparse: {error}", file=sys.stderr)
            rejected[name] = levels[name]
    if rejected:
        folders.update(simulate(work, rejected, settings, env, RERUN_OPTIONS, "_rerun", modes))
        for name in rejected:
            try:
                rangecheck.check(folders[name] / "nodes.txt", ranges, CHECK_START)
            except meancode.MeasurementError as error:
                sys.exit(f"run {name} rejected on KLU and on Sparse: {error}")
    return folders, rejected


def settled_cycle(folder, settings):
    """Cycle from which the traced loop has settled after power-up; fails if counting starts before it."""
    settled, what = settling.settled_cycle(rangecheck.read_traces(folder / "nodes.txt"), PAIRS, PERIOD,
                                           SAMPLE_PHASE, settings.settle, settings.settle + settings.count)
    if settled > settings.settle:
        sys.exit(f"run {folder.name}: {what} settles at cycle {settled}, after counting starts at {settings.settle}")
    return settled


def level_codes(folder, vdd, settings):
    """Output codes of the counted cycles of one run; its log text."""
    log = (folder / "run.log").read_text()
    if re.search(r"^(Error|ERROR)", log, re.MULTILINE):
        sys.exit(f"ngspice reported an error in {folder.name}")
    rows = meancode.read_samples(folder / "samples.txt")
    return rows, meancode.codes(rows, vdd, PERIOD, SAMPLE_PHASE, settings.settle, settings.count), log


def run_settings():
    """Cycles to settle and to count, from the command line."""
    parser = argparse.ArgumentParser()
    # OTA1's output common mode needs 14 to 16 cycles after power-up at tt, ss
    # and ff, 19 at ss with low resistors and caps (design note on the
    # modulator run time)
    parser.add_argument("--settle", type=int, default=24)
    parser.add_argument("--count", type=int, default=200)
    parser.add_argument("--rot", action="store_true", help="the modulator with threshold rotation, ROT high")
    return parser.parse_args()


def rotation_check(folder, vdd, settings):
    """Counted cycles whose fired latches are not the block at the traced pointer; pointer values seen."""
    bits = meancode.read_samples(folder / "samples.txt")
    select = meancode.read_samples(folder / "select.txt")
    first, last = settings.settle, settings.settle + settings.count
    patterns, pointers = [], []
    for row_bits, row_select in zip(bits, select):
        cycle = (row_bits[0] - SAMPLE_PHASE * PERIOD) / PERIOD
        index = round(cycle)
        if abs(cycle - index) < 1e-3 and first <= index < last:
            if abs(row_select[0] - row_bits[0]) > 1e-12:
                raise meancode.MeasurementError(f"{folder.name}: select and latch samples at different times")
            patterns.append([int(level > 0.5 * vdd) for level in row_bits[1:]])
            pointers.append(rotation.pointer_from_select(row_select[1:], vdd))
    if len(patterns) != settings.count:
        raise meancode.MeasurementError(f"{folder.name}: {len(patterns)} cycles checked, not {settings.count}")
    return rotation.rotation_errors(patterns, pointers), len(set(pointers))


def main():
    settings = run_settings()
    env = os.environ
    vdd = float(env["SIGNOFF_VDD"])
    work = Path(env["SIGNOFF_DIR"])

    folders, rejected = run_levels(work, LEVELS, settings, env)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    errors = {}
    rotation_errors = 0
    supply = []
    reference = []
    duration = settings.count * PERIOD
    for name, vin in LEVELS.items():
        rows, code_list, log = level_codes(folders[name], vdd, settings)
        errors[name] = meancode.mean_code_error_pct(code_list, vin)
        print(f"mean_code_{name} = {sum(code_list) / len(code_list):.5f}")
        print(f"mean_code_error_signed_pct_{name} = {errors[name]:.4f}")
        print(f"mean_code_error_pct_{name} = {abs(errors[name]):.4f}")
        print(f"settled_cycle_{name} = {settled_cycle(folders[name], settings)}")
        counted = [row for row in rows if row[0] >= settings.settle * PERIOD]
        if settings.rot:
            errors_rot, seen = rotation_check(folders[name], vdd, settings)
            rotation_errors += errors_rot
            print(f"rotation_errors_{name} = {errors_rot}")
            print(f"pointer_values_{name} = {seen}")
        else:
            print(f"bubbles_{name} = {meancode.bubbles(counted, vdd)}")
        supply.append(-(figure(log, "qdd_b") - figure(log, "qdd_a")) / duration)
        reference.append(-(figure(log, "qref_b") - figure(log, "qref_a")) / duration)
        points = figure(log, "Transient timepoints")
        seconds = figure(log, "Transient analysis time")
        print(f"ms_per_timepoint_{name} = {1e3 * seconds / points:.4f}")
        print(f"timepoints_{name} = {points:.0f}")

    worst = meancode.worst(list(errors.values()))
    print(f"mean_code_error_signed_pct = {worst:.4f}")
    print(f"mean_code_error_pct = {abs(worst):.4f}")
    print(f"supply_current_ua = {1e6 * max(supply):.3f}")
    print(f"vref_current_ua = {1e6 * max(reference):.3f}")
    print(f"reruns = {len(rejected)}")
    if settings.rot:
        # every run fails on a broken block; the figure is also a row
        print(f"rotation_errors = {rotation_errors}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    if settings.rot and rotation_errors:
        sys.exit(f"{rotation_errors} cycles broke the rotation")


if __name__ == "__main__":
    main()
