# ===========================================================================
# mdac1_loop.py  Stage-1 MDAC loop gains and margins, stage 2 as load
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
# D = +1 read 92.89 deg and 65.13 deg at the typical corner and 95.26 deg
# and 67.02 deg at the cold corner.
BOOTSTRAP = {"hold": "lo hi", "sampling": "hi lo"}

# Each bottom plate against the input its switch samples
SAMPLED = {"csp": "inp", "cfp": "inp", "csn": "inn", "cfn": "inn"}

# An on switch carries only nA of leakage and keeper current through its
# 90 ohm, a few microvolts. Without the boost keeper the switch was off at
# -40 C and left the plate 147 mV from its input.
SAMPLED_TOLERANCE = 2e-3

# In hold each switch's gate is pulled to ground. A gate above this level
# means the solver found the switch on, and the loop would be read with the
# input source across its capacitors.
GATES = ("xbsp.gate", "xbsn.gate")
OFF_GATE_V = 0.1

# Loop gains are read at 1 kHz, the sweep's first point, where every curve is
# flat (the differential loop moves 0.05 dB up to 2 kHz at -40 C). There the
# keepers set the differential feedback factor, not the capacitors: 25 Mohm
# across each Cs and Cf and 10 Mohm from each summing node to vcmi give 2/9,
# against 0.45 for the capacitors at the crossover. The keepers are ideal
# resistors, so 2/9 holds at every corner.
GAIN_HZ = 1e3


def stage_deck(state, supply, decision=0):
    cells = loops.netlist()
    lines, ota = loops.probed_mdac(cells, "mdac1_core", "ota_stage1", "dut")
    load_lines, _ = loops.probed_mdac(cells + "\n" + loops.project_file("spice/mdac.spice"), "mdac2",
                                      "ota_stage2", "load", probe=False)
    flat = loops.is_flat(lines, ota)
    amplifier = [] if flat else loops.probed_ota(cells, "ota_stage1", "dut")
    text = "\n".join(amplifier + lines) + "\n"
    text += "\n".join(loops.probed_ota(cells, "ota_stage2", "load") + load_lines) + "\n"
    text += loops.sources(supply)
    text += "Vcm   cm 0 0.6\nRcmp  cm inp 50\nRcmn  cm inn 50\n"
    switch_lines, switch = loops.kept_switch(cells)
    text += "\n".join(switch_lines) + "\n"
    text += f"Xbsp  inp csp cfp {BOOTSTRAP[state]} vdd 0 {switch}\n"
    text += f"Xbsn  inn csn cfn {BOOTSTRAP[state]} vdd 0 {switch}\n"
    switches = DECISIONS[decision] if state == "hold" else IDLE
    text += (f"Xdut  csp cfp csn cfn op on vrefp vrefn vcmi t3 ib1 pre preb {PHASES[state]} {switches} "
             "vdd 0 mdac1_core_dut\n")
    other = loops.PHASES[loops.OTHER[state]]
    text += f"Xload op on o2p o2n vrefp vrefn vcmi t3 ib2 pre preb {other} vdd 0 mdac2_load\n"
    text += "Xdet  op on t4 t2 vdd lo lo lo lo h l a b c d e f vdd 0 subadc\n"
    # The sampling state has a second operating point with both switches off.
    # At -40 C, with the comparators' kickback dummies on the stage outputs,
    # source stepping failed and gmin stepping ended there (plates 199 mV
    # from their inputs), so the solver starts from the boosted gate. The
    # plate check still fails a switch that is not on.
    # In the hold state the solver starts from the switch's off state, a
    # grounded gate and a boost capacitor charged to the supply: at ff,
    # 1.08 V, 85 C both stepping methods failed without it once XMo2 was
    # narrowed (design notes 2.16).
    if state == "sampling":
        gate = top = 0.6 + supply
    else:
        gate, top = 0.0, supply
    text += (f".nodeset v(xbsp.gate)={gate:.3f} v(xbsp.top)={top:.3f} "
             f"v(xbsn.gate)={gate:.3f} v(xbsn.top)={top:.3f}\n")
    probes = loops.probes("xdut", ota.lower(), "ota_stage1", flat=flat)
    if state == "hold":
        probes["diff"] = loops.differential("xdut", "op", "on")
    return text, probes


def check_sampled(log):
    """Fail unless every bottom plate sits at its input at the operating point."""
    volts = loops.operating_point(log, list(SAMPLED) + sorted(set(SAMPLED.values())))
    errors = {plate: volts[plate] - volts[source] for plate, source in SAMPLED.items()}
    worst = max(errors, key=lambda plate: abs(errors[plate]))
    print(f"sampled_error_mv = {1e3 * errors[worst]:.3f}")
    if abs(errors[worst]) > SAMPLED_TOLERANCE:
        raise measure.MeasureError(
            f"sampling deck: {worst} sits {1e3 * errors[worst]:.1f} mV from its input at the operating "
            f"point (at most {1e3 * SAMPLED_TOLERANCE:.0f} mV), so its switch is not on")


def check_off(log):
    """Fail unless both switches in the hold deck sit off at the operating point."""
    volts = loops.operating_point(log, GATES)
    worst = max(GATES, key=lambda gate: volts[gate])
    print(f"hold_gate_mv = {1e3 * volts[worst]:.3f}")
    if volts[worst] > OFF_GATE_V:
        raise measure.MeasureError(
            f"hold deck: {worst} sits at {volts[worst]:.3f} V at the operating point "
            f"(at most {OFF_GATE_V:.1f} V), so its switch is not off")


def loop_figures(curves):
    """Each loop's gain at GAIN_HZ and, where its gain falls through one, its margin.

    Returns the figures by name and, by loop, why a margin was left out.
    """
    figures, unread = {}, {}
    for key, curve in curves.items():
        figures[f"{key}_gain_db"] = measure.gain_db_at(*curve, GAIN_HZ)
    for key, curve in curves.items():
        try:
            margin, crossing = measure.phase_margin(*curve)
        except measure.MeasureError as error:
            unread[key] = str(error)
            continue
        figures[f"{key}_deg"] = margin
        figures[f"{key}_crossing_mhz"] = crossing / 1e6
    return figures, unread


def row_figures(names, figures, unread):
    """Loop gain, differential margin and least local margin, each only if all its loops were read."""
    rows = {}
    differential = [name for name in names if name.endswith("_diff")]
    local = [name for name in names if not name.endswith("_diff")]
    if len(differential) != 1 or not local:
        raise measure.MeasureError(f"expected one differential loop and local loops, got {', '.join(names)}")
    rows["loop_gain_db"] = figures[f"{differential[0]}_gain_db"]
    if differential[0] not in unread:
        rows["phase_margin_deg"] = figures[f"{differential[0]}_deg"]
    if not any(name in unread for name in local):
        rows["local_phase_margin_deg"] = min(figures[f"{name}_deg"] for name in local)
    return rows


def main():
    env = spicerun.environment()
    supply = float(env["SIGNOFF_VDD"])
    folder = spicerun.results_folder()
    decision = int(float(os.environ.get("SIGNOFF_DECISION", "0")))
    if decision not in DECISIONS:
        raise measure.MeasureError(f"decision {decision} is not -1, 0 or +1")
    print(f"decision = {decision}")

    names, figures, unread = [], {}, {}
    for state in ("hold", "sampling"):
        text, probes = stage_deck(state, supply, decision)
        named = {f"{state}_{key}": value for key, value in probes.items()}
        report = list(SAMPLED) + sorted(set(SAMPLED.values())) if state == "sampling" else list(GATES)
        log = spicerun.run(f"stage1_{state}", text + loops.control(named, report=report),
                           includes=("spice/subadc.spice",))
        if state == "sampling":
            check_sampled(log)
        else:
            check_off(log)

        found, missed = loop_figures(loops.gains(folder, named))
        for key, value in found.items():
            print(f"{key} = {value:.2f}")
        names += list(named)
        figures.update(found)
        unread.update(missed)

    # A loop whose gain never crosses one has no margin, and the row that
    # reads it is left without a figure. The bench still ends normally, so
    # that the loop gain it did read is judged.
    for key, reason in unread.items():
        print(f"mdac1_loop: {key} has no phase margin: {reason}", file=sys.stderr)
    for key, value in row_figures(names, figures, unread).items():
        print(f"{key} = {value:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"mdac1_loop: {error}", file=sys.stderr)
        sys.exit(1)
