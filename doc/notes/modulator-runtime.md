# Modulator bench: run time and integration settings

## Measured per time point
The modulator bench was first run for 10 cycles (2 settling, 8 counted) at tt,
three single-threaded ngspice runs side by side on the 8-core machine:

| options | time points | iterations | analysis time | ms per point |
|---|---|---|---|---|
| trtol = 7 (default), KLU | 2290 | not logged | 44.4 s | 19 |
| trtol = 20, KLU | 1275 | 9027 | 28.3 s | 22 |
| trtol = 20, tmax = T/8, KLU | 1087 | 8563 | 32.1 s | 30 |
| trtol = 20, tmax = T/8, reltol = 2e-3, KLU | 861 | 7676 | 27.7 s | 32 |

The cost follows the Newton iterations, about seven a time point, more than
the time points. Most points sit within 150 ns of the two clock edges, where
the eleven phases and the fifteen latches switch one after another. Of the
analysis time, about three quarters is spent loading the devices.

## Failure: time-out with the mismatch samples
`signoff sim ... modulator --corner tt` starts the five mismatch samples of the
mean_code_mismatch row together with the typical run. Eighteen ngspice runs on
eight cores each got under half a core, and none had finished when the bench's
time limit of 20 minutes ran out. The bench limit is now 60 minutes and the
settling cycles went from 20 to 12 (the integrator states had settled by cycle
11 in a traced run at -0.4 V). While designing, `make modulator` runs the
typical corner alone (`--samples 0`).

## Failure: false solutions
Mismatch sample 3 at zero input went wrong at the strobe of cycle 15: VCM rose
to 12.5 V and AVDD to 2.35 V, and the latches stopped deciding. The same deck
for 17 cycles (2 settling) reproduced it with trapezoidal integration on KLU.
These runs were made with the first level shifter, in the folder of a scratch
script outside the repository:

| options | time points | iterations | analysis time | VCM over the run |
|---|---|---|---|---|
| trap, trtol = 20, KLU | 2106 | 14764 | 28.3 s | 0.73 to 12.5 V |
| Gear, trtol = 20, KLU | 3655 | 19349 | 44.6 s | 0.73 to 0.78 V |
| trap, trtol = 20, Sparse 1.3 | 2090 | 14805 | 72.2 s | 0.73 to 0.78 V |
| Gear, trtol = 40, reltol = 2e-3, KLU | 1784 | 14018 | 22.5 s | 0.73 to 0.78 V |

The last line was taken. It was not proof against the fault: at the crossing of
ss devices with low resistors and capacitors (1.7 V, -40 C), one run with Gear
on KLU jumped the same way at the strobe of cycle 210, VCM to 11.4 V and AVDD
to 2.39 V. Every run is now checked against the physical range of AVDD, VREF,
VCM, the integrator outputs and the bias gate lines, and a run outside it is
made once more on the Sparse solver. A rerun that also leaves the range fails
the bench.

A third kind came from layout. The first drawn string built each end resistor
from seven units in series, and the extracted netlist kept the six nodes
between them with about 1 fF each. In a 212-cycle run at +half scale one of
them ran away to -1.1e9 V at 1640 us and took VCM to 2.3 V, while the
schematic string stayed physical over the same run. Each end is now one device
in the layout too.

A run that leaves the range now stops at the first time point outside it
(`stop when` on each traced node, at the bounds of the range check), so the
rerun on Sparse starts at once. In the CI run of the model work, samples 2 and
4 at +half scale again started from a false operating point and their KLU runs
went to the end before they were rejected. A 17-cycle run at tt with and
without the stop conditions gave the same 1755 time points, 13,165 iterations
and the same samples.

A fourth kind stayed inside every traced range. In the CI run of f876875 the
ss run at zero input jumped at the rising clock edge of cycle 65: the bias
cell's ng went to 2.3 V and pg to 1.7 V with AVDD at 1.7 V, the bias currents
fell to nothing, AVDD drew 0.9 mA, and both integrators' common modes stayed
200 and 500 mV low for the rest of the run, which the settling check then
failed. The same deck to cycle 67 reproduced it; no circuit can hold a gate
line 0.6 V above its supply. The leaves had been redrawn in that change, so
the netlists listed the same devices in another order and KLU took another
path through the same circuit. ng and pg are now traced and held to the
output range, so such a run stops there and is made again on Sparse.

## Tolerances against mean code
Loose trtol and reltol cut the points, so they were checked on the mean code
over 200 cycles at +half scale, tt, schematic:

| options | time points | analysis time | mean code |
|---|---|---|---|
| Gear, default trtol and reltol, KLU | 76,448 | 684 s | 7.48 |
| Gear, trtol = 40, reltol = 2e-3, KLU | 21,805 | 287 s | 7.47 |
| trap, trtol = 20, KLU (the first setting) | 27,229 | 338 s | 7.47 |

One code in 200 cycles moves the mean by 0.01, or 0.067 % FS.

A larger maximum step (tmax = T/4) saved 12 % of the iterations, but the
interpolated output then swung between the sparse points (AVDD read 2.8 V in
the traced samples) and the latched bits read undecided after `linearize`, so
the step stays at T/32.

## Device count
The level shifters had 12 transistors each, 180 of the roughly 680 in the loop.
On an 8-cycle run at tt (Gear, trtol = 40, reltol = 2e-3) the loop took 12.2 s
and 6408 iterations with them, 8.3 s and 5729 iterations with the output
inverters removed, and 7.4 s without level shifters at all. The output
inverters are gone, and the decimator's input cells buffer D.

The drawn comparator added cost back. Its extracted netlist holds 39
transistors where the schematic has 23, since the input and latch pairs and
the wide switches are split for interdigitation and the pairs have dummies.
On 17 cycles at tt it took 25.5 s and 9372 iterations, against 21.6 s and
12,911 iterations for the schematic comparator. Dropping the dummies from the
layout would save about a tenth of the load time, and was not done: the
matching is worth more than the minutes.

The layout keeps its fingers and dummies; only the simulated netlist drops
them. `make extracted` runs layout/merge_extracted.py on Magic's netlist, which
drops the six shorted dummies and gives each pair of fingers one instance with
m = mult = 2 at the finger's width, 23 transistors and every wiring
capacitor. A summed width with nf = 2 is not the same device: the kit's models
bin and shift vth0 by w, and a 1/1 pfet_01v8 was up to 49 % off in
current. signoff simulates it through `extracted` in signoff/saunify.toml. On
27 cycles at tt (`--settle 12 --count 15`, five runs of each, alternated on a
loaded machine) the bench took 132 to 184 CPU s (mean 158) with Magic's netlist
and 104 to 113 s (mean 107) merged, with the same codes; latch_settle and the
nominal comp_offset gave the same figures.

## Start from power-up
Two mismatch samples at +half scale started from a false DC operating point,
AVDD at 2.30 V through its 2 Ohm, and were run again on Sparse. The whole loop
has more than one DC solution, so the bench no longer asks for one. Every run
starts with `uic` from all nodes at 0, with AVDD and VREF rising from 0 over
4 us through their source impedance, the bench clock held low through the
first period, and the bias cell starting by itself. The pinned VCM and bias
start-up latch in the initial conditions are gone. The range check and the
early stop start with the clock, one period in (`stop when time > T when ...`,
which ngspice reads as both conditions at once).

Traced at 0 and +-half scale at tt, ss and ff at 1.7 V (100 counted cycles),
OTA1's output common mode rises to 1.71 V at tt, 1.44 V at ss and 1.59 V at
ff before its CMFB takes hold, and is within 5 mV of its final value from
cycle 14 at tt, 16 at ss and 15 to 16 at ff. OTA2's common mode settles by
cycle 8 to 14. Both integrators' differential outputs are inside the band
they cover while counted by then. Integrator 2 wanders between idle patterns
at a DC input (at ff, 1.7 V and zero input it swung +-0.12 V from cycle 24 to
34 and +-0.07 V afterwards), so its band is judged with 0.1 V of margin.

Counting now starts at cycle 24 (it was 12). Each run prints the cycle from
which its traced common modes and states have settled (settled_cycle_zero,
_pos, _neg, saunify/settling.py), and the bench fails if that is after
counting starts. Only the cycles up to ten into the count are judged, since
the loop can change idle pattern at any time: at ss and zero input OTA1's
output common mode stepped by 8 mV for one cycle at cycle 108. At the
crossings the settled cycles were 11 to 13 at ff with high resistors and caps
and 19 at ss with low ones, so counting starts at 24.

## False solutions after the power-up start
With the power-up start two runs still jumped to a false solution on KLU,
each at the same time point on every repeat: at ss and +half scale VCM went
to 9.8 V at 707.3 us (cycle 90), and at ss with low resistors and caps and
-half scale to -4.6 V at 19.0 us. The option rshunt = 1e12, which puts
1e12 Ohm from every node to ground, removed both: the same decks ran clean
(ss, +half scale, 94 cycles: 9925 points in 140 s, against 9557 points in
127 s up to the jump). The current through it is under 1 pA, a few aC a
cycle on a summing node against the 483 fC of the DAC. The bench keeps its
range check and the rerun on Sparse for any jump it does not prevent, and
prints reruns. It did not prevent all: at the crossing of ff devices with high
resistors and caps (1.9 V, 105 C), zero input, AVDD jumped to 2.27 V at
1582.3 us (cycle 202) with rshunt in place, and the rerun on Sparse was clean.

## The jump at ff with high resistors and caps, traced
The crossing was run once more on commit eb71136 to find the node that leads
the jump: ff, 1.9 V, 105 C, high resistors and caps, zero input, the bench's
own deck (`deck()` of benches/modulator.py) for 224 cycles (24 settling, 200
counted), on KLU with the bench's options and its range stops, every node and
source current saved. Only `interp` was left out, so that every time point
was kept; it acts on the output alone, and a 6-cycle deck gave the same 591
time points and 4000 iterations with and without it. The run took 379 CPU s
(22,140 time points, 126,839 iterations).

The jump did not recur. The run went to the end without a stop, and every
node stayed in range: AVDD 1.899 to 1.900 V, VCM 0.722 to 0.780 V and the
string taps 0.34 to 1.24 V while counted, and each resistor's contact nodes
stayed between its taps. ng held at 0.517 V and pg between 0.834 and 0.835 V.
The mean code was 0.01 (0.067 % FS), and the traced loop had settled by
cycle 11. Since the run of 744530b, the drawn row's extraction, the test-mode
decoder and the redrawn leaves have changed the netlist. KLU now takes another
path, so the node that led the recorded jump cannot be named from this run.

One node did move abnormally. In the clock generator, nor2_m lies between the
two series PMOS of the NOR gate that drives x2. In cycles 2, 9, 13 and 126 it
fell from about 0.9 V to -3 V in one time step of 9 to 49 ns just after the
rising CLK edge, at the start of P1. It reached -3.4 to -4.5 V, relaxed to
-0.75 V by the end of P1 and returned to AVDD at the falling edge. Below about 0.4 V
both PMOS are off and the node floats. A swing of 1.9 V cannot couple it
there, so this is an integration error that the loose trtol lets through on a
node that nothing holds. The string taps of the earlier jumps are held only
weakly as well. The error stayed in that node: x2 held within 25 mV of 0 V
through each event, and the run stayed in range. The clock generator's other
stack nodes stayed within what coupling and the junctions allow: q_m and qb_m
of its SR latch rose to 2.33 V, 0.43 V above AVDD, and i_m fell to -0.32 V.

Not done: the deck of 744530b was not run again, so the leading node of the
recorded jump is still unknown. There were no runs at half scale or without
the range stops (no stop fired). No option was added, and the bench's range
check and its rerun on Sparse stay.

## Slots
signoff starts every corner and sample of a command bench side by side, and
each modulator run starts three ngspice runs, so CI had 24 or more runs on 8
cores. Measured on the 20-cycle tt deck, one run alone took 36.2 CPU s, eight
side by side 39.9 s each and 24 side by side 56.3 s each. Every ngspice run
of the command benches, and every vvp run of the model, now takes one of as
many machine-wide slots as the machine has cores (saunify/slots.py, lock
files in the system's temporary folder), so no more of them simulate at once
than there are cores.

## In CI
In the `.ci/run` of the drawn core on the 8-core machine, the 24 runs of the
modulator bench took 15,451 CPU seconds, about 640 s a run with all 24 side by
side, against about 330 s for one run on a quiet machine. Two runs started
from a false operating point and were run again on Sparse (2,350 s for their
corner against 1,700 s). The whole CI took 2,404 s.

With the model, model_agreement and the decimator flow added (`.ci/run` of
commit 20d8602), signoff ran up to about 18 processes on the 8 cores. The
modulator bench took 19,787 CPU seconds (1,950 to 2,750 s a corner, 3,146 and
3,273 s for the two samples with a rerun), and the whole CI 4,090 s and
417 core-minutes. With the early stop (commit bc52fb3) the two samples took
2,311 and 2,252 s, the bench 17,528 s, and CI 3,758 s and 379 core-minutes. The target of about 75 core-minutes for the
bench, and of about 180 for all of CI, is missed by more than a factor of two, and stays
open in the pending list. Options like vntol = 1e-5 and abstol = 1e-10 moved
a 17-cycle run at tt by less than the spread between runs (59.6 and 66.0 s
against 66.3 s), and a maximum step of T/16 saved 6 %.

In the `.ci/run` of commit 744530b on a clean clone (8 cores, empty HOME),
with the slots, the merged comparator, the power-up start and the locked row
at ff and 1.7 V (27 runs of 224 cycles instead of 24 of 212), the modulator
bench took 11,754 CPU seconds: 938 s for the three runs at tt, 952 s at ff,
1,014 s at ff and 1.7 V, 1,327 s at ss and 1,373 to 1,635 s for the mismatch
samples, which ran while the model, the flow and the deck benches shared the
machine. No run was repeated. The whole CI took 2,208 s and 249 core-minutes.
The run of commit 2cb72ef gave the same figures in 2,274 s and 271
core-minutes, with 12,193 s in the modulator bench.

In the `.ci/run` of commit e6d567b, which adds a transistor run near full
scale to model_agreement at tt and the kit-mismatch and rotation records to
the model bench, CI took 2,266 s and 262 core-minutes, with 11,814 s in the
modulator bench, 1,784 s in model_agreement and 998 s in the model bench. No
run was repeated. The model bench's records waited for slots behind the
transistor runs, so its tt corner took 2,072 s of wall time for 443 CPU s.
With the records side by side (commit bfa2f2e) the same bench took 116 s at
tt on a quiet machine and 730 to 1,107 s a corner in CI, which took 2,339 s
and 284 core-minutes, with 12,695 s in the modulator bench for the same
figures.

The `.ci/run` of commit d83868e, with the same runs, started on a machine
that had just booted and took 1,880 s and 230 core-minutes, with 9,615 s in the
modulator bench (1,125 s for the three runs at tt, 890 to 1,241 s a corner or
mismatch sample), 1,600 s in model_agreement and 1,186 s in the model bench.
No run was repeated.

## Failure: time-out on a slower machine
The `.ci/run` of commit 795c379 ran on an 8-core machine about 2.7 times
slower a core: a modulator run of 224 cycles took about 1,000 CPU s instead
of 375, the modulator bench 28,025 CPU s, the decimator flow 435 s instead of
198, and the whole of CI 5,043 s and 639 core-minutes. No run was repeated.
The modulator's 27 runs alone then fill the eight slots for 58 minutes, and
model_agreement's five runs (2,146 CPU s at ss and ff, the two at tt not
printed) add about 8 more, so whichever bench holds the last of them runs
past an hour of wall time. The model bench and model_agreement at tt were
still running (the model after its 0.1 % mismatch seeds, model_agreement
after its run near full scale) when
their time-out of 60 minutes ended them, and their rows failed as not
measured; every figure that was printed matched the run of d83868e. The
time-out counts the wait for slots, so it cannot tell a queued bench from a
hung one; the three command benches now have two hours, CI's own limit.
The `.ci/run` of commit 97986f3 on the same machine then passed in 5,225 s
and 643 core-minutes with the same figures; the model bench at tt took
4,530 s of wall time for 1,200 CPU s, and model_agreement at tt 2,183 CPU s.

## Attempts at the CI budget
The budget is 180 core-minutes for the whole of CI on 8 cores, so that a
2-core machine finishes inside 90 minutes.

| attempt | change | CI core-minutes | modulator CPU s |
|---|---|---|---|
| 1 | level shifters without output inverters, trtol 40 and reltol 2e-3, Gear (section Device count, Tolerances) | not printed then (drawn core, 2,404 s wall) | 15,451 |
| 2 | early stop of a run that leaves the physical range; vntol, abstol and T/16 tried and not kept | 379 (bc52fb3, with the model and flow added) | 17,528 |
| 3 | machine-wide slots, power-up start with no reruns, merged comparator extraction | 249 (744530b, with three more runs) | 11,754 |

The third attempt cut CI by a third, but it still misses the budget by 50 to
100 core-minutes, of which the modulator's 27 runs are 160 to 212. The row cpu-ci
stays open in the pending list with this figure. On a 2-core machine the runs
would not share the cores with as much else, but a wall time of about two
hours cannot be ruled out. What is left to try is the cost of a time point
itself: the 18 res_xhigh_po devices of the string, whose body resistance is
a behavioural expression, and the clock generator's device count.

## Progress of a run
`make modulator` once ran six runs and printed nothing for nine minutes
(design review finding 28): `signoff sim --corner tt` gives the low-supply
row's `at vdd = 1.7` to tt as well. The target now sets tt's own supply on
every row with `--at vdd`, which leaves one point and three runs.

ngspice-45 in batch mode writes the simulated time to stdout as
` Reference value :  1.23e-05` ended by a carriage return, flushed, four
times a second, unless `norefvalue` is set. The slots module now reads each
transistor run's output through a pipe, takes those values out of run.log
(which is otherwise the same byte for byte but for the analysis time) and
prints on stderr a line when the run starts, every 25 cycles and when it
ends, with its CPU seconds from wait4. Under signoff that is the bench's
command.log. Other ngspice runs keep `norefvalue`. On the 50-cycle deck at
tt at zero input, side by side on the shared machine, the analysis time was
80.0 and 118.1 s without the reference values and 88.6, 94.4 and 96.7 s with
them: no cost shows above the spread. In `make
modulator` on this machine (three cores' slots) the runs took 510.6, 554.2
and 573.0 CPU s, 582 s of wall time.
