import shutil
import subprocess
from pathlib import Path

from dogmid.cells import ddcc_gm

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "unbalance_quad.patch"


def test_unbalance_quad_narrows_m1_alone(tmp_path):
    assert "Deliberate test bug" in PATCH.read_text().split("\n")[0]
    (tmp_path / "specs").mkdir()
    shutil.copy(ROOT / "specs" / "ddcc_gm.toml", tmp_path / "specs" / "ddcc_gm.toml")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    widths = {device.name: device.w for device in ddcc_gm.load(tmp_path / "specs" / "ddcc_gm.toml")["quad"].devices}
    assert widths == {"M1": 9.0, "M2": 10.0, "M3": 10.0, "M4": 10.0}
