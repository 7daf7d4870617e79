"""Model against transistors: mean code at +half scale, and the integrator states cycle by cycle."""

import argparse
import importlib.util
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from saunify import agreement, blocks, loopmodel, meancode, rangecheck, spectrum  # noqa: E402
from saunify.meancode import LEVELS, MeasurementError  # noqa: E402

HALF_SCALE_V = 0.4
# near full scale, a figure with no row: `make agreement-full`, outside CI
NEAR_FULL_SCALE_V = 0.7


def modulator_bench():
    specification = importlib.util.spec_from_file_location("modulator_bench", ROOT / "benches" / "modulator.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def compare(name, vin, folder, modulator, image, parameter_file, settings, vdd, work):
    """Mean code error of both, and the cycle-by-cycle figures of one level."""
    _, transistor_codes, _ = modulator.level_codes(folder, vdd, settings)
    print(f"settled_cycle_{name} = {modulator.settled_cycle(folder, settings)}")
    columns = rangecheck.read_traces(folder / "nodes.txt")
    states = agreement.transistor_states(columns, modulator.PERIOD, modulator.SAMPLE_PHASE,
                                         settings.settle + settings.count)

    # the model starts from the transistors' states at the end of the last cycle not counted
    start = {state: states[state][settings.settle - 1] for state in agreement.STATES}
    record = work / "model" / f"{name}.txt"
    trace = work / "model" / f"{name}_trace.txt"
    loopmodel.run(image, record, parameter_file, settings.count, dc_v=vin, noise=False, start=start, trace=trace)
    ones = spectrum.read_record(record, count=settings.count)
    model_codes = [2 * int(count) - LEVELS for count in ones]
    model_states = agreement.read_trace(trace)
    if len(model_states["cycle"]) != settings.count:
        raise MeasurementError(f"model trace has {len(model_states['cycle'])} cycles, not {settings.count}")

    counted = slice(settings.settle, settings.settle + settings.count)
    for state, label in (("x1d", "x1_diff"), ("x2d", "x2_diff"), ("x1c", "x1_cm"), ("x2c", "x2_cm")):
        found = agreement.difference(model_states[state], states[state][counted])
        print(f"{label}_largest_mv_{name} = {found.largest_mv:.3f}")
        print(f"{label}_rms_mv_{name} = {found.rms_mv:.3f}")
    print(f"codes_differing_{name} = {agreement.codes_differing(model_codes, transistor_codes)}")
    # the loops part once one code differs, so the states differ by up to a step from then on
    print(f"first_differing_cycle_{name} = {settings.settle + agreement.first_differing(model_codes, transistor_codes)}")

    # one cycle at a time from the transistors' states: the step of each cycle, which
    # the coefficients, the gains and the DAC levels set, without the parting of the loops
    replay = work / "model" / f"{name}_replay.txt"
    replay.write_text("".join(" ".join(f"{states[state][cycle]:.9e}" for state in agreement.STATES) + "\n"
                              for cycle in range(settings.settle - 1, settings.settle + settings.count - 1)))
    stepped = work / "model" / f"{name}_step_trace.txt"
    loopmodel.run(image, work / "model" / f"{name}_step.txt", parameter_file, settings.count, dc_v=vin,
                  noise=False, trace=stepped, replay=replay)
    steps = agreement.read_trace(stepped)
    for state, label in (("x1d", "x1_diff"), ("x2d", "x2_diff")):
        found = agreement.difference(steps[state], states[state][counted])
        print(f"{label}_step_largest_mv_{name} = {found.largest_mv:.3f}")
        print(f"{label}_step_rms_mv_{name} = {found.rms_mv:.3f}")
    step_codes = [2 * int(count) - LEVELS for count in steps["ones"]]
    print(f"codes_differing_step_{name} = {agreement.codes_differing(step_codes, transistor_codes)}")
    # a code that differs moves integrator 1 by about 45 mV and integrator 2 by
    # about 220 mV, so the cycles whose codes agree show the rest apart
    same = [index for index, (a, b) in enumerate(zip(step_codes, transistor_codes)) if a == b]
    for state, label in (("x1d", "x1_diff"), ("x2d", "x2_diff")):
        found = agreement.difference([steps[state][index] for index in same],
                                     [states[state][settings.settle + index] for index in same])
        print(f"{label}_step_same_code_largest_mv_{name} = {found.largest_mv:.3f}")
        print(f"{label}_step_same_code_rms_mv_{name} = {found.rms_mv:.3f}")

    transistor_error = meancode.mean_code_error_pct(transistor_codes, vin)
    model_error = meancode.mean_code_error_pct(model_codes, vin)
    print(f"mean_code_transistors_{name} = {sum(transistor_codes) / len(transistor_codes):.5f}")
    print(f"mean_code_model_{name} = {sum(model_codes) / len(model_codes):.5f}")
    print(f"mean_code_error_pct_transistors_{name} = {transistor_error:.4f}")
    print(f"mean_code_error_pct_model_{name} = {model_error:.4f}")
    return abs(model_error - transistor_error)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settle", type=int, default=24)
    parser.add_argument("--count", type=int, default=200)
    parser.add_argument("--near-full-scale", action="store_true", help="the run near full scale instead of +half scale")
    settings = parser.parse_args()
    env = os.environ
    work = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    # transistors: +half scale, or near full scale on its own
    levels = {"full": NEAR_FULL_SCALE_V} if settings.near_full_scale else {"pos": HALF_SCALE_V}
    modulator = modulator_bench()
    print(f"transistor runs at {', '.join(f'{vin} V' for vin in levels.values())}", file=sys.stderr)
    folders, rejected = modulator.run_levels(work / "transistors", levels, settings, env)

    # model with the block figures of this corner, noiseless like the transient
    params, _ = blocks.simulate(work / "blocks", env)
    parameter_file = work / "model_parameters.txt"
    blocks.write_parameters(parameter_file, params)
    image = loopmodel.compile_model(work / "model")

    differences = {name: compare(name, vin, folders[name], modulator, image, parameter_file, settings, vdd, work)
                   for name, vin in levels.items()}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("note: the model runs noiseless here, as the transient does, from the transistors' states at cycle "
          f"{settings.settle - 1}")
    if "pos" in differences:
        print(f"mean_code_diff_pct = {differences['pos']:.4f}")
    else:
        print(f"mean_code_diff_pct_near_full_scale = {differences['full']:.4f}")
    print(f"reruns = {len(rejected)}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model_agreement bench: {error}")
