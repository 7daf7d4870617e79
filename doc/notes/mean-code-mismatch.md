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

## Still open
The cause of the broken codes is not found yet. Candidates are the level
shifter losing its state when the latch resets and a latch missing a decision
under mismatch. The offset share needs offset cancellation in integrator 1 or a
larger OTA1 input pair. The row stays in the pending list until then.
