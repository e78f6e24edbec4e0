import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dogmid import inputs, predict

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SHARED = ("operating_point.ctl", "ddcc_state.inc", "ddcc_nodes.ctl")


def header(corner_name):
    """The kit's models at one locked corner without mismatch, with the corner's parameters, as signoff gives them."""
    corners, _ = inputs.locked_limits(ROOT / "signoff" / "ddcc.limits.toml")
    corner = corners[corner_name]
    lines = predict.corner_header("sky130A", {"name": corner_name, **corner})
    return lines + [f".param {key}={value}" for key, value in corner.get("params", {}).items()]


def _prepare(folder, corner, cells):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    for name in SHARED:
        shutil.copy(BENCHES / name, folder / name)
    # signoff writes the project's path for $ROOT in a deck and what it includes.
    (folder / "operating_point.ctl").write_text(predict.operating_point(ROOT))
    (folder / "cells.spice").write_text("".join((Path(cells) / f"{name}.spice").read_text()
                                                for name in ("ddcc_gm", "ddcc")))
    # signoff's own start-up lines. ng_nomodcheck matters: the pfet bin of MBC, 1/20 um, fails the model check at ss.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       "set ngbehavior=hsa\n")
    return {"PATH": os.environ["PATH"], "SPICE_USERINIT_DIR": str(folder)}


def deck_run(folder, bench, corner="tt", cells=CELLS, deck=None):
    """One deck of benches/ at one locked corner, in folder, with the cells of cells. Returns ngspice's exit status
    and what it printed."""
    environment = _prepare(folder, corner, cells)
    lines = (deck if deck is not None else (BENCHES / f"{bench}.sp").read_text()).splitlines()
    (folder / "run.sp").write_text("\n".join([lines[0], *header(corner), ".include cells.spice", *lines[1:]]) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    return done.returncode, done.stdout + done.stderr


def run_deck(folder, bench, corner="tt", cells=CELLS, deck=None):
    """What one deck printed, where ngspice finished it."""
    status, output = deck_run(folder, bench, corner, cells, deck)
    if status != 0:
        pytest.fail(f"ngspice exited {status} on {folder / 'run.sp'}:\n{output[-2000:]}")
    return output


def run_stability(folder, corner="tt", cells=CELLS, scale=None):
    """The stability command at one locked corner, as signoff runs it, with SIGNOFF_IBIAS_SCALE set to scale where
    one is given. Returns its exit status and output."""
    environment = _prepare(folder, corner, cells)
    (folder / "header.spice").write_text("\n".join(header(corner)) + "\n")
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                    "SIGNOFF_NETLIST": str(folder / "cells.spice")}
    if scale is not None:
        environment["SIGNOFF_IBIAS_SCALE"] = scale
    done = subprocess.run([sys.executable, str(BENCHES / "stability.py")], cwd=ROOT, capture_output=True, text=True,
                          env=environment)
    return done.returncode, done.stdout + done.stderr


def values(log, name):
    """Every value that a run printed under name, in order."""
    return [float(value) for value in re.findall(rf"(?m)^{name} = ({NUMBER})\s*$", log)]
