from pathlib import Path

import pytest

from dogmid import cli

CASES = Path(__file__).resolve().parent / "cases" / "sizes"

SIZES_CASES = [
    ("garbled", "not readable TOML"),
    ("missing_length", "[sinks]: 'l' is missing"),
    ("unknown_device", "unknown device 'nfet_nokit'"),
    ("odd_fingers", "15 fingers do not split into 2 islands"),
    ("unplaceable_rows", "do not fill 3 equal rows"),
    ("zero_rows", "'rows' must be positive"),
    ("long_gate", "l=25.0 is outside 0.15 to 20.0 um"),
    ("off_grid_width", "w=5.003 is off the 0.005 um grid"),
    ("squares_off_grid", "81.0 squares of 2.85 um do not split into 8 segments"),
    ("third_resistor", "interleaves two resistors, not 3"),
    ("two_quad_fingers", "too short for both rows' gate lines"),
    ("end_not_a_source", "ends ['P'] of RB are no quad source"),
    ("no_ports", "'ports' is empty"),
    ("resistor_in_quad", "[quad]: 'res_xhigh_po_2p85' cannot be drawn in this group"),
    ("pfet_quad", "[quad]: 'pfet_01v8' cannot be drawn in this group"),
    ("drain_typo", "net 'PP' reaches only M3 drain and is no port"),
    ("other_cell", "cell 'other' differs from the file's name 'ddcc_gm'"),
    ("port_without_pin", "the layout cannot label ports ['S1']"),
    ("bias_not_a_port", "nets ['VBN'] reach the cell's edge but are no ports"),
]


def run(capsys, *argv):
    code = cli.main(list(argv))
    return code, capsys.readouterr().err


@pytest.mark.parametrize("command", ["draw", "netlist"])
@pytest.mark.parametrize("case,message", SIZES_CASES)
def test_bad_sizes_stop_with_one_clear_error(capsys, tmp_path, command, case, message):
    output = tmp_path / "out"
    code, error = run(capsys, command, "ddcc_gm", "--sizes", str(CASES / case / "ddcc_gm.toml"), "-o", str(output))
    assert code == 2 and message in error
    assert len(error.strip().splitlines()) == 1
    assert not list(tmp_path.iterdir())


def test_every_case_is_listed():
    assert sorted(path.name for path in CASES.iterdir()) == sorted(case for case, _ in SIZES_CASES)


def test_missing_sizes_file_stops(capsys, tmp_path):
    code, error = run(capsys, "draw", "ddcc_gm", "--sizes", str(tmp_path / "ddcc_gm.toml"), "-o", str(tmp_path / "out.gds"))
    assert code == 2 and "no such sizes file" in error


def test_sizes_of_another_cell_stop(capsys, tmp_path):
    other = tmp_path / "other.toml"
    other.write_text((CASES / "other_cell" / "ddcc_gm.toml").read_text())
    code, error = run(capsys, "draw", "ddcc_gm", "--sizes", str(other), "-o", str(tmp_path / "out.gds"))
    assert code == 2 and "holds cell 'other', not 'ddcc_gm'" in error


def test_unknown_cell_stops(capsys, tmp_path):
    code, error = run(capsys, "draw", "nosuch", "-o", str(tmp_path / "out.gds"))
    assert code == 2 and "unknown cell 'nosuch'" in error


def test_kit_that_is_not_on_the_machine_stops(capsys, tmp_path):
    code, error = run(capsys, "draw", "ddcc_gm", "--kit", "nokit", "-o", str(tmp_path / "out.gds"))
    assert code == 2 and "nokit" in error
    assert not list(tmp_path.iterdir())


def test_unset_pdk_root_stops(capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, error = run(capsys, "draw", "ddcc_gm", "-o", str(tmp_path / "out.gds"))
    assert code == 2 and "PDK_ROOT" in error


def test_cells_lists_every_cell_module(capsys):
    assert cli.main(["cells"]) == 0
    assert capsys.readouterr().out.split() == ["ddcc_gm"]
