# ===========================================================================
# test_mode.py  Stage-1 DAC step read through the test mode
# ===========================================================================
import sys

import numpy as np

from bamvik import measure, replay, results, spicerun

PERIOD = 65.1e-9
TCLOCK = 100e-9
PREAMBLE = 14
LATENCY = 5
LSB = 0.8 / 1024
IDEAL_STEP = 256
LEVELS = 8
SCAN_START = 2e-9
CLOCK_EDGE = 200e-12
LOGIC_DELAY = 200e-12
FORCE_EDGE = 50e-12
EDGE_TOLERANCE = 0.5e-9

# Code clock edges after the bench clock's, through the clock generator and
# its output buffer, read from the converter at the slow corner
CODE_CLOCK_FALL = 1.24e-9
CODE_CLOCK_RISE = 1.95e-9

# Force pins in the bit order of the scan word
FORCE_PINS = [f"force_code{index}" for index in range(16)] + [f"force_en{index}" for index in range(8)]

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


def reset_release():
    return TCLOCK + PREAMBLE / 2 * PERIOD + 0.5e-9


def stop_time(steps):
    return TCLOCK + (PREAMBLE + len(steps) + LATENCY + 1) * PERIOD


# ---------------------------------------------------------------------------
# force bits ahead of the run
# ---------------------------------------------------------------------------
def logic_clock(stop):
    """Logic events of the plan's clock and reset, codes held at zero.

    The code clock is the bench clock inverted, each edge late by the
    converter's clock path at the slow corner.
    """
    clock_bit, reset_bit = 1 << replay.INPUTS.index("code_clk"), 1 << replay.INPUTS.index("rst_n")
    changes = [(0.0, clock_bit, True), (reset_release(), reset_bit, True)]
    edge = TCLOCK + CLOCK_EDGE / 2
    while edge < stop:
        changes += [(edge + CODE_CLOCK_FALL, clock_bit, False),
                    (edge + PERIOD / 2 + CODE_CLOCK_RISE, clock_bit, True)]
        edge += PERIOD
    vector, listing = 0, []
    for at, bit, high in sorted(changes):
        vector = vector | bit if high else vector & ~bit
        listing.append((round(at * 1e12), vector))
    return listing


def held_words(changes, instants):
    """Force word {force_en, force_code} held at each instant (s)."""
    times = np.array([at for at, _ in changes]) * 1e-12
    words = []
    for instant in instants:
        index = int(np.searchsorted(times, instant, side="right")) - 1
        if index < 0 or changes[index][1] < 0:
            raise measure.MeasureError(f"no known force word at {instant * 1e9:.1f} ns")
        words.append(changes[index][1])
    return words


def check_planned(changes, steps):
    """Fail unless the logic holds each conversion's scan word through its sample."""
    ends = sample_ends(len(steps))
    for index, (before, after) in enumerate(zip(held_words(changes, ends - PERIOD / 4),
                                                held_words(changes, ends + PERIOD / 4))):
        wanted = scan_word(steps[index][0])
        if before != wanted or after != wanted:
            raise measure.MeasureError(f"conversion {index}: the logic holds force words {before:06x} "
                                       f"and {after:06x}, planned {wanted:06x}")


def force_sources(changes, supply):
    """Deck lines driving each force pin as the logic's outputs change."""
    lines = []
    for bit, pin in enumerate(FORCE_PINS):
        level, points = 0, [(0.0, 0.0)]
        for at, word in changes:
            if word < 0:
                continue
            value = (word >> bit) & 1
            if value != level:
                start = at * 1e-12 + LOGIC_DELAY
                points += [(start, level * supply), (start + FORCE_EDGE, value * supply)]
                level = value
        if len(points) == 1:
            lines.append(f"V{pin:<14}{pin:<14}0 0")
        else:
            text = " ".join(f"{time * 1e9:.4f}n {value:.4f}" for time, value in points)
            lines.append(f"V{pin:<14}drive_{pin:<14}0 PWL({text})")
            lines.append(f"Xbuf_{pin:<14}{pin:<14}drive_{pin:<14}vddl 0 sg13g2_buf_1")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------
def body(steps, supply, planned):
    inp, inn, _ = stimulus(steps)
    stop = stop_time(steps)
    fe = " ".join(f"force_en{i}" for i in range(8))
    fc = " ".join(f"force_code{i}" for i in range(16))
    codes = " ".join(replay.INPUTS[:19])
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
Vck    ck    0 PULSE(0 {supply} {TCLOCK} {CLOCK_EDGE} {CLOCK_EDGE} {PERIOD / 2 - CLOCK_EDGE} {PERIOD})
Rck    ck    clk  50
Vip    ip    0 {inp}
Rip    ip    vinp 50
Vin    in    0 {inn}
Rin    in    vinn 50
Vrst   rst_n 0 PWL(0 0 {reset_release() - 0.5e-9} 0 {reset_release() + 0.5e-9} {supply})

Xadc vinp vinn vrefp vrefn vcm clk {fe}
+ {fc}
+ {codes} code_clk vdd 0 adc_core
{loads}

* force bits
* The logic's force outputs depend on no analog node, so they are taken from
* its RTL run on the plan's clock before this run, each 200 ps after its
* clock edge. A changing bit drives its pin through a kit buffer from a
* 50 ps edge. A bit that never changes is held by its source.
{force_sources(planned, supply)}

.save vinp vinn {codes} code_clk rst_n {" ".join(FORCE_PINS)}
.control
tran 0.5n {stop:.6e}
wrdata inputs.txt vinp vinn
wrdata codes.txt {codes} code_clk rst_n
wrdata force.txt {" ".join(FORCE_PINS)}
.endc
"""


# ---------------------------------------------------------------------------
# checks of the run
# ---------------------------------------------------------------------------
def capture_edges(time, clock, supply, count):
    """Falling code clock edge that takes stage 1's code of each planned conversion."""
    edges = measure.crossings(time, clock, supply / 2, rising=False)
    captures = []
    for index in range(count):
        # stage 1 decides sample PREAMBLE + index in that period and the
        # logic takes it at the falling edge at the end of its hold
        due = TCLOCK + (PREAMBLE + index + 1) * PERIOD
        edge = measure.next_edge(edges, due - PERIOD / 4)
        if edge > due + PERIOD / 4:
            raise measure.MeasureError(f"no stage-1 capture edge near {due * 1e9:.1f} ns")
        captures.append(edge)
    return np.array(captures)


def stage1_codes(time, signals, supply, captures):
    """Stage-1 pair {hi, lo} at each capture edge."""
    high = np.interp(captures, time, signals[:, 1]) > supply / 2
    low = np.interp(captures, time, signals[:, 0]) > supply / 2
    return [(int(h), int(l)) for h, l in zip(high, low)]


def check_force_pins(time, force, supply, steps, captures, margin=0.1):
    """Fail unless every force pin holds its planned bit from a quarter period
    before stage 1's decision until the edge that takes the decision.

    Returns the number of windows checked.
    """
    ends = sample_ends(len(steps))
    for index, (step, _) in enumerate(steps):
        start, stop = ends[index] - PERIOD / 4, captures[index]
        inside = (time >= start) & (time <= stop)
        word = scan_word(step)
        for bit, pin in enumerate(FORCE_PINS):
            wanted = supply * ((word >> bit) & 1)
            values = np.concatenate([force[inside, bit], np.interp([start, stop], time, force[:, bit])])
            worst = values[int(np.argmax(np.abs(values - wanted)))]
            if abs(worst - wanted) > margin * supply:
                raise measure.MeasureError(f"conversion {index}: {pin} reached {worst:.3f} V in stage 1's "
                                           f"decision and hold, planned {(word >> bit) & 1}")
    return len(steps)


def force_offset(planned, replayed):
    """Largest time between a planned force change and the logic's own on the recorded clock."""
    def known(changes):
        kept = []
        for at, word in changes:
            if word >= 0 and (not kept or kept[-1][1] != word):
                kept.append((at, word))
        return kept

    planned, replayed = known(planned), known(replayed)
    if [word for _, word in planned] != [word for _, word in replayed]:
        raise measure.MeasureError("the logic on the recorded clock changes its force outputs "
                                   "in another order than planned")
    offsets = [abs(a - b) * 1e-12 for (a, _), (b, _) in zip(planned[1:], replayed[1:])]
    if not offsets:
        raise measure.MeasureError("the force outputs never change")
    worst = max(offsets)
    if worst > EDGE_TOLERANCE:
        raise measure.MeasureError(f"a planned force change is {worst * 1e9:.2f} ns from the logic's "
                                   f"own on the recorded clock")
    return worst


def main():
    env = spicerun.environment()
    supply = float(env["SIGNOFF_VDD"])
    folder = results.run_folder()
    steps = plan()
    _, _, loads = stimulus(steps)
    loads = [(round(at * 1e12), word) for at, word in loads]

    # force bits from the RTL on the plan's clock
    _, planned = replay.run_test_mode(logic_clock(stop_time(steps)), loads, folder, "planned")
    check_planned(planned, steps)

    spicerun.run("test_mode", body(steps, supply, planned), includes=(
        "spice/mdac.spice", "spice/subadc.spice", "spice/flash.spice", "spice/adc_core.spice"))

    # planned levels and force bits at stage 1
    time, inputs = results.wrdata(folder / "inputs.txt", 2)
    level_error = check_levels(time, inputs[:, 0] - inputs[:, 1], steps)
    time, signals = results.wrdata(folder / "codes.txt", len(replay.INPUTS))
    force_time, force = results.wrdata(folder / "force.txt", len(FORCE_PINS))
    captures = capture_edges(time, signals[:, replay.INPUTS.index("code_clk")], supply, len(steps))
    windows = check_force_pins(force_time, force, supply, steps, captures)

    # the forced decisions reached stage 1's code pins
    pairs = stage1_codes(time, signals, supply, captures)
    for index, (step, _) in enumerate(steps):
        if step is not None and pairs[index] != CODES[step]:
            raise measure.MeasureError(f"conversion {index}: stage 1 decided {pairs[index]}, forced {CODES[step]}")

    # logic replayed on the recorded codes, with the same scan loads
    checked = replay.check_captured(time, signals, supply)
    changes, replayed = replay.run_test_mode(replay.events(time, signals, supply), loads, folder, "logic")
    offset = force_offset(planned, replayed)

    # words read half a period after the clock edge, once the pipeline is full
    first = TCLOCK + (PREAMBLE + LATENCY) * PERIOD + PERIOD / 2
    instants = [round((first + index * PERIOD - time[0]) * 1e12) for index in range(len(steps))]
    words = replay.words_at(changes, instants)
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
    print(f"force_windows = {windows}")
    print(f"force_edge_offset_ns = {offset * 1e9:.3f}")
    print(f"captured_edges = {checked}")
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
