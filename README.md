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
 (VINP, VINN)     OTA1, Cs1 = 28 Cu    OTA2, Cs2, Ci2      caps subtract the    (VREF -> AVDD)
                  Ci1 = 70 Cu          15 Cu2 a side       threshold, latch
                  15 Cu1 a side        ^                   on VREF
                  ^                    |                       |
                  +--------------------+---- LP[14:0], LN[14:0] (0 / VREF) --+
                                                                          |
 CLK --> clock generator (P1, P1D, P2, P2D, STB, P2I)   string on VREF: taps T1..T27, VCM = T14
 bias cell (beta multiplier with start-up) --> OTA1, OTA2
```

The loop is the Boser-Wooley form with two delaying integrators, a1 = 0.4,
a2 = 2.5 and b2 = 2, which gives NTF = (1 - z^-1)^2 with a quantizer gain of
one. Every coefficient is a ratio of the same MIM unit Cu (35.6 fF).

## Results

Figures are from schematic simulation with kit devices, junction areas and
estimated wire loads. No layout is drawn yet and the model is not built, so no
figure comes from an extracted layout or from the model.

All figures below come from one `signoff run signoff/saunify.toml`, made by
`.ci/run` on a clean clone (schematic, kit devices, corners tt 1.8 V 27 C,
ss 1.7 V -40 C, ff 1.9 V 105 C). The figure is the worst over the corners the
row names.

| row | bench | limit | result | corners | status |
|---|---|---|---|---|---|
| mean code at 0, +-half scale, typical | modulator | <= 0.5 % FS | 0.267 % FS | tt | met |
| mean code at 0, +-half scale, every corner | modulator | <= 0.5 % FS | 0.267 % FS | tt, ss, ff | met |
| mean code, 5 mismatch samples | modulator | <= 0.5 % FS | 2.87 % FS | tt | open, see the design note on the mismatch run |
| OTA1 DC gain | ota1_ac | >= 60 dB | 70.9 dB | tt, ss, ff | met |
| OTA1 phase margin | ota1_ac | >= 60 deg | 85.0 deg | tt, ss, ff | met |
| OTA2 DC gain | ota2_ac | >= 60 dB | 68.9 dB | tt, ss, ff | met |
| OTA2 phase margin | ota2_ac | >= 60 deg | 89.5 deg | tt, ss, ff | met |
| bias start-up, fast and slow ramp | bias_startup | started | 1 | tt, ss, ff | met |
| latch settling to 1 mV in half a period | latch_settle | <= 1 mV | 0.0015 mV | ss | schematic only, the row asks for the extracted latch |
| comparator offset sigma, 30 samples | comp_offset | <= 8 mV | 5.06 mV | tt | met |
| analog supply current | modulator | <= 50 uA | 28.6 uA | tt | met |
| VREF current (no limit) | modulator | | 5.25 uA | tt | printed |
| peak SNDR, SNDR with cap mismatch, model agreement, dynamic range | model | | not built | | open |
| decimator bench, reset, flow and slack | decimator_* | | not built | | open |

At ss the supply current is 19.1 uA and at ff 43.5 uA (modulator bench). In the
mean-code runs the errors at tt are 0.00, -0.27 and +0.20 % FS at 0, +half and
-half scale. About 0.22 % FS of the half-scale error is by design, since
Cs1 = 28 Cu sets full scale to 0.8036 V.

Noise has not been simulated in the loop: ngspice devices are silent in
transient. OTA1's input-referred noise from 10 Hz to 1 kHz, from a .noise run
outside CI, is 5.7 uV rms at tt and 6.0 uV at ss, 105 C.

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

The sign-off tool `signoff` is required, next to ngspice, xschem and the
SKY130 PDK under `$PDK_ROOT`. Only a SIGNOFF PASS from `signoff run` is signed
off. Rows not met yet are listed with their reason in `signoff/pending`.

Set up (netlist the xschem leaf cells) and run the main bench at the typical
corner:

```
make all
make modulator
```

Run the tests:

```
make test
```

`.ci/run` installs what it needs, builds everything, runs `signoff run` on every
configuration in `signoff/`, prints `signoff/pending` and runs the tests. It
took 2,503 s on the 8-core machine, most of it the modulator bench, which runs
24 single-threaded ngspice runs (three corners and five mismatch samples, three
input levels each) of about 27,000 time points.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics, the integrators, quantizer and modulator as SPICE |
| benches/ | ngspice decks, and the modulator bench script |
| saunify/ | measurement code (mean code from the thermometer outputs) |
| tests/ | tests of the measurement code, cases in tests/cases |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
