==========================
Bamvik design notes
==========================

Each design failure met while building the converter is kept here with its
cause and its fix. Figures name the run that made them and come from the
schematic unless a note says otherwise.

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
have a slope factor near 2. Rs is now 9 kohm: 10 uA typical, pre released
0.38 us after the start of the supply ramp (0.39 us cold, 0.30 us fast).

2.3 Backend OTA gain
--------------------
The plain folded cascode first measured 40 dB in the stage-3 MDAC hold (the
residue settled 2.8 % short). The folding nodes sat near 0.15 V, where the
sinks leave saturation, and the 0.2 um cascodes gave a cascode gain of about
23. Lengthening the cascodes to 1 um and the sinks to 2 um raised it to
45 dB (residue 1.7 % short). This is still short of the 60 dB planned for
stage 3 and is open.

2.4 Stage-1 booster cascode length
----------------------------------
With the booster cascodes at 0.2 um the boosters gave only 42 to 45 dB and
the stage-1 gain read 79 dB typical and 73.6 dB slow. At 0.5 um and the same
current density the gain bench reads 82.5 dB typical, 76.5 dB slow and
79.2 dB cold.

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
