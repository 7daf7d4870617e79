"""Decimator and pointer benches in Icarus: the self-checking benches, and the reset tests."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "saunify_decimator.sv"
POINTER = ROOT / "rtl" / "saunify_pointer.sv"
MODEL = ROOT / "model" / "saunify_model.sv"
TIMEOUT = 600

# amplitude in V peak differential (full scale 0.8 V), frequency in Hz,
# bubble flips per thousand codes, seed; rotate = 1 runs the model with
# threshold rotation and the decimator with rot high, directed = 1 feeds
# blocks at every start instead of the model's codes, with rot toggled
# toggle times per thousand codes
CASES = {
    "peak_sndr_level": dict(amplitude=0.64, frequency=1000, bubbles=20, seed=1),
    "near_full_scale": dict(amplitude=0.75, frequency=125, bubbles=20, seed=2),
    "idle": dict(amplitude=0.0, frequency=1000, bubbles=0, seed=3),
    "rotated_peak": dict(amplitude=0.64, frequency=1000, bubbles=20, seed=4, rotate=1),
    "rotated_idle": dict(amplitude=0.0, frequency=1000, bubbles=0, seed=5, rotate=1),
    "rotated_blocks": dict(amplitude=0.0, frequency=1000, bubbles=0, seed=6, rotate=1, directed=1, toggle=10),
}
CYCLES = 8192
POINTER_SEED = 1
POINTER_CYCLES = 4000


def work_folder(mode):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator" / mode)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def compile_bench(sources, output):
    for source in sources:
        if not Path(source).is_file():
            raise RuntimeError(f"missing source {source}")
    command = ["iverilog", "-g2012", "-Wall", "-o", str(output)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0 or not output.is_file():
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")


def simulate(executable, plusargs, names, log):
    command = ["vvp", "-n", str(executable)] + [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp exited with {result.returncode}, see {log}")

    # each figure exactly once
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
        if len(found) != 1:
            raise RuntimeError(f"{name} printed {len(found)} times, see {log}")
        figures[name] = int(found[0])
    return figures, result.stdout


def run_decimator_bench(model):
    folder = work_folder("bench")
    executable = folder / "decimator_tb.vvp"
    compile_bench([ROOT / "benches" / "decimator_tb.sv", model, RTL], executable)

    outputs = failures = 0
    for name, case in CASES.items():
        plusargs = dict(case, cycles=CYCLES)
        figures, stdout = simulate(executable, plusargs, ["outputs", "altered", "failures"], folder / f"{name}.log")
        if figures["outputs"] == 0:
            raise RuntimeError(f"case {name} gave no output")
        # a rotated case that the majority would not alter proves nothing
        if case.get("rotate") and figures["altered"] == 0:
            raise RuntimeError(f"case {name} has no code that the bubble correction alters")
        for line in stdout.splitlines():
            if line.startswith(("mismatch", "valid after", "only", "no block")):
                print(f"{name}: {line}")
        altered = f", {figures['altered']} codes the majority would alter" if case.get("rotate") else ""
        print(f"case {name}: {figures['outputs']} outputs{altered}, {figures['failures']} failures")
        outputs += figures["outputs"]
        failures += figures["failures"]
    return outputs, failures


def run_pointer_bench():
    folder = work_folder("bench")
    executable = folder / "pointer_tb.vvp"
    compile_bench([ROOT / "benches" / "pointer_tb.sv", POINTER], executable)

    names = ["sums_of_15", "sums_of_29", "rot_drops", "cycles", "failures"]
    plusargs = dict(seed=POINTER_SEED, cycles=POINTER_CYCLES)
    figures, stdout = simulate(executable, plusargs, names, folder / "pointer.log")
    for line in stdout.splitlines():
        if line.startswith(("mismatch", "cases not reached")):
            print(f"pointer: {line}")
    print(f"pointer: {figures['cycles']} cycles, p + ones = 15 {figures['sums_of_15']} times, "
          f"= 29 {figures['sums_of_29']} times, rot dropped {figures['rot_drops']} times")
    return figures["failures"]


def run_bench(model):
    outputs, decimator_failures = run_decimator_bench(model)
    pointer_failures = run_pointer_bench()
    print(f"outputs = {outputs}")
    print(f"decimator_failures = {decimator_failures}")
    print(f"pointer_failures = {pointer_failures}")
    print(f"failures = {decimator_failures + pointer_failures}")


def run_reset():
    folder = work_folder("reset")
    tests = {
        "decimator": ([ROOT / "benches" / "decimator_reset_tb.sv", RTL], "outputs"),
        "pointer": ([ROOT / "benches" / "pointer_reset_tb.sv", POINTER], "moves"),
    }
    figures = {}
    for part, (sources, activity) in tests.items():
        executable = folder / f"{part}_reset_tb.vvp"
        compile_bench(sources, executable)
        names = [activity, "reset_errors", "unknown_outputs"]
        figures[part], stdout = simulate(executable, {}, names, folder / f"{part}.log")
        for line in stdout.splitlines():
            if line.startswith(("unknown output", "outputs not cleared")):
                print(f"{part}: {line}")
        if figures[part][activity] == 0:
            raise RuntimeError(f"{part}: no {activity} after reset release")

    print(f"outputs = {figures['decimator']['outputs']}")
    print(f"moves = {figures['pointer']['moves']}")
    reset_errors = sum(part["reset_errors"] for part in figures.values())
    print(f"reset_errors = {reset_errors}")
    for part in tests:
        print(f"{part}_unknown_outputs = {figures[part]['unknown_outputs']}")
    print(f"unknown_outputs = {sum(part['unknown_outputs'] for part in figures.values())}")

    # a register that reset leaves at a known but wrong value is not an
    # unknown output, so it stops the bench instead
    if reset_errors != 0:
        raise RuntimeError("outputs not cleared while reset is asserted")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["bench", "reset"])
    parser.add_argument("--model", type=Path, default=MODEL, help="model source (default: %(default)s)")
    arguments = parser.parse_args()

    try:
        if arguments.mode == "bench":
            run_bench(arguments.model)
        else:
            run_reset()
    except (RuntimeError, subprocess.TimeoutExpired, OSError) as error:
        print(f"decimator {arguments.mode}: {error}", file=sys.stderr)
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
