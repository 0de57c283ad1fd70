# ===========================================================================
# test_replay.py  Known-answer tests of the logic replay
# ===========================================================================
import numpy as np
import pytest

from bamvik import replay
from bamvik.measure import MeasureError

SUPPLY = 1.2
PERIOD = 65.1e-9
STEP = 0.05e-9
EDGE = 0.1e-9


def ramp_wave(time, changes, start):
    """Waveform from (time, level) steps, each a linear edge of EDGE."""
    wave = np.full(time.size, float(start))
    for at, level in changes:
        before = np.interp(at, time, wave)
        share = np.clip((time - at) / EDGE, 0, 1)
        wave = np.where(time >= at, before + share * (level - before), wave)
    return wave


def ideal_codes(x):
    """Stage pairs {hi, lo} of stages 1 to 8 and the flash bits of input x."""
    pairs, residue = [], x
    for _ in range(8):
        pair = (1, 1) if residue > 0.25 else (0, 0) if residue < -0.25 else (0, 1)
        decision = {(1, 1): 1, (0, 0): -1, (0, 1): 0}[pair]
        pairs.append(pair)
        residue = 2 * residue - decision
    return pairs, (int(residue > -0.5), int(residue > 0), int(residue > 0.5))


def converter_waves(inputs, periods):
    """Code waveforms with the stage timing of the logic testbench."""
    time = np.arange(0, periods * PERIOD, STEP)
    steps = {name: [] for name in replay.INPUTS}
    for m in range(periods):
        steps["code_clk"] += [(m * PERIOD + 32.5e-9, SUPPLY), (m * PERIOD + 64.4e-9, 0)]
        for k in range(1, 9):
            odd = k % 2 == 1
            n = m - (k - 1) // 2 if odd else m - (k - 2) // 2
            if not 0 <= n < len(inputs):
                continue
            pairs, flash = ideal_codes(inputs[n])
            at = m * PERIOD + (33.0e-9 if odd else 65.5e-9)
            high, low = pairs[k - 1]
            steps[f"code{2 * k - 1}"].append((at, high * SUPPLY))
            steps[f"code{2 * k - 2}"].append((at, low * SUPPLY))
        n = m - 4
        if 0 <= n < len(inputs):
            _, flash = ideal_codes(inputs[n])
            for bit in range(3):
                steps[f"code{16 + bit}"].append((m * PERIOD + 33.0e-9, flash[bit] * SUPPLY))
    steps["rst_n"] = [(2.5 * PERIOD, SUPPLY)]
    signals = np.column_stack([ramp_wave(time, steps[name], 0) for name in replay.INPUTS])
    return time, signals


def ideal_code(x):
    return int(min(max(np.floor((x + 1.0) * 512.0), 0), 1023))


# ---------------------------------------------------------------------------
# waveforms to events
# ---------------------------------------------------------------------------
def test_events_take_each_mid_supply_crossing():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    signals = np.zeros((4, len(replay.INPUTS)))
    signals[:, 0] = [0, 0, 1.2, 1.2]          # code0 rises through 0.6 V at 1.5 ns
    signals[:, 20] = [1.2, 1.2, 1.2, 0]       # rst_n falls through 0.6 V at 2.5 ns
    listing = replay.events(time, signals, SUPPLY)
    assert listing == [(0, 1 << 20), (1500, (1 << 20) | 1), (2500, 1)]


def test_events_reject_garbled_waveforms():
    time = np.array([0.0, 1e-9])
    signals = np.zeros((2, len(replay.INPUTS)))
    signals[1, 3] = np.nan
    with pytest.raises(MeasureError):
        replay.events(time, signals, SUPPLY)
    with pytest.raises(MeasureError):
        replay.events(time[:1], signals, SUPPLY)


def test_captured_bit_between_rails_fails():
    time, signals = converter_waves([0.3, -0.3], 8)
    # edges after the reset releases at 2.5 periods: five rising, six falling
    assert replay.check_captured(time, signals, SUPPLY) == 11
    # stage 1's high bit halfway up at the falling edge of the fourth period
    edge = 3 * PERIOD + 64.4e-9
    near = np.abs(time - edge) < 0.3e-9
    signals[near, 1] = SUPPLY / 2
    with pytest.raises(MeasureError, match="code1"):
        replay.check_captured(time, signals, SUPPLY)


# ---------------------------------------------------------------------------
# words from the RTL
# ---------------------------------------------------------------------------
def test_words_need_a_steady_output():
    changes = [(0, 0, 0, 0), (1000, 5, 5, 0), (5000, 7, 7, 1)]
    words = replay.words_at(changes, [3000, 8000])
    assert words.tolist() == [[5, 5, 0], [7, 7, 1]]
    with pytest.raises(MeasureError):
        replay.words_at(changes, [4500])
    with pytest.raises(MeasureError):
        replay.words_at([(0, -1, -1, -1)], [3000])


def test_replay_gives_the_ideal_codes(tmp_path):
    # the first four samples fall in the reset
    inputs = [0.0] * 4 + [-0.93, -0.26, 0.1, 0.24, 0.26, 0.61, 0.999, -0.5013]
    periods = len(inputs) + 8
    time, signals = converter_waves(inputs, periods)
    changes = replay.run(replay.events(time, signals, SUPPLY), tmp_path)
    instants = [int(round(((n + 5) * PERIOD + 20e-9) * 1e12)) for n in range(4, len(inputs))]
    words = replay.words_at(changes, instants)
    assert words[:, 0].tolist() == [ideal_code(x) for x in inputs[4:]]
    assert not words[:, 2].any()
