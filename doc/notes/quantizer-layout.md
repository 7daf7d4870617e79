# Quantizer row: layout

## Floorplan
`layout/saunify_quantizer.tcl` places the cells that the comparator, level
shifter and string scripts draw, and adds only the wiring between them. Each
slice is a comparator with its level shifter stacked on it; the 15 slices abut,
so the clocks, INP, INN, VCML, AVSS and the VREF tap rails run along the row by
abutment. The string lies below the row, turned upside down so that its taps
face the comparators, with T14 (VCM) on the row's centre line.

| item | value |
|---|---|
| slice | 21 um wide: comparator 40.8 um, level shifter 8.25 um above it |
| row | 15 slices, comparator k at x = 16.3 + 21 k um |
| size | 320.8 x 80.25 um (25,744 um2) |
| tap channel | 16 metal2 tracks at 0.6 um between the string and the row, one empty |
| margin | 5.8 um on the left: T15 up to VCML, and the VREF, AVSS and AVDD straps on metal3 |
| ports | LPk, LNk on metal4 and Dk on metal3 at the top edge; clocks, INP, INN on metal2 at the left edge; VCM, VREF at the bottom left |

## Tap lines
Each tap leaves the string on metal3 to its own track, and each comparator's
REFP and REFN drop on metal3 from its bottom edge to theirs (comparator k: REFP
on T(7+k), REFN on T(21-k)). T15 also runs to the margin and up to the VCML
track, which all comparators share. T14 and T15 take the two top tracks: the
string risers of T18, T10, T21 and T7 lie within 0.6 um of a drop of T14 or
T15, so they must end below it.

## VREF
The string has its own feed, a metal2 line from the VREF pin along the bottom
edge to its top terminal. The latches' rail is the comparator's VREF tap rail and
the level shifter's, joined across the seam into one metal1 rail 1.6 um wide,
fed from the pin through a metal3 strap up the margin. Extraction is
capacitance only, so the rail's resistance is not simulated: from the kit's
metal1 sheet resistance (0.125 ohm/sq) it is about 25 ohm end to end. With the
latches' 0.8 pF of VREF wiring and about 1 pF of unit caps on the high outputs, that is a time
constant near 50 ps against the 3.8 us a latch has to settle. No latch draws
static current from VREF.

## Latch outputs
LPk and LNk leave the comparator's metal3 outputs at its top edge through a
via3 and run up over the level shifter on metal4 to the top edge, where the
unit-capacitor arrays connect. The two are mirror images about the slice's
centre line; the level shifter below them is mirror-drawn too, except its two
cross tracks (yO and yOB), which differ by one track.

## Extracted wiring
From `signoff extract signoff/saunify_quantizer.toml saunify_quantizer` and
`python3 layout/quantizer_wiring.py` (every capacitor counted on both its
nets; the wiring inside the cells included):

| net class | nets | total fF | largest net fF |
|---|---|---|---|
| latch outputs LP | 15 | 299.4 | 19.99 |
| latch outputs LN | 15 | 298.7 | 19.97 |
| string taps T7 to T21 | 15 | 787.3 | 140.90 (T15, with VCML) |
| VREF | 1 | 795.5 | 795.52 |
| clocks | 7 | 750.2 | 263.32 (STB) |
| inputs INP, INN | 2 | 187.0 | 98.44 |
| decisions D | 15 | 42.6 | 2.84 |

LPk carries 19.96 fF and LNk 19.91 fF in latches 1 to 13 (+0.046 fF), latch 0
+0.074 fF, latch 14 -0.009 fF; 6.12 fF of each is the coupling between the two.
The 30 fF a latch output that the modulator netlist estimated covered this
wiring and the route to both arrays.

## Failure: implant seam of the stacked slice
Stacked as drawn, the level shifter's VREF tap implant (its bottom rail) ended
0.25 um from the comparator's (its top rail) along the whole 20.55 um of the
seam; the kit's KLayout deck asks for 0.38 um (nsdm.1). Magic's rules did not
flag it, and three comparators side by side were clean. Both taps are on VREF
and on one continuous n-well, so the row script joins them: a strip of n-tap
diffusion fills the 0.5 um between the two tap diffusions in every slice, and
metal1 fills the gap between the two rails. The implants become one, and the
latches get one VREF rail.

## Failure: tap riser beside a drop
In the first cut T14 and T15 sat on the two top tracks with no slot below them.
The riser of T7 ended at 0.2 um under the drop of T15 to comparator 8, 0.57 um
to one side: metal3 spacing (m3.2, 0.3 um) failed in both decks. An empty slot
under T15 parts them.

## Failure: VCML open
In the same cut T15's riser in the margin had a via2 only at the VCML end, so
its channel track never reached it. LVS found the 30 top-plate switches of the
row on a net of their own, apart from T15. The riser now has a via at both ends.

## Open: latch 14 in the row
`signoff sim signoff/saunify_quantizer.toml quantizer_settle --corner ss` runs
the whole row with the extracted unit-cap array, the input 0.5 mV above and
then below latch 14's threshold (T21 - T7 as the string holds it), so that
latch 14 regenerates slowest while all 15 draw on the VREF rail. In the row,
latch 14 decided high both times, where the lone extracted comparator of the
latch settling bench follows the same input. The bench prints no settle figure
then, and the row stays open (signoff/pending). Over all 15 latches and both
reads, the largest distance of an output from its rail was 0.090 mV (latch 6,
LN), so the rail and the array do not slow the row; that figure is not the
row's, since latch 14 did not regenerate from a 1 mV input (`signoff run
signoff/saunify_quantizer.toml` on a clean clone of commit d514764). Two causes are not yet told
apart: the other 14 comparators kick the shared taps at the strobe (the datasheet,
section Model against transistors, gives tap pairs 16 to 24 mV low there), or the drawn row gives
latch 14 an offset of more than 0.5 mV.
