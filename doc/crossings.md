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
signoff/saunify.toml, and `make crossings` runs every bench below at all four
corners, one `signoff sim` a bench:

```
signoff sim benches/crossings.toml BENCH --corner ss,ff_1v7,ss_rc_low,ff_rc_high --samples 0
```

The quantizer core (string, comparator, level shifter, unit-cap array) was
simulated from its extracted layout, the comparator with its fingers merged,
and every other block from its schematic. VREF is 1.5 V throughout. The
results below are from after the repair of the summing-node switches (design
note on the summing-node switches).

## Results

| block | bench | figure | ss | ff_1v7 | ss_rc_low | ff_rc_high | limit |
|---|---|---|---|---|---|---|---|
| bias | bias_startup | started | 1 | 1 | 1 | 1 | 1 |
| OTA1 | ota1_ac | DC gain, dB | 75.5 | 73.1 | 75.5 | 74.2 | >= 60 |
| OTA1 | ota1_ac | phase margin, deg | 85.7 | 83.2 | 84.9 | 83.9 | >= 60 |
| OTA2 | ota2_ac | DC gain, dB | 68.9 | 68.8 | 68.9 | 69.3 | >= 60 |
| OTA2 | ota2_ac | phase margin, deg | 90.0 | 89.7 | 89.9 | 89.8 | >= 60 |
| clock generator | clockgen | shortest non-overlap, ns | 53.3 | 31.9 | 42.4 | 30.2 | >= 20 |
| clock generator | clockgen | STB after P2, ns | 49.8 | 40.9 | 41.1 | 43.3 | 30 to 60 |
| clock generator | clockgen | P2I after STB, ns | 24.5 | 21.3 | 19.7 | 22.7 | about 20 |
| comparator, string, level shifter | latch_settle | settling error, mV | 0.0011 | 0.075 | 0.0010 | 0.0054 | <= 1 |
| switches, unit caps, whole loop | modulator | mean code error, % FS | 0.067 | 0.133 | 0.067 | 0.067 | <= 0.5 |
| whole loop | modulator | settled cycle after power-up | 16 | 16 | 19 | 12 | before 24 |
| whole loop | modulator | runs repeated on Sparse | 0 | 0 | 0 | 1 | |
| whole loop | modulator | AVDD current, uA | 19.6 | 42.6 | 26.8 | 31.9 | <= 50 at tt |

The OTA, bias, clock generator and latch rows come from `make crossings` after
the repair. The ss and ff_1v7 columns of the modulator are the locked ss corner
and the locked row at ff and 1.7 V (the same corner as ff_1v7), from the
`.ci/run` of commit 744530b. The ss_rc_low and ff_rc_high columns are from
`signoff sim benches/crossings.toml modulator --corner ss_rc_low,ff_rc_high
--samples 0` on the same commit, which also ran ff_rc_high at 1.7 V (0.000 %
FS, settled at cycle 13, no rerun). The clock generator has no locked row. Its
windows are those of the architecture (section Timing) and of the design note
on the clock generator timing.

## Failures

### Mean code at ff, 1.7 V, 105 C
Before the repair the modulator read 1.00 % FS at +half scale and -0.93 % FS
at -half scale, 0.07 % FS at zero, a gain error of the loop that appeared only
where fast devices, the hot end and the low supply meet. In runs of 100
counted cycles at +half scale, the same corner gave 1.07 % FS, at 27 C
0.13 % FS and at 1.8 V 0.13 % FS. A slower DAC top-plate reset switch
(L = 0.5) made it 4.3 % FS, slower latch resets 0.40 % FS and high-threshold
latch resets 0.80 % FS, and OTA1's gain over its swing was the same at 1.7 V
and 1.9 V.

The cause was found in a traced run. Early in P1 the latch resets kick the DAC
top plate above AVDD, and the PMOS half of the transmission gate that joins
that plate to the summing node, with its gate at AVDD in P1, conducts a charge
that follows the code, 2.1 % of the DAC charge. Every switch onto a summing
node is now an NMOS alone, and the reset PMOS is wider, so the plate stays
near VREF (design note on the summing-node switches). The corner is now the
locked row mean_code_low_supply, and the table above shows it after the
repair.

### False solution at ss_rc_low
The first run at ss_rc_low was rejected by the modulator bench's range check.
At the strobe of cycle 210 (1644.8 us) VCM jumped to 11.4 V and AVDD to 2.39 V
at -half scale, the same false solution as in the design review (finding 11),
here with Gear integration. The rerun on Sparse then started from a false
operating point (AVDD at 2.26 V), so the bench failed. With VCM and the bias
start-up latch set in the initial conditions, the same corner then ran clean
with no rerun and read 0.133 % FS. Every run now starts from a supply ramp
with no operating point, so no false operating point is possible. After that
change the same corner jumped once more, at -half scale 19 us into the run
(VCM to -4.6 V), and the locked ss corner at +half scale at 707 us (VCM to
9.8 V). The option rshunt = 1e12 removed both, but at ff_rc_high, zero
input, AVDD then jumped to 2.27 V at cycle 202, and that run was made again on
Sparse (reruns = 1 in the table's run). The bench keeps its range check and
its rerun on Sparse (design note on the modulator run time).
