# ------------------------------------------------------------------------------
# search.py : least-area search of a cell on its model
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

from . import sim
from .layout import plan as plans


class SearchError(Exception):
    """A target that the devices cannot meet, or a search that failed."""


@dataclass(frozen=True)
class Plan:
    """How a cell is searched: its variables, their bounds (um) and the optimiser's settings."""
    variables:  tuple
    least:      tuple
    most:       tuple
    iterations: int
    step:       float             # first step, in ln of a size
    tolerance:  float
    passes:     int   = 1         # relinearisations of the held terms
    trust:      float = None      # largest move of a pass in ln of a size, or the whole bounds
    settled:    float = 0.0       # a pass that changes the objective by less ends the search
    slack:      float = 0.0       # least margin inside the search, for the rounding onto the grid


@dataclass
class Result:
    sizes:       object
    corners:     list
    area:        float
    arrangement: str = None
    margins:     dict = field(default_factory=dict)


@dataclass
class Held:
    """What a pass holds of its start point: the mismatch slopes of every corner and the box's footprint."""
    slopes:      dict
    arrangement: str
    footprint:   object


class Boxed:
    """Hooks of a cell searched for its drawn box: each pass holds the footprint of the arrangement of least
    drawn box at its start. The cell gives design(sizes, arrangement) and best_arrangement(sizes)."""

    def held(self, slopes, sizes):
        arrangement, _ = self.best_arrangement(sizes)
        return Held(slopes, arrangement, plans.Footprint.of(self.design(sizes, arrangement)))

    def objective(self, sizes, held):
        try:
            return held.footprint.area(self.design(sizes, held.arrangement))
        except plans.LayoutError:
            return plans.UNDRAWN

    def note(self, held):
        return f" ({held.arrangement})"


def broken(margins):
    return [name for name, value in margins.items() if value < 0]


# ------------------------------------------------------------------------------
# One start
# ------------------------------------------------------------------------------
# A cell gives the search its plan and these hooks:
#   check(target, fits, conditions), starts(target)       a target it can take, {name: start sizes}
#   point(sizes), sizes_at(x, target, start)              ln sizes and back
#   hold(sizes, target, fits, conditions, rows)           terms held through a pass, or None
#   margins(sizes, target, fits, conditions, rows, held)  {constraint: margin, met at zero or more}
#   count(conditions)                                     how many margins there are
#   objective(sizes, held), note(held)                    area to minimise, and its label in the log
#   candidates(x, target, start)                          sizes on the grid, in the order tried
#   finish(sizes, target, fits, conditions, rows, margins) the Result
#   failed_note(target)                                   the target, in the message of a search that fails
#   errors, failures                                      exceptions of a point without figures, of a failed start

def _best_visited(cache, failed, objective):
    """The visited point of least objective that meets every constraint, or else the one nearest to meeting them."""
    good = [(min(margins), key) for key, margins in cache.items() if key not in failed]
    if not good:
        raise SearchError("no point of the pass gave the model's figures")
    met = [key for least, key in good if least >= 0]
    if met:
        return min(met, key=lambda key: (objective(np.array(key)), key))
    return max(good)[1]


def one(cell, target, fits, conditions, rows, start, log=None):
    """The least-objective sizes from one start that meet every constraint on the model, on the grid."""
    plan = cell.plan
    low, high = np.log(plan.least), np.log(plan.most)
    x = cell.point(start)
    count = None

    # Each pass holds the cell's slow terms of its start point and moves at most
    # the trust step, because the terms change with the sizes; the passes stop once
    # the objective settles with every margin met on the terms of the point itself.
    previous = None
    for outer in range(plan.passes):
        held = cell.hold(cell.sizes_at(x, target, start), target, fits, conditions, rows)
        start_margin = None
        if plan.passes > 1:
            start_margin = min(cell.margins(cell.sizes_at(x, target, start), target, fits, conditions, rows, held).values())
        if plan.trust is None:
            here_low, here_high = low, high
        else:
            here_low, here_high = np.maximum(low, x - plan.trust), np.minimum(high, x + plan.trust)
        cache, failed = {}, set()

        # COBYLA can step outside its bounds, so every point is clipped before the model sees it
        def constraints(point):
            point = np.clip(point, here_low, here_high)
            key = tuple(np.round(point, 12))
            if key not in cache:
                try:
                    found = cell.margins(cell.sizes_at(point, target, start), target, fits, conditions, rows, held)
                    cache[key] = np.array(list(found.values())) - plan.slack
                except cell.errors:
                    cache[key] = np.full(count or cell.count(conditions), -1.0)
                    failed.add(key)
            return cache[key]

        count = len(constraints(x))

        def objective(point):
            return cell.objective(cell.sizes_at(np.clip(point, here_low, here_high), target, start), held)

        current = objective(x)
        if previous is not None and start_margin >= 0 and abs(current - previous) <= plan.settled * previous:
            break
        found = optimize.minimize(objective, x, method="COBYLA", bounds=list(zip(here_low, here_high)),
                                  constraints=[{"type": "ineq", "fun": constraints}],
                                  options={"maxiter": plan.iterations, "rhobeg": plan.step, "tol": plan.tolerance})
        x = np.clip(found.x, here_low, here_high)
        if tuple(np.round(x, 12)) in failed:
            # COBYLA can stop on a point whose model has no figures; the pass then
            # keeps the best point it evaluated
            x = np.array(_best_visited(cache, failed, objective))
        previous = current
        if log:
            margin = "" if start_margin is None else f", margin at its start {start_margin:+.3f}"
            log(f"pass {outer + 1}: {objective(x):.1f} um2{cell.note(held)}{margin}, at its end "
                f"{min(constraints(x)) + plan.slack:+.3f} after {found.nfev} points; "
                + ", ".join(f"{name} {value:.3g}" for name, value in zip(plan.variables, np.exp(x))))

    # the point on the grid, checked with fresh terms, in the cell's order of roundings
    margins = {}
    for sizes in cell.candidates(x, target, start):
        try:
            margins = cell.margins(sizes, target, fits, conditions, rows)
        except cell.errors:
            continue
        if not broken(margins):
            return cell.finish(sizes, target, fits, conditions, rows, margins)
    raise SearchError(f"the search ended on sizes that break {', '.join(broken(margins)) or 'the model'} in every "
                      "rounding onto the grid")


# ------------------------------------------------------------------------------
# Starts
# ------------------------------------------------------------------------------

def _from_start(job):
    cell, name, start, target, fits, conditions, rows = job
    passes = []
    try:
        return name, one(cell, target, fits, conditions, rows, start, passes.append), "", passes
    except (SearchError, *cell.errors, *cell.failures) as error:
        return name, None, str(error), passes


def starts(cell, target, fits, conditions, rows, log=None, jobs=1, names=None):
    """The least-area Result over the cell's starts, one process a start."""
    cell.check(target, fits, conditions)
    table = cell.starts(target)
    names = list(table) if names is None else list(names)
    log = log or (lambda text: None)
    if unknown := [name for name in names if name not in table]:
        raise SearchError(f"no start named {', '.join(unknown)}")
    work = [(cell, name, table[name], target, fits, conditions, rows) for name in names]
    found = sim.each(_from_start, work, max(1, min(jobs, len(names))))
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
        raise SearchError(f"the search found no sizes from any start{cell.failed_note(target)}: "
                          + "; ".join(f"{name}: {error}" for name, _, error, _ in found))
    log(f"kept the start {best[0]!r}")
    return best[1]
