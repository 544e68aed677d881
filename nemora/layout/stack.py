# ------------------------------------------------------------------------------
# stack.py : diffusion chains of kit PCells and shared stacks
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from .. import kit
from .geometry import (ACTIV_ENDS, BAR_HIGH, BAR_LOW, COLUMN, COLUMN_M1, CONT, CONT_EDGE, CONT_EXTRA, DEVICE_GAP, DUMMY_L,
                       GATE_START, GCONT_HIGH, GCONT_LOW, JOIN_GAP, PAD_HIGH, PAD_LOW, PRIVATE_M1, STUB, STUB_INTO, TAP_H,
                       TURN_ACTIV, TURN_CAP, TURN_PAD, Cell, LANDING_W, LayoutError, Rect, Terminal, Tile, nm, snap, um_text)


@dataclass
class Piece:
    """One PCell of a chain: a device instance of the record."""
    name: str
    model: str
    nets: dict
    w: float
    l: float
    ng: int
    # set by the chain that places it
    x: int = 0
    flipped: bool = False
    shared: bool = False    # meets the piece before it on one column

    @property
    def kind(self):
        return kit.MODELS[self.model]["kind"]

    @property
    def finger(self):
        return nm(self.w / self.ng)

    @property
    def width(self):
        return self.ng * (nm(self.l) + CONT_EXTRA) + ACTIV_ENDS

    def columns(self, flipped):
        """Nets of the source and drain columns, left to right."""
        first, second = ("d", "s") if flipped else ("s", "d")
        return [self.nets[first if k % 2 == 0 else second] for k in range(self.ng + 1)]


def piece_of(name, device):
    return Piece(name, device.model, dict(device.nets), device.w, device.l, device.ng)


# ------------------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------------------

def _orientation(piece, before, after):
    """Flip of a piece so that it meets the piece before on one net, or else the piece after."""
    choices = (False, True)
    if before is not None:
        for flipped in choices:
            if piece.columns(flipped)[0] == before:
                return flipped
    if after is not None:
        ends = {after.columns(False)[0], after.columns(False)[-1]}
        for flipped in choices:
            if piece.columns(flipped)[-1] in ends:
                return flipped
    return False


def _strap(tile, piece, x, tie=None):
    """Gate strap above the fingers of one PCell, and the stub point of its gate; a
    diode's gate is instead joined in Metal1 to its drain column at index tie."""
    finger, length = piece.finger, nm(piece.l)
    pitch = length + CONT_EXTRA
    first, last = x + GATE_START, x + GATE_START + (piece.ng - 1) * pitch + length
    tile.rects.append(Rect("GatPoly", first, finger + BAR_LOW, last, finger + BAR_HIGH))
    centres = [snap(x + GATE_START + length / 2 + k * pitch) for k in range(piece.ng)]
    for centre in centres:
        tile.rects.append(Rect("Cont", centre - CONT // 2, finger + GCONT_LOW, centre + CONT // 2, finger + GCONT_HIGH))
    # the pad runs the whole strap, so that the stub may land anywhere on it
    tile.rects.append(Rect("Metal1", first, finger + PAD_LOW, last, finger + PAD_HIGH))
    tile.top = max(tile.top, finger + BAR_HIGH)
    if tie is not None:
        centre = x + CONT_EDGE + tie * pitch
        tile.rects.append(Rect("Metal1", centre - CONT // 2, finger - STUB_INTO, centre + CONT // 2, finger + PAD_HIGH))
        tile.rects.append(Rect("Metal1", min(centre - CONT // 2, first), finger + PAD_LOW, max(centre + CONT // 2, last),
                               finger + PAD_HIGH))
        return
    low, high = first + STUB // 2, last - STUB // 2
    middle = centres[len(centres) // 2]
    tile.terminals.append(Terminal(piece.nets["g"], middle, finger + PAD_LOW, True, min(low, middle), max(high, middle),
                                   piece.name))


def _tie(piece, nets, joined_left, joined_right):
    """Index of a column of the gate's net whose neighbours are the piece's own gates or
    nothing, where a diode's gate can reach down to it; None if there is none."""
    for column, net in enumerate(nets):
        if net != piece.nets["g"]:
            continue
        if (column == 0 and joined_left) or (column == len(nets) - 1 and joined_right):
            continue
        return column
    return None


def chain(name, pieces, ends=None, keep=()):
    """A row of PCells on one diffusion where neighbours meet on a net: equal fingers share
    one contacted column, unequal ones a widened column of both contact rows. A net whose
    only terminals are the two sides of one shared column (a stack's middle) gets no wire.

    ends is {net: set of (instance, terminal)} over the cell; keep names nets always wired."""
    if not pieces:
        raise LayoutError(f"chain {name} holds no device")
    kinds = {piece.kind for piece in pieces}
    if len(kinds) != 1:
        raise LayoutError(f"chain {name} mixes nMOS and pMOS devices")
    tile = Tile(name, kinds.pop(), 0, max(piece.finger for piece in pieces))
    ends = ends or {}
    x, before = 0, None
    for k, piece in enumerate(pieces):
        after = pieces[k + 1] if k + 1 < len(pieces) else None
        end_net = before.columns(before.flipped)[-1] if before else None
        flipped = _orientation(piece, end_net, after)
        nets = piece.columns(flipped)
        shared = before is not None and end_net == nets[0]
        if before is None:
            x = 0
        elif not shared:
            x = before.x + before.width + DEVICE_GAP
        elif before.finger == piece.finger:
            x = before.x + before.width - COLUMN
        else:
            x = before.x + before.width + JOIN_GAP
            _join(tile, before, piece, x)
        if shared and _private(nets[0], before, piece, ends, keep):
            centre = before.x + before.width - COLUMN + CONT_EDGE
            _drop_column(tile, nets[0], centre)
            # a lone narrow column is under Metal1's least area
            height = min(before.finger, piece.finger)
            tile.rects.append(Rect("Metal1", centre - PRIVATE_M1, 0, centre + PRIVATE_M1, height))
        tile.cells.append(Cell(kit.MODELS[piece.model]["pcell"], {"w": um_text(nm(piece.w)), "l": um_text(nm(piece.l)),
                                                                   "ng": str(piece.ng)}, x, 0, piece.name))
        # source and drain columns
        pitch = nm(piece.l) + CONT_EXTRA
        for column, net in enumerate(nets):
            if column == 0 and shared:
                continue
            tile.terminals.append(Terminal(net, x + CONT_EDGE + column * pitch, STUB_INTO, False, owner=piece.name,
                                           reach=piece.finger))
        piece.x, piece.flipped, piece.shared = x, flipped, shared
        before = piece
    # gate straps, once every neighbour is known
    for k, piece in enumerate(pieces):
        after = pieces[k + 1] if k + 1 < len(pieces) else None
        tie = _tie(piece, piece.columns(piece.flipped), piece.shared, after is not None and after.shared)
        _strap(tile, piece, piece.x, tie)
    tile.width = before.x + before.width
    return tile


def _private(net, before, piece, ends, keep):
    found = ends.get(net)
    if net in keep or not found:
        return False
    return found <= {(before.name, "d"), (before.name, "s"), (piece.name, "d"), (piece.name, "s")} and \
        {one for one, _ in found} == {before.name, piece.name}


def _drop_column(tile, net, x):
    tile.terminals = [one for one in tile.terminals if not (one.net == net and one.x == x and not one.up)]


def _join(tile, before, piece, x):
    """Activ and Metal1 across the gap between two contact columns of unequal height."""
    end = before.x + before.width
    height = min(before.finger, piece.finger)
    tile.rects.append(Rect("Activ", end - COLUMN // 2, 0, x + COLUMN // 2, height))
    tile.rects.append(Rect("Metal1", end - COLUMN + COLUMN_M1[0], 0, x + COLUMN_M1[1], height))


# ------------------------------------------------------------------------------
# Single tiles
# ------------------------------------------------------------------------------

def dummy(name, neighbour, rail, side, wired=True, bridged=False):
    """One gate of the neighbour's finger width, at most DUMMY_L long, its gate and both
    columns joined in Metal1 above the Activ. Its outer column is its one terminal on the
    rail; none where the row ties it to the ring, or where bridged joins its inner
    column to the neighbour's outer column, which lies on the rail."""
    finger_um = neighbour.finger / 1000
    piece = Piece(name, neighbour.model, dict.fromkeys("dgsb", rail), finger_um, min(neighbour.l, DUMMY_L), 1)
    tile = chain(name, [piece])
    outer = CONT_EDGE if side == "left" else tile.width - CONT_EDGE
    tile.terminals = [one for one in tile.terminals if not one.up and one.x == outer and wired and not bridged]
    finger = piece.finger
    for centre in (CONT_EDGE, tile.width - CONT_EDGE):
        tile.rects.append(Rect("Metal1", centre - CONT // 2, finger - STUB_INTO, centre + CONT // 2, finger + PAD_HIGH))
    tile.rects.append(Rect("Metal1", CONT_EDGE - CONT // 2, finger + PAD_LOW, tile.width - CONT_EDGE + CONT // 2, finger + PAD_HIGH))
    if bridged:
        # Metal1 across the gap, as high as the shorter column
        height = min(finger, neighbour.finger)
        if side == "left":
            tile.rects.append(Rect("Metal1", tile.width - CONT_EDGE - CONT // 2, 0,
                                   tile.width + DEVICE_GAP + CONT_EDGE + LANDING_W // 2, height))
        else:
            tile.rects.append(Rect("Metal1", -DEVICE_GAP - CONT_EDGE - LANDING_W // 2, 0, CONT_EDGE + CONT // 2, height))
    return tile


def ntap_line(name, width, net):
    """One ntap1 bar, the n-well's tie to its rail."""
    tile = Tile(name, "tap", width, TAP_H)
    tile.cells.append(Cell("ntap1", {"w": um_text(width), "l": um_text(TAP_H)}, 0, 0, name))
    # the PCell centres its Metal1 in the tap
    tile.terminals.append(Terminal(net, snap(width / 2), TAP_H // 2, False, snap(width / 2) - 2000, snap(width / 2) + 2000, name,
                                   reach=TAP_H))
    tile.top = TAP_H
    return tile


# ------------------------------------------------------------------------------
# Turned columns
# ------------------------------------------------------------------------------
# A column is one single-finger PCell turned a quarter turn anticlockwise, so that
# its gate length runs up the column: its source or drain contact lies at the
# bottom and the other at the top, and its own gate strap runs along its left side.
# In the column's frame the strap is at x 0 to BAR_HIGH - BAR_LOW, the Activ from
# TURN_ACTIV for the finger's width, and the gate's end cap TURN_CAP past it; the
# contacts' Metal1 is the PCell's own.

def column_ends(piece, drain_below=False):
    """Nets at the bottom and the top of a turned piece: its source at the bottom, or its drain where asked."""
    bottom, top = ("d", "s") if drain_below else ("s", "d")
    return piece.nets[bottom], piece.nets[top]


def column_width(finger):
    """nm from a column's strap to the end cap of its gate, for a finger of that width."""
    return TURN_ACTIV + finger + TURN_CAP


def _column(name, piece, gate_top=True, gate_net=None):
    """The tile of one turned piece, as tall as its Activ's length in y."""
    if piece.ng != 1:
        raise LayoutError(f"{piece.name} has {piece.ng} fingers; a turned column holds one")
    length, finger = nm(piece.l), piece.finger
    tile = Tile(name, piece.kind, column_width(finger), piece.width)
    origin = TURN_ACTIV + finger      # the rotated PCell's origin, at the Activ's right edge
    tile.cells.append(Cell(kit.MODELS[piece.model]["pcell"], {"w": um_text(finger), "l": um_text(length), "ng": "1"},
                           origin, 0, piece.name, turns=1))
    # the strap, the gate contact at the middle of the gate and the pad along it
    first, last = GATE_START, GATE_START + length
    tile.rects.append(Rect("GatPoly", origin - finger - BAR_HIGH, first, origin - finger - BAR_LOW, last))
    middle = snap(GATE_START + length / 2)
    tile.rects.append(Rect("Cont", origin - finger - GCONT_HIGH, middle - CONT // 2, origin - finger - GCONT_LOW,
                           middle + CONT // 2))
    tile.rects.append(Rect("Metal1", TURN_PAD[0], first, TURN_PAD[1], last))
    centre = snap((TURN_PAD[0] + TURN_PAD[1]) / 2)
    if gate_net is not None:
        tile.terminals.append(Terminal(gate_net, centre, last - STUB_INTO if gate_top else first + STUB_INTO, gate_top,
                                       owner=piece.name))
    tile.top = tile.height
    return tile


def turned(name, piece, gate_top=True, drain_below=False):
    """One turned column: its source or drain stubs fall to the channel below from the bottom contact and
    rise to the channel above from the top one, and its gate stub leaves the pad at the top or the bottom."""
    tile = _column(name, piece, gate_top, piece.nets["g"])
    bottom, top = column_ends(piece, drain_below)
    x = snap(TURN_ACTIV + piece.finger / 2)
    tile.terminals.append(Terminal(bottom, x, CONT_EDGE + CONT // 2, False, owner=piece.name))
    tile.terminals.append(Terminal(top, x, tile.height - CONT_EDGE - CONT // 2, True, owner=piece.name))
    piece.flipped = drain_below
    return tile


def turned_dummy(name, neighbour, rail):
    """A turned column of the neighbour's length with its gate and both ends joined in Metal1 to one stub
    that falls to the rail in the channel below."""
    piece = Piece(name, neighbour.model, dict.fromkeys("dgsb", rail), neighbour.finger / 1000, neighbour.l, 1)
    tile = _column(name, piece)
    height = tile.height
    low, high = CONT_EDGE - CONT // 2, CONT_EDGE + CONT // 2
    right = TURN_ACTIV + piece.finger
    tile.rects.append(Rect("Metal1", TURN_PAD[0], low, TURN_PAD[1], height - low))
    tile.rects.append(Rect("Metal1", TURN_PAD[0], low, right, high))
    tile.rects.append(Rect("Metal1", TURN_PAD[0], height - high, right, height - low))
    tile.terminals.append(Terminal(rail, snap(TURN_ACTIV + piece.finger / 2), high, False, owner=name))
    return tile
