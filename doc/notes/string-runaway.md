# Threshold string: runaway of unused taps in transient

## What failed
The first full `signoff run` of the modulator bench gave 14.1 % FS at tt (+half
scale), and runs at ss and in three of five mismatch samples were voided by
ngspice errors such as `2.09e166 out of range for ^` in the body resistor of a
string segment. Other runs went wrong without an error: the thermometer turned
upside down part way through and stayed so. In a traced rerun of the tt, +half
scale deck, all was normal for 161 cycles. Then, just after a strobe, T27 began
to climb at about 10 kV a cycle, T1 sat at -28 V and VREF delivered 4.4 mA.

## Cause
The kit's res_xhigh_po body resistance is
rbody (1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2)) with bp2 = -0.1228. Past
roughly 50 V across one 7.6 um segment it turns negative. Taps T1 to T6 and T22
to T27 reach no comparator, so their only capacitance is the resistor's own
parasitic and no junction holds them near the rails. A single Newton step that
throws such a node tens of volts away lands it on the negative-resistance branch,
and the node then runs away as a current source. The used taps are held by the
switch junctions and never did this.

## Fix
The unused taps are no longer nodes. Each end of the string is one
res_xhigh_po_1p41 of L = 53.39 um, which matches seven 7.6 um units in series
(78.9 kOhm at tt, both heads counted). The layout draws it as one device too,
since seven units in series would bring back floating nodes of the same kind.
The tap voltages and the string current are unchanged. Small MIM caps on the used taps were tried first and
made it worse: the runaway came at cycle 14 instead of 161.

## The rotated row
The rotated row first placed the whole string for VCM, T15 and the test
levels T18 and T10. Its other ten taps reached nothing, since the thresholds
come from the rotator, and in the rotated modulator they jumped to hundreds of
volts at power-up in the same way. The row now has saunify_vcmdiv in its
place: five res_xhigh_po_1p41 devices of 10, 4, 1, 3 and 10 units
(L = 7.6 n + 0.0319 (n - 1) um, so that the heads scale with the body), with
only T10, T14, T15 and T18 as nodes. At tt the divider alone and the extracted
row both read T10, VCM, T15 and T18 at 534.94, 749.56, 803.91 and 965.06 mV
against 535.71, 750.00, 803.57 and 964.29 mV for k/28 of 1.5 V; the string
reads 534.11, 750.00, 803.97 and 965.89 mV. The errors are the same fraction
at 0.15 V, so they are not the body's voltage coefficient but the heads: at tt the kit's model reads R = 232.6 Ohm +
1418.4 Ohm/um x L, about 116 Ohm an end rather than 22.6, so a long device
reads fewer units than its length rule gives (76.29 um is 9.85 units, the
string's 53.39 um ends 6.90). The string is symmetric about T14 and the
divider is not (1 + 3 + 10 units above, 4 + 10 below). With the rule refitted,
L = 7.6 n + 0.164 (n - 1) um (77.48, 30.89, 23.13 um), the divider alone read
all four taps within 0.04 mV of k/28. The row is 12.6 um lower than with the
string.
