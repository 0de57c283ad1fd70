==========================
Bamvik design review table
==========================

The plan was reviewed before any circuit was drawn, and a second reading of
the plan followed. This table keeps each finding with its failing case, its
severity, the fix or the reason for none, and the bench or test that covers
it with its result now. Results name their run and come from the schematic
unless stated otherwise.

1. Findings of the first review
===============================

The findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 18 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - R0
     - Seven stages and a 2-bit flash resolve 9 bits, so codes step by two.
     - serious
     - Eight 1.5-bit stages and a 2-bit flash; stage 8 is a floor stage.
     - logic_bench (every ideal stage-code set for codes 0 to 1023, over-range
       inputs); converter_sine reaches codes 0 and 1023.
     - logic_bench: 0 failures in 2,503 samples (Icarus). converter_sine at the typical corner: codes 4 to 1019, code error 1.76 LSB (schematic, signoff sim of 23 December); other corners in the sign-off run.
   * - R1
     - Open OTA outputs in sampling rail, so the next hold starts from a 1.3 V
       step and slews too long.
     - serious
     - A transmission gate shorts the OTA outputs while the MDAC samples.
     - mdac1_settle: alternating full-scale residues, one 1.25 times
       full-scale conversion followed by the opposite full scale, stage 2 as
       load.
     - 0.27 LSB typical, 0.31 LSB slow, 0.43 LSB cold, 0.17 LSB fast (schematic, sign-off run of 23 December); the over-range conversion is not judged, the one after it is.
   * - R2
     - Mid-rail switches are nearly off at 1.08 V and -40 C.
     - serious
     - Transmission gates with 0.5 um NMOS, bootstrapped input switch, DAC
       switches at the rails only.
     - switch_sweep (make switch-sweep, outside CI) at the cold corner.
     - Worst over 0.3 to 0.8 V: stage-1 Cf gate and D = 0 short 954 ohm, output
       short 1.9 kohm (at 0.65 V); floor-stage gates 11.3 kohm (at 0.60 V);
       floor NMOS DAC switch 8.5 kohm; bootstrapped switch 80 to 120 ohm.
   * - R3
     - A constant-gm bias loses current cold, and with it slew rate.
     - serious
     - Output branches budgeted at 180 uA typical.
     - mdac1_settle at the cold corner.
     - 0.43 LSB at the cold corner, 0.31 LSB at the slow corner (schematic, sign-off run of 23 December).
   * - R4
     - The switched-capacitor CMFB takes about 18 periods to converge from
       empty capacitors.
     - serious
     - The bias block's start-up detector holds every CMFB capacitor at its
       preset level until the bias has settled (pre, preb).
     - startup from a supply ramp; converter benches start from a ramp.
     - 0.75 us typical and 0.78 us cold in the sign-off run of 23 December (schematic); an earlier run of 22 December gave 0.76 us slow. In the sign-off run the slow and fast start-up runs stopped during the supply ramp, so that row is open. These figures are bounded by the bench itself: it takes the final state as the mean of the last four of its 16 periods, so it cannot print more than 0.749 us (even stages) or 0.781 us (odd), and stages 4, 6 and 8 still move 3.6 mV a period at its end; the bench is to judge against a final state that it shows to be final. Converter benches use a preamble of 13 periods (0.85 us) after a 50 ns ramp.
   * - R5
     - One test-mode reading is quantized to the whole limit, and a scan load
       can change a decision inside a hold.
     - serious
     - Force bits held constant through each stage's hold; pattern 10 decodes
       as D = 0; forced words tagged; the DAC step averaged over eight levels.
     - logic_bench (pattern 10, X on scan_in, scan load while converting);
       test_mode on transistors; a model bench with a planted step error.
     - logic_bench: 0 failures. test_mode at the slow corner (schematic,
       signoff sim of 23 December, after the input levels were fixed, design
       notes 3.8): 32 forced words, all tagged, stage 1's code pins forced at
       every edge, eight levels within 0.0001 LSB of the plan; DAC step
       256.000 LSB from D = 0 to +1 and to -1 against 256 ideal. The row and the model bench are not run
       yet: needs the model.
   * - R6
     - Stage 8 drives only the flash, so its loop is lightly loaded.
     - serious
     - A dummy load equal to a floor stage's sampling capacitors on stage 8.
     - backend_loop prints every stage's margin.
     - Stage 8 differential loop 82.6 deg at the typical corner; other
       corners 80.8, 77.6 and 83.7 deg for the least stage at slow, cold and fast (schematic, sign-off run of 23 December).
   * - R7
     - The gain row divides zero by zero at the output common mode.
     - minor
     - The bench takes the slope between two small-residue holds.
     - tests/test_gain_method.py runs the gain bench on an ideal 80 dB
       amplifier.
     - 79.8 dB read (within 0.5 dB). ota1_gain 82.8 dB typical, 77.8 dB slow,
       80.4 dB cold, 87.9 dB fast (schematic, sign-off run of 23 December).
   * - R8
     - The flash has no redundancy behind it.
     - minor
     - 0.15 LSB of DNL kept for the flash.
     - model_linearity with each flash threshold from mismatch samples.
     - Not run yet: needs the model. comparator_offset shows the flash
       thresholds 14 to 26 mV outward at +-Vref/2 from input kickback.
   * - R9
     - The CPU plan does not fit its time.
     - serious
     - A core-minute table; five periods of the assembled converter timed
       before the sine bench was written.
     - Timed runs recorded in the design notes; .ci/run within 120 minutes.
     - Assembled converter timed before the sine bench (design notes, section 4). With the logic cosimulated, converter_sine took 61 minutes at the typical corner and the sign-off run 108 minutes. The sine bench now replays its recorded codes through the RTL after ngspice: 35 minutes at the typical corner, test_mode 39 minutes at the slow corner (signoff sim of 23 December, two runs sharing the machine). The sign-off run of 23 December (.ci/run on a clean clone, 8 cores) took 55 minutes, its spec check 51.6 minutes, and its benches 234.6 core-minutes, of which the four sines took 109.0 and test_mode 41.9; that is within the 60-minute aim and over the 200 core-minutes that the plan allows before the model.
   * - R10
     - A loop sized for the settling row leaves the gain 0.15 % short at 30 ns,
       against the 0.05 % agreement row.
     - serious
     - Settle to 0.02 %: beta times GBW of at least 52 MHz at the slow and
       cold corners.
     - model_agreement; mdac1_settle prints its error as a share of the step.
     - model_agreement not run yet: needs the model. mdac1_settle share:
       0.11 % typical, 0.13 % slow, 0.18 % cold, 0.07 % fast (schematic,
       sign-off run of 23 December), against the 0.02 % planned; this is
       open.
   * - R11
     - D = 0 made from halves of Cs sets each transition by half a capacitor.
     - serious
     - D = 0 shorts the two Cs bottom plates.
     - model_linearity prints each stage-1 and stage-2 step error.
     - Built in mdac1_core and mdac. Not run yet: needs the model.
   * - R12
     - The OTA budget cannot give the slew current.
     - minor
     - 760, 390 and 700 uA budgets.
     - power row; mdac1_settle at the cold corner.
     - 3.79 mW at the typical corner (converter_sine, transistors).

2. Cases of the second reading
==============================

A second reading of the plan, with no simulation behind it, raised four more
cases. Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 16 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - S1
     - Thresholds centred on 0.60 V while the stage outputs sit at 0.55 V: a
       dynamic latch does not cancel the 50 mV common-mode difference, so the
       flash trips up to 0.5 LSB late.
     - serious
     - Stages 2 to 8 use the taps at 0.60 and 0.50 V, the flash 0.65 and
       0.45 V (and 0.55 V for zero), stage 1 0.65 and 0.55 V around its 0.6 V
       input common mode. comparator_offset drives each comparator at its own
       input common mode.
     - comparator_offset, 10 samples.
     - Fixed. Worst error 37.7 mV at the typical corner (10 samples,
       sign-off run of 23 December), 13.7, 14.2 and 25.7 mV at slow, cold
       and fast without mismatch (signoff sim of 23 December); schematic.
   * - S2
     - The DNL row never sees the Cs/Cf ratio error of the drawn core: 1 fF of
       routing on each Cf gives 0.51 LSB of DNL with every row met.
     - serious
     - Stage-1 gain and DAC step are to be measured on the extracted
       mdac1_core at each corner and used in model_linearity.
     - model_linearity on the extracted core.
     - Not built yet: needs the layout and the model (listed in
       signoff/pending).
   * - S3
     - The common-mode loop is checked only in hold, but in sampling its load
       is a third as large and its margin smaller.
     - serious
     - Every common-mode loop is measured in hold and in sampling, and the
       smaller margin is the figure.
     - mdac1_loop and backend_loop (double injection, both states).
     - Handled. Typical corner: stage 1 107 deg in hold, 80 deg in
       sampling; stages 2 to 8 at least 81 deg in sampling (schematic,
       sign-off run of 23 December).
   * - S4
     - The linearity model does not re-simulate stages 4 to 8 at the corner
       judged, although the floor OTAs move with the corner.
     - serious
     - Each model_linearity run simulates a floor stage with its real next
       stage, and stage 8 with the flash, at the same corner.
     - model_linearity.
     - Not built yet: needs the model (listed in signoff/pending).

3. Findings of the review of the first landed converter
=======================================================

A review of the first whole-converter landing read its netlists, benches and
post-processing and reran some benches in a copy. Its findings are the cases
D1 to D9 below. Figures come from the schematic, signoff sim of 23 December,
unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 18 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - D1
     - mdac1_settle judged nine identical D = +1 conversions: its levels
       followed the old 5-period preamble, so every alternating and
       over-range level fell inside the 13-period preamble.
     - serious
     - The levels start from the preamble parameter. The post reads D from
       the DAC controls and the input from the bottom plates, and fails
       unless the inputs alternate in sign, D = +1, 0 and -1 all occur, the
       conversion after the over-range one is judged and the output moves
       less than 0.05 LSB in the 2 ns before each read (design notes 3.9).
     - mdac1_settle, row settling.
     - Fixed. 0.231, 0.272, 0.367 and 0.146 LSB at typical, slow, cold and
       fast. A residue after one of the same sign settles worst, and strict
       alternation leaves that case out (the old deck read 0.27 and 0.43 LSB
       typical and cold); open.
   * - D2
     - The start-up figure was the bench's own ceiling, the mean of its last
       four of 16 periods, while stages 4, 6 and 8 still rose 3.6 mV a
       period. The supply ramp stopped the slow and fast start-up runs and
       the fast sine.
     - serious
     - The start-up post fails unless the last four periods change by less
       than 0.5 mV (0.1 % of the supply current) and a line through the
       last eight rises less than half that, and the bench runs 32 periods.
       The ramp runs at every corner with a defined power-up state in each
       comparator's output latch and a 0.1 fF shunt on every node (design
       notes 4.8). The converter benches' preamble is 20 periods, from the
       slowest start-up time, and the sine post fails unless every stage's common
       mode is within 2 % of final at the first sample.
     - startup, converter_sine, tests/test_measure.py.
     - 1.009, 1.075 and 1.075 us at typical, slow and cold, with the last
       change at most 0.27 mV a period. With the backend common-mode change
       of case D16 the row is met at every corner: 0.749, 0.391, 1.010 and
       0.879 us at typical, slow, cold and fast (signoff sim of 23
       December). The sine post compares the holds before its first sample
       with the same holds 64 periods on (design notes 3.13).
   * - D3
     - The backend outputs sit 40 to 60 mV above vocm, and comparator_offset
       drove every comparator at exactly 0.55 V.
     - serious
     - Cause shown: charge of the refresh NMOS (10 mV stage 3, 19 mV floor,
       by ideal switches) and the CMFB gate on the whole sinks (design notes
       2.7). A fix and a bench that drives each comparator at its stage's
       measured common mode are designed but not yet in the converter.
     - startup (common modes), comparator_offset.
     - Common mode fixed within the plain folded cascode (case D16):
       stages 3 to 8 settle within 2 mV of vocm at fast. The comparator
       bench is case D10.
   * - D4
     - ota1_gain fed an ideal bias, ideal vcmi and vocm and an ideal boosted
       gate.
     - serious
     - The bench takes the bias block, tap t3, the clock generator and the
       bootstrap switches, and judges three holds after 24 periods. Its
       averaging window closes 0.3 ns before the clock edge, clear of the
       clock generator's kick (design notes 3.10).
     - ota1_gain, row ota_gain; tests/test_gain_method.py reads 80 dB on an
       ideal amplifier in the same deck.
     - Fixed. 82.55, 77.91, 80.29 and 86.06 dB at typical, slow, cold and
       fast (typical and slow from the final post rerun on saved sign-off
       waveforms). About 17 minutes a corner.
   * - D5
     - The plain folded cascode gives about 45 dB in the stage-3 hold, 1.7 %
       residue error, about 1.1 LSB at the input.
     - serious
     - Row backend_settle (at most 0.1 LSB for each stage 2 to 8). A
       boosted redesign is in design notes 2.3 and not yet in the converter.
     - backend_settle.
     - Open. The bench's first cut ran past 30 minutes at cold and is not
       in the sign-off run (signoff/pending). With the boosted backend on its
       branch the sine reads 0.70 LSB typical and 0.817 LSB slow (signoff
       sim, schematic), at about 60 minutes a run.
   * - D6
     - The sine missed at -40 C: comparators misjudge large inputs at low
       common mode.
     - serious
     - Cause shown (design notes 2.10): kickback on the floating input
       shifts the input pair 0.2 V from the reference pair. A
       switched-capacitor threshold decides correctly at every corner
       (comparator_large) and is not yet in the converter.
     - converter_sine, comparator_large.
     - Fixed at the cause without the switched-capacitor comparator: the
       comparators sense while the previous stage still holds (design notes
       2.11, case D15). The sine reads 1.728 LSB at cold, 1.828 typical,
       2.086 slow and 1.595 fast (signoff sim of 23 December, schematic).
       The comparator case at +-Vref and the lowest common mode is case
       D10.
   * - D7
     - test_mode read no forced tag.
     - serious
     - The d_cosim model named the logic through $ROOT, which only the
       sign-off command's own decks expand; the tester now runs inside
       Icarus with the logic and only the 24 force bits are bridged (design
       notes 4.7).
     - test_mode at the slow corner.
     - Fixed. 32 forced words, all tagged; 256.000 LSB each way against
       256 ideal, levels within 0.0001 LSB of the plan. The row waits for
       the model.
   * - D8
     - Benches read spice/mdac1_core.spice directly, so they would judge the
       schematic after the core is drawn.
     - serious
     - mdac1_core is a listed cell, every deck takes it from the sign-off
       command's netlist, and the loop benches find the OTA, its summing
       nodes and outputs from port order (design notes 3.11).
     - tests/test_break_points.py on a netlist with renamed nets;
       mdac1_loop, backend_loop.
     - Fixed. Margins unchanged in the runs of the change: 91.0/65.25, 91.75/68.53, 87.2/64.42 and
       89.85/62.08 deg (stage 1), 82.63/66.72, 80.78/70.43, 77.61/65.56
       and 83.7/62.79 deg (backend). In the sign-off run of this revision
       the stage-1 bench's operating point failed at cold (signoff/pending).
       The local-loop probes still use the OTA's internal names.
   * - D9
     - bootstrap_switch XMo1 saw 1.47 to 1.52 V drain-source cold; the power
       row leaves out the logic supply; the loop benches judge D = 0 only.
     - minor
     - A PMOS ties the cascode node to vdd while the switch is on (design
       notes 2.9), checked by the new row bootstrap_stress. The power
       figure is the analog supply, the references and vcm, and the
       datasheet says so. The stage-1 loop bench takes decision = 1.
     - bootstrap_stress; mdac1_loop --at decision=1.
     - Fixed. At most the supply within 1 % in the held phases at every
       corner (1.19 V cold before). At D = +1 typical 92.89 and 65.13 deg;
       at cold the D = +1 operating point failed and gave no figure (open).

4. Corner crossings
===================

Each block's shortest bench ran once at four crossings of the
specification's ranges that the sign-off corners leave out (make
corner-crossings, sweeps/crossings.toml, signoff sim of 24 December,
schematic, with the switch of design notes 2.16 and the comparator bench
of design notes 3.18). The table lists each bench's judged figures.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16

   * - Bench (row limit)
     - ss, 1.08 V, -40 C, typical passives
     - ff, 1.08 V, 85 C, typical passives
     - ss, 1.08 V, 85 C, bcs
     - ff, 1.32 V, -40 C, wcs
   * - bootstrap_stress held margin (>= 0 mV)
     - 10.4 mV
     - 10.5 mV
     - 10.4 mV
     - 13.0 mV
   * - bootstrap_stress edge margin (>= 0 mV)
     - 129.0 mV
     - 233.7 mV
     - 186.9 mV
     - 14.9 mV; -22.6 mV before the switch change of design notes 2.16
   * - ota1_gain (>= 72 dB)
     - 81.41 dB
     - 78.51 dB
     - 76.53 dB
     - 85.75 dB
   * - mdac1_loop (>= 60 deg, local >= 45 deg)
     - 86.96 / 64.30 deg
     - 90.36 / 67.64 deg; the hold deck's operating point failed before
       its nodeset of design notes 2.16
     - 89.77 / 67.37 deg
     - 91.48 / 62.57 deg
   * - backend_loop (>= 60 deg, local >= 45 deg)
     - 79.23 / 64.55 deg
     - 84.28 / 68.75 deg
     - 81.85 / 67.09 deg
     - 84.81 / 64.97 deg
   * - comparator_offset, one run (<= 50 mV, no wrong large-input
       decision)
     - 22.18 mV, 0 wrong
     - 17.37 mV, 0 wrong
     - 10.39 mV, 0 wrong
     - no figure: the post stopped because the stage-2 chain's common mode
       moved 0.272 mV a slot through the searches against its 0.25 mV
       bound (stage 1 0.222 mV); the searched thresholds lay within about
       17 mV of their ideal levels. A run with the searches two slots
       later stopped at 0.259 mV. Open (signoff/pending).
   * - startup (settle time, final step)
     - 0.586 us, 0.078 mV
     - 0.521 us, 0.011 mV
     - 0.456 us, 0.009 mV
     - 0.520 us, 0.022 mV

5. Findings of the second review of the landed converter
========================================================

A second review profiled a converter run and reran the comparator, loop,
settling and stress benches. Its findings are the cases D10 to D16 below.
Figures come from the schematic, signoff sim of 23 December, one corner a
run, unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 18 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - D10
     - comparator_offset drove stages 2 to 8 and the flash at a typed 0.55 V
       from ideal sources, so the kickback onto a held node could not show;
       samples ran at typical only, while the README said every corner.
     - serious
     - Each comparator is driven from its real previous MDAC in hold, five
       chains behind stage 1, stage 2, stage 3, a floor stage and stage 8,
       each at the common mode its stage delivers in the same run (design
       notes 3.4); the project row comparator_large_input (no wrong decision
       at +-0.4 V on every stage input, every corner). Sign-off runs the
       bench without mismatch at the four corners and with 10 seeded
       samples at typical; the README says so.
     - comparator_offset, rows comparator_threshold and
       comparator_large_input; tests/test_comparator_offset.py.
     - comparator_large_input met at every corner and sample run (0 wrong
       decisions). comparator_threshold was missed on the corrected bench
       (83.1, 71.5, 101.4 and 99.4 mV at typical, slow, cold and fast) and
       is met after the kickback dummies of design notes 2.15 with the
       refresh capacitors of 2.14: 12.5, 9.8, 22.2 and 19.9 mV, and 17.4
       mV in one seeded sample at typical (before the capacitors) (signoff sim of 24 December); the
       ten samples of a sign-off run of 9bd2ff5, stopped before its end,
       read 16.5 to 29.0 mV. 7 to 9.5 minutes a run
       against 11 to 14 (design notes 3.15).
   * - D11
     - mdac1_loop's sampling deck failed its operating point at cold: the
       boost capacitor has no DC path in a static sampling state.
     - serious
     - A keeper across the boost capacitor (the supply behind 100 Mohm);
       the bench fails unless every bottom plate is within 2 mV of its
       input at the operating point (design notes 3.12).
     - mdac1_loop, rows loop_phase_margin and stage1_local_phase_margin;
       tests/test_break_points.py.
     - Fixed. Cold 87.20/64.42 deg, typical 91.00/65.25, slow 91.75/68.53,
       fast 89.85/62.08; plates within 0.7 uV; D = +1 at cold 95.26/67.02;
       crossing ss, 1.08 V, -40 C 86.88/64.30. Without the keeper the check
       stops the bench (plate 146.7 mV off). About 1 minute a corner.
       With the comparators' kickback dummies the sampling operating point
       fell to the switch-off solution at cold in the sign-off run of
       2449e41 (plates 199 mV off, SIGNOFF FAIL); a nodeset at the boosted
       gate mends it: 87.28/64.44 deg at cold, every corner met (design
       notes 3.17, signoff sim of cc1ee84; the whole check not rerun).
   * - D12
     - With the booster fault the loop bench read 10 dB and exited with no
       figure, so the fault was not caught.
     - serious
     - Every loop's gain at 1 kHz is printed before the margins; the project
       row stage1_loop_gain (72 dB times the bench's 2/9 at 1 kHz, 58.94 dB);
       the fault is aimed at it, and a loop with no crossing leaves only its
       margin out.
     - mdac1_loop, row stage1_loop_gain, fault booster_inputs_swapped.
     - Fixed. 66.97, 62.94, 66.29 and 70.54 dB at typical, slow, cold and
       fast; with the fault 10.05 dB typical and 10.62 dB cold, about a
       minute a corner (a copy with the patch, signoff sim; the sign-off
       run's fault check prints its own).
   * - D13
     - backend_settle had a row and no bench entry; its deck released an
       ideal preset at 1.5 periods and judged after 6, from ideal 0.55 V
       sources.
     - serious
     - One converter chain (stages 1, 2, 3, a floor stage, stage 8 and the
       flash) with the real clock, bias, ladder and supply ramp, 28
       periods; the post judges the last two input patterns and fails when
       an error or a common mode still moves. A sign-off entry.
     - backend_settle at every corner.
     - Open (signoff/pending). Plain folded cascode before this revision,
       stage 3 worst: 1.465, 2.024, 0.961 and 3.452 LSB at typical, slow,
       cold and fast; stage 2 0.164 LSB at cold. 5.4 to 7.4 minutes a
       corner against 5, set by the slow backend common mode; 22 periods
       against 28 since the stage-1 and stage-2 refresh capacitors of
       design notes 2.14.
   * - D14
     - bootstrap_stress masked the clock edges; XMo1 saw 1.56 V
       drain-source at the turn-off edge at cold, unjudged.
     - serious
     - The project row bootstrap_edge judges gate-source, gate-drain and
       drain-source at every instant against 1.6 V, the kit's safe
       operating area for its low-voltage devices (SG13G2 MOS model
       library, low-voltage parameter sets, VGS_MAX, VGD_MAX and VDS_MAX).
     - bootstrap_stress, row bootstrap_edge.
     - Met with the switch of design notes 2.16: margins 124.5, 156.2, 112.3
       and 18.7 mV (signoff sim of 612295b, schematic; 33.8, 72.8, 41.3 and
       7.1 mV before it) at
       typical, slow, cold and fast (XMo1 drain-source, and at fast XMpd
       gate-source). Gate-bulk and drain-bulk reach 1.81 V cold and 1.99 V
       fast against the kit's 1.6 V: open (signoff/pending,
       bootstrap_bulk_voltage).
   * - D15
     - A converter run costs its device count times its iterations; the two
       -40 C fixes on branches added 40 to 90 % to a run, and CI took 91 to
       116 of its 120 minutes.
     - serious
     - The sub-ADCs and the flash sense where their own stage's early
       phase falls, while the previous stage still holds (design notes
       2.11); hand-sized sub-ADC logic (2.12); `make cost`; the gain bench
       at sign-off tolerances until its judged holds (3.14); test_mode with
       its force bits played from an RTL run (4.11); the booster fault on
       the one-minute loop bench.
     - make cost, converter_sine, ota1_gain, test_mode; the minutes table
       that `make test` prints.
     - The sine is met at every corner: 1.828, 2.086, 1.728 and 1.595 LSB
       at typical, slow, cold and fast (7.68 LSB cold before), 23 to 26
       minutes a corner. 1,534 MOSFETs and 1,867 iterations a period
       against 1,812 and 1,901 (make cost, typical). ota1_gain 3.4 minutes
       at slow against 16, test_mode 18.1 against 45. The start-up row is
       still its own bench: its locked figure is read from a bench named
       startup, and benches share no results. Since then the stage-1 and
       stage-2 refresh capacitors (design notes 2.14) shortened the
       start-up bench to 22 periods, backend_settle to 22, and the gain,
       sine and test-mode preambles; the comparator bench takes 7 to 9.5
       minutes a run against 11 to 14 (3.15); a longer maximum step and a
       doubled trtol were tried on the sine and not taken (4.12). The
       budget of 200 bench core-minutes is still missed: the sign-off run
       of 2449e41 used 342.0 core-minutes and 54.8 minutes against 400.9
       and about 63 (signoff/pending, ci_budget). The sine reads 1.172,
       1.756, 1.112 and 1.148 LSB at typical, slow, cold and fast there.
   * - D16
     - The specification asks for a plain folded cascode in stages 3 to 7;
       the backend redesign boosted its cascodes.
     - serious
     - No boosters. The bias copies have the diode's length (the OTAs ran
       at 1.7 times their current), the refresh capacitors equal the main
       ones and the refresh NMOS has its PMOS's length (design notes 2.13).
     - backend_settle, backend_loop, converter_sine, startup.
     - Common mode within 2 mV of vocm at fast (0.548 V stage 3, 0.549 V
       stage 4, against 0.592 and 0.627 V). backend_settle still misses:
       three attempts recorded in signoff/pending, the best stage 3 near
       0.7 to 1.1 LSB against 0.1.
