# ------------------------------------------------------------------------------
# array.py : interleaved common-centroid finger arrays
# ------------------------------------------------------------------------------

from .geometry import LayoutError


def interleave(sequence, fingers):
    """Rows of a common-centroid array: row k holds finger k of every unit of the sequence,
    in order on even rows and reversed on odd rows.

    Each unit then has one finger in every row, so its centroid lies on the array's
    middle row, and as many fingers run forwards as backwards, so it lies on the middle
    column too. An odd finger count leaves one row unpaired."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise LayoutError(f"a common-centroid array needs an even finger count of 2 or more, not {fingers!r}")
    if not sequence or len(set(sequence)) != len(sequence):
        raise LayoutError(f"an array's units must be named once each, not {list(sequence)!r}")
    return [list(sequence) if k % 2 == 0 else list(reversed(sequence)) for k in range(fingers)]


def centroids(rows):
    """{unit: (column, row)} centroid of each unit's fingers, in unit slots."""
    found = {}
    for y, row in enumerate(rows):
        for x, unit in enumerate(row):
            found.setdefault(unit, []).append((x, y))
    return {unit: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
            for unit, spots in found.items()}


def gradient_error(rows, weights, slope_x, slope_y):
    """Sum over units of weight times the mean linear gradient seen by the unit's fingers,
    taken about the array's centre; zero for a common-centroid array."""
    height, width = len(rows), max(len(row) for row in rows)
    centre = ((width - 1) / 2, (height - 1) / 2)
    total = 0.0
    for unit, (x, y) in centroids(rows).items():
        total += weights.get(unit, 0.0) * (slope_x * (x - centre[0]) + slope_y * (y - centre[1]))
    return total


# ------------------------------------------------------------------------------
# Centroids of a drawn plan
# ------------------------------------------------------------------------------

def gate_centre(cell):
    """(x, y) nm of the middle of a transistor PCell's gates, as placed, with its quarter turns."""
    from .geometry import CONT_EXTRA, GATE_START, nm

    try:
        width, length, fingers = nm(float(cell.params["w"][:-1])), nm(float(cell.params["l"][:-1])), int(cell.params["ng"])
    except (KeyError, ValueError) as error:
        raise LayoutError(f"{cell.name} is no transistor PCell with w, l and ng: {error}") from None
    x = GATE_START + ((fingers - 1) * (length + CONT_EXTRA) + length) / 2
    y = width / fingers / 2
    for _ in range(cell.turns % 4):
        x, y = -y, x
    return cell.x + x, cell.y + y


def drawn_centroids(cells, members):
    """{member: (x, y)} nm, the mean gate centre of each member's instances among a plan's cells;
    members is {member: [instance names]}."""
    placed = {cell.name: cell for cell in cells}
    found = {}
    for member, names in members.items():
        if not names:
            raise LayoutError(f"{member} names no instance")
        if missing := [name for name in names if name not in placed]:
            raise LayoutError(f"{', '.join(missing)} of {member} is not drawn")
        spots = [gate_centre(placed[name]) for name in names]
        found[member] = (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
    return found


def centroid_spread(cells, members):
    """nm, the largest distance between the centroids of two members of a group."""
    found = list(drawn_centroids(cells, members).values())
    if len(found) < 2:
        raise LayoutError("a common-centroid group needs two members or more")
    return max(((ax - bx) ** 2 + (ay - by) ** 2) ** 0.5 for k, (ax, ay) in enumerate(found) for bx, by in found[k + 1:])
