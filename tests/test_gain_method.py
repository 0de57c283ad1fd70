# ===========================================================================
# test_gain_method.py  The gain bench reads an ideal 80 dB amplifier
# ===========================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bamvik import measure, results

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")


def typical_header():
    models = KIT / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".temp 27",
        ".param vdd=1.2",
    ])


def test_gain_bench_reads_ideal_amplifier(tmp_path):
    if shutil.which("ngspice") is None or not KIT.is_dir():
        pytest.fail("ngspice or the kit is missing, so the gain method cannot be checked")
    bench = (ROOT / "benches/ota1_gain.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = bench.split("\n", 1)
    deck = "\n".join([title, typical_header(),
                      f".include {ROOT / 'tests/cases/ideal_ota_stage1.spice'}", body])
    (tmp_path / "gain.sp").write_text(deck)
    osdi = sorted((KIT / "osdi").glob("*.osdi"))
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    log = tmp_path / "run.log"
    with open(log, "w") as handle:
        subprocess.run(["ngspice", "-b", "gain.sp"], cwd=tmp_path, stdout=handle,
                       stderr=subprocess.STDOUT, check=True)
    text = log.read_text()
    assert "aborted" not in text and "too small" not in text, "the test deck did not run through"
    found = results.figures(log)
    vout_1, verr_1, vout_2, verr_2 = results.need(found, "vout_1", "verr_1", "vout_2", "verr_2")
    gain_db = measure.to_db(measure.gain_slope([vout_1, vout_2], [verr_1, verr_2]))
    assert gain_db == pytest.approx(80, abs=0.5)
