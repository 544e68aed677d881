# ------------------------------------------------------------------------------
# predict.py : a cell's sizing model against ngspice at tt
# ------------------------------------------------------------------------------

import math
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import char, netlist, record as records, sim, spec

TOLERANCE = 0.25
CORNER    = "typical"


class PredictError(Exception):
    """A prediction check that cannot be run."""


@dataclass
class Case:
    name:    str
    s:       float
    model:   dict
    ngspice: dict
    figures: tuple = ("fwhm", "peak")

    def error(self, figure):
        return self.model[figure] / self.ngspice[figure] - 1

    @property
    def passed(self):
        return all(abs(self.error(figure)) <= TOLERANCE for figure in self.figures)


@dataclass
class Spread:
    """A figure's position (V) over mismatch samples at one corner, beside the model's mean and sigma."""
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


def spread_lines(found, seeds, figure):
    lines = [f"{figure} over seeds {seeds[0]} to {seeds[-1]} against the model (mV)",
             f"  {'corner':10} {'model sigma':>12} {'samples sigma':>14} {'model offset':>13} {'samples offset':>15}"]
    for one in found:
        lines.append(f"  {one.corner:10} {1e3 * one.model_sigma:12.2f} {1e3 * one.sigma:14.2f} "
                     f"{1e3 * one.model_offset():13.1f} {1e3 * one.offset():15.1f}")
    return lines


def tail_current(design):
    """The tail current (A) that the record was sized for."""
    ib = design.raw.get("ibias_na")
    if isinstance(ib, bool) or not isinstance(ib, (int, float)) or not ib > 0:
        raise PredictError(f"{design.path}: the record gives no tail current ibias_na, but {ib!r}")
    return 1e-9 * ib


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# A cell gives the check FIGURES {figure: (unit, scale to the unit)} and these hooks:
#   cases(design)                           [(name, S or None, sizes, netlist writer or None for the record's)]
#   model_figures(sizes, condition, fits)   {figure: value} of the model
#   simulate(netlist, condition, folder)    {figure: value} of one ngspice run

def _simulate(job):
    cell, cells, condition, folder = job
    return cell.simulate(cells, condition, folder)


def run(cell, record_path, workers, fit_paths=None, limits=spec.LIMITS, corner=CORNER):
    """The cell's cases, model against ngspice at one corner of the specification, tt unless named."""
    if workers < 1:
        raise PredictError(f"-j must be 1 or more, not {workers}")
    design = records.load(record_path)
    fits = char.load_fits(fit_paths)
    try:
        cases = cell.cases(design)
        condition, = spec.conditions((corner,), ib=tail_current(design), limits=limits)
        models = [cell.model_figures(sizes, condition, fits) for _, _, sizes, _ in cases]
    except (*cell.errors, char.CharError, spec.SpecError) as error:
        raise PredictError(str(error)) from None

    work = Path(tempfile.mkdtemp(prefix="nemora-predict-"))
    try:
        jobs = []
        for k, (name, _, _, writer) in enumerate(cases):
            command = f"nemora predict {cell.NAME} ({name})"
            path = writer(work / f"cell{k}") if writer else netlist.write(design, work / f"cell{k}", command)
            jobs.append((cell, path, condition, work / f"run{k}"))
        simulated = sim.each(_simulate, jobs, workers)
    except (sim.SimError, PredictError, records.RecordError, *cell.errors) as error:
        raise PredictError(f"{error} (run folders kept in {work})") from None
    shutil.rmtree(work)
    return [Case(name, s, model, found, tuple(cell.FIGURES))
            for (name, s, _, _), model, found in zip(cases, models, simulated)]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def line(cell, case):
    parts = [f"{case.name:14}" + ("" if case.s is None else f" S={case.s:<6.4g}")]
    for figure in case.figures:
        unit, scale = cell.FIGURES[figure]
        parts.append(f"{figure} model {scale * case.model[figure]:8.3f} {unit} ngspice {scale * case.ngspice[figure]:8.3f} "
                     f"{unit} ({100 * case.error(figure):+6.1f} %)")
    return "  ".join(parts) + ("  pass" if case.passed else "  FAIL")


def verdict(cases):
    """The final line and whether every figure of every case lies within the tolerance."""
    if not cases:
        return "predict: FAIL, no case was run", False
    for case in cases:
        for figure in case.figures:
            for side, values in (("ngspice", case.ngspice), ("the model", case.model)):
                value = values.get(figure)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                    return f"predict: FAIL, {case.name} has no {figure} from {side}", False
    missed = [f"{case.name} {figure}" for case in cases for figure in case.figures if abs(case.error(figure)) > TOLERANCE]
    total = sum(len(case.figures) for case in cases)
    if missed:
        return f"predict: FAIL, {len(missed)} of {total} figures outside {100 * TOLERANCE:g} % ({', '.join(missed)})", False
    return f"predict: PASS, {total} of {total} figures within {100 * TOLERANCE:g} %", True
