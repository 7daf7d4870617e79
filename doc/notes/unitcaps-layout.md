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
| size | 122 x 63 um (7,657 um2) |
| dummies | 40 in the ring, 1 a side inside it at a row end, both plates on AVSS |
| Cu/8 | opposite ring corners, top left (P) and bottom right (N) |

Each row holds the units of one side only. The N rows are the P rows turned
through 180 degrees about the centre of the array. A linear gradient therefore
cancels in every differential quantity: Cs1, each DAC element and their ratio. On
each side the centroids of Cs1 and Cu1 are within 0.03 of a pitch. Every active
unit has a full unit on each side of it, at the same pitch.

Top plates connect on met4 to a track in the channel above or below the row.
Each row uses one track of each of its two nets, so no stub crosses another net.
P nets leave to the left and N nets to the right. Bottom plates connect on met3
stubs of equal length to met2 tracks in the column channels, and from there to
the buses and pins below the array. P units take the channel on their right and
N units the channel on their left, so the routing of every N unit is that of its
P image turned through 180 degrees. A channel has seven track slots at a 0.6 um
pitch: the P nets of the column on its left in the first three, the N nets of
the column on its right in the last three in mirror order, and the middle slot
empty. Each latch track lies beside the B track of its column. Dummies tie their
bottom plate through a short stub and a via3 to the AVSS met4 beside them, so no
AVSS track runs in the channels. Unrelated met3 is kept 1.35 um from every capm
(capm.11).

## Failure: DAC elements unequal by 0.3 %
In the first cut, each met2 track ran only as far up as its highest unit. Tracks
from units higher in the array crossed more of the met4 DP and TP tracks. In the
extracted netlist, the differential DAC elements spread from -0.32 % to +0.12 %.
Now every met2 track runs the full height of the array, and the met4 tracks of
both sides cross every inner column channel. The spread was then -0.08 % to
+0.05 %, and is -0.09 % to +0.08 % with the routing of the next section.

Figures are from `signoff extract signoff/saunify_quantizer_core.toml
saunify_unitcaps`, adding model capacitance and extracted coupling for each pair
of nets. With all couplings that carry charge onto TP, TN, DP and DN counted, the
extracted Cs1 over the mean DAC element is 28.129. Met4-to-met3 fringe adds about
1.8 fF to each unit. Input couplings through DP add about 0.25 fF to each Cs1
unit. Track crossings add about the same to each Cu1 unit. The two nearly cancel.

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
three buses cross every channel, so all latch tracks see the same there too.
The channel right of the last column is no longer needed and the array is
3.6 um narrower. LPk and LNk now agree within 0.01 fF:

| latch | LP before | LN before | LP now | LN now |
|---|---|---|---|---|
| 0 | 18.15 | 18.15 | 14.66 | 14.65 |
| 1 | 18.04 | 14.63 | 14.61 | 14.61 |
| 2 | 14.64 | 18.05 | 14.58 | 14.58 |
| 3 | 17.95 | 14.50 | 14.56 | 14.56 |
| 4 | 18.02 | 14.66 | 14.56 | 14.56 |
| 5 | 17.97 | 14.37 | 14.54 | 14.54 |
| 6 | 14.66 | 18.03 | 13.48 | 13.48 |
| 7 | 18.00 | 14.54 | 14.60 | 14.60 |
| 8 | 18.15 | 18.13 | 13.54 | 13.54 |
| 9 | 14.66 | 18.05 | 14.58 | 14.58 |
| 10 | 18.15 | 18.13 | 14.60 | 14.60 |
| 11 | 18.04 | 14.66 | 14.65 | 14.65 |
| 12 | 14.66 | 18.05 | 14.13 | 14.13 |
| 13 | 18.15 | 18.15 | 14.11 | 14.11 |
| 14 | 18.04 | 14.66 | 14.56 | 14.56 |

Totals in fF, from `signoff extract signoff/saunify_quantizer_core.toml
saunify_unitcaps`. The extracted Cs1 over the mean DAC element is 28.129, with
elements from -0.09 % to +0.08 %. The spread comes from the fringe of the
neighbouring rows and hardly moves with the order of the tracks in a channel.
`signoff sim signoff/saunify_quantizer_core.toml latch_settle --corner ss` now
prints settle_error_mv = 0.00105 (1 mV allowed).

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
