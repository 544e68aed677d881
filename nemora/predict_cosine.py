# ------------------------------------------------------------------------------
# predict_cosine.py : the cosine model against ngspice at tt
# ------------------------------------------------------------------------------

import math
import shutil
import tempfile
from pathlib import Path

from . import bump, cosine, measure, mc, netlist, record as records, sim
from .predict import TOLERANCE, Case, PredictError, tail_current

BENCH   = Path("benches/profile.sp")
LIMITS  = Path("signoff/cosine.limits.toml")
CORNER  = "typical"

# figure: (unit, what it is)
FIGURES = {
    "fwhm":   ("mV", "centre lobe width"),
    "centre": ("nA", "centre peak"),
    "depth":  ("nA", "surround depth"),
}


def case(name, model, ngspice):
    """A prediction case of the cosine cell, whose S is not one figure."""
    return Case(name, None, model, ngspice, tuple(FIGURES))


def figures_of(profile):
    """The three checked figures of a profile's figures."""
    depth = max(profile["surround_left_na"], profile["surround_right_na"])
    return {"fwhm": profile["fwhm_mv"], "centre": profile["centre_na"], "depth": depth}


def simulate(cells, folder, limits=LIMITS):
    """The checked figures of one run of the profile bench at tt."""
    try:
        corner, params = mc.corner(mc.load(limits)[0], CORNER)
        run = sim.run(sim.body(BENCH), [cells], corner, params, folder=folder)
        table = measure.read_table(run.folder / measure.PROFILE_FILE, measure.PROFILE_COLUMNS)
        return figures_of(measure.profile_figures(table))
    except (mc.MonteCarloError, measure.MeasureError) as error:
        raise PredictError(str(error)) from None


def run(record_path, fit_paths=None, limits=LIMITS):
    """The sized cosine cell, model against ngspice on its netlist at tt; returns the case."""
    design = records.load(record_path)
    try:
        sizes = cosine.sizes_of(design)
    except cosine.CosineError as error:
        raise PredictError(str(error)) from None
    fits = bump.load_fits(fit_paths)
    condition, = bump.conditions((CORNER,), ib=tail_current(design), limits=limits)
    try:
        model = figures_of(cosine.build(sizes, condition, fits).figures())
    except cosine.CosineError as error:
        raise PredictError(str(error)) from None

    work = Path(tempfile.mkdtemp(prefix="nemora-predict-"))
    try:
        cells = netlist.write(design, work / "cell", "nemora predict cosine")
        found = simulate(cells, work / "run", limits)
    except (sim.SimError, PredictError) as error:
        raise PredictError(f"{error} (run folders kept in {work})") from None
    shutil.rmtree(work)
    return case("sized cosine", model, found)


def line(case):
    parts = [f"{case.name:14}"]
    for figure, (unit, _) in FIGURES.items():
        parts.append(f"{figure} model {case.model[figure]:8.3f} {unit} ngspice {case.ngspice[figure]:8.3f} {unit} "
                     f"({100 * case.error(figure):+6.1f} %)")
    return "  ".join(parts) + ("  pass" if case.passed else "  FAIL")


def verdict(case):
    """The final line and whether every figure lies within the tolerance."""
    for figure in FIGURES:
        for side, values in (("ngspice", case.ngspice), ("the model", case.model)):
            value = values.get(figure)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                return f"predict: FAIL, {side} gives no {FIGURES[figure][1]} ({value!r})", False
    missed = [FIGURES[figure][1] for figure in FIGURES if abs(case.error(figure)) > TOLERANCE]
    if missed:
        return (f"predict: FAIL, {len(missed)} of {len(FIGURES)} figures outside {100 * TOLERANCE:g} % "
                f"({', '.join(missed)})"), False
    return f"predict: PASS, {len(FIGURES)} of {len(FIGURES)} figures within {100 * TOLERANCE:g} %", True
