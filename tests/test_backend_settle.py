# ===========================================================================
# test_backend_settle.py  Backend settling post on made-up waveforms
# ===========================================================================
import numpy as np
import pytest

from bamvik import measure
from bamvik.post import backend_settle as post

PERIOD = 65.1e-9
CLOCK = 50e-9
CHANGE = CLOCK + 0.75 * PERIOD
PATTERN = 4
SUPPLY = 1.2
PERIODS = 20
LEVEL = 0.39


def sign_at(instants):
    return np.array([post.planned_sign(t, CHANGE, PERIOD, PATTERN) for t in instants])


def square(time, start):
    """Supply-high square wave for the first half of each period after start."""
    phase = ((time - start) % PERIOD) / PERIOD
    return np.where((time > CLOCK) & (phase < 0.5), SUPPLY, 0.0)


def waves(error=-1e-3, cm_drift=0.0, error_drift=0.0, flip=1):
    """Columns of settle.txt for stage 2 alone: settled unless told to move."""
    time = np.arange(0, CLOCK + (PERIODS + 0.25) * PERIOD, 0.05e-9)
    data = np.zeros((time.size, post.SHARED + post.PER_STAGE * len(post.STAGES)))
    data[:, 0] = square(time, CLOCK)
    data[:, 1] = square(time, CLOCK + PERIOD / 2)
    data[:, 2], data[:, 3] = 0.8, 0.4
    data[:, 4] = np.where(time < 0.4e-6, SUPPLY, 0.0)

    # input as stage 1 passes it on, and the residue held half a period later
    vin = flip * LEVEL * sign_at(time - PERIOD / 2)
    held = sign_at(time - PERIOD)
    periods = (time - CLOCK) / PERIOD
    residue = held * (2 * LEVEL - 0.4) + error + error_drift * periods
    common = 0.56 + cm_drift * periods

    base = post.STAGES[0].column
    data[:, base] = common + residue / 2
    data[:, base + 1] = common - residue / 2
    data[:, base + 2] = np.where(held == 1, SUPPLY, 0.0)
    data[:, base + 3] = np.where(held == -1, SUPPLY, 0.0)
    data[:, base + 4] = np.where(held == 0, SUPPLY, 0.0)
    data[:, base + 5] = data[:, base + 6] = 0.6 + vin / 2
    data[:, base + 7] = data[:, base + 8] = 0.6 - vin / 2
    return time, data


def test_planned_sign_follows_the_pattern():
    firsts = CLOCK + PERIOD / 2 + PERIOD * np.arange(9) + 0.1e-9
    assert list(sign_at(firsts)) == [0, 1, 1, -1, -1, 1, 1, -1, -1]


def test_repeat_step_is_a_change_a_period():
    values = [0, 0, 0, 0, 4, 8, 0, 0]
    assert post.repeat_step(values, 4) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        post.repeat_step(values[:7], 4)


def test_settled_stage_gives_its_error():
    time, data = waves()
    result = post.judge(time, data, post.STAGES[0], (CHANGE, PERIOD, PATTERN), SUPPLY)
    assert result["share"] == pytest.approx(1e-3 / 0.4, rel=1e-3)
    assert result["cm_step"] < 1e-9
    assert result["input"] == pytest.approx(LEVEL)


def test_moving_common_mode_fails():
    time, data = waves(cm_drift=2e-3)
    with pytest.raises(measure.MeasureError, match="common mode still moving"):
        post.judge(time, data, post.STAGES[0], (CHANGE, PERIOD, PATTERN), SUPPLY)


def test_moving_error_fails():
    time, data = waves(error_drift=0.1e-3)
    with pytest.raises(measure.MeasureError, match="error still moving"):
        post.judge(time, data, post.STAGES[0], (CHANGE, PERIOD, PATTERN), SUPPLY)


def test_input_of_the_wrong_sign_fails():
    time, data = waves(flip=-1)
    with pytest.raises(measure.MeasureError, match="meant"):
        post.judge(time, data, post.STAGES[0], (CHANGE, PERIOD, PATTERN), SUPPLY)
