"""Decimator benches in Icarus: the self-checking bench around the model, and the reset test."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "saunify_decimator.sv"
MODEL = ROOT / "model" / "saunify_model.sv"
TIMEOUT = 600

# amplitude in V peak differential (full scale 0.8 V), frequency in Hz,
# bubble flips per thousand codes, seed
CASES = {
    "peak_sndr_level": dict(amplitude=0.64, frequency=1000, bubbles=20, seed=1),
    "near_full_scale": dict(amplitude=0.75, frequency=125, bubbles=20, seed=2),
    "idle": dict(amplitude=0.0, frequency=1000, bubbles=0, seed=3),
}
CYCLES = 8192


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


def run_bench(model):
    folder = work_folder("bench")
    executable = folder / "decimator_tb.vvp"
    compile_bench([ROOT / "benches" / "decimator_tb.sv", model, RTL], executable)

    outputs = failures = 0
    for name, case in CASES.items():
        plusargs = dict(case, cycles=CYCLES)
        figures, stdout = simulate(executable, plusargs, ["outputs", "failures"], folder / f"{name}.log")
        if figures["outputs"] == 0:
            raise RuntimeError(f"case {name} gave no output")
        for line in stdout.splitlines():
            if line.startswith(("mismatch", "valid after", "only")):
                print(f"{name}: {line}")
        print(f"case {name}: {figures['outputs']} outputs, {figures['failures']} failures")
        outputs += figures["outputs"]
        failures += figures["failures"]

    print(f"outputs = {outputs}")
    print(f"failures = {failures}")


def run_reset():
    folder = work_folder("reset")
    executable = folder / "decimator_reset_tb.vvp"
    compile_bench([ROOT / "benches" / "decimator_reset_tb.sv", RTL], executable)

    names = ["outputs", "reset_errors", "unknown_outputs"]
    figures, stdout = simulate(executable, {}, names, folder / "reset.log")
    for line in stdout.splitlines():
        if line.startswith(("unknown output", "outputs not cleared")):
            print(line)
    if figures["outputs"] == 0:
        raise RuntimeError("no output after reset release")
    for name in names:
        print(f"{name} = {figures[name]}")

    # a register that reset leaves at a known but wrong value is not an
    # unknown output, so it stops the bench instead
    if figures["reset_errors"] != 0:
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
