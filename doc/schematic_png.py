"""PNG of an xschem schematic, printed headless as SVG and drawn with CairoSVG."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import cairosvg

ROOT = Path(__file__).resolve().parent.parent
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"
DEFAULT = [("cells/saunify_ota1.sch", "doc/img/ota1_schematic.png"),
           ("cells/saunify_comparator.sch", "doc/img/comparator_schematic.png")]
WIDTH_PX = 1800
MARGIN = 0.02
LINE_PX = 1.1
NUMBER = r"-?\d+(?:\.\d+)?"


def print_svg(schematic, svg):
    # the light colour scheme gives dark lines on white
    home = Path.home() / ".xschem"
    home.mkdir(exist_ok=True)
    command = f"xschem zoom_full; xschem zoom_out; xschem print svg {{{svg}}} 2000 1400; exit"
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
                    "--tcl", "set undo_type memory; set dark_colorscheme 0",
                    "--command", command, str(schematic)],
                   check=True, stdout=subprocess.DEVNULL, stdin=subprocess.DEVNULL)
    if not Path(svg).is_file():
        sys.exit(f"xschem wrote no SVG for {schematic}")


def drawn_box(body):
    xs, ys = [], []
    # end points of moves, lines and arcs; arc flags are not coordinates
    ends = rf"[ML]\s*({NUMBER})\s+({NUMBER})|A(?:\s*{NUMBER}){{5}}\s+({NUMBER})\s+({NUMBER})"
    for d in re.findall(r'<path[^>]* d="([^"]+)"', body):
        for m in re.findall(ends, d):
            x, y = (m[0], m[1]) if m[0] else (m[2], m[3])
            xs.append(float(x))
            ys.append(float(y))
    for cx, cy, r in re.findall(rf'<circle[^>]* cx="({NUMBER})" cy="({NUMBER})" r="({NUMBER})"', body):
        xs += [float(cx) - float(r), float(cx) + float(r)]
        ys += [float(cy) - float(r), float(cy) + float(r)]
    # text: anchor plus a rough width, either way of the anchor
    for size, x, y, text in re.findall(
            rf'<text[^>]*font-size="({NUMBER})"[^>]*translate\(({NUMBER}), ({NUMBER})\)[^>]*>([^<]*)</text>', body):
        width = 0.6 * float(size) * len(text)
        xs += [float(x) - width, float(x) + width]
        ys += [float(y) - float(size), float(y) + float(size)]
    return min(xs), min(ys), max(xs), max(ys)


def crop(svg_text):
    head, body = svg_text.split("</style>", 1)
    # drop xschem's background rectangle before measuring
    body = re.sub(r'<rect class="l0"[^>]*/>', "", body, count=1)
    x1, y1, x2, y2 = drawn_box(body)
    pad = MARGIN * max(x2 - x1, y2 - y1)
    x1, y1, x2, y2 = x1 - pad, y1 - pad, x2 + pad, y2 + pad
    scale = WIDTH_PX / (x2 - x1)
    height = round((y2 - y1) * scale)
    head = re.sub(r'width="\d+" height="\d+"',
                  f'width="{WIDTH_PX}" height="{height}" viewBox="{x1:.2f} {y1:.2f} {x2 - x1:.2f} {y2 - y1:.2f}"',
                  head, count=1)
    head = re.sub(r"stroke-width: [0-9.]+;", f"stroke-width: {LINE_PX / scale:.3f};", head)
    return head + "</style>" + body


def render(schematic, png):
    with tempfile.TemporaryDirectory() as tmp:
        svg = Path(tmp) / "schematic.svg"
        print_svg(schematic, svg)
        text = crop(svg.read_text())
    png.parent.mkdir(parents=True, exist_ok=True)
    cairosvg.svg2png(bytestring=text.encode(), write_to=str(png), background_color="white")
    print(f"wrote {shown(png)} ({png.stat().st_size // 1024} kB) from {shown(schematic)}")


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pairs", nargs="*", metavar="SCH=PNG",
                        help="schematic and picture; the OTA1 and comparator by default")
    args = parser.parse_args()
    pairs = [tuple(p.split("=", 1)) for p in args.pairs] or DEFAULT
    for schematic, png in pairs:
        render((ROOT / schematic).resolve(), (ROOT / png).resolve())


if __name__ == "__main__":
    main()
