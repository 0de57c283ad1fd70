# Bamvik

Bamvik is a 10-bit, 15.36 MS/s pipeline ADC for the baseband receive path of a
WCDMA/GSM radio on IHP SG13G2, designed at transistor level. It runs from one
1.2 V supply (1.08 to 1.32 V) over -40 to 85 C with a 0.8 Vpp differential full
scale. Eight 1.5-bit stages with digital error correction and a 2-bit flash
resolve the 10 bits; there is no front sample-and-hold, so stage 1 samples the
input directly through bootstrapped switches onto a flip-around MDAC with
Cs = Cf = 0.5 pF of cap_cmim per side. Its amplifier is a gain-boosted folded
cascode with switched-capacitor common-mode feedback. For D = 0 the two sides'
Cs bottom plates are shorted, which gives zero differential charge whatever
the capacitor mismatch. The conversion logic, in SystemVerilog, aligns and
adds the stage codes and has a production test mode that forces stage
decisions from a scan register.

## 1 Block diagram

```
vinp, vinn -> bootstrap_switch x2 -> stage 1 (mdac1_core) -> stage 2 -> ... -> stage 8 -> flash
                                       | subadc               | subadc          | subadc    |
clk -> clock_generator (p1 p1e p2 p2e) to every stage                                        |
bias (constant-gm, start-up, CMFB preset) -> every OTA                                       |
reference_ladder (vrefp to vrefn, taps every 50 mV) -> sub-ADC and flash thresholds          |
stage codes code[18:0] -> bamvik_logic (align, add, test mode) -> dout[9:0], backend[8:0]
```

## 2 Results

The table below gives each row of the specification with its present figure.
Every figure names the run that made it and whether it comes from the
schematic, an extracted layout or the model.

The figures below come from the schematic. Unless a row says otherwise
they come from the sign-off run of 5a8c25d (`.ci/run` on a clean clone
with an empty HOME, 24 December, 8 cores), which ended SIGNOFF OPEN: every
unmet row and unbuilt part is listed in signoff/pending. The model is not
built yet. The stage-1 core is drawn (layout/mdac1_core.tcl, `make
layout`) and signed off on its own by signoff/mdac1_core.toml. On its
extraction the settling row is missed (design notes 2.17), so the
converter benches still take its schematic.

| Row                              | Limit        | typical   | slow      | cold      | fast      | Source and run                          |
|----------------------------------|--------------|-----------|-----------|-----------|-----------|-----------------------------------------|
| Stage-1 OTA gain (ota_gain)      | >= 72 dB     | 82.6 dB   | 78.0 dB   | 80.3 dB   | 86.1 dB   | schematic, ota1_gain with the bias block, tap t3, clock generator, bootstrap switches and the stage-1 sub-ADC, 10-period preamble |
| Stage-1 settling (settling)      | <= 0.5 LSB   | 0.28 LSB  | 0.30 LSB  | 0.48 LSB  | 0.20 LSB  | schematic, mdac1_settle with D = +1, 0, -1 and the over-range recovery judged (extracted core: missed, 1.365 LSB cold and 1.309 LSB typical, and missed at slow and fast as well; design notes 2.17); the kickback dummies' gate load leaves 0.02 LSB of margin at cold (design notes 2.15) |
| Stage-1 loop margin              | >= 60 deg    | 90.8 deg  | 91.6 deg  | 87.3 deg  | 89.7 deg  | schematic, mdac1_loop with a keeper across the boost capacitor and its sampling operating point started from the boosted gate |
| Stage-1 local loops              | >= 45 deg    | 64.1 deg  | 67.9 deg  | 64.4 deg  | 60.8 deg  | schematic, mdac1_loop (CM in hold and sampling, boosters) |
| Stage-1 loop gain at 1 kHz (own row) | >= 58.94 dB | 66.96 dB | 62.94 dB | 66.29 dB | 70.52 dB | schematic, mdac1_loop, 72 dB times the bench's feedback factor of 2/9 |
| Stages 2 to 8 loop margin        | >= 60 deg    | 84.1 deg  | 82.7 deg  | 79.4 deg  | 84.3 deg  | schematic, backend_loop   |
| Stages 2 to 8 local loops        | >= 45 deg    | 65.7 deg  | 69.5 deg  | 65.6 deg  | 61.7 deg  | schematic, backend_loop   |
| Start-up                         | <= 5 us      | 0.553 us  | 0.488 us  | 0.619 us  | 0.520 us  | schematic, startup, 22 periods at a 0.2 mV input, judged against a final state the run shows |
| Comparator threshold error       | <= 50 mV     | 16.4 mV   | 9.8 mV    | 22.2 mV   | 19.9 mV   | schematic, comparator_offset behind the real previous stages; one nominal run at each corner (printed, not judged by the row), and 16.5 to 29.0 mV over the 10 seeded samples at typical, which the row judges |
| Comparators at +-0.4 V (own row) | 0 errors     | 0         | 0         | 0         | 0         | schematic, comparator_offset, every stage input at +-0.4 V behind its real previous stage, every sample |
| Sine code error (64 conversions) | <= 3 LSB     | 1.17 LSB  | 1.76 LSB  | 1.11 LSB  | 1.15 LSB  | schematic, converter_sine; 25 to 28 minutes a corner in the sign-off run |
| Power                            | <= 6 mW      | 3.20 mW   | -         | -         | -         | schematic, converter_sine; the analog supply, the references and vcm, without the logic, which runs as RTL |
| Bootstrap device voltage (own row) | supply + 1 % | 11.7 mV margin | 10.4 mV | 10.4 mV | 13.0 mV | schematic, bootstrap_stress, inputs 0.3 V past full scale, held phases |
| Bootstrap edge voltage (own row) | <= 1.6 V     | 124.5 mV margin | 156.2 mV | 112.3 mV | 18.7 mV | schematic, bootstrap_stress, gate-source, gate-drain and drain-source at every instant against the kit's safe operating area; gate-bulk and drain-bulk open (signoff/pending) |
| Backend residue error (own row)  | <= 0.1 LSB   | 1.04 LSB (missed) | 1.51 LSB (missed) | 0.88 LSB (missed) | 1.09 LSB (missed) | schematic, backend_settle, stage 3 worst (signoff/pending) |
| Test-mode DAC step               | <= 1 LSB     | -         | open      | -         | -         | schematic, test_mode: 256 LSB each way against 256 ideal; the row compares with the model's step, which is not built |
| Model gain agreement, DNL, INL   |              | not built |           |           |           | needs the model                         |
| Logic bench failures             | 0            | 0         |           |           |           | RTL in Icarus, logic_bench              |
| Logic unknown outputs after reset| 0            | 0         |           |           |           | RTL in Icarus, logic_reset              |
| Logic slack and routing          |              | not built |           |           |           | needs the flow script                   |

The sine bench records the stage codes and its post-processor runs the
logic's RTL on them in Icarus. The test-mode bench runs the RTL with its
scan tester in Icarus first, plays the force bits into the converter, and
replays the recorded codes through the RTL after.
Figure 1 shows the typical-corner sine (sign-off run of 48d1a6b,
schematic): the stimulus with the judged samples, the
words with the fitted sine, and the error. Figure 2 shows the same sine at
the cold corner. Figure 3 shows the comparator threshold searches at the
cold corner (signoff sim of 24 December, schematic), each decision at its judged
instant, with the delivered common modes.

![64-conversion sine at the typical corner](doc/sine_typical.png)

![64-conversion sine at the cold corner](doc/sine_cold.png)

![Comparator threshold searches at the cold corner](doc/comparator_offset_cold.png)

## 3 Use

Two commands serve a fresh clone. Both need the tools of the `chip` machine
(ngspice 45, Icarus Verilog, Magic, Netgen, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`) and the
sign-off command `signoff`.

| Command     | What it does                                                                 |
|-------------|------------------------------------------------------------------------------|
| `make sine` | converts the 64-conversion sine at the typical corner and prints the codes, the code error and the power |
| `make test` | runs the measurement tests (pytest), builds the drawn stage-1 core (`make layout`, Magic), then `signoff run signoff/bamvik.toml` whole and `signoff run signoff/mdac1_core.toml`, and prints each bench's minutes and `signoff/pending` |

`make test` is what continuous integration runs (`.ci/run`). Longer sweeps
outside it are `make switch-sweep` (switch resistance at the cold corner)
and `make corner-crossings` (each block's shortest bench at four crossings
of process, supply, temperature and passives, sweeps/crossings.toml).

`signoff` is the project's sign-off command, a tool the project needs but
does not contain. Only its last line `SIGNOFF PASS` means signed off;
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`
with its reason.

## 4 Contents

| Folder            | Contents                                                        |
|-------------------|-----------------------------------------------------------------|
| `spice/`          | one hand-written subcircuit a block                             |
| `benches/`        | ngspice benches, one a row, and the Icarus logic benches        |
| `rtl/`            | synthesisable SystemVerilog of the conversion logic             |
| `bamvik/`         | measurement code and the benches that write their own decks     |
| `signoff/`        | sign-off configuration, the copy of the locked limits, pending  |
| `tests/`          | pytest cases, test decks (`tests/cases/`) and planted faults    |
| `doc/`            | datasheet, design notes and the design review table            |
