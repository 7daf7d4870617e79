# Production test mode

## Circuit
TEST1 and TEST0 are static AVDD levels. saunify_testdec decodes them with two
inverters and four NOR2 gates (minimum devices, series PMOS four times the
NMOS width) into NORM and NORMB for the bridge gates and one enable a test
mode, TVCM, TUP and TDN. saunify_inputsel sits in front of integrator 1's
sampling switches:

| mode | TEST1 TEST0 | XP | XN | level, differential |
|---|---|---|---|---|
| normal | 00 | VINP | VINN | the bridge |
| offset | 01 | VCM | VCM | 0 |
| gain up | 10 | T18 | T10 | +8/28 VREF = +0.4286 V, 15/28 of full scale |
| gain down | 11 | T10 | T18 | -0.4286 V |

The bridge goes through the same lvt transmission gate as every other
signal switch (design note on the transmission gate), off in every test mode.
The taps and VCM sit between 0.54 and 0.96 V, where an lvt NMOS with its gate
at AVDD conducts at ss, so each test switch is a single saunify_nswitch.
Because the level is eight string segments and full scale is
15 Cu x VREF / (2 Cs1), the ratio of level to full scale does not depend on
VREF.

## Loading of the taps
The taps drive Cs1 (28.125 Cu, about 1 pF a side) only in P1; in P2 the
sampling switches are open and XP and XN carry only their switches. T18 and
T10 see about 70 kOhm of string, T14 (VCM) 75 kOhm and its decoupling cap, so
the time constant is about 70 ns against a P1 of 3.9 us. The comparators
move their input caps to their tap pairs in P2, 35 to 50 ns before the
strobe, when the test switches draw nothing, so the thresholds that share T18
and T10 are not moved at the decision. This was worked out from the
resistances and the timing, not simulated on its own; the test_modes bench
checks the result on the whole modulator: in the CI run of af816b8 at tt the
three modes read 0.000, +0.095 and +0.038 % FS of their levels, the loop
settled by cycle 14 and no bubble was counted.

## Normal mode
With both pins low the test switches are off and add their junctions to XP
and XN. The modulator bench at tt (`signoff sim signoff/saunify.toml
modulator --corner tt --samples 0`, before the commit of the mode) gave the
figures of the CI run of 8239b16: 0.067 % FS at 0 and +-half scale at 1.8 and
1.7 V, 29.0 uA from AVDD and 5.31 uA from VREF, settled by cycle 14 or 15, no
rerun. In the CI run of af816b8 the mean-code rows read 0.000 % FS at tt,
0.067 % FS over tt, ss and ff and at ff 1.7 V, and 0.267 % FS worst of the
five mismatch samples (0.267 in the run of 8239b16); the supply current was
29.0 uA at tt.

## Run time
The decode, the bridge gates and the six test switches add 32 transistors to
the loop. On one short deck (24 cycles to settle, 8 counted, tt) run side by
side on this machine, the modulator took 456.1 CPU s without them and
478.8 CPU s with them, 5.0 % more.

## Level spread
The gain levels are a ratio of eight 1.41 x 7.6 um segments to the rest of
the string. Thirty copies of the drawn string with the kit's mismatch in one
operating point (test_modes bench, tt) gave T18 - T10 = 0.42878 V mean and
1.458 mV sigma: 0.34 % of the level, 0.18 % of the 0.8 V full scale of the
mean-code rows, 0.55 % at three sigma. The architecture's 0.085 % FS sigma
for the same ratio is referred to the 1.6 V span. A good die can therefore
read 0.55 % FS off in modes 10 and 11 before its own error, so the
production limits there add this spread to the mean-code limit (datasheet,
section Production test). Mode 01 does not see it.

## Planted fault
tests/faults/bridge_gates_swapped.patch gives the bridge gates NORM and NORMB
the wrong way round. The model's block run reads the input select in all
four modes on the string, so the bridge path's gain falls to 0.007 at ss and
0.002 at ss 105 C, where the sndr_peak row read 28.77 dB in the CI runs of
af816b8 and b0839c9.

## Failure: the fault stopped the bench
The first run of the planted fault ended the model bench with "gain is
0.0070, more than 5.0% off 1": the sine fit's gain check compared the output
with the bridge input, so a design that loses the bridge looked like a broken
measurement and gave no figure. The check now compares with the input path's
gain from the block run, and is skipped when that puts the tone below
-20 dBFS; a bridge path that loses signal reads as a low SNDR.

## Failure: a VCM jump at ss
`make test-modes` stopped at ss on mode 10: the settling check found
integrator 2's common mode 62 mV low at cycle 22, back within 5 mV only at
cycle 26, after counting starts at 24. The trace shows VCM at 1.52 V at the
start of P2 in that cycle, decaying over a quarter period, and one wrong
decision (code 1 for 9). VCM carries 4 pF to AVSS and 75 kOhm to the string,
so no charge in the circuit can move it by 0.77 V within 1/32 of a period.
The same deck run for 32 cycles on Sparse, and on KLU with trtol = 7 and
reltol = 1e-3, kept VCM within 0.72 to 0.87 V from the first cycle. The
cause is taken to be a false solution of the loose KLU settings. It slips
through the bench's physical range, which lets a tap reach VREF + 0.3 V.

A range of VREF/2 +- 0.3 V for VCM would have sent the run to Sparse, but ff
already reaches 0.944 V in its first cycles and the range is shared with
every modulator run of CI, so it was not added. The CI run of this change
then met a false solution of the same kind at ss in normal mode, with the
bias cell's ng at 2.3 V (design note on the modulator run time); the bias
gate lines are now traced and held to their range. `signoff sim
signoff/saunify.toml test_modes --corner ss --samples 0` on 62ef504, with ng
and pg traced, stopped the same way: VCM went to 1.521 V at 22.53 periods while
ng and pg stayed at 0.624 and 0.449 V, so this jump is of another kind, a
single point after which VCM relaxes through the string with the time constant
of its decoupling. It remains open. Modes 01 and 11 at ss settled by cycle 16
and read 0.000 and +0.038 % FS.

