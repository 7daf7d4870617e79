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

## Failure: latch 14 did not follow its input in the row
The first settling bench drove latch 14 0.5 mV above and then below its
threshold, T21 - T7 as the string holds it at rest, as the latch settling bench
drives the lone comparator. In the row, latch 14 decided high both times. A
traced run at ss (the bench with the taps and latch 14's floating plates saved)
told the cause: as P2 starts, every comparator switches its input plate from
INP to its own tap, and 14 of them are far from their thresholds. Their charge
pulls T21 down and T7 up, to 363 mV for T21 - T7 4 ns into P2; the string's
11.3 kOhm segments bring it back to 712 mV at the strobe, 40 ns into P2, still
38 mV low and rising 1.6 mV/ns, and it is back at rest (749.5 mV) before P2 ends.
Latch 14 saw -30 mV across its plates at the strobe where a lone comparator
sees -1 mV. This is the tap kick that model_agreement finds in the whole
modulator (datasheet, section Model against transistors), a threshold error
of the quantizer that the loop shapes like quantization noise; the DAC is the
latch outputs, which the kick does not reach.

The bench now drives latch 14 half a threshold step (53.6 mV) above and then
below T21 - T7, the middle of the code bins on either side, and latch 14
follows. The bench checks that every latch is high at the first read and
latch 14 low at the second; it does not print which way latch 13 went at the
second. A decision from 0.5 mV is no longer the slowest case
in the row, but regeneration is not what the row adds: the lone comparator
settles from 0.5 mV to 0.0010 mV of its rail (latch_settle), and the row's
figure is the worst of all 30 outputs at both reads.

## A later strobe, and the kick at the decision
With the strobe moved to 111 to 149 ns after P2 (tried, then taken back: design
note on the clock generator) the taps were within 0.43 mV of rest at the strobe
at ss, and the bench printed it (tap_error_at_strobe_mv). Driven 0.5 mV and
then 2 mV either side of T21 - T7 at rest, latch 14 still decided high both
times; from 10 mV it followed. It trips 4 to 6 mV below its resting threshold,
because the other 14 latches regenerate at the same strobe and kick the taps
they share with it (comparator 0 sits on T7 and T21 too) while latch 14, with
the smallest input, still resolves. With the strobe back at 40 ns the bench
drives half a step again and prints the tap error, about 38 mV.

## Settling of the row
`signoff run signoff/saunify_quantizer.toml` in the `.ci/run` of commit
8239b16 (clean clone, empty HOME) gave SIGNOFF PASS. In quantizer_settle at
ss, all 30 outputs were within 0.129 mV of their rails at both reads (worst:
latch 6, LN), against 1 mV; latch 14 went from LP high to LN high. The row was
extracted with the unit-cap array of equal neighbourhoods. In the same run the
modulator, model and model_agreement benches of signoff/saunify.toml simulated
the row from its extraction (fingers merged: 705 transistors, 465 after
merging), with 10 fF a latch output left for the undrawn route to the arrays.
In two short modulator runs of 12 cycles at tt (three levels each, the working
tree against commit 5fbe6c4), this cost 18 % more CPU than the schematic row
with the 30 fF estimates.
