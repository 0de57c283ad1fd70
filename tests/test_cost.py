# ===========================================================================
# test_cost.py  MOSFET counts and the cut sine deck
# ===========================================================================
import pytest

from bamvik import cost, measure

NETLIST = """
.subckt inv y a vdd vss
XN0 y a vss vss sg13_lv_nmos w=1u l=0.13u
XP0 y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
.subckt pair y a vdd vss
X1 m a vdd vss inv
X2 y m vdd vss inv
XC y vss cap_cmim w=8u l=8u
.ends
.subckt adc_core a y vdd vss
Xa y1 a vdd vss pair
Xb y2 a vdd vss pair
Xc y a vdd vss inv
XM3 y a
+ vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_counts_by_block_known_answer():
    table = cost.definitions(NETLIST)
    assert cost.mosfets(table, "pair") == 4
    rows = cost.by_block(table)
    assert rows == [("pair", 2, 8), ("inv", 1, 2), ("sg13_lv_nmos", 1, 1)]
    assert sum(row[2] for row in rows) == 11


def test_missing_top_level_fails():
    with pytest.raises(measure.MeasureError):
        cost.by_block(cost.definitions(".subckt inv y a\nXN0 y a 0 0 sg13_lv_nmos\n.ends\n"))


def test_self_reference_fails():
    table = cost.definitions(".subckt adc_core a\nX1 a adc_core\n.ends\n")
    with pytest.raises(measure.MeasureError):
        cost.by_block(table)


def test_short_deck_stops_after_its_periods():
    deck = ("title\n.param tclock=50n\n.param period=65.1n\n.csparam tstop={tstop}\n"
            ".control\ntran 0.5n $&tstop\nwrdata x.txt v(a)\n.endc\n.end\n")
    text = cost.short_deck(deck)
    assert ".csparam tcost={tclock + 20*period}" in text
    assert "tran 0.5n $&tcost" in text and "rusage all" in text
    assert "wrdata" not in text and "title" not in text


def test_short_deck_keeps_the_maximum_step():
    deck = ("title\n.param tclock=50n\n.param period=65.1n\n.csparam tstop={tstop}\n"
            ".control\ntran 0.5n $&tstop 0 2n\n.endc\n.end\n")
    assert "tran 0.5n $&tcost 0 2n\n" in cost.short_deck(deck)


def test_short_deck_without_its_tran_line_fails():
    deck = "title\n.csparam tstop={tstop}\n.control\ntran 0.5n 10n\n.endc\n.end\n"
    with pytest.raises(measure.MeasureError):
        cost.short_deck(deck)


def test_short_deck_without_its_stop_fails():
    with pytest.raises(measure.MeasureError):
        cost.short_deck("title\n.control\ntran 1n 10n\n.endc\n.end\n")


def test_account_reads_rusage_and_fails_without_it():
    log = ("Transient iterations = 3400\nCircuit Equations = 6517\n"
           "Transient timepoints = 730\nRejected timepoints = 236\n")
    assert cost.account(log) == {"iterations": 3400, "accepted": 730, "rejected": 236, "equations": 6517}
    with pytest.raises(measure.MeasureError):
        cost.account("Transient iterations = 3400\n")
