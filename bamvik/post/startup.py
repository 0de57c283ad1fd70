# ===========================================================================
# startup.py  Start-up time from the end of the supply ramp
# ===========================================================================
import sys

import numpy as np

from bamvik import measure, results

TOLERANCE = 0.02
FINAL_PERIODS = 4


def settle_time(instants, values, tolerance):
    """First instant after which every value stays within tolerance of the final one."""
    final = np.mean(values[-FINAL_PERIODS:])
    outside = np.nonzero(np.abs(values - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return float(instants[0]), final
    if outside[-1] >= len(values) - FINAL_PERIODS:
        raise measure.MeasureError("still moving at the end of the run")
    return float(instants[outside[-1] + 1]), final


def main():
    folder = results.run_folder()
    found = results.figures(folder / "run.log")
    ramp_end, period, supply = results.need(found, "ramp_end_s", "read_period_s", "supply_v")
    time, data = results.wrdata(folder / "startup.txt", 18)
    current, p1 = data[:, 0], data[:, 1]
    ends = measure.crossings(time, p1, supply / 2, rising=False)
    ends = ends[ends > ramp_end + period]
    if ends.size < 2 * FINAL_PERIODS:
        raise measure.MeasureError("too few clock periods after the ramp")

    # supply current, averaged over each period
    averages = []
    for start, stop in zip(ends[:-1], ends[1:]):
        window = (time >= start) & (time < stop)
        averages.append(np.trapezoid(current[window], time[window]) / (stop - start))
    worst, _ = settle_time(ends[1:], np.abs(np.array(averages)), TOLERANCE)
    print(f"bias_settle_us = {(worst - ramp_end) * 1e6:.3f}")

    # each stage's output common mode at the end of its hold, 0.5 ns before its phase falls
    for stage in range(1, 9):
        outp, outn = data[:, 2 * stage], data[:, 2 * stage + 1]
        reads = ends - 0.5e-9 if stage % 2 == 0 else ends + period / 2 - 0.5e-9
        reads = reads[reads < time[-1]]
        common = np.interp(reads, time, (outp + outn) / 2)
        when, final = settle_time(reads, common, TOLERANCE)
        print(f"stage{stage}_cm_v = {final:.4f}")
        print(f"stage{stage}_settle_us = {(when - ramp_end) * 1e6:.3f}")
        worst = max(worst, when)
    print(f"settle_us = {(worst - ramp_end) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
