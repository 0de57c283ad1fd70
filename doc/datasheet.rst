================
Bamvik datasheet
================

1. Description
==============

Bamvik is a 10-bit, 15.36 MS/s pipeline analog-to-digital converter for the
baseband receive path of a WCDMA/GSM radio on IHP SG13G2. It runs from one
1.2 V supply (1.08 to 1.32 V) over -40 to 85 C with a 0.8 Vpp differential
full scale, so Vref = vrefp - vrefn = 0.4 V and 1 LSB is 0.781 mV at the
input. Eight 1.5-bit stages and a 2-bit flash resolve the 10 bits with
digital error correction. Stage 1 samples the input directly through
bootstrapped switches onto a flip-around MDAC (Cs = Cf = 0.5 pF per side),
whose residue is 2 Vin - D Vref with D in {-1, 0, +1}.

2. Ports
========

The ports of the analog top level adc_core are listed below.

================== ========= ==============================================
Port               Direction Level
================== ========= ==============================================
vdd, vss           supply    1.2 V +-10 %
vinp, vinn         input     0.6 V +-0.2 V each side
vrefp, vrefn       input     0.8 V and 0.4 V
vcm                input     0.6 V; sets the input common mode at the driver,
                             decoupled on chip
clk                input     15.36 MHz CMOS clock
force_en[7:0]      input     test mode, one bit a stage
force_code[15:0]   input     forced code, hi and lo of each stage
code[18:0]         output    hi and lo of each stage, flash f0 f1 f2
code_clk           output    p2 buffered; even stages valid at its rising
                             edge, odd stages and flash at its falling edge
================== ========= ==============================================

The ports of the conversion logic bamvik_logic are listed below.

================== ========= ==============================================
Port               Direction Meaning
================== ========= ==============================================
clk                input     code_clk of adc_core
rst_n              input     asynchronous assert, synchronised release
code[18:0]         input     stage codes of adc_core
scan_clk           input     shifts scan_in on its rising edge
scan_in            input     scan word, MSB first: force_en, force_code
scan_update        input     copies the scan word on its rising edge
dout[9:0]          output    corrected word, registered on the falling clk
                             edge, sample n valid in period n + 5
backend[8:0]       output    stages 2 to 8 and the flash, for test mode
forced             output    the word was converted with a forced stage
force_en, code     output    per-stage force bits, each loaded where its
                             stage's sampling phase starts
================== ========= ==============================================

3. Transfer function
====================

Stage k gives two thermometer bits, D = +1 for 11, -1 for 00 and 0 for 01
and for the illegal 10. The flash gives f = f0 + f1 + f2. The logic forms

  dout = 510 + sum over k of D_k 2^(9-k) + f,

  backend = 254 + sum over k = 2 to 8 of D_k 2^(9-k) + f,

so that dout = 256 + 256 D_1 + backend. In test mode stage 1 forced from
D = 0 to D = +1 at one input lowers backend by its DAC step, 256 LSB when
ideal.

4. Timing
=========

One period is 65.1 ns. The clock generator's figures are listed below. They
come from a bench of the clock generator alone (1.5 pF on each main phase,
schematic) run during its design in December; that bench is not kept in
the repository and has not been rerun on this revision.

=================================== ======== ======== ======== ===========
Interval                            typical  cold     fast     bound
=================================== ======== ======== ======== ===========
p1 and p2 high                      32.07 ns 31.79 ns 32.25 ns >= 31.0 ns
non-overlap between p1 and p2       0.47 ns  0.74 ns  0.30 ns  0.25 to 1.0
early phase ahead of its main phase 0.45 ns  0.72 ns  0.30 ns  >= 0.15 ns
comparator decision (1 mV)          0.31 ns  0.64 ns  0.20 ns  <= 0.8 ns
=================================== ======== ======== ======== ===========

The sub-ADCs decide on the complement of their stage's main sampling phase,
after the early phase has fixed the sampled charge.
The comparator decision time above predates the kickback dummies of the
design notes (section 2.15), which slow the slowest decision at +-0.4 V
behind a real stage from 0.95 to 1.06 ns at cold (comparator_offset,
signoff sim of 24 December, schematic).

5. Performance
==============

The main figures at the typical corner are listed below. Every figure in
the table comes from the schematic, in the sign-off run of 5a8c25d (.ci/run
on a clean clone, 24 December); the README carries the figures at every
corner. The power figure counts the analog supply, the references and the
input common-mode source; the logic runs as RTL in the converter benches, so
its supply is not included.

=============================== ============ ============================
Figure                          Typical      Bench
=============================== ============ ============================
Sine code error, 64 conversions 1.17 LSB     converter_sine
Power (analog, without logic)   3.20 mW      converter_sine
Stage-1 OTA gain in the MDAC    82.6 dB      ota1_gain
Stage-1 settling error at 30 ns 0.28 LSB     mdac1_settle, schematic only
Stage-1 loop margin             90.8 deg     mdac1_loop
Start-up after the supply ramp  0.55 us      startup
Comparator threshold error      16.4 mV      comparator_offset
=============================== ============ ============================

The settling figure holds for the schematic core only. On the extraction of
the drawn stage-1 core the settling row (0.5 LSB) is missed: 1.309 LSB at
typical (mdac1_settle, signoff sim of 24 December, extracted; design notes
2.17), and the row is missed there at every corner.

The figures below are drawn by bamvik/plots.py from bench run folders of
24 December (schematic unless said); each caption names its run.

.. figure:: sine_typical.png

   64-conversion sine at the typical corner (converter_sine, sign-off run of
   48d1a6b, schematic):
   the stimulus with the judged samples, the words with the fitted sine,
   and the error of each word.

.. figure:: startup_fast.png

   Start-up at the fast corner (startup, sign-off run of 5a8c25d,
   schematic, 0.2 mV input): the supply current and p1 after the ramp, and
   each stage's hold-end common mode with its 2 % band and the final-state
   window.

.. figure:: comparator_offset_cold.png

   Comparator threshold searches at the cold corner (comparator_offset,
   signoff sim of 24 December, schematic, five decisions a search): the
   stage-2 and stage-8 outputs with each judged decision of the stage-3
   sub-ADC and flash f2 searches, the two +-Vref slots at the end, and
   every chain's common mode.

.. figure:: mdac1_core_layout.png

   Drawn stage-1 MDAC core (layout/mdac1_core.tcl, `make layout-plot`):
   the 6 x 6 capacitor array with its dummy ring above the input pair,
   the output row and the bias and booster rows; 45,681 um2, DRC and LVS
   clean, in the sign-off run of 48d1a6b (signoff/mdac1_core.toml, drawn
   layout). The converter benches still take the schematic core (design
   notes 2.17).

.. figure:: ota1_gain_cold.png

   Stage-1 OTA gain at the cold corner (ota1_gain, sign-off run of
   48d1a6b, schematic): the sampled input, the output and the summing-node error, with
   the judged windows at the ends of the three holds.

.. figure:: backend_settle_typical.png

   Backend settling at the typical corner (backend_settle, sign-off run of
   48d1a6b, schematic): each judged stage's output and sampled input, with the
   judged samples and reads of the last two input patterns.

.. figure:: bootstrap_stress_cold.png

   Bootstrapped switch at the cold corner (schematic, bootstrap_stress,
   sign-off run of 48d1a6b), inputs 0.3 V and 0.9 V: the boosted gate, the
   pull-down node and the gate-source voltage in the judged held phases
   against the supply plus 1 %.

6. Blocks
=========

The blocks and their currents are listed below.

================= ==================================================== ==========
Block             Contents                                             Current
================= ==================================================== ==========
bias              constant-gm reference, start-up, CMFB preset          133 uA
                  detector, eight 10 uA outputs, vcmi
clock_generator   non-overlapping p1, p2 with early phases, kit cells   124 uA
bootstrap_switch  bootstrapped NMOS sampling switch, two a side        dynamic
ota_stage1        gain-boosted folded cascode, SC CMFB                 831 uA
ota_stage2        stage 1 at half width and current                    480 uA
ota_backend       folded cascode, stage 3 (half) and floor sizes       170 uA floor
comparator        StrongARM latch, differential-difference input       1.6 uA
reference_ladder  rppd ladder, taps every 50 mV, decoupled             50 uA
================= ==================================================== ==========

Currents are typical-corner figures from each block's own bench
(schematic), run during the blocks' design in December; those benches are
not kept in the repository and have not been rerun on this revision.
