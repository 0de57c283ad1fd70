"""Bench minutes from a sign-off run folder: known answers and missing parts."""

import json
import os

import pytest

from bamvik.bench_minutes import bench_minutes, group_seconds, main


def make_run(folder, start, end, post_end=None):
    """A run folder whose command file is dated start and whose logs end."""
    folder.mkdir(parents=True)
    files = {"run.log.cmd": start, "run.sp": start, "run.log": end}
    if post_end is not None:
        files["post.log.cmd"] = end
        files["post.log"] = post_end
    files["codes.txt"] = end + 9999.0   # a data file rewritten later is not a log
    for name, stamp in files.items():
        path = folder / name
        path.write_text("x")
        os.utime(path, (stamp, stamp))


def test_minutes_of_each_run_and_bench(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec / "converter_sine" / "typical", 1000.0, 1000.0 + 30 * 60, 1000.0 + 31 * 60)
    make_run(spec / "converter_sine" / "cold", 2000.0, 2000.0 + 45 * 60)
    make_run(spec / "startup" / "fast", 0.0, 6 * 60)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    table = bench_minutes(spec)
    assert sorted(table) == ["converter_sine", "startup"]
    assert sorted(table["converter_sine"]) == pytest.approx([31.0, 45.0])
    assert table["startup"] == pytest.approx([6.0])


def test_bench_without_a_run_fails(tmp_path):
    spec = tmp_path / "spec"
    (spec / "converter_sine" / "typical").mkdir(parents=True)
    with pytest.raises(ValueError):
        bench_minutes(spec)


def test_run_without_a_log_fails(tmp_path):
    folder = tmp_path / "spec" / "startup" / "typical"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("x")
    with pytest.raises(ValueError):
        bench_minutes(tmp_path / "spec")


def test_report_without_spec_check_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"logic": {"seconds": 0.0}}}))
    with pytest.raises(ValueError):
        group_seconds(report)
    report.write_text("{not json")
    with pytest.raises(ValueError):
        group_seconds(report)


def test_main_prints_and_fails_on_a_missing_folder(tmp_path, capsys):
    assert main([str(tmp_path / "absent")]) == 1
    make_run(tmp_path / "spec" / "startup" / "slow", 0.0, 120.0)
    (tmp_path / "report.json").write_text(json.dumps(
        {"checks": {"spec": {"seconds": 600.0}, "lock": {"seconds": 1.0}}}))
    assert main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "spec 10.0" in out
    assert "startup" in out and "2.0" in out
