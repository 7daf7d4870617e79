# Crossings of the operating ranges

The locked corners pair slow devices with the cold end at 1.7 V and fast devices
with the hot end at 1.9 V. Each block's shortest bench was also run once, outside
CI, where the ranges cross:

| corner | process | AVDD | temperature | res and cap |
|---|---|---|---|---|
| ss | ss | 1.7 V | -40 C | high |
| ff_1v7 | ff | 1.7 V | 105 C | low |
| ss_rc_low | ss | 1.7 V | -40 C | low |
| ff_rc_high | ff | 1.9 V | 105 C | high |

The extra corners are in benches/crossings.toml, which includes
signoff/saunify.toml, and `make crossings` runs every bench below at every
corner, one `signoff sim` each:

```
signoff sim benches/crossings.toml BENCH --corner ss,ff_1v7,ss_rc_low,ff_rc_high --samples 0
```

The quantizer core (string, comparator, level shifter, unit-cap array) was
simulated from its extracted layout and every other block from its schematic.
VREF is 1.5 V throughout.

## Results

| block | bench | figure | ss | ff_1v7 | ss_rc_low | ff_rc_high | limit |
|---|---|---|---|---|---|---|---|
| bias | bias_startup | started | 1 | 1 | 1 | 1 | 1 |
| OTA1 | ota1_ac | DC gain, dB | 75.5 | 73.1 | 75.5 | 74.2 | >= 60 |
| OTA1 | ota1_ac | phase margin, deg | 85.4 | 83.0 | 84.7 | 83.8 | >= 60 |
| OTA2 | ota2_ac | DC gain, dB | 68.9 | 68.8 | 68.9 | 69.3 | >= 60 |
| OTA2 | ota2_ac | phase margin, deg | 89.7 | 89.6 | 89.6 | 89.7 | >= 60 |
| clock generator | clockgen | shortest non-overlap, ns | 53.3 | 31.9 | 42.4 | 30.2 | >= 20 |
| clock generator | clockgen | STB after P2, ns | 49.8 | 40.9 | 41.1 | 43.3 | 30 to 60 |
| clock generator | clockgen | P2I after STB, ns | 24.5 | 21.3 | 19.7 | 22.7 | about 20 |
| comparator, string, level shifter | latch_settle | settling error, mV | 0.0011 | 0.075 | 0.0010 | 0.0054 | <= 1 |
| switches, unit caps, whole loop | modulator | mean code error, % FS | 0.067 | 1.0 | 0.133 | 0.067 | <= 0.5 |
| whole loop | modulator | AVDD current, uA | 19.6 | 42.6 | 26.8 | 31.9 | <= 50 at tt |

The ss column of the modulator is the locked ss corner, from
`signoff sim signoff/saunify.toml modulator --corner ff,ss --samples 0`. The
ff_1v7 and ff_rc_high modulator runs were made before the bench set VCM and the
bias start-up in its initial conditions, and were not repeated since. The
clock generator has no locked row. Its windows are those of the architecture
(section Timing) and of the design note on the clock generator timing.

## Failures

### Mean code at ff, 1.7 V, 105 C
The modulator reads 1.00 % FS at +half scale and -0.93 % FS at -half scale,
0.07 % FS at zero. It is a gain error of the loop, and it appears only where
fast devices, the hot end and the low supply meet. In runs of 100 counted
cycles at +half scale outside CI (the modulator deck with the ff_1v7 netlists),
the same corner gave 1.07 % FS, at 27 C 0.13 % FS and at 1.8 V 0.13 % FS.
Fitting integrator 1's output step of each cycle to the input, the code and
its own output shows a leak of 2.4 % a cycle at 1.7 V against 0.06 % at 1.8 V,
with a hundred times the scatter. OTA1's DC gain over the output swing is the
same at 1.7 V and 1.9 V (ff, 105 C, a DC sweep outside CI), so it is not the
amplifier's gain. At 1.7 V, the PMOS switches whose source sits at VREF and
whose gate sits at AVDD are off by only 0.2 V. The summing nodes leak upwards by
23 mV during P1, against 7 mV at 1.9 V. The strength of those switches moves
the error: the DAC top-plate reset switch at L = 0.5 gave 4.3 % FS, and the
comparator's latch resets at L = 0.5 gave 0.40 % FS. High-threshold latch
resets gave 0.80 % FS. The mechanism that turns this into a differential error
is not found yet, so the case stays open in signoff/pending.

### False solution at ss_rc_low
The first run at ss_rc_low was rejected by the modulator bench's range check.
At the strobe of cycle 210 (1644.8 us) VCM jumped to 11.4 V and AVDD to 2.39 V
at -half scale, the same false solution as in the design review (finding 11),
here with Gear integration. The rerun on Sparse then started from a false
operating point (AVDD at 2.26 V), so the bench failed. With VCM and the bias
start-up latch set in the initial conditions, the same corner ran clean with no
rerun and read 0.133 % FS (the figures in the table). That is not a fix of the
jump itself, which depends on the time points, so the bench keeps its range
check and its rerun on Sparse.
