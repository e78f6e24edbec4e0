import importlib.util
import tomllib
from pathlib import Path

import numpy as np
import pytest

from dogmid import lut

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "study" / "offset_sensitivity.py"


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("offset_sensitivity", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def cells():
    return {name: (ROOT / "cells" / f"{name}.spice").read_text() for name in ("ddcc_gm", "ddcc")}


def slope(study, folder, cells, device, base):
    moved = dict(cells, ddcc_gm=study.shifted(cells["ddcc_gm"], device))
    return (study.offset(folder / device, "tt", moved) - base) / study.SHIFT


def test_quad_and_sink_slopes_agree_with_hand_figures(study, cells, tmp_path):
    base = study.offset(tmp_path / "none", "tt", cells)
    quad, first, second = (slope(study, tmp_path, cells, device, base) for device in ("M1", "MB1", "MB2"))
    # A quad device's threshold is an input offset of its own.
    assert quad == pytest.approx(1.0, abs=0.02)
    # A sink's error current splits between its pair, and the loop takes back about R_D / 2 of it at X.
    gm_cell = tomllib.loads((ROOT / "specs" / "ddcc_gm.toml").read_text())
    sheet = tomllib.loads((ROOT / "specs" / "ddcc.toml").read_text())["sheet_resistance"]
    sink, resistance = gm_cell["sinks"], gm_cell["degeneration"]["squares"] * sheet
    table = lut.Table.load(ROOT / "build" / "lut" / "nfet_01v8_tt.npz")
    density = 5e-6 / (sink["w"] * sink["fingers"])
    vgs = float(np.interp(density, table.curve("id", sink["l"], 0.3), table.axes["vgs"]))
    gm = table.at("gm", sink["l"], vgs, 0.3) / table.at("id", sink["l"], vgs, 0.3) * 5e-6
    assert first == pytest.approx(gm * resistance / 2, rel=0.1)
    assert second == pytest.approx(-first, rel=0.02)


def test_shift_of_a_device_that_is_not_there_stops(study, cells):
    with pytest.raises(SystemExit, match="no finger of MQ9"):
        study.shifted(cells["ddcc_gm"], "MQ9")


def test_run_that_prints_no_offset_stops(study, cells, tmp_path):
    garbled = dict(cells, ddcc="* no subcircuit here\n")
    with pytest.raises(SystemExit, match="ngspice failed"):
        study.offset(tmp_path / "garbled", "tt", garbled)
