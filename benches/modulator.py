"""Modulator bench: mean code at zero and +-half scale, three single-threaded ngspice runs."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from saunify import meancode, rangecheck, settling, slots  # noqa: E402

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
OPTIONS = ".options interp klu method=gear trtol=40 reltol=2e-3 rshunt=1e12"
RERUN_OPTIONS = ".options interp sparse method=gear trtol=40 reltol=2e-3 rshunt=1e12"
TRACED = ["avdd", "vref", "xmod.vcm", "xmod.o1p", "xmod.o1n", "xmod.o2p", "xmod.o2n", "xmod.xbias.ng",
           "xmod.xbias.pg"]
PAIRS = [("v(xmod.o1p)", "v(xmod.o1n)"), ("v(xmod.o2p)", "v(xmod.o2n)")]
ABOVE_LEAVES = ["saunify_inputsel", "saunify_integrator1", "saunify_integrator2", "saunify_modulator"]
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

XMOD vinp vinn clk test1 test0 vref {bits} avdd 0 saunify_modulator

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
run
rusage tranpoints trantime
set wr_singlescale
set wr_vecnames
wrdata samples.txt {saves_bits}
wrdata nodes.txt {saves_traced}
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


def deck(vin, settle, count, env, options=OPTIONS, mode="00"):
    period = PERIOD
    cycles = settle + count
    bits = " ".join(f"d{bit}" for bit in range(15))
    above = "\n".join(f".include {ROOT}/cells/{name}.spice" for name in ABOVE_LEAVES)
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
        bits=bits,
        loads="\n".join(f"CD{bit} d{bit} 0 5f" for bit in range(15)),
        step=f"{period / STEPS_PER_PERIOD:.6e}",
        stop=f"{(cycles + 1 / STEPS_PER_PERIOD) * period:.6e}",
        saves=" ".join(f"v({name})" for name in bits.split() + TRACED) + " v(qdd) v(qref)",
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
                                                   modes.get(name, "00"))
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
    return parser.parse_args()


def main():
    settings = run_settings()
    env = os.environ
    vdd = float(env["SIGNOFF_VDD"])
    work = Path(env["SIGNOFF_DIR"])

    folders, rejected = run_levels(work, LEVELS, settings, env)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    errors = {}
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
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
