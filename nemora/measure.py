# ------------------------------------------------------------------------------
# measure.py : figures of the profile, step and asym benches
# ------------------------------------------------------------------------------

import math
import os
import statistics
import sys
from pathlib import Path

# files that the benches write in their run folder
PROFILE_FILE = "profile.dat"
STEP_FILE    = "step.dat"
ASYM_FILES   = {"high": "asym_high.dat", "low": "asym_low.dat"}

# columns that each file must hold
PROFILE_COLUMNS = ("dv", "iout", "idd", "nref")
SINE_COLUMNS    = ("dv", "iout", "idd")
SINE_FILE       = "sine.dat"
STEP_COLUMNS    = ("time", "dv", "iout")

OUTER_V        = 0.8      # DC level from |dV| at or above this
OUTER_POINTS   = 10       # least samples in each outer band
MIN_POINTS     = 200      # least samples in the read part of a profile
VOID_PCT       = 1.0      # largest move of the replica output
SETTLE_BAND    = 0.01     # settled within this part of the change
MIN_HOLD       = 20       # least samples on one level of the step bench
MIN_CHANGE_A   = 1e-12    # least change of iout that a step can be timed by
TAIL_FROM      = 0.8      # part of a hold after which the tail drift is read
COUNTED        = 0.05     # a step counts when it moves iout by this part of the centre peak

# The step bench's levels of dV in half steps: the whole steps out to 6 and back,
# the half steps out to 6.5 and back, then far out for the DC level. Each move of
# two half steps is a step of the settling row.
STEP_PATTERN = (0, 2, 4, 6, 8, 10, 12, 10, 8, 6, 4, 2, 0, 1, 3, 5, 7, 9, 11, 13, 11, 9, 7, 5, 3, 1, 20)
LEAST_LOBE     = 0.01     # least lobe of a sine sweep, as a part of the other


class MeasureError(Exception):
    """Data that give no figure."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_table(path, columns):
    """{column: [values]} of a wrdata file with a header line of vector names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: no such data file in {path.parent}")
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path.name}: cannot be read ({error})") from None
    if not lines:
        raise MeasureError(f"{path.name}: the file is empty")

    names = [name.lower() for name in lines[0]]
    if missing := [name for name in columns if name not in names]:
        raise MeasureError(f"{path.name}: no column {', '.join(missing)} in the header ({' '.join(lines[0])})")

    table = {name: [] for name in columns}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path.name} line {number}: {len(words)} fields where the header names {len(names)}")
        for name in columns:
            word = words[names.index(name)]
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path.name} line {number}: {name} is '{word}', not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path.name} line {number}: {name} is {word}")
            table[name].append(value)
    if not table[columns[0]]:
        raise MeasureError(f"{path.name}: the file holds a header and no data")
    return table


# ------------------------------------------------------------------------------
# Profile
# ------------------------------------------------------------------------------

def read_part(table):
    """The ramp of a profile table: from the last sample of the first level on."""
    dv = table["dv"]
    start = next((i for i in range(1, len(dv)) if dv[i] != dv[0]), None)
    if start is None:
        raise MeasureError("dV never moves, so there is no sweep to read")
    part = {name: values[start - 1:] for name, values in table.items()}

    if len(part["dv"]) < MIN_POINTS:
        raise MeasureError(f"the sweep holds {len(part['dv'])} points, fewer than {MIN_POINTS}")
    for i in range(1, len(part["dv"])):
        if part["dv"][i] < part["dv"][i - 1]:
            raise MeasureError(f"dV falls from {part['dv'][i - 1]:.6g} to {part['dv'][i]:.6g} V, so the sweep is not monotonic")
    for side, inside in (("-", lambda x: x <= -OUTER_V), ("+", lambda x: x >= OUTER_V)):
        if sum(map(inside, part["dv"])) < OUTER_POINTS:
            raise MeasureError(f"fewer than {OUTER_POINTS} points at dV {side}{OUTER_V} V or beyond, so there is no DC level")
    return part


def vertex(x, y):
    """Vertex (x, y) of the parabola through three points."""
    h0, h2 = x[0] - x[1], x[2] - x[1]
    d0, d2 = y[0] - y[1], y[2] - y[1]
    denominator = h0 * h2 * (h2 - h0)
    if denominator == 0:
        return x[1], y[1]
    a = (d2 * h0 - d0 * h2) / denominator
    b = (d0 * h2 * h2 - d2 * h0 * h0) / denominator
    if a >= 0:
        return x[1], y[1]
    return x[1] - b / (2 * a), y[1] - b * b / (4 * a)


def _crossing(x, y, i, j, level):
    """x where y reaches level between samples i and j."""
    if y[j] == y[i]:
        return (x[i] + x[j]) / 2
    return x[i] + (x[j] - x[i]) * (level - y[i]) / (y[j] - y[i])


def profile_figures(table):
    """Figures of one profile sweep, as {name: value}."""
    part = read_part(table)
    dv, iout, idd, nref = (part[name] for name in PROFILE_COLUMNS)
    last = len(dv) - 1

    # replica output
    mean = statistics.fmean(nref)
    if mean == 0:
        raise MeasureError("the replica output sits at 0 V, so the run cannot be judged")
    moved = 100 * (max(nref) - min(nref)) / abs(mean)
    if moved > VOID_PCT:
        raise MeasureError(f"void run, the replica output moved by {moved:.3g} %")

    # dc level
    dc = statistics.median([i for x, i in zip(dv, iout) if abs(x) >= OUTER_V])
    y = [i - dc for i in iout]
    top = max(range(len(y)), key=y.__getitem__)
    figures = {"idd_ua": 1e6 * max(idd), "dc_na": 1e9 * dc}

    # vanished lobe
    if y[top] <= 0:
        return figures | {"centre_na": 1e9 * y[top], "peak_mv": 1e3 * dv[top], "fwhm_mv": 0.0, "surround_pct": 0.0,
                          "fwhm_open": 0, "surround_left_na": 0.0, "surround_right_na": 0.0}

    # centre lobe
    if 0 < top < last:
        peak, centre = vertex(dv[top - 1:top + 2], y[top - 1:top + 2])
    else:
        peak, centre = dv[top], y[top]

    # half height crossings
    # A lobe that stays above half height up to a sweep end is measured to that
    # end, so its width is a least value; fwhm_open counts such sides.
    half, open_sides = centre / 2, 0
    i = top
    while i > 0 and y[i - 1] >= half:
        i -= 1
    if i > 0:
        left = _crossing(dv, y, i - 1, i, half)
    else:
        left, open_sides = dv[0], open_sides + 1
    i = top
    while i < last and y[i + 1] >= half:
        i += 1
    if i < last:
        right = _crossing(dv, y, i, i + 1, half)
    else:
        right, open_sides = dv[last], open_sides + 1

    # surround, outside the zero crossings of the lobe
    low = top
    while low >= 0 and y[low] > 0:
        low -= 1
    high = top
    while high <= last and y[high] > 0:
        high += 1
    sides = (max([0.0] + [-value for value in y[:low + 1]]), max([0.0] + [-value for value in y[high:]]))
    depth = max(sides)

    return figures | {"centre_na": 1e9 * centre, "peak_mv": 1e3 * peak, "fwhm_mv": 1e3 * (right - left),
                      "surround_pct": 100 * depth / centre, "fwhm_open": open_sides,
                      "surround_left_na": 1e9 * sides[0], "surround_right_na": 1e9 * sides[1]}


# ------------------------------------------------------------------------------
# Sine profile
# ------------------------------------------------------------------------------

def _lobe(dv, y, top, name):
    """(height, position, width at half height) of the lobe whose extreme is sample top, y signed towards it."""
    last = len(dv) - 1
    if 0 < top < last:
        position, height = vertex(dv[top - 1:top + 2], y[top - 1:top + 2])
    else:
        raise MeasureError(f"the {name} lobe peaks at an end of the sweep")
    half = height / 2
    i = top
    while i > 0 and y[i - 1] >= half:
        i -= 1
    j = top
    while j < last and y[j + 1] >= half:
        j += 1
    if i == 0 or j == last:
        raise MeasureError(f"the {name} lobe does not fall to half its height before an end of the sweep")
    return height, position, _crossing(dv, y, j, j + 1, half) - _crossing(dv, y, i - 1, i, half)


def sine_figures(table):
    """Figures of one sweep of the sine cell: each lobe's height above or depth below the DC level,
    its position and width at half height, the zero crossing between the lobes and the supply current."""
    part = read_part(table)
    dv, iout, idd = part["dv"], part["iout"], part["idd"]

    dc = statistics.median([i for x, i in zip(dv, iout) if abs(x) >= OUTER_V])
    y = [i - dc for i in iout]
    top = max(range(len(y)), key=y.__getitem__)
    bottom = min(range(len(y)), key=y.__getitem__)
    if y[top] <= 0 or y[bottom] >= 0 or min(y[top], -y[bottom]) < LEAST_LOBE * max(y[top], -y[bottom]):
        raise MeasureError("the output does not swing both ways about its DC level, so there are no two lobes")
    positive = _lobe(dv, y, top, "positive")
    negative = _lobe(dv, [-value for value in y], bottom, "negative")

    # the zero crossing between the lobes, the steepest one where noise gives several
    low, high = sorted((top, bottom))
    crossings = [i for i in range(low, high) if (y[i] > 0) != (y[i + 1] > 0)]
    if not crossings:
        raise MeasureError("the output never crosses its DC level between the lobes")
    i = max(crossings, key=lambda k: abs(y[k + 1] - y[k]))
    zero = _crossing(dv, y, i, i + 1, 0.0)

    return {"idd_ua": 1e6 * max(idd), "dc_na": 1e9 * dc, "zero_mv": 1e3 * zero,
            "positive_na": 1e9 * positive[0], "positive_mv": 1e3 * positive[1], "positive_fwhm_mv": 1e3 * positive[2],
            "negative_na": 1e9 * negative[0], "negative_mv": 1e3 * negative[1], "negative_fwhm_mv": 1e3 * negative[2]}


# ------------------------------------------------------------------------------
# Step
# ------------------------------------------------------------------------------

def levels(dv):
    """(first, last) sample of every level of dV held for MIN_HOLD samples or more."""
    span = max(dv) - min(dv)
    tolerance = 1e-6 * max(span, 1e-3)
    found, start = [], 0
    for i in range(1, len(dv) + 1):
        if i == len(dv) or abs(dv[i] - dv[start]) > tolerance:
            if i - start >= MIN_HOLD:
                found.append((start, i - 1))
            start = i
    return found


def step_levels(dv, pattern=STEP_PATTERN):
    """(first, last) sample of each level of the step bench, and its half step in V, checked against the pattern."""
    held = levels(dv)
    if len(held) != len(pattern):
        raise MeasureError(f"found {len(held)} levels of dV, held {MIN_HOLD} samples or more, where the bench has {len(pattern)}")
    values = [dv[end] for _, end in held]
    half = values[-1] / pattern[-1]
    if not half > 0:
        raise MeasureError(f"the last level of dV is {values[-1]:.6g} V, where the bench steps out to {pattern[-1]} half steps")
    for number, (value, halves) in enumerate(zip(values, pattern)):
        if abs(value - halves * half) > 1e-3 * half:
            raise MeasureError(f"level {number} of dV is {value:.6g} V, not {halves} half steps of {half:.6g} V")
    return held, half


def step_figures(table, pattern=STEP_PATTERN):
    """Settling of every step of two half steps of dV, as {name: value}; settle_us is the worst of those that move
    iout by COUNTED of the centre peak or more, the peak read at dV = 0 against the last level's DC level."""
    time, dv, iout = (table[name] for name in STEP_COLUMNS)
    for i in range(1, len(time)):
        if time[i] < time[i - 1]:
            raise MeasureError(f"time runs back at {time[i]:.6g} s")
    held, half = step_levels(dv, pattern)
    centre = iout[held[pattern.index(0)][1]] - iout[held[-1][1]]
    if not centre > MIN_CHANGE_A:
        raise MeasureError(f"iout at dV = 0 lies {1e9 * centre:.3g} nA above the DC level, so no step can be counted")

    figures, worst, tail, counted = {}, None, 0.0, 0
    for (_, before), (start, end), first, last in zip(held, held[1:], pattern, pattern[1:]):
        if abs(last - first) != 2:
            continue
        name = f"step_{round(1e3 * first * half)}_{round(1e3 * last * half)}"
        edge, final = time[before], iout[end]
        change = final - iout[before]
        figures[f"{name}_change_na"] = 1e9 * change
        if abs(change) < COUNTED * centre:
            continue
        band = SETTLE_BAND * abs(change)

        # last excursion outside the band, which must come before the tail of the hold
        outside = max(i for i in range(before, end + 1) if abs(iout[i] - final) > band)
        tail_start = next(i for i in range(start, end + 1) if time[i] >= time[start] + TAIL_FROM * (time[end] - time[start]))
        if outside >= tail_start:
            raise MeasureError(f"the step of dV from {1e3 * first * half:.0f} to {1e3 * last * half:.0f} mV is still outside "
                               f"its band at {100 * TAIL_FROM:.0f} % of its hold, so its settling is not decided")
        error = [abs(iout[i] - final) for i in (outside, outside + 1)]
        fraction = (error[0] - band) / (error[0] - error[1])
        settled = time[outside] + fraction * (time[outside + 1] - time[outside]) - edge

        drift = 100 * abs(final - iout[tail_start]) / abs(change)
        figures[f"{name}_settle_us"] = 1e6 * settled
        counted += 1
        tail = max(tail, drift)
        if worst is None or settled > worst[0]:
            worst = (settled, first * half, last * half)
    if worst is None:
        raise MeasureError(f"no step moves iout by {100 * COUNTED:g} % of the centre peak ({1e9 * centre:.3g} nA)")
    return {"settle_us": 1e6 * worst[0], "worst_from_mv": round(1e3 * worst[1], 3), "worst_to_mv": round(1e3 * worst[2], 3),
            "centre_na": 1e9 * centre, "counted": counted, "tail_pct": tail} | figures


# ------------------------------------------------------------------------------
# Asym
# ------------------------------------------------------------------------------

def asym_figures(high, low):
    """Surround ratio of the profiles at vdc above and below vc."""
    above, below = profile_figures(high), profile_figures(low)
    if below["surround_pct"] <= 0:
        raise MeasureError(f"the surround at the low vdc is {below['surround_pct']:.3g} %, so there is no ratio")
    return {"lobe_ratio_span": above["surround_pct"] / below["surround_pct"],
            "surround_high_pct": above["surround_pct"], "surround_low_pct": below["surround_pct"],
            "centre_high_na": above["centre_na"], "centre_low_na": below["centre_na"]}


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def figures(bench, folder):
    folder = Path(folder)
    if bench == "profile":
        return profile_figures(read_table(folder / PROFILE_FILE, PROFILE_COLUMNS))
    if bench == "step":
        return step_figures(read_table(folder / STEP_FILE, STEP_COLUMNS))
    if bench == "asym":
        return asym_figures(*(read_table(folder / ASYM_FILES[side], PROFILE_COLUMNS) for side in ("high", "low")))
    raise MeasureError(f"no bench {bench!r}; the benches are profile, step and asym")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not 1 <= len(argv) <= 2:
        print("Error: usage is python3 -m nemora.measure profile|step|asym [FOLDER]")
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("Error: give a run folder, or set SIGNOFF_DIR")
        return 2
    try:
        found = figures(argv[0], folder)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
