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
AVDD for the decimator.

## Block diagram

```
 bridge --2.5k--> integrator 1 -----> integrator 2 -----> 15 comparators ---> level shifters --> D[14:0]
 (VINP, VINN)     OTA1, Cs1 =          OTA2, Cs2, Ci2      caps subtract the    (VREF -> AVDD)
                  28.125 Cu, Ci1 =     15 Cu2 a side       threshold, latch
                  70 Cu, 15 Cu1 a side ^                   on VREF
                  ^                    |                       |
                  +--------------------+---- LP[14:0], LN[14:0] (0 / VREF) --+
                                                                          |
 CLK --> clock generator (P1, P1D, P2, P2D, STB, P2I)   string on VREF: taps T7..T21, VCM = T14
 bias cell (beta multiplier with start-up) --> OTA1, OTA2
```

The loop is the Boser-Wooley form with two delaying integrators, a1 = 0.4,
a2 = 2.5 and b2 = 2, which gives NTF = (1 - z^-1)^2 with a quantizer gain of
one. Every coefficient is a ratio of the same MIM unit Cu (4.07 um square,
35.8 fF in the kit's model). Cs1 is 28 units and one Cu/8, so that full scale,
15 Cu x (VREF/2) / Cs1, is exactly 0.4 V a side.

## Quantizer core

The string, the comparator with its level shifter and the unit-cap array of
integrator 1 are drawn in Magic, one Tcl script a cell in layout/, and
simulated from their extracted netlists (capacitance only) in every bench.

![drawn quantizer core](doc/img/quantizer_core.png)

From left: the threshold string (14 matched units with dummies, the two end
resistors as single devices above them), one comparator with its level shifter
on top, and the common-centroid array of Cs1 and the 15 Cu1 of each side inside
a ring of dummies. The comparator and level shifter are drawn to abut in a row
of 15, which is not assembled yet. The picture is made by
`make core-png` (layout/plot_core.py in KLayout).

| cell | size | extracted wiring (CI run) | notes |
|---|---|---|---|
| saunify_string | 59.1 x 20.5 um | 47 fF | design note on the unit-cap and string layout |
| saunify_comparator | 21.0 x 40.8 um | 176 fF | design note on the comparator layout |
| saunify_levelshift | 21.0 x 8.25 um | 27 fF | design note on the level shifter layout |
| saunify_unitcaps | 122 x 63 um | 903 fF | design note on the unit-cap and string layout; LPi and LNi loads equal within 0.005 fF |

## Results

Figures come from ngspice with kit devices and junction areas. The quantizer
core (string, comparators, level shifters, unit-cap array of integrator 1) is
simulated from its extracted layout, capacitance only, and everything else from
its schematic with estimated wire loads. The model is not built, so no figure
comes from it. Corners are tt 1.8 V 27 C, ss 1.7 V -40 C and ff 1.9 V 105 C.

Every figure in the table comes from one `signoff run signoff/saunify.toml`,
made by `.ci/run` on a clean clone (SIGNOFF OPEN: every row that failed is in
signoff/pending). The latch row is the same figure as the extracted row of
`signoff run signoff/saunify_quantizer_core.toml` in that run, which gave
SIGNOFF PASS (DRC, LVS and extraction of the four drawn cells, the latch row
and the planted layout fault). The figure is the worst over the corners the row
names, and the margin is its distance to the limit.

| row | bench | limit | result | margin | corners | view |
|---|---|---|---|---|---|---|
| mean code at 0, +-half scale, typical | modulator | <= 0.5 % FS | 0.067 % FS | 0.433 % FS | tt | extracted core |
| mean code at 0, +-half scale, every corner | modulator | <= 0.5 % FS | 0.067 % FS | 0.433 % FS | tt, ss, ff | extracted core |
| mean code, 5 mismatch samples | modulator | <= 0.5 % FS | 0.267 % FS | 0.233 % FS | tt | extracted core |
| OTA1 DC gain | ota1_ac | >= 60 dB | 74.2 dB | 14.2 dB | tt, ss, ff | schematic |
| OTA1 phase margin | ota1_ac | >= 60 deg | 83.0 deg | 23.0 deg | tt, ss, ff | schematic |
| OTA2 DC gain | ota2_ac | >= 60 dB | 68.9 dB | 8.9 dB | tt, ss, ff | schematic |
| OTA2 phase margin | ota2_ac | >= 60 deg | 89.5 deg | 29.5 deg | tt, ss, ff | schematic |
| bias start-up, fast and slow ramp | bias_startup | started | 1 | | tt, ss, ff | schematic |
| latch settling to 1 mV in half a period | latch_settle | <= 1 mV | 0.0011 mV | 0.999 mV | ss | extracted |
| comparator offset sigma, 30 samples | comp_offset | <= 8 mV | 6.20 mV | 1.80 mV | tt | extracted comparator |
| analog supply current | modulator | <= 50 uA | 29.0 uA | 21.0 uA | tt | extracted core |
| VREF current (no limit) | modulator | | 5.37 uA | | tt | extracted core |
| peak SNDR, SNDR with cap mismatch, model agreement, dynamic range | model | | not built | | | |
| decimator bench, reset, flow and slack | decimator_* | | not built | | | |

In the same run the supply current was 19.6 uA at ss and 43.7 uA at ff, and the
five mismatch samples read 0.067, 0.267, 0.067, 0.133 and 0.067 % FS. Two of the
24 modulator runs (samples 2 and 4 at +half scale) started from a false
operating point, AVDD at 2.30 V, and were run again on the Sparse solver by the
bench. The planted circuit fault (the bias start-up kick on the wrong line) was
caught by bias_startup.

OTA1's offset sigma is 0.58 mV over 30 samples at tt (ota1_offset bench,
`signoff sim signoff/saunify.toml ota1_offset --corner tt`, schematic, outside
CI, since no row uses it). The crossings of the ranges are in the document
"Crossings of the operating ranges".
One of them, ff devices at 1.7 V and 105 C, misses the mean-code limit
(1.0 % FS) and is open in signoff/pending.

Noise has not been simulated in the loop: ngspice devices are silent in
transient. OTA1's input-referred noise from 10 Hz to 1 kHz, from a .noise run
outside CI, is 5.8 uV rms at tt and 5.9 uV at ss, 105 C (design note on OTA1
flicker noise).

## Ports of saunify_modulator

| port | direction | level | meaning |
|---|---|---|---|
| VINP, VINN | in | 0.75 V +- 0.4 V | bridge input, +-0.8 V differential full scale |
| CLK | in | 0 / AVDD | 128 kHz, 50 %, P1 while high |
| VREF | supply | 1.5 V | latches, string and DAC levels |
| D0 .. D14 | out | 0 / AVDD | thermometer, Di high when VINP - VINN is above (i - 7) x 107 mV |
| AVDD | supply | 1.7 to 1.9 V | analog supply |
| AVSS | supply | 0 V | ground |

## Use

The sign-off tool `signoff` is required, next to ngspice, xschem, Magic,
Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`. Only a SIGNOFF PASS from
`signoff run` is signed off. Rows not met yet are listed with their reason in
`signoff/pending`.

Run the main bench at the typical corner (this netlists the leaf cells and
draws the quantizer core first):

```
make modulator
```

Run the tests (this installs the Python requirements first):

```
make test
```

Other targets: `make crossings` runs each block's shortest bench at the
crossings of the ranges (see "Crossings of the operating ranges"), and `make core-png` redraws the
picture above.

`.ci/run` installs what it needs, builds everything, runs `signoff run` on every
configuration in `signoff/`, prints `signoff/pending`, runs the tests and prints
its wall time. On the 8-core machine it took 2,404 s. The modulator bench
prints its CPU seconds for each corner and sample: 15,451 s in all in that run
(258 core-minutes with the machine fully loaded, including the two reruns on
Sparse), which is over the budget of the architecture and open in
signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics, the integrators, quantizer and modulator as SPICE |
| layout/ | Magic Tcl scripts of the drawn cells, and the script of the core picture |
| benches/ | ngspice decks, the modulator and OTA1 offset bench scripts, the crossing corners |
| saunify/ | measurement code (mean code from the thermometer outputs, physical range of a run) |
| tests/ | tests of the measurement code, cases in tests/cases, planted faults in tests/faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review, crossings, design notes and the core picture |
