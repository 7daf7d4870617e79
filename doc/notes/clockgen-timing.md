# Clock generator: delays and leakage

## Delays too short
The first sizing had 4 to 8 um weak devices on 3 to 5 um MIM squares, with all logic at L = 0.15. In the clockgen bench at tt the strobe rose 14 ns after P2 (window 30 to 60 ns), P2I followed the strobe by 3 ns (target about 20 ns) and the strobe fell 9 ns after P1 rose (window 20 to 60 ns). At ff the gap from P1D falling to P2 rising was 14.5 ns (limit 20 ns). Across corners the delays spread by ss/ff = 2.2 for the pfet-charged elements and 1.5 for the nfet-discharged ones. The fix was to size each element from those ratios: longer weak devices (4 to 12 um) and larger MIM caps (4.6 to 7.6 um squares), so that every window holds at both ss and ff.

## Leakage at the hot corner
With 0.15 um logic, the cell drew 1.64 uA with the clock stopped at ff, 105 C, and 2.9 uA in total when clocked. This is subthreshold leakage of about a hundred short-channel devices. Logic and drivers now use L = 0.3, and the drivers were widened to 1.5/3 um to keep the edges fast. The total at ff dropped to 1.33 uA and the slow-corner edges are 4.8 ns.

## Supply current against the budget
At tt the bench measures 1.25 uA. Of that, 1.01 uA charges the eleven 0.4 pF loads (11 x 0.4 pF x 1.8 V x 128 kHz), so the generator itself uses about 0.23 uA. The loads are the switch gates, so they belong to the 2 uA shared by the clock generator and the level restorers (saunify architecture, section Blocks).

## Strobe later in P2: tried, taken back
In P2 every comparator moves its input caps onto its tap pair, and at ss the
string's taps are still 38 mV from rest at the strobe 40 ns later (design
review finding 36). Two later strobes were tried through the delay element's
cap. On a 15.2 um MIM square instead of 7.6 um the clockgen bench read the
strobe 124 ns after P2 at tt, 149 ns at ss and 111 ns at ff, P2I 18 to 25 ns
after it, and the strobe falling 27 to 39 ns after P1 as before (`signoff sim
signoff/saunify.toml clockgen --corner tt,ss,ff`); 0.42/14 on a 30.4 um square
gave 478 to 609 ns. With either, the modulator's transient runs jumped to false
solutions much more often (design note on threshold rotation), so the element
is back at 0.42/12 on 7.6 um. A 0.42/20 device failed the clockgen bench's
operating point at ss, and L = 48 is past the model's bins.
