# ===========================================================================
# spicerun.py  ngspice runs for command benches
# ===========================================================================
import os
import subprocess
from pathlib import Path

from bamvik.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FAILURES = ("error", "aborted", "timestep too small", "singular matrix", "failed")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by the sign-off command: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def spiceinit(folder):
    """One thread a run, and the kit's compiled device models."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    models = sorted(kit.glob("*.osdi"))
    if not models:
        raise MeasureError(f"no compiled device models in {kit}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in models]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def stdcells():
    """The kit's logic cells as SPICE subcircuits."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice",
                "sg13g2_stdcell.spice")
    if not path.is_file():
        raise MeasureError(f"the kit's cell netlist {path} is missing")
    return path


def run(name, body, includes=()):
    """Write NAME.sp from the header, the cells, project files and body; run it."""
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    spiceinit(folder)
    cells = stdcells()
    lines = [f"Bamvik {name}", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             f".include {cells}"]
    lines += [f".include {ROOT / path}" for path in includes]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body.replace("$ROOT", str(ROOT)) + "\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.lower().splitlines()
           if any(word in line for word in FAILURES) and "gmin stepping" not in line
           and "source stepping" not in line]
    if result.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed on {deck.name}: {bad[:3] or result.returncode}")
    return text


def results_folder():
    return Path(environment()["SIGNOFF_DIR"])
