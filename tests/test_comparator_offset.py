# ===========================================================================
# test_comparator_offset.py  Known-answer tests of the threshold post
# ===========================================================================
import numpy as np
import pytest

from bamvik import measure
from bamvik.post import comparator_offset as post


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
