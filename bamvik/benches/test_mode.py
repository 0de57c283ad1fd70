# ===========================================================================
# test_mode.py  Stage-1 DAC step read through the test mode
# ===========================================================================
import subprocess
import sys

import numpy as np

from bamvik import measure, replay, results, spicerun

PERIOD = 65.1e-9
TCLOCK = 100e-9
PREAMBLE = 20
LATENCY = 5
LSB = 0.8 / 1024
IDEAL_STEP = 256
LEVELS = 8
SCAN_START = 2e-9

# ---------------------------------------------------------------------------
# conversion plan
# ---------------------------------------------------------------------------
# Two free conversions check the read-out alignment, then each of eight
# levels spread over one LSB near +Vref/4 is converted with stage 1 forced to
# D = 0 and D = +1, and each level near -Vref/4 with D = 0 and D = -1.
CODES = {0: (0, 1), 1: (1, 1), -1: (0, 0)}


def plan():
    steps = [(None, 0.1), (None, -0.1)]
    for sign in (1, -1):
        for level in range(LEVELS):
            vin = sign * 0.1 + (level - (LEVELS - 1) / 2) / LEVELS * LSB
            steps += [(0, vin), (sign, vin)]
    return steps


def scan_word(step):
    """24-bit scan word {force_en[7:0], force_code[15:0]} as an integer."""
    if step is None:
        return 0
    high, low = CODES[step]
    return (1 << 16) | (high << 1) | low


def level_change(index):
    """Input levels and scan loads change while stage 1 holds the sample before."""
    return TCLOCK + (PREAMBLE + index - 1) * PERIOD + PERIOD / 2


def pwl(points):
    # The levels are 98 uV apart, so each value keeps 0.1 uV.
    text = " ".join(f"{time * 1e9:.4f}n {value:.7f}" for time, value in points)
    return f"PWL({text})"


def sample_ends(count):
    """Instants where stage 1's sampling of each planned conversion ends."""
    return np.array([TCLOCK + (PREAMBLE + index) * PERIOD + PERIOD / 2 for index in range(count)])


def check_levels(time, vin, steps, tolerance=0.01):
    """Fail unless the input at each sampling end is its planned level.

    Returns the largest difference in LSB.
    """
    ends = sample_ends(len(steps))
    if ends[-1] > time[-1]:
        raise measure.MeasureError("the record ends before the last sample")
    sampled = np.interp(ends, time, vin)
    error = np.abs(sampled - np.array([level for _, level in steps])) / LSB
    worst = int(np.argmax(error))
    if error[worst] > tolerance:
        raise measure.MeasureError(f"conversion {worst} sampled {sampled[worst] * 1e3:.4f} mV, "
                                   f"planned {steps[worst][1] * 1e3:.4f} mV")
    return float(error[worst])


def stimulus(steps):
    inp, inn = [(0, 0), (TCLOCK, 0.6)], [(0, 0), (TCLOCK, 0.6)]
    loads = []
    for index, (step, vin) in enumerate(steps):
        start = level_change(index) + 1e-9
        inp += [(start, inp[-1][1]), (start + 1e-9, 0.6 + vin / 2)]
        inn += [(start, inn[-1][1]), (start + 1e-9, 0.6 - vin / 2)]
        # The tester shifts for 24 ns and updates at 25 ns, before the clock
        # edge where stage 1's force register loads for this sample.
        loads.append((level_change(index) + SCAN_START, scan_word(step)))
    return pwl(inp), pwl(inn), loads


def body(steps, supply, vvp, plan_path, words_path):
    inp, inn, _ = stimulus(steps)
    stop = TCLOCK + (PREAMBLE + len(steps) + LATENCY + 1) * PERIOD
    fe = " ".join(f"force_en{i}" for i in range(8))
    fc = " ".join(f"force_code{i}" for i in range(16))
    codes = " ".join(f"code{i}" for i in range(19))
    # each code pin carries the logic's input and its wire, as in the sine bench
    loads = "\n".join([f"Xcl{i} code{i} 0 cparasitic c=5f" for i in range(19)]
                      + ["Xclc code_clk 0 cparasitic c=20f"])
    return f"""
.param vdd={supply}
* KLU at 1e-3, and a 10 Gohm shunt that carries the solver past the first
* clock edges after the ramp, as in the sine bench.
.option method=gear reltol=1e-3 klu rshunt=1e10 cshunt=1e-16
* Each pin has 1 pF of package capacitance between its trace and bond wire,
* which also gives the inductor's node a capacitance for the solver.
Vsup   sup   0 PWL(0 0 100n {supply})
Rsup   sup   sup1 0.2
Lsup   sup1  vdd  1n
Csup   sup1  0    1p
Vlog   vddl  0 PWL(0 0 100n {supply})
Vrp    rp    0 PWL(0 0 100n 0.8)
Rrp    rp    rp1  5
Lrp    rp1   vrefp 1n
Crp    rp1   0    1p
Vrn    rn    0 PWL(0 0 100n 0.4)
Rrn    rn    rn1  5
Lrn    rn1   vrefn 1n
Crn    rn1   0    1p
Vcm    cm    0 PWL(0 0 100n 0.6)
Rcm    cm    cm1  5
Lcm    cm1   vcm  1n
Ccm    cm1   0    1p
* Time points every 0.25 ns through the ramp and the first clock period,
* where latches and bias nodes resolving in the rising supply stopped the
* solver in the sine bench; the source only places breakpoints.
Vbrk   brk   0 PULSE(0 0.1 0 0.25n 0.25n 0.25n 1n 170)
Rbrk   brk   0 1k
Vck    ck    0 PULSE(0 {supply} {TCLOCK} 200p 200p {PERIOD / 2 - 200e-12} {PERIOD})
Rck    ck    clk  50
Vip    ip    0 {inp}
Rip    ip    vinp 50
Vin    in    0 {inn}
Rin    in    vinn 50
Vrst   rst_n 0 PWL(0 0 {TCLOCK + PREAMBLE / 2 * PERIOD} 0 {TCLOCK + PREAMBLE / 2 * PERIOD + 1e-9} {supply})

Xadc vinp vinn vrefp vrefn vcm clk {fe}
+ {fc}
+ {codes} code_clk vdd 0 adc_core
{loads}
Xlogic {codes} code_clk rst_n
+ {fe} {fc} vddl 0 test_mode_logic
.model test_mode_core d_cosim simulation="ivlng" delay=200p
+ sim_args=["{vvp}" "+plan:{plan_path}" "+words:{words_path}"]

.save vinp vinn code0 code1 code_clk force_en0 force_code0 force_code1
.control
tran 0.5n {stop:.6e}
wrdata stage1.txt vinp vinn code0 code1 code_clk force_en0 force_code0 force_code1
.endc
"""


# ---------------------------------------------------------------------------
# checks of the run
# ---------------------------------------------------------------------------
def stage1_codes(time, data, supply, count):
    """Stage-1 pair {hi, lo} taken at each falling code clock edge after the preamble."""
    code0, code1, clock = data[:, 2], data[:, 3], data[:, 4]
    edges = measure.crossings(time, clock, supply / 2, rising=False)
    pairs = []
    for index in range(count):
        # stage 1 decides sample PREAMBLE + index in that period and the
        # logic takes it at the falling edge at the end of its hold
        due = TCLOCK + (PREAMBLE + index + 1) * PERIOD
        edge = measure.next_edge(edges, due - PERIOD / 4)
        if edge > due + PERIOD / 4:
            raise measure.MeasureError(f"no stage-1 capture edge near {due * 1e9:.1f} ns")
        high = np.interp(edge, time, code1) > supply / 2
        low = np.interp(edge, time, code0) > supply / 2
        pairs.append((int(high), int(low)))
    return pairs


def main():
    env = spicerun.environment()
    supply = float(env["SIGNOFF_VDD"])
    folder = results.run_folder()
    steps = plan()

    # logic and tester for d_cosim
    vvp = folder / "test_mode_cosim.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "test_mode_cosim",
                            str(spicerun.ROOT / "benches/logic/test_mode_cosim.sv"),
                            str(spicerun.ROOT / "rtl/bamvik_logic.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise measure.MeasureError(f"test-mode logic does not build: {build.stderr.strip()[:300]}")
    _, _, loads = stimulus(steps)
    plan_path, words_path = folder / "scan_plan.txt", folder / "logic_words.txt"
    plan_path.write_text("".join(f"{round(at * 1e12)} {word:06x}\n" for at, word in loads))

    log = spicerun.run("test_mode", body(steps, supply, vvp, plan_path, words_path), includes=(
        "spice/mdac.spice", "spice/subadc.spice",
        "spice/flash.spice", "spice/adc_core.spice", "benches/include/test_mode_cosim.inc"))
    if "co-simulator input counts" in log or "co-simulator output counts" in log:
        raise measure.MeasureError("d_cosim and the logic disagree on their ports")

    # every scan word reached the logic
    loaded = [line for line in words_path.read_text().splitlines() if line.startswith("# loaded")]
    if len(loaded) != len(loads):
        raise measure.MeasureError(f"the tester loaded {len(loaded)} of {len(loads)} scan words")

    # the forced decisions reached stage 1's sub-ADC
    time, data = results.wrdata(folder / "stage1.txt", 8)
    level_error = check_levels(time, data[:, 0] - data[:, 1], steps)
    pairs = stage1_codes(time, data, supply, len(steps))
    for index, (step, _) in enumerate(steps):
        if step is not None and pairs[index] != CODES[step]:
            raise measure.MeasureError(f"conversion {index}: stage 1 decided {pairs[index]}, forced {CODES[step]}")

    # words read half a period after the clock edge, once the pipeline is full
    first = TCLOCK + (PREAMBLE + LATENCY) * PERIOD + PERIOD / 2
    instants = [round((first + index * PERIOD) * 1e12) for index in range(len(steps))]
    words = replay.words_at(replay.read_changes(words_path), instants)
    backend, forced = words[:, 1], words[:, 2]

    expected = np.array([step is not None for step, _ in steps], dtype=int)
    if not np.array_equal(forced, expected):
        raise measure.MeasureError(f"forced tags {forced.tolist()} do not follow the plan")

    differences = {1: [], -1: []}
    for index in range(2, len(steps), 2):
        sign = steps[index + 1][0]
        differences[sign].append(sign * (backend[index] - backend[index + 1]))
    step_plus = float(np.mean(differences[1]))
    step_minus = float(np.mean(differences[-1]))
    print("backend: " + " ".join(str(word) for word in backend))
    print("forced: " + " ".join(str(tag) for tag in forced))
    print(f"forced_words = {int(forced.sum())}")
    print(f"input_level_error_lsb = {level_error:.4f}")
    print(f"dac_step_plus_lsb = {step_plus:.3f}")
    print(f"dac_step_minus_lsb = {step_minus:.3f}")
    print(f"dac_step_ideal_lsb = {IDEAL_STEP}")
    # The row compares with the model's step. Until the model exists the step
    # is printed against the ideal one under its own name, and the row stays
    # unmeasured.
    worst = max(abs(step_plus - IDEAL_STEP), abs(step_minus - IDEAL_STEP))
    print(f"dac_step_vs_ideal_lsb = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"test_mode: {error}", file=sys.stderr)
        sys.exit(1)
