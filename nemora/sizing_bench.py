# ------------------------------------------------------------------------------
# sizing_bench.py : model sizing against an ngspice-driven search
# ------------------------------------------------------------------------------

import argparse
import math
import shutil
import statistics
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import bump, char, predict, sim, spec
from .search import SearchError

TARGET       = bump.Target(0.25, 100e-9)
SAMPLER_SEED = 1
FAILED       = 10.0     # every constraint of a trial without figures, in units of its own tolerance

# name, least and most value (um), as in the model sizing
VARIABLES = (
    ("pair_w", bump.LEAST_W,      bump.MOST_W),
    ("pair_l", bump.LEAST_L,      bump.MOST_L),
    ("unit_w", bump.LEAST_W,      bump.MOST_W),
    ("unit_l", bump.LEAST_UNIT_L, bump.MOST_L),
)


class BenchError(Exception):
    """A benchmark that cannot be run or judged."""


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    folder:    Path
    cell:      Path
    condition: spec.Condition
    seed:      int | None


@dataclass
class Outcome:
    figures:    dict | None
    failure:    str | None      # ngspice gave no curve
    unmeasured: str | None      # a curve without a peak or without both half crossings
    seconds:    float


@dataclass
class Measured:
    corners:    dict = field(default_factory=dict)
    seconds:    list = field(default_factory=list)
    failures:   list = field(default_factory=list)
    unmeasured: list = field(default_factory=list)

    @property
    def complete(self):
        return not self.failures and not self.unmeasured


def _run(job):
    start = time.perf_counter()
    try:
        curve = bump.curve(job.cell, job.condition, job.folder, job.seed)
    except (sim.SimError, predict.PredictError, OSError) as error:
        return Outcome(None, str(error), None, time.perf_counter() - start)
    seconds = time.perf_counter() - start
    try:
        return Outcome({key: float(value) for key, value in bump.curve_figures(*curve).items()}, None, None, seconds)
    except predict.PredictError as error:
        return Outcome(None, None, str(error), seconds)


def measure(sizes, folder, pool, seeds, conditions):
    """ngspice figures of one sized bump: a nominal run and one run a mismatch seed at every corner."""
    cell = bump.cell_netlist(sizes, folder / "cell", "sizing bench")
    jobs = [Job(folder / f"{condition.name}_{'nominal' if seed is None else f'seed{seed}'}", cell, condition, seed)
            for condition in conditions for seed in (None, *range(1, seeds + 1))]
    outcomes = list(pool.map(_run, jobs))

    measured = Measured(seconds=[one.seconds for one in outcomes],
                        failures=[one.failure for one in outcomes if one.failure],
                        unmeasured=[one.unmeasured for one in outcomes if one.unmeasured])
    if not measured.complete:
        return measured
    for condition in conditions:
        found = [one.figures for job, one in zip(jobs, outcomes) if job.condition is condition]
        nominal, centres = found[0], [one["centre"] for one in found[1:]]
        mean, sigma = statistics.fmean(centres), statistics.stdev(centres)
        measured.corners[condition.name] = bump.Figures(condition.name, nominal["fwhm"], nominal["peak"], mean, sigma,
                                                        abs(mean) + 3 * sigma, math.nan)
    return measured


def margins(measured):
    """The model sizing's margins less the loads' inversion bound, which only the model needs."""
    rows = bump.margins(list(measured.corners.values()), TARGET)
    return {name: margin for name, margin in rows.items() if not name.startswith("weak_loads")}


def load_ic(sizes, conditions, fits):
    """{corner: the loads' inversion coefficient at half the tail current} on the fits."""
    return {condition.name: condition.ib / 2 / bump.build(sizes, condition, fits).devices["PL1"]["ispec"]
            for condition in conditions}


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

@dataclass
class Trial:
    number:   int
    sizes:    bump.Sizes
    measured: Measured
    margins:  dict

    @property
    def feasible(self):
        return self.measured.complete and all(margin >= 0 for margin in self.margins.values())

    @property
    def violation(self):
        return sum(max(0.0, -value) for value in self.constraints)

    @property
    def constraints(self):
        if not self.measured.complete:
            return [FAILED] * len(self.margins)
        return [-margin / _tolerance(name) for name, margin in self.margins.items()]


def _tolerance(name):
    """The unit of a margin, as the model sizing scales it."""
    if name.startswith("fwhm"):
        return TARGET.fwhm * bump.FWHM_TOLERANCE if name.endswith("typical") else bump.FWHM_RANGE[0]
    return bump.OFFSET_LIMIT


def snapped(values):
    """Sizes of a point of the search, each value on the grid and within its bounds."""
    drawn = [min(max(round(value / bump.GRID) * bump.GRID, low), high) for value, (_, low, high) in zip(values, VARIABLES)]
    load_ng, corr_ng = bump.fingers(TARGET.s)
    return bump.Sizes(*(round(value, 6) for value in drawn), load_ng=load_ng, corr_ng=corr_ng)


def constraint_names(conditions):
    names = []
    for condition in conditions:
        names += [f"fwhm_high_{condition.name}", f"fwhm_low_{condition.name}", f"offset_{condition.name}"]
    return names


def search(trials, seeds, conditions, pool, work):
    """(every trial, the measurement of every distinct size) of a TPE search on ngspice."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="minimize", sampler=optuna.samplers.TPESampler(seed=SAMPLER_SEED))
    names = constraint_names(conditions)
    done, cache = [], {}

    # Sizes that snap to a point already run reuse its figures, so no run is repeated.
    def objective(trial):
        values = [trial.suggest_float(name, low, high, log=True) for name, low, high in VARIABLES]
        sizes = snapped(values)
        if sizes not in cache:
            folder = work / f"trial{trial.number:04d}"
            cache[sizes] = measure(sizes, folder, pool, seeds, conditions)
            if not cache[sizes].failures:
                shutil.rmtree(folder)
        measured = cache[sizes]

        one = Trial(trial.number, sizes, measured, margins(measured) if measured.complete else dict.fromkeys(names, -1.0))
        if list(one.margins) != names:
            raise BenchError(f"the constraints of trial {trial.number} are {', '.join(one.margins)}, not {', '.join(names)}")
        for name, value in zip(names, one.constraints):
            trial.set_constraint(name, value)
        done.append(one)
        if (trial.number + 1) % 20 == 0:
            print(f"sizing_bench: trial {trial.number + 1} of {trials}, {sum(one.feasible for one in done)} feasible",
                  file=sys.stderr, flush=True)
        return sizes.gate_area()

    study.optimize(objective, n_trials=trials)
    return done, list(cache.values())


def best(done):
    """The least-area feasible trial, else the one nearest to feasible; ties go to the earlier trial."""
    feasible = [one for one in done if one.feasible]
    if feasible:
        return min(feasible, key=lambda one: (one.sizes.gate_area(), one.number))
    measured = [one for one in done if one.measured.complete] or done
    return min(measured, key=lambda one: (one.violation, one.number))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _um(sizes):
    return f"{sizes.pair_w:g}/{sizes.pair_l:g}", f"{sizes.load_ng}x {sizes.unit_w:g}/{sizes.unit_l:g}"


def _table(rows):
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def report(args, model, ngspice, conditions, fits):
    lines = [f"sizing_bench: bump for FWHM {1e3 * TARGET.fwhm:g} mV at tt and Ib {1e9 * TARGET.ib:g} nA, "
             f"{args.jobs} workers, {args.trials} trials, {args.seeds} mismatch seeds a corner, "
             f"sampler seed {SAMPLER_SEED}", ""]
    results = (("model", model), ("ngspice", ngspice))

    # methods
    rows = [["method", "search runs", "search s", "run s", "check runs", "check s", "area um2", "pair W/L um",
             "loads W/L um"]]
    for name, result in results:
        pair, unit = _um(result["sizes"])
        check = result.get("check")
        rows.append([name, str(result["runs"]),
                     f"{result['seconds']:.1f}",
                     f"{statistics.fmean(result['run_seconds']):.3f}" if result["run_seconds"] else "-",
                     str(len(check.seconds)) if check else "-", f"{result['check_seconds']:.1f}" if check else "-",
                     f"{result['sizes'].gate_area():.2f}", pair, unit])
    lines += _table(rows) + [""]

    # figures at each corner
    rows = [["result", "corner", "fwhm mV", "peak nA", "mean mV", "sigma mV", "offset mV", "load IC", "met"]]
    verdicts = []
    for name, result in results:
        measured = result["measured"]
        try:
            ic = load_ic(result["sizes"], conditions, fits)
        except (bump.BumpError, ValueError) as error:
            ic = {}
            verdicts.append(f"{name}: load IC not computed ({error})")
        broken = [row for row, margin in margins(measured).items() if margin < 0]
        for condition in conditions:
            one = measured.corners[condition.name]
            rows.append([name, condition.name, f"{1e3 * one.fwhm:.1f}", f"{1e9 * one.peak:.3f}",
                         f"{1e3 * one.centre:+.2f}", f"{1e3 * one.sigma:.2f}", f"{1e3 * one.offset:.1f}",
                         f"{ic[condition.name]:.3f}" if condition.name in ic else "-",
                         "no" if any(row.endswith(condition.name) for row in broken) else "yes"])
        verdicts.append(f"{name}: " + (f"breaks {', '.join(broken)}" if broken else "meets every constraint")
                        + " in ngspice" + (f", loads above IC {bump.WEAK_IC:g} at "
                        f"{sum(value > bump.WEAK_IC for value in ic.values())} of {len(conditions)} corners" if ic else ""))
    lines += _table(rows) + [""] + verdicts

    done, chosen = ngspice["trials"], ngspice["trial"]
    lines.append(f"search: {len(done)} trials, {ngspice['distinct']} distinct sizes, "
                 f"{sum(one.feasible for one in done)} feasible, "
                 f"{sum(bool(one.measured.failures) for one in done)} with a failed ngspice run, "
                 f"{sum(bool(one.measured.unmeasured) for one in done)} with an unmeasured curve; "
                 f"{'best' if chosen.feasible else 'no feasible trial, nearest'} is trial {chosen.number}")
    return lines


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def parser():
    one = argparse.ArgumentParser(prog="python3 -m nemora.sizing_bench",
                                  description="size the bump on the model and with ngspice in the loop, and compare")
    one.add_argument("-j", "--jobs", type=int, default=sim.cores(), help="ngspice worker processes (default the cores "
                                                                        "this process may use)")
    one.add_argument("--trials", type=int, default=120, help="trials of the ngspice search (120)")
    one.add_argument("--seeds", type=int, default=16, help="mismatch seeds a corner (16)")
    return one


def _counted(calls):
    original = sim.run

    def run(*items, **options):
        calls.append(1)
        return original(*items, **options)

    return original, run


def run(args):
    if args.jobs < 1 or args.trials < 1 or args.seeds < 2:
        raise BenchError("-j and --trials must be 1 or more, and --seeds 2 or more")
    try:
        import optuna  # noqa: F401
    except ImportError:
        raise BenchError("optuna is not installed; pip install '.[bench]'") from None
    fits = char.load_fits()
    conditions = spec.conditions()

    # model sizing, with every ngspice run counted
    calls = []
    original, sim.run = _counted(calls)
    try:
        start = time.perf_counter()
        sizes = bump.size(TARGET, fits, conditions).sizes
        seconds = time.perf_counter() - start
    finally:
        sim.run = original
    model = {"sizes": sizes, "runs": len(calls), "seconds": seconds, "run_seconds": []}

    work = Path(tempfile.mkdtemp(prefix="nemora-sizing-bench-"))
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:

        # model result in ngspice, first, so that a broken setup stops before the search
        start = time.perf_counter()
        check = measure(sizes, work / "model", pool, args.seeds, conditions)
        model["check_seconds"] = time.perf_counter() - start
        if not check.complete:
            raise BenchError(f"the model-sized bump has no ngspice figures: {(check.failures + check.unmeasured)[0]} "
                             f"(run folders kept in {work})")
        shutil.rmtree(work / "model")
        model.update(check=check, measured=check)

        # ngspice in the loop
        start = time.perf_counter()
        done, distinct = search(args.trials, args.seeds, conditions, pool, work)
        seconds = time.perf_counter() - start

    chosen = best(done)
    if not chosen.measured.complete:
        raise BenchError(f"no trial of the search has ngspice figures (run folders kept in {work})")
    run_seconds = [value for measured in distinct for value in measured.seconds]
    ngspice = {"sizes": chosen.sizes, "runs": len(run_seconds), "seconds": seconds, "run_seconds": run_seconds,
               "measured": chosen.measured, "trials": done, "trial": chosen, "distinct": len(distinct)}
    print("\n".join(report(args, model, ngspice, conditions, fits)))

    failed = [message for measured in distinct for message in measured.failures]
    if failed:
        raise BenchError(f"{len(failed)} ngspice runs of the search failed, the first {failed[0]} "
                         f"(run folders kept in {work})")
    work.rmdir()
    return 0


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return run(args)
    except (BenchError, SearchError, bump.SizeError, bump.BumpError, spec.SpecError, sim.SimError,
            predict.PredictError) as error:
        print(f"sizing_bench: FAIL, {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
