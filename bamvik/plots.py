# ===========================================================================
# plots.py  Datasheet figures from bench run folders
# ===========================================================================
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from bamvik import measure, results, words  # noqa: E402
from bamvik.post.converter_sine import CONVERSIONS, CYCLES  # noqa: E402


def sine(folder, output, label):
    folder = Path(folder)
    found = results.figures(folder / "run.log")
    first, period, supply = results.need(found, "read_first_s", "read_period_s", "supply_v")
    time, bits = results.wrdata(folder / "dout.txt", 11)
    codes = words.read_words(time, bits[:, :10], first, period, CONVERSIONS, supply)
    fit, _, _ = measure.sine_fit(codes, CYCLES)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    index = np.arange(CONVERSIONS)
    top.plot(index, codes, "o", markersize=3, label="dout")
    top.plot(index, fit, "-", linewidth=0.8, label="fitted sine")
    top.set_ylabel("code")
    top.set_title(f"64-conversion sine, {label}")
    top.legend(loc="upper right", fontsize=8)
    bottom.stem(index, codes - fit, basefmt=" ")
    bottom.axhline(3, color="grey", linewidth=0.6, linestyle="--")
    bottom.axhline(-3, color="grey", linewidth=0.6, linestyle="--")
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("conversion")
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main():
    parser = argparse.ArgumentParser(description="datasheet figures")
    parser.add_argument("kind", choices=["sine"])
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--label", default="")
    arguments = parser.parse_args()
    sine(arguments.folder, arguments.output, arguments.label)


if __name__ == "__main__":
    main()
