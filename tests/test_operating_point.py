import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dogmid import lut, predict, spice, state

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "operating_point"
# The block as it stood with R_D in res_xhigh_po, whose expression held the T1 sample's false state up.
XHIGH = CASES / "xhigh"
DECKS = ["gain", "offset", "supply", "xres", "zres", "tracking", "bw", "thd", "ring", "stability"]
# The offset sample of the third review (T1) whose operating point strayed to 4.7e8 V.
SEED = 12250069
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VOID = "so the run is void"

sys.path.insert(0, str(BENCHES))
import rails  # noqa: E402


def run(folder, deck, seed=SEED, cells=ROOT / "cells"):
    """A deck at tt with the kit's mismatch models and one sample, as signoff runs it, in folder. Returns ngspice's
    exit status and what it printed."""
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
    return done.returncode, done.stdout + done.stderr


def block_nodes(text):
    return re.search(r"set blocknodes = \( (.*) \)", text)[1].split()


def bench_copy(folder, include=None, nodes=None):
    """The offset bench in folder, with include in place of ddcc_state.inc and nodes in place of ddcc_nodes.ctl."""
    shutil.copy(BENCHES / "offset.sp", folder / "offset.sp")
    (folder / "operating_point.ctl").write_text(predict.operating_point(ROOT))
    (folder / "ddcc_state.inc").write_text(include or (BENCHES / "ddcc_state.inc").read_text())
    (folder / "ddcc_nodes.ctl").write_text(nodes or (BENCHES / "ddcc_nodes.ctl").read_text())
    return (folder / "offset.sp").read_text()


def xhigh_state():
    """The power-up state of the block with R_D in res_xhigh_po, as dogmid state writes it today: the nodes that every
    netlist keeps, from the values that its old include held for every node."""
    include = (XHIGH / "ddcc_state.inc").read_text()
    values = dict(re.findall(rf"(?m)^\.param state(\d+)=({NUMBER})$", include))
    names = block_nodes((XHIGH / "ddcc_nodes.ctl").read_text())
    nodes = {name: float(values[str(index)]) for index, name in enumerate(names)}
    return state.kept(nodes, (XHIGH / "ddcc.spice").read_text())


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
    assert 'echo "restarts = $restarts"' in control and not re.search(r'echo "point .* void"', deck)
    # No bench reads a device by name, since an extracted netlist renumbers them.
    assert "@m." not in deck and "$mxn" not in deck and "xdut." not in deck
    for own in (".nodeset", "optran", "\nop\n"):
        assert own not in deck


def test_guard_turns_off_the_transient_fallback_and_voids_a_failed_point():
    text = (BENCHES / "operating_point.ctl").read_text()
    assert re.search(r"(?m)^optran 1 1 1 0 ", text) and re.search(r"(?m)^    tran 1u 500u uic$", text)
    assert "quit 1" in text and "$ROOT/benches/rails.py" in text
    written = predict.operating_point(ROOT)
    assert "$ROOT" not in written and f"{ROOT}/benches/rails.py" in written


def test_nodesets_name_only_nets_that_every_netlist_keeps():
    include = (BENCHES / "ddcc_state.inc").read_text()
    nodesets = re.findall(r"(?m)^\.nodeset v\((\S+)\)=\{state_scale\*state(\d+)\}$", include)
    names = block_nodes((BENCHES / "ddcc_nodes.ctl").read_text())
    assert [name for name, _ in nodesets] == names
    assert [int(index) for _, index in nodesets] == list(range(len(nodesets)))
    assert {"x", "ibias", "xdut.o", "xdut.p", "xdut.n", "xdut.os", "xdut.cc"} <= set(names)
    # Nothing inside the gm cell or a kit device, and no joint of R_C's segments.
    assert all(name in ("x", "ibias") or name.count(".") == 1 for name in names)
    assert "xdut.rc_1" not in names and "xdut.rc_2" not in names


def test_joints_are_the_nets_between_resistor_segments_only():
    text = """.subckt ddcc A B VSS
XR_1 A R_1 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR_2 R_1 R_2 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR_3 R_2 B VSS sky130_fd_pr__res_high_po_0p69 l=20
XM1 B R_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends ddcc
"""
    assert state.joints(text) == {"r_1"}
    nodes = {"x": 1.1, "ibias": 0.6, "xdut.a": 1.0, "xdut.r_1": 0.9, "xdut.r_2": 0.8, "xdut.xgm.s1": 0.5,
             "xdut.xr_1.x0.rb": 1.0}
    assert sorted(state.kept(nodes, text)) == ["ibias", "x", "xdut.a", "xdut.r_2"]
    with pytest.raises(state.StateError, match="no subcircuit ddcc"):
        state.joints(text.replace("ddcc", "other"))


def test_kept_block_is_the_one_with_xhigh_po():
    assert "sky130_fd_pr__res_xhigh_po_2p85" in (XHIGH / "ddcc_gm.spice").read_text()
    assert "res_xhigh_po" not in (ROOT / "cells" / "ddcc_gm.spice").read_text()


# THE RESTART
@pytest.fixture(scope="module")
def false_state(tmp_path_factory):
    """Every node of the block in the T1 sample as the old offset bench left it, on the block with R_D in
    res_xhigh_po."""
    folder = tmp_path_factory.mktemp("false_state")
    status, log = run(folder, (CASES / "false_state.sp").read_text(), cells=XHIGH)
    assert status == 0, log[-2000:]
    vectors = spice.read_raw(folder / "false_state.raw")
    return {name[2:-1] if name.startswith("v(") else name: float(values[-1]) for name, values in vectors.items()
            if (name.startswith(("xdut.", "v(xdut.")) or name in ("x", "ibias", "v(x)", "v(ibias)")) and "#" not in name}


def test_old_bench_kept_a_state_outside_the_rails(false_state):
    assert max(abs(value) for value in false_state.values()) > 1e6


def test_a_stray_point_restarts_from_power_up(tmp_path, false_state):
    kept = xhigh_state()
    nodes = state.node_list(kept, "a test")
    clean = tmp_path / "clean"
    clean.mkdir()
    status, log = run(clean, bench_copy(clean, state.include(kept, "a test"), nodes), cells=XHIGH)
    reference = figures(log)
    assert status == 0, log[-2000:]
    # Plant the false state on the kept nodes, through the parameters that the restart sets anew.
    planted = tmp_path / "planted"
    planted.mkdir()
    include = state.include({name: false_state[name] for name in kept}, "a test")
    status, log = run(planted, bench_copy(planted, include, nodes), cells=XHIGH)
    found = figures(log)
    assert status == 0, log[-2000:]
    assert reference["restarts"] == 0 and found["restarts"] == 1
    assert found["vos_mv"] == pytest.approx(reference["vos_mv"], abs=1e-3)
    assert -3 < found["vos_mv"] < 3


def trapped(folder, line):
    """The committed cells in folder, with line added to the block."""
    cells = folder / "cells"
    cells.mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "ddcc_gm.spice", cells / "ddcc_gm.spice")
    text = (ROOT / "cells" / "ddcc.spice").read_text()
    (cells / "ddcc.spice").write_text(text.replace(".ends ddcc", f"{line}\n.ends ddcc"))
    return cells


@pytest.mark.parametrize("level, voids", [(1.89, False), (1.91, True), (-0.09, False), (-0.11, True)])
def test_a_node_that_stays_past_a_rail_voids_the_run(tmp_path, level, voids):
    # A node of the block held just inside or just past VSS - 0.1 V and VDD + 0.1 V at VDD = 1.8 V. Its name is one
    # that an extraction gives a net by its position, and no list names it.
    cells = trapped(tmp_path, f"Vtrap net_134_48_22_73 VSS {level}")
    status, log = run(tmp_path, bench_copy(tmp_path), cells=cells)
    if voids:
        assert status != 0 and VOID in log
        assert "vos_mv" not in figures(log)
        assert "the first xdut.net_134_48_22_73" in log
    else:
        assert status == 0 and figures(log)["restarts"] == 0 and "vos_mv" in figures(log)


def test_a_failed_check_voids_the_run(tmp_path):
    deck = bench_copy(tmp_path)
    control = tmp_path / "operating_point.ctl"
    control.write_text(control.read_text().replace(str(ROOT), str(tmp_path / "nowhere")))
    status, log = run(tmp_path, deck)
    assert status != 0 and "the rail check could not read the operating point" in log
    assert "vos_mv" not in figures(log)


# THE RAIL CHECK
def raw_file(path, names, values, points=1, kinds=None):
    """A binary raw file of one point, or of several with the same values, as ngspice's write makes it."""
    kinds = kinds or ["voltage"] * len(names)
    lines = ["Title: test", "Date: today", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.array(values * points, dtype="<f8").tobytes())
    return path


NAMES = ["vdd", "x", "ibias", "xdut.o", "m.xdut.xmxn_1.msky130_fd_pr__nfet_01v8#body", "point", "i(vsupply)"]
LEVELS = [1.8, 1.1, 0.67, 0.8, 0.0, 24.0, -1e-4]
KINDS = ["voltage"] * 6 + ["current"]


def test_rail_check_reads_every_node_of_the_block(tmp_path):
    nodes = rails.read(raw_file(tmp_path / "op.raw", NAMES, LEVELS, kinds=KINDS))
    assert "i(vsupply)" not in nodes
    # The bench's own input node at 24 V is outside the block and is not judged.
    assert rails.outside(nodes) == []


@pytest.mark.parametrize("name", ["xdut.o", "x", "m.xdut.xmxn_1.msky130_fd_pr__nfet_01v8#body"])
@pytest.mark.parametrize("value, past", [(1.9, False), (1.9001, True), (-0.1, False), (-0.1001, True),
                                         (math.nan, True), (math.inf, True)])
def test_rail_check_at_each_rail(tmp_path, name, value, past):
    levels = [value if each == name else level for each, level in zip(NAMES, LEVELS)]
    nodes = rails.read(raw_file(tmp_path / "op.raw", NAMES, levels, kinds=KINDS))
    assert rails.outside(nodes) == ([name] if past else [])


def test_rail_check_lists_every_stray_node_in_order(tmp_path):
    for order in (["xdut.a", "xdut.b"], ["xdut.b", "xdut.a"]):
        names = ["vdd", "x", "ibias", *order]
        nodes = rails.read(raw_file(tmp_path / "op.raw", names, [1.8, 1.1, 0.67, 2.5, -0.5]))
        assert rails.outside(nodes) == ["xdut.a", "xdut.b"]


@pytest.mark.parametrize("names, message", [
    (["x", "ibias", "xdut.o"], "no node vdd"),
    (["vdd", "ibias", "xdut.o"], "no node x"),
    (["vdd", "x", "ibias"], "no node inside the instance xdut"),
])
def test_rail_check_refuses_an_operating_point_without_the_block(tmp_path, names, message):
    nodes = rails.read(raw_file(tmp_path / "op.raw", names, [1.0] * len(names)))
    with pytest.raises(rails.RailError, match=message):
        rails.outside(nodes)


def test_rail_check_refuses_a_missing_or_garbled_raw_file(tmp_path):
    with pytest.raises(rails.RailError, match="cannot read"):
        rails.read(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("no raw file here\n")
    with pytest.raises(rails.RailError, match="no binary section"):
        rails.read(tmp_path / "text.raw")
    with pytest.raises(rails.RailError, match="not one operating point"):
        rails.read(raw_file(tmp_path / "tran.raw", NAMES, LEVELS, points=2, kinds=KINDS))
    short = raw_file(tmp_path / "short.raw", NAMES, LEVELS, kinds=KINDS)
    short.write_bytes(short.read_bytes()[:-8])
    with pytest.raises(rails.RailError, match="bytes of data"):
        rails.read(short)


def test_rail_check_command_answers_two_words_or_fails(tmp_path):
    script = BENCHES / "rails.py"
    raw = raw_file(tmp_path / "op.raw", ["vdd", "x", "ibias", "xdut.o"], [1.8, 1.1, 0.67, 2.5])
    done = subprocess.run([sys.executable, str(script), str(raw)], capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.split() == ["outside", "1"] and "the first xdut.o" in done.stderr
    done = subprocess.run([sys.executable, str(script), str(tmp_path / "none.raw")], capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""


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
    assert block_nodes(state.node_list(nodes, "a test")) == ["x", "xdut.a", "xdut.b"]
    assert re.findall(r"(?m)^\.nodeset v\((\S+)\)=\{state_scale\*state(\d)\}$", include) == \
        [("x", "0"), ("xdut.a", "1"), ("xdut.b", "2")]
    assert re.findall(r"(?m)^\.param (state\d)=(\S+)$", include) == \
        [("state0", "1.100"), ("state1", "0.000"), ("state2", "0.250")]


def power_up(end, supply):
    time = np.linspace(0, end, 50)
    return {"time": time, "v(vdd)": np.minimum(time / state.RAMP, 1) * supply}


@pytest.mark.parametrize("end, supply, message", [
    (state.SETTLE, 1.8, None),
    (state.SETTLE * 0.999, 1.8, "stopped at 499.5 us"),
    (4e-6, 1.8, "stopped at 4 us"),
    (state.SETTLE, 1.7991, None),
    (state.SETTLE, 1.7989, "ends with vdd at 1.799 V"),
    (state.SETTLE, 1.8011, "ends with vdd at 1.801 V"),
])
def test_power_up_run_must_reach_its_end(end, supply, message):
    vectors = power_up(end, supply)
    if message is None:
        state.finished(vectors)
    else:
        with pytest.raises(state.StateError, match=message):
            state.finished(vectors)


def test_power_up_run_without_time_or_supply_fails():
    for missing in ("time", "v(vdd)"):
        vectors = power_up(state.SETTLE, 1.8)
        del vectors[missing]
        with pytest.raises(state.StateError, match="no time or no supply node"):
            state.finished(vectors)


def test_state_refuses_a_power_up_run_that_stopped_early(tmp_path, monkeypatch):
    # The review's probe stopped the power-up deck at 4 us, where VDD is near 0.74 V.
    deck = state.deck
    monkeypatch.setattr(state, "deck", lambda *args, **kwargs: deck(*args, **kwargs).replace(
        f"tran 1u {state.SETTLE:g} uic", "tran 1u 4u uic"))
    with pytest.raises(state.StateError, match="stopped at 4 us"):
        state.settle(ROOT / "cells" / "ddcc.spice", ROOT / "cells" / "ddcc_gm.spice", tmp_path)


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
