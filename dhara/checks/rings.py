"""Guard-ring and shield check of the drawn cells, from the GDS: closed tap rings, their nets and what they
hold, and the plates that lie over protected nets."""

import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from dhara import build, checks, pdk
from dhara.cells.common import Ring, Shield

ROOT = checks.ROOT
REPORT = ROOT / "build" / "checks" / "rings.txt"
TAPS = {"p": "ptap", "n": "ntap"}
METALS = ("Metal1", "Metal2", "Metal3")
VIAS = ("Via1", "Via2")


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


def _names(net):
    return set(net.name.split(",")) if net is not None and net.name else set()


def _taps(layers):
    activ, psd, nwell, poly = (layers[name] for name in ("Activ", "pSD", "NWell", "GatPoly"))
    return {"p": (activ & psd) - nwell - poly, "n": (activ & nwell) - psd - poly}


def _candidate(kind, polygon, gates, dbu):
    holes = [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]
    inner = db.Box()
    for hole in holes:
        inner += hole.bbox()
    inside = sum(gates.inside(db.Region(hole)).count() for hole in holes)

    # The vertex mean of a trapezoid lies inside it, so the largest piece gives a safe probe point.
    piece = max(polygon.decompose_trapezoids(), key=lambda trapezoid: trapezoid.area())
    corners = list(piece.each_point())
    point = db.Point(sum(p.x for p in corners) // len(corners), sum(p.y for p in corners) // len(corners))
    return Candidate(kind, polygon.bbox().to_dtype(dbu), inner.to_dtype(dbu), len(holes), inside, point)


class Drawn:
    """Ring candidates of a flattened cell and the nets of its taps and metal."""

    def __init__(self, gds_path, cell_name):
        layout, top = checks.read_flat(gds_path, cell_name, RingsError)
        self.cell_name = cell_name
        self.dbu = layout.dbu

        self.extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        names = ("Activ", "GatPoly", "Cont", "pSD", "NWell", *METALS, *VIAS)
        indices = {name: layout.layer(pdk.LAYERS[name].number, pdk.LAYERS[name].drawing) for name in names}
        flat = {name: db.Region(top.begin_shapes_rec(index)) for name, index in indices.items()}
        deep = {name: self.extraction.make_layer(index, name) for name, index in indices.items()}

        # candidates
        gates = (flat["Activ"] & flat["GatPoly"]).merged()
        self.candidates = {}
        for kind, tap in _taps(flat).items():
            rings = (tap & flat["Metal1"]).merged()
            self.candidates[kind] = [_candidate(kind, polygon, gates, layout.dbu)
                                     for polygon in rings.each() if polygon.holes()]

        # nets up to Metal3, named by the labels
        self.taps = _taps(deep)
        for kind, tap in self.taps.items():
            self.extraction.register(tap, TAPS[kind])
        contact, poly = deep["Cont"], deep["GatPoly"]
        metals = [deep[name] for name in METALS]
        vias = [deep[name] for name in VIAS]
        for layer in (*self.taps.values(), poly, contact, *metals, *vias):
            self.extraction.connect(layer)
        for layer in (*self.taps.values(), poly, metals[0]):
            self.extraction.connect(layer, contact)
        for lower, via, upper in zip(metals, vias, metals[1:]):
            self.extraction.connect(lower, via)
            self.extraction.connect(via, upper)
        for name, metal in zip(METALS, metals):
            spec = pdk.LAYERS[name]
            for datatype in {spec.pin, spec.text} - {None}:
                labels = self.extraction.make_text_layer(layout.layer(spec.number, datatype), f"{name}_{datatype}")
                self.extraction.connect(metal, labels)
        self.extraction.extract_netlist()
        self.metal1 = metals[0]
        self.metals = dict(zip(METALS, metals))

    def net_shapes(self, name, metal):
        """Merged shapes on metal of every net that carries name, or None when no net carries it."""
        # Disjoint pieces under one label stay separate nets, so every net that carries the name is taken.
        circuit = self.extraction.netlist().circuit_by_name(self.cell_name)
        nets = [net for net in circuit.each_net() if name in _names(net)] if circuit is not None else []
        if not nets:
            return None
        shapes = db.Region()
        for net in nets:
            shapes += self.extraction.shapes_of_net(net, self.metals[metal], True)
        return shapes.merged()

    def net_faults(self, candidate, ring):
        faults = []
        for word, layer in ((TAPS[candidate.kind], self.taps[candidate.kind]), ("Metal1", self.metal1)):
            names = _names(self.extraction.probe_net(layer, candidate.point))
            if ring.net not in names:
                found = f"net {', '.join(sorted(names))}" if names else "an unlabelled net"
                faults.append(f"the ring's {word} is on {found}, not {ring.net}")
        return faults


@dataclass
class Result:
    cell: str
    ring: Ring
    candidate: Candidate | None
    faults: list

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


def _box(box):
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})"


def _declared(cell_name, rings):
    if not rings:
        raise RingsError(f"{cell_name}: no ring declared, so there is nothing to check")
    for ring in rings:
        if ring.kind not in TAPS:
            raise RingsError(f"{cell_name}: ring kind {ring.kind!r} is neither 'p' nor 'n'")
        if not isinstance(ring.devices, int) or isinstance(ring.devices, bool) or ring.devices < 0:
            raise RingsError(f"{cell_name}: ring on {ring.net} must hold a whole number of devices,"
                             f" got {ring.devices!r}")


def _shielded(cell_name, shields):
    if not shields:
        raise RingsError(f"{cell_name}: no shield declared, so there is nothing to check")
    for shield in shields:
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

        # Rings of one kind are matched in declared order, each taking a polygon that no earlier ring
        # took, and one on the declared net where the count alone leaves a choice.
        if free:
            picked = min(free, key=lambda candidate: len(drawn.net_faults(candidate, ring)))
            taken[picked] = ring
            faults += drawn.net_faults(picked, ring)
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
        results.append(Result(cell_name, ring, picked, faults))
    return results


def check_shields(gds_path, cell_name, shields, drawn=None):
    """One ShieldResult per declared shield, in the declared order; drawn, when given, is the cell already read."""
    _shielded(cell_name, shields)
    if drawn is None:
        drawn = Drawn(gds_path, cell_name)
    square = drawn.dbu ** 2
    results = []
    for shield in shields:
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


def format_result(result):
    ring, candidate = result.ring, result.candidate
    lines = [f"{result.cell}: {ring.kind} ring on {ring.net}, {ring.devices} devices:"
             f" {'pass' if result.passed else 'FAIL'}"]
    if candidate is None:
        lines.append(f"  no {ring.kind} polygon with a hole")
    else:
        holes = "1 hole" if candidate.holes == 1 else f"{candidate.holes} holes"
        lines.append(f"  outer {_box(candidate.outer)} um, inner {_box(candidate.inner)} um, {holes},"
                     f" {candidate.gates} gates inside")
    lines += [f"  FAIL {fault}" for fault in result.faults]
    return lines


def format_shield_result(result):
    shield = result.shield
    lines = [f"{result.cell}: shield on {shield.layer} ({shield.net}) over {shield.protects} on {shield.under}:"
             f" {'pass' if result.passed else 'FAIL'}",
             f"  protected {result.protected:.3f} um2, uncovered {result.uncovered:.3f} um2"]
    lines += [f"  FAIL {fault}" for fault in result.faults]
    return lines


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
    judged, count = checks.judge_cells(
        cells, lambda name, gds, rings, shields: check_declared(gds, name, rings, shields),
        lambda result: format_shield_result(result) if isinstance(result, ShieldResult) else format_result(result),
        RingsError)
    lines += judged
    failed += count
    return checks.finish("rings", lines, len(cells), failed, args.report)


if __name__ == "__main__":
    sys.exit(main())
