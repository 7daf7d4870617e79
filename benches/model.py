"""Model bench: block simulations at the corner, then SNDR sweeps of the real-number model."""

import math
import os
import resource
import statistics
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from saunify import blocks, loopmodel, rotation, spectrum, testmode  # noqa: E402
from saunify.meancode import FULL_SCALE_V, MeasurementError  # noqa: E402

BAND_HZ = (10.0, 1000.0)
AMPLITUDES_DBFS = [-70, -60, -50, -40, -30, -20, -10, -6, -4, -3, -2.5, -2, -1.5, -1, -0.5, -0.25, 0]
# swings printed from here up
SWING_FROM_DBFS = -3
MISMATCH_SIGMA = 1e-3
MISMATCH_SEEDS = range(1, 21)
# Offsets drawn in the mismatch seeds: the comparator's at its row's limit,
# read from the locked limits, and OTA1's at its budget (architecture, section
# Offset and mean code), so that the rows hold for any design that meets both.
LIMITS = ROOT / "signoff" / "saunify.limits.toml"
OTA1_OFFSET_SIGMA_V = 0.8e-3
NOISE_SEED = 1
# DC sweep for the tones of rotation: even steps, and denser near full scale,
# where the block hardly moves and its pattern repeats slowly
DC_SWEEP = sorted(set([round(step / 16, 4) for step in range(-16, 17)] + [-0.99, -0.97, 0.97, 0.99]))
DC_RECORD = 16384
DC_SEED = 1
# test modes: decimator outputs after the filter has filled
TEST_OUTPUTS = 32
TEST_LIMIT_PCT = 0.5


def label(amplitude):
    return str(amplitude).replace("-", "minus").replace(".", "p")


def equal_units(params):
    """The same parameters with every unit cap of an array at that array's mean."""
    equal = dict(params)
    for array in ("cu1p", "cu1n", "cu2p", "cu2n"):
        keys = [f"{array}_{bit}" for bit in range(blocks.LEVELS)]
        mean = sum(params[key] for key in keys) / len(keys)
        for key in keys:
            equal[key] = mean
    # both sides alike too, so that only quantization is left
    for first, second in (("cu1p", "cu1n"), ("cu2p", "cu2n")):
        mean = (equal[f"{first}_0"] + equal[f"{second}_0"]) / 2
        for bit in range(blocks.LEVELS):
            equal[f"{first}_{bit}"] = equal[f"{second}_{bit}"] = mean
    return equal


def spec_row(name):
    return next(row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == name)


def offset_sigmas():
    """Comparator and OTA1 offset sigmas drawn in the seeds, in volts."""
    row = spec_row("comparator_offset")
    if row["unit"] != "mV" or row.get("statistic") != "sigma":
        raise MeasurementError(f"comparator_offset is not a sigma in mV: {row}")
    return 1e-3 * row["max"], OTA1_OFFSET_SIGMA_V


def slow_hot(env):
    """Whether this run is at the peak-SNDR row's process and temperature (ss, 105 C)."""
    row = spec_row("sndr_peak")
    return env["SIGNOFF_PROCESS"] in row["corners"] and float(env["SIGNOFF_TEMP"]) in row["at"]["temp"]


def mismatch_seeds(image, folder, parameter_file, amplitude, sigma, offset_sigmas, rotate=False, name="mismatch"):
    def record(seed):
        return lambda: loopmodel.tone(image, folder / f"{name}_{seed}.txt", parameter_file, amplitude, seed=seed,
                                      mismatch=sigma, offset_sigmas=offset_sigmas, rotate=rotate)

    print(f"model: {name} seeds start", file=sys.stderr)
    results = [result.sndr_db for result in loopmodel.side_by_side([record(seed) for seed in MISMATCH_SEEDS])]
    print(f"model: {name} seeds done", file=sys.stderr)
    for seed, sndr in zip(MISMATCH_SEEDS, results):
        print(f"sndr_{name}_db_seed_{seed} = {sndr:.2f}")
    return results


def dc_tones(image, folder, parameter_file, sigma, rotate):
    """Largest in-band line over the DC sweep, one seed of unit-cap mismatch; the worst point."""
    name = "rotation" if rotate else "plain"

    def record(fraction):
        def job():
            out = folder / f"dc_{name}_{label(fraction)}.txt"
            loopmodel.run(image, out, parameter_file, loopmodel.SETTLE + DC_RECORD, dc_v=fraction * FULL_SCALE_V,
                          seed=DC_SEED, mismatch=sigma, rotate=rotate)
            codes = spectrum.read_record(out, count=DC_RECORD, skip=loopmodel.SETTLE)
            return spectrum.largest_tone(codes, loopmodel.FS)
        return job

    print(f"model: DC sweep, {name}, start", file=sys.stderr)
    lines = loopmodel.side_by_side([record(fraction) for fraction in DC_SWEEP])
    print(f"model: DC sweep, {name}, done", file=sys.stderr)
    return max(zip(DC_SWEEP, lines), key=lambda point: point[1].power_dbfs)


def kit_rotation_slow_hot(image, folder, parameter_file, env, offset_sigmas, peak_input):
    """Rotated seeds at the kit's unit mismatch, at the slow process and 105 C."""
    sigma, _, _ = blocks.kit_unit_sigma(env)
    rotated = mismatch_seeds(image, folder, parameter_file, peak_input, sigma, offset_sigmas, rotate=True,
                             name="kit_rotation_slow_hot")
    print(f"sndr_kit_rotation_slow_hot_worst_db = {min(rotated):.2f}")
    print(f"sndr_kit_rotation_slow_hot_median_db = {statistics.median(rotated):.2f}")


def kit_study(image, folder, parameter_file, env, offset_sigmas, peak_input):
    """Unit caps at the kit's own mismatch, with and without rotation of the thresholds."""
    sigma, width, length = blocks.kit_unit_sigma(env)
    print(f"kit_unit_w_um = {width:.3f}")
    print(f"kit_unit_l_um = {length:.3f}")
    print(f"kit_unit_sigma_pct = {100 * sigma:.3f}")
    # unshaped errors at the 0.1 % of the row would need this side
    print(f"kit_unit_side_for_row_um = {blocks.kit_mim_coefficient(env['PDK_ROOT']) / MISMATCH_SIGMA:.1f}")

    plain = mismatch_seeds(image, folder, parameter_file, peak_input, sigma, offset_sigmas, name="kit")
    print(f"sndr_kit_mismatch_worst_db = {min(plain):.2f}")
    print(f"sndr_kit_mismatch_median_db = {statistics.median(plain):.2f}")
    rotated = mismatch_seeds(image, folder, parameter_file, peak_input, sigma, offset_sigmas, rotate=True,
                             name="kit_rotation")
    print(f"sndr_kit_rotation_worst_db = {min(rotated):.2f}")
    print(f"sndr_kit_rotation_median_db = {statistics.median(rotated):.2f}")

    # what the decimator's bubble correction does to the rotated blocks
    patterns = folder / "rotation_patterns.txt"
    record = folder / "rotation_record.txt"
    result = loopmodel.tone(image, record, parameter_file, peak_input, seed=1, mismatch=sigma,
                            offset_sigmas=offset_sigmas, rotate=True, patterns=patterns)
    bits = rotation.read_patterns(patterns)[loopmodel.SETTLE:]
    effect = rotation.bubble_effect(bits)
    corrected = rotation.corrected_ones(bits)
    amplitude = FULL_SCALE_V * 10 ** (peak_input / 20)
    fixed = spectrum.measure(corrected, loopmodel.FS, loopmodel.SIGNAL_HZ, input_amplitude_v=amplitude,
                             start=loopmodel.SETTLE)
    print(f"rotation_bubble_altered_pct = {100 * effect.changed_fraction:.2f}")
    print(f"rotation_bubble_mean_shift_codes = {effect.mean_shift_codes:.4f}")
    print(f"rotation_bubble_largest_shift_codes = {effect.largest_shift_codes}")
    print(f"rotation_sndr_plain_count_db = {result.sndr_db:.2f}")
    print(f"rotation_sndr_bubble_corrected_db = {fixed.sndr_db:.2f}")

    for rotate in (False, True):
        name = "rotation" if rotate else "plain"
        fraction, line = dc_tones(image, folder, parameter_file, sigma, rotate)
        print(f"dc_tone_{name}_dbfs = {line.power_dbfs:.2f}")
        print(f"dc_tone_{name}_above_floor_db = {line.power_dbfs - line.floor_dbfs:.2f}")
        print(f"dc_tone_{name}_hz = {line.frequency_hz:.1f}")
        print(f"dc_tone_{name}_input_fs = {fraction:.4f}")


def test_mode_records(image, folder, parameter_file):
    """Decimator output of each production test mode, with the corner's noise and levels."""
    cycles = loopmodel.SETTLE + testmode.DECIMATION * (testmode.SINC_ORDER + TEST_OUTPUTS)

    def record(number, name):
        def job():
            out = folder / f"test_{name}.txt"
            loopmodel.run(image, out, parameter_file, cycles, seed=NOISE_SEED, test_mode=number)
            return [int(line) for line in out.read_text().split()][loopmodel.SETTLE:]
        return job

    names = list(testmode.MODES)
    records = loopmodel.side_by_side([record(index + 1, name) for index, name in enumerate(names)])
    print(f"test_mode_tolerance_codes = {testmode.tolerance_codes(TEST_LIMIT_PCT):.0f}")
    for name, ones in zip(names, records):
        outputs = testmode.sinc3(ones)
        mode = testmode.MODES[name]
        expected = testmode.decimator_code(mode.fraction)
        mean = statistics.mean(outputs)
        error = 100.0 * (2 * sum(ones) / len(ones) / blocks.LEVELS - 1 - mode.fraction)
        print(f"test_mode_{name}_decimator_expected = {expected:.0f}")
        print(f"test_mode_{name}_decimator_mean = {mean:.0f}")
        print(f"test_mode_{name}_decimator_stdev = {statistics.stdev(outputs):.0f}")
        print(f"test_mode_{name}_mean_code_error_pct = {error:.4f}")


def main():
    offsets = offset_sigmas()
    print(f"comparator_offset_sigma_mv = {1e3 * offsets[0]:.3f}")
    print(f"ota1_offset_sigma_mv = {1e3 * offsets[1]:.3f}")
    env = os.environ
    work = Path(env["SIGNOFF_DIR"])
    folder = work / "model"
    started = time.time()
    params, extras = blocks.simulate(work / "blocks", env)
    parameter_file = work / "model_parameters.txt"
    blocks.write_parameters(parameter_file, params)
    for key in ("ota1_gain", "ota2_gain", "latch_high", "latch_low", "vsum", "ota1_white_rms", "ota1_flicker_k",
                "cm_hold1", "cm_hold2", "input_gain", "test_level_1", "test_level_2", "test_level_3"):
        print(f"param_{key} = {params[key]:.6g}")
    print(f"ota1_band_noise_uv = {extras['ota1_band_noise_uv']:.3f}")

    image = loopmodel.compile_model(folder)

    # amplitude sweep, nominal capacitors
    def sweep_record(amplitude):
        return lambda: loopmodel.tone(image, folder / f"sweep_{amplitude}.txt", parameter_file, amplitude,
                                      seed=NOISE_SEED)

    print("model: amplitude sweep start", file=sys.stderr)
    tones = dict(zip(AMPLITUDES_DBFS, loopmodel.side_by_side([sweep_record(amplitude)
                                                              for amplitude in AMPLITUDES_DBFS])))
    print("model: amplitude sweep done", file=sys.stderr)
    points = []
    for amplitude, result in tones.items():
        points.append((amplitude, result.sndr_db))
        print(f"sndr_db_at_{label(amplitude)}_dbfs = {result.sndr_db:.2f}")
        if amplitude >= SWING_FROM_DBFS:
            for number in (1, 2):
                print(f"swing{number}_v_at_{label(amplitude)}_dbfs = {result.swings[f'swing{number}_v']:.4f}")
    peak_input, peak_sndr = max(points, key=lambda point: point[1])
    peak = tones[peak_input]
    for number in (1, 2):
        print(f"swing{number}_at_peak_v = {peak.swings[f'swing{number}_v']:.4f}")
        print(f"swing{number}_diff_at_peak_v = {peak.swings[f'swing{number}_diff_v']:.4f}")

    # unit caps, comparator and OTA1 offsets scattered, at the peak input
    mismatch = mismatch_seeds(image, folder, parameter_file, peak_input, MISMATCH_SIGMA, offsets)

    # noise budget at the input, in band, from the block figures
    kelvin = params["temperature"] + 273.15
    fraction = (BAND_HZ[1] - BAND_HZ[0]) / (loopmodel.FS / 2)
    cs1 = (params["cs1p"] + params["cs1n"]) / 2
    csum = cs1 + sum((params[f"cu1p_{bit}"] + params[f"cu1n_{bit}"]) / 2 for bit in range(blocks.LEVELS))
    ktc = math.sqrt(4 * blocks.BOLTZMANN * kelvin * csum / cs1 ** 2 * fraction)
    white = csum / cs1 * params["ota1_white_rms"] * math.sqrt(fraction)
    flicker = csum / cs1 * math.sqrt(params["ota1_flicker_k"] * math.log(BAND_HZ[1] / BAND_HZ[0]))
    signal_rms = FULL_SCALE_V * 10 ** (peak_input / 20) / math.sqrt(2)
    equal_file = work / "model_parameters_equal_units.txt"
    blocks.write_parameters(equal_file, equal_units(params))
    quiet, quiet_equal = loopmodel.side_by_side([
        lambda: loopmodel.tone(image, folder / "noiseless.txt", parameter_file, peak_input, noise=False),
        lambda: loopmodel.tone(image, folder / "noiseless_equal_units.txt", equal_file, peak_input, noise=False),
    ])
    quantization = signal_rms / 10 ** (quiet_equal.sndr_db / 20)
    noiseless = signal_rms / 10 ** (quiet.sndr_db / 20)
    array = math.sqrt(max(noiseless ** 2 - quantization ** 2, 0.0))
    print(f"sndr_noiseless_db = {quiet.sndr_db:.2f}")
    print(f"sndr_noiseless_equal_units_db = {quiet_equal.sndr_db:.2f}")
    print(f"noise_ktc_uv = {1e6 * ktc:.2f}")
    print(f"noise_ota1_white_uv = {1e6 * white:.2f}")
    print(f"noise_ota1_flicker_uv = {1e6 * flicker:.2f}")
    print(f"noise_quantization_uv = {1e6 * quantization:.2f}")
    print(f"noise_array_distortion_uv = {1e6 * array:.2f}")
    total = math.sqrt(ktc ** 2 + white ** 2 + flicker ** 2 + quantization ** 2 + array ** 2)
    print(f"noise_total_uv = {1e6 * total:.2f}")
    print(f"swing_limit1_v = {extras['swing_limit1_v']:.4f}")
    print(f"swing_limit2_v = {extras['swing_limit2_v']:.4f}")

    test_mode_records(image, folder, parameter_file)

    # kit mismatch and rotation at nominal parameters; rotation alone at the slow process, 105 C
    if env.get("SIGNOFF_CORNER") == "tt" and float(env["SIGNOFF_TEMP"]) == 27:
        kit_study(image, folder, parameter_file, env, offsets, peak_input)
    elif slow_hot(env):
        kit_rotation_slow_hot(image, folder, parameter_file, env, offsets, peak_input)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("note: sndr_peak_db, dr_db and sndr_cap_mismatch_db come from the real-number model; "
          "its noise is an estimate from .noise of OTA1 and kT/C of the switched capacitors")
    print(f"peak_input_dbfs = {peak_input}")
    print(f"sndr_peak_db = {peak_sndr:.2f}")
    print(f"sndr_cap_mismatch_db = {min(mismatch):.2f}")
    print(f"sndr_cap_mismatch_median_db = {statistics.median(mismatch):.2f}")
    # a loop that does not rise dB for dB at small inputs has no dynamic range to
    # quote; dr_db is then left out, and its row fails as not measured
    try:
        print(f"dr_db = {spectrum.sweep_figures(points).dynamic_range_db:.2f}")
    except MeasurementError as error:
        print(f"note: dr_db not measured: {error}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_seconds = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model bench: {error}")
