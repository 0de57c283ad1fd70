# ===========================================================================
# converter_sine.py  Code error of the converter sine
# ===========================================================================
import sys

import numpy as np

from bamvik import measure, replay, results

CONVERSIONS = 64
CYCLES = 7
LATENCY = 5
LSB = 0.8 / 1024
STARTED_SHARE = 0.02
STARTED_PERIODS = 4


def read_codes(folder):
    """Output words of the run: the RTL in Icarus on the recorded stage codes."""
    found = results.figures(folder / "run.log")
    first, period, supply = results.need(found, "read_first_s", "read_period_s", "supply_v")
    time, signals = results.wrdata(folder / "codes.txt", len(replay.INPUTS))
    checked = replay.check_captured(time, signals, supply)
    changes = replay.run(replay.events(time, signals, supply), folder)
    instants = np.rint((first + period * np.arange(CONVERSIONS) - time[0]) * 1e12).astype(int)
    if instants[-1] > (time[-1] - time[0]) * 1e12:
        raise measure.MeasureError("read instants fall outside the record")
    words = replay.words_at(changes, instants)
    return words[:, 0], words[:, 2], checked


def sampled_input(folder):
    """Differential input in LSB at the clock's falling edge that ends each sample."""
    found = results.figures(folder / "run.log")
    first, period = results.need(found, "read_first_s", "read_period_s")
    time, inputs = results.wrdata(folder / "inputs.txt", 2)
    instants = first - LATENCY * period + period * np.arange(CONVERSIONS)
    if instants[0] < time[0]:
        raise measure.MeasureError("sampling instants fall outside the record")
    return np.interp(instants, time, inputs[:, 0] - inputs[:, 1]) / LSB, instants


def started_up(folder):
    """Largest share by which a stage's common mode at the first sample differs from its final value.

    Each stage is read 0.5 ns before the end of its hold. A stage's common
    mode moves with its D, by up to 18 mV at stage 3 cold, so each hold is
    compared with the hold 64 periods later, which converts the same input:
    the mean of the STARTED_PERIODS holds up to the first judged sample must
    lie within the start-up row's 2 % of the mean of the same holds 64
    periods on.
    """
    found = results.figures(folder / "run.log")
    first, period, supply = results.need(found, "read_first_s", "read_period_s", "supply_v")
    time, data = results.wrdata(folder / "stages.txt", 17)
    first_sample = first - LATENCY * period
    ends = measure.crossings(time, data[:, 0], supply / 2, rising=False)
    worst = 0.0
    for stage in range(1, 9):
        reads = ends - 0.5e-9 if stage % 2 == 0 else ends + period / 2 - 0.5e-9
        reads = reads[reads < time[-1]]
        if np.any(np.abs(np.diff(reads) - period) > 0.01 * period):
            raise measure.MeasureError(f"stage {stage}: holds are not one period apart")
        common = np.interp(reads, time, (data[:, 2 * stage - 1] + data[:, 2 * stage]) / 2)
        last = int(np.count_nonzero(reads < first_sample)) - 1
        if last + 1 < STARTED_PERIODS or last + CONVERSIONS >= common.size:
            raise measure.MeasureError(f"stage {stage}: too few holds around the first sample")
        start = common[last + 1 - STARTED_PERIODS:last + 1].mean()
        final = common[last + 1 - STARTED_PERIODS + CONVERSIONS:last + 1 + CONVERSIONS].mean()
        share = abs(start - final) / final
        if share > STARTED_SHARE:
            raise measure.MeasureError(f"stage {stage} common mode still {share:.1%} from its final "
                                       f"{final:.4f} V at the first sample")
        worst = max(worst, share)
    return worst


def main():
    folder = results.run_folder()
    started = started_up(folder)
    codes, forced, checked = read_codes(folder)
    if forced.any():
        raise measure.MeasureError("words tagged as forced in a normal conversion")
    _, amplitude, offset = measure.sine_fit(codes, CYCLES)

    # The words must follow the input as sampled, a period off shifts the
    # phase by 0.69 rad.
    vin, _ = sampled_input(folder)
    _, input_amplitude, _ = measure.sine_fit(vin, CYCLES)
    lag = measure.sine_phase(codes, CYCLES) - measure.sine_phase(vin, CYCLES)
    lag = (lag + np.pi) % (2 * np.pi) - np.pi
    if abs(lag) > 0.3 or not 0.9 < amplitude / input_amplitude < 1.1:
        raise measure.MeasureError(f"the words do not follow the sampled input: phase {lag:.3f} rad, "
                                   f"amplitude {amplitude:.1f} against {input_amplitude:.1f} LSB")
    print("codes: " + " ".join(str(code) for code in codes))
    print(f"captured_edges = {checked}")
    print(f"startup_share_pct = {started * 100:.2f}")
    print(f"code_min = {codes.min()}")
    print(f"code_max = {codes.max()}")
    print(f"fit_amplitude_lsb = {amplitude:.3f}")
    print(f"fit_offset_lsb = {offset:.3f}")
    print(f"input_amplitude_lsb = {input_amplitude:.3f}")
    print(f"phase_lag_rad = {lag:.3f}")
    print(f"code_error_lsb = {measure.code_error(codes, CYCLES):.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"converter_sine: {error}", file=sys.stderr)
        sys.exit(1)
