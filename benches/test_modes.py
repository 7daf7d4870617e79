"""Production test modes on the whole modulator: mean code of each against its known level."""

import importlib.util
import os
import re
import resource
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from saunify import meancode, slots, testmode  # noqa: E402

# the drawn string in the kit's mismatch, one copy a sample, in one run
SPREAD_COPIES = 30
SPREAD_DECK = """* saunify test level spread: {copies} strings with the kit's mismatch
.include {header}
.include {netlist}
.param MC_MM_SWITCH=1
vref vref 0 {{vref}}
{strings}
.control
op
{prints}
.endc
.end
"""


def modulator_bench():
    specification = importlib.util.spec_from_file_location("modulator_bench", ROOT / "benches" / "modulator.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def level_spread(work, env):
    """T18 - T10 of each mismatch copy of the string, in volts."""
    strings = "\n".join(f"xs{k} vref " + " ".join(f"t{tap}_{k}" for tap in range(7, 22)) + f" 0 saunify_string"
                        for k in range(SPREAD_COPIES))
    prints = "\n".join(f"let level = v(t18_{k}) - v(t10_{k})\necho \"level_{k} = $&level\""
                       for k in range(SPREAD_COPIES))
    deck = SPREAD_DECK.format(copies=SPREAD_COPIES, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                              strings=strings, prints=prints)
    folder = work / "level_spread"
    code = slots.run_ngspice({folder: deck})[folder]
    log = (folder / "run.log").read_text()
    if code != 0 or re.search(r"^(Error|ERROR)", log, re.MULTILINE):
        raise meancode.MeasurementError("ngspice failed in the level spread run")
    levels = []
    for k in range(SPREAD_COPIES):
        found = re.findall(rf"^level_{k} = (\S+)", log, re.MULTILINE)
        if len(found) != 1:
            raise meancode.MeasurementError(f"level_{k} missing from the level spread run")
        levels.append(float(found[0]))
    if len(set(levels)) == 1:
        raise meancode.MeasurementError("the level spread run drew no mismatch")
    return levels


def main():
    modulator = modulator_bench()
    settings = modulator.run_settings()
    env = os.environ
    vdd = float(env["SIGNOFF_VDD"])
    work = Path(env["SIGNOFF_DIR"])

    # The bridge sits at the half scale opposite each mode's level, so a
    # bridge switch left on pulls the code away from the known value.
    modes = {name: mode.pins for name, mode in testmode.MODES.items()}
    bridge = {name: mode.bridge_v for name, mode in testmode.MODES.items()}
    folders, rejected = modulator.run_levels(work, bridge, settings, env, modes)

    errors = {}
    for name, mode in testmode.MODES.items():
        rows, code_list, _ = modulator.level_codes(folders[name], vdd, settings)
        level = mode.fraction * meancode.FULL_SCALE_V
        errors[name] = meancode.mean_code_error_pct(code_list, level)
        print(f"mean_code_{name} = {sum(code_list) / len(code_list):.5f}")
        print(f"expected_mean_code_{name} = {meancode.LEVELS * mode.fraction:.5f}")
        print(f"mean_code_error_signed_pct_{name} = {errors[name]:.4f}")
        print(f"mean_code_error_pct_{name} = {abs(errors[name]):.4f}")
        print(f"settled_cycle_{name} = {modulator.settled_cycle(folders[name], settings)}")
        counted = [row for row in rows if row[0] >= settings.settle * modulator.PERIOD]
        print(f"bubbles_{name} = {meancode.bubbles(counted, vdd)}")

    # a good die's gain levels spread with the string's matching (design
    # review, finding 33)
    if env.get("SIGNOFF_CORNER") == "tt":
        levels = level_spread(work, env)
        sigma = statistics.stdev(levels) / meancode.FULL_SCALE_V * 100.0
        print(f"test_level_mean_v = {statistics.mean(levels):.6f}")
        print(f"test_level_sigma_pct = {sigma:.4f}")
        print(f"test_level_3sigma_pct = {3 * sigma:.4f}")

    worst = meancode.worst(list(errors.values()))
    print(f"mean_code_error_signed_pct = {worst:.4f}")
    print(f"mean_code_error_pct = {abs(worst):.4f}")
    print(f"reruns = {len(rejected)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
