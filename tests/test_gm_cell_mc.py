import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "study" / "gm_cell_mc.py"

specification = importlib.util.spec_from_file_location("gm_cell_mc", SCRIPT)
gm_cell_mc = importlib.util.module_from_spec(specification)
specification.loader.exec_module(gm_cell_mc)


def log(tmp_path, name, values, label="gain error from Y1"):
    path = tmp_path / name
    lines = ["ddcc_gm over 2 samples: ignored"]
    lines += [f"sample {index}: {label} = {value} %" for index, value in enumerate(values, 1)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_summary_pools_the_samples_of_every_log(tmp_path, capsys):
    gm_cell_mc.summary([log(tmp_path, "a.log", [0.1, -0.2]), log(tmp_path, "b.log", [0.3, 0.0])])
    values = [0.1, -0.2, 0.3, 0.0]
    average = sum(values) / 4
    sigma = math.sqrt(sum((value - average) ** 2 for value in values) / 3)
    assert capsys.readouterr().out.strip() == \
        f"ddcc_gm over 4 samples: gain error from Y1 mean = {average:.4g} %, sigma = {sigma:.4g} %"


@pytest.mark.parametrize("content", ["ddcc_gm over 3 samples: no sample lines\n",
                                     "sample 1: gain error from Y1 =  %\nsample 2: gain error from Y1 = 0.1 %\n",
                                     "sample 1: gain error from Y1 = nan %\nsample 2: gain error from Y1 = 0.1 %\n",
                                     "sample 1: gain error from Y1 = 0.1 %\n"])
def test_summary_refuses_a_log_without_good_samples(tmp_path, content):
    path = tmp_path / "run.log"
    path.write_text(content)
    with pytest.raises(SystemExit, match="gm_cell_mc: "):
        gm_cell_mc.summary([path])


def test_summary_of_a_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--summary", str(tmp_path / "none.log")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "gm_cell_mc: cannot read" in done.stderr


def test_gain_deck_takes_each_gain_from_a_step_either_side_of_vref(tmp_path):
    deck = gm_cell_mc.deck(3, "gain", ROOT / "cells" / "ddcc_gm.spice", True, 7)
    assert ".option seed=7" in deck and "dc vy1 1.00 1.20 0.10" in deck and "dc vy2 1.00 1.20 0.10" in deck
    assert "let error_y1[2] = (1*(v(x3)[2]-v(x3)[0])/0.2-1)*100" in deck
    assert "let error_y2[0] = (-1*(v(x1)[2]-v(x1)[0])/0.2-1)*100" in deck
    assert ".param sw_mm_sky130_fd_pr__res_high_po=0" not in deck
    quiet = gm_cell_mc.deck(3, "gain", ROOT / "cells" / "ddcc_gm.spice", False, 7)
    assert all(f".param {name}=0" in quiet for name in gm_cell_mc.RESISTOR_MISMATCH)
