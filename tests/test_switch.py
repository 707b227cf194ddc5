import re
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from dhara import build
from dhara.cells import common, switch
from dhara.cells.switch import SwitchParams
from dhara.checks import centroid
from dhara.pdk import ParameterError
from devices import bench_at_tt, labels, layout_devices, ngspice, schematic_devices, value

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "primitives" / "switch.sp"
CANONICAL = SwitchParams(36.0, 72.0, 0.13)
PLAIN = SwitchParams(36.0, 72.0, 0.13, dummies=False)
OPPOSITE = {"CK": "CKB", "CKB": "CK"}
GRID = build.grid()["switch"]
WITH_DUMMIES = [params for params in GRID if params.dummies]
WITHOUT_DUMMIES = [params for params in GRID if not params.dummies]


def test_name_and_fingers():
    assert CANONICAL.name == "switch_wn36_wp72_l0p13"
    assert SwitchParams(0.3, 0.3, 0.13).name == "switch_wn0p3_wp0p3_l0p13"
    assert PLAIN.name == "switch_wn36_wp72_l0p13_nodummy"
    assert SwitchParams(12.0, 24.0, 0.13, False).name == "switch_wn12_wp24_l0p13_nodummy"
    assert SwitchParams(12.0, 24.0, 0.13, True).name == "switch_wn12_wp24_l0p13"
    assert CANONICAL.fingers("n") == (8, 4.5) and CANONICAL.fingers("p") == (16, 4.5)
    assert switch.split("wn", 0.3) == (2, 0.15)
    assert switch.split("wn", 12.0) == (4, 3.0)
    assert switch.split("wn", 10.02) == (6, 1.67)


@pytest.mark.parametrize(
    "params, words",
    [
        (dict(kit="nokit"), ["kit", "nokit"]),
        (dict(wn=0.2), ["wn", "0.3"]),
        (dict(wp=0.28), ["wp", "0.3"]),
        (dict(wn=0.31), ["wn", "even number"]),
        (dict(wp=0.35), ["wp", "even number"]),
        (dict(wn=400.0), ["wn", "64", "the largest buildable width is 320.00 um"]),
        (dict(wn=6.005), ["wn", "0.01"]),
        (dict(wp="72"), ["wp", "width"]),
        (dict(l=0.12), ["l", "0.13"]),
        (dict(l=0.135), ["l", "0.01"]),
        (dict(l=None), ["l", "length"]),
        (dict(dummies="none"), ["dummies", "true or false", "'none'"]),
        (dict(dummies=0), ["dummies", "true or false"]),
        (dict(dummies=None), ["dummies", "true or false"]),
        (dict(wn=1.89), ["wn", "1.89 um", "nearest buildable widths 1.88 and 1.90 um"]),
        (dict(wp=2.15), ["wp", "2.15 um", "nearest buildable widths 2.14 and 2.16 um"]),
    ],
)
def test_bad_parameters_raise_and_write_nothing(tmp_path, params, words):
    bad = SwitchParams(**{**dict(wn=36.0, wp=72.0, l=0.13), **params})
    with pytest.raises(ParameterError) as error:
        switch.build(bad, tmp_path)
    for word in words:
        assert word in str(error.value)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("width, words", [
    (1.89, "nearest buildable widths 1.88 and 1.90 um"),
    (2.15, "nearest buildable widths 2.14 and 2.16 um"),
    (6.005, "nearest buildable widths 6.00 and 6.02 um"),
    # 10.06 um would need two fingers of 5.03 um, and 1006 has no other even divisor
    (10.05, "nearest buildable widths 10.04 and 10.08 um"),
    (10.06, "nearest buildable widths 10.04 and 10.08 um"),
    (320.01, "the largest buildable width is 320.00 um"),
    (0.29, "the smallest buildable width is 0.30 um"),
])
def test_unbuildable_width_names_its_neighbours(width, words):
    with pytest.raises(ParameterError) as error:
        switch.split("wn", width)
    assert str(error.value).startswith(f"wn: {width} um does not split")
    assert str(error.value).endswith(words)


@pytest.mark.parametrize("width, fingers", [
    (1.88, (2, 0.94)), (1.90, (2, 0.95)), (2.14, (2, 1.07)), (10.04, (4, 2.51)), (10.08, (4, 2.52)),
    (320.0, (64, 5.0)), (0.3, (2, 0.15)),
])
def test_neighbours_named_in_the_message_are_buildable(width, fingers):
    assert switch.split("wn", width) == fingers
    SwitchParams(width, width, 0.13).check()


@pytest.mark.parametrize("params", GRID, ids=lambda p: p.name)
def test_fingers_are_even_narrow_and_on_grid(params):
    for kind in ("n", "p"):
        count, width = params.fingers(kind)
        assert count % 2 == 0 and 0.15 <= width <= switch.FINGER_MAX
        assert count * width == pytest.approx(getattr(params, f"w{kind}"))
        assert round(width * 100) == pytest.approx(width * 100)


@pytest.mark.parametrize("params", GRID, ids=lambda p: p.name)
def test_netlist_and_layout_hold_the_same_devices(params):
    schematic = schematic_devices(switch.netlist(params))
    assert schematic == layout_devices(switch.layout(params))
    per_finger = 2 if params.dummies else 1
    rings = switch.rings(params)
    assert [ring.devices for ring in rings] == [per_finger * params.fingers(kind)[0] for kind in ("n", "p")]
    assert sum(schematic.values()) == sum(ring.devices for ring in rings)


def _schematic_roles(params):
    """Total width in um by (type, source, drain, gate), main devices with source and drain sorted."""
    widths = Counter()
    for instance in switch.netlist(params).instances.values():
        nets = {port: signal.name for port, signal in instance.conns.items()}
        kind = "n" if instance.of.module.name.endswith("nmos") else "p"
        source, drain = sorted((nets["s"], nets["d"]))
        widths[(kind, source, drain, nets["g"])] += round(float(instance.of.params.w) * 1e6, 4)
    return widths


def test_grid_holds_switches_with_and_without_dummies():
    assert PLAIN in WITHOUT_DUMMIES and SwitchParams(12.0, 24.0, 0.13, dummies=False) in WITHOUT_DUMMIES
    assert len(WITHOUT_DUMMIES) >= 3 and len(WITH_DUMMIES) >= 3
    names = [params.name for params in GRID]
    assert len(set(names)) == len(names)


@pytest.mark.parametrize("params", WITH_DUMMIES, ids=lambda p: p.name)
def test_dummies_are_half_size_on_the_opposite_clock(params):
    widths = _schematic_roles(params)
    for kind, main_gate, bulk in (("n", "CK", "VSS"), ("p", "CKB", "VDD")):
        main = getattr(params, f"w{kind}")
        assert widths[(kind, "A", "B", main_gate)] == pytest.approx(main)
        for side in ("A", "B"):
            assert widths[(kind, side, side, OPPOSITE[main_gate])] == pytest.approx(main / 2)
    assert sum(widths.values()) == pytest.approx(2 * (params.wn + params.wp))
    bulks = {(instance.of.module.name, instance.conns["b"].name)
             for instance in switch.netlist(params).instances.values()}
    assert bulks == {("sg13_lv_nmos", "VSS"), ("sg13_lv_pmos", "VDD")}


@pytest.mark.parametrize("params", WITHOUT_DUMMIES, ids=lambda p: p.name)
def test_without_dummies_only_the_main_fingers_remain(params):
    widths = _schematic_roles(params)
    assert widths == {("n", "A", "B", "CK"): pytest.approx(params.wn), ("p", "A", "B", "CKB"): pytest.approx(params.wp)}
    module = switch.netlist(params)
    count_n, count_p = params.fingers("n")[0], params.fingers("p")[0]
    assert sorted(module.instances) == sorted([f"mn_main_{index}" for index in range(count_n)]
                                              + [f"mp_main_{index}" for index in range(count_p)])
    bulks = {(instance.of.module.name, instance.conns["b"].name) for instance in module.instances.values()}
    assert bulks == {("sg13_lv_nmos", "VSS"), ("sg13_lv_pmos", "VDD")}


@pytest.mark.parametrize("params", WITHOUT_DUMMIES, ids=lambda p: p.name)
def test_without_dummies_the_row_still_alternates_its_source_side(params):
    for kind in ("n", "p"):
        order = switch.devices(params, kind)
        assert {role for role, *_ in order} == {"main"}
        sources = [source for _, source, _, _ in order]
        assert sources == ["A", "B"] * (len(order) // 2)


def test_dummies_and_their_absence_differ_only_in_the_dummies():
    for size in ((36.0, 72.0, 0.13), (0.3, 0.3, 0.13), (2.0, 5.0, 1.0)):
        full, plain = SwitchParams(*size), SwitchParams(*size, dummies=False)
        for kind in ("n", "p"):
            kept = [entry for entry in switch.devices(full, kind) if entry[0] == "main"]
            assert [entry[0] for entry in switch.devices(plain, kind)] == ["main"] * len(kept)
            assert full.fingers(kind) == plain.fingers(kind)


def _drawn_roles(params, folder):
    """Drawn devices counted by (type, terminals sorted, gate). The lower row is the NMOS row, and the
    terminal nets come from the drawn metal."""
    _, gds = switch.build(params, folder)
    drawn = centroid.read_devices(gds, params.name)
    middle = (min(device.y for device in drawn) + max(device.y for device in drawn)) / 2
    found = Counter()
    for device in drawn:
        kind = "n" if device.y < middle else "p"
        (gate,) = device.nets["G"]
        (source,), (drain,) = device.nets["S"], device.nets["D"]
        found[(kind, *sorted((source, drain)), gate)] += 1
    return found


def test_drawn_dummies_are_half_size_on_the_opposite_clock(tmp_path):
    count_n, count_p = CANONICAL.fingers("n")[0], CANONICAL.fingers("p")[0]
    assert _drawn_roles(CANONICAL, tmp_path) == {
        ("n", "A", "B", "CK"): count_n, ("n", "A", "A", "CKB"): count_n // 2, ("n", "B", "B", "CKB"): count_n // 2,
        ("p", "A", "B", "CKB"): count_p, ("p", "A", "A", "CK"): count_p // 2, ("p", "B", "B", "CK"): count_p // 2,
    }


def test_drawn_switch_without_dummies_holds_only_the_main_fingers(tmp_path):
    count_n, count_p = PLAIN.fingers("n")[0], PLAIN.fingers("p")[0]
    assert _drawn_roles(PLAIN, tmp_path) == {("n", "A", "B", "CK"): count_n, ("p", "A", "B", "CKB"): count_p}


def test_ports_are_labelled_and_in_order():
    for params in (SwitchParams(6.0, 12.0, 0.13), SwitchParams(12.0, 24.0, 0.13, dummies=False)):
        assert labels(switch.layout(params)) == set(switch.PORTS)
        assert "+ A B CK CKB VDD VSS" in common.spice(switch.netlist(params))


def test_canonical_switch_is_on_the_grid_and_in_the_bench():
    assert tomllib.loads(build.GRID.read_text())["canonical"]["switch"] == CANONICAL.name
    entries = build.grid()["switch"]
    assert CANONICAL in entries and SwitchParams(0.3, 0.3, 0.13) in entries
    assert len({entry.l for entry in entries}) > 1
    names = re.findall(r"^x\w+ .* (\S+)$", BENCH.read_text(), re.M)
    assert names and set(names) == {CANONICAL.name}


def _bench(tmp_path, subckt):
    circuit, control = bench_at_tt(BENCH, subckt)
    return ngspice(circuit + control, tmp_path)


@pytest.fixture(scope="module")
def canonical_run(tmp_path_factory):
    return _bench(tmp_path_factory.mktemp("switch"), common.spice(switch.netlist(CANONICAL)))


def test_ron_matches_a_current_forced_sweep(canonical_run, tmp_path):
    # 10 uA forced into B of the on switch, A swept over the same inputs
    forced = "\n".join([
        "ipush 0 bron 10u", ".control", "dc va 0.2 1.0 0.01",
        "let ron_forced = vecmax((v(bron) - v(a)) / 10u)", "print ron_forced", ".endc", ".end", ""])
    circuit, _ = bench_at_tt(BENCH, common.spice(switch.netlist(CANONICAL)))
    circuit = re.sub(r"^vron bron a 1m$", "", circuit, flags=re.M)
    ron_forced = value(ngspice(circuit + forced, tmp_path), "ron_forced")
    assert value(canonical_run, "ron_ohm") == pytest.approx(ron_forced, rel=0.02)
    assert 50 < ron_forced < 1000


def test_pedestal_grows_without_the_dummies(canonical_run, tmp_path):
    # Without dummies the PMOS, twice as wide as the NMOS, sets a positive pedestal: its channel
    # holes and the CKB edge through its overlap outweigh the NMOS electrons and the CK edge.
    with_dummies = value(canonical_run, "pedestal_mv")
    subckt = common.spice(switch.netlist(CANONICAL))
    bare = re.sub(r"\nxm[np]_dummy_[ab]_\d+\n(\+ [^\n]*\n){3}", "\n", subckt)
    assert bare.count("sg13_lv_") == 24 and subckt.count("sg13_lv_") == 48
    without_dummies = value(_bench(tmp_path, bare), "pedestal_mv")
    assert without_dummies > 10
    assert abs(without_dummies) > 5 * abs(with_dummies)
