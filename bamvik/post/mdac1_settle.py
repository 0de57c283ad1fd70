# ===========================================================================
# mdac1_settle.py  Stage-1 residue error 30 ns into hold
# ===========================================================================
import sys

import numpy as np

from bamvik import measure, results

LSB = 0.8 / 1024
SETTLE = 30e-9


def main():
    folder = results.run_folder()
    found = results.figures(folder / "run.log")
    first, period, count, supply = results.need(
        found, "first_sample_s", "read_period_s", "conversions", "supply_v")
    time, data = results.wrdata(folder / "settle.txt", 14)
    vinp, vinn, o1p, o1n, p1e, p2, hi1, lo1, vrefp, vrefn, csp, cfp, csn, cfn = data.T
    # The ideal residue takes the input as sampled on the bottom plates, so
    # the tracking delay of the input switch is not counted as error.
    sampled_input = (csp + cfp - csn - cfn) / 2
    # The summing-node switches (NMOS at about 0.3 V) open as p1e falls
    # through about 0.7 of the supply, which fixes the sampled charge.
    samples = measure.crossings(time, p1e, 0.7 * supply, rising=False)
    holds = measure.crossings(time, p2, supply / 2, rising=True)

    errors, shares = [], []
    for index in range(int(count)):
        sampled = measure.next_edge(samples, first + index * period - period / 4)
        hold = measure.next_edge(holds, sampled)
        read = hold + SETTLE
        vin = np.interp(sampled, time, sampled_input)
        pin = np.interp(sampled, time, vinp - vinn)
        high = np.interp(read, time, hi1) > supply / 2
        low = np.interp(read, time, lo1) > supply / 2
        step = measure.decision(high, low)
        vref = np.interp(read, time, vrefp - vrefn)
        ideal = 2 * vin - step * vref
        error = np.interp(read, time, o1p - o1n) - ideal
        note = "over range, not judged" if abs(vin) > 1.05 * vref else ""
        print(f"conversion {index}: vin {vin:+.4f} V (pins {pin:+.4f} V), D {step:+d}, ideal {ideal:+.4f} V, "
              f"error {error * 1e3:+.3f} mV {note}")
        if not note:
            errors.append(error / 2 / LSB)
            shares.append(error / ideal * 100)
    if not errors:
        raise measure.MeasureError("no conversion in range")
    print(f"error_lsb = {abs(measure.worst(errors)):.4f}")
    print(f"error_share_pct = {abs(measure.worst(shares)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"mdac1_settle: {error}", file=sys.stderr)
        sys.exit(1)
