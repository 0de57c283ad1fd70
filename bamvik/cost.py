# ===========================================================================
# cost.py  Converter size and the sine deck's cost a period
# ===========================================================================
import re
import sys
import time
from collections import Counter

from bamvik import measure, spicerun
from bamvik.loop import instance_model, netlist_text

MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PROJECT_FILES = ("spice/mdac.spice", "spice/subadc.spice", "spice/flash.spice", "spice/adc_core.spice")
SINE_DECK = "benches/converter_sine.sp"
PERIODS = 20
RUSAGE = {"iterations": "Transient iterations", "accepted": "Transient timepoints",
          "rejected": "Rejected timepoints", "equations": "Circuit Equations"}


def definitions(text):
    """{subcircuit: [model or subcircuit of each X line]} for every .subckt in the text."""
    table, current = {}, None
    for line in re.sub(r"\n\s*\+", " ", text).splitlines():
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            table[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            table[current].append(instance_model(fields).lower())
    return table


def mosfets(table, name, seen=()):
    """Flattened MOSFET count of one subcircuit."""
    if name in MOSFETS:
        return 1
    if name in seen:
        raise measure.MeasureError(f"subcircuit {name} contains itself")
    if name not in table:
        return 0
    return sum(mosfets(table, child, seen + (name,)) for child in table[name])


def by_block(table, top="adc_core"):
    """MOSFETs of each kind of block under the top level, with its number of instances."""
    if top not in table:
        raise measure.MeasureError(f"no subcircuit {top} in the netlist")
    counts = Counter(table[top])
    rows = [(child, number, number * mosfets(table, child)) for child, number in counts.items()]
    return sorted((row for row in rows if row[2]), key=lambda row: -row[2])


def short_deck(text):
    """The sine deck cut to its first PERIODS clock periods, with ngspice's own account."""
    start = text.index(".control")
    end = text.index(".endc")
    stop = f"{{tclock + {PERIODS}*period}}"
    # The sine deck's own tran line (step, maximum step), so the cost follows it
    steps = re.search(r"^tran\s+(\S+)\s+\$&tstop\b(.*)$", text[start:end], re.MULTILINE)
    if not steps:
        raise measure.MeasureError(f"{SINE_DECK} has no 'tran STEP $&tstop' line")
    control = f".control\ntran {steps.group(1)} $&tcost{steps.group(2)}\nrusage all\n.endc\n"
    body = text[:start].replace(".csparam tstop={tstop}", f".csparam tcost={stop}")
    if ".csparam tcost" not in body:
        raise measure.MeasureError(f"{SINE_DECK} no longer sets tstop as this script expects")
    lines = body.splitlines()
    return "\n".join(lines[1:]) + "\n" + control + text[end + len(".endc"):].replace(".end", "")


def account(log):
    """ngspice's rusage figures from a run log."""
    found = {}
    for key, label in RUSAGE.items():
        match = re.search(rf"^{label}\s*=\s*([0-9.eE+-]+)", log, re.MULTILINE)
        if not match:
            raise measure.MeasureError(f"the run log has no '{label}'")
        found[key] = float(match.group(1))
    return found


def main():
    env = spicerun.environment()
    cells = netlist_text(env["SIGNOFF_NETLIST"])
    files = [spicerun.stdcells()] + [spicerun.ROOT / path for path in PROJECT_FILES]
    text = "\n".join([cells] + [path.read_text() for path in files])
    table = definitions(text)
    rows = by_block(table)
    total = sum(row[2] for row in rows)
    print(f"{'block':<20} {'instances':>9} {'MOSFETs':>8}")
    for child, number, count in rows:
        print(f"{child:<20} {number:>9} {count:>8}")
    print(f"mosfets = {total}")

    deck = short_deck((spicerun.ROOT / SINE_DECK).read_text())
    started = time.monotonic()
    log = spicerun.run("sine_cost", deck)
    minutes = (time.monotonic() - started) / 60
    found = account(log)
    print(f"periods = {PERIODS}")
    print(f"equations = {found['equations']:.0f}")
    print(f"iterations_per_period = {found['iterations'] / PERIODS:.0f}")
    print(f"accepted_per_period = {found['accepted'] / PERIODS:.0f}")
    print(f"rejected_per_period = {found['rejected'] / PERIODS:.0f}")
    print(f"minutes = {minutes:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"cost: {error}", file=sys.stderr)
        sys.exit(1)
