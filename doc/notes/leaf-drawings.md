# Leaf schematics drawn with wires

## What was wrong
The xschem leaves were devices joined only by net labels, so a designer
opening one saw no topology (design review, finding 26).

## What changed
Every leaf in cells/ is drawn as the circuit reads: supplies along the top
and bottom, differential pairs side by side with their loads above and tails
below, signal from left to right, the CMFB of each OTA to its right. Devices
are joined by wires, split at every junction so that no connection depends on
a wire end touching the middle of another wire. Labels stay where a net
leaves the drawing (the port pins), on body and clock-gate stubs, and on a few
nets that cross the sheet far (the OTA bias lines, ckb and ck in the clock
generator, VCML on the comparator's N side). Every inner net keeps its name
through a label on its wire, so the netlists keep the names the benches
probe. The size comments keep their wording beside their devices; in the OTA
core one note stands for each mirrored pair.

## How the netlists were compared
Ten leaves were redrawn; saunify_nswitch was already drawn with wires and
kept. For each of the 11, the netlist of the schematic at d44446b (netlisted
with the Makefile's xschem command in a worktree of that commit) and of the
new one were compared three ways:

| check | how | result |
|---|---|---|
| ports | the `.subckt` lines, diffed | identical for all 11 leaves |
| devices | body lines with `+` continuations joined, whitespace squeezed, comments dropped, sorted, diffed | identical for all 11 |
| topology | `netgen -batch lvs "old.spice CELL" "new.spice CELL"` with the kit's setup | "Circuits match uniquely" for all 11 |

The new netlists have no auto-named nets. With the drawn cells, `signoff run
signoff/saunify_quantizer_core.toml --only drc,lvs` and `signoff run
signoff/saunify_quantizer.toml --only lvs` passed. The planted bias fault
(tests/faults/bias_kick_on_ng.patch) was remade for the new drawing; it puts
MS3's drain on ng as before, and the patched old and new schematics match in
LVS.

## Failure while drawing
The first comparator drawing shorted STB to VREF where a clock wire ended on
the reset rail. xschem's netlist log reported it, and the wire was moved.

## Pictures
`make schematic-png` (doc/schematic_png.py) prints a schematic as SVG from
xschem without a display and draws it to PNG with CairoSVG; the datasheet
shows OTA1 and the comparator.
