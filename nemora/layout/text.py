# ------------------------------------------------------------------------------
# text.py : a text drawing of a plan, with the gate share of each group
# ------------------------------------------------------------------------------

from .. import record as records
from .geometry import LayoutError, RING
from .plan import blocks_of

SCALE = 1000    # nm a character


def gate_of(instances, tiled):
    """um2 of W L over the record's instances drawn in a row's or a block's tiles."""
    names = [cell.name for tile in tiled.tiles for cell in tile.cells]
    return sum(instances[name].w * instances[name].l for name in names if name in instances)


def _channel(channel, left, right):
    return (f"channel, {channel.count} track{'s' if channel.count != 1 else ''}", left, channel.low, right, channel.high,
            0.0)


def _columns(a, b, x0, width):
    """Character columns of the span a to b nm, from x0."""
    return range(max(0, (a - x0) // SCALE), min(width, (b - x0 + SCALE - 1) // SCALE))


def groups(drawn, design):
    """[(name, x0, y0, x1, y1 nm, gate um2)] of each row, block and channel of a plan, from the top down.
    A row's box runs from its first Activ to its last and from its base to its highest shape; a block's
    from its first column to its last shape and from its base to its tallest column; a channel's across the
    ring's inside."""
    x0, y0, x1, y1 = drawn.box
    inner = (RING + x0 + 30, x1 - 30 - RING)
    instances = records.instances(design)
    out = []
    channels = drawn.lanes[0::2]
    for k, row in enumerate(drawn.rows):
        # a channel between the rows beside a block starts at the block's right
        left = row.block.right if row.block is not None and k in row.block.rows[1:] else inner[0]
        out.append(_channel(channels[k], left, inner[1]))
        out.append((row.name, row.xs[0], row.base, row.width, row.base + row.top, gate_of(instances, row)))
    out.append(_channel(channels[-1], inner[0], inner[1]))
    for block in blocks_of(drawn.rows):
        out.append((f"{block.name} (turned)", block.x, block.base, block.right, block.base + block.top,
                    gate_of(instances, block)))
    return sorted(out, key=lambda item: (-item[4], -item[2], item[1]))


def drawing(drawn, design):
    """Lines of the text drawing: the box, then each group from the top down with its span in y, a bar of its
    span in x at one character a micron, its box and its gate share."""
    if not drawn.rows:
        raise LayoutError("the plan has no rows to draw")
    x0, y0, x1, y1 = drawn.box
    width = (x1 - x0) // SCALE + 1
    found = groups(drawn, design)
    gate = sum(item[5] for item in found)
    blocks = [(block.x, block.base, block.right, block.base + block.top) for block in blocks_of(drawn.rows)]
    out = [f"{design.cell}: box {(x1 - x0) / 1000:.2f} x {(y1 - y0) / 1000:.2f} um = {drawn.area_um2:.1f} um2, gate "
           f"{gate:.1f} um2, share {100 * gate / drawn.area_um2:.1f} %",
           f"{'y um':>13}  {'group':38}{'x, one character a micron':{width}}  {'box um2':>8}  {'gate um2':>8}  {'share':>6}"]
    for name, a, low, b, high, part in found:
        bar = [" "] * width
        for x in _columns(a, b, x0, width):
            bar[x] = "-" if name.startswith("channel") else "#"
        # a block beside this line's span shows as a column of bars
        for bx0, by0, bx1, by1 in blocks:
            if (a, low, b, high) != (bx0, by0, bx1, by1) and low < by1 and high > by0:
                for x in _columns(bx0, bx1, x0, width):
                    bar[x] = "|"
        box = (b - a) * (high - low) / 1e6
        gate_text, share = (f"{part:8.1f}", f"{100 * part / box:5.1f}%") if part else ("", "")
        out.append(f"{low / 1000:6.2f}-{high / 1000:6.2f}  {name[:37]:38}{''.join(bar)}  {box:8.1f}  "
                   f"{gate_text:>8}  {share:>6}".rstrip())
    return out
