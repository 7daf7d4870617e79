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
estimated wire loads (no layout is drawn yet). Each names the bench of
`signoff/saunify.toml` that made it.

RESULTS_TABLE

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
configuration in `signoff/`, prints `signoff/pending` and runs the tests.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics, the integrators, quantizer and modulator as SPICE |
| benches/ | ngspice decks, and the modulator bench script |
| saunify/ | measurement code (mean code from the thermometer outputs) |
| tests/ | tests of the measurement code, cases in tests/cases |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
