# ===========================================================================
# test_startup.py  Start-up post on made-up waveforms
# ===========================================================================
import numpy as np
import pytest

from bamvik import measure
from bamvik.post import startup as post

PERIOD = 65.1e-9
RAMP = 50e-9
SUPPLY = 1.2
PERIODS = 22
INPUT = 0.2e-3


def write_run(folder, held=None):
    """A settled start-up: constant current and common modes, stage k at 2^k times the input."""
    time = np.arange(0, PERIODS * PERIOD, 0.1e-9)
    vectors = np.zeros((time.size, 18))
    vectors[:, 0] = -2e-3
    phase = ((time - RAMP) % PERIOD) / PERIOD
    vectors[:, 1] = np.where((time > RAMP) & (phase < 0.5), SUPPLY, 0.0)
    for stage in range(1, 9):
        difference = INPUT * 2**stage if held is None else held(stage)
        vectors[:, 2 * stage] = 0.55 + difference / 2
        vectors[:, 2 * stage + 1] = 0.55 - difference / 2
    table = np.empty((time.size, 36))
    table[:, 0::2] = time[:, None]
    table[:, 1::2] = vectors
    np.savetxt(folder / "startup.txt", table)
    (folder / "run.log").write_text(
        f"ramp_end_s = {RAMP}\nread_period_s = {PERIOD}\nsupply_v = {SUPPLY}\ninput_diff_v = {INPUT}\n")


def test_settled_run_prints_its_time(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()
    out = capsys.readouterr().out
    assert "settle_us = " in out
    assert "stage8_held_mv = 51.20" in out


def test_stage_off_its_level_is_not_the_input_meant(tmp_path, monkeypatch):
    # stage 3 decided D = +1 and holds its residue 400 mV lower
    write_run(tmp_path, held=lambda stage: INPUT * 2**stage - (0.4 if stage == 3 else 0.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="not the input meant"):
        post.main()


def test_zero_input_is_not_the_input_meant(tmp_path, monkeypatch):
    write_run(tmp_path, held=lambda stage: 0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="stage 1 holds"):
        post.main()
