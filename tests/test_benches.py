import re
import shutil
import subprocess
import sys

import pytest

import bench_run
from bench_run import BENCHES, CELLS, NUMBER, ROOT, values

VREF = 1.1
FAULTS = ROOT / "tests" / "faults"
POINT = re.compile(rf"(?m)^point (\S+) x ({NUMBER})\s*$")
ZPOINT = re.compile(rf"(?m)^point (\S+) (\S+) x ({NUMBER}) z ({NUMBER})\s*$")
TPOINT = re.compile(rf"(?m)^point (\S+) (\S+) x ({NUMBER}) iz_na ({NUMBER})\s*$")
FORCED = {"-20u": -20e-6, "0": 0.0, "20u": 20e-6, "-1u": -1e-6, "1u": 1e-6, "-2u": -2e-6, "2u": 2e-6,
          "-5u": -5e-6, "5u": 5e-6, "-10u": -10e-6, "10u": 10e-6}


DECKS = ("gain", "offset", "supply", "xres", "zres", "tracking", "bw", "thd", "ring")


def run_all(folder, cells):
    """What each deck of the block and the stability command printed, run once at tt with the cells of cells, and
    under the key folder the folder of the runs."""
    found = {bench: bench_run.run_deck(folder / bench, bench, cells=cells) for bench in DECKS}
    found["folder"] = folder
    status, found["stability"] = bench_run.run_stability(folder / "stability", cells=cells)
    assert status == 0, found["stability"][-2000:]
    return found


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    return run_all(tmp_path_factory.mktemp("schematic"), CELLS)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The committed DDCC+ with the gm cell that signoff extracts from build/gds/ddcc_gm.gds in place of its
    schematic."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if not (ROOT / "build" / "gds" / "ddcc_gm.gds").is_file():
        pytest.fail("no build/gds/ddcc_gm.gds; make layouts draws it")
    done = subprocess.run(["signoff", "extract", "signoff/ddcc.toml", "ddcc_gm"], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    text = (ROOT / "build" / "extracted" / "ddcc_gm.spice").read_text()
    cells = tmp_path_factory.mktemp("extracted_cells")
    (cells / "ddcc_gm.spice").write_text(text)
    shutil.copy(CELLS / "ddcc.spice", cells / "ddcc.spice")
    return cells


@pytest.fixture(scope="module")
def extracted_logs(tmp_path_factory, extracted):
    return run_all(tmp_path_factory.mktemp("extracted"), extracted)


# X RESISTANCE
def test_xres_holds_x_at_each_forced_current(logs):
    points = POINT.findall(logs["xres"])
    assert [point[0] for point in points] == ["-20u", "0", "20u"]
    assert all(abs(float(point[1]) - VREF) < 1e-3 for point in points)


def test_xres_is_highest_where_x_sources_current(logs):
    resistances = values(logs["xres"], "rx_ohm")
    assert len(resistances) == 3
    assert resistances[0] > resistances[1] > resistances[2] > 0
    assert values(logs["xres"], "restarts") == [0]


# Z RESISTANCE
def test_zres_holds_x_and_sets_z_at_each_of_nine_points(logs):
    points = ZPOINT.findall(logs["zres"])
    assert [(point[0], point[1]) for point in points] == [(forced, level) for forced in ("-20u", "0", "20u")
                                                          for level in ("-0.15", "0", "0.15")]
    for forced, level, x, z in points:
        assert abs(float(x) - VREF) < 1e-3
        assert float(z) == pytest.approx(VREF + float(level), abs=1e-6)
    assert len(values(logs["zres"], "rz_mohm")) == 9


def test_zres_step_agrees_with_a_small_signal_run(logs, tmp_path):
    deck = (BENCHES / "zres.sp").read_text()
    deck = deck.replace("vzm zset z 0\n", "vzm zset z 0 ac 1\n")
    deck = deck[:deck.index(".control")] + "\n".join([
        ".control", ".include ddcc_nodes.ctl", "set restarts = 0", "set hold = ( ix=0 vstep=0 )",
        ".include operating_point.ctl", "ac lin 1 1 1", "let resistance = 1/abs(i(vzm))/1e6",
        'echo "small_mohm = $&resistance"', ".endc", ".end", ""])
    small = values(bench_run.run_deck(tmp_path, "zres", deck=deck), "small_mohm")
    assert len(small) == 1
    step = values(logs["zres"], "rz_mohm")[4]
    assert step == pytest.approx(small[0], rel=0.05)


# TRACKING
def test_tracking_error_is_the_printed_z_current_over_the_forced_one(logs):
    points = TPOINT.findall(logs["tracking"])
    assert len(points) == 33
    errors = iter(values(logs["tracking"], "error_pct"))
    offsets = iter(values(logs["tracking"], "offset_na"))
    for move, forced, x, current in points:
        assert abs(float(x) - VREF - float(move)) < 2e-3
        if FORCED[forced] == 0:
            assert next(offsets) == pytest.approx(float(current), abs=1e-3)
            continue
        ratio = float(current) * 1e-9 / FORCED[forced]
        assert ratio > 0
        # The printed current has six digits, so at 20 uA it carries 1e-3 % of the error.
        assert next(errors) == pytest.approx(abs(ratio - 1) * 100, rel=1e-3, abs=2e-3)
    assert next(errors, None) is None and next(offsets, None) is None


# BANDWIDTH
def test_bw_gives_one_edge_for_each_input(logs):
    edges = values(logs["bw"], "f3db_mhz")
    assert len(edges) == 3
    assert all(1 < edge < 100 for edge in edges)


# DISTORTION
def test_thd_agrees_with_ngspice_fourier_of_the_same_waveform(logs):
    transform = values(logs["thd"], "thd_pct")
    fourier = [float(value) for value in re.findall(rf"THD: ({NUMBER}) %", logs["thd"])]
    assert len(transform) == 1 and len(fourier) == 1
    assert transform[0] == pytest.approx(fourier[0], rel=0.2)


# STABILITY
def test_stability_command_fails_without_signoff_settings(tmp_path):
    done = subprocess.run([sys.executable, str(BENCHES / "stability.py")], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 2 and "SIGNOFF_DIR is not set" in done.stderr


def stability_on(tmp_path, old, new):
    """The stability command on the committed block with one line changed."""
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(CELLS / "ddcc_gm.spice", cells / "ddcc_gm.spice")
    text = (CELLS / "ddcc.spice").read_text()
    assert text.count(old) == 1
    (cells / "ddcc.spice").write_text(text.replace(old, new))
    return bench_run.run_stability(tmp_path / "run", cells=cells)


def test_stability_command_fails_on_a_block_it_cannot_cut(tmp_path):
    # With the gm cell's X port on another net, no gate of the transconductor is on X.
    status, output = stability_on(tmp_path, "Xgm Y1 Y2 Y3 X P N", "Xgm Y1 Y2 Y3 Z P N")
    assert status == 2 and "holds no gate on net X of ddcc" in output
    assert not (tmp_path / "run" / "ddcc_cut.spice").exists()


def test_stability_command_fails_on_a_gate_on_x_that_is_not_the_transconductor(tmp_path):
    status, output = stability_on(tmp_path, "XCM O X sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72",
                                  "XCM O X sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72\n"
                                  "XMTRAP VSS X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1")
    assert status == 2 and "are 81 um wide, not the 80 um of the transconductor" in output


def test_stability_command_fails_on_a_broken_block(tmp_path):
    status, output = stability_on(tmp_path, "XCC CC X sky130_fd_pr__cap_mim_m3_1", "XCC CC X no_such_model")
    assert status != 0 and "ngspice failed" in output


def test_stability_command_refuses_a_garbled_bias_scale(tmp_path):
    status, output = bench_run.run_stability(tmp_path, scale="0,8")
    assert status == 2 and "cannot set ibias_scale" in output


def test_stability_command_takes_the_bias_scale(tmp_path):
    status, output = bench_run.run_stability(tmp_path / "scaled", scale="0.8")
    assert status == 0, output
    assert ".param ibias_scale=0.8\n" in (tmp_path / "scaled" / "stability.sp").read_text()
    # Every bias current moves with IBIAS, so the loop's figures must move too.
    nominal = bench_run.run_stability(tmp_path / "nominal")[1]
    moved = [abs(a / b - 1) for name in ("unity_mhz", "phase_margin_deg")
             for a, b in zip(values(output, name), values(nominal, name))]
    assert len(moved) == 6 and max(moved) > 0.01


def test_stability_prints_a_margin_and_unity_gain_at_each_point(tmp_path):
    status, output = bench_run.run_stability(tmp_path)
    assert status == 0, output
    margins, unity = values(output, "phase_margin_deg"), values(output, "unity_mhz")
    assert len(margins) == len(unity) == 3
    assert all(0 < margin < 90 for margin in margins) and all(0.5 < one < 50 for one in unity)
    text = (tmp_path / "ddcc_cut.spice").read_text()
    assert text.count("Xgm Y1 Y2 Y3 X P N IBIAS VDD VSS XF ddcc_gm_cut") == 1
    assert len(re.findall(r"(?m)^XM4_\d+ N XF S4 ", text)) == 8


# PLANTED FAULTS
def patched(tmp_path, name):
    """cells/ddcc.spice after one patch of tests/faults, applied to a copy as signoff applies it."""
    (tmp_path / "cells").mkdir()
    shutil.copy(CELLS / "ddcc.spice", tmp_path / "cells" / "ddcc.spice")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / f"{name}.patch")], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return (tmp_path / "cells" / "ddcc.spice").read_text()


@pytest.mark.parametrize("name", ["halve_x_follower", "starve_z_rgc", "drop_output_miller", "rail_trap"])
def test_fault_patch_says_it_is_deliberate(name):
    assert "Deliberate test bug" in (FAULTS / f"{name}.patch").read_text().split("\n")[0]


def test_halve_x_follower_takes_out_half_of_mxp(tmp_path):
    fingers = len(re.findall(r"(?m)^XMXP_\d+ ", (CELLS / "ddcc.spice").read_text()))
    assert len(re.findall(r"(?m)^XMXP_\d+ XP VBX VDD VDD ", patched(tmp_path, "halve_x_follower"))) * 2 == fingers


def test_starve_z_rgc_turns_the_amplifier_bias_off(tmp_path):
    text = patched(tmp_path, "starve_z_rgc")
    assert re.findall(r"(?m)^XMZL_\d+_1 \S+ (\S+) ", text) == ["VDD", "VDD"]
    assert re.findall(r"(?m)^XMZL_\d+_1 \S+ (\S+) ", (CELLS / "ddcc.spice").read_text()) == ["VBX", "VBX"]


# RINGING
def test_ring_settles_on_the_committed_block(logs):
    assert values(logs["ring"], "ring_uv")[0] < 100


def test_ring_catches_the_inner_loop_without_cm(tmp_path):
    text = patched(tmp_path, "drop_output_miller")
    assert "XCM " in (CELLS / "ddcc.spice").read_text() and "XCM " not in text
    shutil.copy(CELLS / "ddcc_gm.spice", tmp_path / "cells" / "ddcc_gm.spice")
    log = bench_run.run_deck(tmp_path / "run", "ring", cells=tmp_path / "cells")
    assert values(log, "ring_uv")[0] > 1e5


# POINTS THAT FAIL
VOID = "so the run is void"


def trapped_cells(tmp_path):
    cells = tmp_path / "cells"
    patched(tmp_path, "rail_trap")
    shutil.copy(CELLS / "ddcc_gm.spice", cells / "ddcc_gm.spice")
    return cells


def test_xres_voids_its_run_when_one_point_strays(tmp_path):
    cells = trapped_cells(tmp_path)
    # The trap holds at the other two points, so it is the review's case of one point out of three.
    deck = (BENCHES / "xres.sp").read_text().replace("foreach forced -20u 0 20u", "foreach forced 0 20u")
    assert len(values(bench_run.run_deck(tmp_path / "held", "xres", cells=cells, deck=deck), "rx_ohm")) == 2
    status, log = bench_run.deck_run(tmp_path / "run", "xres", cells=cells)
    assert status != 0 and VOID in log
    assert "the first xdut.net_134_48_22_73" in log and values(log, "rx_ohm") == []


def test_stability_exits_when_one_point_strays(tmp_path):
    status, output = bench_run.run_stability(tmp_path / "run", cells=trapped_cells(tmp_path))
    assert status == 2 and VOID in output and "ngspice failed" in output


def test_xres_voids_its_run_on_an_operating_point_that_fails(tmp_path):
    deck = (BENCHES / "xres.sp").read_text().replace("foreach forced -20u 0 20u", "foreach forced 1e3")
    status, log = bench_run.deck_run(tmp_path, "xres", deck=deck)
    assert status != 0 and VOID in log and values(log, "rx_ohm") == []


def test_supply_voids_its_run_where_ibias_does_not_rise(tmp_path):
    deck = (BENCHES / "supply.sp").read_text().replace("alterparam ibias_raise = 1.2", "alterparam ibias_raise = 1.1")
    status, log = bench_run.deck_run(tmp_path, "supply", deck=deck)
    assert status != 0 and "IBIAS did not rise to 1.2 times" in log


@pytest.mark.parametrize("count, holds", [(2, False), (3, True), (4, False)])
def test_stability_wants_a_margin_at_each_point(count, holds):
    sys.path.insert(0, str(BENCHES))
    import stability
    output = "".join(f"phase_margin_deg = {60 + point}\n" for point in range(count))
    if holds:
        assert stability.margins(output) == [60, 61, 62]
    else:
        with pytest.raises(stability.BenchError, match=f"printed {count} phase margins"):
            stability.margins(output)


# THE EXTRACTED GM CELL
def test_extracted_gm_cell_is_renumbered_and_names_nets_by_position(extracted):
    text = (extracted / "ddcc_gm.spice").read_text()
    assert re.search(r"(?m)^\.subckt ddcc_gm Y1 Y2 Y3 X P N VBN VDD VSS$", text)
    assert re.search(r"(?m)^X0 ", text) and not re.search(r"(?m)^XM\d", text)
    assert re.search(r"\bnet_\d+_", text)


@pytest.mark.parametrize("bench", [*DECKS, "stability"])
def test_every_bench_runs_on_both_netlists(logs, extracted_logs, bench):
    for found in (logs, extracted_logs):
        assert values(found[bench], "restarts") == [0]


def test_rail_check_reads_the_nets_that_the_extraction_names_by_position(extracted_logs):
    sys.path.insert(0, str(BENCHES))
    import rails
    folder = extracted_logs["folder"] / "offset"
    block = rails.block(rails.read(folder / "rails.raw"))
    assert any(name.startswith("xdut.xgm.net_") for name in block)
    assert any(re.match(r"m\.xdut\.xgm\.x\d+\.", name) for name in block)


# DC figures move only by the extracted junctions, so they agree to within a few digits of the printed figure.
AGREE = {"vos_mv": (0.01, 0), "idd_ua": (0.01, 0), "error_pct": (1e-4, 0), "offset_na": (0.01, 0),
         "rz_mohm": (0, 0.005), "rx_ohm": (0, 0.01)}


@pytest.mark.parametrize("bench, name", [("offset", "vos_mv"), ("supply", "idd_ua"), ("tracking", "error_pct"),
                                         ("tracking", "offset_na"), ("zres", "rz_mohm"), ("xres", "rx_ohm")])
def test_dc_figures_agree_on_both_netlists(logs, extracted_logs, bench, name):
    schematic, extraction = values(logs[bench], name), values(extracted_logs[bench], name)
    absolute, relative = AGREE[name]
    assert len(schematic) == len(extraction) > 0
    assert extraction == pytest.approx(schematic, abs=absolute, rel=relative)


def test_gain_errors_agree_on_both_netlists(logs, extracted_logs, tmp_path):
    sys.path.insert(0, str(BENCHES))
    import gain
    found = []
    for name, log in (("schematic", logs), ("extracted", extracted_logs)):
        (tmp_path / name).write_text(log["gain"])
        found.append(gain.errors(gain.points(gain.read_log(tmp_path / name))))
    assert found[1] == pytest.approx(found[0], abs=0.005)


def test_stability_cuts_the_extracted_gm_cell_at_the_gates_of_m4(extracted_logs):
    folder = extracted_logs["folder"] / "stability"
    text = (folder / "ddcc_cut.spice").read_text()
    inside = text[text.index(".subckt ddcc_gm_cut "):]
    inside = inside[:inside.index(".ends")]
    assert len(re.findall(r"(?m)^X\d+ \S+ XF \S+ \S+ sky130_fd_pr__nfet_01v8 ", inside)) == 8
    assert re.search(r"(?m)^Cw\d+ \S+ X \S+$|^Cw\d+ X \S+ \S+$", inside)
    assert len(values(extracted_logs["stability"], "phase_margin_deg")) == 3


def test_a_netlist_without_a_net_that_the_nodesets_name_stops_the_run(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(CELLS / "ddcc_gm.spice", cells / "ddcc_gm.spice")
    text = (CELLS / "ddcc.spice").read_text()
    (cells / "ddcc.spice").write_text(re.sub(r"\bOS\b", "SOURCE4", text))
    status, log = bench_run.deck_run(tmp_path / "run", "offset", cells=cells)
    assert status != 0 and "Nodeset on non-existent node - xdut.os" in log and "vos_mv" not in log
