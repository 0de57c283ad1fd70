# ===========================================================================
# test_loop_figures.py  Stage-1 loop bench figures from loop-gain curves
# ===========================================================================
import numpy as np
import pytest

from bamvik.benches import mdac1_loop
from bamvik.measure import MeasureError


def two_pole_loop(frequency, dc=1e4, pole1=1e4, pole2=200e6):
    return dc / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


FREQUENCY = np.logspace(3, 10, 281)


def test_every_loop_read():
    curves = {"hold_cm": (FREQUENCY, two_pole_loop(FREQUENCY, dc=100)),
              "hold_diff": (FREQUENCY, two_pole_loop(FREQUENCY))}
    figures, unread = mdac1_loop.loop_figures(curves)
    assert not unread
    assert figures["hold_diff_gain_db"] == pytest.approx(80 - 10 * np.log10(1.01), abs=1e-6)
    rows = mdac1_loop.row_figures(list(curves), figures, unread)
    assert rows["loop_gain_db"] == figures["hold_diff_gain_db"]
    assert rows["phase_margin_deg"] == figures["hold_diff_deg"]
    assert rows["local_phase_margin_deg"] == figures["hold_cm_deg"]


def test_dead_booster_loop_keeps_the_gains_and_drops_its_margin():
    curves = {"hold_booster_n": (FREQUENCY, 7.4e-7 * two_pole_loop(FREQUENCY, dc=1)),
              "hold_diff": (FREQUENCY, 3.2 * two_pole_loop(FREQUENCY, dc=1))}
    figures, unread = mdac1_loop.loop_figures(curves)
    assert list(unread) == ["hold_booster_n"]
    assert figures["hold_booster_n_gain_db"] == pytest.approx(-122.6, abs=0.1)
    rows = mdac1_loop.row_figures(list(curves), figures, unread)
    assert rows["loop_gain_db"] == pytest.approx(10.1, abs=0.1)
    assert "phase_margin_deg" in rows and "local_phase_margin_deg" not in rows


def test_rows_need_one_differential_and_a_local_loop():
    curves = {"hold_cm": (FREQUENCY, two_pole_loop(FREQUENCY, dc=100))}
    figures, unread = mdac1_loop.loop_figures(curves)
    with pytest.raises(MeasureError):
        mdac1_loop.row_figures(list(curves), figures, unread)


def test_hold_deck_with_both_switches_off():
    log = "v(xbsp.gate) = 1.7e-05\nv(xbsn.gate) = 1.6e-05\n"
    mdac1_loop.check_off(log)


def test_hold_deck_with_a_switch_on_fails():
    # a boosted gate, as the sampling deck's operating point gives
    log = "v(xbsp.gate) = 1.80\nv(xbsn.gate) = 1.6e-05\n"
    with pytest.raises(MeasureError, match="xbsp.gate .* not off"):
        mdac1_loop.check_off(log)
