# Summing-node switches at fast devices, 105 C and 1.7 V

## What failed
At the crossing of ff devices, 105 C and AVDD = 1.7 V the mean code read
+1.00 % FS at +half scale and -0.93 % FS at -half scale, twice the limit. The
loop behaved as if the DAC gain were about 2 % low, and only there: at 27 C or
at 1.9 V the same corner read 0.13 % FS. Slower reset switches made it worse
and stronger latch resets better, but the mechanism was not found in the first
round (document "Crossings of the operating ranges").

## Cause
A traced run at +half scale, cycle 13, showed it. About 30 ns into P1 the latch
resets lift every DAC bottom plate that was at 0, which kicks the DAC top plate
upwards. The reset PMOS to VREF (0.84 um) could not hold it, and DN reached
1.710 V, above AVDD. The DAC top plate reached the summing node through a
transmission gate whose PMOS has its gate at P2B, which is AVDD in P1. With
its source at the kicked plate that PMOS sat at Vsg near 0 and passed 834 nA
on the side with 12 bottom plates at 0, against 72 nA on the side with 3. The
difference, -10.3 fC a cycle, follows the code and is 2.1 % of the 483 fC DAC
charge. Lifting only the two PMOS gates to 1.9 V brought the error to
-0.133 and 0.000 % FS. The three conditions meet only at this crossing: fast
latches give the largest kick, 105 C the largest subthreshold current, and
1.7 V the smallest margin between the plate and the gate.

The summing nodes' slow rise during P1 (23 mV at 1.7 V) was the same PMOS
leaking after the kick, not the cause.

## Fix
Every switch onto a summing node in both integrators, for the sampling
capacitor's top plate and for the DAC top plate, is now an NMOS alone
(saunify_nswitch, nfet_01v8_lvt 2/0.15). Both of its ends sit near 0.65 to
1.6 V and its gate is at 0 through P1, so a kicked plate leaves it off. Its
on-resistance at the summing node is 1.7 kOhm at ss, -40 C, 1.7 V and
1.2 kOhm at ff, 1.7 V, 105 C (DC bench at 0.75 V). The transmission gates stay
on the input and on VCM, where the signal swings.

The DAC top-plate reset PMOS (saunify_pswitch) went from 0.84 to 3 um. In a
raw-point trace at ff, 1.7 V, 105 C and +half scale (cycles 20 to 22) the
plate DN peaked at 1.69 to 1.70 V with the narrow switch and at 1.58 V with
the wide one, about 60 ns into P1, and both were back at VREF well before P1
ended.

The OTA loop benches now load each summing node with the sampling capacitor
and the 15 unit caps, each through its own NMOS switch. Their DC feedback
resistor of 1e15 Ohm lost to the leakage of the switch junctions at ff,
105 C (the inputs sat at 1.3 mV and the gain read 29 dB), so a 1e14 H
inductor now sets the DC point and is open above 10 mHz.

| bench | corner | OTA1 gain | OTA1 margin | OTA2 gain | OTA2 margin |
|---|---|---|---|---|---|
| ota1_ac, ota2_ac | tt | 75.2 dB | 84.5 deg | 69.4 dB | 89.8 deg |
| ota1_ac, ota2_ac | ss | 75.5 dB | 85.7 deg | 68.9 dB | 90.0 deg |
| ota1_ac, ota2_ac | ff | 74.2 dB | 83.1 deg | 69.3 dB | 89.7 deg |

These come from `signoff sim signoff/saunify.toml ota1_ac --corner tt,ss,ff`
(and ota2_ac) on the schematic, before the CI run. The latch load did not
change, since latch_settle already holds the DAC top plates on an ideal
0.75 V node, and the comparator's inputs are untouched.

## Result
In a run of 100 counted cycles at ff, 1.7 V, 105 C with only the NMOS switches
changed, the mean code was off by -0.133 % FS at zero, -0.133 % FS at +half
scale and 0.000 % FS at -half scale (modulator deck with 12 settling cycles, before the power-up
start). The locked row mean_code_low_supply now holds this corner in CI: in
the `.ci/run` of commit 744530b it read 0.133 % FS (-0.067, -0.133 and
+0.067 % FS at zero, +half and -half scale over 200 cycles). The crossings
document has every block's result after the repair.

The summing nodes sit at 0.65 to 0.67 V in P2 at ss and at ff, 1.7 V after the
repair. The transmission gate gave 0.67 V at ss too, and 0.73 to 0.76 V at
ff, 1.7 V, where its leaking PMOS pulled them up.
