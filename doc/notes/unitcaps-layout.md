# Unit-capacitor array and threshold string: layout

## Unit-capacitor array
Cs1 is 28 units and one Cu/8 a side, so that 15 Cu x VREF/2 = Cs1 x 0.4 V.
Cu/8 is a 1.34 x 1.345 um cap_mim_m3_1. Its model capacitance at tt, area and
perimeter terms, is 4.473 fF against Cu/8 = 4.475 fF (Cu = 35.80 fF). That is
under the 2 um minimum of Magic's generator but over the 1 um of capm.1, so the
script paints it. From the kit's corner files, Cs1/Cu stays between 28.10 and 28.14.

| item | value |
|---|---|
| grid | 8 rows x 11 columns of active units and inner dummies, a full ring of dummies, 10 x 13 slots |
| pitch | 8.77 um across, 5.87 um up |
| size | 122.3 x 63.6 um (7,779 um2) |
| rows | P and N alternate, P at the top; Cu1 in the second and third P rows (7 and 8 units) and in their N images |
| dummies | 40 in the ring, both plates on AVSS; 1 a side inside it at an end of the outer row, both plates on TP or TN |
| Cu/8 | opposite ring corners, top left (P) and bottom right (N) |

Each row holds the units of one side only, and the rows alternate P and N.
The N rows are the P rows turned through 180 degrees about the centre of the
array. A linear gradient therefore cancels in every differential quantity:
Cs1, each DAC element and their ratio. The Cu1 units stay out of the outer row
of each side and off the row ends, so each has a full unit of its own side left
and right of it and one of the other side above, below and on every diagonal,
all at the same pitch. On each side the centroids of Cs1 (with its Cu/8) and of
Cu1 are 0.07 um apart, 0.03 um across and 0.065 um up, or 0.012 of the vertical
pitch. The figure weights each capm shape in the GDS of `make layout` by its
area; the layout before this one gave 0.45 um.

A DAC element is the charge that its latch output puts on the top plates of
its own side, TP and DP, less the charge on those of the other side, TN and DN,
for each volt. The model bench reads each element so (cu1p_k and cu1n_k of its
capacitor run), and Cs1 the same way from BP or BN, since the charge on DP
reaches the same summing node as that on TP.

Top plates connect on met4 to a track in the channel above or below the row.
Each row uses one track of each of its two nets, so no stub crosses another net.
P nets leave to the left and N nets to the right. Bottom plates connect on met3
stubs of equal length to met2 tracks in the column channels, and from there to
the buses and pins below the array. P units take the channel on their right and
N units the channel on their left, so the routing of every N unit is that of its
P image turned through 180 degrees. A channel has seven track slots at a 0.6 um
pitch: the P nets of the column on its left in the first three, the N nets of
the column on its right in the last three in mirror order, and the middle slot
empty. Each latch track lies beside the B track of its column. A stub reaches
only across the three slots of its own side, so every latch track runs under
the stubs of its own side's rows and under none of the other side's. Ring
dummies tie their bottom plate through a short stub and a via3 to the AVSS met4
beside them, so no AVSS track runs in the channels; the two inner dummies tie
theirs the same way to their own top plate. Unrelated met3 is kept 1.35 um from
every capm (capm.11).

Below the array the buses run AVSS, BP, BN, AVSS, so BP and BN have the same
neighbours. BP has 19.90 fF to AVSS and BN 19.96 fF, where BP had 17.63 fF and
BN 8.41 fF when BN lay outermost. The second AVSS bus makes the array 1.0 um
taller (122 um2, 1.6 %).

## Failure: DAC elements unequal by 0.3 %
In the first cut, each met2 track ran only as far up as its highest unit. Tracks
from units higher in the array crossed more of the met4 DP and TP tracks. In the
extracted netlist, the differential DAC elements spread from -0.32 % to +0.12 %.
Now every met2 track runs the full height of the array, and the met4 tracks of
both sides cross every inner column channel. The spread was then -0.08 % to
+0.05 %, -0.09 % to +0.08 % with the routing of the next section, and is
-0.0025 % to +0.0025 % with the placement of the last.

Figures are from `signoff extract signoff/saunify_quantizer_core.toml
saunify_unitcaps`, adding model capacitance and extracted coupling for each pair
of nets, with each element counted as defined above. The extracted Cs1, counted
the same way, over the mean DAC element is 28.140 (28.129 before). Met4-to-met3
fringe adds about 1.9 fF to each unit. Input couplings through DP, less those
through DN and TN, add about 0.11 fF to each Cs1 unit.

## Failure: latch outputs unequal
Every bottom-plate stub used to leave its unit to the right, and each channel
packed its tracks in one order for both sides. The N rows are the P rows turned
through 180 degrees, but their routing was not, so LPk and LNk sat in different
places in their channels. A track at the end of its group had one neighbour, a
track inside it two. Summing every C element touching the net, the wiring of the
two outputs of 11 of the 15 latches differed by 3.4 fF (about 18.0 against
14.6 fF). That imbalance gives the StrongARM latch a systematic offset larger
than the 1 mV overdrive of the latch settling bench. Its second decision went
the wrong way at ss and it printed no settle_error_mv.

Now each N unit routes to the left into the mirror slot of its P image, as
described above. Below the array every track runs down to the pin row and the
four buses cross every channel, so all latch tracks see the same there too.
The channel right of the last column is no longer needed and the array is
3.6 um narrower. LPk and LNk now agree within 0.001 fF:

| latch | LP before | LN before | LP now | LN now |
|---|---|---|---|---|
| 0 | 18.15 | 18.15 | 14.59 | 14.59 |
| 1 | 18.04 | 14.63 | 13.77 | 13.77 |
| 2 | 14.64 | 18.05 | 14.59 | 14.59 |
| 3 | 17.95 | 14.50 | 13.74 | 13.74 |
| 4 | 18.02 | 14.66 | 14.56 | 14.56 |
| 5 | 17.97 | 14.37 | 13.77 | 13.77 |
| 6 | 14.66 | 18.03 | 14.59 | 14.59 |
| 7 | 18.00 | 14.54 | 13.07 | 13.07 |
| 8 | 18.15 | 18.13 | 14.55 | 14.55 |
| 9 | 14.66 | 18.05 | 14.59 | 14.59 |
| 10 | 18.15 | 18.13 | 14.59 | 14.59 |
| 11 | 18.04 | 14.66 | 13.77 | 13.77 |
| 12 | 14.66 | 18.05 | 14.59 | 14.59 |
| 13 | 18.15 | 18.15 | 13.76 | 13.76 |
| 14 | 18.04 | 14.66 | 13.77 | 13.77 |

Totals in fF, from `signoff extract signoff/saunify_quantizer_core.toml
saunify_unitcaps`. A latch track in the first slot of its group reads about
14.6 fF, one in the third 13.8 fF, and that of latch 7, whose channel holds no
latch track of the other side, 13.1 fF; both outputs of a latch read alike.
`signoff run signoff/saunify_quantizer_core.toml` now gives
latch_settle_extracted = 0.00102 mV at ss (1 mV allowed).

## Failure: units with different neighbours
The extracted elements spread from -0.091 % to +0.079 %. Units 2, 6, 9 and 12
had a ring dummy above or below them, 3 and 5 one at a row end, and the rows
ran N P P N P N N P, so a Cu1 unit could have rows of its own side or of the
other side above and below it. Each neighbour's top plate takes part of the
unit's fringe: on its own side's net it adds to the element, on the other
side's it subtracts, on AVSS it is lost. In the real-number model, noiseless
and with the block values nominal, at -1.5 dBFS, that array gave 88.6 dB
against 102.1 dB with its units made equal. The model bench then read each
element as the current into DP alone (-0.046 % to +0.072 %), which gave 89.9 dB.

The rows now alternate and no Cu1 unit touches a dummy or the outer row. That
left a spread of -0.03 % to +0.03 %, in two groups set by the channel slot of
the latch track: the stubs of the P rows crossed slots 0 to 4 and those of the
N rows slots 2 to 6, so a track in slot 0 or 1 ran under the stubs of one side
only and a track in slot 2 under both. Each stub now ends past the third slot of
its own side. An inner dummy with both plates on AVSS still took 0.01 % from the
two elements whose tracks run beside it. With both plates on TP or TN, and only
one latch track in that channel, the spread is -0.0025 % to +0.0025 %, and the
noiseless model reads 101.5 dB against 101.3 dB with the units made equal.

Spreads are from `signoff extract signoff/saunify_quantizer_core.toml
saunify_unitcaps`. The model figures are single records of 65,536 codes
(`loopmodel.tone` with noise off), with cs1 and cu1 from the model bench's
capacitor run at tt on each extracted array and every other parameter at the
model's nominal value; equal units take the mean element of the same array.
At -0.5 dBFS the old array gave 90.0 dB against 101.6 dB, the new one 100.7 dB
against 100.3 dB. The model bench prints the same pair, with its block values,
as sndr_noiseless_db and sndr_noiseless_equal_units_db.

## Threshold string
The threshold units are a row of 16 res_xhigh_po_1p41 units of 7.6 um at a
1.89 um pitch, from left to right: a dummy on VREF, R21 to R8, and a dummy on
AVSS. RTOP and RBOT lie above the row as two straight 53.39 um devices. Magic's
generator draws the row and the pair, each in a substrate ring (the body, AVSS),
and the bottom side of the upper ring is the top side of the lower one. Current
runs the same way in every unit. An m2 line in each gap of the row joins a bottom
head to the next top head. The first gap line carries T21 and the last T7, and
both go on up to the right heads of RTOP and RBOT, so each of R21 to R8 has the
same wire on either side. The taps T21 to T7 leave on m2 at the bottom edge
toward the comparator row, VREF leaves at the top left, and AVSS is the metal1
along the bottom of the lower ring.

| item | value |
|---|---|
| size | 59.1 x 20.5 um (1,213 um2) |
| row | 16 units of 7.6 um, 1.89 um pitch, a dummy at each end, both heads joined |
| RTOP, RBOT | one res_xhigh_po_1p41 each, L = 53.39 um, along the row |
| extracted | 18 resistors, every terminal a port; to AVSS 1.25 fF on T9 to T20, 1.55 fF on T8, 5.4 fF on T21, 4.1 fF on T7 |

The extra capacitance on T21 and T7 is their m2 run to the end devices. Figures
are from `signoff extract signoff/saunify_quantizer_core.toml saunify_string`.

## Failure: floating nodes in the threshold string
The first layout drew RTOP and RBOT as seven 7.6 um units each, in the same row
as R21 to R8. LVS merged the series units into 53.2 um, against 53.39 um, and
passed. The extracted netlist, though, kept the 12 nodes between those units,
each with about 1.1 fF to AVSS and no junction. In a 212-cycle transient of the
modulator bench with the extracted string (tt, +half scale, Gear integration),
one of them ran away to -1.1e9 V at 1640 us and took VCM to 2.3 V. The schematic
string stayed physical over the same run. The cause is the one in the design
note "Threshold string: runaway of unused taps in transient", section Cause: a
node held only by the resistor's own parasitic can be thrown onto the negative
branch of the body model. Now each end is one device, so the extracted string,
like the schematic, has no node that is not a port. The end resistors set only
the common scale of all thresholds, so they need not match the units in shape.
