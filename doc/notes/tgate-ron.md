# Transmission gate: on-resistance at the slow corner

## What failed
The first gate used standard-threshold devices, nfet_01v8 0.42/0.15 and pfet_01v8 1.26/0.15. In a DC sweep of the on-resistance over 0 to 1.5 V at ss (1.7 V, -40 C) it reached 1.09 MOhm at 0.9 V, against a limit of about 20 kOhm. Widening both devices to 2 and 6 um still left 148 kOhm.

## Cause
Near mid-rail both devices see about 0.9 V of source-to-bulk voltage. With that body effect and the cold slow thresholds, Vtn + |Vtp| exceeds the 1.7 V supply, so neither device is on. Width cannot remove a band where both are below threshold.

## Fix
The gate now uses the low-threshold pair, nfet_01v8_lvt 1/0.15 and pfet_01v8_lvt 2/0.35. Over 0 to 1.5 V its worst on-resistance is 11.1 kOhm at ss (at 0.9 V), 4.5 kOhm at tt and 3.3 kOhm at ff. Its off leakage stays at a few pA at ff, 105 C.
