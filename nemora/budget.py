# ------------------------------------------------------------------------------
# budget.py : matching budget of the cosine cell's comparison
# ------------------------------------------------------------------------------

import math
import shutil
import statistics
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from scipy import optimize

from . import char, mc, measure, netlist, sim

BENCH      = Path("benches/budget.sp")
LIMITS     = Path("signoff/cosine.limits.toml")
FITS       = Path("tests/cases")
DATA_FILE  = "budget.dat"
COLUMNS    = (*measure.PROFILE_COLUMNS, "ibump", "ireplica")

# the diodes whose currents give r, by the net of their drain and gate
BUMP_NET      = "nbump"
REFERENCE_NET = "nref"

# figures of the budget and the specification rows that bound them
FIGURES = ("r", "centre_na", "fwhm_mv", "surround_na", "surround_pct", "peak_mv")
BOUNDED = {"centre_na": "centre_peak_mismatch", "fwhm_mv": "fwhm_mismatch", "surround_pct": "surround_mismatch"}
SPREAD  = 3.0           # sigmas that must lie inside a row's limits

# The budget's sigma of r and of the surround depth must lie this close to the
# sample deviation of a Monte Carlo run, which catches a factor of 2.
AGREEMENT = ("r", "surround_na")
TOLERANCE = 0.25


class BudgetError(Exception):
    """A budget that cannot be drawn up."""


@dataclass
class Device:
    name:       str
    model:      str
    area_um2:   float
    sigma_vt:   float   # V
    sigma_beta: float   # relative


@dataclass
class Budget:
    corner:   str
    nominal:  dict
    devices:  list
    terms:    dict = field(default_factory=dict)   # figure: {device: (vt term, beta term)}

    def sigma(self, figure):
        return math.sqrt(sum(vt * vt + beta * beta for vt, beta in self.terms[figure].values()))

    def ratio_bound(self, side, spread=None):
        """surround_pct at -3 sigma (side -1) or +3 sigma (side 1), from the depth and centre terms.

        The ratio of two figures that are each linear in the mismatch is not linear
        itself, so the bound is the x for which depth - x centre / 100 lies exactly
        spread sigmas from zero.
        """
        spread = SPREAD if spread is None else spread
        depth, centre = self.nominal["surround_na"], self.nominal["centre_na"]
        names = list(self.terms["surround_na"])

        def margin(x):
            variance = sum((d - x * c / 100) ** 2 + (db - x * cb / 100) ** 2
                           for (d, db), (c, cb) in ((self.terms["surround_na"][name], self.terms["centre_na"][name])
                                                    for name in names))
            return side * (x * centre / 100 - depth) - spread * math.sqrt(variance)

        middle = 100 * depth / centre
        step = max(abs(middle), 1.0)
        far = middle + side * step
        while margin(far) < 0:
            step *= 2
            far = middle + side * step
            if step > 1e6:
                raise BudgetError(f"the centre lobe reaches zero within {spread:g} sigma, so the surround has no bound")
        return optimize.brentq(margin, min(middle, far), max(middle, far), xtol=1e-12, rtol=1e-12, maxiter=200)

    def ranking(self, figure):
        """(device, variance share) of one figure, largest first."""
        total = self.sigma(figure) ** 2
        shares = [(name, (vt * vt + beta * beta) / total if total > 0 else 0.0)
                  for name, (vt, beta) in self.terms[figure].items()]
        return sorted(shares, key=lambda item: (-item[1], item[0]))


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def mismatch_of(path, device):
    """AVT (V um) and Abeta (1 um) of a device from its fit file."""
    fits = char.load(path, device)
    found = fits.get("mismatch")
    values = []
    for key in ("avt_mv_um", "abeta_pct_um"):
        value = found.get(key) if isinstance(found, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1e3:
            raise BudgetError(f"{path}: the fits of {device} hold no {key} (found {value!r}); "
                              f"`{char.command(device, list(char.TEMPS))}` writes it")
        values.append(float(value))
    return 1e-3 * values[0], 1e-2 * values[1]


def pelgrom(design, fits_folder=FITS):
    """Each device of the record with its one-sigma VT and beta mismatch."""
    constants = {}
    devices = []
    for one in design.devices:
        if one.model not in constants:
            constants[one.model] = mismatch_of(Path(fits_folder) / char.fit_file(one.model), one.model)
        avt, abeta = constants[one.model]
        area = one.w * one.l * one.count
        devices.append(Device(one.name, one.model, area, avt / math.sqrt(area), abeta / math.sqrt(area)))
    return devices


def corners(limits=LIMITS):
    """The corner names of the specification."""
    try:
        return list(mc.load(limits)[0])
    except mc.MonteCarloError as error:
        raise BudgetError(str(error)) from None


def corner(name, limits=LIMITS):
    """(sim.Corner, bench parameters) of a corner of the specification."""
    try:
        return mc.corner(mc.load(limits)[0], name)
    except (mc.MonteCarloError, sim.SimError) as error:
        raise BudgetError(str(error)) from None


def limits_of(limits=LIMITS):
    """{budget figure: (min, max)} from the specification's mismatch rows."""
    try:
        rows = {row.name: row for row in mc.load(limits)[1]}
    except mc.MonteCarloError as error:
        raise BudgetError(str(error)) from None
    found = {}
    for figure, name in BOUNDED.items():
        if name not in rows:
            raise BudgetError(f"{limits}: no row {name}")
        least, most = rows[name].minimum, rows[name].maximum
        found[figure] = (-math.inf if least is None else least, math.inf if most is None else most)
    return found


# ------------------------------------------------------------------------------
# Bench copy of the cell
# ------------------------------------------------------------------------------

def diode(design, net):
    """The device that sets net as a diode: its gate on net and its drain on net, or on the gate of a follower whose
    source is net."""
    followed = {one.nets["g"] for one in design.devices if one.nets["s"] == net and one.nets["g"] != net}
    found = [one for one in design.devices
             if one.nets["g"] == net and (one.nets["d"] == net or one.nets["d"] in followed)]
    if len(found) != 1:
        raise BudgetError(f"{design.path}: {len(found)} diodes sit on {net}, where the budget reads one")
    return found[0]


def bench_cell(design, shift=None):
    """The cell as a subcircuit with ammeters on the two diodes and one device shifted.

    shift is (device, kind, value): kind "vt" raises the device's |VT| by value (V)
    through a source in series with its gate, and "beta" scales its channel current by
    1 + value through a current-controlled source across drain and source.
    """
    sensed = {diode(design, BUMP_NET).name: BUMP_NET, diode(design, REFERENCE_NET).name: REFERENCE_NET}
    if shift is not None and shift[0] not in {one.name for one in design.devices}:
        raise BudgetError(f"no device {shift[0]} to shift")
    if shift is not None and shift[1] not in ("vt", "beta"):
        raise BudgetError(f"no shift of kind {shift[1]!r}")
    lines = [f".subckt {design.cell} {' '.join(design.pins)}"]
    for one in design.devices:
        nets = dict(one.nets)
        shifted = shift is not None and shift[0] == one.name

        # ammeter of a diode outside the device and its beta source
        if one.name in sensed:
            lines.append(f"Vsense_{sensed[one.name]} {nets['d']} sense_{one.name} 0")
            nets["d"] = f"sense_{one.name}"
        if shifted and shift[1] == "beta":
            lines.append(f"Vbeta_{one.name} {nets['d']} beta_{one.name} 0")
            lines.append(f"Fbeta_{one.name} {nets['d']} {nets['s']} Vbeta_{one.name} {shift[2]:.9g}")
            nets["d"] = f"beta_{one.name}"

        # a higher |VT| is a lower nMOS gate and a higher pMOS gate
        if shifted and shift[1] == "vt":
            sign = -1 if one.kind == "n" else 1
            lines.append(f"Vshift_{one.name} gate_{one.name} {nets['g']} {sign * shift[2]:.9g}")
            nets["g"] = f"gate_{one.name}"

        lines += netlist.instances(one, nets)
    lines += [".ends", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------

def figures(table):
    """Budget figures of one budget.dat table."""
    found = measure.profile_figures(table)
    part = measure.read_part(table)
    dv, bump, reference = part["dv"], part["ibump"], part["ireplica"]

    # r at the bump's peak, which mismatch moves off dV = 0
    top = max(range(len(bump)), key=bump.__getitem__)
    if not 0 < top < len(bump) - 1 or not bump[top] > 0:
        raise BudgetError("the bump current has no peak inside the ramp")
    _, peak = measure.vertex(dv[top - 1:top + 2], bump[top - 1:top + 2])
    if found["centre_na"] <= 0:
        raise BudgetError(f"the centre lobe has vanished ({found['centre_na']:.3g} nA), so no budget is linear there")
    depth = (found["surround_left_na"] + found["surround_right_na"]) / 2
    return {"r": reference[top] / peak, "centre_na": found["centre_na"], "fwhm_mv": found["fwhm_mv"],
            "surround_na": depth, "surround_pct": 100 * depth / found["centre_na"], "peak_mv": found["peak_mv"],
            "bump_na": 1e9 * peak}


def _simulate(job):
    text, deck, corner, params, seed, folder = job
    Path(folder).mkdir(parents=True)
    cells = Path(folder) / "cell.spice"
    cells.write_text(text)
    run_folder = Path(folder) / "run"
    sim.run(sim.body(deck), [cells], corner, params, seed=seed, folder=run_folder)
    try:
        return figures(measure.read_table(run_folder / DATA_FILE, COLUMNS))
    except measure.MeasureError as error:
        raise BudgetError(f"{run_folder}: {error}") from None


def simulate(jobs, workers):
    work = Path(tempfile.mkdtemp(prefix="nemora-budget-"))
    full = [(text, BENCH.resolve(), corner, params, seed, work / f"run{k}")
            for k, (text, corner, params, seed) in enumerate(jobs)]
    try:
        found = sim.each(_simulate, full, workers)
    except (sim.SimError, BudgetError) as error:
        raise BudgetError(f"{error} (run folders kept in {work})") from None
    shutil.rmtree(work)
    return found


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def combine(corner, nominal, devices, plus, minus):
    """A budget from the runs of each device shifted by plus and minus one sigma.

    plus and minus hold, for every device, the figures with VT shifted and with beta
    shifted: {device: (vt figures, beta figures)}.
    """
    terms = {figure: {} for figure in FIGURES}
    for one in devices:
        for figure in FIGURES:
            vt = (plus[one.name][0][figure] - minus[one.name][0][figure]) / 2
            beta = (plus[one.name][1][figure] - minus[one.name][1][figure]) / 2
            terms[figure][one.name] = (vt, beta)
    return Budget(corner, nominal, devices, terms)


def run(design, corner_name, workers, fits_folder=FITS, limits=LIMITS):
    """The budget of a record at one corner of the specification."""
    if workers < 1:
        raise BudgetError(f"-j must be 1 or more, not {workers}")
    conditions, params = corner(corner_name, limits)
    devices = pelgrom(design, fits_folder)

    jobs = [(bench_cell(design), conditions, params, None)]
    for one in devices:
        for sign in (1, -1):
            jobs.append((bench_cell(design, (one.name, "vt", sign * one.sigma_vt)), conditions, params, None))
            jobs.append((bench_cell(design, (one.name, "beta", sign * one.sigma_beta)), conditions, params, None))
    found = simulate(jobs, workers)

    plus, minus = {}, {}
    for k, one in enumerate(devices):
        base = 1 + 4 * k
        plus[one.name] = (found[base], found[base + 1])
        minus[one.name] = (found[base + 2], found[base + 3])
    return combine(corner_name, found[0], devices, plus, minus)


def monte_carlo(design, corner_name, seeds, workers, limits=LIMITS):
    """Budget figures of the unshifted bench copy for each mismatch seed."""
    if workers < 1:
        raise BudgetError(f"-j must be 1 or more, not {workers}")
    conditions, params = corner(corner_name, limits)
    text = bench_cell(design)
    return simulate([(text, conditions, params, seed) for seed in seeds], workers)


def agreement(budget, samples, figure):
    """(predicted, measured, predicted / measured - 1) of one figure's standard deviation."""
    measured = spread(samples, figure)
    if not measured > 0:
        raise BudgetError(f"the samples give {figure} no spread")
    predicted = budget.sigma(figure)
    return predicted, measured, predicted / measured - 1


def spread(samples, figure):
    """Sample standard deviation of one figure over Monte Carlo samples."""
    values = [sample[figure] for sample in samples]
    if len(values) < 2:
        raise BudgetError(f"{len(values)} samples give no spread")
    return statistics.stdev(values)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

UNITS = {"r": "", "centre_na": "nA", "fwhm_mv": "mV", "surround_na": "nA", "surround_pct": "%", "peak_mv": "mV"}


def inside(budget, bounds):
    """{figure: (low, high, inside)} of nominal -+ SPREAD sigma against the row's limits."""
    found = {}
    for figure, (least, most) in bounds.items():
        if figure == "surround_pct":
            low, high = budget.ratio_bound(-1), budget.ratio_bound(1)
        else:
            low = budget.nominal[figure] - SPREAD * budget.sigma(figure)
            high = budget.nominal[figure] + SPREAD * budget.sigma(figure)
        found[figure] = (low, high, least <= low and high <= most)
    return found


def lines(budget, bounds, figure="surround_pct", most=12):
    out = [f"budget of {len(budget.devices)} devices at {budget.corner}",
           "",
           f"{'figure':14}{'nominal':>10}{'sigma':>10}{'-3 sigma':>10}{'+3 sigma':>10}  limit"]
    checked = inside(budget, bounds)
    for name in FIGURES:
        sigma = budget.sigma(name)
        value = budget.nominal[name]
        limit = ""
        if name in checked:
            least, most_value = bounds[name]
            limit = (f"{least:g} to {most_value:g}" if math.isfinite(most_value) else f">= {least:g}")
            limit += " inside" if checked[name][2] else " OUTSIDE"
        low, high = checked[name][:2] if name in checked else (value - SPREAD * sigma, value + SPREAD * sigma)
        out.append(f"{name:14}{value:10.4g}{sigma:10.3g}{low:10.4g}{high:10.4g}  {limit}")
    out += ["", f"contributors to {figure}, largest first",
            f"{'device':10}{'model':14}{'area um2':>10}{'sigma VT mV':>13}{'VT term':>10}{'beta term':>11}{'share':>8}{'sum':>8}"]
    total = 0.0
    by_name = {one.name: one for one in budget.devices}
    for name, share in budget.ranking(figure)[:most]:
        total += share
        one = by_name[name]
        vt, beta = budget.terms[figure][name]
        out.append(f"{name:10}{one.model:14}{one.area_um2:10.3g}{1e3 * one.sigma_vt:13.3g}{vt:10.3g}{beta:11.3g}"
                   f"{100 * share:7.1f}%{100 * total:7.1f}%")
    return out


def comparison(budget, samples, seed):
    """Lines of the budget's sigma against the sample deviation of the Monte Carlo samples."""
    out = [f"sample deviation of {len(samples)} mismatch samples (seeds {seed} to {seed + len(samples) - 1}) "
           f"against the budget at {budget.corner}",
           f"{'figure':14}{'budget':>10}{'samples':>10}{'error':>9}"]
    for figure in FIGURES:
        predicted, measured, error = agreement(budget, samples, figure)
        verdict = ""
        if figure in AGREEMENT:
            verdict = "  within" if abs(error) <= TOLERANCE else "  OUTSIDE"
            verdict += f" {100 * TOLERANCE:g} %"
        out.append(f"{figure:14}{predicted:10.4g}{measured:10.4g}{100 * error:+8.1f}%{verdict}")
    return out
