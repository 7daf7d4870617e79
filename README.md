# saunify

saunify is a second-order switched-capacitor delta-sigma ADC for SKY130. It
digitises an industrial pressure bridge at fs = 128 kHz with OSR 64 (10 Hz to
1 kHz band, 80 dB peak SNDR targeted), from AVDD = 1.7 to 1.9 V over -40 to
105 C, on under 50 uA.

Its quantizer and feedback DAC are one circuit. Fifteen comparator latches run
between the 1.5 V reference VREF and ground, and each latch output drives the
bottom plate of one unit capacitor in each integrator directly. There is no DAC
driver and no level switch. The thresholds come from a res_xhigh_po string on
VREF and are subtracted on each comparator's input capacitors, so every latch
decides near zero difference at one common mode.

Full scale is +-0.8 V differential. The thermometer output is level-shifted to
AVDD for the decimator, which removes bubbles, counts the ones and filters
them with a sinc3 decimating by 64 to 22-bit samples at 2 kS/s.

A variant, saunify_modulator_rot, rotates the thresholds among the latches
(ROT): a rotator of two ring strings sits between the quantizer's reference
and the comparators, and a pointer in the logic moves them by the code each
cycle, so that the errors of the kit's unit caps (0.69 % sigma each) are
shaped by the loop. The plain modulator is the specified product and every
row of the specification is judged on it. The variant's drawn row is judged
beside it (DRC, LVS, the rotator map and settling at ss); its transistor
loop runs are `make modulator-rot`, outside CI, and are not yet clean: the
run at zero input at tt stops on a false solution of the rings' end
resistors (design note on threshold rotation; signoff/pending).

The document "saunify datasheet" gives every figure with the run that made it.

## Block diagram

```
 bridge --2.5k--> input select --> integrator 1 -----> integrator 2 -----> 15 comparators ---> level shifters --> D[14:0] --> decimator --> data[21:0]
 (VINP, VINN)     00 bridge        OTA1, Cs1 =          OTA2, Cs2, Ci2      caps subtract the    (VREF -> AVDD)
                  01 VCM, VCM      28.125 Cu, Ci1 =     15 Cu2 a side       threshold, latch
                  10 T18, T10      70 Cu, 15 Cu1 a side ^                   on VREF
                  11 T10, T18      ^                    |                       |
                  ^                +--------------------+---- LP[14:0], LN[14:0] (0 / VREF) --+
 TEST1, TEST0 --> test decode (AVDD)                                                          |
 CLK --> clock generator (P1, P1D, P2, P2D, STB, P2I)   string on VREF: taps T7..T21, VCM = T14, T18 and T10 to the input select
 bias cell (beta multiplier with start-up) --> OTA1, OTA2

 rotated variant: divider on VREF (VCM, T15, T18, T10)   rotator: two ring strings on VREF, cut at the pointer --> REFP/REFN of each comparator
                  D[14:0] --> pointer p = (p + ones) mod 15 on P1 --> SEL[14:0], SELB[14:0] --> rotator;  rot --> decimator counts plainly
```

In production test the bridge is cut off and integrator 1 samples VCM on both
inputs (01, offset) or two string taps four steps either side of VCM (10 and
11, +-0.4286 V, 15/28 of full scale whatever VREF is). The datasheet gives
the test procedure (section Production test).

The loop is the Boser-Wooley form with two delaying integrators, a1 = 0.4,
a2 = 2.5 and b2 = 2, which gives NTF = (1 - z^-1)^2 with a quantizer gain of
one. Every coefficient is a ratio of the same MIM unit Cu (4.07 um square,
35.8 fF in the kit's model). Cs1 is 28 units and one Cu/8, so that full scale,
15 Cu x (VREF/2) / Cs1, is exactly 0.4 V a side.

## Quantizer core

The quantizer row (the string, 15 comparators and their level shifters) and the
unit-cap array of integrator 1 are drawn in Magic, one Tcl script a cell in
layout/; layout/saunify_quantizer.tcl places the cells of the other scripts
and draws only the wiring between them. The row and the array are simulated
from their extracted netlists (capacitance only) in every bench, the modulator
included; the comparator, level shifter and string also from their own where a
bench uses one alone. Only the latch outputs' route from the row's edge to the
two arrays, which is not drawn, keeps an estimate (10 fF a line).

![drawn quantizer core](doc/img/quantizer_core.png)

From left: the quantizer row, 15 slices of a comparator with its level shifter
on top, the threshold string below it turned so that its taps face the
comparators, and the common-centroid array of Cs1 and the 15 Cu1 of each side.
The picture is made by `make core-png` (layout/plot_core.py in KLayout).

| cell | size | extracted wiring | notes |
|---|---|---|---|
| saunify_quantizer | 320.8 x 80.25 um | table below | design note on the quantizer row layout |
| saunify_string | 59.1 x 20.5 um | 47 fF | design note on the unit-cap and string layout |
| saunify_comparator | 21.0 x 40.8 um | 176 fF | design note on the comparator layout |
| saunify_levelshift | 21.0 x 8.25 um | 27 fF | design note on the level shifter layout |
| saunify_unitcaps | 122.3 x 63.6 um | 901 fF | design note on the unit-cap and string layout; every unit with the same neighbours, DAC elements within +-0.0025 % |
| saunify_quantizer_rot | 327.8 x 106.63 um | | the rotated row: divider, rotator, the same comparators and level shifters; select pins at the right edge |
| saunify_rotator | 322 x 46.4 um | REFP 21 fF, REFN 18 fF a node | two ring strings, 120 transistors and 34 resistors, node j under comparator j |
| saunify_vcmdiv | 82.6 x 7.85 um | | VCM, T15, T18 and T10 from five resistors, no unused taps |

Wiring of the drawn row per net class, every capacitor counted on both its
nets, from `signoff extract signoff/saunify_quantizer.toml saunify_quantizer`
at commit 58a6828 and `python3 layout/quantizer_wiring.py`:

| net class | nets | total | largest net |
|---|---|---|---|
| latch outputs LP | 15 | 299.4 fF | 19.99 fF |
| latch outputs LN | 15 | 298.7 fF | 19.97 fF |
| string taps T7 to T21 | 15 | 787.3 fF | 140.9 fF (T15, with VCML) |
| VREF | 1 | 795.5 fF | 795.5 fF |
| clocks | 7 | 750.2 fF | 263.3 fF (STB) |
| inputs INP, INN | 2 | 187.0 fF | 98.4 fF |
| decisions D | 15 | 42.6 fF | 2.84 fF |

The row is judged by `signoff run signoff/saunify_quantizer.toml`: DRC in
Magic and the kit's KLayout deck, LVS, extraction, the planted fault of two
crossed tap risers, and latch_settle_row; the rotated row, the rotator and the
divider in the same configuration, with latch_settle_row_rot at pointer 0 and
at pointer 9 (a wrapped block), the rotator map at ss and a planted swap of
two select lines. In the `.ci/run` of commit 4f8cca9 the plain row's 30
latch outputs were within 0.130 mV of their rails at ss (limit 1 mV; worst
latch 6, LN), both planted faults were caught (the crossed risers by LVS, the
select swap by rotator_map at 459 mV), and the rotator map's largest error
against pointer 0 was 0.00004 mV. Both settling benches print the largest
tap-pair error at the strobe: 37.0 mV at ss in the plain row, where the other
comparators' kick on the string is still settling 40 ns into P2, and 178 mV
in the rotated row, whose rings recover with a time constant near 100 ns. The
plain bench drives latch 14 half a threshold step either side of its resting
threshold. In that run the rotated bench did the same, its latch at threshold
14 decided low both times, and latch_settle_row_rot gave no figure (SIGNOFF
OPEN): the kick moves that threshold by 87 mV at the strobe. The rotated bench
now reads the threshold at the strobe first and drives half a step either side
of it: in the `.ci/run` of e3f0ec8 it gave 0.103 mV at pointers 0 and 9, and
the configuration SIGNOFF PASS. A later strobe made the modulator's runs jump
to false solutions and was taken back (design review findings 36 and 40; the
error at the strobe is listed in signoff/pending).

LPk and LNk are routed as mirror images; their wiring differs by +0.074 fF in
latch 0, +0.046 fF in latches 1 to 13 and -0.009 fF in latch 14, out of about
19.9 fF (6.12 fF of it between the two).

## Results

Figures come from ngspice with kit devices and junction areas, from the
real-number model, and from the decimator's RTL and routed netlist. The
quantizer core (string, comparators, level shifters, unit-cap array of
integrator 1) is simulated from its extracted layout, capacitance only, with
parallel fingers merged and shorted dummies dropped: the modulator benches
take the whole drawn row, the block benches the cell they test. Everything
else comes from its schematic with estimated wire loads. The model
takes every parameter from block simulations at the same corner, and its noise
is an estimate from .noise. Corners are tt 1.8 V 27 C, ss 1.7 V -40 C and ff
1.9 V 105 C, ff is also run at 1.7 V, and the peak SNDR row runs the ss
devices at 105 C.

Every figure in the table comes from one `signoff run signoff/saunify.toml`,
made by `.ci/run` on a clean clone of commit 4f8cca9 with an empty HOME,
which exited 0 with SIGNOFF PASS; signoff/pending holds the project's CI
budget row (cpu-ci) and rows of threshold rotation and the strobe. In that
run `signoff run signoff/saunify_quantizer_core.toml` gave SIGNOFF PASS (DRC,
LVS and extraction of the four drawn cells, the latch row and the planted
layout fault), and `signoff run signoff/saunify_quantizer.toml` SIGNOFF OPEN
on latch_settle_row_rot alone (above). The runs of e3f0ec8 and 6b5a281 gave
the same figures and SIGNOFF PASS in all three configurations. The figure is
the worst over the corners the row names, and the margin is its distance to
the limit. The datasheet has the same table with the corner of each figure.

| row | bench | limit | result | margin | view |
|---|---|---|---|---|---|
| peak SNDR, 10 Hz to 1 kHz, ss 105 C | model | >= 80 dB | 86.52 dB | 6.52 dB | model |
| SNDR, 0.1 % sigma unit caps, worst of 20 seeds | model | >= 64 dB | 72.14 dB | 8.14 dB | model |
| dynamic range at tt (stretch) | model | >= 86 dB | 88.08 dB | 2.08 dB | model |
| model against transistors, mean code at +half scale | model_agreement | <= 0.3 % FS | 0.067 % FS | 0.233 % FS | model and extracted core |
| mean code at 0, +-half scale, typical | modulator | <= 0.5 % FS | 0.000 % FS | 0.500 % FS | extracted core |
| mean code at 0, +-half scale, every corner | modulator | <= 0.5 % FS | 0.067 % FS | 0.433 % FS | extracted core |
| mean code at 0, +-half scale, ff, 1.7 V, 105 C | modulator | <= 0.5 % FS | 0.067 % FS | 0.433 % FS | extracted core |
| mean code, 5 mismatch samples | modulator | <= 0.5 % FS | 0.267 % FS | 0.233 % FS | extracted core |
| mean code in the production test modes, typical | test_modes | <= 0.5 % FS | 0.095 % FS | 0.405 % FS | extracted core |
| OTA1 DC gain | ota1_ac | >= 60 dB | 74.2 dB | 14.2 dB | schematic |
| OTA1 phase margin | ota1_ac | >= 60 deg | 83.1 deg | 23.1 deg | schematic |
| OTA2 DC gain | ota2_ac | >= 60 dB | 68.9 dB | 8.9 dB | schematic |
| OTA2 phase margin | ota2_ac | >= 60 deg | 89.7 deg | 29.7 deg | schematic |
| bias start-up, fast and slow ramp | bias_startup | started | 1 | | schematic |
| latch settling to 1 mV in half a period | latch_settle | <= 1 mV | 0.0010 mV | 0.999 mV | extracted |
| comparator offset sigma, 30 samples | comp_offset | <= 8 mV | 6.96 mV | 1.04 mV | extracted comparator |
| analog supply current | modulator | <= 50 uA | 29.0 uA | 21.0 uA | extracted core |
| VREF current (no limit) | modulator | | 5.31 uA | | extracted core |
| decimator bench failures | decimator_tb | 0 | 0 | | RTL |
| decimator unknown outputs after reset | decimator_reset | 0 | 0 | | RTL |
| decimator routed violations | decimator_flow | 0 | 0 | | routed |
| decimator slack, slow corner | decimator_flow | >= 0 ns | 0.799 ns | 0.799 ns | routed |
| decimator slack, fast corner | decimator_flow | >= 0 ns | 0.211 ns | 0.211 ns | routed |

In the same run the supply current was 19.6 uA at ss and 44.0 uA at ff, and the
five mismatch samples read 0.000, 0.200, 0.267, 0.200 and 0.133 % FS. The
three test modes read 0.000, +0.095 and +0.038 % FS at tt. Every transistor
run started from a supply ramp. Of the 34 modulator, model_agreement and
test_modes runs one was repeated: the ss run at zero input, whose KLU run
jumped to a false solution at cycle 65 with the bias cell's ng at 2.3 V and
was made again on Sparse (design note on the modulator run time). The loop
had settled by cycle 13 to 20 in every run, and counting starts at cycle 24. The comparator offset
moved from 6.20 to 6.96 mV with the merged extraction, whose mismatch draws are
not the same as those of Magic's netlist (design note on the modulator run
time). The four planted faults of this configuration were caught: the bias
start-up kick on the wrong line by bias_startup, the lost Ci2 plates by
sndr_peak (53.28 dB), the bridge gates of the test mode's input select given
NORM and NORMB the wrong way round by sndr_peak (28.77 dB), and the wrong
padding of the bubble correction by decimator_bench (334 failures).

Every switch onto a summing node is an NMOS alone, since the latch reset kicks
the DAC top plate above AVDD at ff, 1.7 V and 105 C, where the PMOS of a
transmission gate leaked a charge that followed the code (design note on the
summing-node switches). OTA1's offset sigma is 0.58 mV over 30 samples at tt
(ota1_offset bench, `signoff sim signoff/saunify.toml ota1_offset --corner
tt`, schematic, outside CI, since no row uses it). The crossings of the ranges are in the document "Crossings of the
operating ranges", and every block meets its rows there.

Noise is not simulated in the transistor loop, since ngspice devices are silent
in transient. At 105 C the model's peak is 86.28 dB at -0.25 dBFS at ff and
86.52 dB at -0.25 dBFS with the ss devices. In the CI run of 8239b16, at ff
its in-band noise at the input was 23.4 uV of kT/C, 15.4 uV of sampled OTA1 thermal noise, 4.6 uV of
OTA1 flicker noise and 6.3 uV of quantization noise, 29.0 uV in all; the
extracted spread of the unit caps, which added 20.7 uV there before every unit
had the same neighbours, added none at ff and 4.3 uV at tt (datasheet, section
Noise budget, and the design note on the real-number model).

The model keeps each integrator as its differential output, on which the OTA's
swept gain curve acts, and its common mode, which the CMFB pulls back once a
cycle. Its peak is set by the quantizer overloading near 0 dBFS, not by
integrator 1, which stays within 0.35 V a side. With the kit's own unit-cap
mismatch (0.688 % for the drawn unit) 20 seeds read 56.24 dB worst, and
rotating the thresholds among the latches raises that to 86.60 dB on the
model, and to 85.10 dB with the ss devices at 105 C (design note on
threshold rotation). model_agreement compares the model with the
transistors cycle by cycle: with equal codes both integrators step within
0.5 mV of the transistors at tt and ss, and the codes that differ come
from the string's tap pairs, which sit 16 to 24 mV low when the latches strobe
(datasheet, section Model against transistors).

## Ports of saunify_modulator

| port | direction | level | meaning |
|---|---|---|---|
| VINP, VINN | in | 0.75 V +- 0.4 V | bridge input, +-0.8 V differential full scale |
| CLK | in | 0 / AVDD | 128 kHz, 50 %, P1 while high |
| TEST1, TEST0 | in | 0 / AVDD, static | 00 normal; 01 inputs on VCM; 10 T18 - T10 (+15/28 FS); 11 T10 - T18 (-15/28 FS) |
| VREF | supply | 1.5 V | latches, string and DAC levels |
| D0 .. D14 | out | 0 / AVDD | thermometer, Di high when VINP - VINN is above (i - 7) x 107 mV |
| AVDD | supply | 1.7 to 1.9 V | analog supply |
| AVSS | supply | 0 V | ground |

## Ports of saunify_modulator_rot

The ports of saunify_modulator, and:

| port | direction | level | meaning |
|---|---|---|---|
| SEL0 .. SEL14 | in | 0 / AVDD | one-hot pointer from the logic; the segment into ring node p is open |
| SELB0 .. SELB14 | in | 0 / AVDD | complements of SEL |
| P1 | out | 0 / AVDD | the sampling phase, which clocks the pointer once P2 has opened |

ROT is the rot input of the pointer and the decimator; with it low the pointer
holds p = 0 and the rotated modulator compares latch j with threshold j, as
the plain one does.

## Decimator

rtl/saunify_decimator.sv runs on the modulator clock and samples D[14:0] on
the rising edge, since D changes only in the low phase, after the strobe. Each
code passes a three-input majority that removes single bubbles, with a 1
assumed below D0 and a 0 above D14. Its ones count (0 to 15) goes into a sinc3
filter in CIC form that decimates by 64. The three integrators run at fs and
the three combs at fs / 64, all 22 bits wide with wrap-around arithmetic,
which is exact because 15 x 64^3 = 3,932,160 fits in 22 bits. A held code of
15 gives 3,932,160 and mid-scale (7.5) gives 1,966,080.

The release of rst_n is retimed by two flip-flops, and its assertion clears
every register at once. After release, valid first rises 66 clocks later, then
once every 64 clocks for one clock, and data holds its value between strobes.
The first three outputs after reset are partial sums while the filter fills.

| port | direction | width | meaning |
|---|---|---|---|
| clk | in | 1 | modulator clock, 128 kHz, sampled on the rising edge |
| rst_n | in | 1 | asynchronous reset, active low, release retimed inside |
| rot | in | 1 | threshold rotation; registered with the code, and while high the plain ones count is taken |
| therm | in | 15 | thermometer code D[14:0] from the level shifters |
| data | out | 22 | sinc3 output, unsigned, 0 to 3,932,160, at fs / 64 = 2 kS/s |
| valid | out | 1 | high for one clock when data takes a new value |

With threshold rotation the latches that fire form a block that may start at
any latch and wrap from D14 to D0, which the majority would alter (a block
starting at D1 gains a one, codes 1 and 14 lose or gain one), so with rot high
the decimator counts the ones of D as they are.

rtl/saunify_pointer.sv holds the rotation pointer on the same clock and code.
At each rising edge it registers p = (p + ones of D) mod 15, formed as a 5-bit
sum less 15 when it reaches 15, and the one-hot of that p on sel with its
complement on selb, each straight from a flip-flop, so no decode glitch reaches
the rotator's switches. Reset and rot low hold p at 0 (sel = 1). The
decimator and the pointer are routed together under rtl/saunify_digital.sv.

| port | direction | width | meaning |
|---|---|---|---|
| clk, rst_n | in | 1 each | as the decimator's |
| rot | in | 1 | rotation on; low holds p at 0 from the next edge |
| therm | in | 15 | D[14:0], held from the strobe through the rising edge |
| p | out | 4 | pointer, 0 to 14 |
| sel, selb | out | 15 each | one-hot of p and its complement, to the rotator |

The testbench drives the decimator from the real-number model, with seeded
single-bit flips in 2 % of the codes so that the bubble correction is
exercised, and compares every output with its own sinc3, written as a direct
convolution with the 190-tap impulse response. Three more cases run with rot
high: the model with rotation at the peak level and at zero input, and blocks
of every count at every start, with rot toggled, checked against the plain
ones count. The pointer's bench checks p, sel and selb every cycle against its
own pointer over p + ones = 15 and 29, codes 0 and 15, rot dropped while
running, and 4,000 seeded codes. The reset test releases and
asserts reset at several offsets from the clock edge, with D unknown while
reset is held, and counts any X or Z on data or valid after the first release;
the pointer's reset test does the same for p, sel and selb.
The flow script runs the stock OpenROAD-flow-scripts on sky130hd with the slow
(ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) libraries, then KLayout DRC,
an antenna check, and OpenSTA with one library at a time on the routed netlist
and its parasitics. It closes at 10 MHz against the 128 kHz product clock,
with a 5 % derate early and late on cells and nets.

## Use

The sign-off tool `signoff` is required, next to ngspice, xschem, Magic,
Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. Only a SIGNOFF PASS from
`signoff run` is signed off. Rows not met yet are listed with their reason in
`signoff/pending`.

Run the main bench at the typical corner (this netlists the leaf cells and
draws the quantizer core first):

```
make modulator
```

It makes three runs of 224 cycles at tt, 1.8 V, each 6 to 15 core-minutes.
Each run reports its start, every 25 cycles and its end with its CPU time in
the command.log that `make` names as it starts.

Run the tests (this installs the Python requirements first):

```
make test
```

Other targets:

| target | what it runs |
|---|---|
| `make model` | the model bench at tt, with its block runs |
| `make decimator` | the decimator and pointer testbenches and reset tests in Icarus |
| `make decimator-flow` | the decimator and pointer through the OpenROAD flow, in build/decimator/flow |
| `make cosim` | the pointer compiled for ngspice's d_cosim (simulation="ivlng"), in build/cosim |
| `make curves` | the datasheet curves, from the folders of a `signoff run` in build/signoff/saunify |
| `make crossings` | each block's shortest bench at the crossings of the ranges (document "Crossings of the operating ranges") |
| `make test-modes` | the production test modes on the whole modulator at ss and ff (six transistor runs, outside CI) |
| `make modulator-rot` | the rotated modulator with ROT high at tt, ss and ff, at zero and +-half scale (nine transistor runs, outside CI) |
| `make agreement-full` | model against transistors near full scale at tt (one transistor run, outside CI) |
| `make core-png` | the picture of the drawn core |
| `make schematic-png` | the pictures of the OTA1 and comparator schematics, from xschem |
| `make extracted` | the comparator's and the quantizer row's extractions with their fingers merged and dummies dropped, which the benches simulate |

`.ci/run` installs what it needs, builds everything, runs `signoff run` on every
configuration in `signoff/`, prints `signoff/pending`, runs the tests and prints
its wall time and the CPU time of all its commands. On the 8-core machine the
run of commit d83868e took 1,880 s and 230 core-minutes (229 user, 1.6
system), against the architecture's budget of 180. The modulator bench took
9,615 CPU seconds of it (160 core-minutes for 27 runs of 224 cycles, 1,125 s
for the three runs at tt and up to 1,241 s for a corner or a mismatch sample),
model_agreement 1,600 s (four runs at +half scale and one near full scale at
tt), the model bench 1,186 s (515 s of it at tt, with the kit-mismatch and
rotation records) and the decimator flow 198 s. Runs of the same benches read
262 core-minutes (e6d567b) and 284 (bfa2f2e), so the figure moves by up to a
fifth between runs. On an 8-core machine about 2.7 times slower a core, the
run of commit 795c379 took 5,043 s and 639 core-minutes, and two benches
passed their time-out of an hour while waiting for slots, which is now two
hours; the run of 97986f3 on that machine passed in 5,225 s and 643
core-minutes with the same figures, and that of 8239b16, the first with the
drawn row in the modulator, in 5,653 s and 698 core-minutes. On the 8-core
machine of this change, the run of af816b8 took 3,024 s and 353 core-minutes
(350.7 user, 2.1 system): the modulator bench 14,393 CPU s for its 27 runs
and one rerun on Sparse (2,328 s at ss), test_modes 1,459 s for its three
runs at tt, model_agreement 2,101 s and the model bench 1,245 s. The run of
4f8cca9 on the same machine took 4,679 s and 410 core-minutes (407.5 user,
2.2 system): the modulator bench 16,558 CPU s with one rerun on Sparse,
test_modes 1,591 s, model_agreement 1,915 s, the model bench 1,578 s with
the rotated seeds at ss and 105 C, and the quantizer configuration 380 s of
wall time for its three benches; from its 44th minute the nine runs of `make
modulator-rot` shared the machine's slots, so its wall time is longer than
the work. The runs of e3f0ec8 and 6b5a281 took 3,281 s and 348
core-minutes (346.6 user, 1.7 system) and 3,013 s and 309 core-minutes
(307.9 user, 1.5 system), with no other runs on the machine. The budget is
still missed, and the row stays open in signoff/pending with its three
attempts (design note on the modulator run time).

Each ngspice run of the command benches (modulator, model_agreement, the model's
block runs, OTA1 offset) and each vvp run of the model first takes one of a
machine-wide pool of slots (saunify/slots.py, lock files in saunify-slots under
the system's temporary folder), one a core or as many as SAUNIFY_SLOTS sets, so
that no more of them simulate at once than the machine has cores, whatever the
number of corners signoff starts side by side.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics drawn with wires; the input select, integrators, quantizers, rotator and modulators as SPICE |
| layout/ | Magic Tcl scripts of the drawn cells, and the script of the core picture |
| model/ | real-number model of the modulator and its record bench (SystemVerilog, Icarus) |
| rtl/ | the decimator, the rotation pointer and their top (SystemVerilog) |
| flow/ | the logic's OpenROAD flow script, configuration and constraints |
| benches/ | ngspice decks, the modulator, test-mode, model, OTA1 offset and decimator bench scripts, the crossing corners |
| saunify/ | measurement code (mean code, physical range of a run, spectrum, SNDR and tones, block runs for the model, the model against the transistors, bubble correction of rotated codes, the test modes' known levels and decimator codes, the machine-wide simulator slots) |
| tests/ | tests of the measurement code, cases in tests/cases, planted faults in tests/faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet and its curve script, design review, crossings, design notes, pictures |
