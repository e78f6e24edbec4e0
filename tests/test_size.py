import contextlib
import copy
import json
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from dogmid import cli, lut, size

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "size"
SPEC = "specs/ddcc.toml"
TABLES = ROOT / "build" / "lut"
# Threshold mismatch of one device, in V um, from the kit's models_global.spice.
NFET_MISMATCH = 3.356e-3
PFET_MISMATCH = 5.856e-3
# The tables that the shipped spec reads: the three locked corners and ss at -40 C for the headroom.
NEEDED_TABLES = [f"{device}_{corner}.npz" for device in ("nfet_01v8", "pfet_01v8") for corner in ("tt", "ss", "ff", "ss_m40C")]

SPEC_CASES = [
    ("garbled", "not readable TOML"),
    ("missing_section", "no [loop] section"),
    ("missing_key", "[fold]: 'branch' is missing"),
    ("wrong_type", "the top level: 'ibias' must be float, not '5 uA'"),
    ("unknown_key", "unknown key 'branch_l' in [fold]"),
    ("vref_contradiction", "vref 1.2 V contradicts the locked corner"),
    ("offset_limit_contradiction", "offset_limit 7 mV contradicts the locked offset row"),
    ("supply_limit_contradiction", "supply_limit 160 uA contradicts the locked supply_current row"),
    ("headroom_above_lowest_supply", "vdd 1.8 V is not the lowest locked supply 1.62 V"),
    ("unknown_device", "unknown device nfet_nokit as nmos"),
    ("swapped_polarity", "nmos must name an n-channel device"),
    ("offset_sigma_at_limit", "offset_sigma 2 mV leaves no room inside 6 mV at 3 sigma"),
    ("stack_limit_one", "no stack of up to 1 fold sources and mirror devices gives 1.7 mV"),
    ("ports_out_of_order", "ports must be Y1 Y2 Y3 X Z IBIAS VDD VSS in that order"),
    ("other_cell", "sizes cell 'ddcc_gm', not ddcc"),
    ("negative_current", "the top level: 'ibias' must be positive, not -5.0"),
    ("partial_bias_finger", "VBP sink of 0.5 uA is not a whole number of 0.625 uA bias fingers"),
    ("tiny_output_miller", "Cm of 1.0 fF is narrower than the 1 um that capm.1 allows"),
    ("diode_unlike_sink", "the IBIAS diode of [bias] is not built like the input sinks"),
]


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def run(capsys, *argv):
    code = cli.main(list(argv))
    return code, capsys.readouterr().err


def size_into(capsys, tmp_path, spec, *options):
    output = tmp_path / "out"
    code, error = run(capsys, "size", "ddcc", "--spec", str(spec), *options, "-o", str(output))
    return code, error, output


def assert_stopped(code, error, output, message):
    lines = error.strip().splitlines()
    assert code == 2, error
    assert len(lines) == 1 and lines[0].startswith("dogmid: ") and message in lines[0], error
    assert not output.exists()


def toml_value(value):
    if isinstance(value, float) and not math.isfinite(value):
        return "nan" if math.isnan(value) else f"{'-' if value < 0 else ''}inf"
    return json.dumps(value)


def variant(path, changes, section=""):
    """specs/ddcc.toml with the first line of each key replaced, from the head of a section if one is named."""
    text = (ROOT / SPEC).read_text()
    start = text.index(f"\n[{section}]\n") if section else 0
    for key, value in changes.items():
        line = re.compile(rf"^{key} = .*$", re.MULTILINE).search(text, start)
        text = text[:line.start()] + f"{key} = {toml_value(value)}" + text[line.end():]
    path.write_text(text)
    return path


def limits_text(corners, odd=None):
    """Locked limits with the shipped rows, and vref 1.2 V at the odd corner and 1.1 V at the others. A corner whose
    name is no process runs the typical one."""
    lines = []
    for name, vdd in corners:
        process = name if name in ("tt", "ss", "ff", "sf", "fs") else "tt"
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", "temp = 27",
                  f"params = {{vref = {1.2 if name == odd else 1.1}}}", ""]
    lines += ["[[spec]]", 'name = "offset"', "min = -6.0", "max = 6.0", "",
              "[[spec]]", 'name = "supply_current"', "max = 150.0", ""]
    return "\n".join(lines)


def quiet(line):
    pass


# BAD SPECIFICATIONS
@pytest.mark.parametrize("case,message", SPEC_CASES)
def test_bad_spec_stops_with_one_clear_error(capsys, tmp_path, case, message):
    assert_stopped(*size_into(capsys, tmp_path, CASES / case / "ddcc.toml"), message)


def test_every_case_is_listed():
    listed = [case for case, _ in SPEC_CASES]
    assert sorted(path.name for path in CASES.iterdir()) == sorted(listed)


def test_missing_spec_stops(capsys, tmp_path):
    assert_stopped(*size_into(capsys, tmp_path, tmp_path / "ddcc.toml"), "no such specification")


def test_kit_that_is_not_on_the_machine_stops(capsys, tmp_path):
    assert_stopped(*size_into(capsys, tmp_path, SPEC, "--kit", "nokit"), "nokit")


@pytest.mark.parametrize("missing", NEEDED_TABLES)
def test_tables_folder_without_one_table_stops(capsys, tmp_path, missing):
    assert all((TABLES / name).exists() for name in NEEDED_TABLES), "make lut first"
    folder = tmp_path / "lut"
    folder.mkdir()
    for table in TABLES.glob("*.npz"):
        if table.name != missing:
            (folder / table.name).symlink_to(table)
    spec = variant(tmp_path / "ddcc.toml", {"tables": str(folder)})
    assert_stopped(*size_into(capsys, tmp_path, spec), f"no table at {folder / missing}")


@pytest.mark.parametrize("content", [
    None,
    "[[corner]\nname = ",
    b'name = "\xff\xfe"\n',
    limits_text([("tt", 1.8), ("ss", 1.62), ("ff", 1.98)]).replace("vdd = 1.98\n", ""),
], ids=["missing", "garbled", "not_utf8", "corner_without_vdd"])
def test_missing_or_garbled_limits_stop(capsys, tmp_path, content):
    limits = tmp_path / "limits.toml"
    if isinstance(content, bytes):
        limits.write_bytes(content)
    elif content is not None:
        limits.write_text(content)
    spec = variant(tmp_path / "ddcc.toml", {"limits": str(limits)})
    assert_stopped(*size_into(capsys, tmp_path, spec), str(limits))


def test_locked_corner_named_headroom_stops(capsys, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(limits_text([("tt", 1.8), ("ss", 1.62), ("ff", 1.98), ("headroom", 1.62)]))
    spec = variant(tmp_path / "ddcc.toml", {"limits": str(limits)})
    assert_stopped(*size_into(capsys, tmp_path, spec), "locks a corner named headroom")


def test_locked_vref_in_quotes_stops(capsys, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(limits_text([("tt", 1.8), ("ss", 1.62), ("ff", 1.98)]).replace("vref = 1.1", 'vref = "1.1"', 1))
    spec = variant(tmp_path / "ddcc.toml", {"limits": str(limits)})
    assert_stopped(*size_into(capsys, tmp_path, spec), "the locked corner tt's vref '1.1' is not a number")


@pytest.mark.parametrize("key,what", [
    (None, "specification"),
    ("limits", "locked limits file"),
    ("gm_cell", "sizes file"),
])
def test_folder_given_as_a_file_stops(capsys, tmp_path, key, what):
    folder = tmp_path / "folder"
    folder.mkdir()
    spec = folder if key is None else variant(tmp_path / "ddcc.toml", {key: str(folder)})
    assert_stopped(*size_into(capsys, tmp_path, spec), f"{folder}: a folder, not a {what}")


@pytest.mark.parametrize("content", [None, "folder", "[[corner]\nname = ", b'name = "\xff\xfe"\n'],
                         ids=["missing", "folder", "garbled", "not_utf8"])
def test_lut_and_size_read_the_limits_alike(tmp_path, put, content):
    limits = put(tmp_path / "limits.toml", content)
    with pytest.raises(size.SpecError) as stopped:
        size.locked(limits)
    with pytest.raises(lut.LutError) as failed:
        lut.locked_corners(limits)
    assert str(stopped.value) == str(failed.value) and str(limits) in str(stopped.value)


@pytest.mark.parametrize("section,key,value", [
    ("", "load", math.nan), ("", "load", math.inf), ("headroom", "temp", -math.inf),
])
def test_number_that_is_not_finite_stops(capsys, tmp_path, section, key, value):
    spec = variant(tmp_path / "ddcc.toml", {key: value}, section)
    assert_stopped(*size_into(capsys, tmp_path, spec), f"'{key}' must be a finite number, not {value!r}")


def test_record_that_is_not_finite_writes_nothing(capsys, tmp_path, monkeypatch):
    real = size.record

    def spoilt(design, spec, tables, kit="sky130A"):
        data = real(design, spec, tables, kit)
        data["values"]["compensation"] = math.nan
        return data

    monkeypatch.setattr(size, "record", spoilt)
    assert_stopped(*size_into(capsys, tmp_path, SPEC), "record.values.compensation of the sizing is not a finite number")


# LIMITS OF THE SPECIFICATION
@pytest.mark.parametrize("odd", ["tt", "ff"])
def test_vref_is_checked_against_every_locked_corner(tmp_path, odd):
    limits = tmp_path / "limits.toml"
    limits.write_text(limits_text([("tt", 1.8), ("ss", 1.62), ("ff", 1.98)], odd))
    with pytest.raises(size.SpecError, match=f"contradicts the locked corner {odd}"):
        size.load_spec(variant(tmp_path / "ddcc.toml", {"limits": str(limits)}))


@pytest.mark.parametrize("corners", [
    [("ss", 1.62), ("tt", 1.8), ("ff", 1.98)],
    [("ff", 1.98), ("tt", 1.8), ("ss", 1.62)],
])
def test_headroom_takes_the_lowest_locked_supply_in_either_order(tmp_path, corners):
    limits = tmp_path / "limits.toml"
    limits.write_text(limits_text(corners))
    size.load_spec(variant(tmp_path / "lowest.toml", {"limits": str(limits), "vdd": 1.62}))
    with pytest.raises(size.SpecError, match="not the lowest locked supply 1.62 V"):
        size.load_spec(variant(tmp_path / "highest.toml", {"limits": str(limits), "vdd": 1.98}))


def test_offset_sigma_just_inside_its_limit_loads(tmp_path):
    spec = size.load_spec(variant(tmp_path / "ddcc.toml", {"offset_sigma": 1.99}))
    assert spec["top"]["offset_sigma"] == 1.99


def test_x_resistance_current_stays_below_the_quiescent_current(capsys, tmp_path):
    assert size.load_spec(variant(tmp_path / "inside.toml", {"resistance_current": 39.99}))
    spec = variant(tmp_path / "ddcc.toml", {"resistance_current": 40.0})
    assert_stopped(*size_into(capsys, tmp_path, spec), "resistance_current 40 uA would cut off the X sink")


def test_spec_limits_equal_the_locked_table():
    spec = tomllib.loads((ROOT / SPEC).read_text())
    limits = tomllib.loads((ROOT / "signoff" / "ddcc.limits.toml").read_text())
    rows = {row["name"]: row for row in limits["spec"]}
    assert (rows["offset"]["min"], rows["offset"]["max"]) == (-spec["offset_limit"], spec["offset_limit"])
    assert rows["supply_current"]["max"] == spec["supply_limit"]
    assert {corner["name"]: corner["params"]["vref"] for corner in limits["corner"]} == \
        {corner["name"]: spec["vref"] for corner in limits["corner"]}


# PLAUSIBLE RANGES
NUMERIC = [(section, key) for section, keys in size.SCHEMA.items() for key, kind in keys.items() if kind in (int, float)]


def shipped(section, key):
    table = tomllib.loads((ROOT / SPEC).read_text())
    return (table[section] if section else table)[key]


@pytest.mark.parametrize("section,key", NUMERIC)
def test_every_numeric_key_has_a_range_around_the_shipped_value(section, key):
    low, high, unit = size.RANGES[section][key]
    assert low < high and unit
    assert low <= shipped(section, key) <= high


def test_ranges_name_only_keys_of_the_schema():
    assert sorted((section, key) for section, keys in size.RANGES.items() for key in keys) == sorted(NUMERIC)


def past(section, key):
    """The values just below and just above a key's range."""
    low, high, _ = size.RANGES[section][key]
    if size.SCHEMA[section][key] is int:
        return [low - 1, high + 1]
    return [math.nextafter(low, -math.inf), math.nextafter(high, math.inf)]


@pytest.mark.parametrize("section,key,value", [
    ("", "load", 1e-12), ("", "sheet_resistance", 0.3425), ("loop", "unity_gain", 0.003), ("fold", "stack_limit", 1000000),
    *[(section, key, value) for section, key in NUMERIC for value in past(section, key)],
])
def test_value_past_its_range_stops(capsys, tmp_path, section, key, value):
    low, high, unit = size.RANGES[section][key]
    spec = variant(tmp_path / "ddcc.toml", {key: value}, section)
    # A count whose range starts at 1 meets the test of a positive key first.
    message = f"'{key}' = {value!r} is outside its plausible range {low:g} to {high:g} {unit}"
    assert_stopped(*size_into(capsys, tmp_path, spec), f"'{key}' must be positive" if value <= 0 < low else message)


@pytest.mark.parametrize("section,key", [("", "load"), ("", "sheet_resistance"), ("loop", "unity_gain")])
def test_value_at_each_end_of_its_range_loads(tmp_path, section, key):
    for end in size.RANGES[section][key][:2]:
        spec = size.load_spec(variant(tmp_path / "ddcc.toml", {key: end}, section))
        assert spec[section or "top"][key] == end


@pytest.mark.parametrize("section,key", [(section, key) for section, key in NUMERIC if key != "temp"])
def test_positive_key_refuses_zero(capsys, tmp_path, section, key):
    zero = 0 if size.SCHEMA[section][key] is int else 0.0
    spec = variant(tmp_path / "ddcc.toml", {key: zero}, section)
    assert_stopped(*size_into(capsys, tmp_path, spec), f"'{key}' must be positive, not {zero!r}")


# GOOD RUN
@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    output = tmp_path_factory.mktemp("size")
    with contextlib.chdir(ROOT):
        code = cli.main(["size", "ddcc", "--spec", SPEC, "-o", str(output)])
    assert code == 0
    return output


@pytest.fixture(scope="module")
def record(sized):
    data = json.loads((sized / "ddcc" / "sizes.json").read_text())
    data["by_name"] = {part["name"]: part for part in data["devices"]}
    data["by_contributor"] = {row["contributor"]: row for row in data["offset"]}
    return data


@pytest.fixture(scope="module")
def specs():
    return tomllib.loads((ROOT / SPEC).read_text()), tomllib.loads((ROOT / "specs" / "ddcc_gm.toml").read_text())


def test_good_run_writes_three_files(sized):
    written = sorted(path.relative_to(sized).as_posix() for path in sized.rglob("*") if path.is_file())
    assert written == ["ddcc/predictions.md", "ddcc/sizes.json", "netlist/ddcc.spice"]


def test_netlist_equals_the_committed_view(sized):
    assert (sized / "netlist" / "ddcc.spice").read_bytes() == (ROOT / "cells" / "ddcc.spice").read_bytes()


# HAND CHECKS
def nfet_factor(w, l):
    # As the kit's nfet_01v8 card writes its multiplier on the threshold shift.
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def test_gm_cell_slope_by_hand(record, specs):
    spec, gm_cell = specs
    quad = gm_cell["quad"]
    resistance = gm_cell["degeneration"]["squares"] * spec["sheet_resistance"]
    # gm of one quad device at IBIAS from the tt table.
    table = lut.Table.load(TABLES / "nfet_01v8_tt.npz")
    density = spec["ibias"] * 1e-6 / (quad["w"] * quad["fingers"])
    vgs = float(np.interp(density, table.curve("id", quad["l"], 0.5), table.axes["vgs"]))
    gm = table.at("gm", quad["l"], vgs, 0.5) / table.at("id", quad["l"], vgs, 0.5) * spec["ibias"] * 1e-6
    values = record["values"]
    assert values["resistance"] == pytest.approx(resistance, rel=1e-12)
    assert values["gm_input"] == pytest.approx(gm, rel=0.01)
    assert values["slope"] == pytest.approx(2 / (resistance + 2 / values["gm_input"]), rel=1e-9)


def gm_over_id(table, l, density, vds):
    # VGS from the current density on the table's VGS axis, then gm/ID there.
    vgs = float(np.interp(density, table.curve("id", l, vds), table.axes["vgs"]))
    return table.at("gm", l, vgs, vds) / table.at("id", l, vgs, vds)


@pytest.mark.parametrize("corner", ["tt", "ff_highpass"])
def test_offset_table_by_hand(record, specs, corner):
    spec, gm_cell = specs
    # The crossing runs the ff tables, which the locked ff corner draws at -40 C, with R_D at its high sheet there.
    process, sheet = ("tt", spec["sheet_resistance"]) if corner == "tt" else ("ff", spec["offset"]["sheet_resistance"])
    nfet = lut.Table.load(TABLES / f"nfet_01v8_{process}.npz")
    pfet = lut.Table.load(TABLES / f"pfet_01v8_{process}.npz")
    rows = {name: row["sigma_mv"][corner] for name, row in record["by_contributor"].items()}
    ibias = spec["ibias"] * 1e-6
    resistance = gm_cell["degeneration"]["squares"] * sheet
    quad = gm_cell["quad"]
    gm = gm_over_id(nfet, quad["l"], ibias / (quad["w"] * quad["fingers"]), 0.5) * ibias
    slope = 2 / (resistance + 2 / gm)

    # FOLD SOURCES
    source = record["by_name"]["MF1"]
    area = source["w"] * source["fingers"] * source["l"] * source["stack"]
    ratio = gm_over_id(pfet, source["l"], source["stack"] * source["current"] / (source["w"] * source["fingers"]),
                       spec["fold"]["source_vsd"])
    error = ratio * PFET_MISMATCH / math.sqrt(area) * source["current"]
    assert record["by_contributor"]["fold sources MF1, MF2"]["area_um2"] == pytest.approx(area)
    assert rows["fold sources MF1, MF2"] == pytest.approx(math.sqrt(2) * error / slope * 1e3, rel=0.01)

    # FOLD MIRROR
    mirror = record["by_name"]["MN1"]
    area = mirror["w"] * mirror["fingers"] * mirror["l"] * mirror["stack"]
    ratio = gm_over_id(nfet, mirror["l"], mirror["stack"] * mirror["current"] / (mirror["w"] * mirror["fingers"]),
                       spec["fold"]["mirror_vds"])
    error = ratio * NFET_MISMATCH * nfet_factor(mirror["w"], mirror["l"]) / math.sqrt(area) * mirror["current"]
    assert rows["fold mirror MN1, MN2"] == pytest.approx(math.sqrt(2) * error / slope * 1e3, rel=0.01)

    # INPUT SINKS
    # MSIN is built like one input sink and carries IBIAS.
    sink, diode = gm_cell["sinks"], record["by_name"]["MSIN"]
    assert (diode["w"], diode["l"], diode["fingers"]) == (sink["w"], sink["l"], sink["fingers"])
    assert diode["current"] == pytest.approx(ibias)
    area = sink["w"] * sink["l"] * sink["fingers"]
    ratio = gm_over_id(nfet, sink["l"], ibias / (sink["w"] * sink["fingers"]), 0.3)
    error = ratio * NFET_MISMATCH * nfet_factor(sink["w"], sink["l"]) / math.sqrt(area) * ibias
    assert rows["input sinks MB1 to MB4"] == pytest.approx(2 * error * resistance / 2 * 1e3, rel=0.01)

    # INPUT QUAD
    area = quad["w"] * quad["l"] * quad["fingers"]
    threshold = NFET_MISMATCH * nfet_factor(quad["w"], quad["l"]) / math.sqrt(area)
    assert rows["input quad M1 to M4"] == pytest.approx(2 * threshold * 1e3, rel=0.01)

    assert record["offset_total_mv"][corner] == pytest.approx(math.sqrt(sum(sigma ** 2 for sigma in rows.values())))


def test_offset_is_sized_at_the_worse_corner(record, specs):
    spec, _ = specs
    totals = record["offset_total_mv"]
    assert record["offset_worst"] == max(totals, key=totals.get) == "ff_highpass"
    assert totals["ff_highpass"] > totals["tt"]
    assert totals["ff_highpass"] <= spec["offset_sigma"]


def test_fold_sources_are_whole_copies_of_their_diode_under_like_cascodes(record, specs):
    spec, _ = specs
    parts = record["by_name"]
    diode, cascode = parts["MBP"], parts["MC2"]
    ratio = round((2 * spec["ibias"] + spec["fold"]["branch"]) / spec["fold"]["source_diode"])
    for name in ("MF1", "MF2"):
        source = parts[name]
        assert (source["w"], source["l"], source["stack"]) == (diode["w"], diode["l"], diode["stack"])
        assert source["fingers"] == ratio * diode["fingers"]
    # Each cascode runs at MC2's current per finger, so its source, the diode's drain, sits where P and N do.
    for name, feed in (("MBPC", "MBP"), ("MBNPC", "MBNP")):
        part = parts[name]
        assert (part["w"], part["l"]) == (cascode["w"], cascode["l"])
        assert part["current"] / part["fingers"] == pytest.approx(cascode["current"] / cascode["fingers"])
        assert (part["gate"], part["source"], part["body"]) == ("VCP", parts[feed]["drain"], parts[feed]["drain"])
    assert parts["MBP"]["gate"] == parts["MBPC"]["drain"] == "VBP"


@pytest.mark.parametrize("diode, stops", [(1.25, False), (1.875, True)])
def test_fold_diode_current_that_does_not_divide_the_sources_stops(capsys, tmp_path, diode, stops):
    # 12.5 uA is ten diodes of 1.25 uA, and six and two thirds of 1.875 uA.
    code, error, output = size_into(capsys, tmp_path, variant(tmp_path / "ddcc.toml", {"source_diode": diode}, "fold"))
    if stops:
        assert_stopped(code, error, output, "the fold sources' 12.5 uA is not a whole number of the 1.875 uA of their diode")
    else:
        assert code == 0, error


def test_capacitors_by_hand(record):
    values = record["values"]
    # cap_mim_m3_1 at 2 fF/um2 with each edge grown by 0.15 um.
    drawn = [(values[key] + 0.15) ** 2 for key in ("compensation_side", "output_miller_side")]
    assert record["compensation_area_um2"] == pytest.approx(sum(drawn), rel=1e-12)
    # Each side is rounded to 10 nm, which moves the capacitance by at most 2 fF/um2 times 0.01 um times the side.
    for area, key in zip(drawn, ("compensation", "output_miller")):
        assert 2e-15 * area == pytest.approx(values[key], abs=2e-15 * 0.01 * math.sqrt(area))


@pytest.mark.parametrize("picofarads, drawn", [(0.00265, True), (0.0026, False)])
def test_output_miller_at_the_edge_of_capm_width(capsys, tmp_path, picofarads, drawn):
    # 2.65 fF draws a side of 1.00 um and 2.6 fF one of 0.99 um, under the 1 um of capm.1.
    spec = variant(tmp_path / "ddcc.toml", {"output_miller": picofarads}, "loop")
    code, error, output = size_into(capsys, tmp_path, spec)
    if drawn:
        assert code == 0, error
    else:
        assert_stopped(code, error, output, "Cm of 2.6 fF is narrower than the 1 um that capm.1 allows")


def test_damping_of_part_of_a_segment_stops(capsys, tmp_path):
    spec = variant(tmp_path / "ddcc.toml", {"damping_squares": 95.0}, "loop")
    assert_stopped(*size_into(capsys, tmp_path, spec), "damping_squares 95 is not a whole number of R_D's segments")


def test_replica_followers_run_at_the_cascode_density(record):
    cascode, follower = record["by_name"]["MZPC"], record["by_name"]["MZD"]
    assert (follower["w"], follower["l"]) == (cascode["w"], cascode["l"])
    per_finger = cascode["current"] / cascode["fingers"]
    assert follower["current"] * follower["stack"] / follower["fingers"] == pytest.approx(per_finger, rel=0.03)


def test_predictions_print_the_spec_load_and_x_resistance_conditions(capsys, tmp_path):
    spec = variant(tmp_path / "ddcc.toml", {"load": 2.0, "resistance_frequency": 0.2, "resistance_current": 10.0})
    code, error, output = size_into(capsys, tmp_path, spec)
    assert code == 0, error
    text = (output / "ddcc" / "predictions.md").read_text()
    assert re.search(r"(?<![\d.])2 pF", text) and not re.search(r"(?<![\d.])1 pF", text)
    assert not re.search(r"(?<![\d.])20 uA", text)
    resistance = [line for line in text.splitlines() if "X resistance" in line]
    assert resistance and all("10 uA" in line for line in resistance), resistance
    assert any("X resistance at 200 kHz" in line for line in resistance), resistance


def test_supply_counts_every_branch_that_leaves_vdd(sized, record, specs):
    spec, _ = specs
    from_vdd = set()
    for line in (sized / "netlist" / "ddcc.spice").read_text().splitlines():
        if line.startswith("XM"):
            name, drain, _, source = line.split()[:4]
            if "VDD" in (drain, source):
                from_vdd.add(name[1:].split("_")[0])
    expected = sum(record["by_name"][name]["current"] for name in from_vdd) + spec["ibias"] * 1e-6
    assert record["supply"]["1.0"] == pytest.approx(expected, rel=1e-9)
    assert record["supply"]["1.2"] == pytest.approx(1.2 * expected, rel=1e-9)


# FINGERS
@pytest.mark.parametrize("width,expected", [
    (1.2499, (1.0, 1, 1)), (1.2501, (1.5, 1, 1)),
    (1.7499, (1.5, 1, 1)), (1.7501, (2.0, 1, 1)),
    (9.4999, (4.5, 2, 1)), (9.5001, (5.0, 2, 1)),
    (5.0, (5.0, 1, 1)), (5.0001, (2.5, 2, 1)),
    (10.0, (5.0, 2, 1)), (10.0001, (3.5, 3, 1)),
])
def test_fingers_on_each_side_of_a_rounding_edge(width, expected):
    assert size.fingers(width, 5.0, 1) == expected


@pytest.mark.parametrize("width,stack,expected", [
    (0.3, 1, (0.5, 1, 2)),
    (0.1, 1, (0.5, 1, 5)),
    (0.1, 2, (0.5, 1, 10)),
])
def test_width_under_one_step_becomes_a_longer_stack(width, stack, expected):
    assert size.fingers(width, 5.0, stack) == expected


@pytest.mark.parametrize("finger_w", [5.0, 4.8])
@pytest.mark.parametrize("width", [4.8, 9.6, 14.3])
def test_fingers_stay_within_the_finger_limit_on_the_half_micron_grid(width, finger_w):
    w, count, _ = size.fingers(width, finger_w, 1)
    assert w <= finger_w
    assert w / size.WIDTH_STEP == round(w / size.WIDTH_STEP)


# STACK SEARCH
@pytest.mark.parametrize("sigmas", [(3e-3, 4e-3), (4e-3, 3e-3)])
def test_total_is_the_root_sum_of_squares(sigmas):
    assert size.total([("part", 1, 1.0, sigma) for sigma in sigmas]) == pytest.approx(5e-3, rel=1e-12)


@pytest.fixture(scope="module")
def inputs():
    with contextlib.chdir(ROOT):
        spec = size.load_spec(SPEC)
        tables, chosen = size.load_tables(spec, report=quiet)
    return spec, tables, chosen


def fold_area(source, mirror):
    return 2 * source.w * source.fingers * source.l * source.stack + 2 * mirror.w * mirror.fingers * mirror.l * mirror.stack


# The search runs sources before mirrors. The shipped spec makes (1, 4) the smaller, found first, and a mirror gm/ID
# of 15 makes (3, 1) the smaller, found second. Every other pair sits just past the target.
@pytest.mark.parametrize("mirror_gm_id,least", [(None, (1, 4)), (15.0, (3, 1))])
def test_stack_search_takes_the_least_area_that_meets_the_target(monkeypatch, inputs, mirror_gm_id, least):
    spec, tables, chosen = inputs
    spec = copy.deepcopy(spec)
    if mirror_gm_id:
        spec["fold"]["mirror_gm_id"] = mirror_gm_id
    target = spec["top"]["offset_sigma"] * 1e-3
    meeting = {(1, 4), (3, 1)}
    areas = {}

    def synthetic(cell, spec, slope, resistance, source, mirror, corner_tables):
        stacks = (source.stack, mirror.stack)
        areas[stacks] = fold_area(source, mirror)
        return [("synthetic", 1, 1.0, target if stacks in meeting else math.nextafter(target, math.inf))]

    monkeypatch.setattr(size, "offset_terms", synthetic)
    design = size.size(spec, tables, chosen)
    assert min(meeting, key=areas.get) == least
    assert (design.values["source_stack"], design.values["mirror_stack"]) == least


def test_stack_search_with_the_kit_terms(monkeypatch, inputs):
    spec, tables, chosen = inputs
    target = spec["top"]["offset_sigma"] * 1e-3
    real = size.offset_terms
    seen = {}

    def spy(cell, spec, slope, resistance, source, mirror, corner_tables):
        terms = real(cell, spec, slope, resistance, source, mirror, corner_tables)
        # Each pair is judged at tt and at the crossing, so keep the larger total.
        _, before = seen.get((source.stack, mirror.stack), (0.0, 0.0))
        sigma = math.sqrt(sum(term[3] ** 2 for term in terms))
        seen[source.stack, mirror.stack] = (fold_area(source, mirror), max(before, sigma))
        return terms

    monkeypatch.setattr(size, "offset_terms", spy)
    design = size.size(spec, tables, chosen)
    assert len(seen) == spec["fold"]["stack_limit"] ** 2
    least = min((stacks for stacks, (_, sigma) in seen.items() if sigma <= target), key=lambda stacks: seen[stacks][0])
    assert (design.values["source_stack"], design.values["mirror_stack"]) == least


# One corner meets the target and the other sits just past it, in both orders, so no pair of stacks is taken.
@pytest.mark.parametrize("passing", ["tt", "crossing"])
def test_stack_search_takes_the_worse_of_the_two_corners(monkeypatch, inputs, passing):
    spec, tables, chosen = inputs
    target = spec["top"]["offset_sigma"] * 1e-3

    def synthetic(cell, spec, slope, resistance, source, mirror, corner_tables):
        corner = "tt" if corner_tables["nfet_01v8"] is tables["tt", "nfet_01v8"] else "crossing"
        return [("synthetic", 1, 1.0, target if corner == passing else math.nextafter(target, math.inf))]

    monkeypatch.setattr(size, "offset_terms", synthetic)
    with pytest.raises(size.SpecError, match="no stack of up to 4 fold sources and mirror devices gives 1.76 mV"):
        size.size(spec, tables, chosen)


@pytest.mark.parametrize("first, second", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_worst_takes_the_larger_total(first, second):
    terms = {"a": [("part", 1, 1.0, first)], "b": [("part", 1, 1.0, second)]}
    assert size.worst(terms) == ("a" if first > second else "b")


@pytest.mark.parametrize("changes, message", [
    ({"process": "sf"}, "the offset corner's process 'sf' is not a locked one"),
    ({"name": "ss"}, "the [offset] crossing is named ss, like a locked corner"),
])
def test_offset_crossing_that_contradicts_the_locked_corners_stops(capsys, tmp_path, changes, message):
    assert_stopped(*size_into(capsys, tmp_path, variant(tmp_path / "ddcc.toml", changes, "offset")), message)


def test_offset_crossing_without_its_table_stops(capsys, tmp_path):
    # The ss tables exist at 125 C and -40 C only.
    spec = variant(tmp_path / "ddcc.toml", {"process": "ss", "temp": 0.0}, "offset")
    code, error, output = size_into(capsys, tmp_path, spec)
    assert code != 0 and "nfet_01v8_ss_0C.npz" in error
    assert not output.exists()


# DRAWING LIMITS
@pytest.mark.parametrize("changes, message", [
    ({"finger_w": 10.5}, "[bias] w=10.5 is outside 0.42 to 10.0 um"),
    ({"source_l": 20.01}, "[fold] l=20.01 is outside 0.15 to 20.0 um"),
    ({"cascode_l": 0.1}, "[fold] l=0.1 is outside 0.15 to 20.0 um"),
])
def test_sizes_past_the_drawing_limits_stop(capsys, tmp_path, changes, message):
    assert_stopped(*size_into(capsys, tmp_path, variant(tmp_path / "ddcc.toml", changes)), message)


@pytest.mark.parametrize("changes", [{"finger_w": 10.0}, {"source_l": 20.0}, {"cascode_l": 0.15}])
def test_sizes_at_the_drawing_limits_load(tmp_path, changes):
    assert size.load_spec(variant(tmp_path / "ddcc.toml", changes))
