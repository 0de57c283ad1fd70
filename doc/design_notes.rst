==========================
Bamvik design notes
==========================

Each design failure met while building the converter is kept here with its
cause and its fix. Every figure comes from the schematic. Where a note
names no run, its figures come from the block's bench or a signoff sim run
made while that fix was made, in December before the sign-off run of 23
December; those run folders were not kept.

1. Kit devices and models
=========================

1.1 Wide single fingers carry too little current
------------------------------------------------
A PMOS of w=40u l=1u drawn as one finger carried 6.6 uA where the same width
in four 10 um fingers carried 57 uA (typical corner, operating point). The
backend OTA's tail was built that way and starved its input pair. Every
device now keeps its fingers at 10 um or less.

1.2 Narrow fingers do not mirror wide ones
------------------------------------------
An NMOS at 2 um width carries about 20 % less current per um than one at
10 um, and the stage-1 sinks ran at 451 uA instead of 360 uA against a
3.3 um reference. Each mirror and its reference are now built from equal
fingers (NMOS 1.67 um or 10 um, PMOS 5 um or 10 um).

1.3 Unequal drain voltages in short mirrors
-------------------------------------------
With 0.5 um mirrors the backend OTA's sinks carried 74 uA against 38 uA in
the tail, because the references ran at 0.4 V to 0.54 V across drain and
source while the copies ran near 0.2 V. The switched-capacitor CMFB preset
then fought a 13 uA imbalance and held the outputs at 0.15 V. The backend
mirrors now use 1 um and 2 um lengths, and the stage-1 references are
cascoded so that their drains sit at the folding-node level.

1.4 A cascoded reference with a zero-current state
--------------------------------------------------
The stage-1 OTA's cascoded references can rest with no current, and
ngspice's transient operating point found that state at the cold corner
(the gain bench read -24 dB). A start-up NMOS from vdd to vcn, gated by the
reference node, lifts the cascode bias out of it and is off in operation.

2. Blocks
=========

2.1 Clock generator non-overlap
-------------------------------
The first cut took the non-overlap feedback from the loaded main phases and
made the main phase from a kit delay cell, which gave 0.95 ns of non-overlap
at the typical corner and 1.56 ns cold, against at most 1.0 ns. The main
phase is now the OR of the early phase and a one-buffer copy of it, and the
feedback is taken ahead of the matched drivers: 0.47 ns typical, 0.74 ns
cold (ss, 1.08 V, -40 C) and 0.30 ns fast, with the early phases 0.45, 0.72
and 0.30 ns ahead (scratch bench with 1.5 pF on p1 and p2).

2.2 Bias current twice its design value
---------------------------------------
The beta multiplier was sized for I = n Ut ln(4) / R with n = 1.3 and gave
20 uA instead of 10 uA, because the kit's devices at this current density
have a slope factor near 2. Rs is now 9 kohm: 10 uA typical. With 0.5 pF on
the start-up detector, pre falls 0.26 us after the start of a 0.2 us supply
ramp (0.28 us cold, 0.22 us fast).

2.3 Backend OTA gain
--------------------
The plain folded cascode first measured 40 dB in the stage-3 MDAC hold (the
residue settled 2.8 % short). The folding nodes sat near 0.15 V, where the
sinks leave saturation, and the 0.2 um cascodes gave a cascode gain of about
23. Lengthening the cascodes to 1 um and the sinks to 2 um raised it to
45 dB (residue 1.7 % short), against 60 dB planned for stage 3. A residue
error e of stage k moves its transitions by e x 2^(9-k) LSB, so this is
about 1.1 LSB at stage 3, and every stage 2 to 8 must stay under 0.1 LSB
(row backend_settle).

The operating point then showed the whole OTA at 1.7 times its design
current (tail 170 uA in stage 3), because the 1 um NMOS copies of the 2 um
ibias diode doubled the reference, and the PMOS sources sat 3 mV inside
saturation at rest and in triode at the top of the swing at 1.08 V. A
redesign gives every copy the diode's length, runs the PMOS devices at half
the density and boosts all four cascodes with the kit's boosters. In a DC
harness with beta = 0.45 and the CMFB held at its DC level, the static error
at a 0.4 V residue fell from 1.2 % to 0.008 % typical and 0.018 % slow, and
backend_loop read at least 73.0 deg and 46.5 deg local at every corner. A
stage-3 chain into a floor stage (typical, scratch deck) then read a gain
error of 0.085 % but a constant +2.4 mV residue offset for every D, whose
cause is open. The redesign adds about 320 devices. In the converter sine
on its branch (signoff sim of 23 December, commit 5c43aa3, schematic) it
reads 0.70 LSB at typical and 0.817 LSB at slow, against 1.72 and 2.24 LSB
with the plain folded cascode, and 7.974 LSB at cold, where the comparator
cause of section 2.10 remains. Each run took about 60 minutes against 38 to
43, so the converter keeps the plain folded cascode until the sine's cost
is brought down, and the row is open.

2.4 Stage-1 booster cascode length
----------------------------------
With the booster cascodes at 0.2 um the boosters gave only 42 to 45 dB and
the stage-1 gain read 79 dB typical and 73.6 dB slow. At 0.5 um and the same
current density the gain bench reads 82.5 dB typical, 76.5 dB slow and
79.2 dB cold.

2.5 Booster loop margins
------------------------
The loop benches found the booster_p loops of stage 1 at 23 deg and of
stage 2 at 10 deg (typical corner). A pole at the booster's folding nodes,
a wide mirror drain under a 0.5 um cascode at 5 uA, and a second one at the
mirror gate added 66 deg of lag at 200 MHz. A capacitor alone gave 56 deg at
100 fF. The mirror is now 5 um and its cascodes 0.2 um, with about 41 fF
(stage 1) or 79 fF (stage 2) from each PMOS-cascode gate to vdd, and stage 2
also has 41 fF from each NMOS-cascode gate to vss. Every booster loop now has
at least 61.5 deg at every corner, and the stage-1 gain rose to 82.8 dB
typical, 77.8 dB slow, 80.4 dB cold and 87.9 dB fast.

2.6 Stage-1 output common mode
------------------------------
The stage-1 output sat 50 mV under vocm in sampling, because the CMFB
reference diode ran at 0.45 V across the PMOS while the real sources run at
0.17 V and delivered 10 % less. A replica of one output branch at a twelfth
of its size now sets the reference: the offset is +0.5 mV typical, -10 mV
slow, -17 mV cold and +8 mV fast. About 23 mV more remains in hold, where
the summing-node common mode falls and moves the tail current; the CMFB
devices' gate capacitance (1.7 times the main capacitor) multiplies it. This
part is open.

2.7 Backend common mode
-----------------------
The backend OTAs' outputs settle 40 to 60 mV above vocm at the end of the
hold in the assembled converter (start-up bench, typical corner: 566 mV in
stage 3 and 591 to 598 mV in stages 4 to 8 after 32 periods). In a stage-3
MDAC with a floor stage as its load, ideal switches in place of the refresh
switches lowered the hold-end common mode after eight periods by 10 mV
(stage 3) and 19 mV (floor), so the charge that the 1 um NMOS leaves on the
cmfb-side plates of the refresh capacitors is one cause. The other is the
CMFB gate on the whole 2 um sinks, whose capacitance divides the sensed
common mode by about 16, so the common mode recovers only about a fifth of
its error each period and takes about 30 periods to stop moving. With the
cmfb-side switches at 0.3 um, refresh capacitors equal to the main ones and
the CMFB on a quarter (stage 3) or third (floor) of each sink with its own
replica, the same pair held 560 mV and 566 mV, flat to 1 mV a period after
six periods (typical, scratch deck). That change belongs to the redesign of
section 2.3 and is not yet in the converter.

2.8 Flash thresholds under kickback
-----------------------------------
Input kickback of the comparators shifts the flash thresholds outward by 14
to 26 mV at +-Vref/2 (comparator_offset). Doubling the tap decoupling did not
change it, so the taps are not the cause. A dummy device on each input gate
driven by the clock would cancel the channel charge. This is open; the row
limit is 50 mV.

2.9 Bootstrapped switch pull-down
---------------------------------
While the switch was on, the node between the two pull-down devices
floated, and at the cold corner it sank to about 0.5 V, so the upper device
saw 1.19 V drain-source with a 0.9 V input, above the 1.08 V supply. The
review of the first landed converter (design review table, case D9) had
read 1.47 to 1.52 V there with an over-range input. A 0.5 um PMOS
driven by the switch's complement clock now ties that node to vdd while the
switch is on. bootstrap_stress (signoff sim of 23 December, schematic)
reads at most the supply, within 1 %, across any device's gate-source,
gate-drain and drain-source in the held phases at every corner, against
1.19 V cold before the change. At the turn-off edge the upper device still
sees 1.53 to 1.59 V for about 100 ps, while its gate discharges through it.

The kit's MOS model library gives its low-voltage devices a safe operating
area of 1.6 V for gate-source, gate-drain, drain-source, gate-bulk and
drain-bulk (VGS_MAX to VDB_MAX in the low-voltage parameter sets), so the
project's row bootstrap_edge judges the first three at every instant, clock
edges included. The worst is XMo1's drain-source at the turn-off edge, 1.566
V typical, 1.527 V slow and 1.559 V cold, and at fast XMpd's gate-source,
1.593 V, as the bottom plate undershoots when the clock falls; the margins
are 33.8, 72.8, 41.3 and 7.1 mV (bootstrap_stress, signoff sim of 23
December, schematic). The bootstrapped gate sits at the input plus the
boost above the substrate, so the gate-bulk of the sampling devices and the
drain-bulk of XMo1 and XMi reach 1.81 V cold and 1.99 V fast, over the
kit's 1.6 V. Those two are printed (junction_v, gate_bulk_v), not judged,
and listed as open in signoff/pending; devices in an isolated p-well tied
to the input would remove them and are not drawn.

2.10 Comparators at large inputs and low common mode
----------------------------------------------------
At -40 C the stage-3 lower comparator read a -232 mV input at a 512 mV
common mode as above -100 mV, so stage 3 applied D = 0 and its residue
saturated. Each comparator is clocked as the previous stage's hold switches
open, so its input is a floating node. Its tail falls from about 0.6 V at
the clock, and the input devices that turn on draw their channel charge
from that node, which pulled both inputs about 0.2 V down against the stiff
ladder taps (30 fF a side, cold). The differential-difference quad compares
(vip - vin) with (refp - refn) only while all four devices share one
overdrive. With the input pair 0.2 V below the reference pair and the lower
input near cut-off, the reference pair decides. The same overdrive ratio
moves the thresholds with common mode: at the cold corner a 0.45 V common
mode moved the stage thresholds from 100 to 164 mV.

A comparator with a switched-capacitor threshold removes the cause. Each
latch gate sums two capacitor units from its input and one from a reference
that steps by refp - refn, and both gates are reset to a tap, so the
threshold is a capacitor ratio and the gates sit at the tap whatever the
input common mode. Behind an opening hold switch at +-0.4 V and 0.45 V it
made no wrong decision at any corner, with the slowest output 0.46 ns after
the clock (cold), where the present comparator made four wrong decisions
out of four at both cold and typical (comparator_large, schematic). Its
worst threshold error was 21.4 mV over 10 samples at typical and at most
18.5 mV without mismatch over 0.45 to 0.65 V. It costs 63 devices a
comparator against 23 (about 40 % more devices in the converter), about
45 fF of load a side on each stage output, which took the stage-1 settling
at cold from 0.43 to 0.485 LSB, and four times the threshold bench's time.
The converter sine with this comparator (signoff sim of 23 December on
the comparator branch, commits e6dd118 and d9e70f3, schematic) reads
1.732 LSB at cold against 7.68 LSB before, 2.663 LSB at slow against 2.24
LSB, and 3.275 LSB at fast, where the present comparator gives no figure.
The typical run was stopped before its end. The remaining fast and slow
errors sit at the ends of the range (code 6 against a fitted 2.7, code
1017 against 1020.3), not at the odd multiples of 64. Each run took 65 to
80 minutes against 38 to 43 minutes, because the timing cells, switches and
extra phases of every comparator add time points as well as devices. The
converter keeps the differential-difference comparator until the timing
and the bottom-plate switches are shared within each sub-ADC, which brings
the cost down, and the sine row stays open at -40 C.

The ramp first stopped the typical and cold runs with 'timestep too
small' at 40 to 44 ns. With the taps still ramping, vb sits near 0.3 V,
the input pair is off while the clock is high, and the StrongARM latch
creeps into regeneration with both sides equal. 1 fF more on xl gives the
latch a defined power-up state and carried typical through, and cold
also needed breakpoints every 0.25 ns over the first 300 ns of the deck.

2.11 Sub-ADCs sense while the previous stage still holds
-------------------------------------------------------
The cause of section 2.10 is kickback onto a comparator input that nothing
drives: the comparators were clocked as the previous stage's hold switches
opened, so the node carried only the comparators' gates and the open OTA
output. Each sub-ADC and the flash are now clocked where their own stage's
early sampling phase falls (an inv_2 in each sub-ADC inverts it). The
summing nodes have then opened, so the sampled charge is fixed, and the
previous stage still holds its output in closed loop through its feedback
capacitor until the main phase ends 0.30 ns (fast) to 0.72 ns (cold) later.
The kickback then moves the input by millivolts, and the regeneration may
run on past the end of the hold. The comparator is unchanged (23 devices).

The converter sine (signoff sim of 23 December, schematic) reads 1.658 LSB
at cold against 7.68 LSB before, 2.106 LSB at slow, 1.719 LSB at typical
and 3.021 LSB at fast. The fast miss is not a comparator fault: stage by
stage, the settled residue of each stage against twice its held input less
its applied DAC step (read from the run's own stage outputs) shows stage 3
at a closed-loop gain of 1.9715 and 18.6 mV short at full residue swing,
2.97 LSB at the input, against 1.9884 and 7.6 mV (1.22 LSB) at typical;
the errors sit at the ends of the code range (6 against a fitted 3.0, 1017
against 1020.0). That is the backend gain of section 2.3 (row
backend_settle), and the row stays open at fast.

2.12 Sub-ADC logic from hand-sized devices
------------------------------------------
Each sub-ADC built its force multiplexers, buffers, decode and drivers from
kit logic cells, 78 of its 124 devices, and a kit cell's device costs a
transient as much as an amplifier's. The force path is now two
transmission gates a bit with one inverter for the enable, each code pin is
two inverters, the D = +1 and D = -1 controls are three-high NAND stacks
with the hold phase at the top of each stack, D = 0 is a transmission-gate
XOR into a two-high stack, and each control's complement is its gate's own
output with the control one inverter later. The flash's code pins are
single inverters from the comparators' complementary outputs, with 5 fF on
each true output to keep the latch's power-up state of section 4.8. A
sub-ADC now has 92 devices (46 in its comparators) and the converter 1,534
MOSFETs against 1,812 (flattened, `make cost`). The typical sine reads
1.719 LSB with it against 1.721 LSB before, and the cold sine gives the
same 64 words as the kit-cell sub-ADC (signoff sim of 23 December,
schematic).

2.13 Backend bias copies and common mode
----------------------------------------
Section 2.3 found the backend OTAs at 1.7 times their design current,
because the 1 um NMOS copies of the 2 um ibias diode doubled the reference,
and section 2.7 found the outputs 40 to 70 mV above vocm from the charge of
the 0.5 um refresh NMOS and a slow common-mode loop. Within the plain folded
cascode the copies now have the diode's length, the refresh capacitors equal
the main ones (half of a common-mode error corrected each period instead of
a fifth), and each refresh NMOS has its PMOS's length. The device count is
unchanged.

On backend_settle (full residue swing, real previous and next stages,
signoff sim of 23 December, schematic), the copies alone took the fast
corner's stage-3 error from 5.39 % (3.45 LSB) to 1.38 % (0.88 LSB) and
stage 4 from 2.49 % to 0.97 %, and read 0.99, 1.51 and 0.78 LSB at typical,
slow and cold. With the common-mode change as well, stage 3 settles at
0.548 V and stage 4 at 0.549 V at fast against 0.592 V and 0.627 V before,
with 1.06 LSB at stage 3, and 0.78 LSB at cold. PMOS sources and cascodes
at twice the width on top of the copies left stage 2 still moving at the
end of the run at fast and were not taken. backend_loop reads 83.25/66.72,
81.84/70.43, 78.22/65.56 and 83.39/62.79 deg at typical, slow, cold and
fast. The row backend_settle (0.1 LSB a stage) stays open: stage 3 needs
about ten times more loop gain than the plain folded cascode gives.

2.14 Stage-1 and stage-2 refresh capacitors
-------------------------------------------
After section 2.13 the slowest common modes of the converter were the
stage-1 and stage-2 outputs. Their switched-capacitor CMFB shared a refresh
capacitor of a quarter of the main one each period (30 against 120 fF in
stage 1, 15 against 60 fF in stage 2), so a common-mode error fell to 0.8
of itself a period. At the cold corner a common mode still moved 0.8 mV a
period 24 periods after the ramp, and every converter bench carried a
preamble for it. The refresh capacitors now equal the main ones, as in the backend,
and half of an error is corrected each period. The device count is
unchanged.

On the schematic (signoff sim of 24 December, one corner a run), start-up
reads 0.554, 0.391, 0.619 and 0.521 us at typical, slow, cold and fast
against 0.749, 0.391, 1.010 and 0.879 us, and the start-up post's
final-state checks pass from 20 periods on at every corner (read from the
runs cut short), so the start-up bench runs 22 periods against 32. The
stage-1 and stage-2 common modes at cold settle at 546.1 and 534.0 mV
against 541.7 and 525.9 mV. mdac1_settle reads 0.358 LSB at cold against
0.343, mdac1_loop 87.20/64.45 deg and backend_loop 78.22/65.58 deg at
cold, both unchanged. backend_settle passes its final-state checks from 20
periods on at cold, and its figures do not change when the run is cut
there (0.788 LSB at cold against 0.779 before, 1.061 at fast against
1.061), so it runs 22 periods against 28; ota1_gain reads 80.23 dB at cold
after a 10-period preamble against 80.16 dB after 16, its two pairs
0.01 dB apart. The sine's preamble is 14 periods against 20, and the sine
reads 1.683 LSB at cold and 1.595 LSB at fast with it (before the
comparator change of section 2.15); test_mode's preamble is 14 periods too,
and its step still reads 256 LSB each way at slow.

2.15 Comparator kickback dummies
--------------------------------
Each comparator input now carries an NMOS of 4.5 um by 0.35 um with its
source and drain on the comparator clock. Its channel, formed while the
clock is low, flows back into the input as the clock rises, and so returns
about the charge that the input devices draw as they turn on and their
drains fall. Without it the held stage-8 output at -40 C lost 53 mV of
common mode and 38 of 302 mV of difference within 0.6 ns, and the
differential-difference quad read every backend threshold about 1.4 to 1.6
times too far out (section 3.4). On a reduced copy of the threshold bench
at cold (chains behind stages 2 and 8, schematic), dummies of 4, 5 and 8 um
read the stage-3 threshold at 145, 137 and 113 mV against 205 mV without,
and 6 um on the whole bench pushed the stage-4, stage-6 and flash thresholds
inward by up to 24 mV, so 4.5 um centres the backend sub-ADCs. The
comparator has 25 devices against 23, the converter 38 more MOSFETs.

On comparator_offset without mismatch (signoff sim of 24 December,
schematic, with the refresh capacitors of section 2.14) the worst threshold
errors are 12.5 mV at typical, 9.8 mV at slow, 22.2 mV at cold and 19.9 mV
at fast, against 83.1, 71.5, 101.4 and 99.4 mV before. One seeded sample at
typical, run before the refresh capacitors, read 17.4 mV. No decision at +-0.4 V is wrong, and the slowest
decision takes 1.06 ns at cold against 0.95 ns. The cold figure is the
stage-3 sub-ADC behind stage 2, whose output sits at 529 mV against the
taps' 550 mV: on the comparator alone at -40 C with stiff inputs the
threshold reads 137.6 mV at a 519 mV common mode and 102.8 mV at 550 mV,
because gm/Id is about 15/V there, so what remains is the common mode that
the stage delivers. Separate current-limited tails for the two pairs read
134 to 143 mV at a 0.50 V common mode on the comparator alone at cold, with
decisions 2.5 to 6 times slower, and were not taken.

The dummies hold their channel while the clock is low, so through the
whole previous hold each comparator input carries their gate capacitance,
about 15 fF a side a comparator. On mdac1_settle (stage-2 sub-ADC on the
stage-1 output) the settling error rose to 0.279, 0.306, 0.482 and 0.199
LSB at typical, slow, cold and fast against 0.23, 0.27, 0.358 and 0.15
(sign-off run stopped early, 24 December, schematic; the stopped run is
described in section 3.16), which leaves 0.018 LSB of margin at cold
against the 0.5 LSB row. Behind stage 1's large capacitors the stage-2
threshold moved only 7 mV without the dummies at typical, so a stage-2
sub-ADC without them would give the margin back; it is not built.

2.16 Bootstrapped switch turn-off edge at the fast crossing
----------------------------------------------------------
At ff, 1.32 V, -40 C with worst-case passives (one of the corner
crossings, section 4 of the design review table) bootstrap_stress read
1.623 V drain-source on XMo1 at the turn-off edge, 23 mV over the kit's
1.6 V, with 7.1 mV left at the fast sign-off corner. As the clock falls,
XMo2 pulls mid to ground faster than XMo1 can discharge the boosted gate,
so the gate is still near the input plus the supply when XMo1's source is
already low. XMo2 is now 1 um wide against 2 um, so mid falls with the
gate. The edge margins are 124.5, 156.2, 112.3 and 18.7 mV at typical,
slow, cold and fast, and 14.9 mV at that crossing, where XMpd's
gate-source now sets it, as it does at fast (signoff sim of 24 December,
schematic). The held-phase margins are unchanged. The slower turn-off
falls after the sampling instant, which the early phase sets, and
mdac1_settle reads 0.4798 LSB at cold against 0.482 before. The change
adds no device (1,572 MOSFETs in the converter), and `make cost` reads
1,897 iterations a period against 1,898 (section 4.10).
At ff, 1.08 V, 85 C the change left mdac1_loop's hold deck without an
operating point (gmin and source stepping both failed). That deck now
gives the solver a nodeset at the switch's off state, a grounded gate and
a boost capacitor charged to the supply, and reads 90.36/67.64 deg there,
with the sign-off corners unchanged (87.28 to 91.57 deg, 60.75 to 67.90
deg local). The bench now fails unless both switch gates in the hold deck
sit below 0.1 V at the operating point, as the sampling deck checks its
plates; the gates read under 0.1 mV at typical, cold and that crossing
(signoff sim of 24 December, schematic).

2.17 Stage-1 core wiring
------------------------
The first drawn core carried 53 and 65 fF on the summing nodes and 118 and
125 fF on the outputs, against the schematic's estimated 15 and 20 fF. The
input pair now sits under the capacitor array, the output devices share
one mirrored row, and each summing node has two TopMetal1 strips and
shielded tracks next to its devices. The extraction then gives 58.3 and
59.5 fF on the summing nodes, 91.4 and 88.3 fF on the outputs and a Cs/Cf
error of 0.002 % (signoff run of signoff/mdac1_core.toml, 24 December).
The array alone puts 25 to 32 fF on each summing node, and the kit's
transistor fingers couple about 0.14 fF per um of width from drain to
source, about 25 fF on each output.

With the extraction in the converter's benches (wiring capacitance only),
mdac1_settle reads 1.365 LSB at cold and 1.309 LSB at typical against the
0.5 LSB row, and nearly all of it is an output offset of -1.8 mV; drift,
gain (1.9984) and DAC step (0.39859 V) are close to ideal, so the amplifier
still settles in time. With the core's wiring capacitors removed from the
deck the offset is -0.07 mV and the error 0.547 LSB; without the
summing-node wiring alone, -1.37 mV; without the OTA's internal wiring
alone, -1.88 mV. The offset therefore comes from unequal couplings among
the outputs, the bottom plates and the clock and reference lines, which
are still to be separated (p1e couples 0.42 fF into sump against 0.26 fF
into sumn, about -0.35 mV of it). mdac1_loop is met on the extraction
(84.52/59.35 deg at cold, 87.64/62.33 deg at typical). The converter's
benches keep the schematic core until the settling row holds on the
extraction (signoff sim of 24 December, extracted, one corner a run).

3. Benches
==========

3.1 Ideal sources switched onto capacitors
------------------------------------------
A scratch MDAC bench with vocm and vcmi straight from ideal sources stopped
with 'timestep too small' where the refresh switches closed. Every bench
source now sits behind a resistance, as the real ones do.

3.2 Comparator kickback inside the stage-1 sample
-------------------------------------------------
The first mdac1_settle run at the typical corner read an error of 11.7 LSB,
5 % of every residue. The sub-ADC comparators were clocked by p1eb, which
comes one gate ahead of p1e, so they fired while the summing nodes were
still closed: their kickback put a 14 mV differential dip on the 50 ohm input
at the sampling instant, and the bench also read the input inside that dip.
Every sub-ADC and the flash now decide on the complement of the main phase
(p1b or p2b), about 0.45 ns after the early phase has opened the summing
nodes, when the sampled charge no longer depends on the input. The bench
reads the input where p1e falls through 0.7 of the supply, where the NMOS
summing switches open.

3.3 Settling read against a moving input
----------------------------------------
With a 7.5 MHz sine as input the settling bench still read 1.7 LSB after
the fix of 3.2, growing from sample to sample with the slope of the input
at the sampling instant. Where on the early phase's edge the charge is fixed
cannot be read to better than about 0.1 ns, and at full-scale slope that is
several tenths of a millivolt. The bench now applies full-scale levels of
alternating sign that change in the middle of the preceding hold, so each
sample is taken on a flat input, and the ideal residue takes the input from
the bottom plates. It reads 0.25 LSB (0.10 % of the step) at the typical
corner.

3.4 Comparator threshold bench
------------------------------
A ramp with 0.5 mV steps across each threshold needed about 400 clocks a
sample. A successive-approximation search, halving the step each clock,
finds each threshold in a few clocks.

The bench first drove stages 2 to 8 and the flash from ideal sources
behind 50 ohm at 0.55 V. In the converter each comparator decides as its
stage's early phase falls, while the previous OTA holds its output in
closed loop, and the decision pulls that output's common mode down by 62 to
97 mV at the typical corner and 30 to 64 mV at the cold corner within 0.8
ns, while the ladder taps hardly move: the OTA's loop holds the difference,
and its switched-capacitor common-mode loop acts only once a period.
comparator_offset now takes each comparator's input from the real previous
MDAC in its hold, with its own stage's MDAC sampling, in five chains behind
stage 1, stage 2, stage 3, a floor stage and stage 8, each previous stage
taking its input common mode from the stage before it in the same run. The
search takes six decisions from a 64 mV step (a 4 mV gap within +-124 mV,
so a threshold is known to +-2 mV), and the post reads the real residue at every decision and fails
when a common mode still moves. On the circuits before the sub-ADC and
backend changes of sections 2.12 and 2.13 (signoff sim of 23 and 24
December, schematic), the cold corner's delivered common modes agree with
the converter sine within 0 to 10 mV (stage 2, 518 mV against 522 mV). The
worst thresholds without mismatch are 41.2 mV (typical), 45.1 mV (slow),
101.4 mV (cold) and 45.2 mV (fast), always the stage-3 sub-ADC behind stage
2, whose output common mode is the lowest, and two seeded samples at typical
read 86.0 and 41.6 mV. Both thresholds move outward by the same amount, the
overdrive effect of section 2.10, so the row comparator_threshold is missed
at cold. The row comparator_large_input asks for no wrong decision at
+-0.4 V on every stage input, behind the real previous stage: none at any
corner or sample. A run took 11 to 14 minutes against about 1 before,
and takes about 7 to 9 since section 3.15. The kickback dummies of
section 2.15 bring the thresholds within the row.

3.5 Icarus ports wider than 32 bits
-----------------------------------
ngspice's Icarus interface for d_cosim hangs on any port wider than 32 bits.
The first cosimulation wrapper split its 44-bit output into ports of 12 and
32 bits; the test-mode wrapper bridges 21 inputs and 24 outputs, each as one
port.

3.6 Operating points of capacitor-only nets
-------------------------------------------
The switch sweep's DC points failed direct and gmin convergence and fell
back to an 8 minute transient operating point, because summing nodes and
CMFB nets reach only capacitors and gates. The deck sets rshunt = 1 Gohm,
which changes no figure and takes the DC part to 7 s. The loop benches give
such nets keepers instead. With 0.1 to 1 Gohm keepers, about 0.7 nA of
junction leakage on the CMFB net moved the stage-1 output common mode of the
loop benches by 70 to 90 mV, so the keepers on the summing and CMFB nets are
now 10 Mohm.

3.7 Supply-ramp convergence
---------------------------
Two runs of the settling bench stopped with 'timestep too small' at the
supply inductor 15 ns after a 20 ns ramp. A 50 ns ramp, as in the converter
benches, runs through.

3.8 Test-mode levels rounded in the deck
----------------------------------------
The test-mode bench spreads eight input levels over one LSB (98 uV apart)
near +-Vref/4, but wrote its input sources with 0.1 mV resolution on each
side. Read back at each sampling end from the sign-off run of 23 December,
the levels were off by up to 0.075 LSB and only five of the eight were
distinct, so the averaged DAC step rested on fewer levels than planned.
The deck now keeps 0.1 uV, and the bench fails unless the input at every
sampling end is its planned level within 0.01 LSB; it prints the largest
difference. Its code pins now carry the same 5 fF loads (20 fF on the code
clock) as in the sine bench. The stimulus with the judged samples, the
sampled levels and the backend words are plotted by
`python3 -m bamvik.plots test_mode FOLDER FILE`.

3.9 Settling levels inside the preamble
---------------------------------------
The settling bench started its level sources five periods after the clock,
as written for the first preamble. When the preamble grew to 13 periods,
every level change fell inside it, and the nine judged conversions were all
+0.39 V with D = +1. The levels now start from the preamble parameter
itself, two of them lie in the D = 0 band, and the post fails unless the
sampled inputs alternate in sign, the applied DAC controls cover D = +1, 0
and -1, the conversion after the over-range one is judged, and the output
moves by less than 0.05 LSB in the 2 ns before each read. Note that the old
repeated +0.39 V conversions read more than the alternating set (0.27 LSB
against 0.23 LSB typical, 0.43 LSB against 0.37 LSB cold), so a residue
that follows one of the same sign settles worst.

3.10 Gain bench on ideal sources
--------------------------------
The gain bench fed the core an ideal 10 uA bias, ideal vcmi and vocm, ideal
phases and an ideal boosted gate on kit NMOS input switches. It now takes
the bias block with its own CMFB preset, tap t3, the clock generator and the
bootstrap switches. The preset is released about 0.35 us after the bias
current comes up, and the output common mode and the summing-node error
then settle slowly, so the judged holds follow a 24-period preamble.

The first runs with the real clock read 81.46 dB typical and 75.42 dB cold,
and a negative gain at the slow corner. Their averaging window ended 0.2 ns
before the hold phase's fall, but the clock generator's first gates switch
about 1 ns earlier, on the clock edge, and kick the summing nodes by
several microvolts against a settled error of 2 to 3 uV. The window now
closes 0.3 ns before the clock edge, and the same waveforms read 82.55 dB
typical, 77.91 dB slow and 80.29 dB cold. The post fails unless both pairs
of holds agree within 0.1 dB and the repeated input returns its hold.

3.11 Loop benches bound to schematic names
------------------------------------------
The loop benches copied the stage-1 core from its schematic file and broke
the loop at the instance XOTA, so they would have judged the schematic after
the core was drawn. The core is now a listed cell, the benches take every
block from the sign-off command's netlist, and the OTA instance, its summing
nodes and its outputs are found from the OTA's port order. The local-loop
probes still use the OTA's internal names (vcmfb, gnp, gpp and the devices
they drive), which hold only while the OTA itself is a schematic.

3.12 Stage-1 loop bench operating point at -40 C
-----------------------------------------------
In a static sampling state the bootstrapped switch's boost capacitor reaches
only gates, junctions and the off recharge devices, so its charge has no DC
path. At the cold corner the operating point failed, and with rshunt alone
it settled with the input switch off (gate 0.816 V), the sampled node at
0.453 V against 0.600 V. The bench now places a keeper across the boost
capacitor, the supply held across it behind 100 Mohm, and fails unless
every bottom plate is within 2 mV of its input at the operating point.
Without the keeper that check stops the bench with a plate 146.7 mV from
its input.

With the keeper the cold corner reads 87.20 deg and 64.42 deg with the
sampled nodes 0.7 uV from their inputs, and typical is unchanged at 91.00
deg and 65.25 deg. D = +1 at cold reads 95.26 deg and 67.02 deg, and the
crossing ss, 1.08 V, -40 C reads 86.88 deg and 64.30 deg (signoff sim of 23
December, schematic, about 1 minute each).

The bench also prints each loop's gain at 1 kHz. There the keepers (25
Mohm across each Cs and Cf, 10 Mohm from each summing node to vcmi) set the
differential feedback factor at 2/9, not the capacitors' 0.45, so the
project's row stage1_loop_gain asks for 72 dB + 20 log10(2/9) = 58.94 dB.
It reads 66.97, 62.94, 66.29 and 70.54 dB at typical, slow, cold and fast.
The bench reads 1 to 2.5 dB below the gain bench's figure times 2/9, which
is taken to be the keepers' resistive load on the output; that cause was
not checked. A loop whose gain never falls through one leaves only its
margin out, so its gain is still judged. With the booster's inputs swapped
the row reads 10.05 dB at typical and 10.62 dB at cold, so the planted fault
is caught in about a minute a corner instead of 16.

3.13 Start-up judged against the same input
--------------------------------------------
The sine post compared each stage's common mode in the hold before the
first judged sample with the mean of the run's last four holds. A stage's
common mode moves with its D (the D = 0 short leaves the bottom plates at
the input's common mode, a decision of +1 or -1 takes them to the
references'), by up to 18 mV at stage 3 cold, so the check read that
movement as start-up and stopped the cold sine with stage 3 'still 2.2 %
from its final value'. The hold 64 periods later converts the same input,
so the post now compares the mean of the four holds up to the first sample
with the same four holds 64 periods on, and fails past 2 % as before. At
fast the floor stages are still 2.0 % from their final common mode (stage
4, 0.6185 V) at the first sample, the slow common-mode loop of section 2.7,
so the fast sine gives no figure there; with the old comparison it passed
with 1.59 % and read 3.021 LSB.

3.14 Gain bench at the sign-off tolerances until the judged holds
-----------------------------------------------------------------
The gain bench ran its whole 24-period preamble at reltol 1e-6 and took
about 16 minutes a corner. It now runs a 16-period preamble at the sign-off
tolerances, stops, and runs the last period and the three judged holds at
the tight ones; ngspice applies an option changed at a stop only when the
run is resumed. The stage-1 sub-ADC now applies D = 0 through its real DAC
controls, and the post fails unless dp and dn stay low and dz high through
each averaging window. The post's repeat and pair checks still fail a run
that has not settled: with a 4-period preamble the slow corner failed them
(summing-node error still 1.9 mV). With 16 periods it read 77.90 dB at
slow and 80.16 dB at cold in 3.4 and about 4 minutes (signoff sim of 23
December, schematic), against 77.91 and 80.29 dB from the 24-period bench.

3.15 Cost of the comparator threshold bench
-------------------------------------------
A comparator_offset run at the typical corner took 11.9 minutes and 23,664
time points for its 1,400 MOSFETs (signoff sim of 24 December, schematic,
no mismatch). Breakpoints every 0.25 ns up to 400 ns put 5,353 points
before the clock and 2,283 in its first two periods, and each later period
cost about 370 points: about 125 from the 0.5 ns maximum step, about 115
at each clock edge, where the latches regenerate, and about 30 from the
bench's own edges between the clock edges. The bench now places
breakpoints through the ramp and the first clock period only, and switches
every input, select and search gate on a clock edge with a 200 ps edge. A
search reads six decisions. The flash search starts behind stage 8, which
settles early, and ends with the sub-ADC searches, which start as soon as
the stage-1 search has left chain a's input (slot 14, since section 2.14;
slot 20 before it, when the stage-1 and stage-2 common modes recovered a
fifth of their error a period at cold). The post judges each chain's
common-mode slope over every slot of its own searches. The clock still
starts at 300 ns, because the stage-1 search needs the bias up. Before the
common-mode change of section 2.14 the runs took 7.8 minutes at typical,
7.6 at cold, 7.3 at slow and 9.3 at fast, and 7.9 and 8.1 in two seeded
samples, with thresholds within 1.1 mV of the old bench's at typical and
cold. With it and the dummies of section 2.15 the cold run's common modes
move at most 0.11 mV a slot through the searches against the post's 0.25 mV.

3.16 Start-up read ahead of the next stage's decision
----------------------------------------------------
The start-up post read each stage's hold-end common mode 0.5 ns before its
main phase falls. The next stage's comparators fire where its early phase
falls, which leads the main phase by 0.72 ns at cold, so at cold and slow
the read fell inside their decision. With the kickback dummies of section
2.15 the transient there is fast and of both signs, and the reads of the
odd stages alternated by 1 to 2.5 mV from period to period on the
interpolated time points, so the post's final-state check failed at cold
and slow in a sign-off run on 24 December, which was stopped. The post now
reads 1 ns before the main phase falls, ahead of every stage's decision.
On that run's waveforms the same reads then move at most 0.1 mV a period,
and the start-up reads 0.553, 0.488, 0.619 and 0.520 us at typical, slow,
cold and fast.

3.17 Loop bench operating point with the kickback dummies
---------------------------------------------------------
In the sign-off run of 2449e41 (24 December) mdac1_loop's sampling deck
failed its plate check at cold: source stepping failed, gmin stepping
ended at the operating point with both bootstrapped switches off, and the
plates sat 199 mV from their inputs. The circuit change of that revision
was the comparators' kickback dummies (section 2.15), which load the stage
outputs that the deck's stage-2 sub-ADC senses. The sampling deck now
gives the solver a nodeset at the boosted gate (the input plus the supply)
on each switch's gate and boost capacitor top; the plate check is
unchanged and still fails a switch that is off. The bench then reads
90.79/64.09, 91.57/67.90, 87.28/64.44 and 89.67/60.75 deg at typical,
slow, cold and fast, with every plate within 1 uV of its input (signoff
sim of cc1ee84, schematic). With the booster fault's patch the row
stage1_loop_gain reads 9.89 to 10.62 dB at the four corners (the faulted
copy of `signoff run --only faults` on a clean clone of cc1ee84). The
whole sign-off check was not rerun after this change: that fault check
also reruns the whole specification on the clean copy, and it had not
finished when this note was written.

3.18 Shorter comparator searches
--------------------------------
A comparator_offset run took 7 to 9.5 minutes, 14 runs a sign-off check.
The searches now read five decisions from a 32 mV first step against six
from 64 mV, which leaves the same 4 mV gap and a range of +-60 mV, above
the 50 mV row, so a threshold within the row is always read inside the
range. The stage-1 search, the sub-ADC searches and the +-Vref slots end
at slot 24 against 28. The post judges each chain's common-mode slope over
at least ten slots against twelve. Starting the stage-1 search at the
first clock period as well (slot 22 in all) failed at cold, where the
stage-8 chain's common mode still moved 0.61 mV a slot through the flash
search. With the stage-1 search from slot 2 the runs read 12.46, 22.17 and
19.92 mV at typical, cold and fast against 12.46, 22.17 and 19.91 mV
before, with the cold chain moving at most 0.17 mV a slot, and took 5.9 to
6.7 minutes (signoff sim of 24 December, schematic, no mismatch). At the
crossing ff, 1.32 V, -40 C with worst-case passives the stage-2 chain
moved 0.272 mV a slot and the post stopped. Searches two slots later
stopped there too (0.259 mV), so the shorter schedule is kept and the
crossing stays open. The slope bound stays at 0.25 mV a slot; the fit now
takes ten slots against twelve, the length of a sub-ADC search.

The whole sign-off run of 612295b then stopped the cold run 11 ns after
the supply ramp with 'timestep too small' at sup1: the bench placed its
0.25 ns breakpoints through the ramp alone, since its clock starts at
300 ns. They now cover the first 120 ns, as in the sine deck (section
4.9), and the cold run reads 22.15 mV with no wrong decision at +-Vref in
7.8 minutes on a loaded machine (signoff sim of 24 December, schematic).
The bench's plot is redrawn from that run.

3.19 Start-up bench at a small input
-----------------------------------
The whole sign-off run of 612295b stopped the start-up bench at slow: its
supply current still moved 2.77 uA a period against the post's bound of
2.25 uA (1e-3 of the final current). The inputs sat exactly at the common
mode, so every stage held 0.00 mV and the middle flash comparator, matched
and at its threshold, decided on the solver's noise. Its random decisions
moved the period's mean current by 0.1 to 2.8 uA at every corner, at the
edge of the bound. The deck now drives 0.2 mV differential, so every stage
decides D = 0 and stage 8 hands the flash about 47 mV, and the post fails
unless each stage holds 2^k times the input within 30 %. The mean current
then repeats to 0.01 uA a period at typical, cold and fast by the end of
the run, and at slow its last four changes are at most 1.78 uA; the
start-up reads 0.553, 0.488, 0.619 and 0.520 us at typical, slow, cold and
fast, as before (signoff sim of 24 December, schematic, one corner a run).
A third of full scale (133 mV) was tried first and not taken: the residue
errors double at each stage, so stage 7 held -89.8 mV at slow, 10 mV from
a threshold, and no input keeps the late stages away from every threshold
except a small one at D = 0.

4. Simulation time
==================

4.1 The assembled converter
---------------------------
Before the sine bench was written, the assembled converter (2,220 MOSFETs,
1,424 of them in the eight sub-ADCs) was timed at the cold corner over a
20 ns supply ramp and two to six clock periods. With Gear steps at
reltol = 1e-4 and the default sparse solver it reached 43 ns in 6 minutes.
The same run with KLU took 356 s for two periods (22,261 iterations), with
trapezoidal steps 289 s (17,412), and trapezoidal steps with KLU at
reltol = 1e-3 took 366 s for six periods (18,706 iterations, 5,747 time
points): about 3,000 iterations and 55 s a period at 15 to 20 ms an
iteration, four runs sharing the machine. A larger maximum step or trtol
changed nothing, so the time points follow the circuit's events. The
converter benches therefore run KLU with trapezoidal steps at 1e-3, and the
force latches of the sub-ADCs (432 MOSFETs) moved into the logic, which
registers each stage's force bits where its sampling phase starts.

4.2 Digital cosimulation
------------------------
With the conversion logic in the run through d_cosim, the converter took
8,329 time points for a 50 ns ramp and eight periods against 3,907 without
it, 473 s against 230 s (typical corner, five runs sharing the machine).
Removing the bridges of the backend and force outputs, or holding the code
inputs constant, left about 6,500 time points, so the cost follows the
cosimulation's events rather than any one bridge. d_cosim cuts the analog
step back to each output change of the logic, and the output register
changes every period.

In normal conversion the logic holds every force pin low and acts on
nothing analog. The sine bench therefore ties the force pins low, records
the stage codes and the code clock, and its post-processor runs the same
RTL in Icarus on their mid-supply crossings (bamvik/replay.py). It also
fails when a code bit is between the rails at the clock edge that takes it,
when a read falls within 1 ns of an output change, and when the words lag
the sampled input by more than 0.3 rad (a period is 0.69 rad). The
test-mode bench keeps the logic in the loop, because its force bits act on
the sub-ADCs, and bridges only those 24 bits (section 4.7).

4.3 Supply-pin convergence
--------------------------
The start-up bench stopped with 'timestep too small' at the node between
the supply's 0.2 ohm and its 1 nH, 26 ns into a 50 ns ramp at the fast
corner, with and without KLU, and at the cold corner with trapezoidal steps.
That node had no capacitance. Each bench pin now has 1 pF of package
capacitance there, and the same run passes. On chip, half of the 11 pF of
vdd decoupling sits behind 10 ohm, which damps the bond-wire resonance
near 1.5 GHz.

4.4 Bench run times
-------------------
The run times of the benches at the typical corner on the schematic, with
other runs sharing the machine, are listed below. converter_sine took 61
minutes with the logic cosimulated (eight runs sharing the machine) and
35 minutes with the codes replayed (signoff sim of 23 December, one other
run sharing); test_mode is timed at the slow corner, which is the only one
it runs at (the same session, sharing with that sine run). In the sign-off
run of 23 December (8 cores) the spec check took 51.6 minutes and the
benches 234.6 core-minutes: the four sines 109.0 (37.2 the longest),
test_mode 41.9, mdac1_settle 31.3 and startup 17.3. The longest runs begin
only after the short benches, about 9 minutes in.

================== ============================================= =========
Bench              Length                                        Time
================== ============================================= =========
ota1_gain          24-period preamble, three holds, reltol 1e-6  17 min
mdac1_settle       13-period preamble, nine conversions          about 8 min
mdac1_loop         two operating points, 16 AC runs              1.0 min
backend_loop       eight operating points, 56 AC runs            1.1 min
startup            16 periods from a 50 ns ramp                  6.5 min
comparator_offset  24-clock search, each of 10 samples           1.1 min
converter_sine     13 + 5 + 64 periods, logic replayed after     35 min
test_mode          52 periods with the logic, slow corner only   39 min
logic_bench        3,703 samples in Icarus                       2 s
switch_sweep       cold corner, outside CI                       1.8 min
================== ============================================= =========

4.5 Singular matrix after the ramp
----------------------------------
In the first sign-off run the sine bench stopped 10 ns after the ramp at the
cold corner and the start-up bench 13 ns before its end at the slow corner,
both with 'timestep too small' after 'singular matrix' warnings on nets of
kit cells and bias replicas that the ramp had left undefined. A 10 Gohm
shunt on every node (rshunt) carried the same cold run through, as did a
100 ns ramp or the default solver. The converter benches now set the shunt,
which draws at most 0.1 nA a node.

4.6 Start-up bench during the ramp
----------------------------------
In the second sign-off run the start-up bench still stopped with
'timestep too small' during the 50 ns supply ramp at the slow corner (34 ns)
and the fast corner (29 ns), with the pin capacitance and the shunt in
place; the typical (0.749 us) and cold (0.782 us) runs passed. A 200 ns ramp
ran through at the fast corner in a three-period trial. The row is open
until a longer ramp has been run at every corner.

4.7 Test-mode bench
-------------------
The first run of test_mode (slow corner, in the second sign-off run) read
the forced tag low on all 34 words. Its deck included the cosimulation
netlist, whose d_cosim model named the logic as $ROOT/build/logic/...; only
the decks that signoff runs itself have $ROOT expanded, so in this command
bench ngspice loaded no logic and warned "mismatched XSPICE/co-simulator
input counts: 24/0". Every bridge output then stayed low, and the run went
on. The bench now builds its logic in its run folder, names it by its full
path, and fails on that warning. It also fails unless the tester loaded
every scan word and stage 1's code pins show the forced pattern at each
edge that takes them.

The scan tester moved into Icarus with the logic (benches/logic/
test_mode_cosim.sv), so no scan edge crosses the bridge, and only the 24
force bits are bridged back to the converter. The words are written by
Icarus, which is where a tester reads them.

With this bench, the run at the slow corner (signoff sim of 23 December,
schematic) read the forced tag on all 32 forced words, and stage 1's code
pins showed the forced pattern at every edge that takes them. Averaged over
eight input levels across one LSB, backend moved by 256 LSB from D = 0 to
D = +1 and by 256 LSB from D = 0 to D = -1, against 256 ideal. That run
and the sign-off run of 23 December still had the rounded levels of
section 3.8; the rerun with the levels fixed (signoff sim of 23 December,
slow corner, schematic, figure test_mode_slow.png) read the same steps with
every sampled level within 0.0001 LSB of the plan. The row compares with
the model's step, so it stays open until the model exists. Section 4.11
replaces the cosimulation.

4.8 Sine bench during the ramp at the fast corner
-------------------------------------------------
In the sign-off run of 23 December the sine bench stopped with 'timestep
too small' at sup1, 40.6 ns into the 50 ns supply ramp at the fast corner;
with the logic cosimulated, the previous revision's run had passed there.
A copy of that deck run to 41 ns failed at 28.4 ns, and the nodes that
moved most in its last steps were the flash's output latches resolving
while the supply rose, with steps of up to 0.5 ns. With a maximum step of
0.1 ns the same copy ran through, and with 0.25 ns both the 50 ns ramp
(to 70 ns) and a 200 ns ramp (to 230 ns, which had stopped at 100 ns) ran
through at the fast corner. A maximum step of 0.25 ns over the whole run
costs 2,598 time points against 1,927 for the ramp and five periods at the
typical corner (35 % more), so it was not taken.

The clock input is low during the ramp, so p1b and p2 are high and every
comparator evaluates while the supply rises. With equal inputs each latch
sits near its metastable point and resolves somewhere in the ramp, and at
the cold corner the bias then starts 10 ns after it, with the backend bias
nodes moving 0.14 V in under 1 ns. Newton failed at those events with steps
of 0.5 ns. Two changes carry every corner through. Each comparator's output
latch has 2 fF more on outp, which gives it a defined state at power-up,
and the converter benches set cshunt = 1e-16, a 0.1 fF capacitor on every
node, which keeps the matrix away from singular at high-impedance nodes.
In trial runs (the start-up bench to one or two periods and the sine bench
to 120 ns, signoff sim of 23 December) the latch change alone still stopped
two of six runs (start-up and sine at the cold corner), the shunt alone one
of five (sine at the fast corner), and both together ran all eight, both
benches at every corner. The shunt costs 5 % more time
points in the ramp (815 against 776 at the fast corner).

4.9 Supply ramp with the early-phase sensing
--------------------------------------------
With the sub-ADCs clocked by the early phase, the sine deck stopped with
'timestep too small' at sup1 in the supply ramp at the cold (39.9 ns) and
slow (57.1 ns) corners. A pulse source that drives only a resistor now
places a breakpoint every 0.25 ns through the first 120 ns, the ramp and the
first clock period, in the sine, start-up and test-mode decks. Copies of the
sine deck run to 200 ns passed at cold and slow with it (119 and 114 s)
and stopped without it; breakpoints every 0.125 ns also passed and took
longer.

4.10 Cost of a converter run
----------------------------
A converter transient costs its MOSFET count times its Newton iterations:
in a profile of the sine's first 1.2 us at the typical corner, 91 % of the
time was PSP evaluation and 4 % the matrix. `make cost` prints the
flattened MOSFETs of the converter by block, from the netlist that the
sign-off command hands the sine bench, and runs the sine deck's first 20
periods (the ramp included) with ngspice's own account. Its figures at the
typical corner (signoff sim of 23 December, schematic, one run on an
otherwise loaded machine) are listed below.

===================================== ========= ============ ========= ========= =========
Revision                              MOSFETs   Iterations   Accepted  Rejected  Minutes
                                                a period     a period  a period  20 periods
===================================== ========= ============ ========= ========= =========
early-phase sensing, kit-cell sub-ADC 1,812     1,901        566       110       7.57
hand-sized sub-ADC (section 2.12)     1,534     1,867        568       110       6.20
kickback dummies (section 2.15)       1,572     1,898        579       113       7.18
switch turn-off edge (section 2.16)   1,572     1,897        579       113       6.97
===================================== ========= ============ ========= ========= =========

The sub-ADCs take 736 of the 1,534 devices (92 each) and the flash 77;
with the kickback dummies 768 of 1,572 (96 each) and 83. The last row ran
on 24 December with four other simulations on the machine, so its minutes
are high against its iterations; the refresh capacitors of section 2.14
changed no device count. The last row ran on 24 December beside one other
simulation.

4.11 Test-mode force bits played from an RTL run
------------------------------------------------
The logic's force outputs depend only on the scan loads, the clock and the
reset, never on an analog node, and the cosimulation's events made the
test-mode run the longest of the sign-off check (45 minutes). test_mode now
runs the RTL with its scan tester in Icarus before ngspice, on the plan's
clock with the code clock's edges 1.24 ns (falling) and 1.95 ns (rising)
after the bench clock's, as read at the slow corner. Each force bit that
changes is played into the deck as a 50 ps edge 200 ps after its clock
edge, through the kit buffer that drives its pin, and bits that never
change are held by their sources. After the run the stage codes are
replayed through the RTL with the same scan loads, as in the sine bench.
The post fails unless every force pin holds its planned bit from a quarter
period before stage 1's decision to the edge that takes it, and unless the
RTL on the recorded clock changes its force outputs in the planned order
within 0.5 ns of the played edges; a plan with two conversions swapped
fails it. At the slow corner (signoff sim of 23 December, schematic, before
the sub-ADC and backend changes of sections 2.12 and 2.13) the pins switched
0.31 to 0.34 ns after each capture edge, all 32 forced words were tagged,
and the step read 256.000 LSB each way, in 18.1 minutes against 45.

4.12 Step control of the converter decks
----------------------------------------
The converter decks take ngspice's default maximum step, the 0.5 ns tran
step, and trtol at its default of 7. In a settled period of the sine at
typical, 223 of the 365 time points fell within 2.5 ns of the clock edges
and 107 were full 0.5 ns steps. Over the first 20 periods a 2 ns maximum
step cut the iterations a period from 1,880 to 1,671, and a 2 ns step with
trtol = 14 to 1,293, and neither moved a stage read by more than 0.03 LSB
at the input (make cost copies, typical, signoff sim of 24 December,
schematic). Neither is used. With the 2 ns step the whole sine stopped
with 'timestep too small' at sup1 on the rising clock edge of period 59 at
typical, and of period 61 with trtol = 14 as well, and the pair stopped at
144 ns at cold, just after the last breakpoint. trtol = 14 alone ran the
whole sine with 22 % fewer time points and gave the same 64 words at
typical, but at cold the stage-3 sub-ADC decided differently on some holds
and two words moved by 3 LSB. The decks keep their settings; `make cost`
now takes its tran line from the sine deck, so the two can't drift apart.
