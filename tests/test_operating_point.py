import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from dogmid import lut, spice, state

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "operating_point"
# The block as it stood with R_D in res_xhigh_po, whose expression held the T1 sample's false state up.
XHIGH = CASES / "xhigh"
DECKS = ["gain", "offset", "supply", "xres", "zres", "tracking", "bw", "thd", "stability"]
# The offset sample of the third review (T1) whose operating point strayed to 4.7e8 V.
SEED = 12250069
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def block_nodes(folder=BENCHES):
    text = (folder / "ddcc_nodes.ctl").read_text()
    return re.search(r"set blocknodes = \( (.*) \)", text)[1].split()


def run(folder, deck, seed=SEED, cells=ROOT / "cells"):
    """A deck at tt with the kit's mismatch models and one sample, as signoff runs it, in folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    library, _ = lut.library("sky130A")
    lines = deck.splitlines()
    header = [lines[0], f'.lib "{library}" tt_mm', f".option seed={seed}", ".temp 27", ".param vdd=1.8 vref=1.1",
              f".include {cells / 'ddcc_gm.spice'}", f".include {cells / 'ddcc.spice'}"]
    (folder / "run.sp").write_text("\n".join(header + lines[1:]) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SPICE_USERINIT_DIR": str(folder)})
    return done.stdout + done.stderr


def bench_copy(folder, include, nodes=BENCHES):
    """The offset bench in folder, with include in place of ddcc_state.inc and the node list of nodes."""
    for name in ("offset.sp", "operating_point.ctl"):
        shutil.copy(BENCHES / name, folder / name)
    shutil.copy(nodes / "ddcc_nodes.ctl", folder / "ddcc_nodes.ctl")
    (folder / "ddcc_state.inc").write_text(include)
    return (folder / "offset.sp").read_text()


def figures(log):
    return {name: float(value) for name, value in re.findall(rf"(?m)^(vos_mv|restarts) = ({NUMBER})\s*$", log)}


# THE BENCHES
@pytest.mark.parametrize("name", DECKS)
def test_bench_finds_its_point_through_the_guard(name):
    deck = (BENCHES / f"{name}.sp").read_text()
    control = deck[deck.index(".control"):]
    assert ".include ddcc_state.inc" in deck and ".option reltol=1e-6" in deck and ".option rshunt=1e12" in deck
    assert ".include ddcc_nodes.ctl" in control and ".include operating_point.ctl" in control
    assert re.search(r"(?m)^xdut \S+ \S+ \S+ x z ibias vdd 0 (xf )?ddcc$", deck)
    assert 'echo "restarts = $restarts"' in control
    for own in (".nodeset", "optran", "\nop\n"):
        assert own not in deck


def test_guard_turns_off_the_transient_fallback():
    text = (BENCHES / "operating_point.ctl").read_text()
    assert re.search(r"(?m)^optran 1 1 1 0 ", text)


def test_node_list_matches_the_nodesets():
    include = (BENCHES / "ddcc_state.inc").read_text()
    nodesets = re.findall(r"(?m)^\.nodeset v\((\S+)\)=\{state_scale\*state(\d+)\}$", include)
    assert [name for name, _ in nodesets] == block_nodes()
    assert [int(index) for _, index in nodesets] == list(range(len(nodesets)))
    assert "x" in block_nodes() and any(name.startswith("xdut.xgm.xra_") for name in block_nodes())


def test_kept_block_is_the_one_with_xhigh_po():
    assert "sky130_fd_pr__res_xhigh_po_2p85" in (XHIGH / "ddcc_gm.spice").read_text()
    assert "res_xhigh_po" not in (ROOT / "cells" / "ddcc_gm.spice").read_text()


# THE RESTART
@pytest.fixture(scope="module")
def false_state(tmp_path_factory):
    """The nodes of the T1 sample as the old offset bench left them, on the block with R_D in res_xhigh_po."""
    folder = tmp_path_factory.mktemp("false_state")
    run(folder, (CASES / "false_state.sp").read_text(), cells=XHIGH)
    vectors = spice.read_raw(folder / "false_state.raw")
    return {name: float(vectors[f"v({name})"][-1]) for name in block_nodes(XHIGH)}


def test_old_bench_kept_a_state_outside_the_rails(false_state):
    assert max(abs(value) for value in false_state.values()) > 1e6


def test_a_stray_point_restarts_from_power_up(tmp_path, false_state):
    clean = tmp_path / "clean"
    clean.mkdir()
    reference = figures(run(clean, bench_copy(clean, (XHIGH / "ddcc_state.inc").read_text(), XHIGH), cells=XHIGH))
    planted = tmp_path / "planted"
    planted.mkdir()
    include = state.include(false_state, "the false state of the T1 sample")
    log = run(planted, bench_copy(planted, include, XHIGH), cells=XHIGH)
    found = figures(log)
    assert reference["restarts"] == 0 and found["restarts"] == 1
    assert found["vos_mv"] == pytest.approx(reference["vos_mv"], abs=1e-3)
    assert -3 < found["vos_mv"] < 3
    assert "Transient op" not in log and not re.search(r"(?m)^\s*Error", log)


@pytest.mark.parametrize("level, voids", [(1.89, False), (1.91, True), (-0.09, False), (-0.11, True)])
def test_a_point_that_stays_outside_the_rails_voids_the_run(tmp_path, level, voids):
    # A node held just inside or just past VSS - 0.1 V and VDD + 0.1 V at VDD = 1.8 V.
    nodes = block_nodes()
    deck = bench_copy(tmp_path, (BENCHES / "ddcc_state.inc").read_text() + f".param state{len(nodes)}=0\n")
    deck = deck.replace("xdut y y y", f"vtrap trap 0 {level}\nxdut y y y")
    (tmp_path / "ddcc_nodes.ctl").write_text(f"set blocknodes = ( {' '.join(nodes)} trap )\n")
    log = run(tmp_path, deck)
    if voids:
        assert figures(log) == {"restarts": 1}
        assert "this run gives no offset" in log
    else:
        assert figures(log)["restarts"] == 0 and "vos_mv" in figures(log)


# THE STATE
def nominal(**changes):
    nodes = {"x": 1.1, "ibias": 0.6, "xdut.p": 1.3}
    return nodes | changes


@pytest.mark.parametrize("value, holds", [(1.9, True), (1.9001, False), (-0.1, True), (-0.1001, False),
                                          (math.nan, False), (math.inf, False)])
def test_state_check_at_the_rails(value, holds):
    if holds:
        state.check(nominal(**{"xdut.p": value}))
    else:
        with pytest.raises(state.StateError, match="node xdut.p ends the power-up run at .* outside the rails"):
            state.check(nominal(**{"xdut.p": value}))


def test_state_check_refuses_an_empty_or_portless_run():
    with pytest.raises(state.StateError, match="no node of the block"):
        state.check({})
    with pytest.raises(state.StateError, match="no port node ibias"):
        state.check({"x": 1.1, "xdut.p": 1.3})


def test_include_and_node_list_keep_one_order():
    nodes = {"xdut.b": 0.25, "x": 1.1004, "xdut.a": -0.0001}
    include = state.include(nodes, "a test")
    listed = re.search(r"blocknodes = \( (.*) \)", state.node_list(nodes, "a test", OUTPUT_STAGE))[1].split()
    assert listed == ["x", "xdut.a", "xdut.b"]
    assert re.findall(r"(?m)^\.nodeset v\((\S+)\)=\{state_scale\*state(\d)\}$", include) == \
        [("x", "0"), ("xdut.a", "1"), ("xdut.b", "2")]
    assert re.findall(r"(?m)^\.param (state\d)=(\S+)$", include) == \
        [("state0", "1.100"), ("state1", "0.000"), ("state2", "0.250")]


OUTPUT_STAGE = """XMXN_1 XD O VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.5
XMXN_2 XD O VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.5
XMXNC_1 X XG XD VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.5
XMZN_1 ZD O VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.5
"""


def test_node_list_names_every_finger_of_the_output_devices():
    text = state.node_list({"x": 1.1}, "a test", OUTPUT_STAGE)
    assert "set mxn = ( m.xdut.xmxn_1.msky130_fd_pr__nfet_01v8 m.xdut.xmxn_2.msky130_fd_pr__nfet_01v8 )" in text
    assert "set mzn = ( m.xdut.xmzn_1.msky130_fd_pr__nfet_01v8 )" in text


def test_node_list_refuses_a_netlist_without_an_output_device():
    with pytest.raises(state.StateError, match="no device MZN"):
        state.node_list({"x": 1.1}, "a test", OUTPUT_STAGE.replace("XMZN_1", "XMZQ_1"))


def test_committed_node_list_names_the_sized_fingers():
    text = (BENCHES / "ddcc_nodes.ctl").read_text()
    netlist = (ROOT / "cells" / "ddcc.spice").read_text()
    for device in ("mxn", "mzn"):
        listed = re.search(rf"(?m)^set {device} = \( (.*) \)$", text)[1].split()
        assert len(listed) == len(re.findall(rf"(?m)^X{device.upper()}_\d+ ", netlist)) > 0


@pytest.mark.parametrize("argv, message", [
    (["state", "ddcc_gm"], "dogmid state knows only the cell ddcc"),
    (["state", "ddcc", "--netlist", "build/none.spice"], "no netlist at build/none.spice"),
    (["state", "ddcc", "--netlist", "cells/ddcc.spice", "--gm-cell", "cells"], "no netlist at cells"),
])
def test_state_command_stops_with_one_line(tmp_path, capsys, monkeypatch, argv, message):
    monkeypatch.chdir(ROOT)
    from dogmid import cli
    output = tmp_path / "out"
    assert cli.main([*argv, "-o", str(output)]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and message in error[0]
    assert not output.exists()


def test_state_command_without_ngspice_writes_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    from dogmid import cli
    output = tmp_path / "out"
    assert cli.main(["state", "ddcc", "--netlist", "cells/ddcc.spice", "--gm-cell", "cells/ddcc_gm.spice",
                     "-o", str(output)]) == 2
    assert "ngspice is not on PATH" in capsys.readouterr().err
    assert not output.exists()
