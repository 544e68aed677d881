# ------------------------------------------------------------------------------
# plan.py : placement and routing of a cell, in nm
# ------------------------------------------------------------------------------

from collections import defaultdict
from dataclasses import dataclass, field

from .. import record as records
from . import rings, route, stack
from .geometry import (CHANNEL_EDGE, CONT, CONT_EDGE, DEVICE_GAP, EDGE, EDGE_N, FIRST_CHANNEL, NWELL_OVER, RING, STUB,
                       TRACK_W, WELL_SPACE, WELL_TO_RING, Cell, Label, LayoutError, Rect, Terminal, nm, snap)

__all__ = ["LayoutError", "Plan", "Row", "plan", "rows_of", "place_row", "nm"]


@dataclass
class Row:
    name: str
    kind: str
    tiles: list
    xs: list = field(default_factory=list)
    base: int = 0

    @property
    def top(self):
        return max(tile.top for tile in self.tiles)

    @property
    def height(self):
        return max(tile.height for tile in self.tiles)

    @property
    def width(self):
        return self.xs[-1] + self.tiles[-1].width


@dataclass
class Plan:
    cell: str
    cells: list = field(default_factory=list)
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    box: tuple = (0, 0, 0, 0)
    rows: list = field(default_factory=list)
    lanes: list = field(default_factory=list)
    well: tuple = ()

    @property
    def area_um2(self):
        x0, y0, x1, y1 = self.box
        return (x1 - x0) * (y1 - y0) / 1e6

    @property
    def channels(self):
        return [lane for lane in self.lanes if isinstance(lane, route.Channel)]


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def rows_of(record):
    """The record's rows as tiles: its chains, with a dummy at each end of a row."""
    instances = records.instances(record)
    ends = defaultdict(set)
    for name, device in instances.items():
        for terminal in records.TERMINALS:
            ends[device.nets[terminal]].add((name, terminal))
    keep = set(record.pins) | set(record.probes)
    placed, rows = [], []
    for entry in record.layout.get("rows", []):
        name = entry.get("name", f"row{len(rows)}")
        groups = entry.get("chains", [])
        if not groups or not all(groups):
            raise LayoutError(f"row {name} places no device")
        pieces = []
        for group in groups:
            for one in group:
                if one not in instances:
                    raise LayoutError(f"row {name} places {one}, which is no device instance of the record")
            pieces.append([stack.piece_of(one, instances[one]) for one in group])
        kinds = {piece.kind for group in pieces for piece in group}
        if len(kinds) != 1:
            raise LayoutError(f"row {name} mixes nMOS and pMOS devices, and each row sits in one well")
        kind = kinds.pop()
        rail = "vss" if kind == "n" else "vdd"
        for piece in (piece for group in pieces for piece in group):
            if piece.nets["b"] != rail:
                raise LayoutError(f"device {piece.name} has its body on {piece.nets['b']}; a {'substrate' if kind == 'n' else 'n-well'} "
                                  f"device of this generator has its body on {rail}")
        tiles = [stack.chain("_".join(piece.name for piece in group), group, ends, keep) for group in pieces]
        # nMOS dummies are tied to the ring beside them, pMOS dummies to a vdd column of
        # their neighbour, or else to vdd through a terminal of their own
        first, last = pieces[0][0], pieces[-1][-1]
        tiles = [stack.dummy(f"{name}_dummy_left", first, rail, "left", kind == "p",
                             first.columns(first.flipped)[0] == rail), *tiles,
                 stack.dummy(f"{name}_dummy_right", last, rail, "right", kind == "p",
                             last.columns(last.flipped)[-1] == rail)]
        placed += [piece.name for group in pieces for piece in group]
        rows.append(Row(name, kind, tiles))
    if not rows:
        raise LayoutError(f"{record.path}: the record has no layout rows")
    if twice := sorted({name for name in placed if placed.count(name) > 1}):
        raise LayoutError(f"{', '.join(twice)} placed twice")
    if unplaced := [name for name in instances if name not in placed]:
        raise LayoutError(f"{', '.join(unplaced)} is in no layout row")
    kinds = [row.kind for row in rows]
    if "p" in kinds and "n" in kinds[kinds.index("p"):]:
        raise LayoutError("the nMOS rows must all lie below the pMOS rows, which share one n-well")
    if "vss" not in record.pins or ("p" in kinds and "vdd" not in record.pins):
        raise LayoutError("the cell needs the pins vss and vdd for its substrate ring and n-well tie")
    if "p" in kinds:
        pmos = [row for row in rows if row.kind == "p"]
        for row in rows:
            place_row(row, 0)
        span = max(row.width for row in pmos) - min(row.xs[0] for row in pmos)
        rows.append(Row("well_tie", "tap", [stack.ntap_line("well_tie", span, "vdd")]))
    return rows


def margin(row):
    """Ring inner edge to the row's first Activ."""
    return EDGE_N if row.kind == "n" else EDGE


def place_row(row, x0):
    x, row.xs = x0, []
    for k, tile in enumerate(row.tiles):
        if k:
            x += DEVICE_GAP
        row.xs.append(x)
        x += tile.width


def _moved(stub, x):
    return Terminal(stub.net, stub.x + x, stub.y, stub.up, None if stub.low is None else stub.low + x,
                    None if stub.high is None else stub.high + x, stub.owner, stub.reach)


# ------------------------------------------------------------------------------
# The whole cell
# ------------------------------------------------------------------------------

def _lanes(rows, origin, inner_right, forced):
    """Channels between the rows, and a lane over each row for the nets that fit over it;
    the others, and those named in forced {row: nets}, go down to the channel under it."""
    channels = [route.Channel(0, 0) for _ in range(len(rows) + 1)]
    overs = [route.Over(row.name) for row in rows]
    for k, row in enumerate(rows):
        for tile, x in zip(row.tiles, row.xs):
            for stub in tile.terminals:
                if stub.up:
                    channels[k + 1].up.append(_moved(stub, x))
                else:
                    overs[k].vias.append(_moved(stub, x))
        down = set(route.order_over(overs[k], {}, spill=True)) | forced[k]
        channels[k].down += [via for via in overs[k].vias if via.net in down]
        overs[k].vias = [via for via in overs[k].vias if via.net not in down]
    # the ring meets vss near both ends of the outer channels
    for channel, rising in ((channels[0], True), (channels[-1], False)):
        for x in (origin, inner_right - (origin - RING)):
            (channel.up if rising else channel.down).append(Terminal("vss", x, 0, rising, origin, inner_right - (origin - RING), "ring"))
    for channel in channels:
        route.slide_gates(channel)
    lanes = []
    for k in range(len(rows)):
        lanes += [channels[k], overs[k]]
    return lanes + [channels[-1]]


def plan(record):
    rows = rows_of(record)
    origin = RING + min(EDGE, EDGE_N)
    for row in rows:
        place_row(row, RING + margin(row))
    pmos = [row for row in rows if row.kind == "p"]
    for row in rows:
        if row.kind == "tap":
            place_row(row, min(one.xs[0] for one in pmos))
    inner_right = max(row.width + margin(row) for row in rows)

    # a net that no longer fits over its row once its Metal3 column joins it goes down to stubs
    forced = defaultdict(set)
    while True:
        lanes = _lanes(rows, origin, inner_right, forced)
        spots = defaultdict(list)
        for lane in lanes:
            for stub in [*lane.up, *lane.down, *lane.vias]:
                spots[stub.net].append(stub.x)
        columns, reach = route.place_columns(lanes, spots)
        crowded = None
        for k, lane in enumerate(lanes):
            wanted = {net: x for net, x in columns.items() if k in reach.get(net, [])}
            try:
                (route.order_over if isinstance(lane, route.Over) else route.order_tracks)(lane, wanted)
            except route.Crowded as error:
                crowded = (k // 2, error.net)
                break
        if crowded is None:
            break
        forced[crowded[0]].add(crowded[1])

    # heights: channels, rows and the well edge
    y = RING
    channels = lanes[0::2]
    for k, row in enumerate(rows):
        channel = channels[k]
        channel.low = y
        need = channel.needed
        before = rows[k - 1] if k else None
        if before is not None and before.kind == "n" and row.kind == "p":
            need = max(need, WELL_SPACE + before.height - before.top)
        if k == 0:
            need = max(need, FIRST_CHANNEL)
        row.base = y + max(need, 2 * CHANNEL_EDGE)
        channel.high = row.base
        lanes[2 * k + 1].base = row.base
        y = row.base + row.top
    last = channels[-1]
    last.low = y
    top_well = rows[-1].base + rows[-1].height + NWELL_OVER if rows[-1].kind in ("p", "tap") else y
    last.high = max(y + max(last.needed, 2 * CHANNEL_EDGE), top_well + WELL_TO_RING)
    inner_top = last.high

    out = Plan(record.cell, rows=rows, lanes=lanes)
    _draw_rows(out, rows, inner_right)
    rings.well(out, rows)
    bases = [RING] + [row.base for row in rows]
    route.draw(out, lanes, [bases[k // 2] if k % 2 == 0 else 0 for k in range(len(lanes))], columns, reach)
    rings.ring(out, inner_right, inner_top)
    _draw_labels(out, record, lanes)
    return out


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def _draw_rows(out, rows, inner_right):
    for row in rows:
        if row.kind == "n":
            # Metal1 from each end dummy's outer column to the ring
            middle = snap(row.base + row.tiles[0].height / 2)
            out.rects.append(Rect("Metal1", RING - 20, middle - STUB // 2, row.xs[0] + CONT_EDGE + CONT // 2, middle + STUB // 2))
            middle = snap(row.base + row.tiles[-1].height / 2)
            out.rects.append(Rect("Metal1", row.width - CONT_EDGE - CONT // 2, middle - STUB // 2, inner_right + 20, middle + STUB // 2))
        for tile, x in zip(row.tiles, row.xs):
            for one in tile.cells:
                out.cells.append(Cell(one.pcell, one.params, one.x + x, one.y + row.base, one.name))
            for rect in tile.rects:
                out.rects.append(Rect(rect.layer, rect.x0 + x, rect.y0 + row.base, rect.x1 + x, rect.y1 + row.base))


def _draw_labels(out, record, lanes):
    """Each pin and probe named once on Metal2, at the middle of one of its tracks."""
    for net in [*record.pins, *record.probes]:
        for lane in lanes:
            if net in lane.tracks:
                x0, x1 = lane.spans[net]
                y = lane.track_y(lane.tracks[net])
                x = snap((x0 + x1) / 2)
                out.rects.append(Rect("Metal2.pin", x0, y - TRACK_W // 2, x1, y + TRACK_W // 2))
                out.labels.append(Label("Metal2.pin", net, x, y))
                break
        else:
            raise LayoutError(f"net {net} has no track to carry its label")


# ------------------------------------------------------------------------------
# Area estimate
# ------------------------------------------------------------------------------

UNDRAWN = 1e6     # um2, the box of a record that the generator cannot draw


def drawn_area(record):
    """um2 of the box that the generator would draw, or UNDRAWN."""
    try:
        return plan(record).area_um2
    except LayoutError:
        return UNDRAWN


def least_box(arrangements):
    """(arrangement, um2) of least drawn box of {arrangement: record}."""
    found = {name: drawn_area(one) for name, one in arrangements.items()}
    name = min(found, key=lambda key: (found[key], key))
    if found[name] >= UNDRAWN:
        raise LayoutError("the layout generator draws none of the row arrangements of these sizes")
    return name, found[name]


@dataclass
class Footprint:
    """A layout's box from its rows' footprints, with the height of the channels, the
    well spacing and the ring taken from one drawn plan, so that it is smooth in the sizes."""
    fixed_height: int    # nm

    @classmethod
    def of(cls, record):
        drawn = plan(record)
        x0, y0, x1, y1 = drawn.box
        return cls((y1 - y0) - sum(row.top for row in drawn.rows))

    def area(self, record):
        """um2 of the record's box, its rows placed as the plan places them."""
        rows = rows_of(record)
        for row in rows:
            place_row(row, RING + margin(row))
        width = max(row.width + margin(row) for row in rows) + RING + 60
        height = self.fixed_height + sum(row.top for row in rows)
        return width * height / 1e6
