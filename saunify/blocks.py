"""Block simulations that give the real-number model its parameters at one corner."""

import math
import re
from pathlib import Path

from saunify import slots
from saunify.meancode import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
LEVELS = 15
BOLTZMANN = 1.380649e-23
# P2 lasts half a period less the non-overlap and the edges
SETTLE_TIME = 1 / 128e3 / 2 - 60e-9
# OTA1 summing-node noise: flicker fitted from 10 to 100 Hz, white floor from 20 to 200 kHz
FLICKER_FIT_HZ = (10.0, 100.0)
WHITE_FLOOR_HZ = (20e3, 200e3)
AC_HZ = 100e3
SWING_INPUT_V = 2e-3
GAIN_POINTS = 129
# differential bridge level at which the input select is read
SELECT_BRIDGE_V = 0.4

MIM = "sky130_fd_pr__cap_mim_m3_1"
# instance name, both terminals, then the sizes
MIM_INSTANCE = re.compile(rf"^X\S+\s+(\S+)\s+(\S+)\s+{MIM}\s+(.*)$", re.IGNORECASE)


def deck_body(path):
    """A bench deck without its title line, so that models and cells can go first."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(lines[1:]) + "\n"


def with_header(title, body, env):
    return f"* {title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n{body}"


# capacitors: the drawn array through its cell, the rest from the integrator netlists
def integrator_caps():
    """Groups of MIM instances in the integrator netlists, keyed by model parameter."""
    groups = {}
    names = {
        ("saunify_integrator1", "SP", "OUTP"): "ci1p",
        ("saunify_integrator1", "SN", "OUTN"): "ci1n",
        ("saunify_integrator2", "SP", "OUTP"): "ci2p",
        ("saunify_integrator2", "SN", "OUTN"): "ci2n",
        ("saunify_integrator2", "TP", "BP"): "cs2p",
        ("saunify_integrator2", "TN", "BN"): "cs2n",
    }
    for bit in range(LEVELS):
        names[("saunify_integrator2", "DP", f"LP{bit}")] = f"cu2p_{bit}"
        names[("saunify_integrator2", "DN", f"LN{bit}")] = f"cu2n_{bit}"
    for cell in ("saunify_integrator1", "saunify_integrator2"):
        for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
            found = MIM_INSTANCE.match(line)
            if not found:
                continue
            key = names.get((cell, found.group(1).upper(), found.group(2).upper()))
            if key:
                groups.setdefault(key, []).append(found.group(3))
    missing = sorted(set(names.values()) - set(groups))
    if missing:
        raise MeasurementError(f"no capacitors found for {', '.join(missing)}")
    return groups


def subcircuit_lines(netlist, cell):
    """Lines of one .subckt in a netlist file, continuation lines joined."""
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        elif inside and words[:1] and words[0].lower() == ".ends":
            return lines
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside:
            lines.append(line)
    raise MeasurementError(f"no subcircuit {cell} in {netlist}")


def cmfb_caps(env):
    """One sense cap (output to CMC) and one refresh cap (AP to BP) of each OTA's CMFB."""
    groups = {}
    for number, cell in ((1, "saunify_ota1"), (2, "saunify_ota2")):
        names = {("OUTP", "CMC"): f"cmfb_sense{number}", ("AP", "BP"): f"cmfb_refresh{number}"}
        for line in subcircuit_lines(env["SIGNOFF_NETLIST"], cell):
            found = MIM_INSTANCE.match(line)
            key = names.get((found.group(1).upper(), found.group(2).upper())) if found else None
            if key:
                groups.setdefault(key, []).append(found.group(3))
        missing = sorted(set(names.values()) - set(groups))
        if missing:
            raise MeasurementError(f"no CMFB capacitors found for {', '.join(missing)} in {cell}")
    return groups


def current_sum(signs):
    """ngspice expression for the signed sum of the currents through the meters."""
    text = ""
    for name, sign in signs.items():
        text += f"{' - ' if sign < 0 else ' + ' if text else ''}i({name})"
    return text


def caps_deck(env):
    lines = ["* each capacitor group between a driven node and a grounded meter"]
    meters = {}
    for key, sizes in integrator_caps().items():
        for number, size in enumerate(sizes):
            lines.append(f"x{key}_{number} a_{key} b_{key} {MIM} {size}")
        lines.append(f"va_{key} a_{key} 0 dc 0 ac 1")
        lines.append(f"vb_{key} b_{key} 0 dc 0")
        meters[key] = {f"vb_{key}": 1}

    # one array a driven terminal: Cs1 or a DAC element is the charge that its
    # bottom plate puts on its own side's top plates, less that on the other side's
    ports = ["TP", "BP", "TN", "BN", "DP", "DN"] + [f"LP{bit}" for bit in range(LEVELS)] \
        + [f"LN{bit}" for bit in range(LEVELS)]
    driven = {"cs1p": ("BP", {"TP": 1, "DP": 1, "TN": -1, "DN": -1}),
              "cs1n": ("BN", {"TN": 1, "DN": 1, "TP": -1, "DP": -1})}
    for bit in range(LEVELS):
        driven[f"cu1p_{bit}"] = (f"LP{bit}", {"DP": 1, "TP": 1, "DN": -1, "TN": -1})
        driven[f"cu1n_{bit}"] = (f"LN{bit}", {"DN": 1, "TN": 1, "DP": -1, "TP": -1})
    lines.append("* drawn array of integrator 1")
    for key, (source, sinks) in driven.items():
        nodes = []
        for port in ports:
            nodes.append(f"a_{key}" if port == source else f"b_{key}_{port.lower()}" if port in sinks else "0")
        lines.append(f"xarr_{key} {' '.join(nodes)} 0 saunify_unitcaps")
        lines.append(f"va_{key} a_{key} 0 dc 0 ac 1")
        for port in sinks:
            lines.append(f"vb_{key}_{port.lower()} b_{key}_{port.lower()} 0 dc 0")
        meters[key] = {f"vb_{key}_{port.lower()}": sign for port, sign in sinks.items()}

    # CMFB sense and refresh caps of each OTA, as netlisted
    for key, sizes in cmfb_caps(env).items():
        for number, size in enumerate(sizes):
            lines.append(f"x{key}_{number} a_{key} b_{key} {MIM} {size}")
        lines.append(f"va_{key} a_{key} 0 dc 0 ac 1")
        lines.append(f"vb_{key} b_{key} 0 dc 0")
        meters[key] = {f"vb_{key}": 1}

    lines.append("* threshold string")
    taps = " ".join(f"t{tap}" for tap in range(7, 22))
    lines.append("vref vref 0 {vref}")
    lines.append(f"xstr vref {taps} 0 saunify_string")
    # integrator 1's input select in each mode on the string, the bridge at
    # +half scale; mode 0 is normal operation
    lines.append("* input select, one copy a mode")
    lines.append(f".include {ROOT}/cells/saunify_inputsel.spice")
    lines.append("vdd avdd 0 {vdd}")
    lines.append(f"vselp selp 0 {{vref / 2 + {SELECT_BRIDGE_V / 2}}}")
    lines.append(f"vseln seln 0 {{vref / 2 - {SELECT_BRIDGE_V / 2}}}")
    for mode in range(4):
        for pin, bit in (("test1", mode >> 1), ("test0", mode & 1)):
            lines.append(f"v{pin}_{mode} {pin}_{mode} 0 {'{vdd}' if bit else '0'}")
        lines.append(f"xsel{mode} selp seln t18 t10 t14 test1_{mode} test0_{mode} xp{mode} xn{mode} avdd 0 "
                     "saunify_inputsel")
    lines.append(".control")
    lines.append("op")
    for tap in range(7, 22):
        lines.append(f"let tap = v(t{tap})")
        lines.append(f'echo "tap_{tap} = $&tap"')
    for mode in range(4):
        lines.append(f"let level = v(xp{mode}) - v(xn{mode})")
        lines.append(f'echo "select_level_{mode} = $&level"')
    lines.append(f"ac lin 1 {AC_HZ} {AC_HZ}")
    for key, signs in meters.items():
        lines.append(f"let c = mag({current_sum(signs)}) / (2 * pi * {AC_HZ})")
        lines.append(f'echo "{key} = $&c"')
    lines.append(".endc")
    lines.append(".end")
    return with_header("capacitors and string taps for the model", "\n".join(lines) + "\n", env)


# the loop-break source moves the differential output through the DC feedback
SWING_SWEEP = """dc vtp -1.6 1.6 0.01
set wr_singlescale
wrdata {name}_swing.txt v(outp)-v(outn) v(inp)-v(inn)
"""


def ota1_deck(env):
    """OTA1 in its integrating-phase network: offset, loop gain and summing-node noise."""
    body = deck_body(ROOT / "benches" / "ota1_ac.sp")
    # the DC-only paths are not in the circuit, so they make no noise
    body = re.sub(r"^(rdcp|rdcn|rcmfb)(\s.*)$", r"\1\2 noisy=0", body, flags=re.MULTILINE)
    extra = """setplot op1
let offset = v(inn) - v(inp)
echo "ota1_offset_v = $&offset"
* summing node SP - SN, the OTA's INN - INP; the bench saved only its own vectors
delete all
noise v(inn, inp) vtp dec 20 1 1e9
setplot previous
set wr_singlescale
wrdata ota1_noise.txt onoise_spectrum
""" + SWING_SWEEP.format(name="ota1") + ".endc"
    end = body.rindex(".endc")
    return with_header("OTA1 for the model", body[:end] + extra + body[end + 5:], env)


def ota2_deck(env):
    body = deck_body(ROOT / "benches" / "ota2_ac.sp")
    end = body.rindex(".endc")
    extra = "delete all\n" + SWING_SWEEP.format(name="ota2") + ".endc"
    return with_header("OTA2 for the model", body[:end] + extra + body[end + 5:], env)


def comparator_deck(env):
    """Offsets by bisection at k = -7, 0, +7, then one forced decision for the latch levels."""
    body = deck_body(ROOT / "benches" / "comp_offset.sp")
    vref = float(env["SIGNOFF_VREF"])
    step = 2 * vref / 28
    lines = ["* latch levels: decisions 50 mV past the thresholds",
             "save om1p om1n o0p o0n op1p op1n",
             f"alter vdm dc = {0.05 - 7 * step:.6f}",
             "alter vd0 dc = 0.05",
             f"alter vdp dc = {0.05 + 7 * step:.6f}",
             "tran 1n 11u 0 4n"]
    for name, node in (("m7", "om1"), ("0", "o0"), ("p7", "op1")):
        for side in ("p", "n"):
            # end of P2, and the reset level in the next P1
            lines.append(f"meas tran decided_{name}_{side} find v({node}{side}) at=7.76u")
            lines.append(f"meas tran reset_{name}_{side} find v({node}{side}) at=10.5u")
    levels = "\n".join(lines) + "\n.endc"
    end = body.rindex(".endc")
    return with_header("comparators for the model", body[:end] + levels.lstrip("\n") + body[end + 5:], env)


def run_decks(work, decks):
    """Single-threaded ngspice runs side by side; the log text of each."""
    codes = slots.run_ngspice({work / name: text for name, text in decks.items()})
    logs = {}
    failed = []
    for name in decks:
        text = (work / name / "run.log").read_text()
        if codes[work / name] != 0 or re.search(r"^(Error|ERROR)|simulation interrupted", text, re.MULTILINE):
            failed.append(name)
        logs[name] = text
    if failed:
        raise MeasurementError(f"ngspice failed in the {', '.join(failed)} block run")
    return logs


def figure(log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise MeasurementError(f"{name} missing from the block run")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasurementError(f"{name} is not a number: {found[-1]}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


def read_noise(path):
    """Frequency and one-sided density (V/rtHz) from the wrdata file of .noise."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except (ValueError, IndexError):
            continue
    if len(rows) < 100:
        raise MeasurementError(f"{path}: noise spectrum missing or short")
    return rows


def noise_terms(rows):
    """Flicker coefficient k (V^2, density k/f) and the sampled white variance (V^2)."""
    density = [(hz, value * value) for hz, value in rows]
    floor_points = [power for hz, power in density if WHITE_FLOOR_HZ[0] <= hz <= WHITE_FLOOR_HZ[1]]
    if not floor_points:
        raise MeasurementError("no noise points in the white-floor range")
    floor = min(floor_points)
    flicker_points = [(power - floor) * hz for hz, power in density if FLICKER_FIT_HZ[0] <= hz <= FLICKER_FIT_HZ[1]]
    if not flicker_points:
        raise MeasurementError("no noise points in the flicker range")
    flicker_k = max(sum(flicker_points) / len(flicker_points), 0.0)

    # white part over the whole closed-loop band: it is sampled once a cycle and folds
    white = 0.0
    for (hz_a, power_a), (hz_b, power_b) in zip(density, density[1:]):
        part_a = max(power_a - flicker_k / hz_a, 0.0)
        part_b = max(power_b - flicker_k / hz_b, 0.0)
        white += 0.5 * (part_a + part_b) * (hz_b - hz_a)
    band = sum(0.5 * (power_a + power_b) * (hz_b - hz_a)
               for (hz_a, power_a), (hz_b, power_b) in zip(density, density[1:])
               if hz_a >= 10.0 and hz_b <= 1000.0)
    return flicker_k, white, band


def read_columns(path, columns):
    rows = []
    for line in Path(path).read_text().splitlines():
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            continue
        if len(values) == columns:
            rows.append(values)
    if len(rows) < 50:
        raise MeasurementError(f"{path}: sweep missing or short")
    return rows


def output_swing(path):
    """Largest output excursion a side before the OTA needs SWING_INPUT_V at its input.

    The sweep through the DC-only feedback is noisy from step to step, so the gain is
    not differentiated; 2 mV of input is where the gain has fallen to a few hundred.
    """
    rows = read_columns(path, 3)
    limits = []
    for direction in (1, -1):
        side = sorted((row for row in rows if direction * row[1] > 0), key=lambda row: abs(row[1]))
        beyond = [abs(out) for _, out, error in side if abs(error) > SWING_INPUT_V]
        if not beyond:
            raise MeasurementError(f"{path}: the OTA never leaves its range; widen the sweep")
        limits.append(beyond[0] / 2)
    return min(limits)


def gain_curve(path, points=GAIN_POINTS):
    """Differential input error against differential output, offset removed, rising in output.

    The sweep is thinned to at most `points` points; past the end of the rising part the
    OTA gives no more output, which the model takes as its swing limit.
    """
    rows = sorted(read_columns(path, 3), key=lambda row: row[1])
    curve = []
    for _, out, error in rows:
        if not curve or out > curve[-1][0]:
            curve.append((out, error))
    if curve[0][0] >= 0 or curve[-1][0] <= 0:
        raise MeasurementError(f"{path}: the sweep does not cross zero output")
    for (out_a, error_a), (out_b, error_b) in zip(curve, curve[1:]):
        if out_a <= 0 < out_b or out_a < 0 <= out_b:
            offset = error_a + (error_b - error_a) * (0 - out_a) / (out_b - out_a)
            break
    stride = math.ceil(len(curve) / (points - 1))
    thinned = curve[::stride]
    if thinned[-1] != curve[-1]:
        thinned.append(curve[-1])
    return [(out, error - offset) for out, error in thinned]


def interpolate_offsets(known):
    """Comparator offsets at every k from the three simulated ones, k = -7, 0, +7."""
    offsets = []
    for bit in range(LEVELS):
        k = bit - 7
        if k <= 0:
            offsets.append(known[-7] + (known[0] - known[-7]) * (k + 7) / 7)
        else:
            offsets.append(known[0] + (known[7] - known[0]) * k / 7)
    return offsets


def simulate(work, env):
    """Run the block decks at the corner in env; the model parameters and a few extras."""
    work = Path(work)
    logs = run_decks(work, {
        "caps": caps_deck(env),
        "ota1": ota1_deck(env),
        "ota2": ota2_deck(env),
        "comparators": comparator_deck(env),
    })
    vref = float(env["SIGNOFF_VREF"])
    temperature = float(env["SIGNOFF_TEMP"])
    params = {"vref": vref, "temperature": temperature}

    caps = logs["caps"]
    for key in ["cs1p", "cs1n", "ci1p", "ci1n", "cs2p", "cs2n", "ci2p", "ci2n"]:
        params[key] = figure(caps, key)
    for bit in range(LEVELS):
        for key in (f"cu1p_{bit}", f"cu1n_{bit}", f"cu2p_{bit}", f"cu2n_{bit}"):
            params[key] = figure(caps, key)
    taps = {tap: figure(caps, f"tap_{tap}") for tap in range(7, 22)}
    params["vsum"] = taps[14]
    # input gain of the bridge path, and the level of each test mode
    params["input_gain"] = figure(caps, "select_level_0") / SELECT_BRIDGE_V
    for mode in (1, 2, 3):
        params[f"test_level_{mode}"] = figure(caps, f"select_level_{mode}")
    for bit in range(LEVELS):
        params[f"threshold_{bit}"] = taps[7 + bit] - taps[21 - bit]

    # the bisection finds tap error and comparator offset together
    comparators = logs["comparators"]
    measured = {-7: figure(comparators, "offset_k_minus7_mv"), 0: figure(comparators, "offset_k0_mv"),
                7: figure(comparators, "offset_k_plus7_mv")}
    known = {}
    for k, millivolts in measured.items():
        ideal = k * 2 * vref / 28
        known[k] = millivolts * 1e-3 - (params[f"threshold_{k + 7}"] - ideal)
    for bit, offset in enumerate(interpolate_offsets(known)):
        params[f"comparator_offset_{bit}"] = offset
    decided = [(figure(comparators, f"decided_{k}_p"), figure(comparators, f"decided_{k}_n"))
               for k in ("m7", "0", "p7")]
    highs = [max(pair) for pair in decided]
    lows = [min(pair) for pair in decided]
    resets = [figure(comparators, f"reset_{k}_{side}") for k in ("m7", "0", "p7") for side in ("p", "n")]
    params["latch_high"] = sum(highs) / 3
    params["latch_low"] = sum(lows) / 3
    params["latch_reset"] = sum(resets) / 6

    ota1 = logs["ota1"]
    ota2 = logs["ota2"]
    params["ota1_gain"] = 10 ** (figure(ota1, "gain_db") / 20)
    params["ota2_gain"] = 10 ** (figure(ota2, "gain_db") / 20)
    params["ota1_offset"] = figure(ota1, "ota1_offset_v")
    params["settle1"] = math.exp(-2 * math.pi * figure(ota1, "ugf_hz") * SETTLE_TIME)
    params["settle2"] = math.exp(-2 * math.pi * figure(ota2, "ugf_hz") * SETTLE_TIME)
    for number in (1, 2):
        curve = gain_curve(work / f"ota{number}" / f"ota{number}_swing.txt")
        params[f"gain{number}_points"] = len(curve)
        for index, (out, error) in enumerate(curve):
            params[f"gain{number}_out_{index}"] = out
            params[f"gain{number}_in_{index}"] = error
        # refresh caps share charge with the sense caps once a cycle
        sense = figure(caps, f"cmfb_sense{number}")
        refresh = figure(caps, f"cmfb_refresh{number}")
        params[f"cm_hold{number}"] = sense / (sense + refresh)
    flicker_k, white, band = noise_terms(read_noise(work / "ota1" / "ota1_noise.txt"))
    params["ota1_flicker_k"] = flicker_k
    params["ota1_white_rms"] = math.sqrt(white)
    extras = {"ota1_band_noise_uv": 1e6 * math.sqrt(band),
              "swing_limit1_v": output_swing(work / "ota1" / "ota1_swing.txt"),
              "swing_limit2_v": output_swing(work / "ota2" / "ota2_swing.txt")}
    return params, extras


def kit_mim_coefficient(pdk_root):
    """Relative mismatch of the kit's MIM model times sqrt(area), in um: sigma = this / sqrt(w l mf)."""
    model = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice" / f"{MIM}.model.spice"
    try:
        text = model.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the kit's MIM model {model}: {error.strerror}") from error
    found = re.search(r"AGAUSS\(0,\s*1(?:\.0)?,\s*1\)\s*\*\s*([0-9.eE+-]+)\s*\*\s*([0-9.eE+-]+)\s*\*"
                      r"\s*\(carea\s*\+\s*cperim\)\s*/\s*sqrt\(wc\s*\*\s*lc\s*\*\s*mf\)", text)
    if not found:
        raise MeasurementError(f"{model}: no mismatch term of the form AGAUSS * a * b * C / sqrt(wc lc mf)")
    return float(found.group(1)) * float(found.group(2))


def drawn_unit(netlist, cell="saunify_unitcaps"):
    """Width, length and mf of the unit cap between DP and LP0 in the drawn array's netlist."""
    for line in subcircuit_lines(netlist, cell):
        found = MIM_INSTANCE.match(line)
        if found and {found.group(1).upper(), found.group(2).upper()} == {"DP", "LP0"}:
            sizes = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", found.group(3).lower()))
            if "w" not in sizes or "l" not in sizes:
                raise MeasurementError(f"unit cap without w and l in {cell}: {line}")
            return float(sizes["w"]), float(sizes["l"]), float(sizes.get("mf", 1))
    raise MeasurementError(f"no unit cap between DP and LP0 in {cell}")


def kit_unit_sigma(env):
    """The kit's relative mismatch sigma of one drawn unit cap, from its drawn size."""
    width, length, multiplier = drawn_unit(env["SIGNOFF_NETLIST"])
    return kit_mim_coefficient(env["PDK_ROOT"]) / math.sqrt(width * length * multiplier), width, length


def write_parameters(path, params):
    with open(path, "w") as handle:
        for key, value in params.items():
            handle.write(f"{key} {value:.9e}\n")
