import math
from pathlib import Path

import pytest

from dogmid import loop, lut, size

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "lut"


def flat(gm=0.0, gds=0.0, capacitance=1e-18):
    level = {"gm": gm, "gds": gds, "gmb": 0.0, "cgs": capacitance, "cgd": capacitance}
    return loop.Small(gm=gm, gds=gds, gmb=0.0, cgg=2 * capacitance, cgd=capacitance, cgs=capacitance, levels=[level])


def network(load=1e-12, sink=5e-4, compensation=1e-18, output_miller=2e-13):
    """A loop whose fold, mirror, quad and OS are so fast that only Cc, Cm, C_O and the load count. R_C is 1 ohm."""
    return loop.Network(pair=5e-6, source=flat(gds=1e-12), cascode=flat(gm=1e-3, gds=1e-12), quad=flat(gm=1e-3),
                        mirror=flat(gm=1e-3), mirror_cascode=flat(gm=1e-3), sink=flat(gm=sink, capacitance=2.5e-14),
                        copy=flat(capacitance=2.5e-14), output_source=flat(gds=1e-9), output_cascode=flat(gm=1e-3, gds=1e-9),
                        compensation=compensation, damping=1.0, output_miller=output_miller, load=load)


# THE NETWORK BY HAND
def test_miller_loop_by_hand():
    # With Cm alone both pairs reach O, so the loop's transconductance is 2 x 5 uS into Cm = 200 fF: f_u = 7.96 MHz.
    # C_O is the 100 fF of the two output gates, and the second pole gm Cm / (C_O C_L + Cm (C_O + C_L)) lies at
    # 49.7 MHz.
    second = 5e-4 * 2e-13 / (1e-13 * 1e-12 + 2e-13 * 1.1e-12) / (2 * math.pi)
    zero = 5e-4 / 2e-13 / (2 * math.pi)
    estimate = 1e-5 / (2 * math.pi * 2e-13)
    unity, margin = loop.unity(network())
    assert unity == pytest.approx(estimate / math.hypot(1, estimate / second), rel=0.02)
    assert margin == pytest.approx(90 - math.degrees(math.atan(unity / second) + math.atan(unity / zero)), abs=1.0)


def test_second_pole_moves_the_margin():
    _, margin = loop.unity(network())
    _, heavier = loop.unity(network(load=2e-12))
    assert margin - heavier > 5


@pytest.mark.parametrize("sink", [5e-4, 2.5e-4])
def test_x_resistance_by_hand(sink):
    # With Cm alone the X resistance in the loop band is omega (Cm + C_O) / (gm G): 37.7 ohm at 100 kHz with 500 uS,
    # 75.4 with 250.
    expected = 2 * math.pi * 1e5 * 3e-13 / (sink * 1e-5)
    assert network(sink=sink).resistance(1e5) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("compensation", [1e-13, 2e-13])
def test_cascode_compensation_leaves_only_the_output_gates(compensation):
    # With Cc into OS and no Cm the current that Cc draws from X reaches O through MN4, so the X resistance is
    # omega C_O / (gm G), 12.6 ohm at 100 kHz with 500 uS, whatever Cc is.
    expected = 2 * math.pi * 1e5 * 1e-13 / (5e-4 * 1e-5)
    found = network(compensation=compensation, output_miller=1e-18).resistance(1e5)
    assert found == pytest.approx(expected, rel=0.03)


def test_loop_without_a_crossing_fails():
    weak = network()
    weak.pair = 1e-15
    with pytest.raises(loop.LoopError, match="does not cross unity"):
        loop.unity(weak)


# PASSIVES
@pytest.mark.parametrize("parameter, corner, expected", [
    ("sky130_fd_pr__res_xhigh_po_rs", "high", 2300 / 2000), ("sky130_fd_pr__res_xhigh_po_rs", "low", 1700 / 2000),
    ("sky130_fd_pr__res_high_po_rs", "high", 370 / 325), ("sky130_fd_pr__res_high_po_rs", "low", 277 / 325),
    ("cap_mim_ca", "high", 2.23 / 2.0), ("cap_mim_dw", "high", 0.245 / 0.15), ("cap_mim_ca", None, 1.0)])
def test_passive_ratio_from_the_kit(parameter, corner, expected):
    assert loop.passive_ratio("sky130A", parameter, corner) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("parameter, corner, message", [
    ("sky130_fd_pr__res_nokit_rs", "high", "does not give sw_sky130_fd_pr__res_nokit_rs"),
    ("cap_mim_ca", "middle", "cannot read")])
def test_passive_ratio_refuses_what_the_kit_lacks(parameter, corner, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.passive_ratio("sky130A", parameter, corner)


# The kit's res_high_po body: tc1 = 0.514e-3 /K and tc2 = 1.22e-6 /K2 from a tnom of 30 C.
def by_hand(temp, reference):
    def value(t):
        return 1 + 0.514e-3 * (t - 30) + 1.22e-6 * (t - 30) ** 2
    return value(temp) / value(reference)


@pytest.mark.parametrize("temp, reference", [(125.0, 27.0), (-40.0, 27.0), (27.0, 125.0), (27.0, 27.0)])
def test_body_temperature_ratio_from_the_kit(temp, reference):
    assert loop.body_temperature_ratio("sky130A", "res_high_po", temp, reference) == \
        pytest.approx(by_hand(temp, reference), rel=1e-9)
    assert by_hand(125.0, 27.0) == pytest.approx(1.0615, abs=1e-4)


def test_body_written_as_an_expression_is_refused():
    # ngspice leaves out the coefficients of res_xhigh_po, whose body is an expression of its voltage.
    with pytest.raises(loop.LoopError, match="sky130_fd_pr__res_xhigh_po .* gives its body no plain tc1"):
        loop.body_temperature_ratio("sky130A", "res_xhigh_po", 125.0, 27.0)


CARD = """.param tc1body= 0.514e-3
.param tc2body= 0.122e-5
.subckt sky130_fd_pr__res_test r0 r1 b mult=1
.model rbody_model r
+ rsh = 325
+ tc1 = {tc1body} tc2 = {tc2body} tnom = 30
.ends sky130_fd_pr__res_test
"""


@pytest.mark.parametrize("card, message", [
    (CARD, None),
    (CARD.replace(".param tc2body= 0.122e-5", ".param tc2body= garbled"), "does not give tc2body as a number"),
    (CARD.replace("tnom = 30", "tnom = thirty"), "gives its body no plain tc1"),
    (CARD.replace("res_test r0", "res_other r0"), "has no subcircuit sky130_fd_pr__res_test"),
    (None, "cannot read"),
])
def test_body_temperature_ratio_refuses_a_bad_card(tmp_path, monkeypatch, card, message):
    kit = tmp_path / "nokit" / "libs.tech" / "combined"
    (kit / "continuous").mkdir(parents=True)
    (kit / "sky130.lib.spice").write_text(".lib tt\n.endl tt\n")
    if card is not None:
        (kit / "continuous" / "models_resistors.spice").write_text(card)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    if message is None:
        assert loop.body_temperature_ratio("nokit", "res_test", 125.0, 27.0) == pytest.approx(by_hand(125.0, 27.0))
    else:
        with pytest.raises(loop.LoopError, match=message):
            loop.body_temperature_ratio("nokit", "res_test", 125.0, 27.0)


# STACKS AND BIAS NODES ON THE TABLES
@pytest.fixture(scope="module")
def tables():
    return {name: lut.Table.load(TABLES / f"{name}_tt.npz") for name in ("nfet_01v8", "pfet_01v8")}


def test_stack_levels_carry_one_current_and_add_up(tables):
    table = tables["pfet_01v8"]
    current = 12.5e-6 / 130
    found = loop.levels(table, 20.0, 3, current, 0.41)
    assert sum(level[1] for level in found) == pytest.approx(0.41, abs=1e-6)
    for vgs, vds, vsb in found:
        assert table.at("id", 20.0, vgs, vds, vsb) == pytest.approx(current, rel=1e-6)
    # The drain end takes the most of the drop, since it alone runs in saturation.
    assert found[-1][1] > found[0][1] + found[1][1]


def test_stack_that_cannot_carry_its_current_fails(tables):
    with pytest.raises(loop.LoopError, match="cannot carry"):
        loop.levels(tables["pfet_01v8"], 20.0, 3, 1e-3, 0.41)


def test_diode_meets_its_sink_where_their_currents_agree(tables):
    diode = size.Device("MBC", "pfet_01v8", 1.0, 20.0, 1, 1, "VCP", "VCP", "VDD", "VDD", current=0.625e-6)
    sink = size.Device("MSBC", "nfet_01v8", 5.0, 20.0, 1, 1, "VCP", "IBIAS", "VSS", "VSS", current=0.625e-6)
    node = loop.diode_meets_sink(tables["pfet_01v8"], diode, tables["nfet_01v8"], sink, 0.668, 1.8)
    pulled = tables["nfet_01v8"].at("id", 20.0, 0.668, node) * 5.0
    given = tables["pfet_01v8"].at("id", 20.0, 1.8 - node, 1.8 - node) * 1.0
    assert pulled == pytest.approx(given, rel=1e-4)
    assert 0.025 < node < 1.8


# THE SIZED BLOCK'S NETWORK
def test_network_takes_the_spec_load_and_the_drawn_capacitors(monkeypatch):
    monkeypatch.chdir(ROOT)
    spec = size.load_spec("specs/ddcc.toml")
    tables, chosen = size.load_tables(spec, report=lambda line: None)
    design = size.size(spec, tables, chosen)
    corners, _ = size.locked(spec["top"]["limits"])
    typical = size.network(design, spec, tables, "tt", corners["tt"], "sky130A")
    slow = size.network(design, spec, tables, "ss", corners["ss"], "sky130A")
    assert typical.load == slow.load == pytest.approx(spec["top"]["load"] * 1e-12)
    for found, key in ((typical.compensation, "compensation_side"), (typical.output_miller, "output_miller_side")):
        assert found == pytest.approx(2e-15 * (design.values[key] + 0.15) ** 2)
    for found, key in ((slow.compensation, "compensation_side"), (slow.output_miller, "output_miller_side")):
        assert found == pytest.approx(2.23e-15 * (design.values[key] + 0.245) ** 2)
    # R_C is in R_D's model, 15% higher at ss's passives and warmer there.
    assert typical.damping == pytest.approx(design.values["damping"], rel=0.01)
    assert slow.damping > 1.15 * typical.damping
    # The pair at ss sees R_D 15% higher, and so gives less.
    assert slow.pair < typical.pair
