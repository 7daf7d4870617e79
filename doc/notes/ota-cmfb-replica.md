# OTAs: output common-mode offset from the sink replica

## What failed
After the sinks were split into a fixed part and a CMFB part, ota1_ac at tt showed the outputs at 0.649 V instead of 0.75 V.

## Cause
The replica diode that sets the fixed sink's gate was one 1.5 um finger while the sink used 6 um fingers. The narrow device has a higher threshold, so the fixed part carried 7.2 uA instead of 6 uA and the CMFB had to pull its own share almost to zero. The switched-capacitor CMFB settles with its control node shifted by the same amount, and that shift appears at the output common mode.

## Fix
Every sink and replica finger now has the same width (1.5 um in OTA1, 2 um in OTA2). The outputs sit between 0.746 V and 0.758 V over tt, ss and ff in OTA1 and between 0.749 V and 0.759 V in OTA2. In a clocked transient, started from an output common mode near 1.4 V, they settle within 16 mV of VCM in about 100 us.
