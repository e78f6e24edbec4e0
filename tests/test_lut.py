import math
import os
import re
import shutil
import sys
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from dogmid import cli, lut

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ddcc.limits.toml"
DEVICES = ("nfet_01v8", "pfet_01v8")
CORNERS = ("tt", "ss", "ff")
POLARITY = {"nfet_01v8": 1, "pfet_01v8": -1}

# Three biases a device, (L um, VGS, VDS, VSB) in the device's own frame, off the VGS and VDS grid.
POINTS = {
    "nfet_01v8": [(1.0, 0.805, 0.9125, 0.0), (0.5, 1.005, 0.3125, 0.4), (4.0, 0.715, 1.2125, 0.3)],
    "pfet_01v8": [(1.0, 1.205, 0.9125, 0.0), (0.5, 1.505, 0.3125, 0.4), (4.0, 1.255, 1.2125, 0.3)],
}
# Each device's source sits away from ground, so that a slip of frame or sign in the sweep cannot repeat here.
SOURCE = {"nfet_01v8": 0.25, "pfet_01v8": 1.7}
GM_ID = 12.0
TOLERANCE = 0.05


def quiet(line):
    pass


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lut")
    lut.sweep(list(DEVICES), list(CORNERS), limits=LIMITS, output=folder, report=quiet)
    return {(device, corner): lut.Table.load(folder / f"{device}_{corner}.npz")
            for device in DEVICES for corner in CORNERS}


# REFERENCE OPERATING POINTS
def reference_deck(corner, biases):
    """One operating-point run of single devices, each with its own four sources."""
    locked = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}[corner]
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = ["* reference operating points", f'.lib "{lib}" {locked["process"]}', f".temp {locked['temp']}"]
    prints = []
    for index, (device, width, l, vgs, vds, vsb) in enumerate(biases):
        sign, source = POLARITY[device], SOURCE[device]
        lines += [f"vs{index} s{index} 0 {source}", f"vg{index} g{index} 0 {source + sign * vgs}",
                  f"vd{index} d{index} 0 {source + sign * vds}", f"vb{index} b{index} 0 {source - sign * vsb}",
                  f"x{index} d{index} g{index} s{index} b{index} sky130_fd_pr__{device} w={width} l={l}"]
        inner = f"@m.x{index}.msky130_fd_pr__{device}"
        prints += [f"print i(vd{index})", f"print {inner}[gm]", f"print {inner}[gds]", f"print {inner}[cgg]"]
    lines += [".control", "set num_threads=1", "op", *prints, ".endc", ".end", ""]
    return "\n".join(lines)


def operating_points(corner, biases, folder):
    folder.mkdir()
    (folder / "op.sp").write_text(reference_deck(corner, biases))
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^(\S+) = (\S+)$", result.stdout, re.MULTILINE))
    points = []
    for index, (device, width, *_) in enumerate(biases):
        inner = f"@m.x{index}.msky130_fd_pr__{device}"
        points.append({
            "id": -POLARITY[device] * float(values[f"i(vd{index})"]) / width,
            "gm": float(values[f"{inner}[gm]"]) / width,
            "gds": float(values[f"{inner}[gds]"]) / width,
            "cgg": float(values[f"{inner}[cgg]"]) / width,
        })
    return points


@pytest.fixture(scope="module")
def references(tables, tmp_path_factory):
    """Per corner: the three points of each device, the same points with VSB of the other sign, and a gm/ID bias."""
    folder = tmp_path_factory.mktemp("reference")
    plans = {}
    for corner in CORNERS:
        plan = []
        for device in DEVICES:
            table = tables[device, corner]
            for point in POINTS[device]:
                plan.append(("grid", device, point))
                plan.append(("swapped", device, (point[0], point[1], point[2], -point[3])))
            bias = table.bias(GM_ID, 1.0, 0.9, 0.0)
            plan.append(("bias", device, (1.0, bias["vgs"], 0.9, 0.0)))
        plans[corner] = plan

    def one(corner):
        biases = [(device, tables[device, corner].width, *point) for _, device, point in plans[corner]]
        return corner, operating_points(corner, biases, folder / corner)

    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        answers = dict(pool.map(one, CORNERS))
    return {corner: list(zip(plans[corner], answers[corner])) for corner in CORNERS}


def relative(value, reference):
    return abs(value / reference - 1)


def planned(references, corner, wanted):
    for (kind, device, point), measured in references[corner]:
        if kind == wanted:
            yield device, point, measured


@pytest.mark.parametrize("corner", CORNERS)
def test_table_agrees_with_a_separate_operating_point(tables, references, corner):
    for device, (l, vgs, vds, vsb), measured in planned(references, corner, "grid"):
        table = tables[device, corner]
        for quantity in ("id", "gm", "gds"):
            value = table.at(quantity, l, vgs, vds, abs(vsb))
            assert relative(value, measured[quantity]) < TOLERANCE, (device, corner, l, vgs, vds, vsb, quantity)


@pytest.mark.parametrize("corner", CORNERS)
def test_a_swapped_body_bias_falls_outside_the_tolerance(tables, references, corner):
    for device, (l, vgs, vds, vsb), measured in planned(references, corner, "swapped"):
        if vsb < 0:
            value = tables[device, corner].at("id", l, vgs, vds, -vsb)
            assert relative(value, measured["id"]) > 2 * TOLERANCE, (device, corner, l, vgs, vds, vsb)


@pytest.mark.parametrize("corner", CORNERS)
def test_gm_id_bias_agrees_with_a_separate_operating_point(tables, references, corner):
    for device, (l, vgs, vds, vsb), measured in planned(references, corner, "bias"):
        table = tables[device, corner]
        assert relative(measured["gm"] / measured["id"], GM_ID) < 0.03, (device, corner)
        assert relative(table.current_density(GM_ID, l, vds, vsb), measured["id"]) < TOLERANCE, (device, corner)
        transit = measured["gm"] / (2 * math.pi * measured["cgg"])
        assert relative(table.transit_frequency(GM_ID, l, vds, vsb), transit) < TOLERANCE, (device, corner)
        assert relative(table.intrinsic_gain(GM_ID, l, vds, vsb), measured["gm"] / measured["gds"]) < TOLERANCE
        assert table.gate_voltage(GM_ID, l, vds, vsb) == pytest.approx(vgs)


def test_tables_carry_their_corner_and_kit(tables):
    temps = {entry["name"]: entry["temp"] for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    for (device, corner), table in tables.items():
        assert (table.device, table.corner, table.section) == (device, corner, corner)
        assert table.temp == temps[corner]
        assert table.width == lut.WIDTH
        assert table.kit_version.startswith("open_pdks ")
        assert table.lengths == lut.LENGTHS


# RANGE
def test_lookups_just_inside_the_swept_range_answer(tables):
    table = tables["nfet_01v8", "tt"]
    for vgs, vds, vsb in ((0.0, 0.025, 0.0), (1.8, 1.8, 0.6)):
        assert table.at("id", 1.0, vgs, vds, vsb) > 0


@pytest.mark.parametrize("l,vgs,vds,vsb,word", [
    (1.0, -0.001, 0.9, 0.0, "vgs"),
    (1.0, 1.801, 0.9, 0.0, "vgs"),
    (1.0, 0.8, 0.024, 0.0, "vds"),
    (1.0, 0.8, 1.801, 0.0, "vds"),
    (1.0, 0.8, 0.9, -0.001, "vsb"),
    (1.0, 0.8, 0.9, 0.601, "vsb"),
    (3.0, 0.8, 0.9, 0.0, "length 3"),
    (20.001, 0.8, 0.9, 0.0, "length 20"),
])
def test_lookups_just_outside_the_swept_range_fail(tables, l, vgs, vds, vsb, word):
    with pytest.raises(lut.LutError, match=word):
        tables["nfet_01v8", "tt"].at("id", l, vgs, vds, vsb)


def test_gm_id_outside_the_curve_fails(tables):
    table = tables["nfet_01v8", "tt"]
    ratio = table.curve("gm", 1.0, 0.9) / table.curve("id", 1.0, 0.9)
    table.bias(float(ratio.max()) * 0.999, 1.0, 0.9)
    table.bias(float(ratio[-1]) * 1.001, 1.0, 0.9)
    for gm_id in (float(ratio.max()) * 1.001, float(ratio[-1]) * 0.999):
        with pytest.raises(lut.LutError, match="outside the range"):
            table.bias(gm_id, 1.0, 0.9)


# PICKING A CROSSING
def made(vsb, vds, vgs, **quantities):
    """A table of two lengths on the given axes, holding ones wherever no quantity is given."""
    shape = (2, len(vsb), len(vds), len(vgs))
    arrays = {quantity: np.ones(shape) for quantity in lut.QUANTITIES}
    arrays.update({quantity: np.broadcast_to(values, shape) for quantity, values in quantities.items()})
    arrays.update(format=np.array(lut.FORMAT), device=np.array("nfet_01v8"), model=np.array("sky130_fd_pr__nfet_01v8"),
                  corner=np.array("tt"), section=np.array("tt"), temp=np.array(27.0), width=np.array(5.0),
                  kit_version=np.array("test"), length=np.array([1.0, 2.0]), vsb=np.asarray(vsb), vds=np.asarray(vds),
                  vgs=np.asarray(vgs))
    return lut.Table(arrays)


def synthetic(ratio):
    """A table whose gm/ID over VGS is the given curve, at every length and bias."""
    vgs = np.linspace(0, 1.8, len(ratio))
    current = np.exp(vgs)
    return made([0.0, 0.6], [0.1, 1.8], vgs, id=current, gm=current * np.asarray(ratio))


@pytest.mark.parametrize("ratio,expected", [
    ([30, 20, 10, 15, 5, 2], 1.8 * 3.25 / 5),
    ([30, 15, 20, 10, 5, 2], 1.8 * 2.75 / 5),
])
def test_bias_takes_the_highest_gate_voltage_where_gm_id_falls_through(ratio, expected):
    assert synthetic(ratio).gate_voltage(12.5, 1.0, 0.5) == pytest.approx(expected)


def test_bias_on_a_curve_that_never_falls_fails():
    with pytest.raises(lut.LutError, match="outside the range"):
        synthetic([2, 5, 10, 20, 30, 40]).bias(12.5, 1.0, 0.5)


# INTERPOLATION
# A current of exp(20 VGS + 2 VDS - 3 VSB) is a plane in its logarithm, so a lookup in the logarithm is exact
# between grid points, where a linear lookup misses by a factor of 1.4 to 4000.
@pytest.mark.parametrize("vgs,vds,vsb", [(0.45, 0.1, 0.0), (0.9, 0.95, 0.0), (0.9, 0.1, 0.3), (1.3, 1.2, 0.45)])
def test_current_is_interpolated_in_its_logarithm(vgs, vds, vsb):
    axes = (np.array([0.0, 0.6]), np.array([0.1, 1.8]), np.array([0.0, 0.9, 1.8]))
    body, drain, gate = np.meshgrid(*axes, indexing="ij")
    current = 1e-12 * np.exp(20 * gate + 2 * drain - 3 * body)
    table = made(*axes, id=current, gm=20 * current)
    expected = 1e-12 * math.exp(20 * vgs + 2 * vds - 3 * vsb)
    assert table.at("id", 1.0, vgs, vds, vsb) == pytest.approx(expected, rel=1e-9)
    assert table.at("gm", 1.0, vgs, vds, vsb) == pytest.approx(20 * expected, rel=1e-9)
    assert table.curve("id", 1.0, vds, vsb) == pytest.approx(1e-12 * np.exp(20 * axes[2] + 2 * vds - 3 * vsb), rel=1e-9)


# TABLE FILES
def test_missing_table_fails(tmp_path):
    with pytest.raises(lut.LutError, match="no table"):
        lut.Table.load(tmp_path / "nfet_01v8_tt.npz")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"PK\x03\x04 not an archive at all")
    with pytest.raises(lut.LutError, match="not a readable table"):
        lut.Table.load(path)


def test_truncated_table_fails(tables, tmp_path):
    whole = Path(tables["nfet_01v8", "tt"].path).read_bytes()
    truncated = tmp_path / "truncated.npz"
    truncated.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(lut.LutError, match="not a readable table"):
        lut.Table.load(truncated)


def test_table_without_a_quantity_fails(tmp_path):
    path = tmp_path / "short.npz"
    np.savez(path, format=np.array(lut.FORMAT), vgs=np.arange(3.0))
    with pytest.raises(lut.LutError, match="lacks"):
        lut.Table.load(path)


def test_table_with_a_negative_current_fails():
    table = synthetic([30, 20, 10, 15, 5, 2])
    arrays = {name: np.asarray(getattr(table, name)) for name in lut.Table.SCALARS}
    arrays.update({name: table.axes[name] for name in lut.Table.AXES})
    arrays.update({name: np.exp(values) if name in lut.LOGARITHMIC else values for name, values in table.data.items()})
    arrays["id"] = arrays["id"].copy()
    arrays["id"][0, 0, 0, 0] = -1e-12
    with pytest.raises(lut.LutError, match="id is not positive"):
        lut.Table(arrays)


# COMMAND
def run(capsys, *argv):
    code = cli.main(list(argv))
    return code, capsys.readouterr().err


def test_temperature_override_names_its_tables(tables, tmp_path, capsys):
    code = cli.main(["lut", "nfet_01v8", "--corners", "tt", "--temp", "90", "--limits", str(LIMITS), "-o", str(tmp_path)])
    shown = capsys.readouterr()
    assert code == 0, shown.err
    assert "tt at 90 C, 4 of 4 body biases swept" in shown.out
    hot = lut.Table.load(tmp_path / "nfet_01v8_tt_90C.npz")
    assert hot.temp == 90.0
    assert hot.at("vth", 1.0, 0.8, 0.9) < tables["nfet_01v8", "tt"].at("vth", 1.0, 0.8, 0.9) - 0.02


def nothing_written(folder):
    return not list(Path(folder).glob("*.npz")) and not list(Path(folder).glob("*.part"))


@pytest.mark.parametrize("argv,message", [
    (["nfet_nokit", "--corners", "tt"], "unknown device 'nfet_nokit'"),
    (["nfet_01v8", "nfet_01v8", "--corners", "tt"], "named twice"),
    (["nfet_01v8", "--corners", "tt,xx"], "no section 'xx'"),
    (["nfet_01v8", "--corners", "tt,tt"], "corner tt is named twice"),
    (["nfet_01v8", "--corners", "tt_mm"], "random mismatch"),
    (["nfet_01v8", "--corners", ","], "no corner"),
    (["nfet_01v8", "--corners", "tt", "--kit", "nokit"], "nokit"),
    (["nfet_01v8", "--corners", "tt", "--jobs", "0"], "--jobs"),
])
def test_bad_requests_stop_with_one_clear_error(capsys, tmp_path, argv, message):
    code, error = run(capsys, "lut", *argv, "--limits", str(LIMITS), "-o", str(tmp_path / "out"))
    assert code == 2 and message in error
    assert not (tmp_path / "out").exists()


def test_missing_limits_stop(capsys, tmp_path):
    code, error = run(capsys, "lut", "nfet_01v8", "--limits", str(tmp_path / "none.toml"), "-o", str(tmp_path / "out"))
    assert code == 2 and "none.toml: no such locked limits file" in error


@pytest.mark.parametrize("text,message", [
    ("[[corner]\nname = ", "not readable TOML"),
    (b'name = "\xff\xfe"\n', "not a text file"),
    (None, "a folder, not a locked limits file"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\n', "corner tt lacks a process, a numeric vdd or a numeric temp"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = "warm"\n', "corner tt lacks a process"),
    ('[[corner]]\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n', "corner 1 has no name"),
    ('[[row]]\nname = "offset"\n', "locks no corners"),
], ids=["garbled", "not_utf8", "folder", "no_vdd_or_temp", "temp_in_words", "no_name", "no_corner"])
def test_garbled_limits_stop(capsys, tmp_path, text, message):
    limits = tmp_path / "limits.toml"
    if text is None:
        limits.mkdir()
    elif isinstance(text, bytes):
        limits.write_bytes(text)
    else:
        limits.write_text(text)
    code, error = run(capsys, "lut", "nfet_01v8", "--limits", str(limits), "-o", str(tmp_path / "out"))
    assert code == 2 and error.count("\n") == 1 and error.startswith(f"dogmid: {limits}") and message in error, error
    assert not (tmp_path / "out").exists()


def test_unset_pdk_root_stops(capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, error = run(capsys, "lut", "nfet_01v8", "--limits", str(LIMITS), "-o", str(tmp_path / "out"))
    assert code == 2 and "PDK_ROOT" in error


def fake_kit(root, library=None, version=True):
    kit = root / "sky130A"
    (kit / "libs.tech" / "combined").mkdir(parents=True)
    if library is not None:
        (kit / "libs.tech" / "combined" / "sky130.lib.spice").write_text(library)
    if version:
        (kit / ".config").mkdir()
        shutil.copy(Path(os.environ["PDK_ROOT"]) / "sky130A" / ".config" / "nodeinfo.json", kit / ".config")
    return root


def test_unreadable_model_library_stops(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk")))
    code, error = run(capsys, "lut", "nfet_01v8", "--corners", "tt", "--limits", str(LIMITS), "-o", str(tmp_path / "out"))
    assert code == 2 and "cannot read the kit's model library" in error


def test_kit_with_a_garbled_version_stops(capsys, tmp_path, monkeypatch):
    root = fake_kit(tmp_path / "pdk", ".lib tt\n.endl tt\n")
    (root / "sky130A" / ".config" / "nodeinfo.json").write_text('{"build": {"open_pdks": ')
    monkeypatch.setenv("PDK_ROOT", str(root))
    code, error = run(capsys, "lut", "nfet_01v8", "--corners", "tt", "--limits", str(LIMITS), "-o", str(tmp_path / "out"))
    assert code == 2 and "kit version" in error


def test_kit_without_a_version_stops(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk", ".lib tt\n.endl tt\n", version=False)))
    code, error = run(capsys, "lut", "nfet_01v8", "--corners", "tt", "--limits", str(LIMITS), "-o", str(tmp_path / "out"))
    assert code == 2 and "kit version" in error


def test_failed_model_load_stops_and_writes_no_table(capsys, tmp_path, monkeypatch):
    library = ".lib tt\n.include no_such_models.spice\n.endl tt\n"
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk", library)))
    output = tmp_path / "out"
    code, error = run(capsys, "lut", "nfet_01v8", "--corners", "tt", "--limits", str(LIMITS), "-o", str(output))
    assert code == 2 and "ngspice failed on corner tt" in error and "no_such_models.spice" in error
    assert nothing_written(output)


def stand_in_ngspice(tmp_path, monkeypatch, script):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    wrapper = bin_folder / "ngspice"
    wrapper.write_text("#!/bin/sh\n" + script)
    wrapper.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")


def test_one_failed_corner_leaves_no_table_of_any_corner(capsys, tmp_path, monkeypatch):
    real = shutil.which("ngspice")
    stand_in_ngspice(tmp_path, monkeypatch,
                     f'case "$PWD" in */ss) echo "error: planted failure"; exit 3;; esac\nexec {real} "$@"\n')
    output = tmp_path / "out"
    code, error = run(capsys, "lut", "nfet_01v8", "--corners", "tt,ss", "--limits", str(LIMITS), "-o", str(output))
    assert code == 2 and "ngspice failed on corner ss with exit code 3" in error
    assert nothing_written(output)


def test_run_that_writes_no_raw_file_stops(capsys, tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path, monkeypatch, "exit 0\n")
    output = tmp_path / "out"
    code, error = run(capsys, "lut", "nfet_01v8", "--corners", "tt", "--limits", str(LIMITS), "-o", str(output))
    assert code == 2 and "cannot read raw file" in error
    assert nothing_written(output)


def test_missing_ngspice_stops(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, error = run(capsys, "lut", "nfet_01v8", "--corners", "tt", "--limits", str(LIMITS), "-o", str(tmp_path / "out"))
    assert code == 2 and "ngspice is not on PATH" in error


# PLANTED FAULT
def test_body_bias_of_the_wrong_sign_fails_the_comparison(references, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src")
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "lut_body_sign.patch")], cwd=copy, check=True)
    output = tmp_path / "out"
    script = ("from dogmid import lut; "
              f"lut.sweep(['nfet_01v8'], ['tt'], limits={str(LIMITS)!r}, output={str(output)!r}, report=lambda line: None)")
    subprocess.run([sys.executable, "-c", script], env=dict(os.environ, PYTHONPATH=str(copy / "src")), check=True)
    faulted = lut.Table.load(output / "nfet_01v8_tt.npz")
    worst = 0.0
    for device, (l, vgs, vds, vsb), measured in planned(references, "tt", "grid"):
        if device == "nfet_01v8":
            worst = max(worst, relative(faulted.at("id", l, vgs, vds, vsb), measured["id"]))
    assert worst > TOLERANCE
