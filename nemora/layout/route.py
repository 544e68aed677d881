# ------------------------------------------------------------------------------
# route.py : channel and over-row tracks, and Metal3 columns
# ------------------------------------------------------------------------------

from collections import defaultdict
from dataclasses import dataclass, field

from .geometry import (CHANNEL_EDGE, LANDING, LANDING_W, COLUMN_PITCH, COLUMN_W, OVER_LOW, RING, SEGMENT_GAP, STUB, STUB_CLEAR, TRACK_MIN,
                       TRACK_PITCH, TRACK_W, VIA, VIA_END, LayoutError, Rect, snap)


@dataclass
class Channel:
    """Metal2 tracks between two rows, reached by Metal1 stubs."""
    low: int                    # top of the row below, or of the ring
    high: int                   # base of the row above, or the ring
    up: list = field(default_factory=list)      # stubs rising from below
    down: list = field(default_factory=list)    # stubs falling from above
    tracks: dict = field(default_factory=dict)  # net: track index
    spans: dict = field(default_factory=dict)   # net: (x0, x1)
    count: int = 0

    vias = ()

    def track_y(self, index):
        return self.low + CHANNEL_EDGE + index * TRACK_PITCH

    @property
    def needed(self):
        return 2 * CHANNEL_EDGE + max(self.count - 1, 0) * TRACK_PITCH


@dataclass
class Over:
    """Metal2 tracks over a row's own sources and drains, reached by a via on each column."""
    name: str
    base: int = 0
    vias: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    count: int = 0

    up = down = ()

    def track_y(self, index):
        return self.base + OVER_LOW + index * TRACK_PITCH


def capacity(reach):
    """Highest track index whose via lies inside a column of this height."""
    return (reach - 2 * OVER_LOW) // TRACK_PITCH


# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

def slide_gates(channel):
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


def _spans(points, columns):
    nets = defaultdict(list)
    for stub in points:
        nets[stub.net].append(stub.x)
    for net, x in columns.items():
        if net in nets:
            nets[net].append(x)
    spans = {}
    for net, xs in nets.items():
        x0, x1 = min(xs) - VIA_END, max(xs) + VIA_END
        if x1 - x0 < TRACK_MIN:
            middle = snap((x0 + x1) / 2)
            x0, x1 = middle - TRACK_MIN // 2, middle + TRACK_MIN // 2
        spans[net] = (x0, x1)
    return spans


def order_tracks(channel, columns):
    """Constrained left-edge packing: each net one track, lower stubs below upper stubs that they pass."""
    spans = _spans(channel.up + channel.down, columns)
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


class Crowded(LayoutError):
    """A net that finds no track over its row."""

    def __init__(self, lane, net):
        super().__init__(f"row {lane.name} has no track over its columns for net {net}")
        self.net = net


def order_over(lane, columns, spill=False):
    """First-fit packing of a row's nets onto the tracks that its columns can carry, the
    nets that end first placed first. With spill, returns the nets that found no track
    instead of failing, and leaves them out."""
    spans = _spans(lane.vias, columns)
    caps = {}
    for via in lane.vias:
        caps[via.net] = min(caps.get(via.net, capacity(via.reach)), capacity(via.reach))
    taken = defaultdict(list)   # track: [(x0, x1)]
    tracks, left = {}, []
    for net in sorted(spans, key=lambda one: (caps[one], spans[one][1], one)):
        x0, x1 = spans[net]
        for index in range(caps[net] + 1):
            if all(x0 >= other[1] + SEGMENT_GAP or x1 + SEGMENT_GAP <= other[0] for other in taken[index]):
                tracks[net] = index
                taken[index].append((x0, x1))
                break
        else:
            if not spill:
                raise Crowded(lane, net)
            left.append(net)
    lane.tracks, lane.spans, lane.count = tracks, {net: spans[net] for net in tracks}, (max(tracks.values()) + 1 if tracks else 0)
    return left


def place_columns(lanes, spots):
    """One Metal3 column for each net that reaches more than one lane."""
    reach = defaultdict(list)
    for k, lane in enumerate(lanes):
        for net in {stub.net for stub in [*lane.up, *lane.down, *lane.vias]}:
            reach[net].append(k)
    columns, taken = {}, []   # taken: (x, first lane, last lane)
    for net in sorted((net for net in reach if len(reach[net]) > 1), key=lambda net: (-(max(reach[net]) - min(reach[net])), net)):
        first, last = min(reach[net]), max(reach[net])
        xs = sorted(spots[net])
        wanted = xs[len(xs) // 2]
        for step in range(0, 4000):
            found = None
            for x in (wanted + step * 10, wanted - step * 10):
                # columns that share an x keep a lane between their ends
                if all(abs(x - other) >= COLUMN_PITCH or last < low - 1 or first > high + 1 for other, low, high in taken):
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
# Drawing
# ------------------------------------------------------------------------------

def draw(out, lanes, bases, columns, reach):
    """Stubs, vias, tracks and columns of every lane. bases[k] is the row base under
    channel k's upper stubs' sources, or the ring's top."""
    for k, lane in enumerate(lanes):
        for stub in lane.up:
            y = lane.track_y(lane.tracks[stub.net])
            if stub.owner == "ring":
                y0 = lane.low - RING
            else:
                y0 = (stub.block.base if stub.block is not None else bases[k]) + stub.y
            _stub(out, stub.x, y0, y + VIA_END, y)
        for stub in lane.down:
            y = lane.track_y(lane.tracks[stub.net])
            y1 = (lane.high + stub.y) if stub.owner != "ring" else lane.high + RING
            _stub(out, stub.x, y - VIA_END, y1, y)
        for via in lane.vias:
            # the PCell's column Metal1 is only as wide as its contacts, narrower than a via
            y = lane.track_y(lane.tracks[via.net])
            out.rects.append(Rect("Metal1", via.x - LANDING_W // 2, y - VIA // 2 - LANDING, via.x + LANDING_W // 2, y + VIA // 2 + LANDING))
            out.rects.append(Rect("Via1", via.x - VIA // 2, y - VIA // 2, via.x + VIA // 2, y + VIA // 2))
        for net, index in lane.tracks.items():
            x0, x1 = lane.spans[net]
            y = lane.track_y(index)
            out.rects.append(Rect("Metal2", x0, y - TRACK_W // 2, x1, y + TRACK_W // 2))
    for net, x in columns.items():
        ys = [lane.track_y(lane.tracks[net]) for k, lane in enumerate(lanes) if k in reach[net]]
        out.rects.append(Rect("Metal3", x - COLUMN_W // 2, min(ys) - VIA_END, x + COLUMN_W // 2, max(ys) + VIA_END))
        for y in ys:
            out.rects.append(Rect("Via2", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))


def _stub(out, x, y0, y1, y):
    out.rects.append(Rect("Metal1", x - STUB // 2, y0, x + STUB // 2, y1))
    out.rects.append(Rect("Via1", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))
