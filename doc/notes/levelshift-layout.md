# Level shifter layout

## Floorplan
The cell is 21.0 x 8.25 um, the comparator's pitch, so that it stands on top of the comparator column and abuts its neighbours. It is mirror-symmetric about its vertical centre line: the A half (INP, NA, OUT) on the left and the B half on the right. VREF, AVSS and AVDD run on full-width metal1 rails over their taps. Tap diffusion stops 0.35 um short of each edge, as in the comparator.

| rows, bottom to top | contents |
|---|---|
| 0 to 2.15 um | VREF n-well: VREF tap, inverter PMOS 0.42/0.5 |
| 2.15 to 4.85 um | gate channel (INP, NA), inverter NMOS 0.42/0.5 and pull-downs 1/0.5, AVSS p-tap |
| 5.2 to 8.25 um | AVDD n-well: cross-coupled gate tracks, pull-ups 0.42/1, AVDD tap |

INP and INN enter at the bottom edge on metal3 at x = -6.6 and +6.6 um, under the comparator's OUTP and OUTN, and rise to the inverter gates. OUT and OUTB leave at the top edge on metal3 at x = -2.3 and +2.3 um. Sources drop into their rails on metal1. Drains take a via on the contact strip and a short metal2 run to a metal3 riser, since a strip carried past the gate contact would come within 0.05 um of it. The two gate tracks of the cross-coupled pair have equal spans and cross the centre line on adjacent tracks. The schematic is unchanged, with all eight devices drawn by the kit generators at nf = 1.

## Extracted loads
Wiring capacitance per net, from `signoff extract signoff/saunify_quantizer_core.toml saunify_levelshift`:

| net | fF |
|---|---|
| INP / INN | 1.29 / 1.29 |
| NA / NB | 1.48 / 1.48 |
| OUT / OUTB | 2.84 / 2.73 |

OUT and OUTB differ by 0.12 fF because of where the cross-over sits. The comparator sees only INP and INN, which match.

## What failed and its fix
The first cut passed DRC and LVS. Its script failed to run, because it wired each pull-up's gate to its twin's output before the twin had been drawn. The cross-coupled gates are now wired after both halves are drawn.

Two copies side by side on two comparators, flattened, gave no errors in Magic's full DRC. That check is outside sign-off.
