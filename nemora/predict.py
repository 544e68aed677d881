# ------------------------------------------------------------------------------
# predict.py : the bump model against ngspice at tt
# ------------------------------------------------------------------------------

import json
import math
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bump, char, netlist, record as records, sim

TOLERANCE = 0.25
FIGURES   = ("fwhm", "peak")

# fixed test correlators on one pair and one pair of loads, so that a law without
# its S cannot pass on a cell whose S is near 1
TEST_CELLS = {
    "test S=0.5": bump.Sizes(0.3, 4.0, 3.0, 1.5, load_ng=4, corr_ng=1),
    "test S=2":   bump.Sizes(0.3, 4.0, 3.0, 1.5, load_ng=1, corr_ng=1),
}

# the input as two halves about vcm, iout held at vout through the ammeter vout
BENCH = """Vsup  vdd   0     {{vdd}}
Vout  out   0     {{vout}}
Vcm   cm    0     {{vcm}}
Vdv   dv    0     0
Ep    in_p  cm    dv 0 0.5
En    cm    in_n  dv 0 0.5
Ibias vdd   ibias {{iref}}
XB    vdd 0 in_p in_n ibias out {cell}
.option abstol=1e-15 reltol=1e-6
.control
dc Vdv -{span} {span} {step}
wrdata bump.dat i(Vout)
.endc"""
SPAN_V = 0.6
STEP_V = 0.002


class PredictError(Exception):
    """A prediction check that cannot be run."""


@dataclass
class Case:
    name:    str
    s:       float
    model:   dict
    ngspice: dict
    figures: tuple = FIGURES

    def error(self, figure):
        return self.model[figure] / self.ngspice[figure] - 1

    @property
    def passed(self):
        return all(abs(self.error(figure)) <= TOLERANCE for figure in self.figures)


# ------------------------------------------------------------------------------
# Curve
# ------------------------------------------------------------------------------

def curve_figures(dv, current):
    """{fwhm (V), peak (A), centre (V)} of a bump curve: a parabola at the peak, linear half crossings."""
    dv, current = np.asarray(dv, float), np.asarray(current, float)
    if dv.ndim != 1 or dv.shape != current.shape or len(dv) < 5 or not np.all(np.isfinite(current)):
        raise PredictError("the bump curve is not a list of finite points")
    if not np.all(np.diff(dv) > 0):
        raise PredictError("the bump curve's dV does not rise from point to point")
    k = int(np.argmax(current))
    if k in (0, len(dv) - 1):
        raise PredictError("the bump curve peaks at an end of the sweep")
    (left, middle, right), step = current[k - 1:k + 2], dv[k + 1] - dv[k]
    bend = left - 2 * middle + right
    shift = 0.5 * (left - right) / bend if bend < 0 else 0.0
    centre = dv[k] + shift * step
    peak = middle - 0.25 * (left - right) * shift
    half = peak / 2
    below = [j for j in range(k) if current[j] < half]
    above = [j for j in range(k + 1, len(dv)) if current[j] < half]
    if not below or not above:
        raise PredictError("the bump curve does not fall to half its peak on both sides")
    j, m = below[-1], above[0]
    low = dv[j] + (half - current[j]) / (current[j + 1] - current[j]) * (dv[j + 1] - dv[j])
    high = dv[m - 1] + (half - current[m - 1]) / (current[m] - current[m - 1]) * (dv[m] - dv[m - 1])
    return {"fwhm": high - low, "peak": peak, "centre": centre}


def read_curve(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PredictError(f"{path}: no bump curve ({error})") from None
    if data.shape[1] < 2:
        raise PredictError(f"{path}: the bump curve has no current column")
    return data[:, 0], data[:, 1]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def cell_netlist(sizes, folder, name):
    """The test cell's record and netlist, written into a folder of its own."""
    folder.mkdir(parents=True)
    path = folder / "bump.json"
    path.write_text(json.dumps(bump.record(sizes, f"nemora predict bump ({name})")))
    return netlist.write(records.load(path), folder, f"nemora predict bump ({name})")


def curve(cells, condition, folder, seed=None):
    """(dV, Iout) of one bench run of the cell at a corner, with the kit's mismatch for a seed."""
    params = {"vout": condition.vout, "vcm": condition.vcm, "iref": condition.ib}
    body = BENCH.format(cell=bump.CELL, span=SPAN_V, step=STEP_V)
    run = sim.run(body, cells, sim.Corner(condition.process, condition.vdd, condition.temp), params, seed=seed,
                  folder=folder)
    return read_curve(run.folder / "bump.dat")


def _simulate(job):
    cells, condition, seed, folder = job
    return curve_figures(*curve(cells, condition, folder, seed))


def tail_current(design):
    """The tail current (A) that the record was sized for."""
    ib = design.raw.get("ibias_na")
    if isinstance(ib, bool) or not isinstance(ib, (int, float)) or not ib > 0:
        raise PredictError(f"{design.path}: the record gives no tail current ibias_na, but {ib!r}")
    return 1e-9 * ib


def model_figures(sizes, condition, fits):
    model = bump.build(sizes, condition, fits)
    return {"fwhm": model.fwhm(), "peak": model.peak()[1]}


def run(record_path, workers, fit_paths=None):
    """The sized bump and the two test correlators, model against ngspice at tt; returns the cases."""
    if workers < 1:
        raise PredictError(f"-j must be 1 or more, not {workers}")
    design = records.load(record_path)
    sizes = bump.sizes_of(design)
    fits = bump.load_fits(fit_paths)
    condition, = bump.conditions(("typical",), ib=tail_current(design))
    cells = {"sized bump": sizes, **TEST_CELLS}

    work = Path(tempfile.mkdtemp(prefix="nemora-predict-"))
    try:
        jobs = []
        for k, (name, one) in enumerate(cells.items()):
            path = cell_netlist(one, work / f"cell{k}", name) if name in TEST_CELLS else \
                netlist.write(design, work / f"cell{k}", f"nemora predict bump ({name})")
            jobs.append((path, condition, None, work / f"run{k}"))
        simulated = sim.each(_simulate, jobs, workers)
    except (sim.SimError, PredictError, records.RecordError) as error:
        raise PredictError(f"{error} (run folders kept in {work})") from None
    shutil.rmtree(work)
    return [Case(name, one.s_total(), model_figures(one, condition, fits), found)
            for (name, one), found in zip(cells.items(), simulated)]


# ------------------------------------------------------------------------------
# Offset against mismatch samples
# ------------------------------------------------------------------------------

@dataclass
class Spread:
    corner:       str
    model_mean:   float
    model_sigma:  float
    samples:      list

    @property
    def mean(self):
        return float(np.mean(self.samples))

    @property
    def sigma(self):
        return float(np.std(self.samples, ddof=1))

    def offset(self):
        return abs(self.mean) + 3 * self.sigma

    def model_offset(self):
        return abs(self.model_mean) + 3 * self.model_sigma


def spread(record_path, seeds, workers, fit_paths=None):
    """The peak position's mean and sigma on the model and over the kit's mismatch seeds, at every corner."""
    seeds = list(seeds)
    if len(seeds) < 2 or workers < 1:
        raise PredictError(f"the spread needs 2 seeds or more and -j of 1 or more, not {len(seeds)} and {workers}")
    design = records.load(record_path)
    sizes = bump.sizes_of(design)
    fits = bump.load_fits(fit_paths)
    conditions = bump.conditions(ib=tail_current(design))
    work = Path(tempfile.mkdtemp(prefix="nemora-spread-"))
    try:
        cells = netlist.write(design, work / "cell", "nemora predict bump --mc")
        jobs = [(cells, condition, seed, work / f"{condition.name}_seed{seed}") for condition in conditions for seed in seeds]
        centres = [found["centre"] for found in sim.each(_simulate, jobs, workers)]
    except (sim.SimError, PredictError) as error:
        raise PredictError(f"{error} (run folders kept in {work})") from None
    shutil.rmtree(work)
    found = []
    for k, condition in enumerate(conditions):
        mean, sigma, _ = bump.build(sizes, condition, fits).offset()
        found.append(Spread(condition.name, mean, sigma, centres[k * len(seeds):(k + 1) * len(seeds)]))
    return found


def spread_lines(found, seeds):
    lines = [f"peak position over seeds {seeds[0]} to {seeds[-1]} against the model (mV)",
             f"  {'corner':10} {'model sigma':>12} {'samples sigma':>14} {'model offset':>13} {'samples offset':>15}"]
    for one in found:
        lines.append(f"  {one.corner:10} {1e3 * one.model_sigma:12.2f} {1e3 * one.sigma:14.2f} "
                     f"{1e3 * one.model_offset():13.1f} {1e3 * one.offset():15.1f}")
    return lines


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def line(case):
    parts = [f"{case.name:12} S={case.s:<6.4g}"]
    for figure, scale, unit in (("fwhm", 1e3, "mV"), ("peak", 1e9, "nA")):
        parts.append(f"{figure} model {scale * case.model[figure]:8.3f} {unit} ngspice {scale * case.ngspice[figure]:8.3f} "
                     f"{unit} ({100 * case.error(figure):+6.1f} %)")
    return "  ".join(parts) + ("  pass" if case.passed else "  FAIL")


def verdict(cases):
    """The final line and whether every figure of every case lies within the tolerance."""
    if not cases:
        return "predict: FAIL, no case was run", False
    for case in cases:
        for figure in FIGURES:
            value = case.ngspice.get(figure)
            if not isinstance(value, float) or not math.isfinite(value) or value <= 0:
                return f"predict: FAIL, {case.name} has no {figure} from ngspice", False
    missed = [f"{case.name} {figure}" for case in cases for figure in FIGURES if abs(case.error(figure)) > TOLERANCE]
    total = len(cases) * len(FIGURES)
    if missed:
        return f"predict: FAIL, {len(missed)} of {total} figures outside {100 * TOLERANCE:g} % ({', '.join(missed)})", False
    return f"predict: PASS, {total} of {total} figures within {100 * TOLERANCE:g} %", True
