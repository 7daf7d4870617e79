# Real-number model of the modulator

## Equations
The model (model/saunify_model.sv) steps the loop once a clock cycle. Charges
are computed per side in coulombs, as the circuit moves them, and each
integrator is kept as its differential output x and its output common mode c
against VCM.

| phase | integrator 1, P side (N side mirrored) | integrator 2 |
|---|---|---|
| P1 | Cs1 samples u/2; Cs2 samples x1/2; latch i decides x2 > t_k + o_i | |
| P2 | q1p = Cs1 u/2 + sum Cu1_i (Vsum - VREF + Vreset - L_i) + Csum1 vn/2 + kT/C | q2p = Cs2 x1/2 + sum Cu2_i (...) + kT/C |
| end of P2 | x1 from the charge balance below, c1 <- h_cm c1 | the same |

L_i is the latch level of comparator i (high or low on its side, the
complement on the other), Vreset the latch level in P1 and Vsum the summing-node
bias (the string's centre tap). Csum1 = Cs1 + the sum of the Cu1 on the side.
Without rotation latch i compares against threshold k = i; with rotation
against k = (i - p) mod 15 (design note on threshold rotation).

The OTA needs a differential input e(x) to hold a differential output x. Half
of it sits on each summing node, where it keeps charge on Ci and on the
capacitors that arrive in P2. The charge balance of the two sides gives

    x' + m e(x') = x + e(x) + q1p / Ci1p - q1n / Ci1n,   m = mean of (Ci + Csum) / Ci

e(x) is the DC sweep of the OTA through its loop-break source, with its
offset removed, so the gain falls with the output swing as it does in the
circuit, and x + m e(x) rises with x. The model resamples both curves on an
even grid once and finds x' by lookup. An output past the end of the sweep
stops there. The settling error s = exp(-2 pi f_u T2) of a loop with
unity-gain frequency f_u over the P2 time T2 (3.85 us) leaves the step
x' - x short by that fraction. The output code is the number of latches high.

## Common mode
Each OTA has a switched-capacitor CMFB. The sense caps (90 fF in OTA1, 36 fF
in OTA2) hold the output common mode through the phase, since the CM loop is
continuous, and once a cycle the refresh caps, charged between VCM and the
bias in P1, share charge with them. This leaves h_cm = Cc / (Cc + Cr) of the
common-mode error after each cycle, 0.5 with equal caps. A common-mode charge
on the summing nodes (such as unequal DAC levels on the two sides) moves the
input common mode of the OTA, not its output, and is not modelled.

The first model updated and clipped each side alone. At ss devices and 105 C
the two DAC levels differ by 0.18 mV, which put 0.115 fC of common-mode
charge a cycle on each unit. Only the finite-gain leak held it back, so
integrator 1 drifted about 0.2 V off centre and was clipped at 0.494 V a side
at -1.5 dBFS, where the circuit swings about 0.3 V.

## Parameters and where they come from
The `model` bench simulates the blocks at the row's corner through the sign-off
header and netlist, writes the parameter file and then runs Icarus. Nothing is
taken from another bench or from a number written in the code, except the two
offset sigmas of the mismatch seeds.

| parameter | block run |
|---|---|
| Cs1, Cu1 of each side | AC current into the drawn array's top plates, one terminal driven at a time (extracted netlist, so wiring capacitance counts) |
| Ci1, Cs2, Ci2, Cu2, CMFB sense and refresh caps | AC current through each capacitor group of the integrator and OTA netlists, the kit's MIM model at the corner |
| thresholds t_k, Vsum | operating point of the threshold string (extracted) |
| comparator offsets o_i | bisection at k = -7, 0, +7 as in the comparator offset bench, less the string's own error, interpolated between |
| latch levels | a forced decision of the same three comparators, 50 mV past threshold |
| e(x) of OTA1 and OTA2 | DC sweep of the differential output through the DC feedback of the OTA benches |
| f_u of OTA1 and OTA2 | the loop-gain decks of the OTA benches |
| OTA1 offset, noise | operating point and .noise of the same network, without KLU |
| offset sigmas of the mismatch seeds | 8 mV for the comparators (the comparator_offset row's limit, read from signoff/saunify.limits.toml) and 0.8 mV for OTA1 (its budget, architecture section Offset and mean code) |

The seeds draw the offsets at their limits rather than at the measured
sigmas (6.96 mV in comp_offset, 0.58 mV in ota1_offset), so the mismatch
row holds for any comparator and OTA1 that meet their own limits (design
review finding 41). Measuring them again in the model bench would cost about
ten core-minutes a corner.

## Noise
ngspice devices are silent in transient, so the noise is an estimate from
.noise, drawn as a seeded sequence ($dist_normal). The .noise output is the
summing-node voltage SP - SN of OTA1 in its integrating-phase network. Its
density is split into flicker, k/f fitted from 10 to 100 Hz above the white
floor, and the rest, which is integrated over the whole closed-loop band and
drawn white once a cycle, since it is sampled and folds. The flicker part is a
bank of six first-order sections with poles a decade apart from 1 Hz to
100 kHz, each of variance k ln 10, which sums to k/f within about 1 dB. Both
enter as the charge Csum1 vn that leaves with Cs1 and the Cu1, so they reach the
input times Csum1/Cs1 (design note on OTA1 flicker noise). kT/C is drawn once a
side and cycle with variance 2 kT Csum (both phases) at the corner's
temperature, for both integrators.

The bench prints the budget at the input of the peak. Two noiseless records
split what is left: one with the extracted unit caps, and one with every unit
of an array at the array's mean and both sides alike. The second gives the
quantization noise, and the power that the first adds to it is the distortion
of the array's spread.

Left out: OTA2 and comparator noise (shaped by the first integrator and by the
loop), the bridge's 2.5 kOhm legs (0.3 uV), clock jitter, slewing, and charge
injection of the switches. The last one is in the transistor runs, which the
`model_agreement` bench compares with the model.

## Records
Records are 65,536 codes after 1,024 settling cycles, with the input at
103 periods a record (201.2 Hz). The SNDR counts 10 Hz to 1 kHz with a 7-term
Blackman-Harris window (saunify/spectrum.py). The sweep runs from -70 to
0 dBFS, where 0 dBFS is 0.8 V peak, with points at -1, -0.5, -0.25 and 0 dBFS.
Peak SNDR is the best point of the sweep, and the dynamic range is SNDR minus
input level at the three smallest inputs. The mismatch row draws every unit
cap of both arrays with 0.1 % sigma, and the comparator and OTA1 offsets, for
seeds 1 to 20, at the input of the peak. One model record takes about 4 s in
Icarus.

## Integrator swing and the peak
The quantizer input is y = STF u + (NTF - 1) e, and NTF - 1 = -2 z^-1 + z^-2,
so the shaped error adds at most three half-steps (160 mV) to the input. The
16-level quantizer is not overloaded while abs(y) stays below eight steps
(857 mV), so no sample overloads below 6.5 steps of input, 0.70 V or
-1.2 dBFS. Above that only the rare samples where a sine peak meets a large
error overload.

With the CMFB in the model, integrator 1 stays inside OTA1's range up to full
scale, and the peak is set by the quantizer. At 0 dBFS integrator 2 passes
0.43 V a side, where the quantizer input leaves its eight steps, and the SNDR
falls by 7 to 14 dB from its peak at every corner. The model bench printed
(swings a side, from VCM):

| corner | peak input | peak SNDR | int. 1 / int. 2 at the peak | SNDR at 0 dBFS | int. 1 / int. 2 at 0 dBFS |
|---|---|---|---|---|---|
| tt, 27 C | -0.5 dBFS | 85.12 dB | 0.325 / 0.463 V | 76.20 dB | 0.339 / 0.683 V |
| ss, -40 C | -1 dBFS | 87.32 dB | 0.317 / 0.439 V | 73.13 dB | 0.349 / 0.702 V |
| ss, 105 C | -0.25 dBFS | 86.10 dB | 0.343 / 0.520 V | 75.02 dB | 0.349 / 0.674 V |
| ff, 105 C | -0.5 dBFS | 83.76 dB | 0.315 / 0.454 V | 77.02 dB | 0.330 / 0.663 V |

OTA1 needs 2 mV of input at 0.449 to 0.539 V a side over these corners, so
integrator 1 keeps at least 0.1 V of margin at full scale. The first model,
without the CMFB, clipped integrator 1 at 0.494 V a side at -1.5 dBFS at ss
and 105 C and read its peak (84.76 dB) there.

## Agreement with the transistors
`model_agreement` runs the transistor modulator at +half scale at every
corner, and near full scale (0.7 V) at tt, and the noiseless model from the
transistors' integrator states at the end of cycle 23, the last cycle not
counted. It compares three ways over the 200 counted cycles:

- mean code, the locked row;
- free-running: the model runs on by itself from that state, and the bench
  prints the largest and rms difference of each integrator's differential
  output and common mode, the codes that differ and the first one that does;
- one cycle at a time: each cycle of the model starts from the transistors'
  states of the cycle before, so the step of every cycle is compared without
  the two loops parting.

The CI run's figures (mV, largest / rms over the 200 counted cycles):

| figure | tt, +half | tt, 0.7 V | ss, +half | ff, +half |
|---|---|---|---|---|
| mean code, model less transistors | 0.133 % FS | 0.067 % FS | 0.067 % FS | 0.067 % FS |
| first cycle whose code differs | 31 | 30 | 28 | 28 |
| codes that differ, free-running | 125 | 120 | 125 | 121 |
| integrator 1, differential, free-running | 68.9 / 25.5 | 72.7 / 26.2 | 74.5 / 27.0 | 72.2 / 25.5 |
| integrator 2, differential, free-running | 238.7 / 95.1 | 268.3 / 98.4 | 279.3 / 103.1 | 258.3 / 94.6 |
| integrator 1, common mode | 1.12 / 1.06 | 0.95 / 0.86 | 0.31 / 0.15 | 2.62 / 2.53 |
| integrator 2, common mode | 5.41 / 4.79 | 5.70 / 5.55 | 8.67 / 8.60 | 2.39 / 1.64 |
| codes that differ, one cycle at a time | 28 | 33 | 39 | 20 |
| integrator 1 step, cycles with equal codes | 0.35 / 0.25 | 0.50 / 0.36 | 0.31 / 0.23 | 21.8 / 1.66 |
| integrator 2 step, cycles with equal codes | 0.19 / 0.10 | 0.24 / 0.20 | 0.22 / 0.19 | 103.8 / 7.74 |

Free-running, the two loops part four to seven cycles into the count, and from
then on their states differ by up to a DAC step (about 45 mV on integrator 1
and 220 mV on integrator 2), so those figures bound the agreement only
loosely. One cycle at a time, the cycles with equal codes step both
integrators within 0.5 mV of the transistors at tt and ss, which checks the
coefficients, the DAC levels and the OTA gains. The common modes differ by the
OTAs' own common-mode offsets (up to 9 mV), since the model's CMFB pulls to
VCM exactly.

Every code that differed one cycle at a time had the transistor quantizer
firing one latch more, with integrator 2 up to 20 mV below that latch's tap
pair. A traced run at tt and +half scale (outside CI, 40 cycles, the taps
saved) showed why: when the 15 comparators' input caps switch onto the string
in P2, the tap pairs are still 16 to 24 mV below their resting values at the
strobe (428.6 mV read 406 to 412 mV), and they recover during the rest of the
cycle. The thresholds are compressed by 3 to 5 %, slightly more when
integrator 2 is low. The loop shapes this like any threshold error, and the
mean code is unaffected, but the model takes its thresholds from the string's
operating point and does not have it. Taking the thresholds at the strobe
from a block run of the whole quantizer is the next step for the model, and
the drawn quantizer with its own VREF feed will move the figure.

At ff one cycle with equal codes stepped integrator 1 by 21.8 mV less than
the model, half a DAC unit, with integrator 2 12.6 mV below a tap pair. A
latch that decided late would do that; the cycle was not traced.

## Failures while building it
- The first block decks ran without ngspice's HSPICE compatibility mode, which
  the xschem netlists need for their micron sizes. OTA1 read 36 dB of gain at
  ss with its output common mode at 0.23 V. The decks now set
  `ngbehavior=hsa`, as the sign-off runs do.
- Icarus 13 compiles a `case` on a string but fails at run time with
  "%cmp/u operand width mismatch", and the parameter file was read wrongly
  without stopping the run. The reader now uses `if` with `==`, and a run that
  prints an error fails the bench.
- A point-to-point derivative of the DC sweep gave swing limits of 2 mV,
  because the sweep through the DC-only feedback steps unevenly. The model
  now uses the sweep itself (input against output), which is smooth, not its
  derivative.
- The first model with Box-Muller draws in SystemVerilog took 76 s a record;
  $dist_normal and tables of the unit-cap charge brought it to 3.5 s.
- Icarus 13 does not pass unpacked arrays to functions ("Subroutine ports
  with unpacked dimensions are not yet supported"), so the four OTA curves
  share one flat array. A binary search of the curves each cycle, and a
  modulo in the comparator loop, took a record from 2.9 s to 6 s. The curves
  are now resampled on an even grid and the trip point of every latch at
  every pointer is a table, which brought it to 3.9 s.
- In the CI run of fb9bdb5 the model bench at tt did not finish within its
  30 minutes, and its rows failed as not measured. Each corner's records took
  about 180 CPU s but 27 minutes, waiting for simulator slots behind the
  transistor runs, and tt adds the kit-mismatch and rotation records. The
  bench's time-out became 60 minutes, as for the transistor benches, and
  two hours after the CI run of 795c379 on a slower machine (design note on
  the modulator run time, time-out on a slower machine).
