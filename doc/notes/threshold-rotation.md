# Unit-cap mismatch: the kit's figure, and rotation of the thresholds

## The kit's mismatch
Each latch drives its own unit cap in each integrator, so a unit's error is
fed back unshaped. The kit's MIM model draws a unit's value with a relative
sigma of 2.8 % um divided by the square root of its area (the `AGAUSS` term of
sky130_fd_pr__cap_mim_m3_1). The model bench reads that coefficient from the
kit's model file and the unit's drawn size from the extracted array
(4.07 x 4.07 um), which gives 0.688 % a unit, seven times the 0.1 % of the
mismatch row. The kit first shortens the width and the length each by its
metal-3 bias (m3_dw, -0.025 um) and a corner tolerance (tol_m3, zero at
typical), which the bench leaves out: with them the unit reads 0.692 % at tt.
The same formula needs a 28 um square unit, about 1.6 pF, for 0.1 % with
unshaped errors, so the array would grow fifty-fold.

## Rotation
Data-weighted averaging can be done on the quantizer side without putting
anything between a latch and its cap. Latch j compares integrator 2 with the
((j - p) mod 15)-th threshold, and after each decision the pointer moves on by
the code, p <- (p + ones) mod 15. The latches that fire then form a block that
starts at p and wraps round from latch 14 to latch 0, and each unit is used
equally often over a few cycles, so its error is shaped to first order. The
ones count, and so the decimator's input, is the same as without rotation.
Threshold and comparator errors move with the rotation, but they sit at the
quantizer input and the loop shapes them anyway.

In the model (`+rotate=1`) every latch keeps its own offset and its own unit
caps, and only the threshold it compares against moves.

## Results on the model
All figures are from the model bench at tt with the block parameters of that
corner, at the input of the peak (-0.5 dBFS), with the 20 seeds of the
mismatch row. Each seed also draws the comparator and OTA1 offsets (6.96 mV
and 0.58 mV sigma). The figures come from the CI run of commit e6d567b.

| figure | plain | rotated |
|---|---|---|
| SNDR, kit mismatch (0.688 %), worst of 20 seeds | 55.93 dB | 86.31 dB |
| SNDR, kit mismatch, median of 20 seeds | 64.80 dB | 86.80 dB |
| largest in-band line over the DC sweep | -86.0 dBFS, 2.3 dB above the floor (0 V) | -84.0 dBFS at 625 Hz, 9.8 dB above the floor (0.99 FS) |

The rotated loop is better than the nominal one without rotation (85.1 dB at
tt), because rotation also shapes the systematic spread of the extracted
array (design note on the real-number model, noise lines).

The model bench also runs the rotated seeds at the kit's mismatch at the
corner of the peak-SNDR row, ss at 105 C (sndr_kit_rotation_slow_hot_worst_db
and _median_db; no row reads them). With the offsets drawn at their limits,
8 mV for the comparators and 0.8 mV for OTA1 (design review finding 41),
`signoff sim` of the model bench read:

| figure, rotated, kit mismatch, 20 seeds | tt, 27 C | ss, 105 C |
|---|---|---|
| worst | 86.60 dB | 85.10 dB |
| median | 86.89 dB | 85.57 dB |
| peak SNDR, nominal caps, for comparison | 87.65 dB | 86.52 dB |

The DC sweep runs seed 1 at the kit's sigma with the model's noise, 16,384
codes at each of 37 inputs from -full to +full scale, evenly spaced by 1/16 of
full scale and with 0.97 and 0.99 of full scale added on each side. Rotation
makes a line where the block pattern repeats slowly, near full scale, where
the pointer moves by nearly 15 (or 0) each cycle. The largest one, at 0.99 of
full scale, is 9.8 dB above a lobe's share of the in-band noise and 84 dB
below full scale. Inputs that close to full scale are past the point where the
sine's peak SNDR falls (-0.25 dBFS), so the tone is outside the useful range
for AC signals, but a pressure bridge is a DC signal and may rest there.

## The decimator must count plainly
The decimator's bubble correction pads the thermometer with a 1 below latch 0
and a 0 above latch 14 and takes a three-input majority of each bit. On a
rotated block this is wrong: a block starting at latch 1 gains a one, a
wrapped block starting at latch 14 leaves latch 14 as a lone 1 and loses it,
and a lone 1 or a lone 0 (codes 1 and 14) is removed except at the ends. On
the rotated record at the peak input, 26.5 % of the codes changed by one, and
the SNDR of the corrected count was 33.9 dB against 87.0 dB for the plain
ones count (saunify/rotation.py, whose correction agreed with a line-by-line
copy of the RTL's majority on all 2^15 patterns in a check run once, outside
the tests). With rotation on, the decimator must take the plain ones count of
D[14:0], which is exactly the DAC charge whatever the pattern.

## Cost on transistors
- **Threshold selection.** A barrel shift of the 15 tap pairs in four stages
  (rotate by 1, 2, 4 and 8 under the pointer's bits) needs a 2-to-1 selector
  on each of the 30 tap lines in each stage, 240 switches. The taps span
  0.375 to 1.125 V, and an NMOS alone with its gate at AVDD is nearly off at
  1.125 V at ss and -40 C, so the upper taps need transmission gates: about
  480 transistors. The modulator has about 670 now (the quantizer 465, each
  integrator 48, the clock generator 94, the bias cell 16), so the transistor
  runs would carry about 70 % more devices, and each run of 224 cycles would
  cost perhaps 3 to 4 more core-minutes on top of its 6.
- **Settling.** The comparators take their tap pair in P2, 35 to 50 ns before
  the strobe. Four switches in series (a few kOhm) add little to the string's
  own source impedance (tens of kOhm at mid-string) into the 59 fF input caps.
  The pointer changes at the rising edge of P1, so the shifter has all of P1
  to settle, and the charge of its internal nodes lands on the taps while no
  comparator is connected.
- **Pointer logic.** The pointer registers (p + ones of D) mod 15 at the
  rising edge of P1, formed from D while it holds through P2: a 15-input ones
  count, a 5-bit sum less 15 when it reaches 15 (an end-around carry would
  close a combinational loop), four flip-flops and the select drivers, about
  60 standard cells. It is logic with its own bench and flow, and would run in
  the transistor benches through d_cosim.
- **Decimator.** A mode input that bypasses the bubble correction.

## Next step
Rotation turns the kit's own unit mismatch from 55.9 dB worst to 86.3 dB on
the model, so it removes the largest gap between the drawn array and the
mismatch row. The cost is in simulation time more than in area or power. A
first transistor step would be the shifter alone on the drawn string with the
15 comparators, judged on threshold settling at the strobe.

## Failure: the pointer hung the transient in d_cosim
The first wrapper for the transistor runs put p, sel and selb on one output
vector of 34 bits. ngspice stopped advancing at the start of the transient
and never finished, with no message. ivlng keeps the value of each port in one
32-bit word, and a port of more bits hangs it: with a plain assignment from
input to output, 18 in and 32 out ran, 18 in and 33 out hung, and 3 in and 34
out hung. The wrapper now has 18 bits in and 30 out (sel and selb); p is the
index of the high sel line, which is what the rotation check needs.
tests/test_pointer_cosim.py runs the wrapper in ngspice with a 60 s limit.
