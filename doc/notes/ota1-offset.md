# OTA1: input offset from device mismatch

## What failed
In the fixed-seed mismatch run of the modulator (tt, schematic), sample 2 read +0.60, +0.40 and +0.87 % FS mean-code error at zero, +half and -half scale. That is about 4.8 mV at the modulator input, and the mean-code rows allow 4 mV (0.5 % of 0.8 V). OTA1's offset reaches the input multiplied by (Cs1 + 15 Cu1)/Cs1 = 1.53, while the offsets of integrator 2 and the comparators are shaped away. So OTA1's input offset sigma has to be about 0.8 mV or less, and with the first sizing it was 1.56 mV.

## Measurement
The ota1_offset bench puts OTA1 in a unity-gain loop through the summing switches of integrator 1, held on. Integrator 1's capacitors sit on the summing nodes and Cs2 loads the outputs. The CMFB runs on 128 kHz clocks with 20 ns non-overlap, so no servo sets its state. After 32 cycles the differential input voltage at the end of P2 is the offset, and the bench stops with an error if it still moved by more than 10 uV over the last cycle. At tt it runs the nominal circuit and seeds 1 to 30 with device mismatch, one thread a run and two runs at a time, and prints each offset and their sigma. At the other corners it runs the nominal circuit only.

```
signoff sim signoff/saunify.toml ota1_offset --corner tt -j 2
```

## Which devices dominated
The SKY130 models vary only the threshold voltage from device to device, with a sigma of A/sqrt(W L). A is 10.89 mV um for pfet_01v8_lvt and 3.356 mV um for nfet_01v8, so an lvt PMOS needs ten times the area of an NMOS for the same sigma. Each device's share is its sigma times its sensitivity, the input offset per volt of gate shift. We found the sensitivities with a 5 mV step on each gate in a DC unity-gain loop, with the CMFB state held by a servo (a run outside CI at tt). Shares below are per device, and the total adds both sides as powers.

| devices | first size (um) | sensitivity | share (mV) | new size (um) | sensitivity | share (mV) |
|---|---|---|---|---|---|---|
| pair MP1, MP2 | 80/2 | 1.00 | 0.86 | 480/2.5 | 1.00 | 0.31 |
| PMOS sources MP7, MP8 | 32/4 | 0.60 | 0.58 | 96/12 | 0.56 | 0.18 |
| fixed sinks MN3, MN4 | 36/12 | 1.27 | 0.21 | 54/16 | 1.14 | 0.13 |
| CMFB sinks MN3C, MN4C | 12/12 | 0.40 | 0.11 | 18/16 | 0.37 | 0.07 |
| PMOS cascodes MP9, MP10 | 8/2 | 0.02 | 0.07 | 8/2 | 0.01 | 0.03 |
| NMOS cascodes MN5, MN6 | 8/2 | 0.02 | 0.02 | 8/2 | 0.02 | 0.01 |
| total | | | 1.51 | | | 0.56 |

With the first sizing the pair gave 65 % of the offset variance and the PMOS sources 30 %. The sinks have a sensitivity above one because at 6 uA their transconductance is higher than the pair's at 4 uA, but their NMOS area kept them small.

## Sizes chosen
The pair went to 1200 um2 a device (480/2.5, 48 fingers of 10 um), which brings its share from 0.86 to 0.31 mV. The wider pair sits deeper in weak inversion, so its transconductance rose from 64 to 75 uS and every other share fell a little with it.

The PMOS sources share their gate with the IB diode, the tail and the bias branches, so their gm/Id is fixed by the mirror and only area lowers their share. They keep W/L = 8 and go to 96/12, and the whole mirror moves to L = 12 with 12 um fingers so the current ratios hold: MPB 24/12, MPT 192/12, MP11 and MP13 12/12.

The sinks went to L = 16 with the same 1.5 um fingers and W/L, 54/16 fixed and 18/16 on the CMFB, and the VBN replica and the VBPC mirror (MN12, MN15) followed at 4.5/16. The fixed sinks still carry 5.94 uA and the CMFB part 1.98 uA at tt.

## Results
Figures are from the schematic. The corners are tt 1.8 V 27 C, ss 1.7 V -40 C and ff 1.9 V 105 C unless a temperature is given.

| figure | first sizing | new sizing | run |
|---|---|---|---|
| offset sigma, 30 samples, tt | 1.56 mV | 0.58 mV | ota1_offset |
| offset range, 30 samples, tt | -2.76 to +3.90 mV | -0.95 to +1.35 mV | ota1_offset |
| DC gain tt, ss, ff | 71.5, 71.8, 70.9 dB | 75.2, 75.5, 74.2 dB | ota1_ac |
| phase margin tt, ss, ff | 85.9, 86.7, 85.0 deg | 84.3, 85.4, 83.0 deg | ota1_ac |
| loop unity-gain frequency tt | 2.14 MHz | 1.42 MHz | ota1_ac |
| AVDD current tt, ss, ff | 18.2, 17.9, 18.4 uA | 18.4, 18.2, 18.5 uA | ota1_ac |
| DC gain, outputs at 0.75 +- 0.3 V, ss, tt, ff | 69.9, 68.9, 66.6 dB | 73.6, 72.5, 69.9 dB | ota1_ac with 0.3 V a side on the loop-break sources, outside CI |
| input noise 10 Hz to 1 kHz, ss 105 C and tt | 6.5, 6.3 uV | 5.9, 5.8 uV | .noise on the ota1_ac network, outside CI |
| settling to 0.1 % of a 0.6 V differential step, tt, ss, ff | 0.59, 0.59, 0.60 us | 0.74, 0.71, 0.82 us | step behind Cs1 + 15 Cu1 in the ota1_ac network, outside CI |

At the end of P2 (3.85 us) the settling error is below 1 uV at all three corners. The lower loop bandwidth comes from the pair's 2.6 pF of gate capacitance on each summing node (0.4 pF before), which lowers the feedback factor from about 0.56 to 0.38. This capacitance stays on the summing node in both phases, so its charge does not change from cycle to cycle and it adds no gain to the offset at the modulator input. The ota1_ac network is unchanged, because the added capacitance is inside the OTA and the bench's capacitors are still integrator 1's. At ff 105 C 1.7 V the gain is 73.1 dB with 83.0 deg of margin, and at ss 105 C it is 76.4 dB with 84.9 deg.

At the modulator input 0.58 mV becomes 0.89 mV sigma, or 0.11 % FS. With these sizes and the drawn core, the five mismatch samples of the modulator read at most 0.27 % FS (design note on the mismatch run).
