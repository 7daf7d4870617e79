"""Model against transistors: mean code at +half scale, both at the same corner."""

import argparse
import importlib.util
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from saunify import blocks, loopmodel, meancode, spectrum  # noqa: E402
from saunify.meancode import LEVELS, MeasurementError  # noqa: E402

HALF_SCALE_V = 0.4


def modulator_bench():
    specification = importlib.util.spec_from_file_location("modulator_bench", ROOT / "benches" / "modulator.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settle", type=int, default=24)
    parser.add_argument("--count", type=int, default=200)
    settings = parser.parse_args()
    env = os.environ
    work = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    # transistors, one level
    modulator = modulator_bench()
    folders, rejected = modulator.run_levels(work / "transistors", {"pos": HALF_SCALE_V}, settings, env)
    _, transistor_codes, _ = modulator.level_codes(folders["pos"], vdd, settings)
    print(f"settled_cycle = {modulator.settled_cycle(folders['pos'], settings)}")

    # model with the block figures of this corner, noiseless like the transient
    params, _ = blocks.simulate(work / "blocks", env)
    parameter_file = work / "model_parameters.txt"
    blocks.write_parameters(parameter_file, params)
    image = loopmodel.compile_model(work / "model")
    record = work / "model" / "half_scale.txt"
    loopmodel.run(image, record, parameter_file, settings.settle + settings.count, dc_v=HALF_SCALE_V, noise=False)
    ones = spectrum.read_record(record, count=settings.count, skip=settings.settle)
    model_codes = [2 * int(count) - LEVELS for count in ones]

    transistor_error = meancode.mean_code_error_pct(transistor_codes, HALF_SCALE_V)
    model_error = meancode.mean_code_error_pct(model_codes, HALF_SCALE_V)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("note: the model runs noiseless here, as the transient does")
    print(f"mean_code_transistors = {sum(transistor_codes) / len(transistor_codes):.5f}")
    print(f"mean_code_model = {sum(model_codes) / len(model_codes):.5f}")
    print(f"mean_code_error_pct_transistors = {transistor_error:.4f}")
    print(f"mean_code_error_pct_model = {model_error:.4f}")
    print(f"mean_code_diff_pct = {abs(model_error - transistor_error):.4f}")
    print(f"reruns = {len(rejected)}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model_agreement bench: {error}")
