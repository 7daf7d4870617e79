# OTA1: flicker noise of the sinks

## What failed
With 16/4 um sinks under a large 80/2 um lvt input pair, .noise at ss, 105 C gave 15.3 uV rms input-referred from 10 Hz to 1 kHz, against a target of 18 uV. The two sinks gave 10.6 uV each; the input pair gave 1.7 uV per device.

## Cause
At 8 uA the short sinks had a transconductance of 110 uS, more than the input pair's 65 uS, so their flicker noise reached the input with a gain above one. Flicker noise referred to the gate falls with area, and at a fixed W/L its input-referred power falls as 1/L^2.

## Fix
The sinks are now L = 12 (36/12 um fixed part and 12/12 um controlled by the CMFB). Integrated noise is 5.7 uV at tt and 6.0 uV at ss, 105 C; the sinks give 4 uV each and the pair 1.7 uV each. Splitting the sink keeps the large gate area off the CMFB node.

The offset resizing in the note on OTA1 input offset lengthened the sinks to 54/16 um and widened the pair to 480/2.5 um. In a .noise run on the ota1_ac network outside CI, with a 1 V ac source in series with INP and the sparse solver, the band noise is now 5.9 uV at ss, 105 C and 5.8 uV at tt. The same run gives 6.5 and 6.3 uV for the sizes above.

The pair's 2.6 pF of gate capacitance stays on the summing node. It adds no gain to offset or flicker noise, whose summing-node voltage is the same in both phases, but white noise sampled in one phase and not the other moves charge through it. White noise of OTA1 therefore reaches the modulator input times (Cs1 + 15 Cu1 + 2.6 pF)/Cs1, about 4.1, where the first sizing had 1.9. The model has to apply that factor to the folded thermal part.
