import klayout.db as db
import pytest

from dhara import build, pdk
from dhara.cells import common, diffpair, guardring, mirror, switch
from dhara.cells.guardring import GuardRingParams
from dhara.cells.switch import SwitchParams
from dhara.checks import rings
from dhara.layout import Drawing
from dhara.pdk import ParameterError
from devices import labels

PAIR = diffpair.DiffPairParams("n", 5.0, 1.0, 8)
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


N_RING = GuardRingParams("n", 2.0, 2.0, 0.3)


def test_ring_netlist_is_one_port():
    text = common.spice(guardring.netlist(GuardRingParams()))
    assert ".SUBCKT gring_p_w5_h5_r0p5\n+ B" in text
    assert labels(guardring.layout(GuardRingParams())) == {"B"}


# A and P as the kit's KLayout deck extracted them from these two rings
@pytest.mark.parametrize("params, device", [
    (GuardRingParams(), "Rtap B sub! ptap1 A=11p P=44u"),
    (N_RING, "Rtap B well ntap1 A=2.76p P=18.4u"),
])
def test_ring_netlist_holds_one_tap_device(params, device):
    text = guardring.spice(params)
    rows = [row for row in text.splitlines() if row.strip() and row.split()[0].upper() not in (".SUBCKT", "+", ".ENDS")]
    assert rows == [device]
    assert text.endswith(f"{device}\n.ENDS\n")
    assert text.startswith(f".SUBCKT {params.name}\n+ B")


def test_ring_build_writes_the_tap_device(tmp_path):
    spice_path, _ = guardring.build(N_RING, tmp_path)
    assert "Rtap B well ntap1 A=2.76p P=18.4u\n.ENDS" in spice_path.read_text()


def _flat_layer(drawing, name):
    return db.Region(drawing.cell.begin_shapes_rec(drawing.index(name))).merged()


@pytest.mark.parametrize("params", build.grid()["guardring"], ids=lambda params: params.name)
def test_tap_size_is_the_drawn_tap(params):
    activ = _flat_layer(guardring.layout(params), "Activ")
    area, perimeter = guardring.tap_size(params)
    assert activ.area() * pdk.DBU ** 2 == pytest.approx(area, abs=1e-6)
    assert activ.perimeter() * pdk.DBU == pytest.approx(perimeter, abs=1e-6)


def _texts(drawing):
    return [(shape.text_string, shape.text_pos) for shape in drawing.cell.shapes(drawing.index("TEXT")).each()]


def test_p_ring_carries_the_ptap1_marker():
    drawing = guardring.layout(GuardRingParams())
    substrate, activ = _flat_layer(drawing, "Substrate"), _flat_layer(drawing, "Activ")
    assert not substrate.is_empty() and (substrate ^ activ).is_empty()
    [(text, position)] = _texts(drawing)
    assert text == "sub!"
    assert substrate.interacting(db.Region(db.Box(position, position).enlarged(1, 1))).count() == 1
    assert _flat_layer(drawing, "NWell").is_empty()


def test_n_ring_carries_the_ntap1_label_in_its_well():
    drawing = guardring.layout(N_RING)
    nwell, activ = _flat_layer(drawing, "NWell"), _flat_layer(drawing, "Activ")
    assert (activ - nwell).is_empty()
    [(text, position)] = _texts(drawing)
    assert text == "well"
    assert nwell.interacting(db.Region(db.Box(position, position).enlarged(1, 1))).count() == 1
    assert _flat_layer(drawing, "Substrate").is_empty()


def test_draw_refuses_a_wrong_type_with_the_marker():
    with pytest.raises(ParameterError, match="type"):
        guardring.draw(Drawing("bad"), "x", db.DBox(0, 0, 5, 5), 0.5, tap=True)




def test_smallest_p_ring_leaves_the_implant_hole_legal():
    # pSD.l: the hole in the ring's implant must be at least 0.25 um2
    inset = guardring.PSD_OVER_TAP
    assert (guardring.INNER_MIN - 2 * inset) ** 2 >= 0.25


def test_pair_and_mirror_declare_their_ring():
    assert diffpair.rings(PAIR) == [common.Ring("p", "B", 18)]
    assert diffpair.rings(diffpair.DiffPairParams("p", 1.0, 0.5, 8, rows=2)) == [common.Ring("n", "B", 20)]
    assert mirror.rings(mirror.MirrorParams("p", ratios=(1, 1))) == [common.Ring("n", "B", 6)]
    for params in build.grid()["guardring"]:
        assert guardring.rings(params) == [common.Ring(params.type, "B", 0, tap=True)]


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
    assert result.candidate.gates == 18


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


def _ring_check(tmp_path, params, edit=None):
    [result] = rings.check_cell(_canonical(tmp_path, edit, guardring, params), params.name,
                                guardring.rings(params))
    return result


def _relabel(text):
    def edit(layout, top):
        shapes = top.shapes(_region(layout, top, "TEXT"))
        for shape in list(shapes.each()):
            if text is None:
                shapes.erase(shape)
            else:
                shape.text_string = text
    return edit


@pytest.mark.parametrize("params, area", [(GuardRingParams(), 11.0), (N_RING, 2.76)], ids=["p", "n"])
def test_standalone_ring_passes_with_its_marker(tmp_path, params, area):
    result = _ring_check(tmp_path, params)
    assert result.passed, result.faults
    assert result.marked == pytest.approx((area, area))
    assert f"  {area:.3f} of {area:.3f} um2" in rings.format_result(result)[-1]


def test_label_in_capitals_still_marks_the_ring(tmp_path):
    # the kit's deck matches the label in any case
    assert _ring_check(tmp_path, GuardRingParams(), _relabel("SUB!")).passed


@pytest.mark.parametrize("params, text, device, marker", [
    (GuardRingParams(), None, "ptap1", "Substrate with a sub! label"),
    (GuardRingParams(), "well", "ptap1", "Substrate with a sub! label"),
    (N_RING, None, "ntap1", "NWell with a well label"),
    (N_RING, "sub!", "ntap1", "NWell with a well label"),
], ids=["p_unlabelled", "p_labelled_well", "n_unlabelled", "n_labelled_sub"])
def test_ring_without_its_own_label_fails(tmp_path, params, text, device, marker):
    result = _ring_check(tmp_path, params, _relabel(text))
    area = guardring.tap_size(params)[0]
    kind = "ptap" if params.type == "p" else "ntap"
    assert result.faults == [f"{area:.3f} of {area:.3f} um2 of the ring's {kind} lies outside the {device} marker"
                             f" ({marker} on TEXT), so the kit's deck does not read the ring as one {device}"]


def test_substrate_one_grid_step_short_fails(tmp_path):
    params = GuardRingParams()

    def trim_left_side(layout, top):
        # 5 nm off the outer edge of the left side, over the ring's whole 6 um height
        index = _region(layout, top, "Substrate")
        cut = db.Region(db.DBox(-0.5, -0.5, -0.495, 5.5).to_itype(layout.dbu))
        shapes = db.Region(top.shapes(index)) - cut
        top.shapes(index).clear()
        top.shapes(index).insert(shapes)

    result = _ring_check(tmp_path, params, trim_left_side)
    assert result.marked == pytest.approx((11.0, 10.97))
    [fault] = result.faults
    assert fault.startswith("0.030 of 11.000 um2 of the ring's ptap lies outside")


@pytest.mark.parametrize("generator, params", [(diffpair, PAIR), (switch, SWITCH)], ids=["pair", "switch"])
def test_inner_rings_carry_no_marker(tmp_path, generator, params):
    # The kit's PMOS PCell draws its B pin on Substrate and every MOS PCell writes its type on TEXT,
    # so only a marker as the deck reads it counts.
    results = rings.check_cell(_canonical(tmp_path, generator=generator, params=params), params.name,
                               generator.rings(params))
    assert [result.faults for result in results] == [[]] * len(results)
    assert all(result.marked[0] > 0 and result.marked[1] == 0 for result in results)


def test_pair_ring_under_a_marker_fails(tmp_path):
    ring = _ring_box(tmp_path / "clean")

    def mark_ring(layout, top):
        top.shapes(layout.layer(pdk.LAYERS["Substrate"].number, 0)).insert(ring.outer.to_itype(layout.dbu))
        top.shapes(_region(layout, top, "TEXT")).insert(
            db.Text("sub!", db.Trans(ring.outer.center().to_itype(layout.dbu).to_v())))

    [result] = rings.check_cell(_canonical(tmp_path, mark_ring), PAIR.name, diffpair.rings(PAIR))
    area, marked = result.marked
    assert marked == area > 0
    assert result.faults == [f"{area:.3f} um2 of the ring's ptap lies under the ptap1 marker (Substrate with a sub!"
                             f" label on TEXT), so the kit's deck reads a ptap1 that the schematic does not hold"]


def test_pair_ring_with_a_sliver_under_a_marker_fails(tmp_path):
    ring = _ring_box(tmp_path / "clean")

    def mark_sliver(layout, top):
        # 5 nm by 0.5 um of Substrate on the outer edge of the left side, labelled
        sliver = db.DBox(ring.outer.left, ring.outer.bottom + 1.0, ring.outer.left + 0.005, ring.outer.bottom + 1.5)
        top.shapes(layout.layer(pdk.LAYERS["Substrate"].number, 0)).insert(sliver.to_itype(layout.dbu))
        label = db.Text("sub!", db.Trans(sliver.center().to_itype(layout.dbu).to_v()))
        top.shapes(_region(layout, top, "TEXT")).insert(label)

    [result] = rings.check_cell(_canonical(tmp_path, mark_sliver), PAIR.name, diffpair.rings(PAIR))
    assert result.marked[1] == pytest.approx(0.0025)
    assert len(result.faults) == 1 and "um2 of the ring's ptap lies under the ptap1 marker" in result.faults[0]


@pytest.mark.parametrize("tap", ["yes", 1, None])
def test_ring_declaration_without_a_plain_tap_flag_is_refused(tmp_path, tap):
    with pytest.raises(rings.RingsError, match="whether it carries a tap device"):
        rings.check_cell(tmp_path / "none.gds", "none", [common.Ring("p", "B", 0, tap=tap)])
