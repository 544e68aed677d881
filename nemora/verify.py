# ------------------------------------------------------------------------------
# verify.py : characterisation of the cosine cell
# ------------------------------------------------------------------------------

import csv
import io
import math
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import datasheet, engines, mc, record as records, schematic
from .engines import CELL, GDS, EngineError

SHEET     = Path("cace") / f"{CELL}.yaml"
RECORD    = Path("designs") / "cosine.json"
LIMITS    = Path("signoff") / "cosine.limits.toml"
NETLISTS  = {"schematic": Path("cells") / f"{CELL}.spice", "extracted": Path("build") / "extracted" / f"{CELL}.spice"}
SIGNOFF   = Path("build") / "signoff" / "cosine" / "spec" / "values.csv"
REPORT    = Path("doc") / "verify_cosine.rst"
BUILD     = Path("build") / "verify"
CONDITIONS = ("corner", "temperature", "vdd", "vcm", "vdc", "vout", "ibias", "vstep", "seed")
NAME      = re.compile(r"(profile|step)_([a-z][a-z0-9_]*?)(_mismatch)?")
ENGINE_AGREEMENT  = 0.01
SIGNOFF_AGREEMENT = 0.02
FLOORS    = {"peak_offset": 1e-3}   # SI floor of the base that a difference is taken on
TYPICAL   = "typical"

# crossings that the ranges allow, besides the specification's corners
CROSSINGS = (
    ("slow_cold_3v6", "ss", 3.6, -40.0),
    ("slow_hot_3v0",  "ss", 3.0,  85.0),
    ("slow_hot_3v6",  "ss", 3.6,  85.0),
    ("fast_cold_3v0", "ff", 3.0, -40.0),
    ("fast_cold_3v6", "ff", 3.6, -40.0),
    ("fast_hot_3v0",  "ff", 3.0,  85.0),
    ("sf_27",         "sf", 3.3,  27.0),
    ("fs_27",         "fs", 3.3,  27.0),
)


class VerifyError(Exception):
    """A verification that cannot be run or judged."""


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameter:
    name:       str
    bench:      str
    corner:     str
    conditions: dict          # condition: (value, unit)
    seeds:      tuple = ()    # mismatch seeds; none for a nominal run

    @property
    def template(self):
        return datasheet.BENCHES[self.bench]

    @property
    def figures(self):
        return [figure for figure in datasheet.FIGURES if figure.bench == self.bench]

    def runs(self):
        return [None] if not self.seeds else list(self.seeds)


def _whole(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) or value < 1:
        raise VerifyError(f"{where} is {value!r}, not a whole number of 1 or more")
    return int(value)


def _seeds(spec, where):
    """The seeds of a mismatch parameter, from CACE's linear step."""
    if spec.get("step") != "linear" or spec.get("stepsize", 1) != 1:
        raise VerifyError(f"{where}: the seeds step linearly by 1, not {spec.get('step')!r} "
                          f"by {spec.get('stepsize')!r}")
    first = _whole(spec.get("minimum"), f"{where}: the first seed")
    last = _whole(spec.get("maximum"), f"{where}: the last seed")
    if last - first < 1:
        raise VerifyError(f"{where}: the seeds run from {first} to {last}, which is fewer than 2")
    return tuple(range(first, last + 1))


def _condition(entries, defaults, name, where):
    entry = entries.get(name, defaults.get(name))
    if not isinstance(entry, dict) or "typical" not in entry and name != "seed":
        raise VerifyError(f"{where}: no value of the condition {name}")
    return entry


def parameter(name, entry, defaults):
    """One parameter of the sheet, checked."""
    where = f"parameter {name}"
    match = NAME.fullmatch(name)
    if not match:
        raise VerifyError(f"{where}: the name is not BENCH_CORNER or BENCH_CORNER_mismatch of a bench of "
                          f"{', '.join(datasheet.BENCHES)}")
    bench, corner, mismatch = match.group(1), match.group(2), bool(match.group(3))
    if not isinstance(entry, dict):
        raise VerifyError(f"{where} is not a table")

    # the bench
    try:
        tool = entry["tool"]["ngspice"]
    except (KeyError, TypeError):
        raise VerifyError(f"{where} has no ngspice bench") from None
    if not isinstance(tool, dict) or tool.get("template") != datasheet.BENCHES[bench]:
        given = tool.get("template") if isinstance(tool, dict) else tool
        raise VerifyError(f"{where}: the bench is {given}, not {datasheet.BENCHES[bench]}")
    variables = [figure.name for figure in datasheet.FIGURES if figure.bench == bench]
    if tool.get("variables") != variables:
        raise VerifyError(f"{where}: the bench writes {', '.join(variables)}, not {tool.get('variables')!r}")
    measured = set(variables) | ({datasheet.SPREAD} if mismatch and bench == "profile" else set())
    spec = entry.get("spec")
    if not isinstance(spec, dict) or not spec:
        raise VerifyError(f"{where} has no spec")
    if unknown := sorted(set(spec) - measured):
        raise VerifyError(f"{where}: no bench measures {', '.join(unknown)}")

    # conditions
    entries = entry.get("conditions", {})
    if not isinstance(entries, dict):
        raise VerifyError(f"{where}: the conditions are not a table")
    if unknown := sorted(set(entries) - set(CONDITIONS)):
        raise VerifyError(f"{where}: no bench reads the condition {', '.join(unknown)}")
    conditions = {}
    for key in CONDITIONS:
        found = _condition(entries, defaults, key, where)
        if key == "seed":
            continue
        value = found["typical"]
        if key == "corner":
            if not isinstance(value, str):
                raise VerifyError(f"{where}: the corner is {value!r}, not a section of the kit's models")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise VerifyError(f"{where}: {key} is {value!r}, not a number")
        conditions[key] = (value, found.get("unit", ""))
    seed = entries.get("seed", {})
    if mismatch:
        if tool.get("collate") != "seed":
            raise VerifyError(f"{where}: the samples are not collated by seed")
        seeds = _seeds(seed, where)
    else:
        if "typical" not in seed or "minimum" in seed or "maximum" in seed:
            raise VerifyError(f"{where}: a run without mismatch has one seed, not {seed!r}")
        _whole(seed["typical"], f"{where}: the seed")
        seeds = ()
    return Parameter(name, bench, corner, conditions, seeds)


def load_sheet(path=SHEET):
    """(sheet, [Parameter]) of a datasheet."""
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"no datasheet {path}; `nemora size cosine` writes it")
    try:
        sheet = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise VerifyError(f"{path} is not YAML ({str(error).splitlines()[0]})") from None
    if not isinstance(sheet, dict) or sheet.get("name") != CELL:
        raise VerifyError(f"{path} is not the datasheet of {CELL}")
    for key in ("paths", "default_conditions", "parameters"):
        if not isinstance(sheet.get(key), dict) or not sheet[key]:
            raise VerifyError(f"{path} has no {key}")
    try:
        found = [parameter(name, entry, sheet["default_conditions"]) for name, entry in sheet["parameters"].items()]
    except VerifyError as error:
        raise VerifyError(f"{path}: {error}") from None
    return sheet, found


def check_corners(parameters, limits=LIMITS):
    """Every parameter at a corner of the specification runs at that corner's levels."""
    try:
        corners = datasheet.corner_conditions(limits)
    except datasheet.DatasheetError as error:
        raise VerifyError(str(error)) from None
    for one in parameters:
        if one.corner not in corners:
            raise VerifyError(f"parameter {one.name}: no corner {one.corner!r}; the corners are {', '.join(corners)}")
        expected = dict(corners[one.corner])
        if one.seeds:
            expected["corner"] += datasheet.MISMATCH
        for key, value in expected.items():
            given = one.conditions[key][0]
            if given != value:
                raise VerifyError(f"parameter {one.name}: {key} is {given!r} where the corner {one.corner} "
                                  f"sets {value!r}")
    return corners


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def check_netlist(source, root=Path(".")):
    """The netlist of a source, refused when it is missing, garbled or older than the layout."""
    if source not in NETLISTS:
        raise VerifyError(f"no source {source!r}; the sources are {', '.join(NETLISTS)}")
    path = root / NETLISTS[source]
    try:
        mc.check_netlist(path, "cosine")
    except mc.MonteCarloError as error:
        raise VerifyError(str(error)) from None
    if source == "extracted" and (root / GDS).is_file() and (root / GDS).stat().st_mtime > path.stat().st_mtime:
        raise VerifyError(f"{path} is older than {GDS}; `signoff extract signoff/cosine.toml` writes it afresh")
    return path


def check_ports(netlist, design):
    """The netlist's ports are the record's pins, in order, as the benches' symbol wires them."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = re.search(rf"^\s*\.subckt\s+{CELL}\s+([^\n]*)", text, re.I | re.M)
    ports = [word for word in found.group(1).split() if "=" not in word]
    pins = list(design.pins)
    if ports != pins:
        raise VerifyError(f"{netlist}: the ports are {' '.join(ports)}, where the record's pins are {' '.join(pins)}")


def vcm_range(text):
    """[vcm] of FIRST:LAST:STEP in volts."""
    parts = str(text).split(":")
    try:
        first, last, step = (float(part) for part in parts)
    except ValueError:
        raise VerifyError(f"the range is FIRST:LAST:STEP in volts, such as 0.9:2.1:0.1, not {text!r}") from None
    if not all(map(math.isfinite, (first, last, step))) or step <= 0 or last <= first:
        raise VerifyError(f"the range {text!r} must rise from FIRST to LAST by a STEP above zero")
    count = (last - first) / step
    if abs(count - round(count)) > 1e-6:
        raise VerifyError(f"the range {text!r} does not end on a whole step")
    if round(count) + 1 > 100:
        raise VerifyError(f"the range {text!r} holds {round(count) + 1} points, more than 100")
    if first <= 0:
        raise VerifyError(f"the range {text!r} starts at or below 0 V")
    return [round(first + i * step, 6) for i in range(round(count) + 1)]


# ------------------------------------------------------------------------------
# Runs of one mode
# ------------------------------------------------------------------------------

def _nominal(parameters, bench, corner):
    for one in parameters:
        if one.bench == bench and one.corner == corner and not one.seeds:
            return one
    raise VerifyError(f"the datasheet has no {bench} parameter at {corner} without mismatch")


def crossing_parameters(parameters, benches=tuple(datasheet.BENCHES)):
    """The nominal benches at every crossing, with the typical corner's levels."""
    found = []
    for bench in benches:
        base = _nominal(parameters, bench, TYPICAL)
        for name, process, vdd, temp in CROSSINGS:
            conditions = dict(base.conditions)
            conditions |= {"corner": (process, ""), "vdd": (vdd, conditions["vdd"][1]),
                           "temperature": (temp, conditions["temperature"][1])}
            found.append(Parameter(f"{bench}_{name}", bench, name, conditions))
    return found


def range_parameters(parameters, points, benches=tuple(datasheet.BENCHES)):
    """The benches at the typical corner with vcm, vc and vdc moved together, with and without mismatch."""
    found = []
    for bench in benches:
        for base in (one for one in parameters if one.bench == bench and one.corner == TYPICAL):
            for vcm in points:
                label = f"vcm{round(vcm * 1000):04d}"
                conditions = dict(base.conditions)
                conditions |= {"vcm": (vcm, conditions["vcm"][1]), "vdc": (vcm, conditions["vdc"][1])}
                name = f"{bench}_{label}" + (datasheet.MISMATCH if base.seeds else "")
                found.append(Parameter(name, bench, label, conditions, base.seeds))
    return found


def select(parameters, corner):
    found = [one for one in parameters if one.corner == corner]
    if not found:
        raise VerifyError(f"the datasheet has no parameter at {corner}")
    return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def spread(values):
    """abs(mean) + 3 sigma, with the sample deviation, as the Monte Carlo score takes it."""
    try:
        return mc.three_sigma(values)
    except mc.MonteCarloError as error:
        raise VerifyError(str(error)) from None


def simulate(sheet, parameters, netlist, source, work, jobs, engine="auto", log=print):
    """The engine's outcome, with the offset's spread over the samples of each profile."""
    try:
        outcome = engines.run(sheet, parameters, netlist, source, work, jobs, engine, log)
    except EngineError as error:
        raise VerifyError(str(error)) from None
    for one in parameters:
        if one.seeds and one.bench == "profile":
            offsets = [outcome.values[(one.name, seed)]["peak_offset"] for seed in one.seeds]
            outcome.values[(one.name, "spread")] = {datasheet.SPREAD: spread(offsets)}
    return outcome


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def worst(values, bounds=None):
    """(seed, value) of the sample nearest to or farthest past a limit, or of the largest magnitude where there
    is no limit; ties go to the lower seed."""
    if not values:
        raise VerifyError("no samples to pick the worst of")
    if bounds is None or bounds == (None, None):
        seed = min(values, key=lambda seed: (-abs(values[seed]), seed))
    else:
        seed = min(values, key=lambda seed: (mc.margin_bounds(values[seed], bounds), seed))
    return seed, values[seed]


@dataclass(frozen=True)
class Line:
    figure:  datasheet.Figure
    corner:  str
    nominal: float | None        # in the figure's unit
    bounds:  tuple | None        # limits of the run without mismatch
    samples: dict                # seed: value in the figure's unit
    sample_bounds: tuple | None  # limits of every sample, or of the spread
    spread:  float | None        # abs(mean) + 3 sigma, for a row judged on it

    @property
    def nominal_pass(self):
        if self.nominal is None or self.bounds is None:
            return None
        return not mc.outside_bounds(self.nominal, self.bounds)

    @property
    def worst(self):
        return worst(self.samples, None if self.spread is not None else self.sample_bounds) if self.samples else None

    @property
    def samples_pass(self):
        if not self.samples or self.sample_bounds is None:
            return None
        if self.spread is not None:
            return not mc.outside_bounds(self.spread, self.sample_bounds) and not mc.outside_bounds(-self.spread, self.sample_bounds)
        return not mc.outside_bounds(self.worst[1], self.sample_bounds)

    @property
    def passed(self):
        return False not in (self.nominal_pass, self.samples_pass)


def lines(parameters, values, limits=LIMITS):
    """One Line for each figure at each corner of the parameters, in the order of the figures."""
    spec = datasheet.spec_limits(limits)
    corners = list(dict.fromkeys(one.corner for one in parameters))
    found = []
    for figure in datasheet.FIGURES:
        for corner in corners:
            here = [one for one in parameters if one.corner == corner and one.bench == figure.bench]
            if not here:
                continue
            nominal, samples, spread_value = None, {}, None
            for one in here:
                if not one.seeds:
                    nominal = values[(one.name, None)][figure.name] / figure.scale
                else:
                    samples = {seed: values[(one.name, seed)][figure.name] / figure.scale for seed in one.seeds}
            statistic = spec[figure.name]["samples"][2] if spec[figure.name]["samples"] else None
            if samples and statistic == "3sigma":
                spread_value = spread(samples.values())
            bounds = None if figure.name == "peak_offset" else datasheet.row_bounds(spec, figure.name, "nominal")
            sample_bounds = datasheet.row_bounds(spec, figure.name, "samples")
            found.append(Line(figure, corner, nominal, bounds, samples, sample_bounds, spread_value))
    return found


def check_statuses(statuses, parameters, values, limits=LIMITS):
    """CACE's verdict of every row against the one that the values give."""
    spec = datasheet.spec_limits(limits)
    by_name = {one.name: one for one in parameters}
    for (name, result), passed in statuses.items():
        one = by_name[name]
        if result == datasheet.SPREAD:
            value = values[(name, "spread")][result] / 1e-3
            bounds = (None, datasheet.row_bounds(spec, "peak_offset", "samples")[1])
            expected = not mc.outside_bounds(value, bounds)
        elif result == "peak_offset":
            expected = True
        else:
            figure = next(figure for figure in datasheet.FIGURES if figure.name == result)
            bounds = datasheet.row_bounds(spec, result, "samples" if one.seeds else "nominal")
            expected = not any(mc.outside_bounds(values[(name, seed)][result] / figure.scale, bounds) for seed in one.runs())
        if expected != passed:
            raise VerifyError(f"CACE judges {name} {result} {'pass' if passed else 'fail'}, where its values "
                              f"{'pass' if expected else 'fail'} the specification's limits")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

SECTIONS = ("schematic", "extracted", "crossings", "range", "agreement")
MARK     = ".. section: "
HEADER   = ("..  written by `nemora verify cosine`; each section is rewritten by the command named in it\n\n"
            "Verification of the cosine cell\n===============================\n\n"
            "Each section below holds the figures of one run of ``nemora verify cosine``, with the command, the "
            "engine and the seeds that made it. The limits are the specification's.\n")


def number(value, unit=""):
    if value is None:
        return "--"
    text = f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"
    return f"{text} {unit}".strip()


def verdict(passed):
    return {True: "pass", False: "FAIL", None: "--"}[passed]


def limit_text(bounds, unit, spread=False):
    if bounds is None:
        return "--"
    low, high = bounds
    if spread:
        return f"<= {high:g} {unit}".strip()
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".strip()
    return (f">= {low:g} {unit}" if low is not None else f"<= {high:g} {unit}").strip()


def table(header, rows):
    """An RST simple table."""
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(1, len(str(header[i])), *(len(row[i]) for row in rows)) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(out + [rule])


def figure_tables(found):
    """One table a figure: the value at each corner, the worst of the samples and the limits."""
    out = []
    for figure in datasheet.FIGURES:
        rows = [line for line in found if line.figure is figure]
        if not rows:
            continue
        unit = figure.unit
        header = ["corner", "no mismatch", "limit", "verdict"]
        statistic = any(line.spread is not None for line in rows)
        sampled = any(line.samples for line in rows)
        if sampled:
            header += ["samples", "worst sample (seed)"] + (["abs(mean) + 3 sigma"] if statistic else []) + \
                      ["limit", "verdict"]
        body = []
        for line in rows:
            row = [line.corner, number(line.nominal, unit), limit_text(line.bounds, unit), verdict(line.nominal_pass)]
            if sampled:
                seed, value = line.worst if line.samples else (None, None)
                row += [len(line.samples) or "--",
                        f"{number(value, unit)} ({seed})" if line.samples else "--"]
                if statistic:
                    row.append(number(line.spread, unit))
                row += [limit_text(line.sample_bounds, unit, line.spread is not None) if line.samples else "--",
                        verdict(line.samples_pass)]
            body.append(row)
        out += [f"{figure.display} ({figure.name}).", "", table(header, body), ""]
    return out


def seeds_text(parameters):
    seeds = sorted({seed for one in parameters for seed in one.seeds})
    if not seeds:
        return "no mismatch samples"
    if seeds == list(range(seeds[0], seeds[-1] + 1)):
        return f"mismatch seeds {seeds[0]} to {seeds[-1]}"
    return "mismatch seeds " + ", ".join(map(str, seeds))


def run_text(command, outcome, parameters):
    runs = sum(len(one.runs()) for one in parameters)
    text = (f"Run by ``{command}`` with {outcome.engine}, {runs} runs with {seeds_text(parameters)}, "
            f"in {outcome.seconds:.0f} s.")
    for note in outcome.notes:
        text += f" {note[0].upper()}{note[1:]}."
    return text


def write_section(path, key, title, body):
    """The report with one section replaced or added, the others kept in their order."""
    path = Path(path)
    sections = {}
    if path.is_file():
        text = path.read_text()
        for part in text.split(MARK)[1:]:
            name, _, rest = part.partition("\n")
            sections[name.strip()] = rest.rstrip() + "\n"
    sections[key] = f"\n{title}\n{'-' * len(title)}\n\n" + "\n".join(body).rstrip() + "\n"
    ordered = [name for name in SECTIONS if name in sections] + [name for name in sections if name not in SECTIONS]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(HEADER + "".join(f"\n{MARK}{name}\n{sections[name]}" for name in ordered))
    return path


def write_csv(path, parameters, values):
    """Every figure of every run, for the datasheet."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["parameter", "corner", "seed", "figure", "value", "unit"])
    for one in parameters:
        for seed in one.runs():
            for figure in one.figures:
                writer.writerow([one.name, one.corner, "" if seed is None else seed, figure.name,
                                 f"{values[(one.name, seed)][figure.name] / figure.scale:.6g}", figure.unit])
    path.write_text(out.getvalue())
    return path


# ------------------------------------------------------------------------------
# Modes
# ------------------------------------------------------------------------------

@dataclass
class Inputs:
    sheet:      dict
    parameters: list
    design:     records.Record
    netlist:    Path
    source:     str


def prepare(source, sheet_path=SHEET, record_path=RECORD, limits=LIMITS):
    """Every input of a run, checked before anything is run or written."""
    try:
        design = records.load(record_path)
    except records.RecordError as error:
        raise VerifyError(str(error)) from None
    if design.cell != CELL:
        raise VerifyError(f"{record_path} is the record of {design.cell}, not {CELL}")
    sheet, parameters = load_sheet(sheet_path)
    check_corners(parameters, limits)
    netlist = check_netlist(source)
    check_ports(netlist, design)
    for path in [Path(datasheet.FOLDER) / "templates" / template for template in datasheet.BENCHES.values()] + \
                [Path(datasheet.FOLDER) / "spiceinit", Path(datasheet.FOLDER) / "scripts" / datasheet.SCRIPT]:
        if not path.is_file():
            raise VerifyError(f"no {path}, which the benches need")
    return Inputs(sheet, parameters, design, netlist, source)


def ensure_symbol(design, log=print):
    """The cell's symbol, which the benches instantiate, written from the record where the sizing step has not."""
    path = schematic.FOLDER / f"{CELL}.sym"
    if not path.is_file():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(schematic.symbol_text(design, design.raw.get("sized_by")))
        log(f"wrote {path}")
    return path


def _work(name):
    (BUILD).mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{name}-", dir=BUILD))


def corners(inputs, command, jobs, engine="auto", report=REPORT, log=print):
    """Every parameter of the sheet: the benches at each corner, without mismatch and over the seeds."""
    parameters = inputs.parameters
    outcome = simulate(inputs.sheet, parameters, inputs.netlist, inputs.source, _work(inputs.source), jobs, engine, log)
    check_statuses(outcome.statuses, parameters, outcome.values)
    found = lines(parameters, outcome.values)
    where = "the schematic" if inputs.source == "schematic" else "the extracted netlist"
    body = [run_text(command, outcome, parameters), "",
            f"The figures below were taken on {where} ({inputs.netlist.as_posix()}) at every corner of the "
            "specification, without mismatch and for each mismatch sample.", ""] + figure_tables(found)
    failed = [line for line in found if not line.passed]
    body.append(_closing(failed))
    write_section(report, inputs.source, f"Corners on {where}", body)
    write_csv(BUILD / f"cosine_{inputs.source}.csv", parameters, outcome.values)
    return found, failed, outcome


def _closing(failed):
    if not failed:
        return "Every figure holds its limits."
    return "Missed: " + ", ".join(f"{line.figure.name} at {line.corner}" for line in failed) + "."


def _misses(found, corner):
    return [line.figure.name for line in found if line.corner == corner and not line.passed]


def crossings(inputs, command, jobs, engine="auto", report=REPORT, log=print):
    """The benches once at each crossing of the ranges, without mismatch."""
    parameters = crossing_parameters(inputs.parameters)
    outcome = simulate(inputs.sheet, parameters, inputs.netlist, inputs.source, _work("crossings"), jobs, engine, log)
    check_statuses(outcome.statuses, parameters, outcome.values)
    found = lines(parameters, outcome.values)
    header = ["crossing", "process", "vdd", "temp"]
    header += [f"{figure.name} ({figure.unit})" for figure in datasheet.FIGURES] + ["missed"]
    rows = []
    for name, process, vdd, temp in CROSSINGS:
        values = {line.figure.name: line.nominal for line in found if line.corner == name}
        rows.append([name, process, f"{vdd:g} V", f"{temp:g} C"] + [number(values.get(figure.name))
                                                                   for figure in datasheet.FIGURES]
                    + [", ".join(_misses(found, name)) or "none"])
    failed = [line for line in found if not line.passed]
    body = [run_text(command, outcome, parameters), "",
            f"Each bench ran once, without mismatch, on {inputs.netlist.as_posix()} at each crossing of the process, "
            "supply and temperature ranges that is not a corner of the specification, with the typical corner's "
            "levels. Slow and cold at 3.0 V is the corner slow_cold itself.", "",
            table(header, rows), "", _closing(failed)]
    write_section(report, "crossings", "Crossings", body)
    write_csv(BUILD / "cosine_crossings.csv", parameters, outcome.values)
    return found, failed, outcome


def held_range(points, failing, centre):
    """(low, high, below, above): the run of points around centre where nothing fails, and what fails at the
    first point outside it on either side (None where the sweep ends first)."""
    if centre not in points:
        raise VerifyError(f"the sweep does not hold the typical vcm {centre:g} V")
    index = points.index(centre)
    if failing[centre]:
        return None, None, failing[centre], failing[centre]
    low = index
    while low > 0 and not failing[points[low - 1]]:
        low -= 1
    high = index
    while high < len(points) - 1 and not failing[points[high + 1]]:
        high += 1
    below = failing[points[low - 1]] if low > 0 else None
    above = failing[points[high + 1]] if high < len(points) - 1 else None
    return points[low], points[high], below, above


def with_centre(points, centre):
    """The sweep's points with the typical vcm among them, since the range is the run of points about it."""
    if any(abs(point - centre) < 1e-9 for point in points):
        return list(points)
    return sorted([*points, centre])


def input_range(inputs, command, jobs, points, engine="auto", report=REPORT, log=print):
    """The benches at the typical corner over vcm, with vc and vdc moved with it."""
    centre = _nominal(inputs.parameters, "profile", TYPICAL).conditions["vcm"][0]
    given, points = points, with_centre(points, centre)
    parameters = range_parameters(inputs.parameters, points)
    outcome = simulate(inputs.sheet, parameters, inputs.netlist, inputs.source, _work("range"), jobs, engine, log)
    check_statuses(outcome.statuses, parameters, outcome.values)
    found = lines(parameters, outcome.values)
    labels = {point: f"vcm{round(point * 1000):04d}" for point in points}
    failing = {point: [line.figure.name for line in found if line.corner == labels[point] and not line.passed]
               for point in points}
    low, high, below, above = held_range(points, failing, centre)

    header = ["vcm"] + [f"{figure.name} ({figure.unit})" for figure in datasheet.FIGURES] + ["missed"]
    rows = []
    for point in points:
        here = {line.figure.name: line for line in found if line.corner == labels[point]}
        cells = []
        for figure in datasheet.FIGURES:
            line = here[figure.name]
            extra = line.spread if line.spread is not None else (line.worst[1] if line.samples else None)
            cells.append(f"{number(line.nominal)} / {number(extra)}")
        rows.append([f"{point:g} V"] + cells + [", ".join(failing[point]) or "none"])
    if low is None:
        summary = f"At vcm = {centre:g} V itself {', '.join(failing[centre])} fails, so there is no input range."
    else:
        summary = f"With symmetric drive, every row holds from vcm = {low:g} V to {high:g} V."
        summary += (f" Below, at {points[points.index(low) - 1]:g} V, {below[0]} is the first row to fail."
                    if below else " The sweep ends below before a row fails.")
        summary += (f" Above, at {points[points.index(high) + 1]:g} V, {above[0]} is the first row to fail."
                    if above else " The sweep ends above before a row fails.")
    body = [run_text(command, outcome, parameters), "",
            f"vcm, vc and vdc moved together at the typical corner on {inputs.netlist.as_posix()}, with the "
            f"other levels of the corner, and the corner's own vcm of {centre:g} V "
            f"{'among the points' if points == given else 'added to the sweep'}. in_p and in_n are driven "
            "symmetrically about vcm (in_p = vcm + dV/2, in_n = vcm - dV/2), as in every bench of the cell. Each cell "
            "gives the figure without mismatch, then the worst of the samples (abs(mean) + 3 sigma for the offset).",
            "", table(header, rows), "", summary, "",
            "This run does not drive one input alone. nemora_cosine, section 8.4, gives the peak offset with in_n "
            "held at vcm and in_p moved alone."]
    write_section(report, "range", "Input range", body)
    write_csv(BUILD / "cosine_range.csv", parameters, outcome.values)
    return (low, high, below, above), found, outcome


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def difference(first, second, floor=0.0):
    """|first - second| over the larger magnitude, or over the floor where both lie under it."""
    base = max(abs(first), abs(second), floor)
    if base == 0:
        return 0.0
    return abs(first - second) / base


def engine_agreement(parameters, first, second):
    """{figure: (largest difference, key)} of two engines' values of the same runs."""
    if set(first) != set(second):
        raise VerifyError("the two engines ran different runs")
    found = {}
    for key in sorted(first, key=str):
        for name, value in first[key].items():
            floor = FLOORS.get(name.removesuffix("_3sigma"), 0.0)
            gap = difference(value, second[key][name], floor)
            if name not in found or gap > found[name][0]:
                found[name] = (gap, key)
    return found


def signoff_values(path, corner):
    """{row: value} of signoff's whole run at one corner on the layout: the corner's rows, the offset's spread
    and {seed: value} of each mismatch row."""
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"no {path}; `signoff run signoff/cosine.toml` writes it")
    found, samples = {}, {}
    try:
        rows = list(csv.DictReader(io.StringIO(path.read_text())))
    except csv.Error as error:
        raise VerifyError(f"{path}: {error}") from None
    for row in rows:
        try:
            name, where, value, netlist = row["row"], row["where"], float(row["value"]), row["netlist"]
        except (KeyError, TypeError, ValueError):
            raise VerifyError(f"{path}: the row {row!r} is not row, where, value, unit, netlist") from None
        if netlist != "layout":
            continue
        if where == corner:
            found[name] = value
        elif where == f"{corner}, 3sigma of 40 samples":
            found[name] = max(found.get(name, 0.0), abs(value))
        elif (match := re.fullmatch(rf"{re.escape(corner)} sample (\d+)", where)):
            samples.setdefault(name, {})[int(match.group(1))] = value
    return found, samples


PAIRS = (   # signoff row, figure, how the samples are read
    ("supply_current", "supply_current", None),
    ("fwhm", "fwhm", None),
    ("centre_peak", "centre_peak", None),
    ("surround", "surround", None),
    ("settling", "settling", None),
    ("peak_offset", "peak_offset", "spread"),
    ("fwhm_mismatch", "fwhm", "worst"),
    ("centre_peak_mismatch", "centre_peak", "worst"),
    ("surround_mismatch", "surround", "worst"),
)


def signoff_agreement(found, corner, signoff, samples):
    """[(signoff row, ours, signoff's, difference)] at one corner."""
    out = []
    for row, name, kind in PAIRS:
        line = next((line for line in found if line.corner == corner and line.figure.name == name), None)
        if line is None:
            raise VerifyError(f"the run holds no {name} at {corner}")
        if kind is None:
            ours, theirs = line.nominal, signoff.get(row)
        elif kind == "spread":
            ours, theirs = line.spread, signoff.get(row)
        else:
            if row not in samples:
                raise VerifyError(f"signoff's values hold no sample of {row} at {corner}")
            ours = line.worst[1]
            theirs = worst(samples[row], line.sample_bounds)[1]
        if ours is None or theirs is None:
            raise VerifyError(f"no {row} at {corner} in {'signoff' if theirs is None else 'this run'}")
        out.append((row, ours, theirs, difference(ours, theirs)))
    return out


def agreement(inputs, command, jobs, corner=TYPICAL, signoff=SIGNOFF, report=REPORT, log=print):
    """CACE against plain ngspice at the typical corner on the schematic, and the extracted netlist's figures at
    one corner against signoff's whole run."""
    if inputs.source != "schematic":
        raise VerifyError("the engines are compared on the schematic")
    extracted = check_netlist("extracted")
    check_ports(extracted, inputs.design)
    signoff_rows, signoff_samples = signoff_values(signoff, corner)

    # the engines on the schematic
    typical = select(inputs.parameters, TYPICAL)
    log("engines at typical on the schematic")
    cace = simulate(inputs.sheet, typical, inputs.netlist, "schematic", _work("agree-cace"), jobs, "cace", log)
    plain = simulate(inputs.sheet, typical, inputs.netlist, "schematic", _work("agree-ngspice"), jobs, "ngspice", log)
    engines = engine_agreement(typical, cace.values, plain.values)

    # the extracted netlist against signoff
    log(f"extracted netlist at {corner}")
    here = select(inputs.parameters, corner)
    outcome = simulate(inputs.sheet, here, extracted, "extracted", _work("agree-extracted"), jobs, "auto", log)
    check_statuses(outcome.statuses, here, outcome.values)
    compared = signoff_agreement(lines(here, outcome.values), corner, signoff_rows, signoff_samples)

    runs = {None: "without mismatch", "spread": "over the samples"}
    rows = [[name, f"{100 * gap:.3g} %", f"{key[0]} {runs.get(key[1], f'seed {key[1]}')}"]
            for name, (gap, key) in engines.items()]
    engine_pass = all(gap <= ENGINE_AGREEMENT for gap, _ in engines.values())
    units = {figure.name: figure.unit for figure in datasheet.FIGURES}
    signoff_rows_text = [[row, number(ours, units[name]), number(theirs, units[name]), f"{100 * gap:.3g} %",
                          "over the bar" if gap > SIGNOFF_AGREEMENT else "within"]
                         for (row, ours, theirs, gap), (_, name, _) in zip(compared, PAIRS)]
    body = [f"Run by ``{command}``. CACE took {cace.seconds:.0f} s and plain ngspice {plain.seconds:.0f} s for the "
            f"same {sum(len(one.runs()) for one in typical)} runs at the typical corner on the schematic, with "
            f"{seeds_text(typical)}. The table gives the largest difference of each figure between the two, over "
            f"every run, against a bar of {100 * ENGINE_AGREEMENT:g} %.", "",
            table(["figure", "largest difference", "run"], rows), "",
            f"The engines {'agree' if engine_pass else 'do not agree'} within {100 * ENGINE_AGREEMENT:g} %.", "",
            f"On the extracted netlist at {corner}, {outcome.engine} ran the sheet's benches and the figures are set "
            f"beside those of signoff's last whole run ({signoff.as_posix()}), row by row, against a bar of "
            f"{100 * SIGNOFF_AGREEMENT:g} %. The mismatch rows give the worst sample of seeds 1 to 40, which both "
            "runs use.", "",
            table(["row", "verify", "signoff", "difference", "verdict"], signoff_rows_text)]
    write_section(report, "agreement", "Agreement", body)
    return engines, engine_pass, compared
