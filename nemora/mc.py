# ------------------------------------------------------------------------------
# mc.py : Monte Carlo score of the profile rows
# ------------------------------------------------------------------------------

import math
import re
import shutil
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit, measure, sim

CONFIG     = "signoff/{cell}.toml"
LIMITS     = "signoff/{cell}.limits.toml"
NETLIST    = "build/extracted/nemora_{cell}.spice"
SUBCIRCUIT = "nemora_{cell}"
BENCH      = "benches/profile.sp"
PREFIX     = "profile."
STATISTICS = ("3sigma",)


class MonteCarloError(Exception):
    """A Monte Carlo score that cannot be given."""


@dataclass(frozen=True)
class Row:
    name:      str
    figure:    str
    minimum:   float | None
    maximum:   float | None
    unit:      str
    statistic: str | None
    stretch:   bool

    @property
    def key(self):
        return self.figure.removeprefix(PREFIX)


@dataclass(frozen=True)
class Score:
    row:         Row
    samples:     int
    outside:     int
    worst:       float
    seed:        int
    three_sigma: float | None


def whole(value, name):
    """A count or seed, from the command line or a caller: a whole number of 1 or more."""
    text = str(value).strip()
    if isinstance(value, bool) or not re.fullmatch(r"\d+", text) or int(text) < 1:
        raise MonteCarloError(f"the {name} is a whole number of 1 or more, not {value!r}")
    return int(text)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def _number(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MonteCarloError(f"{where}: {key} is {value!r}, not a number")
    return float(value)


def load(path):
    """({corner name: entry}, [profile rows]) of a limits file."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"no limits file {path}")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MonteCarloError(f"{path}: {error}") from None

    corners = {entry.get("name"): entry for entry in limits.get("corner", [])}
    rows = [row(entry, path) for entry in limits.get("spec", []) if str(entry.get("figure", "")).startswith(PREFIX)]
    if not rows:
        raise MonteCarloError(f"{path} holds no row of a {PREFIX}* figure")
    return corners, rows


def row(entry, path):
    where = f"{path} row {entry.get('name')}"
    if not isinstance(entry.get("name"), str):
        raise MonteCarloError(f"{where}: no name")
    bounds = {key: _number(entry, key, where) if key in entry else None for key in ("min", "max")}
    if bounds["min"] is None and bounds["max"] is None:
        raise MonteCarloError(f"{where}: neither min nor max")
    statistic = entry.get("statistic")
    if statistic is not None and statistic not in STATISTICS:
        raise MonteCarloError(f"{where}: statistic {statistic!r} is none of {', '.join(STATISTICS)}")
    return Row(entry["name"], entry["figure"], bounds["min"], bounds["max"], entry.get("unit", ""), statistic,
               bool(entry.get("stretch", False)))


def corner(corners, name):
    """(sim.Corner, bench parameters) of a named corner."""
    if name not in corners:
        raise MonteCarloError(f"no corner {name!r}; the corners are {', '.join(map(str, corners))}")
    entry = corners[name]
    where = f"corner {name}"
    params = entry.get("params", {})
    if not isinstance(params, dict):
        raise MonteCarloError(f"{where}: params is {params!r}, not a table")
    return sim.Corner(entry.get("process"), _number(entry, "vdd", where), _number(entry, "temp", where)), params


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def check_netlist(path, cell):
    """Refuse a netlist that lacks the cell or holds devices the deck cannot load."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"no netlist {path}; `signoff extract {CONFIG.format(cell=cell)}` writes the extracted one")
    text = re.sub(r"\n\+", " ", path.read_text())
    name = SUBCIRCUIT.format(cell=cell)
    if not re.search(rf"^\s*\.subckt\s+{name}\s", text, re.I | re.M):
        raise MonteCarloError(f"{path} defines no .subckt {name}")

    # The deck loads only the thick-oxide MOS library, so any other kit device
    # would reach ngspice as an unknown subcircuit.
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            model = ([word for word in words[1:] if "=" not in word] or ["nothing"])[-1]
            if model not in kit.MODELS:
                raise MonteCarloError(f"{path}: {words[0]} is a {model}, which is none of {', '.join(kit.MODELS)}")


# ------------------------------------------------------------------------------
# Counting
# ------------------------------------------------------------------------------

def outside_bounds(value, bounds):
    """A value past either of (min, max), where None is no limit; one on the limit is inside."""
    low, high = bounds
    return (low is not None and value < low) or (high is not None and value > high)


def margin_bounds(value, bounds):
    """Distance inside the nearer of (min, max); below zero is outside."""
    low, high = bounds
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    return min(sides)


def outside(value, row):
    """A value past either limit of a row; one on the limit is inside."""
    return outside_bounds(value, (row.minimum, row.maximum))


def margin(value, row):
    """Distance inside the nearer limit of a row; below zero is outside."""
    return margin_bounds(value, (row.minimum, row.maximum))


def worst(values, row):
    """(seed, value) of the sample farthest outside or nearest to a limit; ties go to the lower seed."""
    seed = min(values, key=lambda seed: (margin(values[seed], row), seed))
    return seed, values[seed]


def three_sigma(values):
    """|mean| + 3 sigma, with the sample deviation."""
    values = list(values)
    if len(values) < 2:
        raise MonteCarloError(f"3 sigma needs 2 samples or more, not {len(values)}")
    return abs(statistics.fmean(values)) + 3 * statistics.stdev(values)


def figure(samples, row):
    """{seed: value} of one row's figure over {seed: figures}."""
    values = {}
    for seed, figures in samples.items():
        value = figures.get(row.key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MonteCarloError(f"seed {seed} gave {row.key} = {value!r}, so row {row.name} cannot be judged")
        values[seed] = value
    return values


def score(samples, row):
    """Score of one row over {seed: figures}."""
    if not samples:
        raise MonteCarloError(f"no samples to judge row {row.name} on")
    values = figure(samples, row)
    seed, value = worst(values, row)
    spread = three_sigma(values.values()) if row.statistic == "3sigma" else None
    return Score(row, len(values), sum(outside(value, row) for value in values.values()), value, seed, spread)


def _with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def lines(scores):
    """One aligned line a row."""
    table = []
    for found in scores:
        row = found.row
        limit = " ".join(f"{side} {value:g}" for side, value in (("min", row.minimum), ("max", row.maximum))
                         if value is not None)
        fields = [row.name + (" (stretch)" if row.stretch else ""),
                  _with_unit(limit, row.unit),
                  f"{found.outside} of {found.samples} samples outside",
                  f"{_with_unit(f'worst {found.worst:.4g}', row.unit)} (seed {found.seed})"]
        if found.three_sigma is not None:
            verdict = "outside" if outside(found.three_sigma, row) else "inside"
            fields.append(f"{_with_unit(f'3sigma {found.three_sigma:.4g}', row.unit)} {verdict}")
        table.append(fields)

    widths = [max(len(fields[i]) for fields in table if i < len(fields)) for i in range(max(map(len, table)))]
    return ["  ".join(field.ljust(width) for field, width in zip(fields, widths)).rstrip() for fields in table]


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    seed:    int
    netlist: Path
    corner:  sim.Corner
    params:  dict
    folder:  Path


@dataclass(frozen=True)
class Sample:
    seed:    int
    figures: dict | None
    error:   str | None


def sample(job):
    """Figures of one mismatch sample, or why there are none."""
    try:
        done = sim.run(sim.body(BENCH), job.netlist, job.corner, job.params, seed=job.seed, folder=job.folder)
    except (sim.SimError, OSError) as error:
        return Sample(job.seed, None, str(error))
    try:
        return Sample(job.seed, measure.figures("profile", done.folder), None)
    except measure.MeasureError as error:
        return Sample(job.seed, None, f"{error}, in {done.folder}")


def collect(found):
    """{seed: figures} of the samples; any sample without figures fails them all."""
    failed = [item for item in found if item.error is not None]
    if failed:
        reasons = "\n".join(f"seed {item.seed}: {item.error}" for item in failed)
        raise MonteCarloError(f"{len(failed)} of {len(found)} runs gave no figures, so there is no score\n{reasons}")
    return {item.seed: item.figures for item in found}


def run(cell, corner_name, count, seed, jobs, netlist=None, out="build/mc"):
    """Score lines of every profile row over count samples from seed on."""
    # every check before the first run
    count, seed, jobs = whole(count, "sample count (-n)"), whole(seed, "seed"), whole(jobs, "job count (-j)")
    corners, rows = load(LIMITS.format(cell=cell))
    conditions, params = corner(corners, corner_name)
    netlist = Path(netlist or NETLIST.format(cell=cell))
    check_netlist(netlist, cell)
    if count < 2 and (judged := [row.name for row in rows if row.statistic == "3sigma"]):
        raise MonteCarloError(f"row {', '.join(judged)} is judged on 3 sigma, which needs 2 samples or more, not {count}")

    # one folder a run, cleared of any earlier score at this corner
    top = Path(out) / f"{cell}.{corner_name}"
    if top.exists():
        shutil.rmtree(top)
    work = [Job(number, netlist, conditions, params, top / f"seed_{number}") for number in range(seed, seed + count)]

    # Every run ends before a failed one is reported, so that the message
    # names all seeds that gave no figures.
    samples = collect(sim.each(sample, work, min(jobs, count)))
    return lines([score(samples, row) for row in rows]) + [f"mc: {count} samples at {corner_name} from seed {seed}"]
