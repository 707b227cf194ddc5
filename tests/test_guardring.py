import klayout.db as db
import pytest

from dhara import build, pdk
from dhara.cells import common, diffpair, guardring, mirror, switch
from dhara.cells.guardring import GuardRingParams
from dhara.cells.switch import SwitchParams
from dhara.checks import rings
from dhara.pdk import ParameterError
from devices import labels

PAIR = diffpair.DiffPairParams("n", 4.0, 1.0, 4)
SWITCH = SwitchParams(36.0, 72.0, 0.13)


def test_name():
    assert GuardRingParams("p", 5.0, 5.0, 0.5).name == "gring_p_w5_h5_r0p5"
    assert GuardRingParams("n", 0.6, 20.0, 1.0).name == "gring_n_w0p6_h20_r1"


@pytest.mark.parametrize(
    "params, words",
    [
        (dict(type="x"), ["type", "'p'", "'n'"]),
        (dict(width=0.55), ["width", "0.6"]),
        (dict(height=-1.0), ["height", "0.6"]),
        (dict(width=2.005), ["width", "0.01"]),
        (dict(ring=0.29), ["ring", "0.3"]),
        (dict(ring="wide"), ["ring"]),
        (dict(kit="nokit"), ["kit", "nokit"]),
    ],
)
def test_bad_parameters_raise_and_write_nothing(tmp_path, params, words):
    bad = GuardRingParams(**{**dict(type="p", width=5.0, height=5.0, ring=0.5), **params})
    with pytest.raises(ParameterError) as error:
        guardring.build(bad, tmp_path)
    for word in words:
        assert word in str(error.value)
    assert list(tmp_path.iterdir()) == []


def test_ring_netlist_is_one_port():
    text = common.spice(guardring.netlist(GuardRingParams()))
    assert ".SUBCKT gring_p_w5_h5_r0p5\n+ B" in text
    assert labels(guardring.layout(GuardRingParams())) == {"B"}


def test_smallest_p_ring_leaves_the_implant_hole_legal():
    # pSD.l: the hole in the ring's implant must be at least 0.25 um2
    inset = guardring.PSD_OVER_TAP
    assert (guardring.INNER_MIN - 2 * inset) ** 2 >= 0.25


def test_pair_and_mirror_declare_their_ring():
    assert diffpair.rings(PAIR) == [common.Ring("p", "B", 10)]
    assert diffpair.rings(diffpair.DiffPairParams("p", 1.0, 0.5, 8, rows=2)) == [common.Ring("n", "B", 20)]
    assert mirror.rings(mirror.MirrorParams("p", ratios=(1, 1))) == [common.Ring("n", "B", 6)]
    for params in build.grid()["guardring"]:
        assert guardring.rings(params) == [common.Ring(params.type, "B", 0)]


def _canonical(tmp_path, edit=None, generator=diffpair, params=PAIR):
    """A canonical cell's GDS, the pair unless told, flattened, with an optional edit of its shapes."""
    _, gds = generator.build(params, tmp_path / "built")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(params.name)
    top.flatten(-1, True)
    if edit:
        edit(layout, top)
    path = tmp_path / f"{params.name}.gds"
    layout.write(str(path))
    return path


def _region(layout, top, name):
    return layout.layer(pdk.LAYERS[name].number, pdk.LAYERS[name].drawing)


def _ring_box(tmp_path):
    [result] = rings.check_cell(_canonical(tmp_path), PAIR.name, diffpair.rings(PAIR))
    return result.candidate


def _faults(tmp_path, edit):
    [result] = rings.check_cell(_canonical(tmp_path, edit), PAIR.name, diffpair.rings(PAIR))
    return result.faults


def test_canonical_pair_passes(tmp_path):
    [result] = rings.check_cell(_canonical(tmp_path), PAIR.name, diffpair.rings(PAIR))
    assert result.passed, result.faults
    assert result.candidate.gates == 10


def test_canonical_pair_without_its_ring_fails(tmp_path):
    inner = _ring_box(tmp_path).inner

    def delete_ring(layout, top):
        keep = db.Region(inner.to_itype(layout.dbu))
        for name in ("Activ", "pSD", "Cont", "Metal1"):
            index = _region(layout, top, name)
            shapes = db.Region(top.shapes(index)) & keep
            top.shapes(index).clear()
            top.shapes(index).insert(shapes)

    faults = _faults(tmp_path, delete_ring)
    assert faults == ["no closed p ring"]


def test_canonical_pair_with_one_tap_segment_cut_fails(tmp_path):
    ring = _ring_box(tmp_path)

    def cut_bottom_side(layout, top):
        # a 0.5 um gap in the tap of the bottom side, Metal1 left whole
        middle = (ring.outer.left + ring.outer.right) / 2
        gap = db.DBox(middle - 0.25, ring.outer.bottom - 0.1, middle + 0.25, ring.inner.bottom + 0.1)
        index = _region(layout, top, "Activ")
        shapes = db.Region(top.shapes(index)) - db.Region(gap.to_itype(layout.dbu))
        top.shapes(index).clear()
        top.shapes(index).insert(shapes)

    assert _faults(tmp_path, cut_bottom_side) == ["no closed p ring"]


def test_switch_declares_a_shield_track_in_each_ring():
    tracks = [common.ShieldTrack("VSS", "Metal2", ("CK", "CKB")), common.ShieldTrack("VDD", "Metal2", ("CK", "CKB"))]
    assert switch.shields(SWITCH) == tracks
    cells = {name: shields for name, _, _, shields in rings.grid_cells()}
    assert all(cells[params.name] == tracks for params in build.grid()["switch"])


def test_canonical_switch_passes_both_shields(tmp_path):
    results = rings.check_shields(_canonical(tmp_path, generator=switch, params=SWITCH), SWITCH.name,
                                  switch.shields(SWITCH))
    assert [result.faults for result in results] == [[], []]
    assert [result.uncovered for result in results] == [0.0, 0.0]


def test_canonical_switch_without_its_shield_metal_fails(tmp_path):
    clean = _canonical(tmp_path / "clean", generator=switch, params=SWITCH)
    found = rings.check_cell(clean, SWITCH.name, switch.rings(SWITCH))
    spans = [result.span for result in rings.check_shields(clean, SWITCH.name, switch.shields(SWITCH))]
    removed = []

    def remove_shield_metal(layout, top):
        # the shield tracks are the only Metal2 that reaches over the rings, where their Via1 land
        frames = db.Region()
        for result in found:
            frames += db.Region(result.candidate.outer.to_itype(layout.dbu)) - \
                db.Region(result.candidate.inner.to_itype(layout.dbu))
        shapes = top.shapes(_region(layout, top, "Metal2"))
        for shape in list(shapes.each()):
            if not db.Region(shape.polygon).interacting(frames).is_empty():
                removed.append(shape.box)
                shapes.erase(shape)

    results = rings.check_shields(_canonical(tmp_path / "edited", remove_shield_metal, switch, SWITCH), SWITCH.name,
                                  switch.shields(SWITCH))
    # two tracks and the landings of their four Via1
    assert sorted(box.width() > 1000 for box in removed) == [False] * 4 + [True] * 2
    for result, span, net in zip(results, spans, ("VSS", "VDD")):
        assert result.span == span
        assert result.uncovered == pytest.approx(span[1] - span[0])
        assert result.faults == [f"{span[1] - span[0]:.3f} um of the gates' span has no {net} track between the gates"
                                 f" and CK, CKB, the widest gap from x = {span[0]:.3f} to {span[1]:.3f} um"]
