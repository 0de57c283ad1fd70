# ===========================================================================
# backend_settle.py  Settled residue error of stages 2 to 8
# ===========================================================================
import sys
from dataclasses import dataclass

import numpy as np

from bamvik import measure, results

# The output may still move at the read, which is part of the settling error,
# so its move over the last 2 ns is printed and not judged.
FLAT_WINDOW = 2e-9
# Largest change a period between the last two repeats of the input pattern.
# Both error and common mode follow the previous residue, so each is compared
# with the same place in the pattern before.
ERROR_STEP_LSB = 0.01
CM_STEP_V = 1e-3
# a judged input must carry at least this share of the reference
SWING_SHARE = 0.75
SAMPLE_LEVEL = 0.7
SHARED = 5
PER_STAGE = 9


@dataclass(frozen=True)
class Stage:
    number: int
    column: int
    even: bool
    position: int
    stands_for: tuple


# Each judged stage, its first column in settle.txt, whether it samples in
# p2, its place in the chain after stage 1, and the stages that it judges.
STAGES = (
    Stage(2, SHARED, True, 1, (2,)),
    Stage(3, SHARED + PER_STAGE, False, 2, (3,)),
    Stage(4, SHARED + 2 * PER_STAGE, True, 3, (4, 5, 6, 7)),
    Stage(8, SHARED + 3 * PER_STAGE, False, 4, (8,)),
)


def weight(stage):
    return 2.0 ** (9 - stage)


def planned_sign(instant, change, period, pattern):
    """Sign of the stage-1 input at an instant: zero before the first change, then half a pattern each."""
    if instant < change:
        return 0
    phase = (instant - change) % (pattern * period)
    return 1 if phase < pattern * period / 2 else -1


def conversions(time, own_early, other_early, supply, after):
    """(sample, read) instants of every conversion after a time, read at the next stage's sample."""
    samples = measure.crossings(time, own_early, SAMPLE_LEVEL * supply, rising=False)
    reads = measure.crossings(time, other_early, SAMPLE_LEVEL * supply, rising=False)
    pairs = []
    for sample in samples[samples > after]:
        later = reads[reads > sample]
        if later.size == 0:
            break
        pairs.append((float(sample), float(later[0])))
    return pairs


def repeat_step(values, pattern):
    """Largest change a period between the last two repeats of the pattern."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 * pattern:
        raise measure.MeasureError(f"{values.size} values, two patterns of {pattern} needed")
    last = values[-2 * pattern:]
    return float(np.max(np.abs(last[pattern:] - last[:pattern]))) / pattern


def judge(time, data, stage, plan, supply):
    """Errors over vref, common modes, inputs and steps of a stage's last two patterns."""
    change, period, pattern = plan
    p1e, p2e, vrefp, vrefn = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    base = stage.column
    outp, outn = data[:, base], data[:, base + 1]
    dp, dn, dz = data[:, base + 2], data[:, base + 3], data[:, base + 4]
    bsp, bfp, bsn, bfn = (data[:, base + 5 + k] for k in range(4))
    sampled_input = (bsp + bfp - bsn - bfn) / 2
    output = outp - outn
    common = (outp + outn) / 2
    name = f"stage {stage.number}"

    # The summing-node switches open as the early phase falls through 0.7 of
    # the supply, which fixes the sampled charge; the next stage samples the
    # residue where its own early phase falls, the end of this hold.
    own, other = (p2e, p1e) if stage.even else (p1e, p2e)
    pairs = conversions(time, own, other, supply, change)
    if len(pairs) < 2 * pattern:
        raise measure.MeasureError(f"{name}: {len(pairs)} conversions, two patterns of {pattern} needed")
    pairs = pairs[-2 * pattern:]

    errors, commons, inputs, moves = [], [], [], []
    for index, (sample, read) in enumerate(pairs):
        vin = float(np.interp(sample, time, sampled_input))
        vref = float(np.interp(read, time, vrefp - vrefn))
        meant = planned_sign(sample - stage.position * period / 2, change, period, pattern)
        if np.sign(vin) != meant or abs(vin) < SWING_SHARE * vref:
            raise measure.MeasureError(f"{name} conversion {index}: sampled {vin:+.4f} V, "
                                       f"meant {meant:+d} x at least {SWING_SHARE * vref:.3f} V")
        controls = [float(np.interp(read, time, wave)) > supply / 2 for wave in (dp, dn, dz)]
        if sum(controls) != 1:
            raise measure.MeasureError(f"{name} conversion {index}: DAC controls {controls}")
        applied = (1, -1, 0)[controls.index(True)]
        if applied != meant:
            raise measure.MeasureError(f"{name} conversion {index}: D {applied:+d}, meant {meant:+d}")

        ideal = 2 * vin - applied * vref
        final = float(np.interp(read, time, output))
        moved = final - float(np.interp(read - FLAT_WINDOW, time, output))
        moves.append(abs(moved) / vref * weight(stage.number))
        errors.append((final - ideal) / vref)
        commons.append(float(np.interp(read, time, common)))
        inputs.append(vin)
        print(f"{name} conversion {index}: vin {vin:+.4f} V, D {applied:+d}, ideal {ideal:+.4f} V, "
              f"error {(final - ideal) * 1e3:+.3f} mV, last 2 ns {moved * 1e3:+.3f} mV, "
              f"common mode {commons[-1]:.4f} V")

    error_step = repeat_step(errors, pattern) * weight(stage.number)
    cm_step = repeat_step(commons, pattern)
    if error_step > ERROR_STEP_LSB:
        raise measure.MeasureError(f"{name}: error still moving, {error_step:.4f} LSB a period "
                                   f"against {ERROR_STEP_LSB} LSB")
    if cm_step > CM_STEP_V:
        raise measure.MeasureError(f"{name}: common mode still moving, {cm_step * 1e3:.3f} mV a period "
                                   f"against {CM_STEP_V * 1e3:.3f} mV")
    return {"share": abs(measure.worst(errors)), "error_step_lsb": error_step, "cm_step": cm_step,
            "cm": commons, "input": min(abs(value) for value in inputs), "moved_lsb": max(moves),
            "first": pairs[0][0]}


def release(time, pre, supply):
    """Instant where the bias detector releases the OTA preset."""
    falls = measure.crossings(time, pre, supply / 2, rising=False)
    if falls.size != 1:
        raise measure.MeasureError(f"the preset fell {falls.size} times, once expected")
    return float(falls[0])


def main():
    folder = results.run_folder()
    found = results.figures(folder / "run.log")
    ramp_end, period, periods, pattern, change, level, supply = results.need(
        found, "ramp_end_s", "read_period_s", "periods", "pattern_periods", "input_change_s",
        "input_level_v", "supply_v")
    time, data = results.wrdata(folder / "settle.txt", SHARED + PER_STAGE * len(STAGES))
    pattern = int(pattern)
    released = release(time, data[:, 4], supply)
    print(f"release_us = {(released - ramp_end) * 1e6:.3f}")
    print(f"input_v = {level:.3f}")

    worst = 0.0
    for stage in STAGES:
        result = judge(time, data, stage, (change, period, pattern), supply)
        if result["first"] < released:
            raise measure.MeasureError(f"stage {stage.number}: judged before the preset was released")
        print(f"stage{stage.number}_error_pct = {result['share'] * 100:.4f}")
        print(f"stage{stage.number}_input_v = {result['input']:.4f}")
        print(f"stage{stage.number}_cm_v = {max(result['cm']):.4f}")
        print(f"stage{stage.number}_cm_step_mv = {result['cm_step'] * 1e3:.3f}")
        print(f"stage{stage.number}_error_step_lsb = {result['error_step_lsb']:.4f}")
        print(f"stage{stage.number}_last_2ns_lsb = {result['moved_lsb']:.4f}")
        for number in stage.stands_for:
            figure = result["share"] * weight(number)
            print(f"stage{number}_lsb = {figure:.4f}")
            worst = max(worst, figure)
    print(f"periods_run = {periods:.0f}")
    print(f"error_lsb = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"backend_settle: {error}", file=sys.stderr)
        sys.exit(1)
