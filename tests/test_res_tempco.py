import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "benches" / "study" / "gm_tempco.py"
CONTINUOUS = "sky130A/libs.tech/combined/continuous"
BODY = ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25"

specification = importlib.util.spec_from_file_location("gm_tempco", RUNNER)
gm_tempco = importlib.util.module_from_spec(specification)
specification.loader.exec_module(gm_tempco)

# The regenerated cell cuts R_D into 10 segments of 22.8 um, so the runner must take that cut as well.
TEN_SEGMENTS = "\n".join(
    [".subckt ddcc_gm Y1 Y2 Y3 X P N VBN VDD VSS", "XMB1_1 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20"]
    + [f"XRA_{index} a{index} a{index + 1} VSS sky130_fd_pr__res_xhigh_po_2p85 l=22.8" for index in range(1, 11)]
    + [".ends ddcc_gm"])


def lengths(text):
    resistors, others = [], []
    for line in text.splitlines():
        if match := re.search(r"\sl=(\S+)", line):
            (resistors if "res_xhigh_po" in line else others).append(float(match.group(1)))
    return resistors, others


@pytest.mark.parametrize("committed", [True, False], ids=["committed", "ten_segments"])
def test_segments_scaled_by_the_card_at_125_c(committed):
    cell = gm_tempco.CELL.read_text() if committed else TEN_SEGMENTS
    # Typical sheet of 2000 ohm, tc1 = -1.47e-3 - 5e-7 x 2000 /K, tc2 = 2.7e-6 /K2, tnom = 25 C
    tc1 = -1.47e-3 - 5e-7 * 2000
    hand = 1 + tc1 * 100 + 2.7e-6 * 100 ** 2
    ratio = gm_tempco.resistance_ratio(Path(os.environ["PDK_ROOT"]), "nom", 125)
    assert ratio == pytest.approx(hand, abs=1e-4)
    before, others = lengths(cell)
    after, others_after = lengths(gm_tempco.scaled_cell(cell, ratio))
    assert before and after == pytest.approx([length * hand for length in before], rel=1e-4)
    assert others_after == others


@pytest.mark.parametrize("edit", [
    (BODY + "\n", ""),
    ("tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} ", ""),
    ("tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", "tc1 = {-1.47e-3-5e-7*}"),
], ids=["no_model_line", "no_tc1", "garbled_tc1"])
def test_bad_card_stops_the_runner(tmp_path, edit):
    pdk = Path(os.environ["PDK_ROOT"])
    kit = tmp_path / "pdk" / CONTINUOUS
    kit.mkdir(parents=True)
    card = (pdk / CONTINUOUS / "models_resistors.spice").read_text()
    assert BODY + "\n" in card and edit[0] in card
    (kit / "models_resistors.spice").write_text(card.replace(edit[0], edit[1]))
    for corner in ("nom", "high", "low"):
        name = f"parameters_res_{corner}.spice"
        (kit / name).write_text((pdk / CONTINUOUS / name).read_text())
    output = tmp_path / "out"
    done = subprocess.run([sys.executable, str(RUNNER), "-o", str(output)], capture_output=True, text=True,
                          env=dict(os.environ, PDK_ROOT=str(tmp_path / "pdk")), timeout=60)
    assert done.returncode != 0
    assert "models_resistors.spice" in done.stderr
    assert not list(output.glob("*.sp"))
