# Bias cell: start-up circuit

## First attempt: always-on pull-up
The start node was pulled up by a long pfet with its gate on AVSS and pulled down by a copy of the core nfet. The kick device ran from the pfet gate line (pg) to the nfet gate line (ng). After a 10 us supply ramp at tt and at ss, the cell sat with pg = ng and 0.15 uA per output (0.01 uA at ss). The pull-up beat the pull-down, so the kick device stayed on, shorted the two gate lines and held a low-current state of its own. The pull-up would also have drawn current for ever.

## Second attempt: latch released by a pfet copy
A latch replaced the pull-up and the kick device now pulls pg to AVSS. The latch was released by a pfet copy of the mirror. On the 1 us ramp at ss it released 0.9 us into the ramp, with ng still at 0.2 V, because pulling pg low turns the copy on before ng has charged its 2 pF of gates. The core then took 29 us to grow to 70 % of its final current.

## Fix
The latch is released by an nfet copy of MNA on ng, so it lets go only once ng has reached the core's operating point. The pull-up on the detector node is gated by the latch and is off once the cell runs, so start-up draws no current afterwards. In the bias_startup bench the outputs reach 70 % of final within 1 us of the fast ramp at every corner. On the 1 ms ramp the kick ends at 0.7 to 1.1 V of supply and the current then follows the supply. All 30 mismatch samples at tt start.

## Simulator trap
A single nfet_01v8 with W = 0.42 and L = 20 gives NaN at the operating point at ss, -40 C, even with every node at 0 V. W = 1 at L = 20 and W = 0.42 at L <= 15 are fine. The weak devices here keep L <= 15.

## Failure: bias cell off at the modulator's operating point
In the first whole CI run with the drawn core, the typical run at -half scale
read the same code, -1, in every cycle. The modulator deck starts from a DC
operating point with the supply already up. That operating point had settled
with the bias cell off and the start-up kick released (CMC near 0 V, OTA1's
tail at 0.68 V, below its inputs), so OTA1 had no current and integrator 1 did
not integrate. No supply ramp ever reached the start-up, which only acts while
the supply rises (bias_startup covers fast and slow ramps). The modulator bench
now sets the start-up latch as it is during a ramp (node s at AVDD) in its
initial conditions. The same deck then started the cell, and from cycle 12 on
read 3 and 4 ones a cycle, as -half scale should.
