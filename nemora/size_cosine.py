# ------------------------------------------------------------------------------
# size_cosine.py : least-area sizing of the cosine cell on its model
# ------------------------------------------------------------------------------

import math
import tempfile
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from . import budget, bump, cosine, mc, record as records, sim, size
from .layout import plan as plans

LIMITS = Path("signoff") / "cosine.limits.toml"

# the variables of the search and their bounds (um)
VARIABLES = ("pair_w", "pair_l", "tail_w", "tail_l", "unit_w", "unit_l", "ref_w", "ref_l", "comp_w", "comp_l",
             "rpair_l", "steer_w", "steer_l")
LEAST     = (0.3, 1.0, 0.3, 1.0, 0.3, 1.0, 0.3, 1.0, 0.3, 1.0, 1.0, 0.3, 1.0)
MOST      = (12.0, 10.0, 12.0, 10.0, 12.0, 10.0, 12.0, 10.0, 12.0, 10.0, 10.0, 12.0, 10.0)
START     = cosine.Sizes(pair_w=0.3, pair_l=5.0, tail_w=0.3, tail_l=8.0, unit_w=1.5, unit_l=1.5, ref_w=1.0, ref_l=4.28,
                         comp_w=5.6, comp_l=5.6, rpair_l=6.0)

# Margins on the model's nominal figures, from its run against ngspice on the first
# start point, where it read the centre peak 4 to 5 % high and the centre lobe up to
# 4 % narrow. The sigmas are scaled up as well, since the ngspice budget reads r about
# 10 % under its Monte Carlo samples.
CENTRE_MARGIN = 0.06
FWHM_MARGIN   = 0.05
OFFSET_MARGIN = 0.15
SIGMA_SCALE   = 1.10
WEAK_IC       = 0.5        # loads and comparator diodes at their largest current
STEP_FALL     = 0.2        # nA, least fall of iout through each step of the step bench

OUTER       = 12           # most relinearisations of the mismatch terms
TRUST       = 0.25         # largest move of a pass, in ln of a size
SETTLED     = 0.005        # a pass that changes the area by less ends the search
ITERATIONS  = 300
STEP        = 0.1          # first step of the search, in ln of a size
TOLERANCE   = 1e-4
SLACK       = 0.01         # least margin inside the search, for the rounding onto the grid


class SizeError(Exception):
    """A target that the devices cannot meet, or a search that failed."""


@dataclass
class Target:
    s_bump: float = 0.5
    s_bias: float = 0.48
    ib:     float = 100e-9

    def command(self):
        return f"nemora size cosine --s-bump {self.s_bump:g} --s-bias {self.s_bias:g}" + \
            ("" if abs(self.ib - 100e-9) < 1e-15 else f" --ib {size._si(self.ib)}")

    @property
    def ratio(self):
        return self.s_bias / self.s_bump


@dataclass
class Corner:
    """Model figures of one sized cell at one corner, with its budget."""
    name:      str
    nominal:   dict
    budget:    budget.Budget
    bounds:    dict              # figure: (low, high) at -+3 sigma
    offset:    float             # mV
    settle:    tuple             # (s, node, (from V, to V)) of the slowest step
    inversion: dict
    falls:     tuple             # nA, the fall of iout through each step of the step bench, away from the centre


@dataclass
class Result:
    sizes:       cosine.Sizes
    corners:     list
    area:        float
    arrangement: str
    margins:     dict = field(default_factory=dict)


# ------------------------------------------------------------------------------
# Limits of the specification
# ------------------------------------------------------------------------------

def spec_limits(path=LIMITS):
    """{row name: mc.Row} of every row of the specification."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"no limits file {path}")
    try:
        raw = tomllib.loads(path.read_text())
        return {entry.get("name"): mc.row(entry, path) for entry in raw.get("spec", [])}
    except (tomllib.TOMLDecodeError, mc.MonteCarloError) as error:
        raise SizeError(f"{path}: {error}") from None


def _limit(rows, name, side):
    if name not in rows:
        raise SizeError(f"the specification has no row {name}")
    value = rows[name].minimum if side == "min" else rows[name].maximum
    if value is None:
        raise SizeError(f"the row {name} has no {side}")
    return value


# ------------------------------------------------------------------------------
# Figures of a point
# ------------------------------------------------------------------------------

def sizes_at(x, target, base=START):
    """The sizes at a point of the search, with the finger counts of base other than the bump's."""
    values = dict(zip(VARIABLES, (round(float(value), 6) for value in np.exp(x))))
    load_ng, corr_ng = size.fingers(target.s_bump)
    return replace(base, **values, load_ng=load_ng, corr_ng=corr_ng)


def corner_figures(sizes, condition, fits, slopes=None):
    """The figures of one corner; slopes are the mismatch sensitivities, computed here when not given."""
    model = cosine.build(sizes, condition, fits)
    nominal = model.figures()
    if nominal["centre_na"] <= 0:
        raise cosine.CosineError(f"the centre lobe has vanished at {condition.name} ({nominal['centre_na']:.3g} nA)")
    slopes = cosine.sensitivities(model) if slopes is None else slopes
    found = cosine.model_budget(model, nominal, slopes)
    for figure in found.terms:
        found.terms[figure] = {name: (SIGMA_SCALE * vt, SIGMA_SCALE * beta) for name, (vt, beta) in found.terms[figure].items()}
    # The replica pair's change at the spread is itself a 3 sigma figure of a term
    # independent of the others, so it adds to their spread in squares.
    pair = cosine.replica_pair_shift(model, nominal)
    bounds = {}
    for figure in ("centre_na", "fwhm_mv", "surround_na", "r", "peak_mv"):
        spread = budget.SPREAD * found.sigma(figure)
        bounds[figure] = (nominal[figure] - math.hypot(spread, pair[figure][0]),
                          nominal[figure] + math.hypot(spread, pair[figure][1]))
    middle = nominal["surround_pct"]
    bounds["surround_pct"] = (middle - math.hypot(middle - found.ratio_bound(-1), pair["surround_pct"][0]),
                              middle + math.hypot(found.ratio_bound(1) - middle, pair["surround_pct"][1]))
    return Corner(condition.name, nominal, found, bounds, cosine.offset(found), model.settling(), model.inversion(),
                  model.falls())


def margins(corners, rows):
    """Each constraint as a margin, in units of its limit, that is zero or more when it is met."""
    supply = _limit(rows, "supply_current", "max")
    fwhm_low, fwhm_high = _limit(rows, "fwhm_mismatch", "min"), _limit(rows, "fwhm_mismatch", "max")
    centre = _limit(rows, "centre_peak_mismatch", "min")
    surround = _limit(rows, "surround_mismatch", "min")
    offset = _limit(rows, "peak_offset", "max")
    settle = _limit(rows, "settling", "max")
    found = {}
    for one in corners:
        bounds = one.bounds
        found[f"supply_current_{one.name}"] = (supply - one.nominal["idd_ua"]) / supply
        found[f"fwhm_low_{one.name}"] = (bounds["fwhm_mv"][0] - fwhm_low * (1 + FWHM_MARGIN)) / fwhm_low
        found[f"fwhm_high_{one.name}"] = (fwhm_high / (1 + FWHM_MARGIN) - bounds["fwhm_mv"][1]) / fwhm_low
        found[f"centre_peak_{one.name}"] = (bounds["centre_na"][0] - centre * (1 + CENTRE_MARGIN)) / centre
        found[f"surround_{one.name}"] = (bounds["surround_pct"][0] - surround) / surround
        found[f"peak_offset_{one.name}"] = (offset / (1 + OFFSET_MARGIN) - one.offset) / offset
        found[f"settling_{one.name}"] = (settle - 1e6 * one.settle[0]) / settle
        found[f"weak_loads_{one.name}"] = (WEAK_IC - one.inversion["loads"]) / WEAK_IC
        found[f"weak_comparator_{one.name}"] = (WEAK_IC - one.inversion["comparator"]) / WEAK_IC
        found[f"dc_level_{one.name}"] = (one.nominal["idc_na"] - bounds["surround_na"][1]) / one.nominal["idc_na"]
        found[f"step_fall_{one.name}"] = (min(one.falls) - STEP_FALL) / STEP_FALL
    return found


def broken(result_margins):
    return [name for name, value in result_margins.items() if value < 0]


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

def design(sizes, arrangement, command="nemora size cosine", ib=100e-9, extra=None):
    raw = cosine.record(sizes, command, extra, ib, arrangement)
    return records.from_raw(raw, cosine.RECORD)


UNDRAWN = 1e6     # um2, the area of a point that the layout generator cannot draw


def area(sizes, arrangement):
    """The drawn bounding box (um2) of the layout that `nemora layout` would draw."""
    try:
        return plans.plan(design(sizes, arrangement)).area_um2
    except plans.LayoutError:
        return UNDRAWN


def best_arrangement(sizes):
    found = {name: area(sizes, name) for name in cosine.ARRANGEMENTS}
    name = min(found, key=lambda key: (found[key], key))
    if found[name] >= UNDRAWN:
        raise SizeError("the layout generator draws none of the row arrangements of these sizes")
    return name, found[name]


@dataclass
class Estimate:
    """The layout's area from its rows' footprints, with the height of the channels, the
    well spacing and the ring taken from one drawn plan, so that it is smooth in the sizes."""
    arrangement: str
    fixed_height: int    # nm

    @classmethod
    def of(cls, sizes, arrangement):
        drawn = plans.plan(design(sizes, arrangement))
        x0, y0, x1, y1 = drawn.box
        return cls(arrangement, (y1 - y0) - sum(row.top for row in drawn.rows))

    def area(self, sizes):
        rows = plans.rows_of(design(sizes, self.arrangement))
        for row in rows:
            plans.place_row(row, plans.RING + plans.margin(row))
        width = max(row.width + plans.margin(row) for row in rows) + plans.RING + 60
        height = self.fixed_height + sum(row.top for row in rows)
        return width * height / 1e6


# ------------------------------------------------------------------------------
# Ratio report
# ------------------------------------------------------------------------------

def at_ratio(sizes, target, fits, condition):
    """The sizes with the replica's unit at the bump's finger width and the length at which r, the replica's current
    over the bump's at its peak with half the trim counted in, is S_bias / S_bump at the condition.

    The drawn W/L of a unit of another length or width than the bump's does not give
    its current ratio, so the given ratio is taken as the current ratio it stands for."""
    def excess(length):
        return cosine.build(replace(sizes, ref_w=sizes.unit_w, ref_l=length), condition, fits).figures()["r"] - target.ratio

    low, high = LEAST[VARIABLES.index("ref_l")], MOST[VARIABLES.index("ref_l")]
    try:
        ends = excess(low), excess(high)
        if not ends[0] > 0 > ends[1]:
            raise SizeError(f"no replica length from {low:g} to {high:g} um gives r = {target.ratio:.3g} at "
                            f"{condition.name} (r - ratio {ends[0]:+.3g} and {ends[1]:+.3g})")
        length = optimize.brentq(excess, low, high, xtol=1e-4)
    except cosine.CosineError as error:
        raise SizeError(f"the replica at r = {target.ratio:.3g}: {error}") from None
    return replace(sizes, ref_w=sizes.unit_w, ref_l=round(length, 4))


@dataclass
class RatioCase:
    corner:   str
    nominal:  dict
    vanished: float     # share of mismatch samples without a centre lobe
    broken:   list


def ratio_report(target, fits, conditions, limits=LIMITS):
    """The model's figures at the given S_bias / S_bump on the start sizes, at every corner."""
    rows = spec_limits(limits)
    load_ng, corr_ng = size.fingers(target.s_bump)
    sizes = at_ratio(replace(START, load_ng=load_ng, corr_ng=corr_ng), target, fits, conditions[0])
    cases = []
    for condition in conditions:
        model = cosine.build(sizes, condition, fits)
        nominal = model.figures()
        wrong = []
        if nominal["centre_na"] <= 0:
            cases.append(RatioCase(condition.name, nominal, 1.0, ["centre_peak", "fwhm", "centre_peak_mismatch",
                                                                   "fwhm_mismatch", "surround_mismatch"]))
            continue
        found = cosine.model_budget(model, nominal, cosine.sensitivities(model))
        sigma = found.sigma("centre_na")
        vanished = float(stats.norm.cdf(-nominal["centre_na"] / sigma)) if sigma > 0 else 0.0
        checks = {"centre_peak": nominal["centre_na"] >= _limit(rows, "centre_peak", "min"),
                  "fwhm": _limit(rows, "fwhm", "min") <= nominal["fwhm_mv"] <= _limit(rows, "fwhm", "max"),
                  "surround": nominal["surround_pct"] >= _limit(rows, "surround", "min"),
                  "supply_current": nominal["idd_ua"] <= _limit(rows, "supply_current", "max")}
        centre_low = nominal["centre_na"] - budget.SPREAD * sigma
        fwhm_sigma = found.sigma("fwhm_mv")
        checks["centre_peak_mismatch"] = centre_low >= _limit(rows, "centre_peak_mismatch", "min")
        checks["fwhm_mismatch"] = (_limit(rows, "fwhm_mismatch", "min") <= nominal["fwhm_mv"] - budget.SPREAD * fwhm_sigma
                                   and nominal["fwhm_mv"] + budget.SPREAD * fwhm_sigma <= _limit(rows, "fwhm_mismatch", "max"))
        try:
            checks["surround_mismatch"] = found.ratio_bound(-1) >= _limit(rows, "surround_mismatch", "min")
        except budget.BudgetError:
            checks["surround_mismatch"] = False
        wrong = [name for name, passed in checks.items() if not passed]
        cases.append(RatioCase(condition.name, nominal, vanished, wrong))
    return sizes, cases


def ratio_lines(target, sizes, cases):
    lines = [f"the given ratio S_bias / S_bump = {target.s_bias:g} / {target.s_bump:g} = {target.ratio:.3g} "
             f"as r on the start sizes (replica unit {sizes.ref_w:g}/{sizes.ref_l:g} um):",
             f"  {'corner':10} {'centre nA':>10} {'fwhm mV':>8} {'surround %':>11} {'no lobe':>8}  rows broken"]
    for case in cases:
        f = case.nominal
        lines.append(f"  {case.corner:10} {f['centre_na']:10.3f} {f['fwhm_mv']:8.1f} {f['surround_pct']:11.1f} "
                     f"{100 * case.vanished:7.1f}%  {', '.join(case.broken) or 'none'}")
    failing = sorted({name for case in cases for name in case.broken})
    lines.append(f"  the ratio {target.ratio:.3g} " + (f"FAILS {', '.join(failing)}; r is recomputed by the search"
                                                     if failing else "meets every row; r is still recomputed by the search"))
    return lines


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def evaluate(sizes, conditions, fits, rows, slopes=None):
    corners = [corner_figures(sizes, condition, fits, None if slopes is None else slopes[condition.name])
               for condition in conditions]
    return corners, margins(corners, rows)


def _slopes(sizes, conditions, fits):
    return {condition.name: cosine.sensitivities(cosine.build(sizes, condition, fits)) for condition in conditions}


def _best_visited(cache, failed, objective):
    """The visited point of least area that meets every constraint, or else the one nearest to meeting them."""
    good = [(min(margins), key) for key, margins in cache.items() if key not in failed]
    if not good:
        raise SizeError("no point of the pass gave the model's figures")
    met = [key for least, key in good if least >= 0]
    if met:
        return min(met, key=lambda key: (objective(np.array(key)), key))
    return max(good)[1]


REF_L_STEPS = (0, 1, -1, 2, -2)     # grid steps of the replica's length tried beside a rounding
UP = {"nearest": (), "matched up": ("tail_w", "tail_l", "comp_w", "comp_l"), "all up": VARIABLES}


def _on_grid(x, rounding):
    """The point on the 0.01 um grid, the sizes named by the rounding rounded up and the others to the nearest."""
    values = []
    for name, value, least, most in zip(VARIABLES, np.exp(x), LEAST, MOST):
        steps = math.ceil(value / size.GRID - 1e-9) if name in UP[rounding] else round(value / size.GRID)
        values.append(min(max(steps * size.GRID, least), most))
    return np.log(values)


def search(target, fits, conditions, limits=LIMITS, log=None, start=START):
    """The least-area sizes from one start that meet every constraint on the model; returns a Result."""
    rows = spec_limits(limits)
    if not target.ib > 0:
        raise SizeError(f"the tail current must be above zero, not {target.ib:g} A")
    size.fingers(target.s_bump)
    low, high = np.log(LEAST), np.log(MOST)
    x = np.log([getattr(start, name) for name in VARIABLES])
    count = None

    # Each pass holds the mismatch terms of its start point and moves at most TRUST,
    # because the terms change with r; the passes stop once the area settles with
    # every margin met on the terms of the point itself.
    previous = None
    for outer in range(OUTER):
        sizes = sizes_at(x, target, start)
        slopes = _slopes(sizes, conditions, fits)
        arrangement, _ = best_arrangement(sizes)
        estimate = Estimate.of(sizes, arrangement)
        start_margin = min(evaluate(sizes, conditions, fits, rows, slopes)[1].values())
        here_low, here_high = np.maximum(low, x - TRUST), np.minimum(high, x + TRUST)
        cache, failed = {}, set()

        def constraints(point):
            point = np.clip(point, here_low, here_high)
            key = tuple(np.round(point, 12))
            if key not in cache:
                try:
                    found = evaluate(sizes_at(point, target, start), conditions, fits, rows, slopes)[1]
                    cache[key] = np.array(list(found.values())) - SLACK
                except (cosine.CosineError, budget.BudgetError, ValueError, ZeroDivisionError, FloatingPointError):
                    cache[key] = np.full(count or 30, -1.0)
                    failed.add(key)
            return cache[key]

        count = len(constraints(x))

        def objective(point):
            try:
                return estimate.area(sizes_at(np.clip(point, here_low, here_high), target, start))
            except plans.LayoutError:
                return UNDRAWN

        current = objective(x)
        if previous is not None and start_margin >= 0 and abs(current - previous) <= SETTLED * previous:
            break
        found = optimize.minimize(objective, x, method="COBYLA", bounds=list(zip(here_low, here_high)),
                                  constraints=[{"type": "ineq", "fun": constraints}],
                                  options={"maxiter": ITERATIONS, "rhobeg": STEP, "tol": TOLERANCE})
        x = np.clip(found.x, here_low, here_high)
        if tuple(np.round(x, 12)) in failed:
            # COBYLA can stop on a point whose model has no figures (a vanished
            # lobe); the pass then keeps the best point it evaluated
            x = np.array(_best_visited(cache, failed, objective))
        previous = current
        if log:
            log(f"pass {outer + 1}: {objective(x):.1f} um2 ({arrangement}), margin at its start {start_margin:+.3f}, "
                f"at its end {min(constraints(x)) + SLACK:+.3f} after {found.nfev} points; "
                + ", ".join(f"{name} {value:.3g}" for name, value in zip(VARIABLES, np.exp(x))))

    # the point on the grid, checked with fresh mismatch terms; the nearest rounding
    # first, then the comparator and the bias mirror rounded up, then every size up.
    # One grid step of the replica's length moves r by up to 1 %, which the slack
    # does not always cover, so each rounding also tries its neighbours in that length.
    found = {}
    for rounding in ("nearest", "matched up", "all up"):
        on_grid = sizes_at(_on_grid(x, rounding), target, start)
        for steps in REF_L_STEPS:
            sizes = replace(on_grid, ref_l=round(on_grid.ref_l + steps * size.GRID, 4))
            try:
                corners, found = evaluate(sizes, conditions, fits, rows)
            except (cosine.CosineError, budget.BudgetError):
                continue
            if not broken(found):
                arrangement, drawn = best_arrangement(sizes)
                return Result(sizes, corners, drawn, arrangement, found)
    raise SizeError(f"the search ended on sizes that break {', '.join(broken(found))} on the model in every "
                    "rounding onto the grid")


# ------------------------------------------------------------------------------
# Starts
# ------------------------------------------------------------------------------

# The search is local, and the box is its widest row times its rows and channels,
# so each start ends at another corner of that maximum. The starts differ in the
# lengths of the pair and the unit and in the comparator's aspect, which set the
# widths of the pair, bump and comparator rows, and in the fingers of the replica's
# fixed stacks against the trim's one, which set the trim's share of the replica
# current and the width of the replica row.
STARTS = {
    "first cut":                   START,
    "short unit":                  replace(START, unit_w=2.4, unit_l=1.0, ref_l=1.82, comp_w=7.0, comp_l=4.5),
    "short unit, wide tail":       replace(START, tail_w=0.5, tail_l=6.0, unit_w=2.4, unit_l=1.0, ref_l=1.82, comp_w=9.0,
                                           comp_l=3.5),
    "wide unit, short comparator": replace(START, pair_l=6.2, tail_l=8.5, unit_w=2.4, unit_l=1.12, ref_l=2.09, comp_w=9.0,
                                           comp_l=3.6),
    "widest unit":                 replace(START, pair_l=6.5, tail_l=8.5, unit_w=2.8, unit_l=1.0, ref_l=1.62, comp_w=7.0,
                                           comp_l=4.4),
    "long pair":                   replace(START, pair_l=9.0, tail_l=8.5, unit_w=3.0, unit_l=1.1, ref_l=1.73, comp_w=6.0,
                                           comp_l=4.0),
    "long pair, widest unit":      replace(START, pair_w=0.35, pair_l=8.0, tail_l=9.0, unit_w=3.2, unit_l=1.0, ref_l=1.47,
                                           comp_w=6.5, comp_l=3.8),
    # the end of "wide unit, short comparator" with a wider, shorter comparator
    "wide unit, short comparator, refined": replace(START, pair_l=7.99, tail_w=0.31, tail_l=9.59, unit_w=3.15, unit_l=1.0,
                                                    ref_w=0.74, ref_l=1.33, comp_w=7.0, comp_l=4.0, rpair_l=5.95,
                                                    steer_w=0.85, steer_l=1.12),
    "long pair, three fixed fingers": replace(START, pair_l=9.0, tail_l=8.5, unit_w=3.0, unit_l=1.1, ref_l=2.28, comp_w=6.0,
                                              comp_l=4.0, ref_ng=3),
    "long pair, four fixed fingers":  replace(START, pair_l=9.0, tail_l=8.5, unit_w=3.0, unit_l=1.1, ref_l=2.82, comp_w=6.0,
                                              comp_l=4.0, ref_ng=4),
    # the cell that the row layout landed, redrawn with the comparator in two fingers
    "landed on rows":              replace(START, pair_w=0.3, pair_l=8.03, tail_w=0.31, tail_l=9.27, unit_w=3.32, unit_l=1.0,
                                           ref_w=0.74, ref_l=1.28, comp_w=6.82, comp_l=4.07, rpair_l=5.44, steer_w=0.82,
                                           steer_l=1.25),
}
FAILED = (SizeError, cosine.CosineError, budget.BudgetError, plans.LayoutError)


def _from_start(job):
    name, target, fits, conditions, limits = job
    passes = []
    try:
        return name, search(target, fits, conditions, limits, passes.append, STARTS[name]), "", passes
    except FAILED as error:
        return name, None, str(error), passes


def search_starts(target, fits, conditions, limits=LIMITS, log=None, jobs=1, names=None):
    """The least-area Result of the search over its starts, one process a start."""
    names = list(STARTS) if names is None else list(names)
    log = log or (lambda text: None)
    if unknown := [name for name in names if name not in STARTS]:
        raise SizeError(f"no start named {', '.join(unknown)}")
    found = sim.each(_from_start, [(name, target, fits, conditions, limits) for name in names],
                     max(1, min(jobs, len(names))))
    best = None
    for name, result, error, passes in found:
        for line in passes:
            log(f"{name}: {line}")
        if result is None:
            log(f"{name}: no sizes, {error}")
            continue
        log(f"{name}: {result.area:.1f} um2")
        if best is None or (result.area, name) < (best[1].area, best[0]):
            best = (name, result)
    if best is None:
        raise SizeError("the search found no sizes from any start: " + "; ".join(f"{name}: {error}" for name, _, error, _ in found))
    log(f"kept the start {best[0]!r}")
    return best[1]


# ------------------------------------------------------------------------------
# Stretch row
# ------------------------------------------------------------------------------

VDC_SWING = 0.3     # V about the corner's vdc, as the asym bench


def vdc_asymmetry(sizes, condition, fits):
    """The surround-to-peak ratio at vdc = vc + 0.3 V over the ratio at vc - 0.3 V, on the model."""
    high = cosine.build(sizes, condition, fits, vdc=condition.vdc + VDC_SWING).figures()
    low = cosine.build(sizes, condition, fits, vdc=condition.vdc - VDC_SWING).figures()
    if not low["surround_pct"] > 0:
        raise SizeError(f"the surround at the low vdc is {low['surround_pct']:.3g} % at {condition.name}, so there is no ratio")
    return high["surround_pct"] / low["surround_pct"]


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def _round(value, digits=4):
    return float(f"{float(value):.{digits}g}")


def predicted(result, conditions, fits):
    """{corner: {figure: value}} of the model at every corner, with the 3 sigma bounds of the budget."""
    found = {}
    for one, condition in zip(result.corners, conditions):
        f, b = one.nominal, one.bounds
        found[one.name] = {
            "supply_current_ua": _round(f["idd_ua"]), "r": _round(f["r"]),
            "centre_na": _round(f["centre_na"]), "centre_low_na": _round(b["centre_na"][0]),
            "fwhm_mv": _round(f["fwhm_mv"]), "fwhm_low_mv": _round(b["fwhm_mv"][0]), "fwhm_high_mv": _round(b["fwhm_mv"][1]),
            "surround_pct": _round(f["surround_pct"]), "surround_low_pct": _round(b["surround_pct"][0]),
            "surround_na": _round(f["surround_na"]), "peak_offset_mv": _round(one.offset),
            "settling_us": _round(1e6 * one.settle[0]), "slowest_node": one.settle[1],
            "slowest_step_mv": [round(1e3 * level) for level in one.settle[2]],
            "dc_level_na": _round(f["idc_na"]), "vdc_asymmetry": _round(vdc_asymmetry(result.sizes, condition, fits)),
            "load_ic": _round(one.inversion["loads"], 3), "comparator_ic": _round(one.inversion["comparator"], 3)}
    return found


def extra(target, result, report, prediction):
    return {
        "targets":       {"s_bump": target.s_bump, "s_bias": target.s_bias, "ib_na": round(1e9 * target.ib, 6),
                          "centre_margin": CENTRE_MARGIN, "fwhm_margin": FWHM_MARGIN, "offset_margin": OFFSET_MARGIN,
                          "sigma_scale": SIGMA_SCALE, "spread_sigma": budget.SPREAD, "weak_ic": WEAK_IC},
        "given_ratio":   {case.corner: {"r": _round(target.ratio), "centre_na": _round(case.nominal["centre_na"]),
                                        "fwhm_mv": _round(case.nominal["fwhm_mv"]),
                                        "no_lobe_pct": _round(100 * case.vanished), "rows_broken": case.broken}
                          for case in report},
        "area_estimate_um2": round(result.area, 2),
        "predicted":     prediction,
    }


def write(target, result, report, prediction, root):
    """The record, netlist, schematic, symbol and datasheet under root; every text is made before any is written."""
    from . import datasheet, netlist, schematic

    command = target.command()
    raw = cosine.record(result.sizes, command, extra(target, result, report, prediction), target.ib, result.arrangement)
    paths = {"record": root / cosine.RECORD, "netlist": root / "cells" / f"{cosine.CELL}.spice",
             "schematic": root / schematic.FOLDER / f"{cosine.CELL}.sch",
             "symbol": root / schematic.FOLDER / f"{cosine.CELL}.sym",
             "datasheet": root / datasheet.FOLDER / f"{cosine.CELL}.yaml"}

    with tempfile.TemporaryDirectory(prefix="nemora-size-") as folder:
        staged = bump.write_record(raw, Path(folder) / "cosine.json")
        design = records.load(staged)
        design.path = cosine.RECORD
        texts = {"record":    staged.read_text(),
                 "netlist":   netlist.text(design, command),
                 "schematic": schematic.text(design, command),
                 "symbol":    schematic.symbol_text(design, command),
                 "datasheet": datasheet.cosine_text(design, prediction, paths["datasheet"].parent, command,
                                                    project=root)}
    for name, path in paths.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(texts[name])
    return list(paths.values())


def lines(target, result, prediction):
    z = result.sizes
    out = [f"{target.command()}: r = {prediction['typical']['r']:.3f} at tt, layout {result.area:.1f} um2 "
           f"({result.arrangement})",
           f"  pair NIN1/NIN2            {z.pair_w:g}/{z.pair_l:g} um",
           f"  bias NBIAS/NTAIL*/NDC     {z.tail_w:g}/{z.tail_l:g} um",
           f"  loads PLB*/PLR*           {z.load_ng} fingers of {z.unit_w:g}/{z.unit_l:g} um",
           f"  bump correlators PB*      {z.corr_ng} finger of {z.unit_w:g}/{z.unit_l:g} um, two stacks swapped, twice",
           f"  replica stacks PRM*       {z.ref_ng} fingers of {z.ref_w:g}/{z.ref_l:g} um",
           f"  trim stacks PRT*          {z.trim_ng} finger of the same unit, steered by PSTC/PSTD {z.steer_w:g}/{z.steer_l:g} um",
           f"  comparator ND*/NC*        {z.comp_w:g}/{z.comp_l:g} um",
           f"  replica pair NRP1/NRP2    {z.rpair_w:g}/{z.rpair_l:g} um",
           f"  DC leg PDC/PDO            {z.dc_ng} fingers and 1 finger of {z.dc_w:g}/{z.dc_l:g} um",
           f"  {'corner':10} {'idd uA':>7} {'r':>6} {'centre nA':>16} {'fwhm mV':>20} {'surround %':>16} "
           f"{'offset mV':>10} {'settle us':>10} {'asym':>6}"]
    for name, f in prediction.items():
        out.append(f"  {name:10} {f['supply_current_ua']:7.3f} {f['r']:6.3f} {f['centre_na']:7.2f} (>{f['centre_low_na']:6.2f}) "
                   f"{f['fwhm_mv']:6.1f} ({f['fwhm_low_mv']:5.1f}-{f['fwhm_high_mv']:5.1f}) {f['surround_pct']:6.1f} "
                   f"(>{f['surround_low_pct']:6.2f}) {f['peak_offset_mv']:10.1f} {f['settling_us']:10.1f} "
                   f"{f['vdc_asymmetry']:6.2f}")
    out.append("  (values in parentheses are the budget's 3 sigma bounds on the model)")
    return out
