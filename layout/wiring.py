# ===========================================================================
# wiring.py  Wiring capacitance of chosen nets in an extraction
# ===========================================================================
import re
import sys
from collections import defaultdict
from pathlib import Path

NETS = ["sump", "sumn", "voutp", "voutn", "csp", "csn", "cfp", "cfn"]
PAIRS = [("sump", "sumn"), ("voutp", "voutn"), ("csp", "csn"), ("cfp", "cfn")]


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def value_of(field):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", field)
    if not match:
        raise ValueError(f"unreadable value {field}")
    number, suffix = match.groups()
    return float(number) * SCALE.get(suffix[:1].lower(), 1.0)


def wiring(text):
    """Total and per-neighbour capacitance of every net, from the C lines."""
    total = defaultdict(float)
    between = defaultdict(float)
    joined = re.sub(r"\n\s*\+", " ", text)
    for line in joined.splitlines():
        fields = line.split()
        if not fields or fields[0][0].lower() != "c":
            continue
        if len(fields) < 4:
            raise ValueError(f"unreadable capacitor line: {line}")
        first, second = fields[1].lower(), fields[2].lower()
        value = value_of(fields[3])
        total[first] += value
        total[second] += value
        between[(first, second)] += value
        between[(second, first)] += value
    return total, between


def main(path):
    text = Path(path).read_text()
    total, between = wiring(text)
    missing = [net for net in NETS if net not in total]
    if missing:
        sys.exit(f"{path}: no wiring capacitance on {', '.join(missing)}")

    print(f"{'net':8} {'total fF':>9}  largest neighbours (fF)")
    for net in NETS:
        neighbours = sorted(((value, other) for (one, other), value in between.items() if one == net),
                            reverse=True)[:4]
        listed = "  ".join(f"{other} {value * 1e15:.1f}" for value, other in neighbours)
        print(f"{net:8} {total[net] * 1e15:9.1f}  {listed}")
    for plus, minus in PAIRS:
        print(f"{plus}-{minus} difference {abs(total[plus] - total[minus]) * 1e15:.1f} fF")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/mdac1_core.spice")
