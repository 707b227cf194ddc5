import tomllib
from pathlib import Path

import pytest

from dhara.cells import common, diffpair
from devices import bench_at_tt, ngspice, value

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "primitives" / "pair_caps.sp"
CANONICAL = diffpair.DiffPairParams("n", 5.0, 1.0, 8)
NETS = ("d1", "d2", "g1", "g2")
FIGURES = ("d1_ff", "d2_ff", "g1_ff", "g2_ff", "d_imbalance_pct", "g_imbalance_pct",
           "d1_s_ff", "d2_s_ff", "g1_s_ff", "g2_s_ff", "d_s_imbalance_pct", "g_s_imbalance_pct",
           "side_imbalance_pct")


def run(folder, added=None, subckt=None):
    """Bench figures at tt on the canonical schematic, with capacitors in fF added from bench nodes to
    ground ("d1") or to S ("d1_s")."""
    extra = "".join(f"cadd_{key} {key.split('_')[0]} {'s' if key.endswith('_s') else '0'} {value}f\n"
                    for key, value in (added or {}).items())
    subckt = common.spice(diffpair.netlist(CANONICAL)) if subckt is None else subckt
    circuit, control = bench_at_tt(BENCH, subckt)
    output = ngspice(circuit + extra + control, folder)
    return {name: value(output, name) for name in FIGURES}


def imbalance(first, second):
    return 100 * (first - second) / ((first + second) / 2)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return run(tmp_path_factory.mktemp("nominal"))


def test_balanced_schematic_reads_equal_sides(nominal):
    assert nominal["d1_ff"] == pytest.approx(nominal["d2_ff"], rel=1e-9)
    assert nominal["g1_ff"] == pytest.approx(nominal["g2_ff"], rel=1e-9)
    assert nominal["d1_ff"] > 1
    assert abs(nominal["side_imbalance_pct"]) < 1e-6


@pytest.mark.parametrize("net", NETS)
def test_each_net_reads_an_added_capacitor(tmp_path, nominal, net):
    figures = run(tmp_path, {net: 1.0})
    for other in NETS:
        expected = nominal[f"{other}_ff"] + (1.0 if other == net else 0.0)
        assert figures[f"{other}_ff"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("added, worse", [
    ({"d1": 1.0, "g2": 0.5}, "d"),
    ({"d2": 1.0, "g1": 0.5}, "d"),
    ({"g1": 4.0, "d2": 0.2}, "g"),
    ({"g2": 4.0, "d1": 0.2}, "g"),
])
def test_side_figure_is_the_larger_imbalance_with_its_sign(tmp_path, added, worse):
    figures = run(tmp_path, added)
    d = imbalance(figures["d1_ff"], figures["d2_ff"])
    g = imbalance(figures["g1_ff"], figures["g2_ff"])
    assert figures["d_imbalance_pct"] == pytest.approx(d, abs=1e-4)
    assert figures["g_imbalance_pct"] == pytest.approx(g, abs=1e-4)
    assert (d * g) < 0
    picked = d if worse == "d" else g
    assert abs(picked) > abs(g if worse == "d" else d)
    assert figures["side_imbalance_pct"] == pytest.approx(picked, abs=1e-4)


def row_limits():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "pair_side_balance")
    assert row["figure"] == "pair_caps.side_imbalance_pct"
    return row["min"], row["max"]


@pytest.mark.parametrize("net, percent", [
    ("d1", 1.99), ("d1", 2.01), ("d2", 1.99), ("d2", 2.01),
    ("g1", 1.99), ("g1", 2.01), ("g2", 1.99), ("g2", 2.01),
])
def test_just_inside_and_just_past_the_row(tmp_path, nominal, net, percent):
    # x added to one side of C makes 100 x / (C + x / 2) = percent
    base = nominal[f"{net}_ff"]
    added = percent * base / (100 - percent / 2)
    figures = run(tmp_path, {net: added})
    sign = 1 if net.endswith("1") else -1
    assert figures["side_imbalance_pct"] == pytest.approx(sign * percent, abs=1e-4)

    low, high = row_limits()
    inside = low <= figures["side_imbalance_pct"] <= high
    assert inside == (percent < 2)


def test_g1_and_d1_match_the_operating_point_capacitances(tmp_path, nominal):
    # Cgg of the kit's PSP model is the intrinsic part, so the overlaps are added to it.
    circuit, _ = bench_at_tt(BENCH, common.spice(diffpair.netlist(CANONICAL)))
    devices = [f"@n.xdut.xma{index}.nsg13_lv_nmos" for index in range(CANONICAL.fingers)]
    gate = " + ".join(f"{d}[cgg] + {d}[cgsol] + {d}[cgdol]" for d in devices)
    drain = " + ".join(f"{d}[cdd] + {d}[cgdol] + {d}[cjd]" for d in devices)
    probe = "\n".join([".control", "op", f"let gate_ff = ({gate}) * 1e15",
                       f"let drain_ff = ({drain}) * 1e15", "print gate_ff drain_ff", ".endc", ".end", ""])
    output = ngspice(circuit + probe, tmp_path)
    assert nominal["g1_ff"] == pytest.approx(value(output, "gate_ff"), rel=2e-3)
    assert nominal["d1_ff"] == pytest.approx(value(output, "drain_ff"), rel=2e-3)


def test_pair_without_capacitance_prints_no_figure(tmp_path):
    # no capacitance on any net: each imbalance divides by zero and must not read as a balanced 0
    subckt = f".subckt {CANONICAL.name} D1 D2 G1 G2 S B\n" + "".join(
        f"r{net} {net} B 1meg\n" for net in ("D1", "D2", "G1", "G2")) + ".ends\n"
    circuit, control = bench_at_tt(BENCH, subckt)
    output = ngspice(circuit + control, tmp_path)
    for name in FIGURES:
        assert f"{name} =" not in output


def test_missing_pair_fails_the_run(tmp_path):
    circuit, control = bench_at_tt(BENCH, "")
    with pytest.raises(AssertionError):
        ngspice(circuit + control, tmp_path)



# The schematic has no wiring, so D1-S and D2-S are about -0.37 fF. These tests add 6.5 fF to both,
# which gives about the extracted 6.29 fF, so that a change to one side reads as a sensible percentage.
DRAIN_TO_S = {"d1_s": 6.5, "d2_s": 6.5}


def with_drain_to_s(added):
    total = dict(DRAIN_TO_S)
    for key, value in added.items():
        total[key] = total.get(key, 0.0) + value
    return total


@pytest.fixture(scope="module")
def coupled(tmp_path_factory):
    return run(tmp_path_factory.mktemp("coupled"), DRAIN_TO_S)


@pytest.mark.parametrize("net", NETS)
def test_each_coupling_to_s_reads_an_added_capacitor(tmp_path, coupled, net):
    figures = run(tmp_path, with_drain_to_s({f"{net}_s": 1.0}))
    for other in NETS:
        step = 1.0 if other == net else 0.0
        assert figures[f"{other}_s_ff"] == pytest.approx(coupled[f"{other}_s_ff"] + step, abs=1e-4)
        assert figures[f"{other}_ff"] == pytest.approx(coupled[f"{other}_ff"] + step, abs=1e-4)


def test_a_track_moved_from_s_to_b_shows_only_in_the_coupling_to_s(tmp_path, coupled):
    # 1 fF taken from D2-S and put on D2-B leaves D2's total as it was
    figures = run(tmp_path, with_drain_to_s({"d2_s": -1.0, "d2": 1.0}))
    assert figures["d_imbalance_pct"] == pytest.approx(0, abs=1e-4)
    expected = imbalance(coupled["d1_s_ff"], coupled["d2_s_ff"] - 1.0)
    assert expected > 2
    assert figures["side_imbalance_pct"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("added, worse", [
    ({"d1_s": 0.2, "g2": 0.5}, "d_s"),
    ({"g2": 4.0, "d1_s": 0.02}, "g"),
    ({"g2_s": 2.0, "d1": 0.1}, "g_s"),
    ({"d1": 0.6, "g2_s": 0.2}, "d"),
])
def test_side_figure_picks_across_the_totals_and_the_couplings(tmp_path, added, worse):
    figures = run(tmp_path, with_drain_to_s(added))
    parts = {name: figures[f"{name}_imbalance_pct"] for name in ("d", "g", "d_s", "g_s")}
    largest = max(parts, key=lambda name: abs(parts[name]))
    assert largest == worse
    assert figures["side_imbalance_pct"] == pytest.approx(parts[worse], abs=1e-4)


@pytest.mark.parametrize("net, percent", [("d1", 1.99), ("d1", 2.01), ("g2", 1.99), ("g2", 2.01)])
def test_coupling_to_s_just_inside_and_just_past_the_row(tmp_path, coupled, net, percent):
    # moving x from ground to S keeps the total and makes 100 x / (C + x / 2) = percent on the coupling
    base = coupled[f"{net}_s_ff"]
    moved = percent * base / (100 - percent / 2)
    figures = run(tmp_path, with_drain_to_s({f"{net}_s": moved, net: -moved}))
    sign = 1 if net.endswith("1") else -1
    assert figures["side_imbalance_pct"] == pytest.approx(sign * percent, abs=1e-4)
    low, high = row_limits()
    assert (low <= figures["side_imbalance_pct"] <= high) == (percent < 2)
