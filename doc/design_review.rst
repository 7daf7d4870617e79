Design review
=============

The architecture was reviewed before any circuit was drawn. Each finding below
is a concrete case that broke the plan, with the fix that went into the design
and the bench or run that now covers it. No requirement was relaxed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With DAC feedback into integrator 1 only and a quantizer gain of one,
       the loop has poles of 1 - 2z^-1 + 1.25z^-2 at abs(z) = 1.12, so both
       integrators run away within about 40 cycles at any input.
     - critical
     - Integrator 2 has its own 15 unit caps on the same latch outputs.
       With a1 = 0.4, a2 = 2.5 and b2 = 2 the noise transfer function is
       (1 - z^-1)^2.
     - modulator bench at 0 and +-half scale (mean_code rows)
   * - 2
     - A four-input comparator at k = +7 compares taps at 0.375 V and
       1.125 V on a 1.5 V latch. For abs(k) >= 3 one pair is cut off and the
       threshold is set by offsets.
     - critical
     - Each comparator subtracts its threshold on its input capacitors, so
       every latch decides near zero difference at one common mode.
     - comp_offset at k = -7, 0, +7; modulator bench
   * - 3
     - A swing of +-0.5 V a side on integrator 1 reaches 0.25 V, below the
       folded cascode's output range at ss and -40 C.
     - major
     - Coefficients give integrator 1 about +-0.27 V a side at 0.8 of full
       scale.
     - ota1_ac; the model bench prints integrator 1's largest excursion at
       the peak input and OTA1's swing limit from a DC sweep. Near full scale
       the quantizer overloads and integrator 1 reaches 0.49 V a side, the
       limit at ss, 105 C, at -1.5 dBFS, where the peak SNDR is read.
   * - 4
     - Fifteen unit caps fall from VREF to ground every cycle, 0.4 pC a side
       of fixed common-mode charge, pulling OTA1's virtual ground to about
       0.49 V.
     - major
     - Unit-cap top plates are reset to VREF in P1, so the DAC is
       common-mode neutral around VREF/2.
     - OTA1 input operating point in the modulator bench
   * - 5
     - The noise budget left out the DAC caps: kT/C of 22 uV plus OTA1 noise
       times 1.53 gives 52 uV against 45 uV allowed at the -1.9 dBFS peak.
     - major
     - OTA1 is held to 18 uV at its own input and the folding factor is
       applied in the model.
     - sndr_peak on the model at ss, 105 C (84.79 dB, 29.1 uV in band in
       the noise budget of the model bench)
   * - 6
     - Cs1 = 28 Cu sets full scale to 0.8036 V, a 0.22 % FS error at half
       scale before any offset.
     - minor
     - Accepted in the mean-code budget. OTA1 offset and charge injection
       share the remaining 0.28 % FS.
     - mean_code rows, mismatch run
   * - 7
     - At about 1,500 time points a cycle, 220 cycles and 18 runs, the
       modulator bench alone needs about 33 minutes on 8 cores.
     - major
     - Three input levels run as parallel single-threaded ngspice runs from
       an initial condition, with 20 settling cycles. The time per point is
       measured on a 10-cycle run first.
     - CI time printed by .ci/run; ms_per_timepoint from the modulator bench
   * - 8
     - The latches run on VREF but were booked on AVDD, and the DAC recharge
       current from VREF was not measured.
     - minor
     - VREF current is its own figure.
     - modulator.vref_current_ua
   * - 9
     - In P2 a latch can fire before its top-plate switch has closed (plate
       driven to -0.6 V, charge lost), and integrator 2 can move during the
       strobe.
     - major
     - The clock generator orders the edges: unit-cap top plates on the
       virtual ground, then the strobe, then integrator 2 about 20 ns later.
       The strobe falls only after the top plates are back on VREF.
     - clockgen bench at ff 1.9 V 105 C and ss 1.7 V -40 C
   * - 10
     - A plain inverter restoring a 1.5 V latch level on a 1.9 V supply
       conducts at ff and 105 C for half of every period.
     - minor
     - A cross-coupled level shifter driven by VREF-domain inverters on both
       latch outputs, which holds the decision through the latch reset.
     - supply current from the modulator bench at ff

Review of the first whole modulator
-----------------------------------

The first landing was read again from its netlists, benches and notes, with a
rerun of the modulator bench at tt with three mismatch samples and a traced
rerun of sample 3 at zero input.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Mismatch sample 3 at zero input: at the strobe of cycle 15 (121.204 us)
       VCM jumps from 0.745 V to 12.5 V within 60 ps, AVDD is pulled to
       2.35 V and the latches stop deciding for nine cycles. This is a false
       solution of the res_xhigh_po model under KLU with trapezoidal
       integration, not a circuit fault.
     - critical
     - The modulator bench checks every run against the physical range of
       AVDD, VREF, VCM and the integrator outputs. A run outside it is made
       once more on the Sparse solver, and the bench fails with a message if
       that one leaves the range too. Gear integration made such runs rarer
       but did not stop them. Every run now starts from a supply ramp
       (finding 23), and 1e12 Ohm from every node to ground (rshunt) removed
       the two jumps that were left (design note on the modulator run time).
     - modulator bench in every run; tests of the range check; the traced
       rerun of sample 3 (design note on the modulator run time)
   * - 12
     - Mismatch sample 2 reads +0.60, +0.40 and +0.87 % FS at zero and
       +-half scale, about 4.8 mV of input offset against 4 mV allowed.
     - major
     - OTA1 offset sigma cut from 1.56 to 0.58 mV (30 samples) by device
       area on the pair, the PMOS sources and the sinks (design note on the
       OTA1 offset).
     - mean_code_mismatch; ota1_offset bench (30 samples, printed)
   * - 13
     - Cs1 = 28 Cu sets full scale to 0.8036 V and spends 0.22 % FS of the
       0.5 % FS at half scale.
     - minor
     - Cs1 is 28 units and one Cu/8 a side, in the common-centroid array.
     - mean_code rows at +-half scale
   * - 14
     - On a fresh machine the README's test command stops with 'No module
       named pytest'.
     - minor
     - ``make test`` installs the Python requirements first, and
       ``make modulator`` builds the netlists and layouts it needs.
     - .ci/run in a clean clone with an empty HOME
   * - 15
     - CI took 2,503 s on 8 cores for 24 modulator runs of about 27,000
       points at 14 ms each. A 2-core machine would need well over an hour
       before the layout, model and flow are added.
     - major
     - The level shifters lost their output inverters, and the bench
       integrates with looser trtol and reltol, shown not to move the mean
       code. The extracted comparator and Gear took the saving back, so the
       target of about 75 core-minutes is missed and open in the pending
       list.
     - cpu_seconds from the modulator bench; CI time printed by .ci/run

Review of the closed corners, the drawn core, the model and the decimator
--------------------------------------------------------------------------

The landed design was read again from its netlists, layout scripts, model and
benches, with a whole CI run on a clean clone, a traced rerun of the crossing
at ff, 1.7 V, 105 C, a noiseless and ideal run of the model, a centroid table
of the unit-cap array computed from its GDS, and a timing of the modulator
deck alone and side by side. Rows marked open are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - At ff, 1.7 V, 105 C and +half scale the latch resets early in P1 kick
       the DAC top plate DN to 1.710 V, above AVDD. The PMOS half of the
       transmission gate onto the summing node (gate at AVDD in P1) then
       conducts a code-dependent -10.3 fC a cycle, 2.1 % of the DAC charge,
       and the mean code reads +1.00 / -0.93 % FS.
     - critical
     - Every switch onto a summing node in both integrators is an NMOS alone
       (saunify_nswitch), and the DAC top-plate reset PMOS is wider, so the
       plate peaks at 1.58 V instead of 1.69 V (design note on the
       summing-node switches).
     - mean_code_low_supply; the crossings rerun; ota1_ac and ota2_ac with
       the switches in the load
   * - 17
     - The kit's MIM mismatch, 2.8 % um / sqrt(area), is 0.69 % sigma for
       the drawn unit, seven times the 0.1 % of the SNDR row. On the model
       20 seeds read 52.5 dB worst and 60.9 dB median.
     - major
     - The model bench reads the kit's coefficient and the drawn unit size
       and prints 20 seeds at that sigma (0.688 %): 56.26 dB worst and
       65.16 dB median at tt, where 0.1 % would need a 28 um unit. Rotating
       the thresholds among the latches (data-weighted averaging on the
       quantizer side) gave 86.44 dB worst on the model; the transistor
       step is not taken (design note on threshold rotation).
     - model bench at tt: sndr_kit_mismatch and sndr_kit_rotation figures
   * - 18
     - The model updates and clips each side of an integrator alone, so a
       0.18 mV difference of the DAC levels drifts integrator 1's common
       mode by 0.2 V and clips it at -1.5 dBFS.
     - major
     - The model keeps each integrator as its differential output, on which
       the OTA's swept gain curve acts, and its common mode, which the CMFB
       pulls back by Cc / (Cc + Cr) a cycle. At ss devices and 105 C
       integrator 1 reaches 0.343 V a side at the peak (-0.25 dBFS, 86.10 dB).
     - model bench: sweep to 0 dBFS, swing1 and swing2 at the peak
   * - 19
     - model_agreement compares only the mean code at one DC input, so it
       cannot see the coefficients, the noise transfer or the swings.
     - major
     - model_agreement starts the model from the transistors' states and
       prints the largest and rms difference of both integrators'
       differential outputs and common modes, free-running and one cycle
       at a time, with the codes that differ, at +half scale at every
       corner and near full scale at tt. One cycle at a time, the cycles
       with equal codes step both integrators within 0.5 mV of the
       transistors at tt and ss. The codes that differ (26 to 45 of 200)
       come from the string's tap pairs, which are 16 to 24 mV below their
       resting values at the strobe in a traced run, and which the model
       does not have yet (design note on the real-number model).
     - model_agreement figures; tests of saunify/agreement.py
   * - 20
     - The level shifter stacked on the comparator fails the kit's KLayout
       DRC (nsdm.1) along the seam, and the row of 15 is not drawn.
     - major
     - The row script joins the two VREF taps across the seam (n-tap strip
       and metal1 fill), so the implants merge and the latches get one VREF
       rail. The row of 15 slices, the string on its own feed and LPi, LNi
       as mirror images are drawn by one script (design note on the
       quantizer row layout).
     - signoff/saunify_quantizer.toml: DRC in Magic and the kit's KLayout
       deck, LVS, the crossed-riser fault and latch_settle_row; the
       modulator, model and model_agreement benches on the row's extraction
   * - 21
     - Most of the noise budget's 15.2 uV of quantization noise is
       distortion from the extracted Cu1 spread, which comes from units with
       different neighbours.
     - minor
     - Rows alternate P and N, Cu1 sit only in inner rows with the same
       kinds of unit around each, one inner dummy a side on its top plate,
       and the Cs1 buses run AVSS, BP, BN, AVSS. Elements and Cs1 are
       counted into DP + TP - DN - TN (design note on the unit-cap and string
       layout).
     - model bench noise lines (array distortion) and its capacitor run
   * - 22
     - The peak SNDR row runs at ss, 105 C, but ff at 105 C with low caps
       reads 83.6 dB against 84.8 dB.
     - minor
     - The datasheet quotes the peak SNDR and the noise budget at ff and
       105 C beside the row's figure at ss. With every unit cap given the
       same neighbours (finding 21) ff reads 86.23 dB against 86.46 dB at
       ss, in the CI run of commit 8239b16.
     - model bench at ff
   * - 23
     - Two mismatch samples at +half scale start from a false DC operating
       point (AVDD at 2.30 V), and OTA1's output common mode is still
       settling while counting starts at cycle 12.
     - major
     - Every long transient starts from a supply ramp with no operating
       point. Counting starts at cycle 24, after the traced common modes and
       states have settled, which the bench checks in each run (design note
       on the modulator run time).
     - settled_cycle and reruns printed by the modulator and
       model_agreement benches; tests of the settling measurement
   * - 24
     - CI took 258 to 379 core-minutes, and 24 ngspice runs side by side on
       8 cores cost 56 % more CPU each than one alone.
     - major
     - Every ngspice run of the command benches takes one of as many
       machine-wide slots as the machine has cores, no run is repeated after
       the power-up start, and the comparator is simulated from its
       extraction with parallel fingers merged and shorted dummies dropped.
       CI fell from 379 to 249 core-minutes, still over the 180 of the
       budget, which stays open in the pending list.
     - cpu_seconds printed by each command bench; wall and CPU time
       printed by .ci/run
   * - 25
     - The spectrum tests use white noise only, so a rectangular window
       passes them while the ideal loop at -1 dBFS reads 79.8 dB instead of
       about 101.5 dB.
     - minor
     - An ideal 16-level second-order loop in numpy at -3 dBFS reads
       within 1.5 dB of the textbook 99.7 dB (99.99 dB), and the same record
       through a rectangular window reads 83.7 dB, which the test catches.
     - test of the spectrum code
   * - 26
     - The xschem leaves are devices joined by net labels with no wires.
     - minor
     - Every leaf is drawn with wires in its topology, net labels only where
       a net leaves the drawing or crosses it far. The netlists are the same
       device for device (design note on the leaf drawings).
     - LVS of the drawn cells; every row of the CI run; the OTA1 and
       comparator pictures in the datasheet

Review of the summing-node switches, the power-up start and the run slots
--------------------------------------------------------------------------

The landed integrators, switch leaf, OTA loop benches, modulator bench and
its settling and slot code were read, with a whole CI run on a clean clone,
the same run pinned to 2 CPUs, traces at ff 1.7 V, ss and tt, three
crossings and a check of the poly resistor against temperature.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - Pinned to 2 CPUs with 2 slots, CI took 138 minutes against the limit
       of 120, so a 2-core machine cannot land a change. The locked
       transistor rows set the floor, about 30 runs of 224 cycles.
     - major
     - No transistor run is made twice for one figure, and a new locked
       transistor row runs only the levels it needs. The budget row stays
       open with its best figure.
     - open (cpu-ci in the pending list); cpu_seconds of every bench and
       the CI time printed by .ci/run
   * - 28
     - ``make modulator`` in a clean clone ran six transient runs instead of
       three and printed nothing while they ran.
     - minor
     - ``make modulator`` runs tt at its own supply alone (``signoff sim
       --at vdd=1.8``): three runs, 582 s wall and 1,644 CPU s in a clean
       build. Every modulator, test-mode and agreement run prints a line
       when it starts, its cycle every 25 cycles from ngspice's reference
       values, and a line when it ends with its cycle count and CPU seconds.
     - ``make modulator``; the progress lines in every command log
   * - 29
     - A crossing run at ff, 1.9 V, 105 C with high resistors and caps still
       jumped to a false solution with rshunt in place; the node that led it
       was not traced.
     - minor
     - Run once outside CI on the current netlist with every node saved
       (224 cycles, KLU, the bench's options, 378.9 CPU s): no node left its
       range and no rerun was needed, so the node that led the recorded
       jump could not be named (design note on the modulator run time). No
       solver option was added; the range check and the Sparse rerun stay.
     - the range check and rerun of every modulator run
   * - 30
     - The tool notes said that res_xhigh_po loses its temperature
       coefficient, which ngspice-45 here keeps.
     - minor
     - The temperature coefficient is the kit's own. The supply current at
       every corner, 19.6 uA at ss to 43.7 uA at ff, is in the datasheet.
     - modulator bench supply current at every corner

Review of the planned threshold rotation, test mode and gain modes
------------------------------------------------------------------

The plan for the work beyond the specification was read against the built
quantizer, integrators, modulator and decimator.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - With rotation on, the decimator's bubble correction alters blocks
       that start at latch 1 or wrap round, and codes 1 and 14. The error is
       outside the loop and not shaped.
     - critical
     - With rotation on, sinc3 and the pointer take the plain ones count.
       On the model's rotated record 26.5 % of the codes changed under the
       correction and the SNDR fell from 87.0 to 33.9 dB (design note on
       threshold rotation).
     - decimator bench: rotated blocks at every pointer value, the wrap,
       codes 1 and 14, with rot registered with the code
   * - 32
     - A pointer fed from the decimator's registered code moves one cycle
       late.
     - major
     - The pointer registers (p + ones of D) mod 15 at the rising edge of
       P1, the sum formed while D holds through P2. In the transistor runs it
       is clocked by P1 itself: on CLK its select lines moved 2.7 ns after
       the edge, while P2 was still falling.
     - modulator_rot: the rotation check against the traced pointer in
       every counted cycle
   * - 33
     - The gain test levels of eight string segments out of 28 spread by
       0.32 % sigma of their ratio, which a bench without mismatch cannot
       show.
     - major
     - The test limits include the level's spread. Thirty copies of the
       drawn string in the kit's mismatch give 1.46 mV sigma of the level
       (0.34 % of it, 0.18 % of the 0.8 V full scale, 0.55 % at three
       sigma), so the production limits of modes 10 and 11 add that to the
       mean-code limit (datasheet, section Production test).
     - test_modes bench: the test_level_sigma_pct figure, at tt
   * - 34
     - Gain modes by raising Cs1 alone leave OTA1's offset and noise at the
       input, 53 and 1.2 times 0.5 % of a 3 mV span at gain 128.
     - major
     - Gain modes only with a first stage whose offset and 1/f noise are
       chopped or sampled away.
     - open: the gain modes are to come
   * - 35
     - A pointer adder with an end-around carry closes a combinational loop
       whenever p + ones = 15.
     - major
     - A 5-bit sum, less 15 when it reaches 15.
     - decimator bench (pointer part: p + ones reached 15 277 times and 29
       nine times in its 4,177 cycles) and the reset test, which fails on
       any X; an end-around-carry copy gave 3,034 unknown outputs

Review of the model with common mode, the kit's mismatch and the quantizer drawn whole
---------------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - At ss the row's kick leaves T21 - T7 38 mV low at the strobe, 40 ns
       into P2, so the thresholds move with the signal and quantizer_settle
       had to drive latch 14 from 53.6 mV.
     - major
     - Open. quantizer_settle prints the largest tap-pair error at the
       strobe. A strobe 111 to 149 ns after P2 brought it to 0.43 mV at
       ss, but there latch 14 still trips 4 to 6 mV below its resting
       threshold (the other latches kick the shared taps as they
       regenerate), and in the CI run of 9d02940 the modulator's runs
       jumped to false solutions four times on KLU and once on Sparse,
       failing the ss row. The strobe is back at 35 to 50 ns, and the bench
       drives half a step; in the CI run of 4f8cca9 the error at the strobe
       was 37.0 mV at ss and every latch output was within 0.130 mV of its
       rail (design note on threshold rotation; signoff/pending).
     - quantizer_settle (tap_error_at_strobe_mv); model_agreement
       (codes_differing at every corner)
   * - 37
     - A rotator between the string and the comparators cannot be placed
       outside the drawn row.
     - major
     - saunify_rotator is a leaf inside saunify_quantizer_rot and is drawn
       by its row script between the divider and the comparators, node j
       of each ring under comparator j.
     - DRC, LVS and extraction of saunify_rotator and
       saunify_quantizer_rot; latch_settle_row_rot at pointer 0 and 9
       (0.103 mV at ss in the CI run of e3f0ec8)
   * - 38
     - With nominal caps a wrongly wired rotator gives the same ones count,
       mean code and integrator traces as a right one.
     - major
     - Every run with ROT high checks each counted cycle that the fired
       latches are the block of ones(D) from the traced pointer. The
       rotator map reads every latch's threshold at all 15 pointer values.
       A planted swap of two select lines, alike in schematic and layout,
       passes LVS and moves a threshold by 459 mV in the map.
     - the rotation check of modulator_rot, ``make modulator-rot``
       (none of the counted cycles broke it in the three runs at ss and at
       ff and the two at +-half scale at tt; the zero-input run at tt stops
       on a false solution of the rings' end resistors: design note on
       threshold rotation); rotator_map at ss; the fault
       rotator_select_swapped (459 mV in the CI run of 4f8cca9)
   * - 39
     - A four-stage barrel shift would make every transistor run at least
       half as dear again.
     - major
     - Measured on a 30-cycle tt deck side by side with the plain one: the
       barrel shift +96 %, native rings +59 %, the built transmission-gate
       rings with the pointer +118 %. No rotator fits, so rotation is a
       variant with its own modulator and row; the plain product keeps its
       netlist and cost (design note on threshold rotation). The rotated
       loop's runs (770 to 1,190 CPU s each on KLU, about twice a plain
       run) are ``make modulator-rot``, outside CI and open in the pending
       list.
       The near-full-scale agreement run is ``make agreement-full``.
     - the CPU table of the design note; the CI time printed by .ci/run
   * - 40
     - The rotator's capacitance on each tap slows the kick's recovery.
     - minor
     - Measured on the extracted rotated row at ss: a time constant near
       100 ns, 3.7 mV at 400 ns and 0.41 mV at 600 ns after P2, so the
       rings need a strobe near 600 ns or half their impedance. Neither is
       built: a strobe at 478 to 609 ns made the runs jump to false
       solutions at its edge. At the strobe 40 ns into P2 the kick moves the
       top threshold from 770.4 to 857.7 mV, alike for every comparator on a
       ring, so the rotated settling bench drives half a step about the
       threshold it reads at the strobe.
     - quantizer_settle_rot (tap_error_at_strobe_mv); open in the pending
       list
   * - 41
     - The model's seeds drew their offsets from sigmas typed from an
       earlier run.
     - minor
     - The comparator's sigma is read from the comparator_offset row (8 mV)
       and OTA1's is the architecture's budget (0.8 mV). In the CI run of
       4f8cca9 sndr_cap_mismatch read 72.14 dB worst (72.17 dB with the
       measured sigmas in that of af816b8), the kit-mismatch seeds 56.24 dB
       plain and 86.60 dB rotated.
     - model bench (comparator_offset_sigma_mv, ota1_offset_sigma_mv);
       sndr_cap_mismatch
   * - 42
     - Static devices are not free in ngspice, and device bypass moves the
       mean code.
     - major
     - Bypass stays off. The rotator costs more than the budget (finding
       39), so it is not in the product's runs.
     - the CPU table of the design note

