"""Merge parallel fingers and drop shorted dummies in a netlist extracted by Magic."""

import sys
from pathlib import Path

JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def is_mos(model):
    return model.startswith("sky130_fd_pr__") and "fet_" in model


def logical_lines(text):
    """Lines with their number, continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read_mos(number, tokens):
    """Name, nets (d g s b), model and numeric parameters of one transistor line."""
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    nets, model, pairs = tokens[1:first - 1], tokens[first - 1], tokens[first:]
    if len(nets) != 4 or not is_mos(model) or any("=" not in token for token in pairs):
        raise ValueError(f"line {number}: transistor not read: {' '.join(tokens)}")
    try:
        params = {key.lower(): float(value) for key, value in (token.split("=", 1) for token in pairs)}
    except ValueError:
        raise ValueError(f"line {number}: parameter not a number: {' '.join(tokens)}") from None
    if "w" not in params or "l" not in params:
        raise ValueError(f"line {number}: transistor without w or l: {' '.join(tokens)}")
    return tokens[0], nets, model, params


def merge(text):
    """The netlist with fingers merged and dummies dropped; also transistors before and after."""
    out = []
    groups = {}
    before = 0
    for number, line in logical_lines(text):
        tokens = line.split()
        if not tokens or tokens[0].startswith(("*", ".")):
            out.append(line)
            continue
        kind = tokens[0][0].upper()
        if kind in "CR" and len(tokens) >= 4:
            out.append(line)
            continue
        if kind != "X" or len(tokens) < 3:
            raise ValueError(f"line {number}: not read: {line}")
        if not any(is_mos(token) for token in tokens):
            out.append(line)
            continue
        before += 1
        name, (drain, gate, source, body), model, params = read_mos(number, tokens)
        # shorted dummy
        if drain == source == gate:
            continue
        count = params.pop("m", 1.0)
        params.pop("mult", None)
        fixed = tuple(sorted((key, value) for key, value in params.items() if key not in JUNCTIONS))
        key = (model, gate, body, frozenset((drain, source)), fixed)
        if key not in groups:
            groups[key] = [name, drain, gate, source, body, model, dict(params, m=count)]
            out.append(key)
            continue
        # a finger drawn source first gives its drain junction to the group's source
        merged = groups[key][6]
        flipped = drain != groups[key][1]
        for item in JUNCTIONS:
            merged[item] = merged.get(item, 0.0) + params.get(SWAPPED[item] if flipped else item, 0.0)
        merged["m"] += count
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        name, drain, gate, source, body, model, params = groups[item]
        # m keeps each finger's width, since the kit's models bin and shift vth0
        # by w: one device of the summed width with nf was up to 49 % off in current.
        # mult scales the mismatch to the fingers' total area.
        count = params.pop("m")
        for junction in JUNCTIONS:
            if junction in params:
                params[junction] /= count
        if count != 1:
            params["mult"] = params["m"] = count
        values = " ".join(f"{key}={value:.10g}" for key, value in params.items())
        lines.append(f"{name} {drain} {gate} {source} {body} {model} {values}")
    return "\n".join(lines) + "\n", before, len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_extracted.py EXTRACTED.spice MERGED.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    text, before, after = merge(source.read_text())
    target.write_text(text)
    print(f"{source.stem}: {before} transistors, {after} after merging")


if __name__ == "__main__":
    main()
