# ===========================================================================
# backend_loop.py  Loop margins of stages 2 to 8 in their MDACs
# ===========================================================================
import sys

from bamvik import measure, spicerun
from bamvik.benches import loops

MDAC = "spice/mdac.spice"

# Loop gains are read at 1 kHz, where the keepers, not the capacitors, set
# the feedback factor (as in the stage-1 loop bench).
GAIN_HZ = 1e3

# stage, the MDAC under test, its OTA, and what loads it
STAGES = [
    ("stage2", "mdac2", "ota_stage2", "mdac3", "comparators"),
    ("stage3", "mdac3", "ota_backend_half", "mdac_floor", "comparators"),
    ("stage4to7", "mdac_floor", "ota_backend_floor", "mdac_floor", "comparators"),
    ("stage8", "mdac_floor", "ota_backend_floor", "dummy", "flash"),
]


def stage_deck(dut, ota, load, detector, state, supply):
    mine = loops.PHASES[state]
    other = loops.PHASES[loops.OTHER[state]]
    cells = loops.netlist()
    text_all = cells + "\n" + loops.project_file(MDAC)
    lines, instance = loops.probed_mdac(text_all, dut, ota, "dut")
    text = "\n".join(loops.probed_ota(cells, ota, "dut")) + "\n" + "\n".join(lines) + "\n"
    text += loops.sources(supply)
    text += f"Xdut vip vin op on vrefp vrefn vcmi t3 ib1 pre preb {mine} vdd 0 {dut}_dut\n"
    if load == "dummy":
        # stage 8 carries a floor stage's sampling capacitors in place of a next stage
        text += "".join(f"XCd{side}{unit} o{side} 0 cap_cmim w=7.9u l=7.9u\n"
                        for side in "pn" for unit in (0, 1))
    else:
        load_ota = {"mdac3": "ota_backend_half", "mdac_floor": "ota_backend_floor"}[load]
        load_lines, _ = loops.probed_mdac(text_all, load, load_ota, "load", probe=False)
        text += "\n".join(loops.probed_ota(cells, load_ota, "load")) + "\n" + "\n".join(load_lines) + "\n"
        text += f"Xload op on o2p o2n vrefp vrefn vcmi t3 ib2 pre preb {other} vdd 0 {load}_load\n"
    if detector == "flash":
        text += "Xdet op on t3 t3 t5 t1 vdd f0 f1 f2 vdd 0 flash\n"
    else:
        text += ("Xdet op on t4 t2 vdd lo lo lo lo h l a b c d e f vdd 0 subadc\n")
    probes = loops.probes("xdut", instance.lower(), ota)
    if state == "hold":
        probes["diff"] = loops.differential("xdut", "op", "on")
    return text, probes


def main():
    env = spicerun.environment()
    supply = float(env["SIGNOFF_VDD"])
    folder = spicerun.results_folder()
    worst_diff, worst_local = None, None
    for stage, dut, ota, load, detector in STAGES:
        for state in ("hold", "sampling"):
            text, probes = stage_deck(dut, ota, load, detector, state, supply)
            name = f"{stage}_{state}"
            spicerun.run(name, text + loops.control({f"{name}_{k}": v for k, v in probes.items()}),
                         includes=("spice/subadc.spice", "spice/flash.spice"))
            curves = loops.gains(folder, {f"{name}_{k}": v for k, v in probes.items()})
            for key, curve in curves.items():
                print(f"{key}_gain_db = {measure.gain_db_at(*curve, GAIN_HZ):.2f}")
            for key, curve in curves.items():
                margin, crossing = measure.phase_margin(*curve)
                print(f"{key}_deg = {margin:.2f}")
                print(f"{key}_crossing_mhz = {crossing / 1e6:.2f}")
                if key.endswith("_diff"):
                    worst_diff = margin if worst_diff is None else min(worst_diff, margin)
                else:
                    worst_local = margin if worst_local is None else min(worst_local, margin)
    if worst_diff is None or worst_local is None:
        raise measure.MeasureError("a loop was not measured")
    print(f"phase_margin_deg = {worst_diff:.2f}")
    print(f"local_phase_margin_deg = {worst_local:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"backend_loop: {error}", file=sys.stderr)
        sys.exit(1)
