# ------------------------------------------------------------------------------
# lef.py : LEF abstract of a drawn cell
# ------------------------------------------------------------------------------

import re
from decimal import Decimal
from pathlib import Path

from . import ringcheck

try:
    import klayout.db as db
except ImportError:
    db = None

GDS = ringcheck.GDS
OUT = "lef"

# the kit's routing layers, from the bottom up: LEF name, GDS drawing, GDS pin
METALS = (
    ("Metal1",    (8, 0),   (8, 2)),
    ("Metal2",    (10, 0),  (10, 2)),
    ("Metal3",    (30, 0),  (30, 2)),
    ("Metal4",    (50, 0),  (50, 2)),
    ("Metal5",    (67, 0),  (67, 2)),
    ("TopMetal1", (126, 0), (126, 2)),
    ("TopMetal2", (134, 0), (134, 2)),
)

DIRECTIONS = {"supply": "INOUT", "input": "INPUT", "output": "OUTPUT"}
GROUND     = re.compile(r"(vss|gnd)\w*")
SYMMETRY   = "X Y"


class LefError(Exception):
    """A layout or record whose abstract cannot be written."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read(gds, cell):
    """The layout of a GDS file and its cell of that name."""
    if db is None:
        raise LefError("the klayout Python module is not importable, so no GDS can be read")
    try:
        return ringcheck.read(gds, cell)
    except ringcheck.RingError as error:
        raise LefError(str(error)) from None


def pins_of(record):
    """[(pin, DIRECTION, USE)] in the record's order, from each pin's kind."""
    kinds = {entry.get("name"): entry.get("kind") for entry in record.raw.get("pins", []) if isinstance(entry, dict)}
    found = []
    for name in record.pins:
        kind = kinds.get(name)
        if kind not in DIRECTIONS:
            raise LefError(f"{record.path}: pin {name} has the kind {kind!r}; a pin is one of {', '.join(DIRECTIONS)}")
        if kind == "supply":
            use = "GROUND" if GROUND.fullmatch(name) else "POWER"
        else:
            use = "SIGNAL"
        found.append((name, DIRECTIONS[kind], use))
    return found


def _region(layout, cell, pair):
    # flattened and merged, absent layer empty
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _labels(layout, cell):
    """[(text, LEF layer, point)] of the cell's own texts on the metals' pin layers."""
    found = []
    for name, _, pin in METALS:
        index = layout.find_layer(*pin)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            found.append((text.string, name, text.trans.disp))
    return sorted(found, key=lambda one: (one[0], one[1], one[2].x, one[2].y))


def _where(point, dbu):
    return f"({point.x * dbu:g}, {point.y * dbu:g}) um"


# ------------------------------------------------------------------------------
# The abstract
# ------------------------------------------------------------------------------

def _ordered(polygons):
    # bottom first, then left
    return sorted(polygons, key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left, polygon.bbox().top,
                                                 polygon.bbox().right, str(polygon)))


def _pieces(region):
    """The region's polygons split into convex parts, which are rectangles where it is Manhattan."""
    return _ordered(region.merged().decompose_convex_to_region(db.Polygon.PO_any).each())


def _shape(polygon, um):
    if polygon.is_box():
        box = polygon.bbox()
        return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"
    points = " ".join(f"{um(point.x)} {um(point.y)}" for point in polygon.each_point_hull())
    return f"POLYGON {points} ;"


def abstract(record, gds, command):
    """The LEF text of the record's cell as drawn in gds."""
    pins = pins_of(record)
    layout, cell = read(gds, record.cell)
    dbu = Decimal(repr(layout.dbu))
    places = max(0, -dbu.normalize().as_tuple().exponent)

    def um(value):
        return f"{Decimal(value) * dbu:.{places}f}"

    box = cell.bbox()
    if box.empty():
        raise LefError(f"{gds}: the cell {record.cell} holds no shape")

    # metal, and the pin shapes under each label
    drawn = {name: _region(layout, cell, drawing) for name, drawing, _ in METALS}
    pin_shapes = {name: _region(layout, cell, pin) for name, _, pin in METALS}
    metal = {name: (drawn[name] + pin_shapes[name]).merged() for name, _, _ in METALS}
    held = {}
    for text, layer, point in _labels(layout, cell):
        under = [polygon for polygon in pin_shapes[layer].each() if polygon.inside(point)]
        if not under:
            raise LefError(f"{gds}: the label {text} at {_where(point, layout.dbu)} sits on no {layer} pin shape")
        for polygon in under:
            key = (layer, str(polygon))
            if held.setdefault(key, (text, polygon))[0] != text:
                raise LefError(f"{gds}: the {layer} pin shape at {_where(polygon.bbox().center(), layout.dbu)} holds "
                               f"the labels {held[key][0]} and {text}")
    ports = {name: {} for name, _, _ in pins}
    for (layer, _), (text, polygon) in held.items():
        if text in ports:
            ports[text].setdefault(layer, db.Region()).insert(polygon)
    if unlabelled := [name for name, shapes in ports.items() if not shapes]:
        raise LefError(f"{gds}: no pin shape is labelled {', '.join(unlabelled)} on any metal pin layer")
    for name, shapes in ports.items():
        for layer, region in shapes.items():
            if not (off := region - drawn[layer]).is_empty():
                raise LefError(f"{gds}: the {layer} pin shape of {name} reaches off the drawn {layer} at "
                               f"{_where(off.bbox().center(), layout.dbu)}")

    # header
    # The shapes keep the GDS's coordinates, so FOREIGN needs no offset, and ORIGIN moves
    # the box's lower left corner to 0 0 as a placer reads it.
    lines = [
        f"# written by `{command}` from {Path(gds).as_posix()}; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {record.cell}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {record.cell} {um(0)} {um(0)} ;",
        f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
        f"  SYMMETRY {SYMMETRY} ;",
    ]

    # pins
    for name, direction, use in pins:
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, _, _ in METALS:
            if layer in ports[name]:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        {_shape(polygon, um)}" for polygon in _pieces(ports[name][layer])]
        lines += ["    END", f"  END {name}"]

    # obstructions
    lines.append("  OBS")
    for layer, _, _ in METALS:
        covered = db.Region()
        for shapes in ports.values():
            covered += shapes.get(layer, db.Region())
        rest = metal[layer] - covered
        if not rest.is_empty():
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      {_shape(polygon, um)}" for polygon in _pieces(rest)]
    lines += ["  END", f"END {record.cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(record, gds, folder, command):
    """Write FOLDER/CELL.lef, once the whole abstract is made."""
    text = abstract(record, gds, command)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{record.cell}.lef"
    path.write_text(text)
    return path
