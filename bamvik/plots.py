# ===========================================================================
# plots.py  Datasheet figures from bench run folders
# ===========================================================================
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from bamvik import measure  # noqa: E402
from bamvik import results  # noqa: E402
from bamvik.post.converter_sine import CONVERSIONS, CYCLES, LSB, read_codes, sampled_input  # noqa: E402


def sine(folder, output, label):
    folder = Path(folder)
    codes, _, _ = read_codes(folder)
    fit, _, _ = measure.sine_fit(codes, CYCLES)
    vin, instants = sampled_input(folder)
    time, inputs = results.wrdata(folder / "inputs.txt", 2)
    shown = (time > instants[0] - 1e-7) & (time < instants[-1] + 1e-7)

    figure, (stimulus, top, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.4),
                                                   gridspec_kw={"height_ratios": [1.2, 2, 1]})
    stimulus.plot(time[shown] * 1e6, (inputs[shown, 0] - inputs[shown, 1]) * 1e3, linewidth=0.8)
    stimulus.plot(instants * 1e6, vin * LSB * 1e3, "o", markersize=2.5, label="judged samples")
    stimulus.set_xlabel("time (us)")
    stimulus.set_ylabel("vinp - vinn (mV)")
    stimulus.legend(loc="upper right", fontsize=8)
    stimulus.set_title(f"64-conversion sine, {label}")

    index = np.arange(CONVERSIONS)
    top.plot(index, codes, "o", markersize=3, label="dout")
    top.plot(index, fit, "-", linewidth=0.8, label="fitted sine")
    top.set_ylabel("code")
    top.legend(loc="upper right", fontsize=8)
    bottom.sharex(top)
    bottom.stem(index, codes - fit, basefmt=" ")
    bottom.axhline(3, color="grey", linewidth=0.6, linestyle="--")
    bottom.axhline(-3, color="grey", linewidth=0.6, linestyle="--")
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("conversion")
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def test_mode(folder, output, label):
    from bamvik import replay
    from bamvik.benches import test_mode as bench

    folder = Path(folder)
    steps = bench.plan()
    time, data = results.wrdata(folder / "stage1.txt", 8)
    vin = data[:, 0] - data[:, 1]
    ends = bench.sample_ends(len(steps))
    sampled = np.interp(ends, time, vin)
    first = ends[0] + bench.LATENCY * bench.PERIOD
    reads = [round((first + index * bench.PERIOD) * 1e12) for index in range(len(steps))]
    words = replay.words_at(replay.read_changes(folder / "logic_words.txt"), reads)

    figure, (stimulus, levels, backend) = plt.subplots(3, 1, figsize=(6.4, 6.4))
    shown = time > ends[0] - 2 * bench.PERIOD
    stimulus.plot(time[shown] * 1e6, vin[shown] * 1e3, linewidth=0.8)
    stimulus.plot(ends * 1e6, sampled * 1e3, "o", markersize=2.5, label="judged samples")
    stimulus.set_xlabel("time (us)")
    stimulus.set_ylabel("vinp - vinn (mV)")
    stimulus.legend(loc="upper right", fontsize=8)
    stimulus.set_title(f"test mode, {label}", fontsize=10)

    index = np.arange(len(steps))
    for step, marker, name in ((None, "x", "free"), (0, "o", "forced D = 0"),
                               (1, "^", "forced D = +1"), (-1, "v", "forced D = -1")):
        chosen = np.array([item[0] == step for item in steps])
        offset = np.sign(sampled[chosen]) * 0.1
        levels.plot(index[chosen], (sampled[chosen] - offset) / LSB, marker, markersize=4, label=name)
        backend.plot(index[chosen], words[chosen, 1], marker, markersize=4, label=name)
    levels.set_ylabel("sampled - (+-100 mV) (LSB)")
    levels.set_ylim(-0.7, 1.0)
    levels.legend(loc="upper center", fontsize=7, ncol=4)
    backend.set_ylabel("backend word")
    backend.set_xlabel("conversion")
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main():
    parser = argparse.ArgumentParser(description="datasheet figures")
    parser.add_argument("kind", choices=["sine", "test_mode"])
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--label", default="")
    arguments = parser.parse_args()
    {"sine": sine, "test_mode": test_mode}[arguments.kind](arguments.folder, arguments.output, arguments.label)


if __name__ == "__main__":
    main()
