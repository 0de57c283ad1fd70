# ===========================================================================
# ota1_gain.py  Stage-1 OTA gain from settled holds
# ===========================================================================
import sys

import numpy as np

from bamvik import measure, results

# Settled window before each hold ends. It closes before the clock edge
# that ends the hold, because the clock generator's first gates kick the
# summing nodes by several microvolts about 1 ns ahead of the hold phase's
# own fall. The deck's clock rises at whole periods after the preamble.
WINDOW = 0.5e-9
GUARD = 0.3e-9

# A repeated input must give back its hold to these shares of the swing
# between the two inputs, or the amplifier is still moving.
REPEAT_OUT = 0.01
REPEAT_ERR = 0.05
INPUT_TOLERANCE = 0.1

# The gains of the two pairs of holds must agree to this, because the output
# common mode still drifts slowly after the CMFB preset is released.
PAIR_DB = 0.1


def check_zero_decision(time, dp, dn, dz, start, stop, supply, index):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError(f"hold {index}: fewer than three points of the DAC controls in the window")
    high = [bool(np.all(wave[inside] > supply / 2)) for wave in (dp, dn, dz)]
    low = [bool(np.all(wave[inside] < supply / 2)) for wave in (dp, dn, dz)]
    if not (low[0] and low[1] and high[2]):
        raise measure.MeasureError(f"hold {index}: the sub-ADC did not apply D = 0 through the window "
                                   f"(dp dn dz high throughout: {high}, low throughout: {low})")


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError(f"fewer than three points between {start:.4e} and {stop:.4e} s")
    return float(np.mean(value[inside]))


def main():
    folder = results.run_folder()
    found = results.figures(folder / "run.log")
    start, period, count, supply, vin1, vin2 = results.need(
        found, "preamble_s", "read_period_s", "conversions", "supply_v", "vin1_v", "vin2_v")
    time, data = results.wrdata(folder / "gain.txt", 13)
    voutp, voutn, sump, sumn, p1e, p2, csp, cfp, csn, cfn, dp1, dn1, dz1 = data.T
    output = voutp - voutn
    error = sump - sumn
    sampled_input = (csp + cfp - csn - cfn) / 2

    samples = measure.crossings(time, p1e, 0.7 * supply, rising=False)
    rises = measure.crossings(time, p2, supply / 2, rising=True)
    falls = measure.crossings(time, p2, supply / 2, rising=False)
    meant = [vin1, vin2, vin1]
    if int(count) != len(meant):
        raise measure.MeasureError(f"the deck ran {count:g} conversions, the post reads {len(meant)}")

    vout, verr = [], []
    for index, level in enumerate(meant):
        sampled = measure.next_edge(samples, start + index * period + period / 4)
        hold = measure.next_edge(rises, sampled)
        fall = measure.next_edge(falls, hold)
        end = start + (index + 1) * period
        if not hold < end < fall:
            raise measure.MeasureError(f"hold {index}: the clock edge at {end:.4e} s is not inside the hold")
        vin = float(np.interp(sampled, time, sampled_input))
        if abs(vin - level) > INPUT_TOLERANCE * abs(level):
            raise measure.MeasureError(f"conversion {index} sampled {vin * 1e3:+.3f} mV, not {level * 1e3:+.3f} mV")
        opens, closes = end - GUARD - WINDOW, end - GUARD
        check_zero_decision(time, dp1, dn1, dz1, opens, closes, supply, index)
        vout.append(window_mean(time, output, opens, closes))
        verr.append(window_mean(time, error, opens, closes))
        common = window_mean(time, (voutp + voutn) / 2, opens, closes)
        print(f"hold {index}: vin {vin * 1e3:+.3f} mV, vout {vout[-1] * 1e3:+.4f} mV, "
              f"verr {verr[-1] * 1e6:+.4f} uV, output common mode {common:.4f} V")

    swing_out = abs(vout[1] - vout[0])
    swing_err = abs(verr[1] - verr[0])
    if abs(vout[2] - vout[0]) > REPEAT_OUT * swing_out or abs(verr[2] - verr[0]) > REPEAT_ERR * swing_err:
        raise measure.MeasureError("the repeated input does not return its hold: still moving")

    pairs = [measure.to_db(measure.gain_slope(vout[index:index + 2], verr[index:index + 2]))
             for index in (0, 1)]
    print(f"first_pair_gain_db = {pairs[0]:.3f}")
    print(f"second_pair_gain_db = {pairs[1]:.3f}")
    if abs(pairs[1] - pairs[0]) > PAIR_DB:
        raise measure.MeasureError(f"the two pairs of holds read {pairs[0]:.3f} and {pairs[1]:.3f} dB: still moving")

    gain = measure.gain_slope(vout, verr)
    print(f"repeat_uv = {abs(verr[2] - verr[0]) * 1e6:.4f}")
    print(f"gain = {gain:.1f}")
    print(f"gain_db = {measure.to_db(gain):.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"ota1_gain: {error}", file=sys.stderr)
        sys.exit(1)
