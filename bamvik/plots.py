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


def bench_run(folder, table, columns, *names):
    """A run folder's waveform table and the figures that its deck printed."""
    folder = Path(folder)
    found = results.figures(folder / "run.log")
    time, data = results.wrdata(folder / table, columns)
    return time, data, results.need(found, *names)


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
    time, data = results.wrdata(folder / "inputs.txt", 2)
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


def startup(folder, output, label):
    from bamvik.post import startup as post

    time, data, (ramp_end, period, supply) = bench_run(folder, "startup.txt", 18, "ramp_end_s",
                                                       "read_period_s", "supply_v")
    ends = measure.crossings(time, data[:, 1], supply / 2, rising=False)
    ends = ends[ends > ramp_end + period]

    figure, (ramp, stages) = plt.subplots(2, 1, figsize=(6.4, 6.0), gridspec_kw={"height_ratios": [1, 2.4]})
    ramp.plot(time * 1e6, data[:, 1], linewidth=0.5, label="p1")
    ramp.plot(time * 1e6, -data[:, 0] * 1e3, linewidth=0.8, label="supply current (mA)")
    ramp.axvline(ramp_end * 1e6, color="grey", linewidth=0.6, linestyle="--")
    ramp.set_ylabel("V, mA")
    ramp.legend(loc="upper right", fontsize=7)
    ramp.set_title(f"start-up, {label}", fontsize=10)

    latest = ramp_end
    for stage in range(1, 9):
        outp, outn = data[:, 2 * stage], data[:, 2 * stage + 1]
        reads = ends - post.READ_BEFORE if stage % 2 == 0 else ends + period / 2 - post.READ_BEFORE
        reads = reads[reads < time[-1]]
        common = np.interp(reads, time, (outp + outn) / 2)
        name = f"stage {stage}"
        try:
            when, final, _ = post.settle_time(reads, common, post.CM_STEP_V)
            latest = max(latest, when)
        except measure.MeasureError:
            final, name = common[-1], f"stage {stage}, moving"
        line, = stages.plot(reads * 1e6, common, "o-", markersize=2, linewidth=0.6, label=name)
        stages.fill_between([reads[0] * 1e6, reads[-1] * 1e6], final * (1 - post.TOLERANCE),
                            final * (1 + post.TOLERANCE), color=line.get_color(), alpha=0.08)
    window = ends[-measure.SLOPE_PERIODS - 1] * 1e6
    stages.axvspan(window, time[-1] * 1e6, color="grey", alpha=0.15, label="final-state window")
    stages.axvline(latest * 1e6, color="black", linewidth=0.8, linestyle=":", label="within 2 %")
    stages.set_xlabel("time (us)")
    stages.set_ylabel("hold-end common mode (V)")
    stages.legend(loc="lower right", fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def bootstrap_stress(folder, output, label):
    from bamvik.post import bootstrap_stress as post

    folder = Path(folder)
    found = results.figures(folder / "run.log")
    judged_from, supply = results.need(found, "judged_from_s", "supply_v")
    time, data = results.wrdata(folder / "stress.txt", len(post.COLUMNS))
    wave = dict(zip(post.COLUMNS, data.T))
    edges = np.concatenate([measure.crossings(time, wave[phase], supply / 2, rising)
                            for phase in ("p1", "p1b") for rising in (True, False)])
    near = np.min(np.abs(time[:, None] - edges[None, :]), axis=1) < post.EDGE_S
    judged = (time >= judged_from) & ~near

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for axis, switch in zip(axes, ("xlo", "xhi")):
        port = post.BENCH_PORTS[switch]
        axis.plot(time * 1e9, wave[port[0]], linewidth=0.8, label="input")
        axis.plot(time * 1e9, wave[f"{switch}.gate"], linewidth=0.8, label="boosted gate")
        axis.plot(time * 1e9, wave[f"{switch}.mid"], linewidth=0.8, label="pull-down mid")
        axis.plot(time * 1e9, wave["p1"], linewidth=0.5, color="grey", label="p1")
        stress = wave[f"{switch}.gate"] - wave[port[0]]
        axis.plot(time[judged] * 1e9, stress[judged], ".", markersize=1, label="gate - input, judged")
        axis.axhline(supply * (1 + post.RAIL_ALLOWANCE), color="red", linewidth=0.6, linestyle="--")
        axis.set_ylabel("V")
        axis.set_title(f"{switch}, input {post.PLANNED[switch]} V, {label}", fontsize=9)
        axis.legend(loc="lower right", fontsize=6, ncol=3)
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def ota1_gain(folder, output, label):
    from bamvik.post import ota1_gain as post

    folder = Path(folder)
    found = results.figures(folder / "run.log")
    start, period, count, supply = results.need(found, "preamble_s", "read_period_s", "conversions", "supply_v")
    time, data = results.wrdata(folder / "gain.txt", 13)
    voutp, voutn, sump, sumn, p1e, p2, csp, cfp, csn, cfn = data.T[:10]
    sampled_input = (csp + cfp - csn - cfn) / 2
    ends = start + period * np.arange(1, int(count) + 1)
    opens, closes = ends - post.GUARD - post.WINDOW, ends - post.GUARD

    figure, (stimulus, outputs, error) = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=True)
    shown = time > start - 2 * period
    stimulus.plot(time[shown] * 1e9, sampled_input[shown] * 1e3, linewidth=0.8, label="sampled input")
    stimulus.plot(time[shown] * 1e9, p2[shown] * 20, linewidth=0.5, color="grey", label="p2 (x20)")
    stimulus.set_ylabel("mV")
    stimulus.legend(loc="upper right", fontsize=7)
    stimulus.set_title(f"stage-1 OTA gain, {label}", fontsize=10)
    outputs.plot(time[shown] * 1e9, (voutp - voutn)[shown] * 1e3, linewidth=0.8, label="voutp - voutn")
    outputs.set_ylabel("mV")
    error.plot(time[shown] * 1e9, (sump - sumn)[shown] * 1e6, linewidth=0.8, label="summing nodes")
    error.set_ylim(-10, 10)
    error.set_ylabel("uV")
    error.set_xlabel("time (ns)")
    for axis in (outputs, error):
        for low, high in zip(opens, closes):
            axis.axvspan(low * 1e9, high * 1e9, color="red", alpha=0.3)
        axis.legend(loc="upper right", fontsize=7)
    error.axvspan(opens[0] * 1e9, closes[0] * 1e9, color="red", alpha=0.3, label="judged windows")
    error.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def backend_settle(folder, output, label):
    from bamvik.post import backend_settle as post

    time, data, (period, change, supply, pattern) = bench_run(
        folder, "settle.txt", post.SHARED + post.PER_STAGE * len(post.STAGES),
        "read_period_s", "input_change_s", "supply_v", "pattern_periods")
    pattern = int(pattern)
    p1e, p2e = data[:, 0], data[:, 1]

    figure, axes = plt.subplots(len(post.STAGES), 1, figsize=(6.4, 7.2), sharex=True)
    for axis, stage in zip(axes, post.STAGES):
        base = stage.column
        residue = data[:, base] - data[:, base + 1]
        bsp, bfp, bsn, bfn = (data[:, base + 5 + k] for k in range(4))
        sampled = (bsp + bfp - bsn - bfn) / 2
        own, other = (p2e, p1e) if stage.even else (p1e, p2e)
        pairs = post.conversions(time, own, other, supply, change)[-2 * pattern:]
        reads = np.array([read for _, read in pairs])
        samples = np.array([sample for sample, _ in pairs])
        axis.plot(time * 1e6, residue, linewidth=0.6, label="output")
        axis.plot(time * 1e6, sampled, linewidth=0.6, label="sampled input")
        axis.plot(samples * 1e6, np.interp(samples, time, sampled), "o", markersize=2.5, label="judged samples")
        axis.plot(reads * 1e6, np.interp(reads, time, residue), "x", markersize=3.5, color="red",
                  label="judged reads")
        axis.set_ylabel(f"stage {stage.number} (V)")
        axis.legend(loc="upper left", fontsize=6, ncol=4)
    axes[0].set_title(f"backend settling, {label}", fontsize=10)
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def comparator_offset(folder, output, label):
    from bamvik.post import comparator_offset as post

    run, starts, steps, _ = post.read_run(Path(folder))
    time = run.time
    shown = [name for name in ("s3_hi", "s3_lo", "flash_f2")]
    chosen = [comparator for comparator in post.COMPARATORS if comparator.name in shown]

    figure, axes = plt.subplots(len(chosen) + 1, 1, figsize=(6.4, 7.2), sharex=True)
    for axis, comparator in zip(axes, chosen):
        chain = comparator.chain
        positive, negative = chain.inputs
        residue = run.wave[positive] - run.wave[negative]
        axis.plot(time * 1e6, residue * 1e3, linewidth=0.5, color="grey", label=f"{chain.stage}")
        for slot in post.search_slots(comparator, starts, steps):
            when = run.decision_time(chain, slot)
            above, _ = run.decided(comparator, when)
            axis.plot(when * 1e6, run.residue(chain, when) * 1e3, "^" if above else "v",
                      color="red" if above else "blue", markersize=4)
        axis.axhline(comparator.share * 0.4e3, color="black", linewidth=0.6, linestyle=":")
        axis.set_ylabel(f"{comparator.name} (mV)")
        axis.set_ylim(comparator.share * 400 - 160, comparator.share * 400 + 160)
        axis.legend(loc="upper left", fontsize=6)
    axes[0].set_title(f"comparator thresholds (judged decisions: up above, down below), {label}", fontsize=9)
    for chain in post.CHAINS:
        positive, negative = chain.inputs
        common = (run.wave[positive] + run.wave[negative]) / 2
        slots = post.chain_slots(chain, starts, steps)
        instants = np.array([run.decision_time(chain, slot) for slot in slots])
        line, = axes[-1].plot(time * 1e6, common, linewidth=0.4, label=chain.stage)
        axes[-1].plot(instants * 1e6, np.interp(instants, time, common), ".", markersize=3,
                      color=line.get_color())
    axes[-1].set_ylim(0.4, 0.7)
    axes[-1].set_ylabel("common mode (V)")
    axes[-1].set_xlabel("time (us)")
    axes[-1].legend(loc="lower right", fontsize=5, ncol=3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main():
    parser = argparse.ArgumentParser(description="datasheet figures")
    parser.add_argument("kind", choices=["sine", "test_mode", "startup", "bootstrap_stress", "ota1_gain", "backend_settle", "comparator_offset"])
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--label", default="")
    arguments = parser.parse_args()
    {"sine": sine, "test_mode": test_mode, "startup": startup,
     "bootstrap_stress": bootstrap_stress, "ota1_gain": ota1_gain,
     "backend_settle": backend_settle, "comparator_offset": comparator_offset}[arguments.kind](arguments.folder, arguments.output, arguments.label)


if __name__ == "__main__":
    main()
