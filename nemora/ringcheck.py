# ------------------------------------------------------------------------------
# ringcheck.py : substrate guard ring and n-well tap check
# ------------------------------------------------------------------------------

import gzip
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    db = None

GDS = "build/gds/{top}.gds"

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
METAL2  = (10, 0)
PSD     = (14, 0)
VIA1    = (19, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
NWELL   = (31, 0)

# pin layer, its drawing layer, its name
PINS = ((( 8, 2), METAL1, "Metal1.pin"),
        ((10, 2), METAL2, "Metal2.pin"),
        ((30, 2), METAL3, "Metal3.pin"))

SUPPLY      = "vdd"
GDS_HEADER  = b"\x00\x06\x00\x02"
GZIP_MAGIC  = b"\x1f\x8b"
PASS_LINE   = "ring: PASS"
FAIL_PREFIX = "ring: FAIL: "


class RingError(Exception):
    """A GDS file or top cell that cannot be checked."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _header(path):
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head[:2] == GZIP_MAGIC:
        try:
            with gzip.open(path) as stream:
                head = stream.read(4)
        except (OSError, EOFError):
            return b""
    return head


def read(path, top):
    """The layout of a GDS file and its cell named top."""
    if db is None:
        raise RingError("the klayout Python module is not importable, so no ring can be checked")
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no such GDS file")
    # not OASIS, DXF or CIF
    if _header(path) != GDS_HEADER:
        raise RingError(f"{path}: not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: unreadable GDS ({error})") from None
    cell = layout.cell(top)
    if cell is None:
        raise RingError(f"{path}: no top cell {top}")
    return layout, cell


def _region(layout, cell, pair):
    # merged, flattened, absent layer empty
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _texts(layout, cell, pair, name):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Texts()
    return db.Texts(cell.begin_shapes_rec(index)).with_text(name, False)


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def _um(value, dbu):
    return f"{value * dbu:.6f}".rstrip("0").rstrip(".")


def _where(box, dbu):
    # such as (0.4, 0; 0.405, 0.2) um
    left, bottom, right, top = (_um(value, dbu) for value in (box.left, box.bottom, box.right, box.top))
    return f"({left}, {bottom}; {right}, {top}) um"


def _ordered(region):
    # bottom first, then left
    return sorted(region.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left,
                                                      polygon.bbox().top, polygon.bbox().right))


def _width(region):
    """Mean width of thin bars: twice the area over the perimeter, exact for a rectangular frame."""
    perimeter = region.perimeter()
    return 2 * region.area() / perimeter if perimeter else 0


def _cuts(band, cover):
    """Parts of a loop-shaped band that cover leaves bare, from its outer edge to its inner one.

    A sliver along one edge, where a bar is narrower than the band, does not reach across.
    """
    bare = (band - cover).merged()
    return bare.interacting(band.hulls().edges()).interacting(band.holes().edges())


def _frame_openings(taps):
    # band of half the bar width
    outline = taps.bbox()
    edges = db.Region(outline).edges()
    depth = max(1, int(_width(taps.interacting(edges)) / 2))
    band = db.Region(outline) - db.Region(outline.enlarged(-depth, -depth))
    return _cuts(band, taps)


def _core_openings(ring, cover):
    # middle half of the ring
    inset = int(_width(ring) / 4)
    core = ring.sized(-inset) if inset else ring
    return _cuts(core, cover)


def _cause(opening, layers):
    # first missing layer, else its cover
    if not opening.not_inside(layers[ACTIV]).is_empty():
        return "where Activ is missing"
    if not opening.not_inside(layers[PSD]).is_empty():
        return "where pSD is missing"
    if opening.overlapping(layers[NWELL]).count():
        return "where NWell covers it"
    return "where GatPoly covers it"


def _inside_count(devices, holes):
    return devices.count() - devices.not_inside(holes).count()


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def _flood(chain, seeds):
    # one region a level, grown until steady
    net = list(seeds)
    while True:
        before = sum(part.count() for part in net)
        for level, layer in enumerate(chain):
            grown = net[level].dup()
            # overlap, not mere touch
            if level > 0:
                grown += layer.overlapping(net[level - 1])
            if level < len(chain) - 1:
                grown += layer.overlapping(net[level + 1])
            net[level] = grown.merged()
        if sum(part.count() for part in net) == before:
            return net


def _supply_metal1(layout, cell, layers, name):
    """Metal1 of the net whose pin text is name, or None without such a text over metal.

    Diffusion stops at GatPoly, so a device's source and drain stay apart.
    """
    chain = [layers[ACTIV] - layers[GATPOLY], layers[CONT], layers[METAL1], layers[VIA1], layers[METAL2],
             layers[VIA2], layers[METAL3]]
    levels = {METAL1: 2, METAL2: 4, METAL3: 6}
    # seeds under the pin texts
    seeds = [db.Region() for _ in chain]
    for pin, drawing, _ in PINS:
        texts = _texts(layout, cell, pin, name)
        if texts.count():
            seeds[levels[drawing]] += layers[drawing].interacting(texts)
    if all(seed.is_empty() for seed in seeds):
        return None
    return _flood(chain, seeds)[levels[METAL1]]


# ------------------------------------------------------------------------------
# The check
# ------------------------------------------------------------------------------

def _layers(layout, cell):
    # every layer the check reads
    pairs = (ACTIV, GATPOLY, CONT, METAL1, METAL2, PSD, VIA1, VIA2, METAL3, NWELL)
    return {pair: _region(layout, cell, pair) for pair in pairs}


def _ring_problem(layers, devices, dbu, top):
    """First problem of the p+ ring, its Metal1 and the devices it holds.

    The ring is the looped p+ tap polygon whose holes hold the most devices, the larger
    on a tie; other loops are left alone.
    """
    taps = ((layers[ACTIV] & layers[PSD]) - layers[NWELL] - layers[GATPOLY]).merged()
    if taps.is_empty():
        return f"no ring: {top} has no p+ tap (Activ under pSD, outside NWell)"
    loops = [polygon for polygon in taps.each() if polygon.holes() > 0]
    # no loop at all
    if not loops:
        openings = _frame_openings(taps)
        if openings.is_empty():
            return "the p+ tap on Activ forms no closed loop"
        opening = _ordered(openings)[0]
        return f"the p+ ring on Activ is open at {_where(opening.bbox(), dbu)}, {_cause(db.Region(opening), layers)}"
    # ring on Activ
    holders = [(_inside_count(devices, db.Region(loop).holes()), loop.area(), loop) for loop in loops]
    ring = db.Region(max(holders, key=lambda holder: holder[:2])[2])
    holes = ring.holes()
    # ring on Metal1
    metal = (layers[METAL1] & ring).merged()
    if metal.is_empty():
        return f"no Metal1 over the p+ ring at {_where(ring.bbox(), dbu)}"
    if not (holes - metal.holes()).is_empty():
        openings = _core_openings(ring, metal)
        if openings.is_empty():
            return "the Metal1 over the p+ ring forms no closed loop"
        return f"the Metal1 over the p+ ring is open at {_where(_ordered(openings)[0].bbox(), dbu)}"
    # devices in the hole
    outside = devices.not_inside(holes)
    if not outside.is_empty():
        return (f"the device active at {_where(_ordered(outside)[0].bbox(), dbu)} lies outside the p+ ring "
                f"at {_where(ring.bbox(), dbu)}")
    return None


def _well_problem(layout, cell, layers, dbu):
    # first well without a supply tap
    wells = layers[NWELL]
    if wells.is_empty():
        return None
    taps = ((layers[ACTIV].not_overlapping(layers[GATPOLY]) & wells) - layers[PSD]).merged()
    supply = _supply_metal1(layout, cell, layers, SUPPLY)
    # each well in turn
    for well in _ordered(wells):
        held = taps & db.Region(well)
        if held.is_empty():
            return f"the n-well at {_where(well.bbox(), dbu)} holds no ntap"
        if supply is None:
            names = ", ".join(f"{name} {pin[0]}/{pin[1]}" for pin, _, name in PINS)
            return (f"the n-well at {_where(well.bbox(), dbu)} holds no ntap on {SUPPLY}: no {SUPPLY} text "
                    f"on {names} lies over its metal")
        if layers[CONT].overlapping(held).overlapping(supply).is_empty():
            return (f"the n-well at {_where(well.bbox(), dbu)} holds no ntap on {SUPPLY}; its first ntap is at "
                    f"{_where(_ordered(held)[0].bbox(), dbu)}")
    return None


def check(path, top):
    """The first problem of the guard ring and n-well taps, or None; RingError where the input cannot be checked."""
    layout, cell = read(path, top)
    dbu = layout.dbu
    layers = _layers(layout, cell)
    devices = layers[ACTIV].overlapping(layers[GATPOLY])
    if devices.is_empty():
        return f"{top} has no MOS device (Activ crossed by GatPoly) for the ring to hold"
    return _ring_problem(layers, devices, dbu, top) or _well_problem(layout, cell, layers, dbu)


def run(path, top):
    """The verdict line and exit code: 0 pass, 1 a problem, 2 an input that cannot be checked."""
    try:
        problem = check(path, top)
    except RingError as error:
        return FAIL_PREFIX + str(error), 2
    if problem:
        return FAIL_PREFIX + problem, 1
    return PASS_LINE, 0
