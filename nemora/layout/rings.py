# ------------------------------------------------------------------------------
# rings.py : substrate guard ring, n-well and thick oxide
# ------------------------------------------------------------------------------

from .geometry import NWELL_OVER, RING, RING_GAP, TGO_INSET, Cell, Rect, um_text


def ring(out, inner_right, inner_top):
    """A closed ptap ring: four ptap1 bars, and plain Activ and Metal1 across the corner gaps."""
    outer_right, outer_top = inner_right + RING, inner_top + RING
    long_x, long_y = outer_right, inner_top - 2 * RING_GAP
    out.cells.append(Cell("ptap1", {"w": um_text(long_x), "l": um_text(RING)}, 0, 0, "ring_bottom"))
    out.cells.append(Cell("ptap1", {"w": um_text(long_x), "l": um_text(RING)}, 0, inner_top, "ring_top"))
    out.cells.append(Cell("ptap1", {"w": um_text(RING), "l": um_text(long_y - RING)}, 0, RING + RING_GAP, "ring_left"))
    out.cells.append(Cell("ptap1", {"w": um_text(RING), "l": um_text(long_y - RING)}, inner_right, RING + RING_GAP, "ring_right"))
    for x in (0, inner_right):
        for y0, y1 in ((RING, RING + RING_GAP), (inner_top - RING_GAP, inner_top)):
            out.rects.append(Rect("Activ", x, y0 - 10, x + RING, y1 + 10))
            out.rects.append(Rect("pSD", x - 30, y0 - 10, x + RING + 30, y1 + 10))
    for x0, y0, x1, y1 in ((0, 0, outer_right, RING), (0, inner_top, outer_right, outer_top),
                           (0, 0, RING, outer_top), (inner_right, 0, outer_right, outer_top)):
        out.rects.append(Rect("Metal1", x0 + 20, y0 + 20, x1 - 20, y1 - 20))
    out.rects.append(Rect("ThickGateOx", RING + TGO_INSET, RING + TGO_INSET, inner_right - TGO_INSET, inner_top - TGO_INSET))
    out.box = (-30, -30, outer_right + 30, outer_top + 30)


def well(out, rows):
    """One n-well over every pMOS row and the tap line."""
    inside = [row for row in rows if row.kind in ("p", "tap")]
    if not inside:
        return
    low = min(row.base for row in inside) - NWELL_OVER
    high = max(row.base + row.height for row in inside) + NWELL_OVER
    out.well = (min(row.xs[0] for row in inside) - NWELL_OVER, low, max(row.width for row in inside) + NWELL_OVER, high)
    out.rects.append(Rect("NWell", *out.well))
