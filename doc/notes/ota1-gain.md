# OTA1: DC gain of the first sizing

## What failed
The first sizing used a 1 uA PMOS mirror unit of 2/4 um, sinks of 8/4 um carrying 8 uA and cascodes at L = 1. In ota1_ac at tt the open-loop gain was 60.6 dB, on the limit before any corner.

## Cause
The sinks ran at 0.18 V drain voltage against a saturation voltage of 0.17 V, so their output conductance was 8 uS and the NMOS side of the output gave only 17 MOhm. The mirror unit was strongly inverted (0.26 V saturation voltage), which also left the tail little room at ss, 1.7 V, -40 C.

## Fix
The mirror unit became 8/4 um (0.14 V saturation voltage), the sinks grew in width, the cascodes went to L = 2 and the NMOS cascode bias was raised so that the fold nodes sit near 0.23 V. Gain is now 71.5 dB at tt, 71.8 dB at ss and 70.9 dB at ff, and stays above 66 dB with the outputs at 0.75 +- 0.3 V.
