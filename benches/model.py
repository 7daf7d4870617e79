"""Model bench: block simulations at the corner, then SNDR sweeps of the real-number model."""

import math
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from saunify import blocks, loopmodel, spectrum  # noqa: E402
from saunify.meancode import MeasurementError  # noqa: E402

BAND_HZ = (10.0, 1000.0)
AMPLITUDES_DBFS = [-70, -60, -50, -40, -30, -20, -10, -6, -4, -3, -2.5, -2, -1.5, -1, -0.5]
MISMATCH_SIGMA = 1e-3
MISMATCH_SEEDS = range(1, 21)
NOISE_SEED = 1


def main():
    env = os.environ
    work = Path(env["SIGNOFF_DIR"])
    started = time.time()
    params, extras = blocks.simulate(work / "blocks", env)
    parameter_file = work / "model_parameters.txt"
    blocks.write_parameters(parameter_file, params)
    for key in ("ota1_gain", "ota2_gain", "latch_high", "latch_low", "vsum", "ota1_white_rms", "ota1_flicker_k"):
        print(f"param_{key} = {params[key]:.6g}")
    print(f"ota1_band_noise_uv = {extras['ota1_band_noise_uv']:.3f}")

    image = loopmodel.compile_model(work / "model")

    # amplitude sweep, nominal capacitors
    points = []
    for amplitude in AMPLITUDES_DBFS:
        result = loopmodel.tone(image, work / "model" / f"sweep_{amplitude}.txt", parameter_file, amplitude,
                                seed=NOISE_SEED)
        points.append((amplitude, result.sndr_db))
        print(f"sndr_db_at_{str(amplitude).replace('-', 'minus').replace('.', 'p')}_dbfs = {result.sndr_db:.2f}")
    peak_input, peak_sndr = max(points, key=lambda point: point[1])

    # unit caps scattered, at the peak input
    mismatch = []
    for seed in MISMATCH_SEEDS:
        result = loopmodel.tone(image, work / "model" / f"mismatch_{seed}.txt", parameter_file, peak_input,
                                seed=seed, mismatch=MISMATCH_SIGMA)
        mismatch.append(result.sndr_db)
        print(f"sndr_cap_mismatch_db_seed_{seed} = {result.sndr_db:.2f}")

    # noise budget at the input, in band, from the block figures
    kelvin = params["temperature"] + 273.15
    fraction = (BAND_HZ[1] - BAND_HZ[0]) / (loopmodel.FS / 2)
    cs1 = (params["cs1p"] + params["cs1n"]) / 2
    csum = cs1 + sum((params[f"cu1p_{bit}"] + params[f"cu1n_{bit}"]) / 2 for bit in range(blocks.LEVELS))
    ktc = math.sqrt(4 * blocks.BOLTZMANN * kelvin * csum / cs1 ** 2 * fraction)
    white = csum / cs1 * params["ota1_white_rms"] * math.sqrt(fraction)
    flicker = csum / cs1 * math.sqrt(params["ota1_flicker_k"] * math.log(BAND_HZ[1] / BAND_HZ[0]))
    quiet = loopmodel.tone(image, work / "model" / "noiseless.txt", parameter_file, peak_input, noise=False)
    signal_rms = loopmodel.FULL_SCALE_V * 10 ** (peak_input / 20) / math.sqrt(2)
    quantization = signal_rms / 10 ** (quiet.sndr_db / 20)
    print(f"noise_ktc_uv = {1e6 * ktc:.2f}")
    print(f"noise_ota1_white_uv = {1e6 * white:.2f}")
    print(f"noise_ota1_flicker_uv = {1e6 * flicker:.2f}")
    print(f"noise_quantization_uv = {1e6 * quantization:.2f}")
    print(f"noise_total_uv = {1e6 * math.sqrt(ktc ** 2 + white ** 2 + flicker ** 2 + quantization ** 2):.2f}")
    print(f"swing1_v = {quiet.swing1_v:.4f}")
    print(f"swing2_v = {quiet.swing2_v:.4f}")
    print(f"swing_limit1_v = {params['swing1']:.4f}")
    print(f"swing_limit2_v = {params['swing2']:.4f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("note: sndr_peak_db, dr_db and sndr_cap_mismatch_db come from the real-number model; "
          "its noise is an estimate from .noise of OTA1 and kT/C of the switched capacitors")
    print(f"peak_input_dbfs = {peak_input}")
    print(f"sndr_peak_db = {peak_sndr:.2f}")
    print(f"sndr_cap_mismatch_db = {min(mismatch):.2f}")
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
