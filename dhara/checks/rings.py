"""Guard-ring and shield check of the drawn cells, from the GDS: closed tap rings, their nets, contacts and
what they hold, the plates that lie over protected nets and the tracks that screen gates from others."""

import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from dhara import build, checks, pdk
from dhara.cells.common import Ring, Shield, ShieldTrack
from dhara.checks import mim

ROOT = checks.ROOT
REPORT = ROOT / "build" / "checks" / "rings.txt"
TAPS = {"p": "ptap", "n": "ntap"}
TAP_DEVICES = pdk.TAP_DEVICES
METALS = mim.METALS
CONTACT_REACH = 1.0


class RingsError(Exception):
    pass


@dataclass(eq=False)
class Candidate:
    """A tap-and-Metal1 polygon of one kind that has at least one hole."""

    kind: str
    outer: db.DBox
    inner: db.DBox
    holes: int
    gates: int
    point: db.Point
    polygon: db.Polygon
    hole: db.Region


def _names(net):
    return set(net.name.split(",")) if net is not None and net.name else set()


def _taps(layers):
    activ, psd, nwell, poly = (layers[name] for name in ("Activ", "pSD", "NWell", "GatPoly"))
    return {"p": (activ & psd) - nwell - poly, "n": (activ & nwell) - psd - poly}


def _markers(substrate, nwell, texts):
    """Regions that the kit's LVS deck reads as ptap1 and ntap1 markers: Substrate outside NWell and NWell,
    each where a TEXT label sub! or well (in any case) lies on it."""
    labels = {kind: db.Texts() for kind in TAP_DEVICES}
    for text in texts.each():
        for kind, (_, label) in TAP_DEVICES.items():
            if text.string.lower() == label:
                labels[kind].insert(text)
    return {"p": (substrate - nwell).interacting(labels["p"]), "n": nwell.interacting(labels["n"])}


def _candidate(kind, polygon, gates, dbu):
    holes = [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]
    inner = db.Box()
    for hole in holes:
        inner += hole.bbox()
    inside = sum(gates.inside(db.Region(hole)).count() for hole in holes)
    return Candidate(kind, polygon.bbox().to_dtype(dbu), inner.to_dtype(dbu), len(holes), inside,
                     _inner_point(polygon), polygon, db.Region(holes))


def _inner_point(polygon):
    # The vertex mean of a trapezoid lies inside it, so the largest piece gives a safe probe point.
    piece = max(polygon.decompose_trapezoids(), key=lambda trapezoid: trapezoid.area())
    corners = list(piece.each_point())
    return db.Point(sum(p.x for p in corners) // len(corners), sum(p.y for p in corners) // len(corners))


def _inscribed(radius, sides):
    """Vertices, anticlockwise, of a regular polygon in the circle of radius (dbu) round the origin.

    Truncation towards the centre keeps every vertex inside the circle."""
    return [db.Point(int(radius * math.cos(2 * math.pi * k / sides)), int(radius * math.sin(2 * math.pi * k / sides)))
            for k in range(sides)]


def _beyond(area, contacts, radius):
    """The part of area farther than radius (dbu) from every contact.

    The circle is approximated from inside, so a sliver less than three dbu nearer is kept as well,
    and nothing farther is ever dropped."""
    local = contacts.interacting(area.sized(radius))
    rest = area - local.sized(int(radius / math.sqrt(2)))
    if rest.is_empty():
        return rest
    sides = max(16, math.ceil(math.pi / math.acos(1 - 1 / max(radius, 2))))
    return rest - _near(rest, local, radius).minkowski_sum(db.Polygon(_inscribed(radius, sides)))


def _near(rest, contacts, radius):
    """The contacts within radius of some piece of rest, judged on the bounding boxes of the pieces.

    The Minkowski sum costs most at large radii, where the square round the rest takes in whole
    contact arrays that lie farther away than the radius."""
    boxes = [piece.bbox() for piece in rest.each()]
    if len(boxes) > 32:
        boxes = [rest.bbox()]
    near = db.Region()
    for contact in contacts.interacting(rest.sized(radius)).each():
        edges = contact.bbox()
        for box in boxes:
            dx = max(0, box.left - edges.right, edges.left - box.right)
            dy = max(0, box.bottom - edges.top, edges.bottom - box.top)
            if dx * dx + dy * dy <= radius * radius:
                near.insert(contact)
                break
    return near


def _farthest(tap, contacts, start):
    """Distance (dbu) of the farthest part of tap from a contact, and a box round that part.

    The distance is an upper bound, less than four dbu above the true one. Each radius that leaves
    part of the tap uncovered narrows the search to that part, so the large radii of a bare side
    are tried on a small area."""
    if contacts.is_empty():
        return None, None
    low, high, rest = 0, start, tap - contacts
    if rest.is_empty():
        return 0, tap.bbox()
    beyond = _beyond(rest, contacts, high)
    while not beyond.is_empty():
        low, high, rest = high, 2 * high, beyond
        beyond = _beyond(rest, contacts, high)
    while high - low > 1:
        middle = (low + high) // 2
        beyond = _beyond(rest, contacts, middle)
        if beyond.is_empty():
            high = middle
        else:
            low, rest = middle, beyond
    return high, max(rest.each_merged(), key=lambda polygon: polygon.area()).bbox()


class Drawn:
    """Ring candidates of a flattened cell and the nets of its taps and metal."""

    def __init__(self, gds_path, cell_name):
        layout, top = checks.read_flat(gds_path, cell_name, RingsError)
        self.cell_name = cell_name
        self.dbu = layout.dbu

        self.extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        names = ("Activ", "GatPoly", "Cont", "pSD", "NWell", *mim.METALS, *mim.VIAS)
        indices = {name: layout.layer(pdk.LAYERS[name].number, pdk.LAYERS[name].drawing) for name in names}
        flat = {name: db.Region(top.begin_shapes_rec(index)) for name, index in indices.items()}
        deep = {name: self.extraction.make_layer(index, name) for name, index in indices.items()}

        # candidates
        gates = (flat["Activ"] & flat["GatPoly"]).merged()
        self.gates = gates
        # a region of an original layer reads the layout lazily, so it is copied before the layout goes
        self.contacts = flat["Cont"].merged()
        self.flat_taps = {kind: tap.merged() for kind, tap in _taps(flat).items()}
        substrate = db.Region(top.begin_shapes_rec(layout.layer(pdk.LAYERS["Substrate"].number,
                                                                pdk.LAYERS["Substrate"].drawing)))
        texts = db.Texts(top.begin_shapes_rec(layout.layer(pdk.LAYERS["TEXT"].number, pdk.LAYERS["TEXT"].drawing)))
        self.markers = {kind: marker.merged() for kind, marker in _markers(substrate, flat["NWell"], texts).items()}
        self.candidates = {}
        for kind, tap in self.flat_taps.items():
            rings = (tap & flat["Metal1"]).merged()
            self.candidates[kind] = [_candidate(kind, polygon, gates, layout.dbu)
                                     for polygon in rings.each() if polygon.holes()]

        # Nets are traced and named up to TopMetal2, because a block such as the OTA joins its parts and
        # carries its labels above Metal3.
        self.taps = _taps(deep)
        for kind, tap in self.taps.items():
            self.extraction.register(tap, TAPS[kind])
        contact, poly = deep["Cont"], deep["GatPoly"]
        metals = [deep[name] for name in mim.METALS]
        vias = [deep[name] for name in mim.VIAS]
        for layer in (*self.taps.values(), poly, contact, *metals, *vias):
            self.extraction.connect(layer)
        for layer in (*self.taps.values(), poly, metals[0]):
            self.extraction.connect(layer, contact)
        for lower, via, upper in zip(metals, vias, metals[1:]):
            self.extraction.connect(lower, via)
            self.extraction.connect(via, upper)
        for name, metal in zip(mim.METALS, metals):
            spec = pdk.LAYERS[name]
            for datatype in {spec.pin, spec.text} - {None}:
                labels = self.extraction.make_text_layer(layout.layer(spec.number, datatype), f"{name}_{datatype}")
                self.extraction.connect(metal, labels)
        self.extraction.extract_netlist()
        self.metal1 = metals[0]
        self.metals = dict(zip(mim.METALS, metals))

    def net_shapes(self, name, metal):
        """Merged shapes on metal of every net that carries name, or None when no net carries it."""
        # Disjoint pieces under one label stay separate nets, so every net that carries the name is taken.
        nets = [net for net in self.nets() if name in _names(net)]
        if not nets:
            return None
        shapes = db.Region()
        for net in nets:
            shapes += self.extraction.shapes_of_net(net, self.metals[metal], True)
        return shapes.merged()

    def nets(self):
        circuit = self.extraction.netlist().circuit_by_name(self.cell_name)
        return list(circuit.each_net()) if circuit is not None else []

    def net_faults(self, candidate, net):
        faults = []
        for word, layer in ((TAPS[candidate.kind], self.taps[candidate.kind]), ("Metal1", self.metal1)):
            names = _names(self.extraction.probe_net(layer, candidate.point))
            if net not in names:
                found = f"net {', '.join(sorted(names))}" if names else "an unlabelled net"
                faults.append(f"the ring's {word} is on {found}, not {net}")
        return faults

    def reach(self, candidate):
        """(distance in um, place as a DPoint) of the part of the ring's tap farthest from a contact on it,
        or (None, None) for a tap without contacts."""
        tap = self.flat_taps[candidate.kind].interacting(db.Region(candidate.polygon))
        distance, box = _farthest(tap, self.contacts & tap, round(CONTACT_REACH / self.dbu))
        if distance is None:
            return None, None
        return distance * self.dbu, box.center().to_dtype(self.dbu)

    def ring_net(self, candidate):
        return self.extraction.probe_net(self.metal1, candidate.point)

    def marked(self, candidate):
        """(area of the ring's tap, area of it under its kind's tap-device marker), in um2."""
        tap = self.flat_taps[candidate.kind].interacting(db.Region(candidate.polygon))
        square = self.dbu ** 2
        return tap.area() * square, (tap & self.markers[candidate.kind]).area() * square

    def marker_faults(self, candidate, ring):
        model, label = TAP_DEVICES[ring.kind]
        area, marked = self.marked(candidate)
        marker = f"the {model} marker ({'Substrate' if ring.kind == 'p' else 'NWell'} with a {label} label on TEXT)"
        if ring.tap and marked < area:
            return [f"{area - marked:.3f} of {area:.3f} um2 of the ring's {TAPS[ring.kind]} lies outside {marker},"
                    f" so the kit's deck does not read the ring as one {model}"]
        if not ring.tap and marked > 0:
            return [f"{marked:.3f} um2 of the ring's {TAPS[ring.kind]} lies under {marker}, so the kit's deck reads"
                    f" a {model} that the schematic does not hold"]
        return []


@dataclass
class Result:
    """farthest is the distance in um of the ring's tap from its nearest contact, at place, where the ring
    was matched and its tap has a contact."""

    cell: str
    ring: Ring
    candidate: Candidate | None
    faults: list
    farthest: float | None = None
    place: db.DPoint | None = None
    marked: tuple | None = None

    @property
    def passed(self):
        return not self.faults


@dataclass
class ShieldResult:
    """Areas in um2."""

    cell: str
    shield: Shield
    protected: float
    uncovered: float
    faults: list

    @property
    def passed(self):
        return not self.faults


@dataclass
class TrackResult:
    """Lengths and coordinates in um; span, band and uncovered are None where no band could be found.

    span is the x range of the gates, band the y range between them and the nearest screened track."""

    cell: str
    shield: ShieldTrack
    span: tuple | None
    band: tuple | None
    uncovered: float | None
    faults: list

    @property
    def passed(self):
        return not self.faults


def _box(box):
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})"


def _point(point):
    return f"({point.x:.3f}, {point.y:.3f})"


def _declared(cell_name, rings):
    if not rings:
        raise RingsError(f"{cell_name}: no ring declared, so there is nothing to check")
    for ring in rings:
        if ring.kind not in TAPS:
            raise RingsError(f"{cell_name}: ring kind {ring.kind!r} is neither 'p' nor 'n'")
        if not isinstance(ring.devices, int) or isinstance(ring.devices, bool) or ring.devices < 0:
            raise RingsError(f"{cell_name}: ring on {ring.net} must hold a whole number of devices,"
                             f" got {ring.devices!r}")
        if not isinstance(ring.tap, bool):
            raise RingsError(f"{cell_name}: ring on {ring.net} must say whether it carries a tap device,"
                             f" got {ring.tap!r}")


def _shielded(cell_name, shields):
    if not shields:
        raise RingsError(f"{cell_name}: no shield declared, so there is nothing to check")
    for shield in shields:
        if isinstance(shield, ShieldTrack):
            if shield.layer not in METALS:
                raise RingsError(f"{cell_name}: shield track on {shield.net} names layer {shield.layer!r}, not one"
                                 f" of {', '.join(METALS)}")
            screens = shield.screens
            if not isinstance(screens, (tuple, list)) or not screens or \
                    not all(isinstance(net, str) and net for net in screens):
                raise RingsError(f"{cell_name}: shield track on {shield.net} must screen one or more named nets,"
                                 f" got {screens!r}")
            if shield.net in screens:
                raise RingsError(f"{cell_name}: shield track on {shield.net} can't screen its own net")
            continue
        for layer in (shield.layer, shield.under):
            if layer not in METALS:
                raise RingsError(f"{cell_name}: shield on {shield.net} names layer {layer!r}, not one of"
                                 f" {', '.join(METALS)}")
        if METALS.index(shield.layer) <= METALS.index(shield.under):
            raise RingsError(f"{cell_name}: shield on {shield.net} is on {shield.layer}, which is not above"
                             f" {shield.under}")


def check_cell(gds_path, cell_name, rings, drawn=None):
    """One Result per declared ring, in the declared order; drawn, when given, is the cell already read."""
    _declared(cell_name, rings)
    if drawn is None:
        drawn = Drawn(gds_path, cell_name)
    taken = {}
    results = []
    for ring in rings:
        candidates = drawn.candidates[ring.kind]
        matching = [candidate for candidate in candidates
                    if candidate.holes == 1 and candidate.gates == ring.devices]
        free = [candidate for candidate in matching if candidate not in taken]
        faults = []
        farthest = place = marked = None

        # Rings of one kind are matched in declared order, each taking a polygon that no earlier ring
        # took, and one on the declared net where the count alone leaves a choice.
        if free:
            picked = min(free, key=lambda candidate: len(drawn.net_faults(candidate, ring.net)))
            taken[picked] = ring
            faults += drawn.net_faults(picked, ring.net)
            faults += drawn.marker_faults(picked, ring)
            marked = drawn.marked(picked)
            farthest, place = drawn.reach(picked)
            tap = TAPS[ring.kind]
            if farthest is None:
                faults.append(f"the ring's {tap} has no contact")
            elif farthest > CONTACT_REACH + 1e-9:
                faults.append(f"the ring's {tap} at {_point(place)} um lies {farthest:.3f} um from the nearest"
                              f" contact, more than {CONTACT_REACH:g} um")
        elif matching:
            picked = matching[0]
            faults.append(f"the only {ring.kind} ring that holds {ring.devices} gates is already the ring"
                          f" on {taken[picked].net}")
        else:
            picked = min(candidates, key=lambda candidate: (candidate.holes != 1,
                                                            abs(candidate.gates - ring.devices)), default=None)
            closed = [candidate for candidate in candidates if candidate.holes == 1]
            for candidate in candidates:
                if candidate.holes > 1:
                    faults.append(f"the {ring.kind} polygon at {_box(candidate.outer)} um has {candidate.holes}"
                                  f" holes, so it is not a ring")
            if closed:
                counts = ", ".join(str(candidate.gates) for candidate in closed)
                faults.append(f"no closed {ring.kind} ring holds {ring.devices} gates; the closed"
                              f" {ring.kind} rings hold {counts}")
            else:
                faults.append(f"no closed {ring.kind} ring")
        results.append(Result(cell_name, ring, picked, faults, farthest, place, marked))
    return results


def check_shields(gds_path, cell_name, shields, drawn=None):
    """One ShieldResult or TrackResult per declared shield, in the declared order; drawn, when given, is the
    cell already read."""
    _shielded(cell_name, shields)
    if drawn is None:
        drawn = Drawn(gds_path, cell_name)
    square = drawn.dbu ** 2
    results = []
    for shield in shields:
        if isinstance(shield, ShieldTrack):
            results.append(_check_track(drawn, shield))
            continue
        faults = []

        # protected net
        protected = drawn.net_shapes(shield.protects, shield.under)
        if protected is None:
            faults.append(f"no net is named {shield.protects}, so there is nothing to protect")
            protected = db.Region()
        elif protected.is_empty():
            faults.append(f"net {shield.protects} has no {shield.under} shape, so there is nothing to protect")

        # plate
        plate = drawn.net_shapes(shield.net, shield.layer)
        if plate is None:
            faults.append(f"no net is named {shield.net}, so there is no shield")
            plate = db.Region()
        elif plate.is_empty():
            faults.append(f"net {shield.net} has no {shield.layer} shape, so the shield is missing")

        # coverage
        uncovered = protected - plate
        if not uncovered.is_empty() and not plate.is_empty():
            largest = max(uncovered.each_merged(), key=lambda polygon: polygon.area())
            faults.append(f"{uncovered.area() * square:.3f} um2 of {shield.protects} on {shield.under} lies"
                          f" outside the shield, the largest piece at {_box(largest.bbox().to_dtype(drawn.dbu))} um")
        results.append(ShieldResult(cell_name, shield, protected.area() * square, uncovered.area() * square,
                                    faults))
    return results


def _found(names, net):
    if not names:
        return "an unlabelled net"
    if net in names:
        return f"a net named {net} that does not reach the ring"
    return f"net {', '.join(sorted(names))}"


def _check_track(drawn, shield):
    cell, layer, net = drawn.cell_name, shield.layer, shield.net
    screens = ", ".join(shield.screens)

    def failed(fault):
        return TrackResult(cell, shield, None, None, None, [fault])

    # the ring on the shield's net and its gates
    rings = [candidate for kind in TAPS for candidate in drawn.candidates[kind]
             if candidate.holes == 1 and not drawn.net_faults(candidate, net)]
    if len(rings) != 1:
        return failed(f"{len(rings) or 'no'} closed ring{'' if len(rings) == 1 else 's'} on {net}, so the gates"
                      f" that the track shields are not known")
    [ring] = rings
    gates = drawn.gates.inside(ring.hole)
    if gates.is_empty():
        return failed(f"the ring on {net} holds no gate, so the track has nothing to shield")
    span = gates.bbox()

    # screened tracks inside the ring, all on one side of the gates
    below, above = [], []
    for screened in shield.screens:
        shapes = drawn.net_shapes(screened, layer)
        inside = (shapes & ring.hole).merged() if shapes is not None else db.Region()
        if inside.is_empty():
            return failed(f"no {screened} on {layer} lies inside the ring on {net}, so there is nothing to screen")
        for piece in inside.each():
            box = piece.bbox()
            if box.top <= span.bottom:
                below.append(box)
            elif box.bottom >= span.top:
                above.append(box)
            else:
                return failed(f"{screened} on {layer} at {_box(box.to_dtype(drawn.dbu))} um is level with the"
                              f" gates, so no track can lie between them")
    if below and above:
        return failed(f"{screens} on {layer} lie on both sides of the gates, so one track can't screen them")
    if below:
        low, high = max(box.top for box in below), span.bottom
    else:
        low, high = span.top, min(box.bottom for box in above)
    hole = ring.hole.bbox()
    band = ring.hole & db.Region(db.Box(hole.left, low, hole.right, high))

    # x span of the gates that no piece of the ring's net in the band covers
    metal = drawn.metals[layer]

    def crossing(other):
        return drawn.extraction.shapes_of_net(other, metal, True) & band

    ring_net = drawn.ring_net(ring)
    cover = db.Region()
    for piece in crossing(ring_net).each_merged():
        cover.insert(db.Box(piece.bbox().left, 0, piece.bbox().right, 1))
    gaps = db.Region(db.Box(span.left, 0, span.right, 1)) - cover
    uncovered = gaps.area() * drawn.dbu

    faults = []
    if not gaps.is_empty():
        widest = max(gaps.each_merged(), key=lambda piece: piece.area()).bbox().to_dtype(drawn.dbu)
        faults.append(f"{uncovered:.3f} um of the gates' span has no {net} track between the gates and {screens},"
                      f" the widest gap from x = {widest.left:.3f} to {widest.right:.3f} um")
        others = sorted({_found(_names(other), net) for other in drawn.nets()
                         if other.cluster_id != ring_net.cluster_id and not crossing(other).is_empty()})
        if others:
            faults.append(f"the {layer} between the gates and {screens} is on {' and '.join(others)}")
    dbu = drawn.dbu
    return TrackResult(cell, shield, (span.left * dbu, span.right * dbu), (low * dbu, high * dbu), uncovered, faults)


def check_declared(gds_path, cell_name, rings=None, shields=None):
    """Ring Results, then ShieldResults, of one cell read once; None leaves that half unchecked."""
    if rings is not None:
        _declared(cell_name, rings)
    if shields is not None:
        _shielded(cell_name, shields)
    drawn = Drawn(gds_path, cell_name)
    results = []
    if rings is not None:
        results += check_cell(gds_path, cell_name, rings, drawn)
    if shields is not None:
        results += check_shields(gds_path, cell_name, shields, drawn)
    return results


def grid_cells(grid_path=build.GRID, out_dir=ROOT / "build" / "primitives"):
    """(name, gds, rings, shields) of every grid cell whose generator declares rings, shields or both.

    rings or shields is None where the generator does not declare them."""
    out_dir = Path(out_dir)
    cells = []
    try:
        for kind, entries in build.grid(grid_path).items():
            generator = sys.modules[build.GENERATORS[kind][1].__module__]
            declare_rings = getattr(generator, "rings", None)
            declare_shields = getattr(generator, "shields", None)
            if declare_rings is None and declare_shields is None:
                continue
            for params in entries:
                cells.append((params.name, out_dir / "gds" / f"{params.name}.gds",
                              None if declare_rings is None else declare_rings(params),
                              None if declare_shields is None else declare_shields(params)))
    except (OSError, tomllib.TOMLDecodeError, TypeError, ValueError) as error:
        raise RingsError(f"{grid_path}: cannot read the grid ({error})") from None
    return cells


def _report(result, heading, details):
    return [f"{result.cell}: {heading}: {'pass' if result.passed else 'FAIL'}", *details,
            *(f"  FAIL {fault}" for fault in result.faults)]


def format_result(result):
    ring, candidate = result.ring, result.candidate
    details = []
    if candidate is None:
        details.append(f"  no {ring.kind} polygon with a hole")
    else:
        holes = "1 hole" if candidate.holes == 1 else f"{candidate.holes} holes"
        details.append(f"  outer {_box(candidate.outer)} um, inner {_box(candidate.inner)} um, {holes},"
                       f" {candidate.gates} gates inside")
    if result.farthest is not None:
        details.append(f"  farthest {TAPS[ring.kind]} from a contact {result.farthest:.3f} um, at"
                       f" {_point(result.place)} um")
    if result.marked is not None:
        area, marked = result.marked
        details.append(f"  {marked:.3f} of {area:.3f} um2 of the {TAPS[ring.kind]} under the"
                       f" {TAP_DEVICES[ring.kind][0]} marker")
    device = f", tap device {TAP_DEVICES[ring.kind][0]}" if ring.tap else ""
    return _report(result, f"{ring.kind} ring on {ring.net}, {ring.devices} devices{device}", details)


def format_shield_result(result):
    shield = result.shield
    return _report(result, f"shield on {shield.layer} ({shield.net}) over {shield.protects} on {shield.under}",
                   [f"  protected {result.protected:.3f} um2, uncovered {result.uncovered:.3f} um2"])


def format_track_result(result):
    shield = result.shield
    details = []
    if result.span is not None:
        details.append(f"  gates from x = {result.span[0]:.3f} to {result.span[1]:.3f} um, band from y ="
                       f" {result.band[0]:.3f} to {result.band[1]:.3f} um, uncovered {result.uncovered:.3f} um")
    return _report(result, f"shield track on {shield.layer} ({shield.net}) between the gates and"
                           f" {', '.join(shield.screens)}", details)


def describe(result):
    if isinstance(result, TrackResult):
        return format_track_result(result)
    if isinstance(result, ShieldResult):
        return format_shield_result(result)
    return format_result(result)


def main(argv=None):
    args = checks.arguments(__doc__, REPORT, argv)

    lines, failed = [], 0
    try:
        cells = grid_cells(args.grid, args.build)
    except RingsError as error:
        cells = []
        lines.append(f"FAIL {error}")
        failed += 1
    else:
        if not any(rings for _, _, rings, _ in cells):
            lines.append("FAIL no grid cell declares a ring")
            failed += 1
    blocks, unjudged = checks.block_cells(args, "rings", "shields")
    cells += [(name, gds, declared_rings, declared_shields)
              for name, gds, _, declared_rings, declared_shields in blocks]
    judged, count = checks.judge_cells(
        cells, lambda name, gds, rings, shields: check_declared(gds, name, rings, shields), describe, RingsError)
    lines += judged + unjudged
    failed += count + len(unjudged)
    return checks.finish("rings", lines, len(cells) + len(unjudged), failed, args.report)


if __name__ == "__main__":
    sys.exit(main())
