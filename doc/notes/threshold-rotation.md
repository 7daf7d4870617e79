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
The model bench runs the 20 seeds of the mismatch row at the kit's sigma, at
the input of the peak, with the block parameters of the corner. Each seed
also draws the comparator and OTA1 offsets, at the comparator row's limit of
8 mV and at OTA1's budget of 0.8 mV (design review finding 41), so the
figures hold for any comparator and OTA1 that meet those. The rotated seeds
run at tt and at the corner of the peak-SNDR row, ss devices at 105 C
(sndr_kit_rotation_slow_hot_worst_db and _median_db; no row reads them).
From the CI run of commit 4f8cca9:

| figure, kit mismatch (0.688 %), 20 seeds | plain, tt | rotated, tt | rotated, ss at 105 C |
|---|---|---|---|
| worst | 56.24 dB | 86.60 dB | 85.10 dB |
| median | 65.21 dB | 86.89 dB | 85.57 dB |
| peak SNDR, nominal caps, for comparison | 87.65 dB | | 86.52 dB |
| largest in-band line over the DC sweep (tt) | -86.2 dBFS at 484 Hz, 5.2 dB above the floor (0.375 FS) | -85.3 dBFS at 516 Hz, 9.2 dB above the floor (0.99 FS) | |

The DC sweep runs seed 1 at the kit's sigma with the model's noise, 16,384
codes at each of 37 inputs from -full to +full scale, evenly spaced by 1/16 of
full scale and with 0.97 and 0.99 of full scale added on each side. Rotation
makes a line where the block pattern repeats slowly, near full scale, where
the pointer moves by nearly 15 (or 0) each cycle. The largest one, at 0.99 of
full scale, is 9.2 dB above a lobe's share of the in-band noise and 85.3 dB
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

## On transistors: a variant, not a mode
Rotation is built as a variant with its own modulator (saunify_modulator_rot)
and its own drawn row (saunify_quantizer_rot), judged in the configurations of
the product beside the plain loop. The plain product keeps its netlist and its
run cost. A mode would put the rotator and the pointer into every transistor
run of CI, and no rotator came near the 20 % budget of design review finding
42.

### Rotators tried
Each was placed in the extracted plain row of the modulator deck at tt
(30 cycles, +half scale, KLU, the bench's options) and run side by side with
the plain deck on this 8-core machine (folders under /work/gen, outside the
project). The select lines were held at pointer 0 unless stated.

| rotator | devices added | CPU per cycle against the plain deck |
|---|---|---|
| four-stage barrel shift, transmission gates of minimum size | 480 transistors | +96 % |
| two ring strings, native NMOS segment switches, schematic | 90 transistors, 34 res_xhigh_po | +59 % |
| the same with ideal resistors (not buildable; the share of the kit's resistors) | 90 transistors | +20 % |
| built: two ring strings, transmission-gate segments, drawn and extracted, pointer through d_cosim | 120 transistors, 34 res_xhigh_po, 30 select lines | +118 % (5.99 against 2.74 s a cycle, four runs side by side) |

The built row with its select lines held at pointer 0 ran at 4.13 s a cycle
and with the pointer at 4.62 s (two runs side by side), so the pointer and its
bridges add about 12 %, mostly in time points. The kit's poly resistor is a
behavioural element of its own voltage, and 34 of them cost more than the 90
switches. Device bypass, which would cut this, moves the mean code and stays
off (finding 42).

The native-device ring failed on function too: with its gate at 0 V the
nfet_03v3_nvt does not open the cut across 0.75 V, and its leakage grew with
its width and shortened the ring's span by 8 to 13 % at ff (DC sweeps of the
schematic rotator at 1, 2 and 4 um). The ring's top feed first used a
0.42 um standard pfet, which dropped 0.24 V at ss; the feeds are now low-Vt
devices of 2 and 4 um.

### The rotator
Two ring strings of the string's own unit (res_xhigh_po_1p41, 7.6 um), 15
segments and two 7-unit ends each. Ring P node j is REFP_j and ring N node j
is REFN_j, each comparator on its own node. At pointer p the segment into node
p opens; ring P takes its bottom end at node p and its top at node p - 1, ring
N the reverse. Each segment is a transmission gate (lvt 4/0.15 and 8/0.35),
each node has a bottom feed (lvt NMOS 2/0.15) and a top feed (lvt PMOS
4/0.35): 120 transistors on 30 select lines, the pointer's one-hot SEL and its
complement, driven from the pointer's flip-flops with no transistor stage. The
rings draw 10 uA more from VREF. At pointer 0 the rotator gives the plain
mapping, so ROT low is the specified loop.

The rotator map (`rotator_map`, a DC sweep of the pointer on the extracted
rotator) reads each latch's threshold at all 15 pointer values:

| corner | largest error against the threshold at pointer 0 | largest error against (k - 7) 2 VREF / 28 | span T21 - T7 |
|---|---|---|---|
| ss, 1.7 V, -40 C | 0.00004 mV | 20.5 mV | 1.541 V |
| tt | 0.0001 mV | 9.7 mV | 1.519 V |
| ff, 1.9 V, 105 C | 0.00000001 mV | 5.9 mV | 1.512 V |

The span is 1 to 3 % wider than the string's 1.5 V: the segment gates add to
each segment and the feeds to the ends. That is a quantizer gain 1 to 3 %
lower, which the loop does not notice; the error to the ideal is mostly that
gain (3 mV INL at ss in the schematic sweep).

### The pointer
rtl/saunify_pointer.sv registers (p + ones of D) mod 15 with a 5-bit sum less
15 (finding 35), and the one-hot select lines from flip-flops, so no decode
glitch reaches a switch. In the transistor runs it is clocked by P1, which the
rotated modulator brings out: a pointer on CLK moved the rings 2.7 ns after
the clock edge, while P2 was still falling and the comparators were still on
their ring nodes (finding 32). The decimator takes the plain ones count while
its registered rot is high (finding 31). Pointer and decimator go through the
flow as one top, saunify_digital.

### Row, strobe and settling
In P2 the comparators' input capacitors move onto their ring nodes, and the
rings recover much more slowly than the string. At ss, in the extracted
rotated row with the strobe held off, the largest tap-pair error was 247 mV
20 ns into P2 and fell with a time constant near 100 ns: 82 mV at 100 ns,
3.7 mV at 400 ns and 0.41 mV at 600 ns. The plain row was at 0.44 mV after
100 ns. Each ring node carries two segment gates and two feeds besides its
comparator.

The strobe was not moved in the end; it stays 35 to 50 ns after P2. Two
later strobes were tried in the clock generator. With 0.42/12 on a 15.2 um MIM
square (111 to 149 ns after P2) the plain row's taps were back within 0.43 mV
at the strobe at ss, but in the `.ci/run` of 9d02940 the plain modulator's
runs jumped to false solutions four times on KLU (AVDD to 2.49 V at ff, VCM to
1.88 V and AVDD to 2.02 and 2.09 V in other runs), and the ss run at zero
input failed on Sparse as well (VCM to 1.97 V at cycle 80), where earlier CI
runs needed one rerun in 34. With 0.42/14 on 30.4 um (478 to 609 ns), set
for the rings, the runs jumped at the strobe edge in the plain loop at tt (VCM
to -3.2 V, AVDD to 2.25 V at cycle 82) and in the rotated loop (VCM to
0.23 V, both outputs of integrator 2 to -0.66 V). A strobe far from the edges
of the bench's sources meets the transient with long time steps; the jumps
were not traced further. So the plain row still decides about 38 mV from its
resting taps at ss (37.0 mV in `signoff sim` of quantizer_settle) and the
rotated row 178 mV from them (CI run of 4f8cca9). The plain settling bench
drives latch 14 half a step either side of its resting threshold. In the
rotated row that drive left the latch at threshold 14 deciding low both
times, at pointer 0 and at pointer 9, since the kick of all 15 comparators on
a ring moves its threshold at the strobe by 87 mV, from 770.4 to 857.7 mV at
pointer 0 and to 855.9 mV at pointer 9; latch_settle_row_rot gave no figure in
that run. Every comparator on a ring is kicked alike, so the thresholds keep
their order, and the loop takes the shift as a quantizer gain (no counted
cycle of the rotated runs broke the block). The rotated bench now reads the
threshold that latch sees at the strobe, in two short runs with the input on
it and no overdrive, and drives half a step either side of that: at ss all
30 outputs reached their rails within 0.103 mV at both pointers, the latch at
threshold 14 followed the sign, and the largest tap-pair error at the strobe
was 194 mV (the same in `signoff sim` of the bench and in the `.ci/run` of
e3f0ec8, whose quantizer configuration gave SIGNOFF PASS). The error at the
strobe stays open in signoff/pending, with the ways on: a strobe that the
runs survive (a breakpoint of the bench's sources just before it, not tried),
or lower string and ring impedance at the cost of VREF current.

In the rotated row the ten taps of the string that no comparator used jumped
to hundreds of volts at power-up (design note on the string runaway); the row
has a divider with only VCM, T15, T18 and T10 in its place. The select lines
of the transistor runs rise with AVDD, as the pointer's logic supply does: held
at 1.8 V from the first time point by the bridges, they drove every ring node
and both outputs of integrator 2 to -0.7 V during the supply ramp, on KLU and
on Sparse.

### The rotated loop on transistors
`make modulator-rot` (`signoff sim signoff/saunify.toml modulator_rot
--corner tt,ss,ff`) on the working tree of commit 4f8cca9, the strobe 40 ns
into P2, ROT high from the supply ramp, 24 cycles to settle and 200 counted:

| corner | mean code error at 0, +half, -half scale | cycles breaking the block | pointer values seen | supply, VREF current | CPU s of the three runs |
|---|---|---|---|---|---|
| tt | no figure at 0 (below); +0.067, 0.000 % FS | -, 0, 0 | -, 9, 7 | 29.0 uA, 14.6 uA | 2,136 and a rejected pair |
| ss, 1.7 V, -40 C | 0.000, +0.067, 0.000 % FS | 0, 0, 0 | 5, 9, 7 | 19.6 uA, 12.6 uA | 3,331 |
| ff, 1.9 V, 105 C | +0.067, +0.067, -0.067 % FS | 0, 0, 0 | 4, 8, 8 | 44.0 uA, 17.1 uA | 2,483 |

The bench stopped at tt, so the two tt runs that finished were read from
their folders with the bench's own functions (level_codes, rotation_check
and settled_cycle of benches/modulator.py). Every loop had settled by cycle
13 to 18. The latches that fired were the block at the traced pointer in
every counted cycle, though the rings are far from rest at the strobe: every
comparator on a ring is kicked alike, so the thresholds stay in order. The
rings and the divider draw 8 to 11 uA more from VREF than the plain string.

The run at zero input at tt, where the pointer moves by 7 or 8 and so wraps
every other cycle, left the physical range on KLU at cycle 112 (O2N at
-0.67 V) and on its Sparse rerun at cycle 99 (O2P at -0.66 V, O2N at
-0.65 V and VCM at 0.32 V at the first output point of P2, 777.6 us, both
outputs of integrator 2 falling 1.4 V within one output step). In the run of
09c81e4's netlists it had left the range at the same cycle 112 on KLU.
A trace of that Sparse run from 776.8 us with every node saved (outside the
project: the same deck with its maximum step set to the bench's output step,
so that the solver took the same path, and it left the range at the same
point) names the node that leads. 65 ns into P2, just after the strobe and
0.3 ns after P2I rose, the top end resistors of both rings (7 units of
res_xhigh_po from VREF to the top feed nodes FPU and FNU) jumped together in
one time step: FPU from 1.12 V to -321 V and FNU to -318 V. Every ring node
followed to -0.9 V, where the feeds' junctions clamp it, and through the
comparators' input capacitors both outputs of integrator 2 fell below
ground. It is the false solution of the kit's behavioural poly resistor (tool
notes): each feed node carries only its end resistor and fifteen drains.

With a 20 um MIM square (about 0.8 pF) from each of the four feed nodes (FPU,
FNU, FPB, FNB) to AVSS, added to a copy of the extracted row outside the
project, the same zero-input deck at tt ran all 224 cycles on KLU and on
Sparse with no node out of range: mean code 0.000 % FS, no cycle breaking
the block and four pointer values on both, 972 and 1,633 s of analysis, the
supply and VREF currents unchanged (29.1 and 14.6 uA), read with the bench's
own functions. The feed nodes sit at the same level whatever the pointer, so
the capacitors never recharge, and they hold the ring ends still against the
comparators' kick. Drawing them in the rotator (four 20 um squares, about
1,800 um^2 beside the rings) and running the rotated benches again is the
next step; it is not in this change.

A run costs 770 to 1,190 CPU s on KLU, about twice the plain one, so the
rotated runs are `make modulator-rot` and not rows of CI (signoff/pending).

### Open
- The strobe and the rings' settling (above): the rings are 178 to 194 mV
  from rest at the strobe at ss, and the plain row's taps 37 mV.
- The rotated runs cost more than CI's time allows, and the run at zero input
  at tt gives no figure on either solver until the feed capacitors (above)
  are drawn.
- The rotator's span is 1 to 3 % wider than the string's, a quantizer gain
  the loop does not need trimmed.

## Failure: the pointer hung the transient in d_cosim
The first wrapper for the transistor runs put p, sel and selb on one output
vector of 34 bits. ngspice stopped advancing at the start of the transient
and never finished, with no message. ivlng keeps the value of each port in one
32-bit word, and a port of more bits hangs it: with a plain assignment from
input to output, 18 in and 32 out ran, 18 in and 33 out hung, and 3 in and 34
out hung. The wrapper now has 18 bits in and 30 out (sel and selb); p is the
index of the high sel line, which is what the rotation check needs.
tests/test_pointer_cosim.py runs the wrapper in ngspice with a 60 s limit.
