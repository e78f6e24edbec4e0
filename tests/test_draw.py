from pathlib import Path

import pytest

from dogmid import cli

CASES = Path(__file__).resolve().parent / "cases"


def run(capsys, *argv):
    code = cli.main(list(argv))
    return code, capsys.readouterr().err


@pytest.mark.parametrize("case,message", [
    ("sizes_garbled.toml", "not readable TOML"),
    ("sizes_missing_length.toml", "'l' is missing"),
    ("sizes_unknown_device.toml", "unknown device 'nfet_nokit'"),
    ("sizes_odd_fingers.toml", "do not split"),
    ("sizes_unmirrored_rows.toml", "needs an even number of rows"),
    ("sizes_zero_rows.toml", "'rows' must be positive"),
    ("no_such_file.toml", "no such sizes file"),
])
def test_bad_sizes_stop_with_one_clear_error(capsys, tmp_path, case, message):
    output = tmp_path / "out.gds"
    code, error = run(capsys, "draw", "ddcc_gm", "--sizes", str(CASES / case), "-o", str(output))
    assert code == 2 and message in error
    assert not output.exists() and not list(tmp_path.iterdir())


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
