# ===========================================================================
# test_break_points.py  Loop break points found by connectivity
# ===========================================================================
import pytest

from bamvik import loop
from bamvik.benches import loops
from bamvik.measure import MeasureError
from bamvik.spicerun import ROOT

# An extraction keeps the ports and the cell names but renames nets and
# renumbers devices, here in the pattern that Magic writes.
EXTRACTED = """
.subckt ota_stage1 vinp vinn voutp voutn vocm ibias pre preb cks cksb ckh ckhb vdd vss
R0 voutp vocm 1meg
R1 voutn vocm 1meg
.ends ota_stage1

.subckt mdac1_core csp cfp csn cfn voutp voutn vrefp vrefn vcmi vocm ibias pre preb
+ p1 p1b p1e p1eb p2 p2b dp dpb dn dnb dz dzb vdd vss
X17 a_120_n44# a_88_n44# voutp voutn vocm ibias pre preb p1 p1b p2 p2b vdd vss ota_stage1
X3 a_88_n44# csp cap_cmim w=18.14u l=18.14u
X4 a_88_n44# cfp cap_cmim w=18.14u l=18.14u
X5 a_120_n44# csn cap_cmim w=18.14u l=18.14u
X6 a_120_n44# cfn cap_cmim w=18.14u l=18.14u
X9 a_88_n44# p1e vcmi vss sg13_lv_nmos w=10u l=0.13u
X10 a_120_n44# p1e vcmi vss sg13_lv_nmos w=10u l=0.13u
X11 cfp p2 voutp vss sg13_lv_nmos w=20u l=0.5u
X12 cfn p2 voutn vss sg13_lv_nmos w=20u l=0.5u
C0 voutp vss 20f
.ends mdac1_core
"""


def test_finder_reads_nets_by_port_order():
    instance, nets = loops.break_points(EXTRACTED, "mdac1_core", "ota_stage1")
    assert instance == "X17"
    assert nets == {"vinp": "a_120_n44#", "vinn": "a_88_n44#", "voutp": "voutp", "voutn": "voutn"}


def test_probed_copy_breaks_only_the_amplifier_pins():
    lines, instance = loops.probed_mdac(EXTRACTED, "mdac1_core", "ota_stage1", "dut")
    ota = next(line.split() for line in lines if line.split()[0] == instance)
    assert ota[3:5] == ["probe_xp", "probe_xn"] and ota[-1] == "ota_stage1_dut"
    switch = next(line.split() for line in lines if line.split()[0] == "X11")
    assert switch[3] == "voutp"
    assert "Vzp voutp probe_xp DC 0 AC 0" in lines
    keepers = [line for line in lines if line.startswith("RkX")]
    assert len(keepers) == 4


def test_keepers_give_the_low_frequency_feedback_factor_of_the_gain_row():
    # the stage-1 loop gain row's limit is the OTA gain row times this 2/9
    text = (ROOT / "spice/mdac1_core.spice").read_text() + (ROOT / "spice/ota_stage1.spice").read_text()
    lines, _ = loops.probed_mdac(text, "mdac1_core", "ota_stage1", "dut")
    _, nets = loops.break_points(text, "mdac1_core", "ota_stage1")
    for summing in (nets["vinp"], nets["vinn"]):
        conductance = {}
        for fields in (line.split() for line in lines if line[0] in "Rr"):
            if summing in fields[1:3]:
                other = fields[2] if fields[1] == summing else fields[1]
                conductance[other] = conductance.get(other, 0) + 1 / float(fields[3])
        feedback = sum(value for node, value in conductance.items() if node.startswith("cf"))
        assert feedback / sum(conductance.values()) == pytest.approx(2 / 9)


def test_renamed_output_net_is_followed():
    renamed = EXTRACTED.replace(" voutp voutn vocm ibias pre preb p1 ", " n_7 voutn vocm ibias pre preb p1 ")
    renamed = renamed.replace("X11 cfp p2 voutp", "X11 cfp p2 n_7")
    _, nets = loops.break_points(renamed, "mdac1_core", "ota_stage1")
    assert nets["voutp"] == "n_7"


def test_output_that_reaches_nothing_fails():
    dangling = EXTRACTED.replace(" voutp voutn vocm ibias pre preb p1 ", " n_7 voutn vocm ibias pre preb p1 ")
    with pytest.raises(MeasureError):
        loops.break_points(dangling, "mdac1_core", "ota_stage1")


def test_missing_or_doubled_amplifier_fails():
    with pytest.raises(MeasureError):
        loops.break_points(EXTRACTED.replace("ota_stage1\nX3", "ota_other\nX3"), "mdac1_core", "ota_stage1")
    doubled = EXTRACTED.replace("X3 a_88", "X18 a_1 a_2 o1 o2 vocm ibias pre preb p1 p1b p2 p2b vdd vss ota_stage1\nX3 a_88")
    with pytest.raises(MeasureError):
        loops.break_points(doubled, "mdac1_core", "ota_stage1")


def test_includes_are_read_in_place(tmp_path):
    (tmp_path / "core.spice").write_text(EXTRACTED)
    (tmp_path / "cells.spice").write_text(f".include {tmp_path / 'core.spice'}\n")
    assert "X17" in loop.netlist_text(tmp_path / "cells.spice")


# ---------------------------------------------------------------------------
# bootstrap-switch keeper and operating-point read-back
# ---------------------------------------------------------------------------
SWITCH = """
.subckt bootstrap_switch vin outs outf ck ckb vdd vss
XMs outs gate vin vss sg13_lv_nmos w=16u l=0.13u
X7 a_5_9# a_3_1# cap_cmim w=18u l=18u
XMc a_5_9# gate vdd a_5_9# sg13_lv_pmos w=2u l=0.13u
.ends bootstrap_switch
"""


def test_keeper_holds_the_supply_across_the_boost_capacitor():
    lines, name = loops.kept_switch(SWITCH)
    assert name == "bootstrap_switch_kept"
    assert lines[0].split()[1] == name and lines[-1] == f".ends {name}"
    assert "EkX7 keep_X7 a_3_1# vdd vss 1" in lines
    assert f"RkX7 keep_X7 a_5_9# {loops.KEEP}" in lines


def test_keeper_needs_exactly_one_capacitor():
    with pytest.raises(MeasureError):
        loops.kept_switch(SWITCH.replace("cap_cmim", "cap_other"))
    doubled = SWITCH.replace("XMc ", "X8 a_5_9# vss cap_cmim w=2u l=2u\nXMc ")
    with pytest.raises(MeasureError):
        loops.kept_switch(doubled)


LOG = """Note: Starting dynamic gmin stepping
v(csp) = 5.999982e-01
v(inp) = 6.000000e-01
v(inn) = 4.530000e-01
"""


def test_operating_point_is_read_back_by_node():
    assert loops.operating_point(LOG, ["csp", "inn"]) == {"csp": 0.5999982, "inn": 0.453}


def test_operating_point_missing_or_doubled_fails():
    with pytest.raises(MeasureError):
        loops.operating_point(LOG, ["csn"])
    with pytest.raises(MeasureError):
        loops.operating_point(LOG + "v(inp) = 6.1e-01\n", ["inp"])
    with pytest.raises(MeasureError):
        loops.operating_point("v(csp) = nan\n", ["csp"])


def test_control_prints_operating_point_before_the_first_sweep():
    probe = loops.differential("xdut", "op", "on")
    text = loops.control({"hold_diff": probe}, report=["csp", "inp"]).splitlines()
    assert text[:4] == [".control", "op", "print v(csp)", "print v(inp)"]
    assert text.index("print v(inp)") < next(i for i, line in enumerate(text) if line.startswith("ac "))


# ---------------------------------------------------------------------------
# flat extraction of the drawn stage-1 core
# ---------------------------------------------------------------------------
def flattened(drop=None):
    """The stage-1 core as Magic writes it: one line a finger, OTA nets behind xota_."""
    text = (ROOT / "spice/mdac1_core.spice").read_text() + (ROOT / "spice/ota_stage1.spice").read_text()
    core = loop.subckt(text, "mdac1_core")
    ota = loop.subckt(text, "ota_stage1")
    pins = dict(zip(loop.ports(ota), next(line.split()[1:15] for line in core if line.startswith("XOTA"))))
    out = [core[0]]
    count = 0
    for lines, net_of in ((core[1:-1], lambda n: n), (ota[1:-1], lambda n: pins.get(n, f"xota_{n}"))):
        for line in lines:
            fields = line.split()
            model = loop.instance_model(fields)
            if model in ("cparasitic", "ota_stage1", "booster_n", "booster_p") or fields[0] == drop:
                continue
            nodes = [net_of(node) for node in fields[1:fields.index(model)]]
            if model == "cap_cmim":
                out.append(f"X{count} {' '.join(nodes)} cap_cmim {' '.join(fields[-2:])}")
                count += 1
                continue
            values = dict(field.split("=") for field in fields if "=" in field)
            fingers = int(values.get("ng", 1))
            width = float(values["w"].rstrip("u")) / fingers
            for _ in range(fingers):
                out.append(f"X{count} {' '.join(nodes)} {model} w={width:g}u l={values['l']}")
                count += 1
    out += ["C0 voutp xota_foldp 1f", "C1 voutp vss 2f", ".ends mdac1_core"]
    return "\n".join(out) + "\n"


def test_flat_copy_breaks_the_amplifier_side_only():
    lines, instance = loops.probed_mdac(flattened(), "mdac1_core", "ota_stage1", "dut")
    assert instance == "XOTA" and loops.is_flat(lines, instance)
    on_probe = [line.split() for line in lines if "probe_xp" in line.split()[1:3] or
                (line[0] == "X" and "probe_xp" in line.split())]
    models = sorted(loop.instance_model(fields) for fields in on_probe if fields[0][0] == "X")
    # XMCNP and XMCPP by finger, XCMP, XSS1N/P and XSP1N/P
    assert models.count("sg13_lv_nmos") == 6 + 2 and models.count("sg13_lv_pmos") == 6 + 2
    assert models.count("cap_cmim") == 1
    assert "C0 probe_xp xota_foldp 1f" in lines and "C1 voutp vss 2f" in lines
    assert "Vzp voutp probe_xp DC 0 AC 0" in lines
    # the hold switches stay on the MDAC's side
    assert any(line.split()[1:4] == ["cfp", "p2", "voutp"] for line in lines)
    gates = [line for line in lines if line.split()[2:3] == ["xota_probe_cmg"]]
    assert len(gates) == 24


def test_flat_probe_names():
    found = loops.probes("xdut", "xota", "ota_stage1", flat=True)
    assert found["cm"] == dict(v=["v.xdut.vzc"], i=["i.xdut.izc"], x=["xdut.xota_vcmfb"],
                               y=["xdut.xota_probe_cmg"])
    assert found["booster_n"]["x"] == ["xdut.xota_gnp"]


def test_flat_device_that_does_not_add_up_fails():
    text = flattened()
    finger = next(line for line in text.splitlines() if " xota_gnp xota_foldp " in line)
    with pytest.raises(MeasureError):
        loops.probed_mdac(text.replace(finger + "\n", ""), "mdac1_core", "ota_stage1", "dut")


def test_flat_core_without_amplifier_nets_fails():
    text = flattened().replace("xota_", "q_")
    with pytest.raises(MeasureError):
        loops.probed_mdac(text, "mdac1_core", "ota_stage1", "dut")
