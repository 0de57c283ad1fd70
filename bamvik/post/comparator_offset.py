# ===========================================================================
# comparator_offset.py  Comparator thresholds and large-input decisions
# ===========================================================================
import sys
from dataclasses import dataclass

import numpy as np

from bamvik import measure, results

VECTORS = ("p1e", "p2e", "vrefp", "vrefn", "vinp", "vinn",
           "o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "o5p", "o5n", "o8p", "o8n",
           "hi1", "lo1", "hi2", "lo2", "hi3", "lo3", "hi4", "lo4", "hi6", "lo6", "f0", "f1", "f2",
           "dp1", "dn1", "dz1")

# A decision is read 5 ns after the clock and must still stand 25 ns after it.
READ_DELAY = 5e-9
HOLD_DELAY = 25e-9
EDGE_WINDOW = 3e-9
# A first search step more than this from the ideal level means the
# previous stage did not deliver the residue meant. A wrong D or slot is
# 100 mV or more off, while a previous stage's own offset under mismatch
# can reach 15 mV at its output.
START_TOLERANCE = 0.040
# decisions of one search may disagree by this much (solver tolerance)
OVERLAP_TOLERANCE = 0.002
LARGE_LEVEL = 0.35
# common-mode slope limit over every slot of a chain's searches, at least
# CM_SLOTS of them
CM_SLOTS = 10
CM_SLOPE = 0.25e-3


@dataclass(frozen=True)
class Chain:
    name: str
    stage: str
    inputs: tuple
    clock: str
    lag: float


@dataclass(frozen=True)
class Comparator:
    name: str
    chain: Chain
    output: str
    share: float
    search: str
    phase: int


# Slot n of a chain decides at tclock + (n + lag) periods. Stage 1's
# sub-ADC decides on the converter input inside the slot.
STAGE1 = Chain("stage1_input", "stage-1 input", ("vinp", "vinn"), "p1e", 0.5)
CHAIN_A = Chain("stage1", "stage-1 output", ("o1p", "o1n"), "p2e", 1.0)
CHAIN_B = Chain("stage2", "stage-2 output", ("o2p", "o2n"), "p1e", 1.5)
CHAIN_C = Chain("stage3", "stage-3 output", ("o3p", "o3n"), "p2e", 1.0)
CHAIN_D = Chain("floor", "floor-stage output", ("o5p", "o5n"), "p2e", 1.0)
CHAIN_E = Chain("stage8", "stage-8 output", ("o8p", "o8n"), "p1e", 1.5)
CHAINS = (CHAIN_A, CHAIN_B, CHAIN_C, CHAIN_D, CHAIN_E)

COMPARATORS = (
    Comparator("s1_hi", STAGE1, "hi1", 0.25, "stage1", 0),
    Comparator("s1_lo", STAGE1, "lo1", -0.25, "stage1", 1),
    Comparator("s2_hi", CHAIN_A, "hi2", 0.25, "subadc", 0),
    Comparator("s2_lo", CHAIN_A, "lo2", -0.25, "subadc", 1),
    Comparator("s3_hi", CHAIN_B, "hi3", 0.25, "subadc", 0),
    Comparator("s3_lo", CHAIN_B, "lo3", -0.25, "subadc", 1),
    Comparator("s4_hi", CHAIN_C, "hi4", 0.25, "subadc", 0),
    Comparator("s4_lo", CHAIN_C, "lo4", -0.25, "subadc", 1),
    Comparator("s6_hi", CHAIN_D, "hi6", 0.25, "subadc", 0),
    Comparator("s6_lo", CHAIN_D, "lo6", -0.25, "subadc", 1),
    Comparator("flash_f2", CHAIN_E, "f2", 0.5, "flash", 0),
    Comparator("flash_f1", CHAIN_E, "f1", 0.0, "flash", 1),
    Comparator("flash_f0", CHAIN_E, "f0", -0.5, "flash", 2),
)


# ---------------------------------------------------------------------------
# measurement
# ---------------------------------------------------------------------------
def threshold(residues, decisions, tolerance=OVERLAP_TOLERANCE):
    """Threshold from a search: the middle of the gap between the highest
    residue decided below and the lowest decided above.

    Returns (threshold, gap, pinned). A search whose decisions all fall one
    way is pinned, and the threshold returned is its farthest residue, a
    bound that the true threshold lies beyond.
    """
    residues = np.asarray(residues, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if residues.ndim != 1 or residues.size < 2 or residues.size != decisions.size:
        raise measure.MeasureError("a search needs two or more residues, one decision each")
    if not np.all(np.isfinite(residues)):
        raise measure.MeasureError("residues are not all finite")
    above, below = residues[decisions], residues[~decisions]
    if below.size == 0:
        return float(above.min()), float("inf"), True
    if above.size == 0:
        return float(below.max()), float("inf"), True
    low, high = float(below.max()), float(above.min())
    if low - high > tolerance:
        raise measure.MeasureError(f"decisions overlap by {(low - high) * 1e3:.2f} mV")
    return (low + high) / 2, abs(high - low), False


def slope(values, count=CM_SLOTS):
    """Slope a slot of a straight line through the last `count` values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < count or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"need {count} finite values for a slope, got {values.size}")
    return float(np.polyfit(np.arange(count), values[-count:], 1)[0])


def search_slots(comparator, starts, steps):
    """Slots of one comparator's search, in order."""
    cycle = {"stage1": 2, "subadc": 2, "flash": 3}[comparator.search]
    first = starts[comparator.search] + comparator.phase
    return [first + cycle * step for step in range(steps)]


def chain_slots(chain, starts, steps):
    """Slots in which a chain's comparators are searched, in order."""
    judged = sorted({slot for comparator in COMPARATORS if comparator.chain is chain
                     for slot in search_slots(comparator, starts, steps)})
    if not judged:
        raise measure.MeasureError(f"{chain.name}: no comparator is searched behind it")
    return judged


class Run:
    def __init__(self, time, data, tclock, period, supply):
        self.time = time
        self.wave = dict(zip(VECTORS, data.T))
        self.tclock = tclock
        self.period = period
        self.supply = supply
        self.edges = {clock: measure.crossings(time, self.wave[clock], supply / 2, rising=False)
                      for clock in ("p1e", "p2e")}

    def at(self, name, when):
        return float(np.interp(when, self.time, self.wave[name]))

    def decision_time(self, chain, slot):
        nominal = self.tclock + (slot + chain.lag) * self.period
        edges = self.edges[chain.clock]
        near = edges[np.abs(edges - nominal) < EDGE_WINDOW]
        if near.size != 1:
            raise measure.MeasureError(f"{chain.name} slot {slot}: {near.size} edges of {chain.clock} "
                                       f"near {nominal * 1e9:.1f} ns")
        return float(near[0])

    def residue(self, chain, when):
        positive, negative = chain.inputs
        return self.at(positive, when) - self.at(negative, when)

    def common_mode(self, chain, when):
        positive, negative = chain.inputs
        return (self.at(positive, when) + self.at(negative, when)) / 2

    def decided(self, comparator, when):
        """Decision read after the clock, and whether it still stands later."""
        first = self.at(comparator.output, when + READ_DELAY) > self.supply / 2
        later = self.at(comparator.output, when + HOLD_DELAY) > self.supply / 2
        return first, first == later

    def delay(self, comparator, when):
        """Time from the clock to the output's crossing, if it moved."""
        window = (self.time >= when) & (self.time <= when + READ_DELAY)
        for rising in (True, False):
            moved = measure.crossings(self.time[window], self.wave[comparator.output][window],
                                      self.supply / 2, rising=rising)
            if moved.size:
                return float(moved[0] - when)
        return None

    def stage1_decision(self, when):
        """D applied by stage 1 in the hold that ends at `when`."""
        middle = when - self.period / 4
        controls = [self.at(name, middle) > self.supply / 2 for name in ("dp1", "dn1", "dz1")]
        if sum(controls) != 1:
            raise measure.MeasureError(f"stage 1 DAC controls {controls} at {middle * 1e9:.1f} ns")
        return (1, -1, 0)[controls.index(True)]


def judge_search(run, comparator, slots, vref):
    residues, decisions = [], []
    for index, slot in enumerate(slots):
        when = run.decision_time(comparator.chain, slot)
        residue = run.residue(comparator.chain, when)
        if comparator.chain is CHAIN_A:
            applied = run.stage1_decision(when)
            meant = 1 if comparator.share > 0 else -1
            if applied != meant:
                raise measure.MeasureError(f"{comparator.name} slot {slot}: stage 1 applied D = {applied:+d}, "
                                           f"meant {meant:+d}")
        if index == 0 and abs(residue - comparator.share * vref) > START_TOLERANCE:
            raise measure.MeasureError(f"{comparator.name}: first search input {residue * 1e3:+.1f} mV, "
                                       f"meant {comparator.share * vref * 1e3:+.1f} mV")
        decision, stands = run.decided(comparator, when)
        if not stands:
            raise measure.MeasureError(f"{comparator.name} slot {slot}: decision changed after "
                                       f"{READ_DELAY * 1e9:.0f} ns")
        residues.append(residue)
        decisions.append(decision)
    return threshold(residues, decisions)


def judge_large(run, comparator, first_slot):
    """Wrong decisions at +Vref and -Vref, and the slowest output move."""
    wrong, slowest = 0, 0.0
    for slot, sign in ((first_slot, 1), (first_slot + 1, -1)):
        when = run.decision_time(comparator.chain, slot)
        residue = run.residue(comparator.chain, when)
        if sign * residue < LARGE_LEVEL:
            raise measure.MeasureError(f"{comparator.name} slot {slot}: input {residue * 1e3:+.1f} mV, "
                                       f"meant {sign * 400:+d} mV")
        decision, stands = run.decided(comparator, when)
        if decision != (sign > 0) or not stands:
            wrong += 1
            print(f"{comparator.name}: wrong decision at {residue * 1e3:+.1f} mV, common mode "
                  f"{run.common_mode(comparator.chain, when) * 1e3:.1f} mV")
        moved = run.delay(comparator, when)
        if moved is not None:
            slowest = max(slowest, moved)
    return wrong, slowest


def judge_common_mode(run, chain, slots):
    """Common mode at a chain's last searched slot and its slope a slot."""
    modes = [run.common_mode(chain, run.decision_time(chain, slot)) for slot in slots]
    moving = slope(modes, max(CM_SLOTS, len(modes)))
    if abs(moving) > CM_SLOPE:
        raise measure.MeasureError(f"{chain.name} common mode still moves {moving * 1e3:+.3f} mV a slot")
    return modes[-1], moving


def read_run(folder):
    """The run's waveforms, search starts, decisions a search and large-input slot."""
    found = results.figures(folder / "run.log")
    (tclock, period, steps, stage1_start, flash_start, subadc_start, large_start,
     supply) = results.need(found, "tclock_s", "read_period_s", "search_steps", "stage1_start_slot",
                            "flash_start_slot", "subadc_start_slot", "large_start_slot", "supply_v")
    steps = int(steps)
    starts = {"stage1": int(stage1_start), "subadc": int(subadc_start), "flash": int(flash_start)}
    if starts["stage1"] % 2 or starts["subadc"] % 2:
        raise measure.MeasureError("the stage-1 and sub-ADC searches must start on an even slot")
    if starts["subadc"] + 2 * steps != int(large_start) or starts["flash"] + 3 * steps != int(large_start):
        raise measure.MeasureError("the searches do not end where the large inputs start")
    if starts["stage1"] + 2 * steps > starts["subadc"]:
        raise measure.MeasureError("the stage-1 search overlaps the stage-2 sub-ADC search on its input")
    time, data = results.wrdata(folder / "thresholds.txt", len(VECTORS))
    return Run(time, data, tclock, period, supply), starts, steps, int(large_start)


def main():
    folder = results.run_folder()
    run, starts, steps, large_start = read_run(folder)
    time, tclock, period = run.time, run.tclock, run.period

    # reference from the judged window
    window = time >= tclock + starts["flash"] * period
    vref = float(np.mean(run.wave["vrefp"][window] - run.wave["vrefn"][window]))

    # thresholds
    worst, worst_name = -1.0, None
    for comparator in COMPARATORS:
        slots = search_slots(comparator, starts, steps)
        level, gap, pinned = judge_search(run, comparator, slots, vref)
        error = abs(level - comparator.share * vref)
        if pinned:
            print(f"{comparator.name}: every decision fell one way, so the threshold lies beyond "
                  f"{level * 1e3:+.1f} mV")
        print(f"{comparator.name}_mv = {level * 1e3:.2f}")
        if error > worst:
            worst, worst_name = error, comparator.name
    print(f"worst comparator: {worst_name}")

    # common modes, which must have stopped moving through each chain's searches
    lowest, lowest_chain = float("inf"), None
    for chain in CHAINS:
        last, moving = judge_common_mode(run, chain, chain_slots(chain, starts, steps))
        print(f"cm_{chain.name}_mv = {last * 1e3:.1f}")
        print(f"cm_{chain.name}_slope_mv = {moving * 1e3:.3f}")
        if last < lowest:
            lowest, lowest_chain = last, chain
    print(f"lowest common mode: {lowest_chain.stage}")

    # +-Vref at every stage input
    wrong, slowest = 0, 0.0
    for comparator in COMPARATORS:
        count, moved = judge_large(run, comparator, int(large_start))
        wrong += count
        slowest = max(slowest, moved)
    print(f"threshold_error_mv = {worst * 1e3:.2f}")
    print(f"large_input_cm_low_mv = {lowest * 1e3:.1f}")
    print(f"large_input_delay_ns = {slowest * 1e9:.3f}")
    print(f"large_input_errors = {wrong}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"comparator_offset: {error}", file=sys.stderr)
        sys.exit(1)
