# ===========================================================================
# mdac1_loop.py  Stage-1 MDAC loop margins, stage 2 as load
# ===========================================================================
import os
import sys

from bamvik import measure, spicerun
from bamvik.benches import loops

# p1 p1b p1e p1eb p2 p2b for stage 1 in each state
PHASES = {
    "hold": "lo hi lo hi hi lo",
    "sampling": "hi lo hi lo lo hi",
}

# dp dpb dn dnb dz dzb for each decision in hold; sampling drives no DAC switch
DECISIONS = {
    1: "hi lo lo hi lo hi",
    0: "lo hi lo hi hi lo",
    -1: "lo hi hi lo lo hi",
}
IDLE = "lo hi lo hi lo hi"

# The rows judge D = 0; --at decision=1 (or -1) holds with that decision.
# At the typical corner D = +1 read 92.89 deg and 65.13 deg, against 91.0
# and 65.25 at D = 0. At the cold corner the D = +1 hold deck needed the
# transient fallback for each AC run's operating point and the fifth one
# failed, so that case has no figure yet.
BOOTSTRAP = {"hold": "lo hi", "sampling": "hi lo"}


def stage_deck(state, supply, decision=0):
    cells = loops.netlist()
    lines, ota = loops.probed_mdac(cells, "mdac1_core", "ota_stage1", "dut")
    load_lines, _ = loops.probed_mdac(cells + "\n" + loops.project_file("spice/mdac.spice"), "mdac2",
                                      "ota_stage2", "load", probe=False)
    text = "\n".join(loops.probed_ota(cells, "ota_stage1", "dut") + lines) + "\n"
    text += "\n".join(loops.probed_ota(cells, "ota_stage2", "load") + load_lines) + "\n"
    text += loops.sources(supply)
    text += "Vcm   cm 0 0.6\nRcmp  cm inp 50\nRcmn  cm inn 50\n"
    text += f"Xbsp  inp csp cfp {BOOTSTRAP[state]} vdd 0 bootstrap_switch\n"
    text += f"Xbsn  inn csn cfn {BOOTSTRAP[state]} vdd 0 bootstrap_switch\n"
    switches = DECISIONS[decision] if state == "hold" else IDLE
    text += (f"Xdut  csp cfp csn cfn op on vrefp vrefn vcmi t3 ib1 pre preb {PHASES[state]} {switches} "
             "vdd 0 mdac1_core_dut\n")
    other = loops.PHASES[loops.OTHER[state]]
    text += f"Xload op on o2p o2n vrefp vrefn vcmi t3 ib2 pre preb {other} vdd 0 mdac2_load\n"
    text += "Xdet  op on t4 t2 vdd lo lo lo lo h l a b c d e f vdd 0 subadc\n"
    probes = loops.probes("xdut", ota.lower(), "ota_stage1")
    if state == "hold":
        probes["diff"] = loops.differential("xdut", "op", "on")
    return text, probes


def main():
    env = spicerun.environment()
    supply = float(env["SIGNOFF_VDD"])
    folder = spicerun.results_folder()
    decision = int(float(os.environ.get("SIGNOFF_DECISION", "0")))
    if decision not in DECISIONS:
        raise measure.MeasureError(f"decision {decision} is not -1, 0 or +1")
    print(f"decision = {decision}")
    worst_local = None
    margin_diff = None
    for state in ("hold", "sampling"):
        text, probes = stage_deck(state, supply, decision)
        named = {f"{state}_{key}": value for key, value in probes.items()}
        spicerun.run(f"stage1_{state}", text + loops.control(named), includes=("spice/subadc.spice",))
        for key, (margin, crossing) in loops.margins(folder, named).items():
            print(f"{key}_deg = {margin:.2f}")
            print(f"{key}_crossing_mhz = {crossing / 1e6:.2f}")
            if key.endswith("_diff"):
                margin_diff = margin
            else:
                worst_local = margin if worst_local is None else min(worst_local, margin)
    if margin_diff is None or worst_local is None:
        raise measure.MeasureError("a loop was not measured")
    print(f"phase_margin_deg = {margin_diff:.2f}")
    print(f"local_phase_margin_deg = {worst_local:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"mdac1_loop: {error}", file=sys.stderr)
        sys.exit(1)
