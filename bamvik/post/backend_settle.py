# ===========================================================================
# backend_settle.py  Residue error of stages 2 to 8 at hold end
# ===========================================================================
import sys

import numpy as np

from bamvik import measure, results

LSB = 0.8 / 1024
# the last stretch of each hold that must be flat, as a share of the limit
FLAT_WINDOW = 2e-9
FLAT_SHARE = 0.25
LIMIT_LSB = 0.1
INPUT_TOLERANCE = 0.005

# chain, its first column in settle.txt, whether it samples in p2, and the
# stages that it stands for
CHAINS = [
    ("stage2", 0, True, (2,)),
    ("stage3", 1, False, (3,)),
    ("stage4to7", 2, True, (4, 5, 6, 7)),
    ("stage8", 3, True, (8,)),
]


def judge(time, data, chain, even, stages, levels, start, supply):
    p1e, p2e, vrefp, vrefn = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    outp, outn = data[:, 4 + 2 * chain], data[:, 5 + 2 * chain]
    dp, dn, dz = (data[:, 12 + 3 * chain + k] for k in range(3))
    bsp, bfp, bsn, bfn = (data[:, 24 + 4 * chain + k] for k in range(4))
    sampled_input = (bsp + bfp - bsn - bfn) / 2
    output = outp - outn

    # The summing-node switches open as the early phase falls through about
    # 0.7 of the supply, which fixes the sampled charge. The next stage
    # samples the residue at its own early phase's fall, the end of this
    # stage's hold.
    own, other = (p2e, p1e) if even else (p1e, p2e)
    samples = measure.crossings(time, own, 0.7 * supply, rising=False)
    samples = samples[samples > start]
    reads = measure.crossings(time, other, 0.7 * supply, rising=False)
    if samples.size < len(levels):
        raise measure.MeasureError(f"{stages[0]}: {samples.size} samples after the preamble")

    errors, commons = [], []
    for index, (level, step) in enumerate(levels):
        sampled = samples[index]
        read = measure.next_edge(reads, sampled)
        vin = float(np.interp(sampled, time, sampled_input))
        if abs(vin - level) > INPUT_TOLERANCE:
            raise measure.MeasureError(f"{stages[0]} conversion {index}: sampled {vin:+.4f} V, "
                                       f"meant {level:+.4f} V")
        controls = [float(np.interp(read, time, wave)) > supply / 2 for wave in (dp, dn, dz)]
        if sum(controls) != 1:
            raise measure.MeasureError(f"{stages[0]} conversion {index}: DAC controls {controls}")
        applied = (1, -1, 0)[controls.index(True)]
        if applied != step:
            raise measure.MeasureError(f"{stages[0]} conversion {index}: D {applied:+d}, meant {step:+d}")
        vref = float(np.interp(read, time, vrefp - vrefn))
        ideal = 2 * vin - applied * vref
        final = float(np.interp(read, time, output))
        moved = final - float(np.interp(read - FLAT_WINDOW, time, output))
        error = final - ideal
        common = float(np.interp(read, time, (outp + outn) / 2))
        print(f"{stages[0]} conversion {index}: vin {vin:+.4f} V, D {applied:+d}, ideal {ideal:+.4f} V, "
              f"error {error * 1e3:+.3f} mV, last 2 ns {moved * 1e3:+.3f} mV, common mode {common:.4f} V")
        weight = 2 ** (9 - stages[0]) / vref
        if abs(moved) * weight > FLAT_SHARE * LIMIT_LSB:
            raise measure.MeasureError(f"{stages[0]} conversion {index}: output still moving at hold end")
        errors.append(error / vref)
        commons.append(common)
    return abs(measure.worst(errors)), commons


def main():
    folder = results.run_folder()
    found = results.figures(folder / "run.log")
    even_change, odd_change, period, preamble, count, small, full, low, supply = results.need(
        found, "even_change_s", "odd_change_s", "read_period_s", "preamble_periods", "conversions",
        "small_conversion", "level_full_v", "level_small_v", "supply_v")
    time, data = results.wrdata(folder / "settle.txt", 40)

    # judged conversions alternate in sign; two of them take the small level
    levels = []
    for index in range(int(count)):
        sign = 1 if (int(preamble) + index) % 2 == 0 else -1
        if index in (int(small), int(small) + 1):
            levels.append((sign * low, 0))
        else:
            levels.append((sign * full, sign))
    if {step for _, step in levels} != {-1, 0, 1}:
        raise measure.MeasureError("the judged conversions do not cover every D")

    worst = 0.0
    for name, chain, even, stages in CHAINS:
        # the first judged sample follows the input change that ends the preamble
        start = (even_change if even else odd_change) + int(preamble) * period
        share, commons = judge(time, data, chain, even, stages, levels, start, supply)
        for stage in stages:
            figure = share * 2 ** (9 - stage)
            print(f"stage{stage}_lsb = {figure:.4f}")
            worst = max(worst, figure)
        print(f"{name}_error_pct = {share * 100:.4f}")
        print(f"{name}_cm_mv = {max(commons) * 1e3:.1f}")
        print(f"{name}_cm_low_mv = {min(commons) * 1e3:.1f}")
    print(f"error_lsb = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"backend_settle: {error}", file=sys.stderr)
        sys.exit(1)
