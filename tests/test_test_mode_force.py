# ===========================================================================
# test_test_mode_force.py  Test-mode force bits played into the deck
# ===========================================================================
import numpy as np
import pytest

from bamvik import replay
from bamvik.benches import test_mode
from bamvik.measure import MeasureError

SUPPLY = 1.08
STEP = 0.1e-9
DELAY = 0.7e-9


def capture_times(count):
    return np.array([test_mode.TCLOCK + (test_mode.PREAMBLE + index + 1) * test_mode.PERIOD + DELAY
                     for index in range(count)])


def force_record(steps, late=0.3e-9):
    """Force pins that take each conversion's word just after the edge before its sample."""
    captures = capture_times(len(steps))
    time = np.arange(0, captures[-1] + test_mode.PERIOD, STEP)
    words = np.zeros(time.size, dtype=int)
    for index, (step, _) in enumerate(steps):
        start = captures[index - 1] + late if index else 0.0
        words[time >= start] = test_mode.scan_word(step)
    force = np.column_stack([SUPPLY * ((words >> bit) & 1) for bit in range(len(test_mode.FORCE_PINS))])
    return time, force.astype(float), captures


@pytest.fixture(scope="module")
def planned(tmp_path_factory):
    steps = test_mode.plan()
    _, _, loads = test_mode.stimulus(steps)
    loads = [(round(at * 1e12), word) for at, word in loads]
    listing = test_mode.logic_clock(test_mode.stop_time(steps))
    _, changes = replay.run_test_mode(listing, loads, tmp_path_factory.mktemp("planned"), "planned")
    return changes


# ---------------------------------------------------------------------------
# force bits ahead of the run
# ---------------------------------------------------------------------------
def test_logic_holds_every_planned_word(planned):
    test_mode.check_planned(planned, test_mode.plan())
    # the stage-1 bits follow the plan, and no other stage is forced
    assert {word & ~0x010003 for _, word in planned if word >= 0} == {0}


def test_a_missed_scan_load_fails(tmp_path):
    steps = test_mode.plan()
    _, _, loads = test_mode.stimulus(steps)
    loads = [(round(at * 1e12), word) for at, word in loads]
    del loads[5]
    listing = test_mode.logic_clock(test_mode.stop_time(steps))
    _, changes = replay.run_test_mode(listing, loads, tmp_path, "planned")
    with pytest.raises(MeasureError, match="conversion 5"):
        test_mode.check_planned(changes, steps)


def test_changing_bits_get_edges_and_a_buffer(planned):
    lines = test_mode.force_sources(planned, SUPPLY).splitlines()
    driven = [line.split()[0] for line in lines if "PWL" in line]
    assert driven == ["Vforce_code0", "Vforce_code1", "Vforce_en0"]
    assert sum(line.startswith("Xbuf_") for line in lines) == 3
    assert ["Vforce_en1", "force_en1", "0", "0"] in [line.split() for line in lines]
    enable = next(line for line in lines if line.startswith("Vforce_en0"))
    rise = next(at for at, word in planned if word >= 0 and word >> 16 & 1) * 1e-12 + test_mode.LOGIC_DELAY
    assert f"{rise * 1e9:.4f}n 0.0000 {(rise + test_mode.FORCE_EDGE) * 1e9:.4f}n {SUPPLY:.4f}" in enable


# ---------------------------------------------------------------------------
# force pins in the record
# ---------------------------------------------------------------------------
def test_planned_force_pins_pass():
    steps = test_mode.plan()
    time, force, captures = force_record(steps)
    assert test_mode.check_force_pins(time, force, SUPPLY, steps, captures) == len(steps)


def test_a_force_bit_missing_at_the_converter_fails():
    steps = test_mode.plan()
    time, force, captures = force_record(steps)
    ends = test_mode.sample_ends(len(steps))
    inside = (time > ends[6] - test_mode.PERIOD / 4) & (time < captures[6])
    force[inside, test_mode.FORCE_PINS.index("force_en0")] = 0
    with pytest.raises(MeasureError, match="conversion 6: force_en0"):
        test_mode.check_force_pins(time, force, SUPPLY, steps, captures)


def test_force_bits_that_change_before_the_capture_fail():
    steps = test_mode.plan()
    time, force, captures = force_record(steps, late=-0.5e-9)
    with pytest.raises(MeasureError):
        test_mode.check_force_pins(time, force, SUPPLY, steps, captures)


def test_force_changes_off_the_logic_clock_fail(planned):
    assert test_mode.force_offset(planned, planned) == 0
    shifted = [(at + 300 if at else at, word) for at, word in planned]
    assert test_mode.force_offset(planned, shifted) == pytest.approx(0.3e-9)
    with pytest.raises(MeasureError, match="ns from"):
        test_mode.force_offset(planned, [(at + 1000 if at else at, word) for at, word in planned])
    with pytest.raises(MeasureError, match="order"):
        test_mode.force_offset(planned, planned[:-1])
