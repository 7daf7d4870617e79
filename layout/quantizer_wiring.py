"""Extracted wiring of the drawn quantizer: totals per net class and the LPk/LNk balance per latch."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CLASSES = [
    ("latch outputs LP", r"LP\d+"),
    ("latch outputs LN", r"LN\d+"),
    ("string taps T7 to T21", r"T\d+|VCM"),
    ("VREF", r"VREF"),
    ("clocks", r"P1|P1B|P1D|P1DB|P2|P2B|STB"),
    ("inputs INP, INN", r"INP|INN"),
    ("decisions D", r"D\d+"),
]
UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12}


def farads(text):
    found = re.fullmatch(r"([0-9.eE+-]+)([fap]?)", text)
    if not found:
        raise ValueError(f"capacitance not read: {text}")
    return float(found.group(1)) * UNITS.get(found.group(2), 1.0)


def net_totals(path):
    """Total wiring capacitance on each net, every capacitor counted on both its nets."""
    totals = defaultdict(float)
    pairs = {}
    for line in Path(path).read_text().splitlines():
        tokens = line.split()
        if not tokens or not tokens[0].upper().startswith("C"):
            continue
        if len(tokens) < 4:
            raise ValueError(f"capacitor not read: {line}")
        a, b, value = tokens[1], tokens[2], farads(tokens[3])
        totals[a] += value
        totals[b] += value
        pairs[(a, b)] = pairs.get((a, b), 0.0) + value
    if not totals:
        raise ValueError(f"no capacitors in {path}")
    return totals, pairs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/saunify_quantizer.spice")
    args = parser.parse_args()
    try:
        totals, pairs = net_totals(args.netlist)
    except (OSError, ValueError) as error:
        sys.exit(f"quantizer_wiring: {error}")

    print("| net class | nets | total fF | largest net fF |")
    print("|---|---|---|---|")
    for name, pattern in CLASSES:
        nets = [net for net in totals if re.fullmatch(pattern, net, re.IGNORECASE)]
        if not nets:
            sys.exit(f"quantizer_wiring: no net of class {name}")
        values = [totals[net] * 1e15 for net in nets]
        print(f"| {name} | {len(nets)} | {sum(values):.1f} | {max(values):.2f} |")

    print()
    print("| latch | LP fF | LN fF | LP - LN fF | LP to LN fF |")
    print("|---|---|---|---|---|")
    for k in range(15):
        lp, ln = f"LP{k}", f"LN{k}"
        if lp not in totals or ln not in totals:
            sys.exit(f"quantizer_wiring: latch {k} has no extracted wiring")
        between = pairs.get((lp, ln), 0.0) + pairs.get((ln, lp), 0.0)
        print(f"| {k} | {totals[lp] * 1e15:.2f} | {totals[ln] * 1e15:.2f} | "
              f"{(totals[lp] - totals[ln]) * 1e15:+.3f} | {between * 1e15:.2f} |")


if __name__ == "__main__":
    main()
