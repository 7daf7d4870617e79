# OTA2: gain at the swing ends

## What failed
The first OTA2 had 1 um sink fingers, 4/1 um cascodes and its fold nodes near 0.24 V. With the outputs at 0.75 +- 0.4 V, the DC gain was 60.3 dB at ss, 54 dB at tt and 48 dB at ff.

## Cause
At the low output, 0.35 V, the NMOS cascode had 0.11 V across it and left saturation.

## Fix
The sink fingers are now 2 um wide (0.08 V saturation voltage), the cascodes are 8/1 um and a shorter NMOS cascode bias diode puts the fold nodes near 0.2 V. At the swing ends the gain is 65.4 dB at ss, 64.6 dB at tt and 62.2 dB at ff.
