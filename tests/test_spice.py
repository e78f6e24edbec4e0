import numpy as np
import pytest

from dogmid import spice


def raw_bytes(names, rows, flags="real", count=None):
    header = ["Title: test", "Plotname: DC transfer characteristic", f"Flags: {flags}",
              f"No. Variables: {len(names) if count is None else count}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes()


def test_raw_file_reads_by_name(tmp_path):
    path = tmp_path / "ok.raw"
    path.write_bytes(raw_bytes(["v(v-sweep)", "v(d)"], [[0.0, 1.0], [0.5, 2.0], [1.0, 3.0]]))
    vectors = spice.read_raw(path)
    assert list(vectors["v(v-sweep)"]) == [0.0, 0.5, 1.0]
    assert list(vectors["v(d)"]) == [1.0, 2.0, 3.0]


@pytest.mark.parametrize("damage,message", [
    (lambda data: data[:-4], "bytes of data"),
    (lambda data: data.replace(b"Binary:\n", b"Values:\n"), "no binary section"),
    (lambda data: data.replace(b"No. Points: 3", b"No. Points: x"), "counts"),
    (lambda data: data.replace(b"\t1\tv(d)", b"\t7\tv(d)"), "unreadable variable line"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "not real data"),
])
def test_damaged_raw_file_fails(tmp_path, damage, message):
    path = tmp_path / "bad.raw"
    path.write_bytes(damage(raw_bytes(["v(v-sweep)", "v(d)"], [[0.0, 1.0], [0.5, 2.0], [1.0, 3.0]])))
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_raw(path)


def test_raw_file_that_miscounts_its_variables_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(raw_bytes(["v(v-sweep)", "v(d)"], [[0.0, 1.0]], count=3))
    with pytest.raises(spice.SpiceError, match="names 2 variables but says 3"):
        spice.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read raw file"):
        spice.read_raw(tmp_path / "none.raw")
