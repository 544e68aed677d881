# ------------------------------------------------------------------------------
# plan.py : placement and routing of a cell, in nm
# ------------------------------------------------------------------------------

from collections import defaultdict
from dataclasses import dataclass, field

from .. import kit

# ------------------------------------------------------------------------------
# Geometry of the kit's nmosHV and pmosHV PCells (nm, origin at Activ lower left)
# ------------------------------------------------------------------------------

CONT_EDGE    = 150    # first contact column centre from the Activ edge
CONT_EXTRA   = 380    # contact column pitch is L + CONT_EXTRA
GATE_START   = 340    # first poly finger from the Activ edge
ACTIV_ENDS   = 300    # Activ width is ng * (L + CONT_EXTRA) + ACTIV_ENDS

# gate strap above the fingers, own drawing
BAR_LOW      = 100    # poly bar bottom above the Activ top
BAR_HIGH     = 480
GCONT_LOW    = 250    # gate contact above the Activ top
GCONT_HIGH   = 410
PAD_LOW      = 200    # Metal1 gate pad above the Activ top
PAD_HIGH     = 460
CONT         = 160

# wiring
STUB         = 260    # Metal1 stub width
STUB_INTO    = 100    # overlap of a stub into the PCell's own Metal1
VIA          = 190
VIA_END      = 150    # wire end beyond a via centre
TRACK_W      = 200    # Metal2 track width
TRACK_PITCH  = 440
COLUMN_W     = 200    # Metal3 column width
COLUMN_PITCH = 480
TRACK_MIN    = 800    # least Metal2 segment, for the area rule
STUB_CLEAR   = 440    # stubs closer than this in x must not overlap in y
SEGMENT_GAP  = 300    # least gap between two segments on one track

# placement
DEVICE_GAP   = 300    # Activ to Activ inside a row
TAP_GAP      = 800    # ntap Activ to pMOS Activ (nBuLay of the tap)
TAP_W        = 1000
TAP_H        = 600    # gives the tap's nBuLay its least width
EDGE         = 2000   # ring inner edge to the first Activ of a row
RING         = 300    # ptap ring width
RING_GAP     = 200    # corner gap of the ring bars, filled with plain Activ and Metal1
CHANNEL_EDGE = 350    # row edge to the nearest track centre
WELL_SPACE   = 2000   # nMOS Activ to pMOS Activ across the n-well edge
TGO_INSET    = 300    # ThickGateOx edge inside the ring's inner edge
NWELL_OVER   = 1300   # n-well over tap and pMOS Activ, so that each tap's nBuLay lies inside the kit's own
DUMMY_L      = 0.7    # um, longest dummy gate; shorter leaves its gate stub no room between the stubs above
WELL_TO_RING = 800    # n-well to the substrate ring
FIRST_CHANNEL = 1300  # ring to the first row, clear of the PCells' own ThickGateOx


class LayoutError(Exception):
    """A record that this generator cannot draw."""


@dataclass
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int


@dataclass
class Cell:
    pcell: str
    params: dict
    x: int
    y: int
    name: str = ""


@dataclass
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass
class Terminal:
    net: str
    x: int
    y: int
    up: bool
    low: int = None   # a gate stub may slide along its pad
    high: int = None
    owner: str = ""


@dataclass
class Tile:
    name: str
    kind: str           # n, p or tap
    width: int          # Activ width
    height: int         # Activ height of one finger
    cells: list = field(default_factory=list)
    rects: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    top: int = 0        # highest drawn point above the Activ bottom


@dataclass
class Plan:
    cell: str
    cells: list = field(default_factory=list)
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    box: tuple = (0, 0, 0, 0)
    rows: list = field(default_factory=list)
    channels: list = field(default_factory=list)
    well: tuple = ()

    @property
    def area_um2(self):
        x0, y0, x1, y1 = self.box
        return (x1 - x0) * (y1 - y0) / 1e6


def nm(value_um):
    return int(round(value_um * 1000))


def _um(value_nm):
    return f"{value_nm / 1000:g}u"


# ------------------------------------------------------------------------------
# Tiles
# ------------------------------------------------------------------------------

def transistor(name, model, nets, w_um, l_um, ng):
    """A PCell with its gate strap and the stubs of each terminal."""
    kind = kit.MODELS[model]["kind"]
    finger, length = nm(w_um / ng), nm(l_um)
    pitch = length + CONT_EXTRA
    tile = Tile(name, kind, ng * pitch + ACTIV_ENDS, finger)
    tile.cells.append(Cell(kit.MODELS[model]["pcell"], {"w": _um(nm(w_um)), "l": _um(length), "ng": str(ng)}, 0, 0, name))

    # source and drain columns
    for column in range(ng + 1):
        x = CONT_EDGE + column * pitch
        tile.terminals.append(Terminal(nets["s" if column % 2 == 0 else "d"], x, STUB_INTO, False, owner=name))

    # gate strap
    first, last = GATE_START, GATE_START + (ng - 1) * pitch + length
    tile.rects.append(Rect("GatPoly", first, finger + BAR_LOW, last, finger + BAR_HIGH))
    centres = [GATE_START + length // 2 + k * pitch for k in range(ng)]
    for x in centres:
        tile.rects.append(Rect("Cont", x - CONT // 2, finger + GCONT_LOW, x + CONT // 2, finger + GCONT_HIGH))
    # the pad runs the whole strap, so that the stub may land anywhere on it
    tile.rects.append(Rect("Metal1", first, finger + PAD_LOW, last, finger + PAD_HIGH))
    low, high = first + STUB // 2, last - STUB // 2
    middle = centres[len(centres) // 2]
    tile.terminals.append(Terminal(nets["g"], middle, finger + PAD_LOW, True, min(low, middle), max(high, middle), name))
    tile.top = finger + BAR_HIGH
    return tile


def ntap(name, net):
    tile = Tile(name, "tap", TAP_W, TAP_H)
    tile.cells.append(Cell("ntap1", {"w": _um(TAP_W), "l": _um(TAP_H)}, 0, 0, name))
    # the PCell centres its Metal1 in the tap, so the stub reaches up to the middle
    tile.terminals.append(Terminal(net, TAP_W // 2, TAP_H // 2, False, owner=name))
    tile.top = TAP_H
    return tile


def dummy(name, neighbour, rail):
    """One gate of the neighbour's finger width, at most DUMMY_L long, every terminal on the rail."""
    return transistor(name, neighbour.model, dict.fromkeys("dgsb", rail), neighbour.finger_w, min(neighbour.l, DUMMY_L), 1)


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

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
    def width(self):
        return self.xs[-1] + self.tiles[-1].width


def rows_of(record):
    """The record's rows as tiles, with a dummy at each end and n-well ties on pMOS rows."""
    placed, rows = [], []
    for entry in record.layout.get("rows", []):
        names = entry.get("devices", [])
        if not names:
            raise LayoutError(f"row {entry.get('name', '?')} places no device")
        devices = [record.device(name) for name in names]
        kinds = {one.kind for one in devices}
        if len(kinds) != 1:
            raise LayoutError(f"row {entry.get('name')} mixes nMOS and pMOS devices, and each row sits in one well")
        kind = kinds.pop()
        rail = "vss" if kind == "n" else "vdd"
        for one in devices:
            if one.nets["b"] != rail:
                raise LayoutError(f"device {one.name} has its body on {one.nets['b']}; a {'substrate' if kind == 'n' else 'n-well'} "
                                  f"device of this generator has its body on {rail}")
        tiles = [dummy(f"{entry['name']}_dummy_left", devices[0], rail)]
        for one in devices:
            for copy in range(one.count):
                label = one.name + (f"_{copy}" if one.count > 1 else "")
                tiles.append(transistor(label, one.model, one.nets, one.w, one.l, one.ng))
        tiles.append(dummy(f"{entry['name']}_dummy_right", devices[-1], rail))
        if kind == "p":
            tiles = [ntap(f"{entry['name']}_tie_left", rail), *tiles, ntap(f"{entry['name']}_tie_right", rail)]
        placed += names
        rows.append(Row(entry.get("name", f"row{len(rows)}"), kind, tiles))
    if not rows:
        raise LayoutError(f"{record.path}: the record has no layout rows")
    if twice := sorted({name for name in placed if placed.count(name) > 1}):
        raise LayoutError(f"{', '.join(twice)} placed twice")
    if unplaced := [one.name for one in record.devices if one.name not in placed]:
        raise LayoutError(f"{', '.join(unplaced)} is in no layout row")
    kinds = [row.kind for row in rows]
    if "p" in kinds and "n" in kinds[kinds.index("p"):]:
        raise LayoutError("the nMOS rows must all lie below the pMOS rows, which share one n-well")
    if "vss" not in record.pins or ("p" in kinds and "vdd" not in record.pins):
        raise LayoutError("the cell needs the pins vss and vdd for its substrate ring and n-well ties")
    return rows


def place_row(row, x0):
    x, row.xs = x0, []
    for k, tile in enumerate(row.tiles):
        if k:
            before = row.tiles[k - 1]
            x += TAP_GAP if "tap" in (tile.kind, before.kind) else DEVICE_GAP
        row.xs.append(x)
        x += tile.width


# ------------------------------------------------------------------------------
# Channel routing
# ------------------------------------------------------------------------------

@dataclass
class Channel:
    low: int                    # top of the row below, or of the ring
    high: int                   # base of the row above, or the ring
    up: list = field(default_factory=list)      # stubs rising from below
    down: list = field(default_factory=list)    # stubs falling from above
    tracks: dict = field(default_factory=dict)  # net: track index
    spans: dict = field(default_factory=dict)   # net: (x0, x1)
    count: int = 0

    def track_y(self, index):
        return self.low + CHANNEL_EDGE + index * TRACK_PITCH

    @property
    def needed(self):
        return 2 * CHANNEL_EDGE + max(self.count - 1, 0) * TRACK_PITCH


def _slide_gates(channel):
    """Move each movable stub (gates, ring ties) along its range until it is clear of every stub from the
    other side, or lies exactly on one of its own net, so that their vias coincide."""
    for stub in channel.up + channel.down:
        if stub.low is None:
            continue
        facing = channel.down if stub.up else channel.up

        def clear(x):
            return all(abs(x - other.x) >= STUB_CLEAR or (other.net == stub.net and x == other.x) for other in facing)

        if clear(stub.x):
            continue
        twins = [other.x for other in facing if other.net == stub.net and stub.low <= other.x <= stub.high]
        free = [x for x in [*range(stub.low, stub.high + 1, 10), *twins] if clear(x)]
        if free:
            stub.x = min(free, key=lambda x: abs(x - stub.x))
    for stub in channel.up:
        for other in channel.down:
            if other.net == stub.net and 0 < abs(other.x - stub.x) < STUB_CLEAR:
                raise LayoutError(f"stubs of net {stub.net} from {stub.owner} and {other.owner} meet at x = {stub.x / 1000:g} "
                                  f"and {other.x / 1000:g} um, too near for two vias and too far for one")


def _order_tracks(channel, columns):
    """Constrained left-edge packing: each net one track, lower stubs below upper stubs that they pass."""
    nets = defaultdict(list)
    for stub in channel.up + channel.down:
        nets[stub.net].append(stub.x)
    for net, x in columns.items():
        if net in nets:
            nets[net].append(x)
    spans = {}
    for net, xs in nets.items():
        x0, x1 = min(xs) - VIA_END, max(xs) + VIA_END
        if x1 - x0 < TRACK_MIN:
            middle = (x0 + x1) // 2
            x0, x1 = middle - TRACK_MIN // 2, middle + TRACK_MIN // 2
        spans[net] = (x0, x1)
    below = defaultdict(set)   # net: nets whose track must lie below it
    for rising in channel.up:
        for falling in channel.down:
            if rising.net != falling.net and abs(rising.x - falling.x) < STUB_CLEAR:
                below[falling.net].add(rising.net)
    # a stub that rises under one that falls needs a free track between their ends
    left, tracks, index = set(spans), {}, 0
    while left:
        end, placed = None, []
        for net in sorted(left, key=lambda one: spans[one][0]):
            if any(tracks.get(other, index) > index - 2 for other in below[net] - {net}):
                continue
            if end is None or spans[net][0] >= end + SEGMENT_GAP:
                placed.append(net)
                end = spans[net][1]
        waiting = any(all(other in tracks for other in below[net] - {net}) for net in left)
        if not placed and waiting:
            index += 1
            continue
        if not placed:
            raise LayoutError(f"the channel at y = {channel.low / 1000:g} um has stubs that cross in a cycle "
                              f"({', '.join(sorted(left))}); move a device in its row")
        for net in placed:
            tracks[net] = index
            left.discard(net)
        index += 1
    channel.tracks, channel.spans, channel.count = tracks, spans, index


def _columns(channels, terminals_x):
    """One Metal3 column for each net that reaches more than one channel."""
    reach = defaultdict(list)
    for k, channel in enumerate(channels):
        for net in {stub.net for stub in channel.up + channel.down}:
            reach[net].append(k)
    columns, taken = {}, []   # taken: (x, first channel, last channel)
    for net in sorted((net for net in reach if len(reach[net]) > 1), key=lambda net: (-(max(reach[net]) - min(reach[net])), net)):
        first, last = min(reach[net]), max(reach[net])
        xs = sorted(terminals_x[net])
        wanted = xs[len(xs) // 2]
        for step in range(0, 4000):
            found = None
            for x in (wanted + step * 10, wanted - step * 10):
                if all(abs(x - other) >= COLUMN_PITCH or last < low or first > high for other, low, high in taken):
                    found = x
                    break
            if found is not None:
                break
        else:
            raise LayoutError(f"no room for a Metal3 column of net {net}")
        columns[net] = found
        taken.append((found, first, last))
    return columns, reach


# ------------------------------------------------------------------------------
# The whole cell
# ------------------------------------------------------------------------------

def plan(record):
    rows = rows_of(record)
    origin = RING + EDGE
    for row in rows:
        place_row(row, origin)
    inner_right = max(row.width for row in rows) + EDGE

    # stubs of each row into the channels below and above
    channels = [Channel(0, 0) for _ in range(len(rows) + 1)]
    for k, row in enumerate(rows):
        for tile, x in zip(row.tiles, row.xs):
            for stub in tile.terminals:
                moved = Terminal(stub.net, stub.x + x, stub.y, stub.up,
                                 None if stub.low is None else stub.low + x, None if stub.high is None else stub.high + x, stub.owner)
                (channels[k + 1].up if stub.up else channels[k].down).append(moved)

    # the ring meets vss near both ends of the outer channels
    for channel, rising in ((channels[0], True), (channels[-1], False)):
        for x in (origin, inner_right - EDGE):
            (channel.up if rising else channel.down).append(Terminal("vss", x, 0, rising, origin, inner_right - EDGE, "ring"))
    for channel in channels:
        _slide_gates(channel)

    spots = defaultdict(list)
    for channel in channels:
        for stub in channel.up + channel.down:
            spots[stub.net].append(stub.x)
    columns, reach = _columns(channels, spots)
    for k, channel in enumerate(channels):
        _order_tracks(channel, {net: x for net, x in columns.items() if k in reach.get(net, [])})

    # heights: channels, rows and the well edge
    y = RING
    for k, row in enumerate(rows):
        channel = channels[k]
        channel.low = y
        need = channel.needed
        if k and rows[k - 1].kind == "n" and row.kind == "p":
            below = rows[k - 1]
            need = max(need, WELL_SPACE + max(tile.height for tile in below.tiles) - below.top)
        if k == 0:
            need = max(need, FIRST_CHANNEL)
        row.base = y + max(need, 2 * CHANNEL_EDGE)
        channel.high = row.base
        y = row.base + row.top
    last = channels[-1]
    last.low = y
    top_well = rows[-1].base + max(tile.height for tile in rows[-1].tiles) + NWELL_OVER if rows[-1].kind == "p" else y
    last.high = max(y + max(last.needed, 2 * CHANNEL_EDGE), top_well + WELL_TO_RING)
    inner_top = last.high

    out = Plan(record.cell, rows=rows, channels=channels)
    _draw_rows(out, rows)
    _draw_wells(out, rows, origin, inner_right)
    _draw_routing(out, rows, channels, columns, reach)
    _draw_ring(out, inner_right, inner_top)
    _draw_labels(out, record, channels, columns)
    return out


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def _draw_rows(out, rows):
    for row in rows:
        for tile, x in zip(row.tiles, row.xs):
            for one in tile.cells:
                out.cells.append(Cell(one.pcell, one.params, one.x + x, one.y + row.base, one.name))
            for rect in tile.rects:
                out.rects.append(Rect(rect.layer, rect.x0 + x, rect.y0 + row.base, rect.x1 + x, rect.y1 + row.base))


def _draw_wells(out, rows, origin, inner_right):
    pmos = [row for row in rows if row.kind == "p"]
    if pmos:
        low = min(row.base for row in pmos) - NWELL_OVER
        high = max(row.base + max(tile.height for tile in row.tiles) for row in pmos) + NWELL_OVER
        out.well = (left_of(pmos), low, right_of(pmos), high)
        out.rects.append(Rect("NWell", *out.well))


def left_of(rows):
    return min(row.xs[0] for row in rows) - NWELL_OVER


def right_of(rows):
    return max(row.width for row in rows) + NWELL_OVER


def _draw_routing(out, rows, channels, columns, reach):
    for k, channel in enumerate(channels):
        for stub in channel.up + channel.down:
            y = channel.track_y(channel.tracks[stub.net])
            if stub.up:
                y0, y1 = (rows[k - 1].base + stub.y) if stub.owner != "ring" else channel.low - RING, y + VIA_END
            else:
                y0, y1 = y - VIA_END, (channel.high + stub.y) if stub.owner != "ring" else channel.high + RING
            out.rects.append(Rect("Metal1", stub.x - STUB // 2, y0, stub.x + STUB // 2, y1))
            out.rects.append(Rect("Via1", stub.x - VIA // 2, y - VIA // 2, stub.x + VIA // 2, y + VIA // 2))
        for net, index in channel.tracks.items():
            x0, x1 = channel.spans[net]
            y = channel.track_y(index)
            out.rects.append(Rect("Metal2", x0, y - TRACK_W // 2, x1, y + TRACK_W // 2))
    for net, x in columns.items():
        ys = [channel.track_y(channel.tracks[net]) for k, channel in enumerate(channels) if k in reach[net]]
        out.rects.append(Rect("Metal3", x - COLUMN_W // 2, min(ys) - VIA_END, x + COLUMN_W // 2, max(ys) + VIA_END))
        for y in ys:
            out.rects.append(Rect("Via2", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))


def _draw_ring(out, inner_right, inner_top):
    """A closed ptap ring: four ptap1 bars, and plain Activ and Metal1 across the corner gaps."""
    outer_right, outer_top = inner_right + RING, inner_top + RING
    long_x, long_y = outer_right, inner_top - 2 * RING_GAP
    out.cells.append(Cell("ptap1", {"w": _um(long_x), "l": _um(RING)}, 0, 0, "ring_bottom"))
    out.cells.append(Cell("ptap1", {"w": _um(long_x), "l": _um(RING)}, 0, inner_top, "ring_top"))
    out.cells.append(Cell("ptap1", {"w": _um(RING), "l": _um(long_y - RING)}, 0, RING + RING_GAP, "ring_left"))
    out.cells.append(Cell("ptap1", {"w": _um(RING), "l": _um(long_y - RING)}, inner_right, RING + RING_GAP, "ring_right"))
    for x in (0, inner_right):
        for y0, y1 in ((RING, RING + RING_GAP), (inner_top - RING_GAP, inner_top)):
            out.rects.append(Rect("Activ", x, y0 - 10, x + RING, y1 + 10))
            out.rects.append(Rect("pSD", x - 30, y0 - 10, x + RING + 30, y1 + 10))
    for x0, y0, x1, y1 in ((0, 0, outer_right, RING), (0, inner_top, outer_right, outer_top),
                           (0, 0, RING, outer_top), (inner_right, 0, outer_right, outer_top)):
        out.rects.append(Rect("Metal1", x0 + 20, y0 + 20, x1 - 20, y1 - 20))
    out.rects.append(Rect("ThickGateOx", RING + TGO_INSET, RING + TGO_INSET, inner_right - TGO_INSET, inner_top - TGO_INSET))
    out.box = (-30, -30, outer_right + 30, outer_top + 30)


def _draw_labels(out, record, channels, columns):
    """Each pin and probe named once on Metal2, at the middle of one of its tracks."""
    for net in [*record.pins, *record.probes]:
        for channel in channels:
            if net in channel.tracks:
                x0, x1 = channel.spans[net]
                y = channel.track_y(channel.tracks[net])
                x = (x0 + x1) // 2
                out.rects.append(Rect("Metal2.pin", x0, y - TRACK_W // 2, x1, y + TRACK_W // 2))
                out.labels.append(Label("Metal2.pin", net, x, y))
                break
        else:
            raise LayoutError(f"net {net} has no track to carry its label")
