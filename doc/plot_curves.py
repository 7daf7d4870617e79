"""Typical curves for the datasheet from one sign-off run's model and modulator folders."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from saunify import loopmodel, spectrum  # noqa: E402
from saunify.meancode import FULL_SCALE_V, LEVELS, MeasurementError  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 100
TRANSFER_POINTS = 33
TRANSFER_SETTLE = 12
TRANSFER_COUNT = 2000


def figures(log_path):
    text = Path(log_path).read_text()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)
            if re.fullmatch(r"-?[0-9.]+(e-?[0-9]+)?", value)}


def sweep_points(values):
    points = []
    for name, sndr in values.items():
        found = re.fullmatch(r"sndr_db_at_(minus)?([0-9p]+)_dbfs", name)
        if found:
            amplitude = float(found.group(2).replace("p", "."))
            points.append((-amplitude if found.group(1) else amplitude, sndr))
    if not points:
        raise MeasurementError("no sweep points in the model log")
    return sorted(points)


def plot_spectrum(image, parameters, peak_dbfs, work, out):
    record = work / "spectrum.txt"
    amplitude = FULL_SCALE_V * 10 ** (peak_dbfs / 20)
    loopmodel.run(image, record, parameters, loopmodel.SETTLE + loopmodel.RECORD, amplitude_v=amplitude)
    codes = spectrum.read_record(record, count=loopmodel.RECORD, skip=loopmodel.SETTLE)
    result = spectrum.measure(codes, loopmodel.FS, loopmodel.SIGNAL_HZ)
    frequency, power = spectrum.power_spectrum(spectrum.code_volts(codes), loopmodel.FS)
    full_scale_power = FULL_SCALE_V ** 2 / 2
    level = 10 * np.log10(np.maximum(power, 1e-30) / full_scale_power)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.6)
    axes.axvspan(10, 1000, color="0.9", zorder=0)
    axes.set_xlim(5, loopmodel.FS / 2)
    axes.set_ylim(-180, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_title(f"model output, {peak_dbfs:g} dBFS at {loopmodel.SIGNAL_HZ:.0f} Hz, "
                   f"SNDR {result.sndr_db:.1f} dB", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_sweep(points, corner, out):
    amplitudes, sndr = zip(*points)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(amplitudes, sndr, "o-", markersize=3)
    axes.axhline(80, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR, 10 Hz to 1 kHz (dB)")
    axes.set_title(f"model, {corner}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_transfer(image, parameters, transistor, corner, work, out):
    inputs = np.linspace(-FULL_SCALE_V, FULL_SCALE_V, TRANSFER_POINTS)
    errors = []
    for index, vin in enumerate(inputs):
        record = work / f"transfer_{index}.txt"
        loopmodel.run(image, record, parameters, TRANSFER_SETTLE + TRANSFER_COUNT, dc_v=vin, noise=False)
        ones = spectrum.read_record(record, count=TRANSFER_COUNT, skip=TRANSFER_SETTLE)
        mean = float(np.mean(2 * ones - LEVELS))
        errors.append(100 * (mean / LEVELS - vin / FULL_SCALE_V))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(inputs, errors, "-", label=f"model, {TRANSFER_COUNT} cycles")
    if transistor:
        levels, values = zip(*transistor)
        axes.plot(levels, values, "s", color="tab:orange", label="transistors, 200 cycles")
    axes.axhline(0.5, color="tab:red", linewidth=0.8, linestyle="--")
    axes.axhline(-0.5, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("mean code error (% FS)")
    axes.set_title(f"mean code against input, {corner}", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep-run", required=True, help="model bench folder for the spectrum and the sweep")
    parser.add_argument("--sweep-corner", required=True)
    parser.add_argument("--transfer-run", required=True, help="model bench folder for the mean-code curve")
    parser.add_argument("--modulator-run", required=True, help="modulator bench folder at the same corner")
    parser.add_argument("--transfer-corner", required=True)
    parser.add_argument("--out", default=str(ROOT / "doc" / "img"))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    work = ROOT / "build" / "curves"
    work.mkdir(parents=True, exist_ok=True)
    image = loopmodel.compile_model(work)

    sweep_run = Path(arguments.sweep_run)
    values = figures(sweep_run / "command.log")
    plot_spectrum(image, sweep_run / "model_parameters.txt", values["peak_input_dbfs"], work,
                  out / "model_spectrum.png")
    plot_sweep(sweep_points(values), arguments.sweep_corner, out / "sndr_sweep.png")

    measured = figures(Path(arguments.modulator_run) / "command.log")
    transistor = [(vin, measured[f"mean_code_error_signed_pct_{name}"])
                  for name, vin in (("neg", -0.4), ("zero", 0.0), ("pos", 0.4))]
    plot_transfer(image, Path(arguments.transfer_run) / "model_parameters.txt", transistor,
                  arguments.transfer_corner, work, out / "mean_code.png")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"curves: {error}")
