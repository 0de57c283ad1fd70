# ===========================================================================
# test_wiring.py  Wiring capacitance read from an extraction
# ===========================================================================
import pytest

from layout.wiring import value_of, wiring

DECK = """* extracted
.subckt cell sump sumn vss
C0 sump vss 1.5f
C1 sump sumn 0.25f
C2 sumn vss
+ 2e-15
.ends
"""


def test_suffixes():
    assert value_of("1.5f") == pytest.approx(1.5e-15)
    assert value_of("2e-15") == pytest.approx(2e-15)
    assert value_of("0.3p") == pytest.approx(3e-13)


def test_totals_and_neighbours():
    total, between = wiring(DECK)
    assert total["sump"] == pytest.approx(1.75e-15)
    assert total["sumn"] == pytest.approx(2.25e-15)
    assert between[("sumn", "sump")] == pytest.approx(0.25e-15)


def test_unreadable_line_fails():
    with pytest.raises(ValueError):
        wiring("C0 sump vss\n")
