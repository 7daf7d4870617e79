# OTA1: flicker noise of the sinks

## What failed
With 16/4 um sinks under a large 80/2 um lvt input pair, .noise at ss, 105 C gave 15.3 uV rms input-referred from 10 Hz to 1 kHz, against a target of 18 uV. The two sinks gave 10.6 uV each; the input pair gave 1.7 uV per device.

## Cause
At 8 uA the short sinks had a transconductance of 110 uS, more than the input pair's 65 uS, so their flicker noise reached the input with a gain above one. Flicker noise referred to the gate falls with area, and at a fixed W/L its input-referred power falls as 1/L^2.

## Fix
The sinks are now L = 12 (36/12 um fixed part and 12/12 um controlled by the CMFB). Integrated noise is 5.7 uV at tt and 6.0 uV at ss, 105 C; the sinks give 4 uV each and the pair 1.7 uV each. Splitting the sink keeps the large gate area off the CMFB node.

The offset resizing in the note on OTA1 input offset lengthened the sinks to 54/16 um and widened the pair to 480/2.5 um. In a .noise run on the ota1_ac network outside CI, with a 1 V ac source in series with INP and the sparse solver, the band noise is now 5.9 uV at ss, 105 C and 5.8 uV at tt. The same run gives 6.5 and 6.3 uV for the sizes above.

The pair's 2.6 pF of gate capacitance stays on the summing node. An earlier
version of this note said that it raises the gain of OTA1's white noise to the
input to (Cs1 + 15 Cu1 + 2.6 pF)/Cs1, about 4.1. That was wrong. The summing
node keeps its charge through P1, when only Ci1 and the gate capacitance are on
it, so the charge that a noise voltage vn leaves behind at the end of P2 is the
one carried away by Cs1 and the Cu1, (Cs1 + 15 Cu1) vn. White noise reaches the
input times (Cs1 + 15 Cu1)/Cs1, about 1.53, as offset and flicker noise do. The
gate capacitance acts through the bandwidth instead: it lowers the feedback
factor in P2, and the sampled white variance is the summing-node noise
integrated over that closed-loop band. The model takes the summing-node noise
from .noise of OTA1 in its integrating-phase network, so that the gate
capacitance and the loads are in it, and applies 1.53 to white and flicker
parts alike (design note on the real-number model).
