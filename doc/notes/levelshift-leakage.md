# Level shifter: leakage at the hot corner

## What failed
The first cut used L = 0.15 for every device except the weak pull-ups (0.42/1). A standalone run at ff (1.9 V, 105 C) with both inputs at VREF, which is the latch reset state, drew 66 nA from AVDD and 10.5 nA from VREF in either held state. The same current flowed in the latch_settle bench at ff. Fifteen copies would take about 1 uA from AVDD.

## Cause
There is no conducting path in any state. The current is subthreshold leakage of the off short-channel devices, mainly the 1 um pull-down that faces the full 1.9 V and the output inverters.

## Fix
Every device now has L = 0.5 (pull-downs 1/0.5, VREF inverters 0.42/0.5, output inverters 0.84/0.5 and 0.42/0.5). The same run draws 0.05 nA from AVDD and 7 pA from VREF. The pull-downs, driven at VREF = 1.5 V, still flip the 0.42/1 pull-ups easily at 1.9 V.
