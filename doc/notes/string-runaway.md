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
