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

RESULTS_TABLE

## 3 Use

Two commands serve a fresh clone. Both need the tools of the `chip` machine
(ngspice 45, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`) and the
sign-off command `signoff`.

| Command     | What it does                                                                 |
|-------------|------------------------------------------------------------------------------|
| `make sine` | converts the 64-conversion sine at the typical corner and prints the codes, the code error and the power |
| `make test` | runs the measurement tests (pytest), then `signoff run signoff/bamvik.toml` whole, and prints `signoff/pending` |

`make test` is what continuous integration runs (`.ci/run`). Longer sweeps
outside it are `make switch-sweep` (switch resistance at the cold corner).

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
