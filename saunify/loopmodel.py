"""Compiling and running the real-number model in Icarus."""

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from saunify import slots, spectrum
from saunify.meancode import FULL_SCALE_V, MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "saunify_model.sv", ROOT / "model" / "saunify_model_tb.sv"]
FS = 128e3
RECORD = 65536
SETTLE = 1024
# 103 periods in the record: a prime, so the codes repeat only once a record;
# harmonics 2 to 4 stay in band
SIGNAL_HZ = 103 * FS / RECORD
# below this the sine fit reads the shaped noise, not the gain
GAIN_CHECK_DBFS = -20
STATES = ("x1d", "x1c", "x2d", "x2c")
SWINGS = ("swing1_v", "swing2_v", "swing1_diff_v", "swing2_diff_v")


def compile_model(work):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise MeasurementError(f"iverilog failed: {result.stderr.strip()}")
    return image


def run(image, out, parameters, cycles, amplitude_v=0.0, dc_v=0.0, seed=1, noise=True, mismatch=None,
        rotate=False, offset_sigmas=None, start=None, trace=None, patterns=None, replay=None, test_mode=0):
    """One model run; the largest integrator excursions, by name.

    offset_sigmas is (comparator, OTA1) in volts, drawn per seed; start holds the
    initial x1d, x1c, x2d and x2c; trace and patterns are files for the states and
    the latch patterns of every cycle; replay is a file of x1d x1c x2d x2c a line from
    which each cycle starts; test_mode 1 to 3 stands for the pins 01 to 11.
    """
    arguments = ["vvp", "-n", str(image), f"+cycles={cycles}", f"+out={out}",
                 f"+amplitude={amplitude_v:.9g}", f"+frequency={SIGNAL_HZ:.9g}", f"+dc={dc_v:.9g}",
                 f"+seed={seed}", f"+noise={1 if noise else 0}", f"+fs={FS:.9g}", f"+rotate={1 if rotate else 0}",
                 f"+test={test_mode}"]
    if parameters is not None:
        arguments.append(f"+params={parameters}")
    if mismatch is not None:
        arguments.append(f"+mismatch={mismatch:.9g}")
    if offset_sigmas is not None:
        arguments += [f"+comparator_sigma={offset_sigmas[0]:.9g}", f"+ota1_sigma={offset_sigmas[1]:.9g}"]
    for name, value in (start or {}).items():
        if name not in STATES:
            raise MeasurementError(f"unknown model state {name}")
        arguments.append(f"+{name}={value:.9g}")
    if trace is not None:
        arguments.append(f"+trace={trace}")
    if patterns is not None:
        arguments.append(f"+patterns={patterns}")
    if replay is not None:
        arguments.append(f"+replay={replay}")
    with slots.slot():
        result = subprocess.run(arguments, capture_output=True, text=True)
    printed = (result.stdout + result.stderr).upper()
    if result.returncode != 0 or "FATAL" in printed or "ERROR" in printed:
        raise MeasurementError(f"model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    swings = {}
    for name in SWINGS:
        found = re.search(rf"^{name} = (\S+)$", result.stdout, re.MULTILINE)
        if not found:
            raise MeasurementError(f"model run printed no {name}")
        swings[name] = float(found.group(1))
    return swings


@dataclass
class Tone:
    sndr_db: float
    amplitude_dbfs: float
    swings: dict


def input_gain(parameters):
    """Gain of the bridge path into the model, from its parameter file; 1 without one."""
    if parameters is None:
        return 1.0
    found = re.findall(r"^input_gain\s+(\S+)$", Path(parameters).read_text(), re.MULTILINE)
    if not found:
        return 1.0
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasurementError(f"input_gain is not a number: {found[-1]}") from None
    if not 0.0 <= value < 2.0:
        raise MeasurementError(f"input_gain {value} is out of range")
    return value


def tone(image, out, parameters, amplitude_dbfs, seed=1, mismatch=None, noise=True, rotate=False,
         offset_sigmas=None, patterns=None):
    """SNDR of one sine record at amplitude_dbfs, gain checked against the model's input path."""
    amplitude = FULL_SCALE_V * 10 ** (amplitude_dbfs / 20)
    swings = run(image, out, parameters, SETTLE + RECORD, amplitude_v=amplitude, seed=seed, noise=noise,
                 mismatch=mismatch, rotate=rotate, offset_sigmas=offset_sigmas, patterns=patterns)
    codes = spectrum.read_record(out, count=RECORD, skip=SETTLE)
    # The check guards the measurement, not the design: a bridge path that
    # loses signal shows as a low SNDR at the input's dBFS.
    gain = input_gain(parameters)
    result = spectrum.measure(codes, FS, SIGNAL_HZ, input_amplitude_v=amplitude * gain if gain > 0 else amplitude,
                              start=SETTLE)
    if gain > 0 and amplitude_dbfs + 20 * math.log10(gain) >= GAIN_CHECK_DBFS:
        spectrum.check_gain(result)
    return Tone(result.sndr_db, result.amplitude_dbfs, swings)


def side_by_side(jobs):
    """Results of the callables in order, as many running at once as there are slots."""
    if not jobs:
        return []
    with ThreadPoolExecutor(max_workers=min(len(jobs), slots.count())) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]
