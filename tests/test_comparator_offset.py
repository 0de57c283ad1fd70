# ===========================================================================
# test_comparator_offset.py  Known-answer tests of the threshold post
# ===========================================================================
import math
import re

import numpy as np
import pytest

from bamvik import measure
from bamvik.post import comparator_offset as post
from bamvik.spicerun import ROOT


# ---------------------------------------------------------------------------
# threshold from a search
# ---------------------------------------------------------------------------
def sar(level, start, first=0.064, steps=7):
    """Residues and decisions of an ideal search for a comparator at level."""
    residues, decisions, offset = [], [], 0.0
    for step in range(steps):
        residue = start + offset
        above = residue > level
        residues.append(residue)
        decisions.append(above)
        offset += -first / 2 ** step if above else first / 2 ** step
    return residues, decisions


@pytest.mark.parametrize("level", [0.1237, 0.0612, 0.1583, -0.0871])
def test_search_finds_the_threshold_within_its_last_step(level):
    start = 0.1 if level > 0 else -0.1
    found, gap, pinned = post.threshold(*sar(level, start))
    assert not pinned
    assert gap <= 0.0021
    assert found == pytest.approx(level, abs=0.0011)


@pytest.mark.parametrize("level", [0.1237, 0.0612, 0.2231, -0.0236])
def test_six_decisions_read_the_threshold_to_two_millivolts(level):
    start = 0.1 if level > 0 else -0.1
    found, gap, pinned = post.threshold(*sar(level, start, steps=6))
    assert not pinned
    assert gap <= 0.0041
    assert found == pytest.approx(level, abs=0.0021)


def test_order_of_the_decisions_does_not_matter():
    residues, decisions = sar(0.1135, 0.1)
    forward = post.threshold(residues, decisions)
    backward = post.threshold(residues[::-1], decisions[::-1])
    assert forward == pytest.approx(backward)


def test_threshold_past_either_end_is_pinned_at_the_farthest_residue():
    residues, decisions = sar(0.30, 0.1)
    found, _, pinned = post.threshold(residues, decisions)
    assert pinned and found == pytest.approx(max(residues))
    residues, decisions = sar(-0.10, 0.1)
    found, _, pinned = post.threshold(residues, decisions)
    assert pinned and found == pytest.approx(min(residues))


def test_overlapping_decisions_fail():
    with pytest.raises(measure.MeasureError, match="overlap"):
        post.threshold([0.100, 0.110, 0.105], [True, False, False])


@pytest.mark.parametrize("residues, decisions", [
    ([0.1], [True]),
    ([0.1, 0.2], [True]),
    ([0.1, float("nan")], [True, False]),
])
def test_garbled_search_fails(residues, decisions):
    with pytest.raises(measure.MeasureError):
        post.threshold(residues, decisions)


# ---------------------------------------------------------------------------
# slots and common-mode slope
# ---------------------------------------------------------------------------
def test_search_slots_follow_the_cycle():
    starts = {"stage1": 2, "subadc": 28, "flash": 21}
    flash_zero = next(item for item in post.COMPARATORS if item.name == "flash_f1")
    lower = next(item for item in post.COMPARATORS if item.name == "s4_lo")
    assert post.search_slots(flash_zero, starts, 3) == [22, 25, 28]
    assert post.search_slots(lower, starts, 3) == [29, 31, 33]


def test_slope_of_a_known_line_in_both_signs():
    line = 0.55 + 0.3e-3 * np.arange(20)
    assert post.slope(line) == pytest.approx(0.3e-3)
    assert post.slope(line[::-1]) == pytest.approx(-0.3e-3)


def test_slope_needs_enough_values():
    with pytest.raises(measure.MeasureError):
        post.slope([0.5] * 5)


# ---------------------------------------------------------------------------
# decisions read from waveforms
# ---------------------------------------------------------------------------
def synthetic_run(outputs, supply=1.2, period=65.1e-9, tclock=300e-9, slots=4):
    """A run whose p2e falls at each slot end and whose hi2 follows `outputs`."""
    time = np.linspace(0, tclock + (slots + 2) * period, 40001)
    data = np.zeros((time.size, len(post.VECTORS)))
    column = {name: index for index, name in enumerate(post.VECTORS)}
    phase = ((time - tclock) % period) / period
    data[:, column["p2e"]] = np.where((time > tclock) & (phase > 0.5), supply, 0.0)
    data[:, column["p1e"]] = np.where((time > tclock) & (phase < 0.5), supply, 0.0)
    for slot, level in enumerate(outputs):
        edge = tclock + (slot + 1) * period + 0.4e-9
        data[time > edge, column["hi2"]] = supply if level else 0.0
    data[:, column["o1p"]] = 0.55 + 0.05
    data[:, column["o1n"]] = 0.55 - 0.05
    return post.Run(time, data, tclock, period, supply)


def test_decision_follows_the_output_after_the_clock():
    run = synthetic_run([True, False, True])
    comparator = next(item for item in post.COMPARATORS if item.name == "s2_hi")
    for slot, meant in enumerate([True, False, True]):
        when = run.decision_time(post.CHAIN_A, slot)
        assert when == pytest.approx(300e-9 + (slot + 1) * 65.1e-9, abs=0.1e-9)
        assert run.decided(comparator, when) == (meant, True)
    assert run.residue(post.CHAIN_A, when) == pytest.approx(0.1)
    assert run.common_mode(post.CHAIN_A, when) == pytest.approx(0.55)


def test_missing_clock_edge_fails():
    run = synthetic_run([True])
    with pytest.raises(measure.MeasureError, match="edges"):
        run.decision_time(post.CHAIN_A, 40)


def test_large_inputs_count_each_wrong_decision():
    run = synthetic_run([False, True, True, True])
    comparator = next(item for item in post.COMPARATORS if item.name == "s2_hi")
    slot_time = 300e-9 + 65.1e-9 * np.arange(6)
    sign = np.where(run.time < slot_time[3] - 10e-9, 1.0, -1.0)
    run.wave["o1p"] = 0.55 + 0.2 * sign
    run.wave["o1n"] = 0.55 - 0.2 * sign
    # slot 1 decides +0.4 V as above, slot 2 decides -0.4 V as above
    wrong, _ = post.judge_large(run, comparator, 1)
    assert wrong == 1


def test_large_inputs_fail_when_the_input_is_not_the_one_meant():
    run = synthetic_run([True, False])
    comparator = next(item for item in post.COMPARATORS if item.name == "s2_hi")
    with pytest.raises(measure.MeasureError, match="meant"):
        post.judge_large(run, comparator, 0)


# ---------------------------------------------------------------------------
# common mode through each chain's searches
# ---------------------------------------------------------------------------
STARTS = {"stage1": 2, "subadc": 20, "flash": 13}


def test_chain_slots_cover_its_searches():
    assert post.chain_slots(post.CHAIN_B, STARTS, 7) == list(range(20, 34))
    assert post.chain_slots(post.CHAIN_E, STARTS, 7) == list(range(13, 34))


def settling_run(slots, error, ratio):
    """A run whose stage-1 output common mode is `error` low at the decision
    of slot 2 and settles by `ratio` a slot."""
    run = synthetic_run([True] * slots, slots=slots)
    slot = np.clip(np.round((run.time - 300e-9) / 65.1e-9) - 3, 0, None)
    mode = 0.540 - error * ratio ** slot
    run.wave["o1p"] = mode + 0.05
    run.wave["o1n"] = mode - 0.05
    return run


def test_settled_common_mode_passes():
    run = settling_run(16, 0.002, 0.3)
    last, moving = post.judge_common_mode(run, post.CHAIN_A, range(2, 16))
    assert last == pytest.approx(0.540, abs=1e-6)
    assert abs(moving) < post.CM_SLOPE


def test_common_mode_still_moving_in_the_first_searched_slots_fails():
    # within the limit over the last 12 of the 14 searched slots, not over all
    run = settling_run(16, 0.008, 0.6)
    modes = [run.common_mode(post.CHAIN_A, run.decision_time(post.CHAIN_A, slot)) for slot in range(2, 16)]
    assert abs(post.slope(modes[-12:])) < post.CM_SLOPE
    with pytest.raises(measure.MeasureError, match="still moves"):
        post.judge_common_mode(run, post.CHAIN_A, range(2, 16))


def test_too_few_searched_slots_fail():
    run = settling_run(16, 0.0, 0.5)
    with pytest.raises(measure.MeasureError):
        post.judge_common_mode(run, post.CHAIN_A, range(2, 10))


# ---------------------------------------------------------------------------
# deck schedule
# ---------------------------------------------------------------------------
def evaluate(expression, values):
    """A deck expression with SPICE scale suffixes, from known parameters."""
    expression = expression.strip().strip("{}")
    for unit, scale in (("n", "e-9"), ("p", "e-12"), ("m", "e-3")):
        expression = re.sub(rf"(?<![\w.])(\d+(?:\.\d+)?){unit}\b", rf"\g<1>{scale}", expression)
    return eval(expression, {"__builtins__": {}}, values)


def deck_parameters(text, vdd=1.2):
    """Values of the deck's top-level .param lines, in order."""
    values = {"vdd": vdd, "ceil": math.ceil}
    for line in text.splitlines():
        if line.startswith(".param "):
            name, expression = line[len(".param "):].split("=", 1)
            values[name.strip()] = evaluate(expression, values)
    return values


def pulses(text, values):
    """{source: (delay, rise, fall, width)} of every PULSE source at the top level."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"(V\w+)\s+\w+\s+0\s+PULSE\((.*)\)", line)
        if match:
            fields = re.findall(r"\{[^}]*\}|\S+", match.group(2))
            found[match.group(1)] = tuple(evaluate(field, values) for field in fields[2:6])
    return found


@pytest.fixture(scope="module")
def deck():
    text = (ROOT / "benches/comparator_offset.sp").read_text()
    return text, deck_parameters(text)


def test_schedule_of_the_deck(deck):
    _, values = deck
    steps = values["steps"]
    assert values["stage1_start"] % 2 == 0 and values["subadc_start"] % 2 == 0
    assert values["stage1_start"] + 2 * steps <= values["subadc_start"]
    assert values["subadc_start"] + 2 * steps == values["large_start"]
    assert values["flash_start"] + 3 * steps == values["large_start"]
    # the last large-input decision, even chains, is read 25 ns after it
    last = values["tclock"] + (values["large_start"] + 1 + 1.5) * values["period"]
    assert values["tstop"] >= last + post.HOLD_DELAY


def test_every_bench_edge_falls_on_a_clock_edge(deck):
    text, values = deck
    half, tclock, edge = values["period"] / 2, values["tclock"], values["edge"]
    sources = pulses(text, values)
    assert {"Vck", "Vupper_odd", "Vgate_f0", "Vplus_even"} <= set(sources)
    for name, (delay, rise, fall, width) in sources.items():
        if name.startswith("Vbrk"):
            continue
        assert rise == pytest.approx(edge) and fall == pytest.approx(edge), name
        for corner in (delay, delay + rise + width):
            phase = (corner - tclock) / half
            assert corner >= tclock and phase == pytest.approx(round(phase), abs=1e-6), name


def test_gates_open_half_a_period_after_their_decisions(deck):
    text, values = deck
    sources = pulses(text, values)
    tclock, period = values["tclock"], values["period"]
    decisions = {
        "Vgate_s1_hi": tclock + (values["stage1_start"] + post.STAGE1.lag) * period,
        "Vgate_odd_hi": tclock + (values["subadc_start"] + post.CHAIN_A.lag) * period,
        "Vgate_even_hi": tclock + (values["subadc_start"] + post.CHAIN_B.lag) * period,
        "Vgate_f2": tclock + (values["flash_start"] + post.CHAIN_E.lag) * period,
    }
    for name, decision in decisions.items():
        delay, rise, fall, width = sources[name]
        assert delay == pytest.approx(decision + period / 2), name
        assert rise / 2 + width + fall / 2 == pytest.approx(values["gate_area"]), name
