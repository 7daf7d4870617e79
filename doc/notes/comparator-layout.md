# Comparator layout

## Floorplan
The cell is 21.0 x 40.8 um, mirror-symmetric about its vertical centre line. It is one column, so that fifteen can stand side by side. The shared nets (VCML, INP, INN, the clocks, STB, AVSS, AVDD, VREF) run on full-width metal1 and metal2 rails, which join by abutment. REFP and REFN leave at the bottom edge on metal3, and OUTP and OUTN leave at the top edge on metal3.

| rows, bottom to top | contents |
|---|---|
| 0 to 12.7 um | AVDD tap and n-well, PMOS switches, switch tracks, NMOS switches, AVSS tap |
| 13.2 to 18.9 um | CP and CN, side by side (metal3 bottom plate on AP/AN, top plate XP/XN) |
| 19.3 to 40.8 um | AVSS tap, tail, input pair, NMOS latch, VREF n-well with the PMOS latch and resets, VREF tap |

Device rows face each other across channels of horizontal metal2 tracks. Every device is a kit generator cell with nf = 1. Sources, drains and gates drop into a channel on metal1 stubs, and metal3 runs link the channels. The sampling switches are transmission-gate columns, P side on the left and N side on the right: each column's PMOS and NMOS share x, so their strips carry the same nets. Devices wider than 2 um are split into parallel halves, which LVS merges. The schematic is unchanged.

## Matching
- The input pair (3.5/1) and both latch pairs (2/0.5 NMOS, 2/1 PMOS) are drawn as halves in one row, dummy-A-B-B-A-dummy. Dummies have gate, source and drain on their rail (AVSS, or VREF in the well), and LVS drops them.
- CP and CN sit side by side, mirrored, with their bottom-plate vias toward the centre line.
- Each P net runs on the track next to its N twin (DP/DN, XP/XN, OUTP/OUTN), and the two tracks have equal spans. The twins are fenced by the same net on both sides (TAIL, AVSS, VREF or STB), so every other wire crosses or flanks both alike. The twin order alternates between channels, so the extra stub length of the lower track is shared out between P and N.

Extracted wiring capacitance, P side against N side: DP 11.62 / 11.61 fF, OUTP 17.95 / 17.90 fF, XP 15.38 / 15.42 fF, AP 11.31 / 11.31 fF (from `signoff extract signoff/saunify_quantizer_core.toml saunify_comparator`).

## What failed and its fix
- The PMOS devices landed 0.18 um off their tracks, and the switch and latch PMOS lost their source and drain contacts in LVS. The generator's box around a PMOS is its own n-well, which extends 0.18 um past the poly on the side without the gate contact. The script now places a device by its diffusion and allows for that margin.
- The KLayout and Magic decks found n-well spacing errors (nwell.2a) at the top of the AVDD well, where the generators' small wells came out above the drawn well. The drawn well was extended above them.
- capm.2b_a and capm.11 need 1.2 um from a bottom plate to unrelated metal3, and 1.34 um from the MIM. The XP/XN runs beside the caps were 0.54 um away. They moved out to x = +-9.3 um, and the AVSS runs moved to +-10.1 um.
- The n-taps ran to the cell edge, where the well did not enclose them (diff/tap.10). Tap diffusion now stops 0.35 um short of each edge. This also keeps the implants of two neighbouring comparators 0.45 um apart.
- The first cut passed DRC and LVS, but its latch had a systematic offset of 3 to 10 mV at ss. DP carried 8.1 fF of wiring and DN 6.4 fF, and OUTP and OUTN differed by 1 fF. The cause was that each net had its own track and the tracks were ordered freely. So TAIL and AVSS flanked DP but not DN, tracks of unequal span were crossed by different stubs, and the VREF well edge ran between DP and DN. The twin-track rules above fixed most of it. After that fix, coupling from the strobe still gave an offset. With STB on metal3 beside DP's reset stub it was 0.5 to 1 mV. With STB on the centre line, next to the inner half of the pair, it was over 1 mV. It now rises on metal4 at x = +-7.8 um.

The offsets come from ngspice runs of the schematic bench `benches/latch_settle.sp` at ss, with the extracted comparator in place of the schematic one, and with the input before and after the threshold scaled from +-5 mV down to +-0.1 mV a side (all offsets above are differential). The final cell decides correctly at +-0.1 mV a side (0.2 mV differential), as the schematic does. Its settling error is 0.0010 mV, against 0.0015 mV for the schematic. These runs are not the sign-off row, which is `latch_settle` in signoff/saunify_quantizer_core.toml.
