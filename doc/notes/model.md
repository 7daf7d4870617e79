# Real-number model of the modulator

## Equations
The model (model/saunify_model.sv) steps the loop once a clock cycle. Each
integrator is kept as two single-ended outputs around their common mode, and
every transfer is a charge in coulombs on one side:

| phase | integrator 1, P side (N side mirrored) | integrator 2 |
|---|---|---|
| P1 | Cs1 samples u/2; Cs2 samples x1/2; comparator i decides x2p - x2n > t_i + o_i | |
| P2 | q1 = Cs1 u/2 + sum Cu1_i (Vsum - VREF + Vreset - L_i) + Csum1 vn/2 + kT/C | q2 = Cs2 x1/2 + sum Cu2_i (...) + kT/C |
| end of P2 | x1 <- h1 x1 + (1 - e1) s1 q1, clipped at the swing limit | the same with h2, s2, e2 |

L_i is the latch level of comparator i (high or low level on its side, the
complement on the other), Vreset the latch level in P1 and Vsum the summing-node
bias (the string's centre tap). Csum1 = Cs1 + the sum of the Cu1 on the side.
For an OTA of DC gain A the charge left on the summing node gives

    h = Ci (1 + 1/A) / (Ci (1 + 1/A) + Csum / A),   s = 1 / (Ci (1 + 1/A) + Csum / A)

and e = exp(-2 pi f_u T2) is the settling error of a loop with unity-gain
frequency f_u over the P2 time T2 (3.85 us). An output that passes the OTA's
swing limit stops there. The output code is the number of comparators high.

## Parameters and where they come from
The `model` bench simulates the blocks at the row's corner through the sign-off
header and netlist, writes the parameter file and then runs Icarus. Nothing is
taken from another bench or from a number written in the code.

| parameter | block run |
|---|---|
| Cs1, Cu1 of each side | AC current into the drawn array's top plates, one terminal driven at a time (extracted netlist, so wiring capacitance counts) |
| Ci1, Cs2, Ci2, Cu2 | AC current through each capacitor group of the integrator netlists, the kit's MIM model at the corner |
| thresholds t_i, Vsum | operating point of the threshold string (extracted) |
| comparator offsets o_i | bisection at k = -7, 0, +7 as in the comparator offset bench, less the string's own error, interpolated between |
| latch levels | a forced decision of the same three comparators, 50 mV past threshold |
| A, f_u of OTA1 and OTA2 | the loop-gain decks of the OTA benches |
| swing limits | DC sweep of the differential output through the DC feedback, limit where 2 mV of input is needed |
| OTA1 offset, noise | operating point and .noise of the same network, without KLU |

## Noise
ngspice devices are silent in transient, so the noise is an estimate from
.noise, drawn as a seeded sequence ($dist_normal). The .noise output is the
summing-node voltage SP - SN of OTA1 in its integrating-phase network. Its
density is split into flicker, k/f fitted from 10 to 100 Hz above the white
floor, and the rest, which is integrated over the whole closed-loop band and
drawn white once a cycle, since it is sampled and folds. The flicker part is a
bank of six first-order sections with poles a decade apart from 1 Hz to
100 kHz, each of variance k ln 10, which sums to k/f within about 1 dB. Both
enter as the charge Csum1 vn that leaves with Cs1 and the Cu1, so they reach the
input times Csum1/Cs1 (design note on OTA1 flicker noise). kT/C is drawn once a
side and cycle with variance 2 kT Csum (both phases) at the corner's
temperature, for both integrators.

Left out: OTA2 and comparator noise (shaped by the first integrator and by the
loop), the bridge's 2.5 kOhm legs (0.3 uV), clock jitter, slewing, and charge
injection of the switches. The last one is in the transistor runs, which the
`model_agreement` bench compares on mean code at +half scale.

## Records
Records are 65,536 codes after 1,024 settling cycles, with the input at
103 periods a record (201.2 Hz). The SNDR counts 10 Hz to 1 kHz with a 7-term
Blackman-Harris window (saunify/spectrum.py). The sweep runs from -70 to
-0.5 dBFS, where 0 dBFS is 0.8 V peak. Peak SNDR is the best point of the
sweep, and the dynamic range is SNDR minus input level at the three smallest
inputs. The mismatch row draws every unit cap of both arrays with 0.1 % sigma,
for seeds 1 to 20, at the input of the peak. One model record takes about
3.5 s in Icarus.

## Integrator swing
The plan put integrator 1 at about 0.27 V a side at 0.8 of full scale, from
2 a1 u. That holds while the quantizer is not overloaded. With a 16-level
quantizer and NTF = (1 - z^-1)^2 the shaped error reaches four times half a
step, 0.21 V, so above about -2.6 dBFS the loop overloads on the peaks of the
sine, and the quantization error and integrator 1 grow with it. In the model
bench at ss devices, 1.7 V and 105 C, integrator 1 reaches 0.494 V a side at
-1.5 dBFS. That is OTA1's swing limit there, and the SNDR falls above that
input. The peak SNDR row is read at -1.5 dBFS.

## Failures while building it
- The first block decks ran without ngspice's HSPICE compatibility mode, which
  the xschem netlists need for their micron sizes. OTA1 read 36 dB of gain at
  ss with its output common mode at 0.23 V. The decks now set
  `ngbehavior=hsa`, as the sign-off runs do.
- Icarus 13 compiles a `case` on a string but fails at run time with
  "%cmp/u operand width mismatch", and the parameter file was read wrongly
  without stopping the run. The reader now uses `if` with `==`, and a run that
  prints an error fails the bench.
- A point-to-point derivative of the DC sweep gave swing limits of 2 mV,
  because the sweep through the DC-only feedback steps unevenly. The limit is
  now read from the input error, not from the derivative.
- The first model with Box-Muller draws in SystemVerilog took 76 s a record;
  $dist_normal and tables of the unit-cap charge brought it to 3.5 s.
