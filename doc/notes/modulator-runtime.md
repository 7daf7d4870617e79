# Modulator bench: run time

## Measured per time point
The modulator bench was first run for 10 cycles (2 settling, 8 counted) at tt,
three single-threaded ngspice runs side by side on the 8-core machine:

| options | time points | iterations | analysis time | ms per point |
|---|---|---|---|---|
| trtol = 7 (default), KLU | 2290 | not logged | 44.4 s | 19 |
| trtol = 20, KLU | 1275 | 9027 | 28.3 s | 22 |
| trtol = 20, tmax = T/8, KLU | 1087 | 8563 | 32.1 s | 30 |
| trtol = 20, tmax = T/8, reltol = 2e-3, KLU | 861 | 7676 | 27.7 s | 32 |

Without KLU the same deck took 15 ms a point where KLU took 10.5 ms, both with
other runs on the machine. The cost follows the Newton iterations, about seven
a time point and 3.3 ms each for the roughly 800 transistors, more than the time
points. Most points sit within 60 ns of the two clock edges.

## What was kept
The bench uses KLU and trtol = 20 with the output interpolated to 32 points a
period. At -0.4 V, 200 counted cycles gave the same mean code with trtol = 7
(48,504 points) and trtol = 20 (28,718 points), -7.47 in both. reltol stays at
its default, since its effect on the integrator charge was not checked.

## Failure: time-out with the mismatch samples
`signoff sim ... modulator --corner tt` starts the five mismatch samples of the
mean_code_mismatch row together with the typical run. Eighteen ngspice runs on
eight cores each got under half a core, and none had finished when the bench's
time limit of 20 minutes ran out. The bench limit is now 60 minutes and the
settling cycles went from 20 to 12 (the integrator states had settled by cycle
11 in a traced run at -0.4 V). While designing, `make modulator` runs the
typical corner alone (`--samples 0`).
