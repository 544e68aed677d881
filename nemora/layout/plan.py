# ------------------------------------------------------------------------------
# plan.py : placement and routing of a cell, in nm
# ------------------------------------------------------------------------------

from collections import defaultdict
from dataclasses import dataclass, field

from .. import record as records
from . import rings, route, stack
from .geometry import (BLOCK_GAP, CHANNEL_EDGE, CONT, CONT_EDGE, DEVICE_GAP, EDGE, EDGE_N, FIRST_CHANNEL, NWELL_OVER, RING,
                       STUB, TRACK_W, TURN_SPACE, WELL_SPACE, WELL_TO_RING, Cell, Label, LayoutError, Rect, Terminal,
                       nm, snap)

__all__ = ["LayoutError", "Plan", "Row", "Block", "plan", "rows_of", "place", "place_row", "nm"]


class Tiled:
    """Tiles side by side, as high as the highest of them."""

    @property
    def top(self):
        return max(tile.top for tile in self.tiles)

    @property
    def height(self):
        return max(tile.height for tile in self.tiles)


@dataclass
class Row(Tiled):
    name: str
    kind: str
    tiles: list
    xs: list = field(default_factory=list)
    base: int = 0
    block: object = None    # the block of turned columns at the row's left, if any

    @property
    def width(self):
        return self.xs[-1] + self.tiles[-1].width


@dataclass
class Block(Tiled):
    """Turned columns side by side at the left of a group of consecutive rows, on the first one's base.
    Their lower stubs fall to the channel under the group and their upper stubs rise to the channel over it."""
    name: str
    kind: str
    tiles: list
    rows: list              # indices of the rows beside it, in order
    x: int = 0
    base: int = 0

    @property
    def xs(self):
        out, x = [], self.x
        for tile in self.tiles:
            out.append(x)
            x += tile.width + TURN_SPACE
        return out

    @property
    def right(self):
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
    beside = {}
    blocks = record.layout.get("blocks", [])
    for entry in blocks:
        for name in entry.get("beside", []):
            if name in beside:
                raise LayoutError(f"row {name} is beside two blocks")
            beside[name] = entry.get("name", "block")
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
        # beside a block the left dummy cannot reach the ring, so it takes a wire of its own
        tiles = [stack.dummy(f"{name}_dummy_left", first, rail, "left", kind == "p" or name in beside,
                             first.columns(first.flipped)[0] == rail), *tiles,
                 stack.dummy(f"{name}_dummy_right", last, rail, "right", kind == "p",
                             last.columns(last.flipped)[-1] == rail)]
        placed += [piece.name for group in pieces for piece in group]
        rows.append(Row(name, kind, tiles))
    if not rows:
        raise LayoutError(f"{record.path}: the record has no layout rows")
    for entry in blocks:
        placed += _block(entry, instances, rows)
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
        for row in pmos:
            place_row(row, RING + margin(row))
        span = max(row.width for row in pmos) - min(row.xs[0] for row in pmos)
        # one tie row over the pMOS rows, or under the pMOS row that the record names, shared by the rows on either side
        tie = Row("well_tie", "tap", [stack.ntap_line("well_tie", span, "vdd")])
        below = record.layout.get("tie_below")
        if below is None:
            rows.append(tie)
        elif below in [row.name for row in pmos]:
            rows.insert(rows.index(next(row for row in pmos if row.name == below)), tie)
        else:
            raise LayoutError(f"the tie row must lie under a pMOS row, not under {below!r}")
    return rows


def _block(entry, instances, rows):
    """A block of the record's layout as turned columns, with a dummy column at each end; returns the devices it places."""
    name = entry.get("name", "block")
    names = entry.get("columns", [])
    if not names:
        raise LayoutError(f"block {name} places no device")
    for one in names:
        if one not in instances:
            raise LayoutError(f"block {name} places {one}, which is no device instance of the record")
    pieces = [stack.piece_of(one, instances[one]) for one in names]
    kinds = {piece.kind for piece in pieces}
    if kinds != {"n"}:
        raise LayoutError(f"block {name} holds {'pMOS' if 'p' in kinds else 'no'} devices; a block of turned columns "
                          f"lies outside the n-well and holds nMOS devices only")
    for piece in pieces:
        if piece.nets["b"] != "vss":
            raise LayoutError(f"device {piece.name} has its body on {piece.nets['b']}; a substrate device of this generator "
                              f"has its body on vss")
    order = {row.name: k for k, row in enumerate(rows)}
    wanted = entry.get("beside", [])
    if not wanted or any(one not in order for one in wanted):
        raise LayoutError(f"block {name} must lie beside rows of the layout, not {wanted!r}")
    indices = [order[one] for one in wanted]
    if indices != list(range(indices[0], indices[0] + len(indices))) or any(rows[k].kind != "n" for k in indices):
        raise LayoutError(f"block {name} must lie beside consecutive nMOS rows, not {', '.join(wanted)}")
    below, flipped = set(entry.get("gates_below", [])), set(entry.get("flipped", []))
    if stray := sorted((below | flipped) - set(names)):
        raise LayoutError(f"block {name} turns {', '.join(stray)}, which it does not hold")
    tiles = [stack.turned(piece.name, piece, piece.name not in below, piece.name in flipped) for piece in pieces]
    tiles = [stack.turned_dummy(f"{name}_dummy_left", pieces[0], "vss"), *tiles,
             stack.turned_dummy(f"{name}_dummy_right", pieces[-1], "vss")]
    block = Block(name, "n", tiles, indices)
    for k in indices:
        rows[k].block = block
    return names


def blocks_of(rows):
    found = []
    for row in rows:
        if row.block is not None and row.block not in found:
            found.append(row.block)
    return found


def place(rows):
    """Each row from its margin, or from the right of the block beside it, and the tie row from the pMOS rows' left."""
    for block in blocks_of(rows):
        block.x = RING + EDGE_N
    for row in rows:
        if row.kind == "tap":
            continue
        place_row(row, RING + margin(row) if row.block is None else row.block.right + BLOCK_GAP)
    pmos = [row for row in rows if row.kind == "p"]
    for row in rows:
        if row.kind == "tap":
            place_row(row, min(one.xs[0] for one in pmos))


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


def _moved(stub, x, block=None):
    return Terminal(stub.net, stub.x + x, stub.y, stub.up, None if stub.low is None else stub.low + x,
                    None if stub.high is None else stub.high + x, stub.owner, stub.reach, block)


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
    for block in blocks_of(rows):
        first, last = block.rows[0], block.rows[-1]
        for tile, x in zip(block.tiles, block.xs):
            for stub in tile.terminals:
                if stub.up:
                    channels[last + 1].up.append(_moved(stub, x, block))
                else:
                    channels[first].down.append(_moved(stub, x))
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


def inner_right_of(rows):
    """The ring's inner right edge: a margin past the widest row."""
    return max(row.width + margin(row) for row in rows)


def plan(record):
    rows = rows_of(record)
    origin = RING + min(EDGE, EDGE_N)
    place(rows)
    inner_right = inner_right_of(rows)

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

    # heights: channels, rows and the well edge; the channels between the rows of an even group
    # are all as high as the highest of them, so that the group's rows lie at one pitch
    y = RING
    channels = lanes[0::2]
    order = {row.name: k for k, row in enumerate(rows)}
    even = {}
    for group in record.layout.get("even", []):
        if any(name not in order for name in group):
            raise LayoutError(f"the even group {group!r} names a row that the layout lacks")
        indices = [order[name] for name in group]
        if len(indices) < 2 or indices != list(range(indices[0], indices[0] + len(indices))):
            raise LayoutError(f"the even group {group!r} must name two or more consecutive rows")
        inner = indices[1:]
        for k in inner:
            even[k] = max(channels[j].needed for j in inner)
    for k, row in enumerate(rows):
        channel = channels[k]
        channel.low = y
        need = channel.needed
        before = rows[k - 1] if k else None
        if before is not None and before.kind == "n" and row.kind == "p":
            activ = before.base + before.height
            if before.block is not None:
                activ = max(activ, before.block.base + before.block.height)
            need = max(need, WELL_SPACE - (y - activ))
        if k == 0:
            need = max(need, FIRST_CHANNEL)
        need = max(need, even.get(k, 0))
        row.base = y + max(need, 2 * CHANNEL_EDGE)
        channel.high = row.base
        lanes[2 * k + 1].base = row.base
        if row.block is not None and row.block.rows[0] == k:
            row.block.base = row.base
        y = row.base + row.top
        if row.block is not None and row.block.rows[-1] == k:
            # the channel over the group starts over the block's tallest column
            y = max(y, row.block.base + row.block.top)
    last = channels[-1]
    last.low = y
    top_well = rows[-1].base + rows[-1].height + NWELL_OVER if rows[-1].kind in ("p", "tap") else y
    last.high = max(y + max(last.needed, 2 * CHANNEL_EDGE), top_well + WELL_TO_RING)
    inner_top = last.high

    out = Plan(record.cell, rows=rows, lanes=lanes)
    _draw_rows(out, rows, inner_right)
    _draw_blocks(out, rows)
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
            # Metal1 from each end dummy's outer column to the ring, but for a left dummy beside a block
            middle = snap(row.base + row.tiles[0].height / 2)
            if row.block is None:
                out.rects.append(Rect("Metal1", RING - 20, middle - STUB // 2, row.xs[0] + CONT_EDGE + CONT // 2,
                                      middle + STUB // 2))
            middle = snap(row.base + row.tiles[-1].height / 2)
            out.rects.append(Rect("Metal1", row.width - CONT_EDGE - CONT // 2, middle - STUB // 2, inner_right + 20, middle + STUB // 2))
        _draw_tiles(out, row.tiles, row.xs, row.base)


def _draw_tiles(out, tiles, xs, base):
    for tile, x in zip(tiles, xs):
        for one in tile.cells:
            out.cells.append(Cell(one.pcell, one.params, one.x + x, one.y + base, one.name, one.turns))
        for rect in tile.rects:
            out.rects.append(Rect(rect.layer, rect.x0 + x, rect.y0 + base, rect.x1 + x, rect.y1 + base))


def _draw_blocks(out, rows):
    for block in blocks_of(rows):
        _draw_tiles(out, block.tiles, block.xs, block.base)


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
    inner: dict = field(default_factory=dict)   # block: nm of the channels between the rows beside it

    @classmethod
    def of(cls, record):
        drawn = plan(record)
        x0, y0, x1, y1 = drawn.box
        channels = drawn.lanes[0::2]
        inner = {block.name: sum(channels[k].high - channels[k].low for k in block.rows[1:]) for block in blocks_of(drawn.rows)}
        return cls((y1 - y0) - sum(row.top for row in drawn.rows) - _excess(drawn.rows, inner), inner)

    def area(self, record):
        """um2 of the record's box, its rows placed as the plan places them."""
        rows = rows_of(record)
        place(rows)
        width = inner_right_of(rows) + RING + 60
        height = self.fixed_height + sum(row.top for row in rows) + _excess(rows, self.inner)
        return width * height / 1e6


def _excess(rows, inner):
    """nm by which the blocks stand over the rows beside them and the channels between those rows."""
    total = 0
    for block in blocks_of(rows):
        span = sum(rows[k].top for k in block.rows) + inner.get(block.name, 0)
        total += max(0, block.top - span)
    return total
