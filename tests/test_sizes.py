import math

import pytest

from dogmid import sizes

GROUPS = {"pair": ({"nfet_01v8", "pfet_01v8"}, {}), "load": ({"res_xhigh_po_2p85", "res_high_po_0p69"}, {})}


def write(tmp_path, w="1.0", l="0.5", squares="10", segments="2", ports='["A", "B", "G", "VSS"]', extra="",
          resistor="res_xhigh_po_2p85"):
    path = tmp_path / "pair.toml"
    path.write_text(f'''cell = "pair"
ports = {ports}

[pair]
model = "nfet_01v8"
w = {w}
l = {l}
fingers = 2
gate = "G"
source = "T"
{extra}
devices = [{{name = "MA", drain = "A"}}, {{name = "MB", drain = "B"}}]

[load]
model = "{resistor}"
squares = {squares}
segments = {segments}
body = "VSS"
devices = [{{name = "R", ends = ["T", "VSS"]}}]
''')
    return path


def test_a_good_file_reads_back(tmp_path):
    cell = sizes.load(write(tmp_path), GROUPS)
    first, second = cell["pair"].devices
    assert (first.drain, first.gate, first.source, first.body) == ("A", "G", "T", "T")
    assert second.drain == "B" and cell["load"].devices[0].segment_length == pytest.approx(14.25)


@pytest.mark.parametrize("key,value,accepted", [
    ("w", "0.42", True), ("w", "0.41", False), ("w", "10.0", True), ("w", "10.005", False),
    ("l", "0.15", True), ("l", "0.14", False), ("l", "20.0", True), ("l", "20.005", False),
    ("l", "0.153", False),
])
def test_each_limit_just_inside_and_just_past(tmp_path, key, value, accepted):
    path = write(tmp_path, **{key: value})
    if accepted:
        assert getattr(sizes.load(path, GROUPS)["pair"].devices[0], key) == float(value)
    else:
        with pytest.raises(sizes.SizeError, match=f"{key}={value} is"):
            sizes.load(path, GROUPS)


@pytest.mark.parametrize("resistor,squares,segments,accepted", [
    ("res_xhigh_po_2p85", "10", "2", True), ("res_xhigh_po_2p85", "10.001", "2", False),
    ("res_xhigh_po_2p85", "80", "10", True), ("res_xhigh_po_2p85", "81", "8", False),
    ("res_high_po_0p69", "480", "16", True), ("res_high_po_0p69", "484", "16", False)])
def test_resistor_segments_on_the_grid(tmp_path, resistor, squares, segments, accepted):
    path = write(tmp_path, squares=squares, segments=segments, resistor=resistor)
    if accepted:
        (device,) = sizes.load(path, GROUPS)["load"].devices
        assert device.segment_length == pytest.approx(float(squares) * device.width / int(segments))
        assert device.width == {"res_xhigh_po_2p85": 2.85, "res_high_po_0p69": 0.69}[resistor]
    else:
        with pytest.raises(sizes.SizeError, match="do not split"):
            sizes.load(path, GROUPS)


def with_first_width(tmp_path, w):
    path = write(tmp_path)
    path.write_text(path.read_text().replace('{name = "MA", drain = "A"}', f'{{name = "MA", w = {w}, drain = "A"}}'))
    return path


def test_a_device_width_holds_for_that_device_alone(tmp_path):
    first, second = sizes.load(with_first_width(tmp_path, "1.1"), GROUPS)["pair"].devices
    assert (first.w, second.w) == (1.1, 1.0)


@pytest.mark.parametrize("w,message", [
    ("0", "'w' must be positive, not 0.0"), ("-1.1", "'w' must be positive, not -1.1"),
    ('"1.1"', "'w' must be float, not '1.1'"), ("nan", "'w' must be a finite number, not nan"),
    ("1.103", "w=1.103 is off the 0.005 um grid"),
])
def test_a_garbled_device_width_is_refused(tmp_path, w, message):
    with pytest.raises(sizes.SizeError, match=rf"\[pair\]\.devices\[0\]: {message}"):
        sizes.load(with_first_width(tmp_path, w), GROUPS)


def test_body_given_for_the_group_is_kept(tmp_path):
    cell = sizes.load(write(tmp_path, extra='body = "VSS"'), GROUPS)
    assert {device.body for device in cell["pair"].devices} == {"VSS"}


def test_net_of_a_single_device_is_refused_unless_a_port(tmp_path):
    with pytest.raises(sizes.SizeError, match="net 'B' reaches only MB drain"):
        sizes.load(write(tmp_path, ports='["A", "G", "VSS"]'), GROUPS)


def test_port_that_reaches_no_device_is_refused(tmp_path):
    with pytest.raises(sizes.SizeError, match=r"ports \['Z'\] reach no device"):
        sizes.load(write(tmp_path, ports='["A", "B", "G", "VSS", "Z"]'), GROUPS)


def test_repeated_port_is_refused(tmp_path):
    with pytest.raises(sizes.SizeError, match="ports repeat"):
        sizes.load(write(tmp_path, ports='["A", "B", "G", "VSS", "A"]'), GROUPS)


def test_unknown_group_and_missing_group_are_refused(tmp_path):
    path = write(tmp_path)
    with pytest.raises(sizes.SizeError, match="unknown groups"):
        sizes.load(path, {"pair": GROUPS["pair"]})
    with pytest.raises(sizes.SizeError, match=r"\[extra\]: 'extra' is missing"):
        sizes.load(path, {**GROUPS, "extra": ({"nfet_01v8"}, {})})


def test_net_names_with_blanks_are_refused(tmp_path):
    with pytest.raises(sizes.SizeError, match="must name a net"):
        sizes.load(write(tmp_path, ports='["A", "B ", "G", "VSS"]'), GROUPS)


def test_text_option_names_a_net(tmp_path):
    groups = {"pair": ({"nfet_01v8"}, {"well": str}), "load": GROUPS["load"]}
    cell = sizes.load(write(tmp_path, ports='["A", "B", "G", "VSS", "VDD"]', extra='well = "VDD"'), groups)
    assert cell["pair"].options["well"] == "VDD"
    with pytest.raises(sizes.SizeError, match=r"net 'VDD' reaches only \[pair\] well and is no port"):
        sizes.load(write(tmp_path, extra='well = "VDD"'), groups)
    with pytest.raises(sizes.SizeError, match="'well' must name a net"):
        sizes.load(write(tmp_path, extra='well = " VDD"'), groups)


@pytest.mark.parametrize("found,message", [
    (0, "must be positive, not 0"), (0.0, "must be positive, not 0.0"), (-5e-324, "must be positive"),
    (math.nan, "must be a finite number, not nan"), (math.inf, "must be a finite number, not inf"),
])
def test_zero_and_numbers_that_are_not_finite_are_refused(found, message):
    kind = int if isinstance(found, int) else float
    with pytest.raises(sizes.SizeError, match=f"here: 'key' {message}"):
        sizes.typed({"key": found}, "key", kind, "here")


def test_least_positive_numbers_are_taken():
    assert sizes.typed({"key": 5e-324}, "key", float, "here") == 5e-324
    assert sizes.typed({"key": 1}, "key", int, "here") == 1


@pytest.mark.parametrize("content,message", [
    (None, "no such sizes file"),
    ("folder", "a folder, not a sizes file"),
    (b'cell = "\xff\xfe"\n', "not a text file"),
    ("cell = ", "not readable TOML"),
], ids=["missing", "folder", "not_utf8", "garbled"])
def test_unreadable_sizes_file_stops_with_one_error(tmp_path, put, content, message):
    path = put(tmp_path / "pair.toml", content)
    with pytest.raises(sizes.SizeError, match=f"^{path}: {message}"):
        sizes.load(path, GROUPS)
