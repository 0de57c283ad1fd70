# ===========================================================================
# test_mode.py  Stage-1 DAC step read through the test mode
# ===========================================================================
import sys

import numpy as np

from bamvik import measure, results, spicerun, words

PERIOD = 65.1e-9
TCLOCK = 100e-9
PREAMBLE = 13
LATENCY = 5
LSB = 0.8 / 1024
IDEAL_STEP = 256
LEVELS = 8
SCAN_BIT = 1.1e-9
EDGE = 0.1e-9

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
    """24-bit scan word {force_en[7:0], force_code[15:0]}, MSB first."""
    if step is None:
        return [0] * 24
    high, low = CODES[step]
    force_en = [0] * 7 + [1]
    force_code = [0] * 14 + [high, low]
    return force_en + force_code


def pwl(points):
    text = " ".join(f"{time * 1e9:.4f}n {value:.4f}" for time, value in points)
    return f"PWL({text})"


def stimulus(steps, supply):
    clock, data, update = [(0, 0)], [(0, 0)], [(0, 0)]
    inp, inn = [(0, 0), (TCLOCK, 0.6)], [(0, 0), (TCLOCK, 0.6)]
    for index, (step, vin) in enumerate(steps):
        sample = PREAMBLE + index
        start = TCLOCK + (sample - 1) * PERIOD + PERIOD / 2 + 1e-9

        # input level changes while stage 1 holds the previous sample
        inp += [(start, inp[-1][1]), (start + 1e-9, 0.6 + vin / 2)]
        inn += [(start, inn[-1][1]), (start + 1e-9, 0.6 - vin / 2)]

        # shift the force word while stage 1 holds the previous sample
        for bit, value in enumerate(scan_word(step)):
            at = start + bit * SCAN_BIT
            data += [(at, data[-1][1]), (at + EDGE, value * supply)]
            clock += [(at + SCAN_BIT / 2, 0), (at + SCAN_BIT / 2 + EDGE, supply),
                      (at + SCAN_BIT - EDGE, supply), (at + SCAN_BIT, 0)]
        # The update lands before the clock edge where stage 1's force register
        # loads for this sample.
        at = TCLOCK + sample * PERIOD - 4e-9
        update += [(at, 0), (at + EDGE, supply), (at + 1e-9, supply), (at + 1e-9 + EDGE, 0)]
    return [pwl(points) for points in (clock, data, update, inp, inn)]


def body(steps, supply):
    clock, data, update, inp, inn = stimulus(steps, supply)
    stop = TCLOCK + (PREAMBLE + len(steps) + LATENCY + 1) * PERIOD
    fe = " ".join(f"force_en{i}" for i in range(8))
    fc = " ".join(f"force_code{i}" for i in range(16))
    codes = " ".join(f"code{i}" for i in range(19))
    backend = " ".join(f"backend{i}" for i in range(9))
    dout = " ".join(f"dout{i}" for i in range(10))
    return f"""
.param vdd={supply}
* KLU at 1e-3, and a 10 Gohm shunt that carries the solver past the first
* clock edges after the ramp, as in the sine bench.
.option method=gear reltol=1e-3 klu rshunt=1e10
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
Vck    ck    0 PULSE(0 {supply} {TCLOCK} 200p 200p {PERIOD / 2 - 200e-12} {PERIOD})
Rck    ck    clk  50
Vip    ip    0 {inp}
Rip    ip    vinp 50
Vin    in    0 {inn}
Rin    in    vinn 50
Vrst   rst_n 0 PWL(0 0 {TCLOCK + PREAMBLE / 2 * PERIOD} 0 {TCLOCK + PREAMBLE / 2 * PERIOD + 1e-9} {supply})
Vsclk  sclk  0 {clock}
Vsin   sin   0 {data}
Vsupd  supd  0 {update}

Xadc vinp vinn vrefp vrefn vcm clk {fe}
+ {fc}
+ {codes} code_clk vdd 0 adc_core
Xlogic {codes} code_clk rst_n sclk sin supd
+ {dout} {backend} forced
+ {fe} {fc} vddl 0 bamvik_logic_cosim_a

.save {backend} forced
.control
tran 0.5n {stop:.6e}
wrdata backend.txt {backend} forced
.endc
"""


def main():
    env = spicerun.environment()
    supply = float(env["SIGNOFF_VDD"])
    steps = plan()
    spicerun.run("test_mode", body(steps, supply), includes=(
        "spice/mdac1_core.spice", "spice/mdac.spice", "spice/subadc.spice",
        "spice/flash.spice", "spice/adc_core.spice", "benches/include/logic_cosim.inc"))
    time, bits = results.wrdata(results.run_folder() / "backend.txt", 10)
    first = TCLOCK + (PREAMBLE + LATENCY) * PERIOD + PERIOD / 2
    backend = words.read_words(time, bits[:, :9], first, PERIOD, len(steps), supply)
    forced = words.read_words(time, bits[:, 9:], first, PERIOD, len(steps), supply)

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
