# ===========================================================================
# words.py  Output words from logic waveforms
# ===========================================================================
import numpy as np

from bamvik.measure import MeasureError


def read_words(time, bits, first, period, count, supply, margin=0.1):
    """Sample bit waveforms at first + k period and weigh them LSB first.

    Every sampled bit must lie within `margin` of a rail, or the read fails.
    """
    time = np.asarray(time, dtype=float)
    bits = np.asarray(bits, dtype=float)
    instants = first + period * np.arange(count)
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise MeasureError("read instants fall outside the record")
    levels = np.column_stack([np.interp(instants, time, bits[:, i]) for i in range(bits.shape[1])])
    low = levels < margin * supply
    high = levels > (1 - margin) * supply
    if not np.all(low | high):
        bad = np.argwhere(~(low | high))[0]
        raise MeasureError(f"word {bad[0]} bit {bad[1]} is at {levels[tuple(bad)]:.3f} V, not a logic level")
    weights = 2 ** np.arange(bits.shape[1])
    return high.astype(int) @ weights
