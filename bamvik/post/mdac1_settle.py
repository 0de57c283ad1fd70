# ===========================================================================
# mdac1_settle.py  Stage-1 residue error 30 ns into hold
# ===========================================================================
import sys

import numpy as np

from bamvik import measure, results

LSB = 0.8 / 1024
SETTLE = 30e-9
OVER_RANGE = 1.05

# The output must drift by less than this over the last DRIFT_SPAN before the
# read, input-referred, or the figure is read on a moving output.
DRIFT_SPAN = 2e-9
DRIFT_LIMIT_LSB = 0.05


def applied_decision(time, at, dp, dn, dz, supply):
    """D from the DAC controls that stage 1 actually drove; exactly one is high."""
    high = [np.interp(at, time, wave) > supply / 2 for wave in (dp, dn, dz)]
    if sum(high) != 1:
        raise measure.MeasureError(f"DAC controls at {at:.4e} s are not one-hot: dp dn dz = {high}")
    return (1, -1, 0)[high.index(True)]


def coverage(conversions):
    """Fail unless the run judged the inputs that the bench is meant to judge."""
    signs = [np.sign(item["vin"]) for item in conversions]
    if any(sign == 0 for sign in signs) or any(a == b for a, b in zip(signs, signs[1:])):
        raise measure.MeasureError(f"sampled inputs do not alternate in sign: {signs}")
    over = [index for index, item in enumerate(conversions) if item["over"]]
    if not over:
        raise measure.MeasureError("no over-range conversion")
    for index in over:
        if index + 1 >= len(conversions) or conversions[index + 1]["over"]:
            raise measure.MeasureError(f"conversion {index + 1}, after the over-range one, is not judged")
    judged = {item["step"] for item in conversions if not item["over"]}
    if judged != {1, 0, -1}:
        raise measure.MeasureError(f"judged conversions cover D = {sorted(judged)}, not +1, 0 and -1")


def stage_model(conversions):
    """Least-squares gain and DAC step of residue = gain vin - D step + offset."""
    vin = np.array([item["vin"] for item in conversions])
    step = np.array([item["step"] for item in conversions], dtype=float)
    residue = np.array([item["residue"] for item in conversions])
    basis = np.column_stack([vin, -step, np.ones_like(vin)])
    (gain, dac_step, offset), *_ = np.linalg.lstsq(basis, residue, rcond=None)
    return gain, dac_step, offset


def main():
    folder = results.run_folder()
    found = results.figures(folder / "run.log")
    start, period, count, supply = results.need(
        found, "preamble_s", "read_period_s", "conversions", "supply_v")
    time, data = results.wrdata(folder / "settle.txt", 17)
    (vinp, vinn, o1p, o1n, p1e, p2, hi1, lo1, vrefp, vrefn,
     csp, cfp, csn, cfn, dp1, dn1, dz1) = data.T
    output = o1p - o1n

    # The ideal residue takes the input as sampled on the bottom plates, so
    # the tracking delay of the input switch is not counted as error.
    sampled_input = (csp + cfp - csn - cfn) / 2

    # The summing-node switches (NMOS at about 0.3 V) open as p1e falls
    # through about 0.7 of the supply, which fixes the sampled charge.
    samples = measure.crossings(time, p1e, 0.7 * supply, rising=False)
    holds = measure.crossings(time, p2, supply / 2, rising=True)

    conversions = []
    for index in range(int(count)):
        sampled = measure.next_edge(samples, start + index * period + period / 4)
        hold = measure.next_edge(holds, sampled)
        read = hold + SETTLE
        if read > time[-1]:
            raise measure.MeasureError(f"conversion {index} is read after the record ends")
        vin = float(np.interp(sampled, time, sampled_input))
        pin = float(np.interp(sampled, time, vinp - vinn))
        step = applied_decision(time, read, dp1, dn1, dz1, supply)
        vref = float(np.interp(read, time, vrefp - vrefn))
        ideal = 2 * vin - step * vref
        residue = float(np.interp(read, time, output))
        error = residue - ideal
        drift = residue - float(np.interp(read - DRIFT_SPAN, time, output))
        over = abs(vin) > OVER_RANGE * vref
        conversions.append(dict(vin=vin, step=step, residue=residue, ideal=ideal, error=error,
                                drift=drift, over=over))
        note = "over range, not judged" if over else ""
        print(f"conversion {index}: vin {vin:+.4f} V (pins {pin:+.4f} V), D {step:+d}, ideal {ideal:+.4f} V, "
              f"error {error * 1e3:+.3f} mV, drift {drift / 2 / LSB:+.4f} LSB {note}")

    judged = [item for item in conversions if not item["over"]]
    if not judged:
        raise measure.MeasureError("no conversion in range")
    coverage(conversions)
    moving = [index for index, item in enumerate(conversions)
              if not item["over"] and abs(item["drift"]) / 2 / LSB > DRIFT_LIMIT_LSB]
    if moving:
        raise measure.MeasureError(f"output still moving at the read instant in conversions {moving}")

    gain, dac_step, offset = stage_model(judged)
    print(f"error_lsb = {abs(measure.worst([item['error'] / 2 / LSB for item in judged])):.4f}")
    print(f"error_share_pct = {abs(measure.worst([item['error'] / item['ideal'] * 100 for item in judged])):.4f}")
    print(f"drift_lsb = {abs(measure.worst([item['drift'] / 2 / LSB for item in judged])):.4f}")
    print(f"stage_gain = {gain:.5f}")
    print(f"dac_step_v = {dac_step:.5f}")
    print(f"residue_offset_mv = {offset * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"mdac1_settle: {error}", file=sys.stderr)
        sys.exit(1)
