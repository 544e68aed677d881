# ------------------------------------------------------------------------------
# calibrate.py : the mismatch model set beside samples
# ------------------------------------------------------------------------------

import csv
import hashlib
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from scipy import stats

from . import budget, char, cosine, mc, record as records, spec

FOLDER  = Path("tests/cases/calibration")
FIGURES = ("r", "centre_na", "fwhm_mv", "surround_na", "surround_pct", "peak_mv")

# figures that are ratios of two currents, whose spread is fitted in ln
RATIOS = ("r", "surround_pct")

# the rows whose bounds the sizing holds, by figure and side
BOUND_SIDE = {"r": 0, "centre_na": -1, "fwhm_mv": -1, "surround_na": 0, "surround_pct": -1, "peak_mv": 1}

CONFIDENCE = 0.90
SPREAD     = budget.SPREAD
LEAST      = 20            # samples that a comparison needs


class CalibrationError(Exception):
    """Samples or a model that cannot be set side by side."""


# ------------------------------------------------------------------------------
# Sample files
# ------------------------------------------------------------------------------

def digest(path):
    """The first 12 hex digits of the sha256 of a file."""
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]
    except OSError as error:
        raise CalibrationError(f"{path}: {error.strerror}") from None


def sample_file(corner, folder=FOLDER):
    return Path(folder) / f"cosine_{corner}.csv"


def write_samples(path, command, record_path, nominal, samples):
    """One corner's samples: [(seed, {figure: value})], with the schematic's nominal figures first."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# written by `{command}` from {record_path} (sha256 {digest(record_path)}); do not edit",
             ",".join(("seed", *FIGURES)),
             ",".join(("nominal", *(f"{nominal[name]:.9g}" for name in FIGURES)))]
    for seed, found in samples:
        lines.append(",".join((str(seed), *(f"{found[name]:.9g}" for name in FIGURES))))
    path.write_text("\n".join(lines) + "\n")
    return path


@dataclass
class Samples:
    path:    Path
    record:  str              # the record's path, as the file names it
    sha:     str              # its digest
    nominal: dict
    seeds:   list
    values:  dict             # figure: [value of each seed]


def read_samples(path):
    """The samples of one corner; a missing, garbled or short file fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CalibrationError(f"{path}: {error.strerror}") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# written by `"):
        raise CalibrationError(f"{path}: the first line does not name the command that wrote it")
    head = lines[0]
    try:
        record = head.split(" from ", 1)[1].split(" (sha256 ", 1)[0]
        sha = head.split("(sha256 ", 1)[1].split(")", 1)[0]
    except IndexError:
        raise CalibrationError(f"{path}: the first line names no record and digest") from None

    rows = list(csv.reader(lines[1:]))
    if not rows or tuple(rows[0]) != ("seed", *FIGURES):
        raise CalibrationError(f"{path}: the columns are not seed, {', '.join(FIGURES)}")
    nominal, seeds, values = None, [], {name: [] for name in FIGURES}
    for number, row in enumerate(rows[1:], start=3):
        if len(row) != len(FIGURES) + 1:
            raise CalibrationError(f"{path}, line {number}: {len(row)} fields, not {len(FIGURES) + 1}")
        try:
            found = [float(value) for value in row[1:]]
        except ValueError:
            raise CalibrationError(f"{path}, line {number}: a figure that is no number") from None
        if not all(math.isfinite(value) for value in found):
            raise CalibrationError(f"{path}, line {number}: a figure that is not finite")
        if row[0] == "nominal":
            if nominal is not None:
                raise CalibrationError(f"{path}, line {number}: a second nominal row")
            nominal = dict(zip(FIGURES, found))
            continue
        if not row[0].isdigit() or int(row[0]) < 1:
            raise CalibrationError(f"{path}, line {number}: the seed {row[0]!r} is no whole number of 1 or more")
        if int(row[0]) in seeds:
            raise CalibrationError(f"{path}, line {number}: the seed {row[0]} comes twice")
        seeds.append(int(row[0]))
        for name, value in zip(FIGURES, found):
            values[name].append(value)
    if nominal is None:
        raise CalibrationError(f"{path}: no nominal row")
    if len(seeds) < LEAST:
        raise CalibrationError(f"{path}: {len(seeds)} samples, fewer than the {LEAST} a comparison needs")
    return Samples(path, record, sha, nominal, seeds, values)


# ------------------------------------------------------------------------------
# Statistics of the samples
# ------------------------------------------------------------------------------

@dataclass
class Spread:
    mean:     float
    sigma:    float
    interval: tuple           # (low, high) of sigma at CONFIDENCE
    least:    float
    most:     float
    normal:   tuple           # (low, high) at -+ SPREAD sigma of a normal fit
    lognormal: tuple | None   # the same of a log-normal fit, where every value is positive
    shape:    str             # the fit whose bound the comparison uses

    def bound(self, side):
        """The fitted bound on one side (-1 low, 1 high)."""
        pair = self.lognormal if self.shape == "log-normal" else self.normal
        return pair[0] if side < 0 else pair[1]


def sigma_interval(sigma, count, confidence=CONFIDENCE):
    """(low, high) of a normal population's sigma from a sample deviation of count samples."""
    if count < 2:
        raise CalibrationError(f"{count} samples give no interval of sigma")
    tail = (1 - confidence) / 2
    dof = count - 1
    return (sigma * math.sqrt(dof / stats.chi2.ppf(1 - tail, dof)),
            sigma * math.sqrt(dof / stats.chi2.ppf(tail, dof)))


def spread(values, ratio=False, spread_sigma=SPREAD):
    """The statistics of one figure's samples; a ratio's bound is that of its log-normal fit."""
    if len(values) < 2:
        raise CalibrationError(f"{len(values)} samples give no spread")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    normal = (mean - spread_sigma * sigma, mean + spread_sigma * sigma)
    lognormal = None
    if all(value > 0 for value in values):
        logs = [math.log(value) for value in values]
        centre, width = statistics.fmean(logs), statistics.stdev(logs)
        lognormal = (math.exp(centre - spread_sigma * width), math.exp(centre + spread_sigma * width))
    if ratio and lognormal is None:
        raise CalibrationError("a ratio with a sample of zero or less has no log-normal fit")
    return Spread(mean, sigma, sigma_interval(sigma, len(values)), min(values), max(values), normal, lognormal,
                  "log-normal" if ratio else "normal")


# ------------------------------------------------------------------------------
# Model beside samples
# ------------------------------------------------------------------------------

@dataclass
class Model:
    """The sizing model's figures of one corner: nominal, sigma and the bounds that the sizing holds."""
    nominal: dict
    sigma:   dict
    bounds:  dict             # figure: (low, high)
    offset:  float


def model_of(design, condition, fits):
    """The model's figures of a record at one corner, as the sizing reads them."""
    try:
        found = cosine.corner_figures(cosine.sizes_of(design), condition, fits, spread=SPREAD)
    except cosine.CosineError as error:
        raise CalibrationError(str(error)) from None
    sigma = {name: found.budget.sigma(name) for name in FIGURES}
    return Model(found.nominal, sigma, found.bounds, found.offset)


def verdict(model_sigma, interval):
    """Where a model's sigma lies against the samples' interval: below, inside or above."""
    low, high = interval
    if not low <= high:
        raise CalibrationError(f"an interval from {low:g} to {high:g} is empty")
    if model_sigma < low:
        return "below"
    if model_sigma > high:
        return "above"
    return "inside"


@dataclass
class Line:
    figure:   str
    model:    Model
    samples:  Spread
    basis:    str             # "linear", or "ln" for a ratio, whose spread is compared in ln
    model_sd: float           # the model's sigma on that basis
    sample_sd: float
    interval: tuple
    verdict:  str


# A ratio's samples lie log-normal, so its sigma is compared in ln, where the
# model's linear sigma over its nominal is the sigma of ln.
def compare(model, samples):
    """[Line] of every figure of one corner."""
    found = []
    for name in FIGURES:
        one = spread(samples.values[name], ratio=name in RATIOS)
        if name in RATIOS:
            if not model.nominal[name] > 0:
                raise CalibrationError(f"the model's {name} is {model.nominal[name]:.4g}, so it has no sigma in ln")
            logs = spread([math.log(value) for value in samples.values[name]])
            basis, model_sd, sample_sd, interval = "ln", model.sigma[name] / model.nominal[name], logs.sigma, logs.interval
        else:
            basis, model_sd, sample_sd, interval = "linear", model.sigma[name], one.sigma, one.interval
        found.append(Line(name, model, one, basis, model_sd, sample_sd, interval, verdict(model_sd, interval)))
    return found


def lines(corner, samples, compared):
    out = [f"{corner}: {len(samples.seeds)} samples, seeds {min(samples.seeds)} to {max(samples.seeds)}, "
           f"of {samples.record} (sha256 {samples.sha})",
           f"{'figure':14}{'schematic':>11}{'model':>10}{'mean':>10}  {'sd of':6}{'model':>9}{'samples':>9}"
           f"{'90 % interval':>20}  {'model':7}{'worst':>10}{'model bnd':>11}{'fit bnd':>10}  fit"]
    for line in compared:
        name, one, model = line.figure, line.samples, line.model
        side = BOUND_SIDE[name]
        if name == "peak_mv":
            model_bound, fitted, least = model.offset, mc.three_sigma(samples.values[name]), max(map(abs, samples.values[name]))
        elif side:
            model_bound = model.bounds[name][0 if side < 0 else 1]
            fitted, least = one.bound(side), one.least if side < 0 else one.most
        else:
            model_bound, fitted, least = math.nan, math.nan, math.nan
        low, high = line.interval
        out.append(f"{name:14}{samples.nominal[name]:11.4g}{model.nominal[name]:10.4g}{one.mean:10.4g}  "
                   f"{line.basis:6}{line.model_sd:9.4g}{line.sample_sd:9.4g}{f'{low:.4g} to {high:.4g}':>20}  "
                   f"{line.verdict:7}{least:10.4g}{model_bound:11.4g}{fitted:10.4g}  {one.shape}")
    return out


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def sample_runs(design, corner_name, seeds, workers):
    """(nominal figures, [(seed, figures)]) of the budget bench on the record's schematic."""
    found = budget.monte_carlo(design, corner_name, [None, *seeds], workers)
    return found[0], list(zip(seeds, found[1:]))


def run(design_path, corners, count, seed, workers, folder=FOLDER, command=None):
    """Simulate count samples a corner from seed and write their files."""
    if count < LEAST:
        raise CalibrationError(f"{count} samples, fewer than the {LEAST} a comparison needs")
    design = records.load(design_path)
    written = []
    for name in corners:
        seeds = list(range(seed, seed + count))
        nominal, samples = sample_runs(design, name, seeds, workers)
        text = command or (f"nemora calibrate cosine --run --corners {name} -n {count} --seed {seed}"
                           + ("" if Path(folder) == FOLDER else f" --samples {folder}")
                           + ("" if Path(design_path) == FOLDER / "cosine.json" else f" --record {design_path}"))
        written.append(write_samples(sample_file(name, folder), text, design_path, nominal, samples))
    return written


def check(corners, folder=FOLDER, fits=None):
    """Lines of the model beside the samples of each corner, on the record the samples name."""
    fits = fits or char.load_fits()
    out = []
    for name in corners:
        samples = read_samples(sample_file(name, folder))
        path = Path(samples.record)
        if digest(path) != samples.sha:
            raise CalibrationError(f"{samples.path}: {path} has changed since the samples were drawn "
                                   f"(sha256 {digest(path)}, not {samples.sha})")
        design = records.load(path)
        condition = spec.conditions([name], ib=1e-9 * float(design.raw.get("ibias_na", 100.0)))[0]
        model = model_of(design, condition, fits)
        out += lines(name, samples, compare(model, samples)) + [""]
    return out
