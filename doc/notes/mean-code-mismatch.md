# Mean code in the mismatch run

## What failed
In the `signoff run` of .ci/run (five fixed-seed mismatch samples at tt,
schematic), the worst mean-code errors of the samples were 0.27, 0.87, 2.87,
0.53 and 0.80 % FS, against 0.5 % FS. The nominal tt, ss and ff runs of the
same bench gave 0.27 % FS at most.

## What was seen
In sample 3 at zero input, 6 of the 200 counted cycles read the thermometer
000010000000000 (one bit high) between normal codes near mid-scale. Each such
cycle pulls the mean by about 13 codes / 200, which is the whole 2.9 % FS. The
VREF current stayed at 5.2 uA, so the string did not run away as in the note on
the threshold string. The smaller misses (0.5 to 0.9 % FS) fit the OTA1 input
offset of about 1.5 mV sigma times the 1.53 gain from the DAC caps, on top of
the 0.22 % FS full-scale error and the 200-cycle window.

## Cause and fix
The broken codes were not a circuit fault. At the strobe of cycle 15 of that
run, VCM jumped from 0.745 V to 12.5 V within 60 ps and AVDD was pulled to
2.35 V, a false solution of the simulator (design review, finding 11, and the
design note on the modulator run time). The bench now rejects any run that
leaves the physical range and runs it once more on the Sparse solver. The
smaller misses were OTA1's offset, which the larger devices in the design note
on the OTA1 offset cut from 1.56 to 0.58 mV sigma, and the full-scale error of
Cs1 = 28 Cu, removed by the Cu/8 unit.

With both, and the quantizer core extracted, `signoff sim signoff/saunify.toml
modulator --corner tt --samples 5` read 0.067 % FS nominal and 0.067, 0.267,
0.133 and 0.133 % FS in samples 1 to 4. Sample 2, the worst before, fell from
0.87 to 0.27 % FS. In sample 5 the operating point itself came out false (VCM
at 2.46 V, AVDD at 2.30 V at time zero), and the run went to Sparse. The bench
now also pins VCM at VREF/2 in its initial conditions, which gave the right
operating point in that deck.
