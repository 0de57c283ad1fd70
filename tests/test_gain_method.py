# ===========================================================================
# test_gain_method.py  The gain bench reads an ideal 80 dB amplifier
# ===========================================================================
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bamvik import results

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
             "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# the blocks that the sign-off command hands the bench, less the amplifier
BLOCKS = ["bias", "clock_generator", "reference_ladder", "bootstrap_switch", "mdac1_core", "comparator"]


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
    includes = [f".include {CELLS}"] + [f".include {ROOT / 'spice' / block}.spice" for block in BLOCKS]
    deck = "\n".join([title, typical_header(), *includes,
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
    post = subprocess.run([sys.executable, "-m", "bamvik.post.ota1_gain"], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert post.returncode == 0, post.stderr
    (tmp_path / "post.log").write_text(post.stdout)
    gain_db, = results.need(results.figures(tmp_path / "post.log"), "gain_db")
    assert gain_db == pytest.approx(80, abs=0.5)
