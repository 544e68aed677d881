# ------------------------------------------------------------------------------
# size.py : least-area sizing of the bump on its model
# ------------------------------------------------------------------------------

import itertools
import math
import tempfile
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import numpy as np
from scipy import optimize

from . import bump, ekv, kit

FWHM_TOLERANCE = 0.02               # of the target, at tt
FWHM_RANGE     = (0.120, 0.400)     # V, at the other corners
OFFSET_LIMIT   = 0.045              # |mean| + 3 sigma of the peak (V)
WEAK_IC        = 0.5                # loads' inversion coefficient at half the tail current, at most
WEAK_WIDTH     = 3.53               # FWHM in units of n UT as the pair's IC goes to zero

GRID     = 0.01                     # um, the grid of the drawn sizes
LEAST_W  = 0.3                      # um
LEAST_L  = 0.45                     # um
MOST_L   = 10.0                     # um, the longest fitted device

# The fits are taken at one VDS, so the model has no DIBL. With 0.45 um units the
# sized bump's peak came out 6 % above the model in ngspice, and 1.4 % at 1 um.
LEAST_UNIT_L = 1.0                  # um
MOST_W   = 40.0                     # um

MOST_FINGERS = 8

# bounds of the variables: pair W and L, unit W and L of loads and correlator (um)
LEAST = (LEAST_W, LEAST_L, LEAST_W, LEAST_UNIT_L)
MOST  = (MOST_W, MOST_L, MOST_W, MOST_L)

# starting points of the search: pair W/L, unit W/L of loads and correlator (um)
STARTS = ((0.3, 4.0, 1.5, 1.5), (0.6, 6.0, 0.6, 1.0), (0.3, 8.0, 3.0, 3.0))
ITERATIONS = 400
STEP       = 0.3                    # first step of the search, in ln of a size
TOLERANCE  = 1e-5


class SizeError(Exception):
    """A target that the devices cannot meet, or a search that failed."""


@dataclass
class Target:
    fwhm: float                 # V at tt
    ib:   float                 # A
    s:    float = 0.5

    def command(self):
        return f"nemora size bump --fwhm {self.fwhm:g} --ib {_si(self.ib)}" + ("" if self.s == 0.5 else f" --s {self.s:g}")


def _si(value):
    for scale, prefix in ((1e-9, "n"), (1e-6, "u")):
        if abs(value / scale - round(value / scale)) < 1e-9 and value < 1000 * scale:
            return f"{round(value / scale)}{prefix}"
    return f"{value:g}"


@dataclass
class Figures:
    """Model figures of one sized bump at one corner (V and A)."""
    corner:  str
    fwhm:    float
    peak:    float
    centre:  float
    sigma:   float
    offset:  float
    load_ic: float


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(sizes, conditions, fits):
    found = []
    for condition in conditions:
        model = bump.build(sizes, condition, fits)
        centre, peak = model.peak()
        _, sigma, offset = model.offset()
        load = model.devices["PL1"]
        found.append(Figures(condition.name, model.fwhm(), peak, centre, sigma, offset,
                             condition.ib / 2 / load["ispec"]))
    return found


def floor(fits, condition):
    """The least FWHM of the pair, 3.53 n UT with the least n of the fitted nMOS at the corner."""
    rows = [entry for entry in fits[bump.NMOS]["fits"]
            if entry["process"] == condition.process and abs(entry["temp_c"] - condition.temp) < 1e-9]
    if not rows:
        raise SizeError(f"the nMOS fits hold no corner {condition.process} at {condition.temp:g} C")
    return WEAK_WIDTH * min(entry["n"] for entry in rows) * ekv.ut(condition.temp)


def margins(found, target):
    """Each constraint as a margin that is zero or more when it is met (V, or IC for the loads)."""
    rows = {}
    for one in found:
        if one.corner == "typical":
            rows["fwhm_high_typical"] = target.fwhm * (1 + FWHM_TOLERANCE) - one.fwhm
            rows["fwhm_low_typical"] = one.fwhm - target.fwhm * (1 - FWHM_TOLERANCE)
        else:
            rows[f"fwhm_high_{one.corner}"] = FWHM_RANGE[1] - one.fwhm
            rows[f"fwhm_low_{one.corner}"] = one.fwhm - FWHM_RANGE[0]
        rows[f"offset_{one.corner}"] = OFFSET_LIMIT - one.offset
        rows[f"weak_loads_{one.corner}"] = WEAK_IC - one.load_ic
    return rows


def broken(found, target):
    return [name for name, margin in margins(found, target).items() if margin < 0]


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def fingers(s):
    """(load fingers, correlator fingers) of one stack's ratio S/2, as the smallest whole numbers."""
    ratio = Fraction(s / 2).limit_denominator(MOST_FINGERS)
    if ratio.numerator < 1 or abs(float(ratio) - s / 2) > 1e-9:
        raise SizeError(f"S = {s:g} is not a ratio of whole finger counts up to {MOST_FINGERS}")
    return ratio.denominator, ratio.numerator


def _sizes(x, target, grid=None):
    """Sizes of a point of the search; grid gives, for each variable, 0 to round down or 1 to round up."""
    values = np.exp(x)
    if grid is not None:
        values = [min(max((math.floor(value / GRID + 1e-9) + up) * GRID, least), most)
                  for value, up, least, most in zip(values, grid, LEAST, MOST)]
    load_ng, corr_ng = fingers(target.s)
    return bump.Sizes(*(round(float(value), 6) for value in values), load_ng=load_ng, corr_ng=corr_ng)


def _on_grid(x, target, fits, conditions):
    """The least-area rounding of a point onto the grid that meets every constraint, or None."""
    best = None
    for grid in itertools.product((0, 1), repeat=len(x)):
        sizes = _sizes(x, target, grid)
        if best is not None and sizes.gate_area() >= best[0].gate_area():
            continue
        try:
            found = figures(sizes, conditions, fits)
        except bump.BumpError:
            continue
        if not broken(found, target):
            best = sizes, found
    return best


def _scaled(rows, target):
    """Margins in units of their own tolerance, so that no constraint outweighs the others."""
    def unit(name):
        if name.startswith("fwhm") and name.endswith("typical"):
            return target.fwhm * FWHM_TOLERANCE
        if name.startswith("fwhm"):
            return FWHM_RANGE[0]
        return OFFSET_LIMIT if name.startswith("offset") else WEAK_IC

    return np.array([margin / unit(name) for name, margin in rows.items()])


def size(target, fits, conditions):
    """The least-area sizes that meet every constraint, on the grid; returns (sizes, figures)."""
    typical = next((one for one in conditions if one.name == "typical"), None)
    if typical is None:
        raise SizeError("the corners hold no typical corner for the FWHM target")
    if not target.ib > 0 or not target.s > 0:
        raise SizeError(f"the tail current and S must be above zero, not {target.ib:g} A and {target.s:g}")
    least = floor(fits, typical)
    if target.fwhm < least * (1 + FWHM_TOLERANCE):
        raise SizeError(f"a FWHM of {1e3 * target.fwhm:.1f} mV lies under the weak-inversion floor of the pair, "
                        f"3.53 n UT = {1e3 * least:.1f} mV at tt, 27 C, so no size reaches it")

    fingers(target.s)
    low, high = np.log(LEAST), np.log(MOST)
    count = 4 * len(conditions)
    cache = {}

    # COBYLA can step outside its bounds, so every point is clipped before the model sees it
    def constraints(x):
        x = np.clip(x, low, high)
        key = tuple(np.round(x, 12))
        if key not in cache:
            try:
                rows = margins(figures(_sizes(x, target), conditions, fits), target)
                cache[key] = _scaled(rows, target)
            except (bump.BumpError, ValueError, ZeroDivisionError, OverflowError):
                cache[key] = np.full(count, -1.0)
        return cache[key]

    def area(x):
        return _sizes(np.clip(x, low, high), target).gate_area()

    best = None
    for start in STARTS:
        found = optimize.minimize(area, np.log(start), method="COBYLA", bounds=list(zip(low, high)),
                                  constraints=[{"type": "ineq", "fun": constraints}],
                                  options={"maxiter": ITERATIONS, "rhobeg": STEP, "tol": TOLERANCE})
        landed = _on_grid(np.clip(found.x, low, high), target, fits, conditions)
        if landed and (best is None or landed[0].gate_area() < best[0].gate_area()):
            best = landed
    if best is None:
        raise SizeError(f"no sizes on the {GRID:g} um grid meet every constraint from {len(STARTS)} starts "
                        f"(FWHM {1e3 * target.fwhm:g} mV at tt within {100 * FWHM_TOLERANCE:g} %, "
                        f"{1e3 * FWHM_RANGE[0]:g} to {1e3 * FWHM_RANGE[1]:g} mV at the other corners, "
                        f"offset at most {1e3 * OFFSET_LIMIT:g} mV, loads at IC {WEAK_IC:g} or less)")
    return best


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def rows(target, found):
    """The datasheet rows of the sized bump, with the model's figures at every corner."""
    return [
        {"name": "fwhm", "unit": "mV", "minimum": 1e3 * FWHM_RANGE[0], "maximum": 1e3 * FWHM_RANGE[1],
         "description": f"Width at half the peak; sized for {1e3 * target.fwhm:g} mV at tt on the model",
         "predicted": {one.corner: round(1e3 * one.fwhm, 3) for one in found}},
        {"name": "peak", "unit": "nA", "minimum": round(1e9 * found[0].peak * 0.75, 3),
         "maximum": round(1e9 * found[0].peak * 1.25, 3),
         "description": "Peak output current, S Ib / 4 in weak inversion; limits are the model's tt figure "
                        "plus and minus 25 %",
         "predicted": {one.corner: round(1e9 * one.peak, 3) for one in found}},
        {"name": "offset", "unit": "mV", "minimum": None, "maximum": 1e3 * OFFSET_LIMIT,
         "description": "Peak position, abs(mean) + 3 sigma on the model from the fitted AVT and Abeta",
         "predicted": {one.corner: round(1e3 * one.offset, 3) for one in found}},
    ]


def extra(target, sizes, found):
    return {
        "targets":        {"fwhm_mv": 1e3 * target.fwhm, "ib_na": round(1e9 * target.ib, 6), "s": target.s,
                           "fwhm_tolerance": FWHM_TOLERANCE, "fwhm_range_mv": [1e3 * v for v in FWHM_RANGE],
                           "offset_mv": 1e3 * OFFSET_LIMIT, "load_ic": WEAK_IC},
        "gate_area_um2":  round(sizes.gate_area(), 4),
        "predicted":      {one.corner: {"fwhm_mv": round(1e3 * one.fwhm, 3), "peak_na": round(1e9 * one.peak, 4),
                                        "centre_mv": round(1e3 * one.centre, 4), "sigma_mv": round(1e3 * one.sigma, 3),
                                        "offset_mv": round(1e3 * one.offset, 3), "load_ic": round(one.load_ic, 4)}
                           for one in found},
    }


def write(target, sizes, found, root):
    """The record, netlist, schematic, symbol and datasheet under root; every text is made before any is written."""
    from . import datasheet, netlist, record as records, schematic

    command = target.command()
    raw = bump.record(sizes, command, extra(target, sizes, found), target.ib)
    paths = {"record": root / bump.RECORD, "netlist": root / "cells" / f"{bump.CELL}.spice",
             "schematic": root / schematic.FOLDER / f"{bump.CELL}.sch",
             "symbol": root / schematic.FOLDER / f"{bump.CELL}.sym",
             "datasheet": root / datasheet.FOLDER / f"{bump.CELL}.yaml"}

    with tempfile.TemporaryDirectory(prefix="nemora-size-") as folder:
        staged = bump.write_record(raw, Path(folder) / "bump.json")
        design = records.load(staged)
        design.path = bump.RECORD
        texts = {"record":    staged.read_text(),
                 "netlist":   netlist.text(design, command),
                 "schematic": schematic.text(design, command),
                 "symbol":    schematic.symbol_text(design, command),
                 "datasheet": datasheet.cace_text(design, rows(target, found), paths["datasheet"].parent, command,
                                                  project=root)}
    for name, path in paths.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(texts[name])
    return list(paths.values())


def lines(target, sizes, found):
    """The sizes and the model's figures, as printed by the command."""
    lines = [f"{target.command()}: S = {sizes.s_total():g}, gate area {sizes.gate_area():.2f} um2",
             f"  pair NIN1/NIN2     {sizes.pair_w:g}/{sizes.pair_l:g} um",
             f"  loads PL1/PL2      {sizes.load_ng} fingers of {sizes.unit_w:g}/{sizes.unit_l:g} um",
             f"  correlator PC*     {sizes.corr_ng} finger of {sizes.unit_w:g}/{sizes.unit_l:g} um, two stacks swapped",
             f"  bias NBIAS/NTAIL   {sizes.tail_w:g}/{sizes.tail_l:g} um",
             f"  {'corner':10} {'fwhm mV':>8} {'peak nA':>8} {'sigma mV':>9} {'offset mV':>10} {'load IC':>8}"]
    for one in found:
        lines.append(f"  {one.corner:10} {1e3 * one.fwhm:8.1f} {1e9 * one.peak:8.3f} {1e3 * one.sigma:9.2f} "
                     f"{1e3 * one.offset:10.1f} {one.load_ic:8.3f}")
    return lines
