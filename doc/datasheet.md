# saunify datasheet

saunify is a second-order switched-capacitor delta-sigma ADC for SKY130, made
for an industrial pressure bridge. It samples at 128 kHz with an oversampling
ratio of 64, which gives a 10 Hz to 1 kHz band and 22-bit samples at 2 kS/s. It
runs from AVDD = 1.7 to 1.9 V and a 1.5 V reference over -40 to 105 C.

The quantizer is also the feedback DAC. Fifteen comparator latches swing
between VREF and ground, and each latch output drives the bottom plate of one
unit capacitor in each integrator directly. The thresholds come from a
res_xhigh_po string on VREF and are subtracted on each comparator's input
capacitors. A sinc3 decimator in standard cells turns the thermometer code into
samples.

## Block diagram

```
 VINP, VINN --2.5k--> input select ---> integrator 1 ---> integrator 2 ---> 15 comparators ---> level shifters ---> decimator ---> data[21:0], valid
 (bridge)             00 bridge         OTA1, Cs1 =       OTA2, Cs2 =       threshold on        (VREF -> AVDD)     bubble fix,
                      01 VCM, VCM       28.125 Cu,        35 Cu, Ci2 =      caps, latch on                         ones count,
                      10 T18, T10       Ci1 = 70 Cu       14 Cu             VREF                                   sinc3 / 64
                      11 T10, T18       ^                 ^                      |
                      ^                 +-----------------+-- LP[14:0], LN[14:0] (0 or VREF), 15 Cu1 and 15 Cu2 a side
 TEST1, TEST0 --> test decode on AVDD
 CLK --> clock generator      string on VREF --> taps T7..T21, VCM = T14, T18 and T10 to the input select      bias cell --> OTA1, OTA2
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VINP, VINN | in | 0.75 V +- 0.4 V | bridge input, +-0.8 V differential full scale |
| CLK | in | 0 / AVDD | 128 kHz, 50 %, P1 while high |
| TEST1, TEST0 | in | 0 / AVDD, static | test mode: 00 normal operation, 01 both inputs on VCM, 10 T18 - T10, 11 T10 - T18; the bridge is cut off in 01, 10 and 11 |
| VREF | supply | 1.5 V | latches, string and DAC levels |
| AVDD, AVSS | supply | 1.7 to 1.9 V, 0 V | analog supply and ground |
| D0 .. D14 | out | 0 / AVDD | thermometer, Di high when VINP - VINN is above (i - 7) x 107 mV |
| VPWR, VGND | supply | 1.8 V, 0 V | decimator supply (sky130_fd_sc_hd cells) |
| rst_n | in | 0 / VPWR | decimator reset, active low, release retimed inside |
| data[21:0] | out | 0 / VPWR | sinc3 output, unsigned, 0 to 3,932,160 |
| valid | out | 0 / VPWR | high for one clock when data takes a new value, 2 kS/s |

## Power-up

The modulator needs no reset. With AVDD and VREF rising from 0 over 4 us and
the clock starting one period later, the bias cell starts by itself and OTA1's
output common mode settles within 5 mV by cycle 16 at tt, ss and ff, and by
cycle 19 at ss with low resistors and capacitors (modulator bench traces,
design note on the modulator run time). The decimator's first three outputs
after reset span 192 cycles and are partial sums anyway, so discarding them
also discards the start of the modulator.

The decimator runs on CLK and samples D[14:0] on its rising edge, since D
changes only after the strobe in the low phase. Mid-scale input gives
1,966,080 and one LSB of data is full scale / (15 x 2^18).

## Production test

A tester reads the modulator's offset and gain before the bridge is
attached. TEST1 and TEST0 select the input of integrator 1; in every test mode
the bridge is cut off, so VINP and VINN may float or sit anywhere in their
range. The gain levels are eight string segments either side of VCM, so their
ratio to full scale (15/28) does not depend on VREF.

| TEST1 TEST0 | integrator 1 samples | level | expected data |
|---|---|---|---|
| 00 | VINP, VINN | the bridge (normal operation) | |
| 01 | VCM, VCM | 0 | 1,966,080 |
| 10 | T18, T10 | +15/28 of full scale, +0.4286 V | 3,019,337 |
| 11 | T10, T18 | -15/28 of full scale, -0.4286 V | 912,823 |

Procedure, with AVDD, VREF and CLK running:

1. Set TEST1 and TEST0, then release rst_n.
2. Discard the first three outputs after reset (the filter fills, and the loop
   settles within them).
3. Average the next 32 outputs (16 ms at 2 kS/s).
4. Compare the mean with the expected data: within +-9,830 in mode 01, and
   within +-20,644 in modes 10 and 11.
5. Return TEST1 and TEST0 to 00 for normal operation.

The expected data is the ones count of the level, 7.5 x (1 + level / full
scale), times the decimator's DC gain of 64^3. 9,830 codes are 0.5 % of full
scale, the limit of the mean-code rows, which every mismatch sample of the
modulator bench met (worst 0.267 % FS). In modes 10 and 11 a good die also
carries the spread of its string: 30 copies of the drawn string in the kit's
mismatch gave 0.18 % FS sigma of the level (test_modes bench at tt), 0.55 % FS
at three sigma, so the limit there is 1.05 % FS, 20,644 codes. Offset is the
mean of mode 01 less 1,966,080; gain is the difference of modes 10 and 11 over
2,106,514.

The model gives one output's spread: 39 to 41 codes standard deviation at tt
and 33 to 49 over the corners with its noise (model bench), so the mean of 32
outputs is known to about 9 codes.

The locked row test_mode_mean_code (at most 0.5 % FS, tt) is in the table
below. Over the corners, on transistors with the extracted core, 24 cycles to
settle and 200 counted:

| mode | tt | ss | ff |
|---|---|---|---|
| 01 | 0.000 % FS | 0.000 % FS | 0.000 % FS |
| 10 | +0.095 % FS | -0.038 % FS (see below) | -0.038 % FS |
| 11 | +0.038 % FS | +0.038 % FS | +0.038 % FS |
| settled by cycle | 14 | 16 | 14 |

tt comes from the CI run of 4f8cca9 (section Electrical characteristics). ss
and ff come from `make test-modes` (`signoff sim signoff/saunify.toml
test_modes --corner ss,ff --samples 0`) on the working tree before commit
f876875, whose netlists list the same devices in another order; the same bench
at tt there read 0.000, -0.038 and +0.038 % FS, so the figures move by a code
or two in 200 cycles with the solver's path. A code step in 200 cycles is
0.067 % FS, and the level of modes 10 and 11 is 8.0357 codes, so 8.03 reads
-0.038 % FS. At ss the bench stopped on mode 10: in its run VCM jumped to 1.52
V at the start of P2 in cycle 22 and integrator 2's common mode came back
within 5 mV only by cycle 26, after counting had begun. The same deck for 32
cycles on the Sparse solver, and on KLU with trtol = 7 and reltol = 1e-3, kept
VCM within 0.72 to 0.87 V, so the jump is taken for a false solution of the
loose KLU settings. It is still open: the same run on 62ef504, with the bias
cell traced as well, stopped the same way. The mode 11 figure at ss was read
from that run's folder with the bench's own functions (design note on the
production test mode).

## Electrical characteristics

Every figure below comes from one `signoff run signoff/saunify.toml`, made by
`.ci/run` on a clean clone of commit 4f8cca9 with an empty HOME (SIGNOFF
PASS), and is named by the bench of that run. A row holds at every corner it names,
and its figure is the worst of them. The corners are tt (1.8 V, 27 C), ss
(1.7 V, -40 C, resistors and capacitors high) and ff (1.9 V, 105 C, low); the
peak SNDR row runs the ss devices at 105 C. "Extracted core" means that the
drawn quantizer row (string, comparators, level shifters) and the unit-cap
array of integrator 1 come from their extracted layout (parallel fingers
merged, shorted dummies dropped) and every other block from its schematic with
estimated wire loads. Every transistor run starts from a supply ramp; of the
34 in this run one was repeated, the ss run at zero input, on Sparse after a
false solution of KLU (design note on the modulator run time). Model figures
take every parameter from
block simulations at the same corner, and their noise is an estimate from
.noise.

| parameter | limit | figure | margin | corner | from | bench |
|---|---|---|---|---|---|---|
| peak SNDR, 10 Hz to 1 kHz | >= 80 dB | 86.52 dB at -0.25 dBFS | 6.52 dB | ss devices, 1.7 V, 105 C | model, extracted core | model |
| peak SNDR, ff at 105 C (no limit) | | 86.28 dB at -0.25 dBFS | | ff, 1.9 V, 105 C | model, extracted core | model |
| SNDR with 0.1 % sigma unit caps, worst of 20 seeds | >= 64 dB | 72.14 dB | 8.14 dB | ss (tt 72.70, ff 72.78) | model, extracted core | model |
| SNDR with the kit's unit mismatch (0.688 %), worst and median of 20 seeds (no limit) | | 56.24 dB, 65.21 dB | | tt | model, extracted core | model |
| dynamic range (stretch) | >= 86 dB | 88.08 dB | 2.08 dB | tt | model, extracted core | model |
| model against transistors, mean code at +half scale | <= 0.3 % FS | 0.067 % FS | 0.233 % FS | tt (ss 0.000, ff 0.000) | model and transistors | model_agreement |
| mean code at 0 and +-half scale, typical | <= 0.5 % FS | 0.000 % FS | 0.500 % FS | tt | transistors, extracted core | modulator |
| mean code at 0 and +-half scale, every corner | <= 0.5 % FS | 0.067 % FS | 0.433 % FS | tt, ss, ff | transistors, extracted core | modulator |
| mean code at 0 and +-half scale, ff devices, 1.7 V, 105 C | <= 0.5 % FS | 0.067 % FS | 0.433 % FS | ff at 1.7 V | transistors, extracted core | modulator |
| mean code, 5 mismatch samples | <= 0.5 % FS | 0.267 % FS | 0.233 % FS | tt, sample 3 | transistors, extracted core | modulator |
| mean code in the production test modes 01, 10 and 11 | <= 0.5 % FS | 0.095 % FS | 0.405 % FS | tt | transistors, extracted core | test_modes |
| OTA1 DC gain | >= 60 dB | 74.16 dB | 14.16 dB | ff | schematic | ota1_ac |
| OTA1 phase margin, switched load | >= 60 deg | 83.1 deg | 23.1 deg | ff | schematic | ota1_ac |
| OTA2 DC gain | >= 60 dB | 68.88 dB | 8.88 dB | ss | schematic | ota2_ac |
| OTA2 phase margin, switched load | >= 60 deg | 89.7 deg | 29.7 deg | ff | schematic | ota2_ac |
| bias start-up, fast and slow supply ramp | started | 1 | | tt, ss, ff | schematic | bias_startup |
| latch output to its rail in half a period | <= 1 mV | 0.0010 mV | 0.999 mV | ss | extracted | latch_settle |
| every latch output of the drawn row to its rail in half a period | <= 1 mV | 0.129 mV | 0.871 mV | ss | extracted row and array | quantizer_settle, in signoff/saunify_quantizer.toml |
| comparator offset sigma, 30 samples | <= 8 mV | 6.96 mV | 1.04 mV | tt | extracted comparator | comp_offset |
| analog supply current | <= 50 uA | 29.0 uA | 21.0 uA | tt (ss 19.6, ff 44.0) | transistors, extracted core | modulator |
| VREF current (no limit) | | 5.31 uA | | tt (ss 4.66, ff 6.18) | transistors, extracted core | modulator |
| decimator bench failures, 381 outputs | 0 | 0 | | no corner | RTL in Icarus, driven by the model | decimator_tb |
| decimator unknown outputs after reset | 0 | 0 | | no corner | RTL in Icarus | decimator_reset |
| decimator routed violations | 0 | 0 | | slow and fast libraries | routed sky130hd | decimator_flow |
| decimator worst slack, slow corner (ss, 1.60 V, -40 C) | >= 0 ns | 0.799 ns (hold) | 0.799 ns | 5 % derate | routed sky130hd | decimator_flow |
| decimator worst slack, fast corner (ff, 1.95 V, -40 C) | >= 0 ns | 0.211 ns (hold) | 0.211 ns | 5 % derate | routed sky130hd | decimator_flow |

The decimator and the pointer close at 10 MHz as one top, saunify_digital, so
the setup slack is 65.0 ns at the slow corner and 76.0 ns at the fast one,
and the worst slack is a hold check. The block is 207.6 um square at 31 %
utilization, with 15,387 um^2 of cells.

The planted faults of the same run were all caught: the bias start-up kick on
the wrong line by bias_startup, the lost Ci2 plates by sndr_peak (53.28 dB on
the model), the test mode's bridge gates with NORM and NORMB swapped by
sndr_peak (28.77 dB), the wrong padding of the bubble correction by
decimator_bench (334 failures), in `signoff run
signoff/saunify_quantizer_core.toml` the shifted string tap by LVS, and in
`signoff run signoff/saunify_quantizer.toml` the crossed tap risers by LVS.

## Typical curves

![model output spectrum](img/model_spectrum.png)

![SNDR against input amplitude](img/sndr_sweep.png)

![mean code against input](img/mean_code.png)

![drawn quantizer core](img/quantizer_core.png)

The spectrum and the SNDR sweep are from the model at ss devices, 1.7 V and
105 C with the parameters of the model bench in the CI run of commit e6d567b,
before the unit-cap array got equal neighbourhoods (`make curves`,
doc/plot_curves.py); they were not made again from the CI run of 8239b16,
whose peak at that corner was 0.36 dB higher (0.42 dB in the run above). The
spectrum is one record of 65,536 codes at the input of the peak, with a 7-term
Blackman-Harris window, so a tone spreads over about eight bins. SNDR rises dB
for dB up to about -10 dBFS, where quantization noise starts to add, and peaks
at -0.25 dBFS. Integrator 1 stays within 0.35 V a side up to 0 dBFS at every
corner, at least 0.1 V inside the point where OTA1 needs 2 mV of input. What
ends the sweep is the quantizer: its input carries the signal plus (NTF - 1)
e, at most three half-steps, so a sample can overload above 6.5 steps of input
(0.70 V, -1.2 dBFS), and at 0 dBFS integrator 2 passes the eight steps of the
quantizer (0.43 V a side) and the SNDR falls by 7 to 14 dB (design note on the
real-number model). The mean-code curve is the noiseless model at tt over
2,000 cycles a point, with the three transistor runs of the modulator bench at
tt, from the same earlier run. The model's gain was 0.14 % low there. Of that,
0.1 % was the extracted ratio of the 15 Cu1 to Cs1; in the CI run of 8239b16,
Cs1 (1.0568 pF) is 28.140 mean DAC elements (37.55 fF each with their wiring)
at tt, against the drawn 28.125.

## Noise budget

Measured by the model bench at the input of the peak, referred to the input,
in band, differential, at 105 C. The worst process there is ff with low
capacitors, which the table quotes first; the row's corner, ss devices at
1.7 V, is beside it. Figures are from the model bench of the CI run of
8239b16. kT/C and OTA1 come from the block runs. Two noiseless
records give the rest: with every unit cap of an array equal, what remains is
quantization noise, and the extracted spread of the units adds the array's
distortion.

| source | ff, 1.9 V, 105 C | ss, 1.7 V, 105 C | basis | budget in the architecture |
|---|---|---|---|---|
| kT/C of Cs1 and the 15 Cu1, both phases | 23.4 uV | 20.1 uV | capacitances of the drawn array at the corner | 22 uV |
| OTA1 thermal, sampled and folded | 15.4 uV | 14.8 uV | .noise at the summing node over the closed-loop band, times (Cs1 + 15 Cu1)/Cs1 | 28 uV with 1/f |
| OTA1 flicker, 10 Hz to 1 kHz | 4.6 uV | 4.7 uV | k/f fitted to the same .noise | |
| quantization | 6.3 uV | 13.8 uV | noiseless record, equal units | about 4 uV |
| distortion of the unit-cap array | 0.0 uV | 0.4 uV | noiseless record with the extracted units, less the line above (none left at ff) | measured apart |
| total | 29.0 uV | 28.9 uV | summed as power | 45 uV |
| input of the peak | -0.5 dBFS | -0.25 dBFS | | |
| peak SNDR read by the sweep | 86.23 dB | 86.46 dB | | 80 dB |

At ff the total of 29.0 uV against a signal of 534 mV rms gives an SNR of
85.3 dB, about 1 dB under the 86.23 dB of the sweep. At ss the peak sits at
-0.25 dBFS, where the quantizer begins to overload, so its quantization line
holds that overload too. At tt the same records give 4.6 uV of quantization
and 4.3 uV of array distortion (17.7 uV before every unit had the same
neighbours; design note on the unit-cap and string layout).

## Unit-capacitor mismatch and threshold rotation (ROT)

Each latch drives its own unit caps, so their errors are not shaped by the
loop. The specification's row draws them with 0.1 % sigma. The kit's own MIM
mismatch for the drawn 4.07 um unit is 0.688 % sigma (2.8 % um over the square
root of the area, read from the kit's model file by the model bench). Unshaped
errors of 0.1 % would need a 28 um square unit, about 1.6 pF each, which
would make the array about fifty times larger.

The rotated variant, saunify_modulator_rot, moves the thresholds instead: latch
j compares with threshold (j - p) mod 15, and the pointer p moves on by the
code each cycle, so that the latches that fire form a block that starts at p
and wraps round, each unit is used equally often, and its error is shaped to
first order. Each latch still drives its own caps. On the model, 20 seeds at
the kit's sigma, with the comparator and OTA1 offsets drawn at 8 mV and
0.8 mV (model bench, CI run of 4f8cca9):

| figure | plain | rotated |
|---|---|---|
| SNDR, kit mismatch, worst of 20 seeds, tt | 56.24 dB | 86.60 dB |
| SNDR, kit mismatch, median of 20 seeds, tt | 65.21 dB | 86.89 dB |
| SNDR, kit mismatch, worst and median, ss devices at 105 C | | 85.10 dB, 85.57 dB |
| largest in-band line over a DC sweep | -86.2 dBFS at 484 Hz, 0.375 of full scale | -85.3 dBFS at 516 Hz, 0.99 of full scale |

Rotation leaves a tone where the block pattern repeats slowly, near full scale:
at 0.99 of full scale it is 85.3 dB below full scale and 9.2 dB above a lobe's
share of the in-band noise, where the plain loop's largest line stands 5.2 dB
above that share.
A pressure bridge is a DC signal and may rest there; keep the span below 0.97
of full scale if such a line matters. With ROT high the decimator counts the
ones of D as they are, since its bubble correction would alter the wrapped
blocks.

On transistors the variant has its own drawn row (a divider for VCM and the
few taps the row still uses, and two ring strings between it and the
comparators: 120 transistors and 34 resistors more) and runs with the
pointer's RTL in the loop. Its runs cost about twice the plain ones, so they
are `make modulator-rot` and not part of CI. The run of the working tree at
commit 4f8cca9 (ROT high from the supply ramp, 24 cycles to settle and 200
counted) and the quantizer configuration in the CI run of 4f8cca9 gave the
figures below; the settling figures of the rotated row come from the CI
run of e3f0ec8, whose bench reads the threshold at the strobe first.

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| mean code error at 0, +half, -half scale (limit 0.5 % FS) | no figure at 0 (below); +0.067, 0.000 % FS | 0.000, +0.067, 0.000 % FS | +0.067, +0.067, -0.067 % FS | modulator_rot |
| counted cycles whose latches were not the block at the pointer, of 200 a run | -, 0, 0 | 0, 0, 0 | 0, 0, 0 | modulator_rot |
| analog supply current | 29.0 uA | 19.6 uA | 44.0 uA | modulator_rot |
| VREF current | 14.6 uA | 12.6 uA | 17.1 uA | modulator_rot |
| largest threshold error over the 15 pointer values, against pointer 0 | | 0.00004 mV | | rotator_map |
| threshold span, end to end | | 1.541 V | | rotator_map |
| every latch output of the rotated row to its rail in half a period, pointers 0 and 9 (limit 1 mV) | | 0.103 mV | | quantizer_settle_rot |
| threshold 14 as its latch sees it at the strobe, 770.4 mV at rest, pointers 0 and 9 | | 857.7, 855.9 mV | | quantizer_settle_rot |
| largest tap-pair error at the strobe, resting drive and drive at the strobe's threshold | | 177.6, 193.9 mV | | quantizer_settle_rot |

At tt the run at zero input, where the pointer wraps every other cycle, left
the physical range on KLU and on its Sparse rerun, so `make modulator-rot`
stops there; its +-half-scale runs were read from their folders with the
bench's own functions. A trace puts the cause in the kit's poly resistor: the
top end resistors of both rings jumped to a false solution of hundreds of
volts in one time step just after the strobe; a capacitor on each ring's
feed nodes, tried on a copy of the extracted row, let that run finish on both
solvers with no rotation error, and is still to be drawn (design note on
threshold rotation). The divider and the rings draw VREF current that the plain string
does not: 14.6 uA at tt against 5.31 uA. The rotator's span is 2.7 % wider
than the nominal 1.5 V at ss, a quantizer gain that the loop does not need
trimmed. The rings are still 178 to 194 mV from rest when the latches strobe
at ss. Every comparator on a ring is kicked alike, so the thresholds keep their
order, move by 87 mV at the top threshold, and no counted cycle broke the
block; the rotated settling bench therefore drives its latch half a step
either side of the threshold it reads at the strobe. The error at the strobe,
and the plain row's 37.0 mV, are open in signoff/pending (design review
finding 36).

Which to use: the plain modulator is the specified product, signed off on
every row of the specification with a unit mismatch of 0.1 %. With the kit's
own matching it reads about 56 dB; use the rotated variant with ROT high
where the die's own caps set the accuracy, and keep the input below 0.97 of
full scale where its tone matters. The variant is not signed off: its
transistor runs are outside CI, and its run at zero input at tt does not yet
finish. Its open points are in the design note on
threshold rotation.

## Model against transistors

model_agreement runs the transistor modulator and the noiseless model from the
same integrator states and compares them over the 200 counted cycles.

| figure | tt, +half scale | tt, 0.7 V | ss, +half scale | ff, +half scale |
|---|---|---|---|---|
| mean code, model less transistors | 0.067 % FS | 0.067 % FS | 0.000 % FS | 0.067 % FS |
| codes that differ, one cycle at a time, of 200 | 34 | 41 | 45 | 26 |
| integrator steps, cycles with equal codes, largest (int. 1 / int. 2) | 0.05 / 0.15 mV | 0.04 / 0.23 mV | 0.05 / 0.21 mV | 0.10 / 0.10 mV |
| common mode, largest difference (int. 1 / int. 2) | 1.1 / 5.4 mV | 0.7 / 5.7 mV | 0.2 / 8.8 mV | 2.6 / 2.2 mV |

The codes that differ come from the string's tap pairs, which sit 16 to 24 mV
below their resting values when the latches strobe, so the transistor
quantizer's thresholds are 3 to 5 % smaller than the model's. The loop shapes
this, and the mean code does not see it. The figures are from model_agreement
in the CI run of 8239b16, with the drawn quantizer row in the transistor
modulator; in the run above the mean-code row read 0.067 % FS at tt and
0.000 % FS at ss and ff. The
design note on the real-number model has the free-running figures, and the one
cycle at ff that stepped by half a DAC unit in earlier runs; in this run no
cycle with equal codes stepped by more than 0.23 mV.

## Blocks

OTA1 is a folded cascode with a PMOS input pair, its switched-capacitor CMFB
to the right (saunify_ota1; OTA2 is the same circuit with its own sizes):

![OTA1 schematic](img/ota1_schematic.png)

Each comparator samples integrator 2's output against VCM in P1, moves its
input caps to its tap pair in P2 and decides in a latch on VREF
(saunify_comparator):

![comparator schematic](img/comparator_schematic.png)

Both pictures are drawn by `make schematic-png` from the xschem leaves.

## Not covered

- The modulator is simulated on transistors for 224 cycles a run (24 after
  the supply ramp, then 200 counted), which is
  enough for the mean code but not for a spectrum. SNDR and dynamic range
  come from the real-number model only, whose parameters come from block
  simulations at the same corner.
- ngspice has no periodic noise analysis and its devices make no noise in a
  transient. The model's noise is an estimate from .noise of OTA1 and from
  kT/C of the switched capacitors. OTA2 and comparator noise, bridge noise,
  clock jitter and slewing are not in the model (design note on the
  real-number model).
- Only the quantizer core is drawn. The OTAs, the bias cell, the clock
  generator, the switches and the capacitors of integrator 2 are simulated
  from their schematics with estimated wire loads, and the top level is not
  assembled. The decimator is placed and routed on its own.
- The level shifters drive D[14:0] at AVDD (1.7 to 1.9 V), and the decimator's
  cells run on VPWR. The interface between the two supplies is not simulated;
  the decimator bench drives the RTL from the model's codes.
- Mismatch is run at the typical corner with five fixed seeds on transistors,
  and in the model with 0.1 % sigma unit caps and the comparator and OTA1
  offsets (6.96 and 0.58 mV sigma, from their own benches), and with the
  kit's unit mismatch. No Monte Carlo run over process is made.
- The CPU time of CI is over the budget of the architecture, see
  signoff/pending.
