# ===========================================================================
# replay.py  Conversion logic run on recorded stage codes
# ===========================================================================
import subprocess
from pathlib import Path

import numpy as np

from bamvik.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/bamvik_logic.sv", "benches/logic/logic_replay.sv")
TEST_MODE_SOURCES = ("rtl/bamvik_logic.sv", "benches/logic/test_mode_replay.sv")

# Inputs of the logic in the order of the replay vector, LSB first
CODE_BITS = 19
INPUTS = [f"code{index}" for index in range(CODE_BITS)] + ["code_clk", "rst_n"]

# Code bits that the logic takes on each clock edge: odd stages and the
# flash on the falling edge, even stages on the rising edge.
FALLING_BITS = [0, 1, 4, 5, 8, 9, 12, 13, 16, 17, 18]
RISING_BITS = [2, 3, 6, 7, 10, 11, 14, 15]


# ---------------------------------------------------------------------------
# waveforms to events
# ---------------------------------------------------------------------------
def events(time, signals, supply):
    """Logic events from analog waveforms, each taken at its mid-supply crossing.

    signals has one column a logic input in the order of INPUTS. Returns a list
    of (time_ps, vector) with the vector LSB first, starting at the record's
    first instant and holding every instant at which any input crosses.
    """
    time = np.asarray(time, dtype=float)
    signals = np.asarray(signals, dtype=float)
    if signals.ndim != 2 or signals.shape[0] != time.size or signals.shape[0] < 2:
        raise MeasureError("signals and time differ in length")
    if not np.all(np.isfinite(signals)) or np.any(np.diff(time) < 0):
        raise MeasureError("waveforms are garbled")
    level = supply / 2
    high = signals > level
    changes = []
    for column in range(signals.shape[1]):
        index = np.nonzero(high[:-1, column] != high[1:, column])[0]
        values = signals[:, column]
        share = (level - values[index]) / (values[index + 1] - values[index])
        at = time[index] + share * (time[index + 1] - time[index])
        changes += [(float(when), column, bool(high[i + 1, column])) for when, i in zip(at, index)]
    changes.sort()

    state = [bool(bit) for bit in high[0]]
    listing = [(0, _vector(state))]
    for when, column, value in changes:
        state[column] = value
        picoseconds = int(round((when - time[0]) * 1e12))
        if picoseconds == listing[-1][0]:
            listing[-1] = (picoseconds, _vector(state))
        else:
            listing.append((picoseconds, _vector(state)))
    return listing


def _vector(state):
    return sum(1 << index for index, bit in enumerate(state) if bit)


def check_captured(time, signals, supply, margin=0.1):
    """Fail unless every code bit is at a logic level at the edge that takes it.

    Edges before the reset releases take nothing and are passed over. Returns
    the number of edges checked.
    """
    time = np.asarray(time, dtype=float)
    signals = np.asarray(signals, dtype=float)
    clock = signals[:, INPUTS.index("code_clk")]
    level = supply / 2
    released = np.nonzero(signals[:, INPUTS.index("rst_n")] > level)[0]
    if released.size == 0:
        raise MeasureError("the reset never releases")
    start = time[released[0]]
    checked = 0
    for rising, bits in ((True, RISING_BITS), (False, FALLING_BITS)):
        above = clock > level
        index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
        share = (level - clock[index]) / (clock[index + 1] - clock[index])
        edges = time[index] + share * (time[index + 1] - time[index])
        for edge in edges[edges > start]:
            values = np.array([np.interp(edge, time, signals[:, bit]) for bit in bits])
            settled = (values < margin * supply) | (values > (1 - margin) * supply)
            if not np.all(settled):
                bit = bits[int(np.argmin(settled))]
                raise MeasureError(f"code{bit} is at {values[int(np.argmin(settled))]:.3f} V "
                                   f"when the clock edge at {edge * 1e9:.2f} ns takes it")
            checked += 1
    if checked == 0:
        raise MeasureError("the code clock has no edges")
    return checked


# ---------------------------------------------------------------------------
# logic run
# ---------------------------------------------------------------------------
def run(listing, folder):
    """Run the RTL in Icarus on the events; returns its output changes.

    Each change is (time_ps, dout, backend, forced); an unknown value is -1.
    """
    folder = Path(folder)
    events_path = folder / "logic_events.txt"
    words_path = folder / "logic_words.txt"
    events_path.write_text("".join(f"{at} {vector:06x}\n" for at, vector in listing))
    binary = folder / "logic_replay.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "logic_replay"]
                           + [str(ROOT / source) for source in SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"logic replay does not build: {build.stderr.strip()[:300]}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+events={events_path}", f"+words={words_path}"],
                            capture_output=True, text=True)
    expected = f"replayed_events = {len(listing)}"
    if result.returncode != 0 or expected not in result.stdout:
        raise MeasureError(f"logic replay failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return read_changes(words_path)


def run_test_mode(listing, loads, folder, name):
    """Run the RTL with its scan tester on the events and the scan loads.

    loads holds (time_ps, word) with the word as {force_en, force_code}.
    Returns the output changes, as from run(), and the force changes as
    (time_ps, word) with an unknown word as -1. The files are named after name.
    """
    folder = Path(folder)
    paths = {kind: folder / f"{name}_{kind}.txt" for kind in ("events", "plan", "words", "force")}
    paths["events"].write_text("".join(f"{at} {vector:06x}\n" for at, vector in listing))
    paths["plan"].write_text("".join(f"{at} {word:06x}\n" for at, word in loads))
    binary = folder / "test_mode_replay.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "test_mode_replay"]
                           + [str(ROOT / source) for source in TEST_MODE_SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"test-mode replay does not build: {build.stderr.strip()[:300]}")
    result = subprocess.run(["vvp", "-n", str(binary)] + [f"+{kind}={path}" for kind, path in paths.items()],
                            capture_output=True, text=True)
    expected = (f"replayed_events = {len(listing)}", f"scan_loads = {len(loads)}")
    if result.returncode != 0 or any(line not in result.stdout.splitlines() for line in expected):
        raise MeasureError(f"test-mode replay failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return read_changes(paths["words"]), read_force(paths["force"])


def read_force(path):
    changes = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected two fields, found {line!r}")
        try:
            at = int(fields[0])
            word = -1 if any(c in "xz" for c in fields[1].lower()) else int(fields[1], 16)
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}") from None
        changes.append((at, word))
    if not changes:
        raise MeasureError(f"{path} holds no force change")
    return changes


def read_changes(path):
    changes = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise MeasureError(f"{path}:{number}: expected four fields, found {line!r}")
        try:
            at = int(fields[0])
            values = [-1 if field.lower().strip("xz") == "" else int(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}") from None
        changes.append((at, *values))
    if not changes:
        raise MeasureError(f"{path} holds no output change")
    return changes


def words_at(changes, instants_ps, guard_ps=1000):
    """dout, backend and forced at each instant, steady for guard_ps either side."""
    times = np.array([change[0] for change in changes])
    if np.any(np.diff(times) < 0):
        raise MeasureError("output changes are out of order")
    words = []
    for instant in instants_ps:
        index = int(np.searchsorted(times, instant, side="right")) - 1
        if index < 0:
            raise MeasureError(f"no output before {instant} ps")
        near = np.abs(times - instant) < guard_ps
        if np.any(near & (np.arange(times.size) != index)) or instant - times[index] < guard_ps:
            raise MeasureError(f"the output changes within {guard_ps} ps of the read at {instant} ps")
        word = changes[index][1:]
        if min(word) < 0:
            raise MeasureError(f"the output is unknown at {instant} ps")
        words.append(word)
    return np.array(words, dtype=int)
