# ------------------------------------------------------------------------------
# geometry.py : shapes, tiles and drawing rules, in nm
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

# ------------------------------------------------------------------------------
# Geometry of the kit's nmosHV and pmosHV PCells (nm, origin at Activ lower left)
# ------------------------------------------------------------------------------

CONT_EDGE    = 150    # first contact column centre from the Activ edge
CONT_EXTRA   = 380    # contact column pitch is L + CONT_EXTRA
GATE_START   = 340    # first poly finger from the Activ edge
ACTIV_ENDS   = 300    # Activ width is ng * (L + CONT_EXTRA) + ACTIV_ENDS
COLUMN       = 300    # Activ width of one contacted source or drain column
COLUMN_M1    = (70, 230)   # the column's Metal1, as wide as its contacts, from the column's left edge
PRIVATE_M1   = 200    # half width of the Metal1 of a column with no wire, for the area rule

# gate strap above the fingers, own drawing
BAR_LOW      = 100    # poly bar bottom above the Activ top
BAR_HIGH     = 480
GCONT_LOW    = 250    # gate contact above the Activ top
GCONT_HIGH   = 410
PAD_LOW      = 200    # Metal1 gate pad above the Activ top
PAD_HIGH     = 460
CONT         = 160

# two PCells of unequal finger width meet on a widened middle diffusion: the second
# starts this far past the first one's end, which keeps their contact columns apart
JOIN_GAP     = 40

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
OVER_LOW     = 150    # lowest via centre above the Activ bottom on a source or drain column
LANDING      = 50     # Metal1 end beyond a via on a column
LANDING_W    = 340    # Metal1 landing width, which meets the least area on a 0.3 um column

# placement
DEVICE_GAP   = 220    # Activ to Activ inside a row
TAP_H        = 600    # height of the n-well's tap line, which gives its nBuLay the least width
EDGE         = 1000   # ring inner edge to the first Activ of a pMOS row, clear of its n-well
EDGE_N       = 600    # the same for an nMOS row, whose own thick oxide must clear the ring
RING         = 300    # ptap ring width
RING_GAP     = 200    # corner gap of the ring bars, filled with plain Activ and Metal1
CHANNEL_EDGE = 350    # row edge to the nearest track centre
WELL_SPACE   = 1300   # nMOS Activ to pMOS Activ across the n-well edge
TGO_INSET    = 300    # ThickGateOx edge inside the ring's inner edge
NWELL_OVER   = 620    # n-well over the tap line and the pMOS Activ
DUMMY_L      = 0.45   # um, longest dummy gate
WELL_TO_RING = 400    # n-well to the substrate ring
FIRST_CHANNEL = 900   # ring to the first row, clear of the PCells' own ThickGateOx

# turned devices: a PCell rotated a quarter turn, its gate length along y, drawn as a
# column with its gate strap on its left; a block of such columns sits at the left of
# a group of rows
TURN_ACTIV   = 480    # column origin to its Activ: the strap, then the strap's gap to the Activ
TURN_PAD     = (20, 280)    # its gate pad's Metal1 in x, over the strap
TURN_CAP     = 180    # the rotated gate's end cap past the Activ
TURN_SPACE   = 180    # the least poly space from one column's end cap to the next column's strap
BLOCK_GAP    = 400    # a block's rightmost shape to the Activ of the rows beside it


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
    turns: int = 0      # quarter turns anticlockwise about the origin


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
    reach: int = 0    # height of a source or drain column's Metal1 above the row base
    block: object = None   # a block's stub rises from that block's base, not from the row under its channel


@dataclass
class Tile:
    name: str
    kind: str           # n, p or tap
    width: int          # Activ width
    height: int         # Activ height of the tallest finger
    cells: list = field(default_factory=list)
    rects: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    top: int = 0        # highest drawn point above the Activ bottom


def snap(value_nm):
    """The nearest point of the kit's 5 nm drawing grid."""
    return int(round(value_nm / 5)) * 5


def nm(value_um):
    return int(round(value_um * 1000))


def um_text(value_nm):
    return f"{value_nm / 1000:g}u"
