"""Common-centroid cap_cmim array with a ring of dummy units."""

import math
from dataclasses import dataclass

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpCapParams
from ihp_hdl21.primitives.primitives import CAP_CMIM

from dhara import pdk
from dhara.cells import common
from dhara.cells.row import shape_boxes
from dhara.layout import Drawing
from dhara.pdk import RULES

DUMMY = "D"
UNIT_MIN = 14.0
UNIT_MAX = 1200.0
UNITS_MAX = 256
GROUPS_MAX = 8

GAP = 2.6
STRAP = 2.0
BUS_TOP = 2.0
BUS_TOP_PITCH = 6.0
BUS_BOTTOM = 1.0
BUS_BOTTOM_PITCH = 2.0
SHIELD = 0.2
EXTENSION = 1.1
OVERLAP = 0.1


@dataclass(frozen=True)
class CapArrayParams:
    counts: tuple = (8, 16, 8)
    unit: float = 62.5
    isolate: tuple = ()
    kit: str = pdk.KIT

    def __post_init__(self):
        for name in ("counts", "isolate"):
            if isinstance(getattr(self, name), list):
                object.__setattr__(self, name, tuple(getattr(self, name)))

    def check(self):
        common.check_kit(self.kit)
        if not isinstance(self.counts, tuple) or not 1 <= len(self.counts) <= GROUPS_MAX:
            raise pdk.ParameterError(f"counts: need 1 to {GROUPS_MAX} groups, got {self.counts!r}")
        for count in self.counts:
            common.check_count("counts", count)
        if sum(common.doubled(self.counts)) > UNITS_MAX:
            raise pdk.ParameterError(
                f"counts: {sum(common.doubled(self.counts))} units, more than {UNITS_MAX} in one array")
        if isinstance(self.unit, bool) or not isinstance(self.unit, (int, float)) \
                or not UNIT_MIN <= self.unit <= UNIT_MAX:
            raise pdk.ParameterError(f"unit: must be {UNIT_MIN} to {UNIT_MAX} fF, got {self.unit!r}")
        if not isinstance(self.isolate, tuple) or len(set(self.isolate)) != len(self.isolate) or any(
                isinstance(group, bool) or group not in range(1, len(self.counts) + 1) for group in self.isolate):
            raise pdk.ParameterError(
                f"isolate: must name distinct groups from 1 to {len(self.counts)}, got {self.isolate!r}")
        shape(self.counts, self.isolate)

    @property
    def name(self):
        isolated = f"_i{''.join(str(group) for group in sorted(self.isolate))}" if self.isolate else ""
        return f"caps_u{common.token(self.unit)}_{'to'.join(str(count) for count in self.counts)}{isolated}"

    @property
    def groups(self):
        return len(self.counts)

    @property
    def ports(self):
        return (*(net for group in range(1, self.groups + 1) for net in (f"T{group}", f"B{group}")), DUMMY)


def side(unit):
    """Side of the square plate that gives unit fF at the kit's typical area and perimeter capacitance."""
    area, perimeter = pdk.cmim_density()
    exact = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * unit)) / (2 * area)
    return round(exact, 2)


def shape(counts, isolate=()):
    """Rows and the column order of the active units, 0 marking a column of dummies.

    Each column holds units of one group only, so that its plates need no foreign route. The rows
    divide every count and leave at most one group with an odd number of columns; of those, the
    squarest array is taken. The columns of an isolated group sit in the middle with a dummy
    column on each side, so that no other group's plate lies next to theirs."""
    units = common.doubled(counts)
    best = None
    for rows in range(1, max(units) + 1):
        if any(count % rows for count in units):
            continue
        columns = {group: count // rows for group, count in enumerate(units, 1)}
        odd = [group for group, count in columns.items() if count % 2]
        if len(odd) > 1 or (isolate and odd and odd[0] not in isolate):
            continue
        order = _order(columns, isolate)
        aspect = abs(math.log((len(order) + 2) / (rows + 2)))
        if best is None or aspect < best[0] - 1e-9:
            best = (aspect, rows, order)
    if best is None:
        raise pdk.ParameterError(f"isolate: the group with an odd count must be isolated too, got {tuple(isolate)!r}")
    return best[1], best[2]


def _order(columns, isolate):
    others = [group for group in columns if group not in isolate]
    order = common.symmetric(others, [columns[group] for group in others])
    if isolate:
        inner = common.symmetric(list(isolate), [columns[group] for group in isolate])
        block = [0] + [column for group in inner for column in (group, 0)]
        middle = len(order) // 2
        order = order[:middle] + block + order[middle:] if order else block[1:-1]
    middle = len(order) // 2
    if len(order) % 2 == 0 and order and order[middle - 1] == order[middle]:
        # a dummy column splits the two middle columns, which would otherwise couple into one group only
        order.insert(middle, 0)
    return order


def netlist(params):
    params.check()
    module = h.Module(name=params.name)
    for port in params.ports:
        module.add(h.Inout(name=port))
    rows, order = shape(params.counts, params.isolate)
    width = side(params.unit)
    unit = CAP_CMIM(IhpCapParams(w=width * µ, l=width * µ))
    counts = {}
    for group in (group for group in order if group):
        for _ in range(rows):
            index = counts.get(group, 0)
            counts[group] = index + 1
            top, bottom = getattr(module, f"T{group}"), getattr(module, f"B{group}")
            module.add(unit(p=top, n=bottom), name=f"c{group}_{index}")
    dummy = getattr(module, DUMMY)
    for index in range(2 * (rows + len(order)) + 4 + rows * order.count(0)):
        module.add(unit(p=dummy, n=dummy), name=f"cdum_{index}")
    return module


class Grid:
    """Unit positions: row 0 and the last row, column 0 and the last column are the dummy ring.

    plate is the unit's TopMetal1 box, which the PCell sizes to its via array, relative to the
    corner of its MIM."""

    def __init__(self, width, rows, columns, plate):
        self.width = width
        self.plate = plate
        self.pitch = _pitch(width)
        self.rows = rows
        self.columns = columns

    def x(self, column):
        return column * self.pitch

    def y(self, row):
        return row * self.pitch

    def centre_x(self, column):
        return self.x(column) + self.width / 2

    def centre_y(self, row):
        return self.y(row) + self.width / 2

    def dummies(self, order):
        """The ring, and every column that order marks 0."""
        last_row, last_column = self.rows + 1, self.columns + 1
        inner = {index + 1 for index, group in enumerate(order) if not group}
        return [(row, column) for row in range(last_row + 1) for column in range(last_column + 1)
                if row in (0, last_row) or column in (0, last_column) or column in inner]


def _pitch(width):
    return pdk.grid(width + GAP)


def layout(params, order=None):
    """The array; order overrides the column order (for tests of the centroid check)."""
    params.check()
    rows, columns = shape(params.counts, params.isolate)
    if order is not None:
        columns = list(order)
    width = side(params.unit)
    drawing = Drawing(params.name)
    unit = drawing.pcell(pdk.PCELLS["cap"], w=f"{width}u", l=f"{width}u")
    grid = Grid(width, rows, len(columns), shape_boxes(drawing.layout, drawing.layout.cell(unit), "TopMetal1")[0])
    margin = RULES["m5_over_mim"]

    for row in range(rows + 2):
        for column in range(len(columns) + 2):
            drawing.place(unit, grid.x(column), grid.y(row))

    _dummies(drawing, grid, set(grid.dummies(columns)))

    # shields between columns, joined to the ring at both ends
    for column in range(len(columns) + 1):
        middle = grid.x(column) + width + GAP / 2
        drawing.box("Metal5", middle - SHIELD / 2, grid.y(0) - margin, middle + SHIELD / 2,
                    grid.y(rows + 1) + width + margin)

    top_base = grid.y(rows + 1) + width + 2.0
    bottom_base = grid.y(0) - margin - 1.0
    left, right = grid.x(0) - margin, grid.x(len(columns) + 1) + width + margin
    for group in range(1, params.groups + 1):
        bus = _top_bus(top_base, group)
        drawing.box("TopMetal1", left, bus[0], right, bus[1])
        drawing.pin("TopMetal1", f"T{group}", left, bus[0], left + STRAP, bus[1])
        bus = _bottom_bus(bottom_base, group)
        drawing.box("Metal5", left, bus[0], right, bus[1])
        drawing.pin("Metal5", f"B{group}", left, bus[0], left + STRAP, bus[1])

    for index, group in enumerate(columns):
        if group:
            _column(drawing, grid, index + 1, _top_bus(top_base, group), _bottom_bus(bottom_base, group))
    return drawing


def _top_bus(base, group):
    bottom = base + (group - 1) * BUS_TOP_PITCH
    return bottom, bottom + BUS_TOP


def _bottom_bus(base, group):
    top = base - (group - 1) * BUS_BOTTOM_PITCH
    return top - BUS_BOTTOM, top


def _column(drawing, grid, column, top_bus, bottom_bus):
    """One active column: joined bottom plates with a Metal4 exit down, joined top plates with a TopMetal2 exit up."""
    width, margin = grid.width, RULES["m5_over_mim"]
    x, centre = grid.x(column), grid.centre_x(column)
    first, last = grid.y(1), grid.y(grid.rows) + width

    # bottom plates and their exit under the dummy row
    drawing.box("Metal5", x - margin, first - EXTENSION, x + width + margin, last + margin)
    via_top = first - RULES["via4_to_mim"]
    via_bottom = via_top - RULES["via4_size"]
    _via_row(drawing, "Via4", centre, via_bottom, STRAP - 0.2, RULES["via4_size"], RULES["via4_space"])
    drawing.box("Metal4", centre - STRAP / 2, bottom_bus[0], centre + STRAP / 2, via_top + 0.1)
    for y in (bottom_bus[0] + 0.2, bottom_bus[1] - 0.2 - RULES["via4_size"]):
        _via_row(drawing, "Via4", centre, y, STRAP - 0.2, RULES["via4_size"], RULES["via4_space"])

    # top plates joined into one TopMetal1 sheet, which leaves the top unit on TopMetal2
    plate = grid.plate
    for row in range(1, grid.rows):
        drawing.box("TopMetal1", x + plate.left, grid.y(row) + plate.top - OVERLAP,
                    x + plate.right, grid.y(row + 1) + plate.bottom + OVERLAP)
    size, space, enclosure = RULES["topvia2_size"], RULES["topvia2_space"], RULES["topvia2_in_metal"]
    count = max(1, int((plate.height() - 2 * enclosure + space) / (size + space) + 1e-9))
    stack = count * size + (count - 1) * space
    start = grid.y(grid.rows) + plate.center().y - stack / 2
    for index in range(count):
        _square(drawing, "TopVia2", centre, start + index * (size + space) + size / 2, size)
    _square(drawing, "TopVia2", centre, sum(top_bus) / 2, size)
    drawing.box("TopMetal2", centre - STRAP / 2, start - enclosure, centre + STRAP / 2, top_bus[1])


def _dummies(drawing, grid, ring):
    """Plates of the dummy units joined on Metal5 and TopMetal1, tied by a TopVia1 in every gap."""
    width, margin, plate = grid.width, RULES["m5_over_mim"], grid.plate
    half = STRAP / 2
    for row, column in sorted(ring):
        for step_row, step_column in ((0, 1), (1, 0)):
            neighbour = (row + step_row, column + step_column)
            if neighbour not in ring:
                continue
            if step_column:
                gap_left = grid.x(column) + width
                gap_middle = gap_left + GAP / 2
                centre = grid.centre_y(row)
                drawing.box("Metal5", gap_left + margin, grid.y(row) - margin,
                            gap_left + GAP - margin, grid.y(row) + width + margin)
                drawing.box("TopMetal1", grid.x(column) + plate.right - OVERLAP, centre - half,
                            grid.x(column + 1) + plate.left + OVERLAP, centre + half)
                _square(drawing, "TopVia1", gap_middle, centre, RULES["topvia1_size"])
            else:
                gap_bottom = grid.y(row) + width
                gap_middle = gap_bottom + GAP / 2
                centre = grid.centre_x(column)
                drawing.box("Metal5", grid.x(column) - margin, gap_bottom + margin,
                            grid.x(column) + width + margin, gap_bottom + GAP - margin)
                drawing.box("TopMetal1", centre - half, grid.y(row) + plate.top - OVERLAP,
                            centre + half, grid.y(row + 1) + plate.bottom + OVERLAP)
                _square(drawing, "TopVia1", centre, gap_middle, RULES["topvia1_size"])

    x, y = grid.x(0), grid.centre_y(0)
    drawing.pin("Metal5", DUMMY, x - margin, y - 1.0, x + 1.0, y + 1.0)


def _square(drawing, layer, x, y, size):
    drawing.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def _via_row(drawing, layer, centre, bottom, span, size, space):
    """A row of vias centred on centre, as many as fit in span."""
    count = max(1, int((span + space) / (size + space) + 1e-9))
    start = centre - (count * size + (count - 1) * space) / 2
    for index in range(count):
        left = start + index * (size + space)
        drawing.box(layer, left, bottom, left + size, bottom + size)


def build(params, out_dir):
    return common.build(params, netlist, layout, out_dir)


def centroid_groups(params):
    """Every group, by its top plate, has its centroid at the array centre."""
    nets = tuple(f"T{group}" for group in range(1, params.groups + 1))
    return [common.Grouping("T", nets, reference="array")]


def plates(params):
    """The top and bottom plate net of every group; no other net may cross over or under their units."""
    return [(f"T{group}", f"B{group}") for group in range(1, params.groups + 1)]


def unit_pitch(params):
    """Distance in um between neighbouring units, in x and in y; the dummy ring must hold every active
    unit's neighbours at exactly this distance."""
    return _pitch(side(params.unit))
