# ===========================================================================
# test_break_points.py  Loop break points found by connectivity
# ===========================================================================
import pytest

from bamvik import loop
from bamvik.benches import loops
from bamvik.measure import MeasureError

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
