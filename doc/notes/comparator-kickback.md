# Comparator: kickback offset at the outer thresholds

## What failed
The first cut had one 35.6 fF input capacitor per side, minimum standard-threshold switches, a 2/0.5 input pair, a 1/0.5 tail and VCML on T18 (0.96 V). In comp_offset at tt the trip points of k = -7 and k = +7 sat 11.1 mV off their ideal values with opposite signs, while k = 0 was within 0.1 mV. In latch_settle at tt the second decision, 1 mV below the k = +7 threshold, came out wrong. Four mismatch samples of the same cut spread with a sigma near 7 mV.

## Cause
When the strobe turns the tail on, the input pair forms its channel and draws that charge from the floating latch inputs. This pulled both inputs down by about 85 mV. Part of the charge flows through the input capacitors into the bottom plates, which at that moment hang on the string taps through the threshold switches. For k = +7 one plate sits at 1.125 V and the other at 0.375 V, where a transmission gate has very different resistance, so the common-mode kick became a differential error. Moving the strobe 300 ns later changed nothing, so it was the kick and not tap settling. Wider switches only moved the error between corners (2 um gates: 0.9 mV at tt and 9.6 mV at ss, 4 um gates: 3.6 mV at ss, 2 and 6 um gates: the sign reversed).

The spread came from the small input pair. Its threshold mismatch is 4.75 mV per square micron of area for the pair, and it is divided by the capacitive attenuation.

## Fix
The tail is now a long weak device (0.42/8), so the channel charge is drawn over tens of nanoseconds and the bottom plates follow their taps whatever the switch resistance. VCML moved down to T15 (0.80 V), which lowers the gate overdrive and with it the channel charge. The threshold and input switches use low-threshold devices (threshold switches 2/0.15 and 4/0.35), so there is no dead band near 0.9 V at ss. With these changes the systematic trip error is at most 0.3 mV at tt, ss and ff.

For the spread, the input capacitors grew to 59 fF (5.3 um square) and the input pair to 3.5/1, which keeps the pair's gate capacitance below the input capacitor. The latch devices are 2/0.5 (NMOS) and 2/1 (PMOS). Over 30 samples at tt the sigma is now 4.3 mV at k = -7, 3.3 mV at k = 0 and 2.9 mV at k = +7.
