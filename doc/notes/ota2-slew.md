# OTA2: slew rate within 8 uA

## What was missed
With a large step in the ota2_ac network, each output slews at 0.99 V/us at tt, 0.86 V/us at ss and 1.1 V/us at ff. The target was 1 V/us.

## Cause
Each output slews at half the tail current, 1.5 uA, into about 1.5 pF: the 1 pF quantizer load, Ci2 in series with the input capacitors, and the CMFB capacitors. The 8 uA budget covers the 1 uA IB diode, the 3 uA tail, two 1.5 uA output branches and three 0.28 uA bias branches. Raising the tail would push the current over 8 uA at tt.

## Consequence
The largest step, 0.4 V per side, takes about 0.5 us to slew at ss, and the loop bandwidth is 540 kHz. In the same bench a 0.78 V differential step settles to 3 uV within 3.8 us at ss, so integrator 2 still settles well within its phase.
