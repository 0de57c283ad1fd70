"""Test-mode plan: the levels reach the deck and the sampled input is checked."""

import re

import numpy as np
import pytest

from bamvik.benches import test_mode
from bamvik.measure import MeasureError


def waveform(steps, rounding=None):
    """A differential input stepping to each planned level a period before its sample ends."""
    ends = test_mode.sample_ends(len(steps))
    time = np.concatenate([[0.0], np.repeat(ends - test_mode.PERIOD + 2e-9, 2), [ends[-1] + 1e-9]])
    levels = np.array([level for _, level in steps])
    if rounding is not None:
        levels = np.round(levels / 2 / rounding) * rounding * 2
    values = np.concatenate([[0.0], np.column_stack([np.r_[0.0, levels[:-1]], levels]).ravel(), [levels[-1]]])
    return time, values


def test_planned_levels_pass_and_their_spread_is_one_lsb():
    steps = test_mode.plan()
    time, vin = waveform(steps)
    assert test_mode.check_levels(time, vin, steps) < 1e-9
    upper = sorted({round(level / test_mode.LSB, 6) for _, level in steps[2:] if level > 0})
    assert len(upper) == test_mode.LEVELS
    assert upper[-1] - upper[0] == pytest.approx(7 / 8)


def test_levels_rounded_to_0p1_mv_a_side_fail():
    steps = test_mode.plan()
    time, vin = waveform(steps, rounding=1e-4)
    with pytest.raises(MeasureError):
        test_mode.check_levels(time, vin, steps)


def test_a_record_that_ends_early_fails():
    steps = test_mode.plan()
    time, vin = waveform(steps)
    keep = time < test_mode.sample_ends(len(steps))[-2]
    with pytest.raises(MeasureError):
        test_mode.check_levels(time[keep], vin[keep], steps)


def test_deck_values_keep_every_level():
    steps = test_mode.plan()
    inp, inn, _ = test_mode.stimulus(steps)
    values = lambda text: [float(v) for v in re.findall(r"n (-?[0-9.]+)", text)]
    differences = np.array(values(inp)) - np.array(values(inn))
    for _, level in steps:
        assert np.min(np.abs(differences - level)) < 1e-7
