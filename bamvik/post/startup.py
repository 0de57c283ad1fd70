# ===========================================================================
# startup.py  Start-up time from the end of the supply ramp
# ===========================================================================
import sys

import numpy as np

from bamvik import measure, results

TOLERANCE = 0.02
CM_STEP_V = 0.5e-3
CURRENT_STEP = 1e-3
# Each hold-end common mode is read this long before the stage's phase
# falls. The next stage's comparators fire where its early phase falls, up
# to 0.72 ns ahead (cold corner), and a read inside their decision picks up
# the kickback transient, which alternated by up to 2.5 mV from period to
# period at cold and slow.
READ_BEFORE = 1.0e-9
# The deck's small input is doubled by each stage at D = 0, so stage k
# holds 2^k times it; a held output off that by more than this share means
# another input or a stage that decided otherwise.
HELD_TOLERANCE = 0.3


def settle_time(instants, values, step):
    """First instant after which every value stays within tolerance of the final one."""
    try:
        last_step = measure.still(values, step)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"final state not reached: {error}") from None
    final = float(values[-1])
    outside = np.nonzero(np.abs(values - final) > TOLERANCE * abs(final))[0]
    if outside.size == 0:
        return float(instants[0]), final, last_step
    return float(instants[outside[-1] + 1]), final, last_step


def main():
    folder = results.run_folder()
    found = results.figures(folder / "run.log")
    ramp_end, period, supply, input_diff = results.need(found, "ramp_end_s", "read_period_s", "supply_v", "input_diff_v")
    time, data = results.wrdata(folder / "startup.txt", 18)
    current, p1 = data[:, 0], data[:, 1]
    ends = measure.crossings(time, p1, supply / 2, rising=False)
    ends = ends[ends > ramp_end + period]
    if ends.size < measure.SLOPE_PERIODS + 2:
        raise measure.MeasureError(f"{ends.size} clock periods after the ramp, too few to show a final state")

    # supply current, averaged over each period
    averages = []
    for start, stop in zip(ends[:-1], ends[1:]):
        window = (time >= start) & (time < stop)
        averages.append(np.trapezoid(current[window], time[window]) / (stop - start))
    averages = np.abs(np.array(averages))
    worst, final_current, _ = settle_time(ends[1:], averages, CURRENT_STEP * averages[-1])
    print(f"bias_settle_us = {(worst - ramp_end) * 1e6:.3f}")
    print(f"final_current_ma = {final_current * 1e3:.4f}")

    # each stage's output common mode at the end of its hold, before the next stage decides
    steps = []
    for stage in range(1, 9):
        outp, outn = data[:, 2 * stage], data[:, 2 * stage + 1]
        reads = ends - READ_BEFORE if stage % 2 == 0 else ends + period / 2 - READ_BEFORE
        reads = reads[reads < time[-1]]
        common = np.interp(reads, time, (outp + outn) / 2)
        when, final, last_step = settle_time(reads, common, CM_STEP_V)
        held = float(np.interp(reads[-1], time, outp - outn))
        expected = input_diff * 2**stage
        print(f"stage{stage}_held_mv = {held * 1e3:.2f}")
        if abs(held - expected) > HELD_TOLERANCE * abs(expected):
            raise measure.MeasureError(
                f"stage {stage} holds {held * 1e3:.2f} mV against {expected * 1e3:.2f} mV: not the input meant")
        steps.append(last_step)
        print(f"stage{stage}_cm_v = {final:.4f}")
        print(f"stage{stage}_settle_us = {(when - ramp_end) * 1e6:.3f}")
        worst = max(worst, when)
    print(f"final_step_mv = {max(steps) * 1e3:.3f}")
    print(f"settle_us = {(worst - ramp_end) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
