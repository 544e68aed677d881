# ------------------------------------------------------------------------------
# sheet.py : the cosine cell's datasheet from a sign-off run
# ------------------------------------------------------------------------------

import csv
import io
import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import matplotlib.style
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from . import cosine, spec

RUN      = Path("build") / "signoff" / "cosine"
VERIFY   = Path("doc") / "verify_cosine.rst"
OUT      = Path("doc")
COMMAND  = "signoff run signoff/cosine.toml"
GDS      = "build/gds/nemora_cosine.gds"
NETLIST  = "cells/nemora_cosine.spice"
VERDICTS = ("PASS", "OPEN")
AGREE    = 1e-3
KEYS     = ("version", "name", "verdict", "release", "not_run", "figures", "checks", "inputs")
COLUMNS  = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
FIELDS   = ("row", "where", "value", "unit", "netlist")
CENTRE   = "centre_peak_mismatch"
SURROUND = "surround_mismatch"

# plots
SIZE   = (5.0, 3.0)
GRID   = (5.6, 3.5)
DPI    = 100
COLOUR = {"typical": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:orange"}
LIMIT  = {"color": "tab:red", "linestyle": "--", "linewidth": 1.0}
STYLE  = {"font.size": 8, "axes.labelsize": 8, "axes.titlesize": 8, "legend.fontsize": 7, "xtick.labelsize": 7,
          "ytick.labelsize": 7, "lines.linewidth": 1.0, "axes.grid": True, "grid.alpha": 0.3, "legend.framealpha": 0.9}


class SheetError(Exception):
    """A run, report or limits file that the datasheet cannot be written from."""


@dataclass(frozen=True)
class Run:
    version: str
    verdict: str
    gds:     str
    netlist: str


@dataclass(frozen=True)
class Line:
    """One line of signoff's table.md."""
    about:    str
    limit:    str
    minimum:  float | None
    maximum:  float | None
    worst:    float
    text:     str
    unit:     str
    where:    str
    least:    float
    greatest: float
    status:   str


@dataclass(frozen=True)
class Value:
    where: str
    value: float
    unit:  str


@dataclass(frozen=True)
class Sweep:
    """The input-range table of the verification report."""
    command: str
    text:    str
    title:   str
    section: str
    vcm:     list
    figures: dict


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SheetError(f"{where}: {text!r} is not a number")
    return value


def report(path):
    """The version, verdict and input digests of a whole run's report.json."""
    if not path.is_file():
        raise SheetError(f"no report {path}; a whole run of `{COMMAND}` writes it")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SheetError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise SheetError(f"{path}: not a JSON object")
    if missing := [key for key in KEYS if key not in data]:
        raise SheetError(f"{path}: no key {', '.join(missing)}")
    if data["name"] != "cosine":
        raise SheetError(f"{path}: the run is of {data['name']!r}, not of cosine")
    if not isinstance(data["not_run"], list):
        raise SheetError(f"{path}: not_run is {data['not_run']!r}, not a list")
    if data["not_run"]:
        raise SheetError(f"{path}: the run was not whole; {', '.join(map(str, data['not_run']))} not run")
    if data["verdict"] not in VERDICTS:
        raise SheetError(f"{path}: the run's verdict is {data['verdict']}; only a run whose verdict is "
                         f"{' or '.join(VERDICTS)} gives a datasheet")
    inputs = data["inputs"] if isinstance(data["inputs"], dict) else {}
    for name in (GDS, NETLIST):
        if not re.fullmatch(r"[0-9a-f]{64}", str(inputs.get(name, ""))):
            raise SheetError(f"{path}: the inputs give no SHA-256 of {name}")
    return Run(str(data["version"]), data["verdict"], inputs[GDS], inputs[NETLIST])


def cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def bounds(text, where):
    """(minimum, maximum) of a limit such as 'at least 120, at most 400'."""
    found = {}
    for part in text.split(","):
        match = re.fullmatch(r"\s*at (least|most)\s+(\S+)\s*", part)
        if not match or match[1] in found:
            raise SheetError(f"{where}: the limit {text!r} is not 'at least X', 'at most Y' or both")
        found[match[1]] = number(match[2], where)
    return found.get("least"), found.get("most")


def table(path):
    """The lines of signoff's table.md, in its order."""
    if not path.is_file():
        raise SheetError(f"no table {path}; a whole run of `{COMMAND}` writes it")
    numbered = [(n, line.strip()) for n, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if len(numbered) < 3 or cells(numbered[0][1]) != list(COLUMNS) \
            or not all(re.fullmatch(r":?-+:?", cell) for cell in cells(numbered[1][1]) or ["?"]):
        raise SheetError(f"{path}: no table of {' | '.join(COLUMNS)} with a line of values")
    found = []
    for n, text in numbered[2:]:
        where = f"{path} line {n}"
        row = cells(text)
        if row is None or len(row) != len(COLUMNS):
            raise SheetError(f"{where}: not a line of {len(COLUMNS)} cells")
        entry = dict(zip(COLUMNS, row))
        if not entry["Limit"]:
            raise SheetError(f"{where}: the row {entry['Row']!r} has no limit")
        minimum, maximum = bounds(entry["Limit"], where)
        found.append(Line(entry["Row"], entry["Limit"], minimum, maximum, number(entry["Worst"], where), entry["Worst"],
                          entry["Unit"], entry["Where"], number(entry["Least"], where),
                          number(entry["Greatest"], where), entry["Status"]))
    return found


def values(path):
    """{row: [Value]} of signoff's values.csv."""
    if not path.is_file():
        raise SheetError(f"no values {path}; a whole run of `{COMMAND}` writes it")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if tuple(next(reader, [])) != FIELDS:
            raise SheetError(f"{path}: the header is not {','.join(FIELDS)}")
        for fields in reader:
            where = f"{path} line {reader.line_num}"
            if not fields:
                continue
            if len(fields) != len(FIELDS):
                raise SheetError(f"{where}: {len(fields)} fields, not {len(FIELDS)}")
            row, place, value, unit, _ = fields
            found.setdefault(row, []).append(Value(place, number(value, where), unit))
    if not found:
        raise SheetError(f"{path}: no values")
    return found


def limits_of(path):
    """({name: mc.Row}, {name: about}) of the specification."""
    try:
        rows = spec.rows(path)
        entries = tomllib.loads(Path(path).read_text()).get("spec", [])
    except spec.SpecError as error:
        raise SheetError(str(error)) from None
    abouts = {entry.get("name"): entry.get("about") for entry in entries}
    if missing := [name for name in rows if not isinstance(abouts.get(name), str) or not abouts[name].strip()]:
        raise SheetError(f"{path}: the rows {', '.join(missing)} have no about")
    return rows, abouts


def corners_of(path):
    try:
        return spec.corners(path)
    except spec.SpecError as error:
        raise SheetError(str(error)) from None


def dat(path, names):
    """{column: [values]} of a bench output with a header line."""
    if not path.is_file():
        raise SheetError(f"no bench output {path}; a whole run of `{COMMAND}` writes it")
    lines = [(n, line.split()) for n, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise SheetError(f"{path}: empty")
    header = lines[0][1]
    if missing := [name for name in names if name not in header]:
        raise SheetError(f"{path}: no column {', '.join(missing)} in the header {' '.join(header)!r}")
    found = {name: [] for name in names}
    for n, fields in lines[1:]:
        if len(fields) != len(header):
            raise SheetError(f"{path} line {n}: {len(fields)} columns, not {len(header)}")
        for name in names:
            found[name].append(number(fields[header.index(name)], f"{path} line {n}"))
    if len(lines) < 3:
        raise SheetError(f"{path}: fewer than two lines of values")
    return found


def sweep(path, rows):
    """The range section of the verification report."""
    if not path.is_file():
        raise SheetError(f"no verification report {path}; `nemora verify cosine --vcm FIRST:LAST:STEP` writes its "
                         "range section")
    text = path.read_text()
    title = re.search(r"^(\S.*)\n=+[ \t]*$", text, re.M)
    match = re.search(r"^\.\. section: range[ \t]*\n(.*?)(?=^\.\. section: |\Z)", text, re.M | re.S)
    if not title or not match:
        raise SheetError(f"{path}: no title or no section range")
    body = match[1]
    heading = re.search(r"^(\S.*)\n-+[ \t]*$", body, re.M)
    run = re.search(r"^Run by ``([^`]+)``(.*)$", body, re.M)
    if not heading or not run:
        raise SheetError(f"{path}: the range section holds no heading or no line 'Run by ``...``'")

    # simple table
    lines = body.splitlines()
    borders = [n for n, line in enumerate(lines) if re.fullmatch(r"=+( +=+)+\s*", line)]
    if len(borders) < 3:
        raise SheetError(f"{path}: the range section holds no table")
    starts = [found.start() for found in re.finditer(r"=+", lines[borders[0]])]

    def split(line):
        return [line[start:end].strip() for start, end in zip(starts, starts[1:] + [None])]

    header = split(lines[borders[0] + 1])
    named = {n: re.fullmatch(r"(\w+) \((.*)\)", cell) for n, cell in enumerate(header)}
    figures = {n: found[1] for n, found in named.items() if found}
    if header[0] != "vcm" or set(header) - {header[n] for n in figures} != {"vcm", "missed"} or not figures:
        raise SheetError(f"{path}: the range table's header {header} is not vcm, figures (unit) and missed")
    for n, name in figures.items():
        if name not in rows or named[n][2] != rows[name].unit:
            raise SheetError(f"{path}: the range column {header[n]!r} is no row of the specification in its unit")
    points = []
    for n in range(borders[1] + 1, borders[2]):
        where = f"{path}, range table line {n - borders[1]}"
        row = split(lines[n])
        vcm = re.fullmatch(r"(\S+) V", row[0])
        if not vcm:
            raise SheetError(f"{where}: vcm {row[0]!r} is not a voltage")
        pairs = {}
        for column, name in figures.items():
            pair = re.fullmatch(r"(\S+) / (\S+)", row[column])
            if not pair:
                raise SheetError(f"{where}: {name} {row[column]!r} is not 'nominal / worst sample'")
            pairs[name] = (number(pair[1], where), number(pair[2], where))
        points.append((number(vcm[1], where), pairs))
    if len(points) < 2:
        raise SheetError(f"{path}: the range table holds fewer than two values of vcm")
    points.sort(key=lambda point: point[0])
    found = {name: ([pairs[name][0] for _, pairs in points], [pairs[name][1] for _, pairs in points])
             for name in figures.values()}
    return Sweep(run[1], run[2].strip().rstrip("."), title[1].strip(), heading[1].strip(),
                 [vcm for vcm, _ in points], found)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def worst(points, minimum, maximum):
    """The Value furthest toward the limit: least for a min row, greatest for a max row, else nearest a bound."""
    if not points:
        raise SheetError("no value to take the worst of")
    if minimum is None and maximum is None:
        raise SheetError("a row without a limit has no worst value")
    if maximum is None:
        return min(points, key=lambda point: point.value)
    if minimum is None:
        return max(points, key=lambda point: point.value)
    return min(points, key=lambda point: min(point.value - minimum, maximum - point.value))


def agree(value, reference):
    return abs(value - reference) <= AGREE * abs(reference)


def same(first, second):
    if first is None or second is None:
        return first is second
    return math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-12)


def pair(rows, abouts, lines, path):
    """{row name: Line} of every row of the specification."""
    paired = {}
    for name, row in rows.items():
        found = [line for line in lines if line.about == abouts[name] and same(line.minimum, row.minimum)
                 and same(line.maximum, row.maximum)]
        if len(found) != 1:
            kind = "stretch" if row.stretch else "binding"
            raise SheetError(f"{path}: the {kind} row {name} of the specification has "
                             f"{'no line' if not found else f'{len(found)} lines'} of its about and limit")
        if found[0].unit != row.unit:
            raise SheetError(f"{path}: the row {name} is in {found[0].unit!r}, the specification's in {row.unit!r}")
        paired[name] = found[0]
    if stray := [line for line in lines if line not in paired.values()]:
        raise SheetError(f"{path}: the line {stray[0].about!r} ({stray[0].limit}) is no row of the specification")
    return paired


def check(paired, found, path):
    """Recompute each row's worst, least and greatest from values.csv against table.md."""
    for name, line in paired.items():
        points = found.get(name)
        if not points:
            raise SheetError(f"{path}: no value of the row {name}")
        if units := {point.unit for point in points} - {line.unit}:
            raise SheetError(f"{path}: the row {name} has values in {', '.join(sorted(units))}, not {line.unit!r}")
        value = worst(points, line.minimum, line.maximum)
        if not agree(value.value, line.worst):
            gap = 100 * abs(value.value - line.worst) / abs(line.worst)
            raise SheetError(f"the row {name}: table.md gives the worst {line.text} at {line.where}, values.csv "
                             f"{value.value:.6g} at {value.where}, {gap:.3g} % apart against {100 * AGREE:g} %")
        if not any(point.where == line.where and agree(point.value, line.worst) for point in points):
            raise SheetError(f"the row {name}: values.csv has no value of {line.text} at {line.where}")
        for label, given, taken in (("least", line.least, min(p.value for p in points)),
                                    ("greatest", line.greatest, max(p.value for p in points))):
            if not agree(taken, given):
                raise SheetError(f"the row {name}: table.md gives the {label} {given:g}, values.csv {taken:.6g}")


def samples(found, corners):
    """{corner: [(centre, surround)]} of the mismatch samples, paired by sample."""
    paired = {}
    for corner in corners:
        taken = []
        for name in (CENTRE, SURROUND):
            points = [point for point in found.get(name, []) if re.fullmatch(rf"{corner} sample \d+", point.where)]
            by_where = {point.where: point.value for point in points}
            if not points or len(by_where) != len(points):
                raise SheetError(f"values.csv: the row {name} holds no samples at {corner}, or one sample twice")
            taken.append(by_where)
        if set(taken[0]) != set(taken[1]):
            raise SheetError(f"values.csv: the rows {CENTRE} and {SURROUND} hold different samples at {corner}")
        paired[corner] = [(taken[0][where], taken[1][where]) for where in taken[0]]
    return paired


def nominal(found, name, corner):
    points = [point.value for point in found.get(name, []) if point.where == corner]
    if len(points) != 1:
        raise SheetError(f"values.csv: the row {name} holds {len(points)} values at {corner}, not one")
    return points[0]


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def render(draw, size=SIZE, rect=(0, 0, 1, 1)):
    """PNG bytes of one figure, with no date or version in its metadata."""
    with matplotlib.style.context("default"), matplotlib.rc_context(STYLE):
        figure = Figure(figsize=size, dpi=DPI)
        FigureCanvasAgg(figure)
        draw(figure)
        figure.tight_layout(pad=0.4, rect=rect)
        buffer = io.BytesIO()
        figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    return buffer.getvalue()


def limit_lines(axes, row, vertical=False):
    line = axes.axvline if vertical else axes.axhline
    for bound in (row.minimum, row.maximum):
        if bound is not None:
            line(bound, **LIMIT)


def plot_profile(profiles):
    def draw(figure):
        axes = figure.add_subplot()
        for corner, data in profiles.items():
            axes.plot([1e3 * v for v in data["dv"]], [1e9 * i for i in data["iout"]], color=COLOUR.get(corner),
                      label=corner)
        axes.set_xlabel("dV = in_p - in_n (mV)")
        axes.set_ylabel("iout (nA)")
        axes.legend(loc="lower right")
    return render(draw)


def plot_mismatch(pairs, centres, rows):
    def draw(figure):
        axes = figure.add_subplot()
        for corner, points in pairs.items():
            axes.scatter([c for c, _ in points], [s for _, s in points], s=9, color=COLOUR.get(corner), alpha=0.8,
                         label=corner, linewidths=0)
            axes.scatter(*centres[corner], s=60, marker="*", color=COLOUR.get(corner), edgecolors="black",
                         linewidths=0.5)
        limit_lines(axes, rows[CENTRE], vertical=True)
        limit_lines(axes, rows[SURROUND])
        handles, _ = axes.get_legend_handles_labels()
        handles += [Line2D([], [], marker="*", color="white", markerfacecolor="0.6", markeredgecolor="black",
                           markersize=9, label="without mismatch"), Line2D([], [], label="limit", **LIMIT)]
        axes.legend(handles=handles, loc="best")
        axes.set_xlabel(f"centre peak ({rows[CENTRE].unit})")
        axes.set_ylabel(f"surround depth ({rows[SURROUND].unit})")
    return render(draw)


def plot_step(steps):
    def draw(figure):
        axes = figure.add_subplot()
        for corner, data in steps.items():
            axes.plot([1e3 * t for t in data["time"]], [1e9 * i for i in data["iout"]], color=COLOUR.get(corner),
                      label=corner)
        first = next(iter(steps.values()))
        right = axes.twinx()
        right.plot([1e3 * t for t in first["time"]], [1e3 * v for v in first["dv"]], color="0.5", linestyle=":",
                   label="dV")
        right.set_ylabel("dV (mV)", color="0.4")
        right.grid(False)
        axes.set_xlabel("time (ms)")
        axes.set_ylabel("iout (nA)")
        handles = axes.get_legend_handles_labels()[0] + right.get_legend_handles_labels()[0]
        figure.legend(handles=handles, loc="upper center", ncol=4, bbox_to_anchor=(0.5, 1.0))
    return render(draw, rect=(0, 0, 1, 0.92))


def plot_range(found, rows):
    def draw(figure):
        columns = 3
        count = len(found.figures)
        for n, (name, (nominals, worsts)) in enumerate(found.figures.items()):
            axes = figure.add_subplot((count + columns - 1) // columns, columns, n + 1)
            axes.plot(found.vcm, nominals, marker="o", markersize=2.5, color="tab:blue", label="nominal")
            axes.plot(found.vcm, worsts, marker="x", markersize=3, color="tab:purple", label="worst sample")
            limit_lines(axes, rows[name])
            axes.set_title(name, pad=2)
            axes.set_ylabel(rows[name].unit, labelpad=1)
            if n >= count - columns:
                axes.set_xlabel("vcm (V)", labelpad=1)
            if n == 0:
                handles = axes.get_legend_handles_labels()[0] + [Line2D([], [], label="limit", **LIMIT)]
        figure.legend(handles=handles, loc="upper center", ncol=3, bbox_to_anchor=(0.5, 1.0))

    return render(draw, GRID, rect=(0, 0, 1, 0.92))


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def grid(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule, *map(line, rows), rule]


def escape(text):
    return re.sub(r"([\\|*`])", r"\\\1", text)


def with_unit(value, unit):
    return f"{value} {unit}".strip()


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return with_unit(f"{row.minimum:g} to {row.maximum:g}", row.unit)
    if row.minimum is not None:
        return with_unit(f">= {row.minimum:g}", row.unit)
    return with_unit(f"<= {row.maximum:g}", row.unit)


def figure_block(name, alt, caption):
    return [f".. figure:: {cosine.CELL}/{name}", f"   :alt: {alt}", "", f"   {caption}", ""]


def document(source, run, rows, abouts, paired, corners, profiles, pairs, steps, found):
    made = (f"the whole run of ``{COMMAND}`` (signoff {run.version}, verdict {run.verdict}, GDS {run.gds[:12]}, "
            f"netlist {run.netlist[:12]})")
    binding = [name for name in rows if not rows[name].stretch]
    stretch = [name for name in rows if rows[name].stretch]
    counts = sorted({len(points) for points in pairs.values()})
    count = f"{counts[0]}" if len(counts) == 1 else " to ".join(map(str, (counts[0], counts[-1])))
    first = next(iter(profiles.values()))
    step = next(iter(steps.values()))
    verdict = ("Its verdict is OPEN, because every check that failed is on the project's pending list."
               if run.verdict == "OPEN" else f"Its verdict is {run.verdict}.")
    title = f"{cosine.CELL} datasheet"

    lines = [f".. written by `nemora datasheet cosine` from {source}; do not edit", "", title, "=" * len(title), ""]
    lines += ["1. Description", "--------------", "",
              f"{cosine.CELL} is a subthreshold current-mode cell whose output current, against the differential "
              "input dV = in_p - in_n, has a centre lobe above a DC level and a shallower surround lobe below it on "
              "either side. in_p and in_n are driven symmetrically about their common mode vcm (in_p = vcm + dV/2, "
              "in_n = vcm - dV/2). A Delbrueck bump and a replica of it with both inputs at vc feed a current "
              "comparator, and the control vdc trims the balance of the two lobes. The cell runs on a bias reference "
              "sunk by ibias, and its output is a current into a node held near mid-supply.", ""]
    lines += ["2. Pins", "-------", "", "The cell's pins are listed in the following table.", ""]
    lines += grid(("Pin", "Kind", "Function"), [(pin["name"], pin["kind"], escape(pin["about"])) for pin in cosine.PINS])
    lines += ["", "3. Specification", "----------------", "",
              f"The figures of this datasheet come from the whole run of ``{COMMAND}`` by signoff {run.version}, "
              f"on the GDS {GDS} and the netlist {NETLIST}, whose SHA-256 begin with {run.gds[:12]} and "
              f"{run.netlist[:12]}. {verdict} The corners of the specification are listed in the following table.",
              ""]
    lines += grid(("Corner", "Process", "vdd", "Temperature"),
                  [(name, corner.process, f"{corner.vdd:g} V", f"{corner.temp:g} C")
                   for name, (corner, _) in corners.items()])
    lines += ["", "The binding rows of the specification are given in the following table, each with its limit, the "
              "worst value over the corners and mismatch samples, where that value was found, and its status. Each "
              "worst value was recomputed from the run's values at every corner and sample, and agrees within "
              f"{100 * AGREE:g} %.", ""]

    def results(names):
        return grid(("Row", "Limit", "Worst", "Where", "Status"),
                    [(name, limit_text(rows[name]), with_unit(paired[name].text, paired[name].unit),
                      escape(paired[name].where), escape(paired[name].status)) for name in names])

    lines += results(binding)
    if stretch:
        lines += ["", "The stretch rows of the specification are not binding. The run gives the following.", ""]
        lines += results(stretch)
    lines += ["", "Each row is defined in the following table.", ""]
    lines += grid(("Row", "Definition"), [(name, escape(abouts[name])) for name in rows])

    lines += ["", "4. Output profile", "-----------------", "",
              f"The output current is shown below against dV, swept from {1e3 * min(first['dv']):g} mV to "
              f"{1e3 * max(first['dv']):g} mV at each corner without mismatch.", ""]
    lines += figure_block("profile.png", "iout against dV at the three corners",
                          f"iout against dV at {', '.join(profiles)}, from {made}.")
    lines += ["5. Mismatch", "-----------", "",
              f"The centre peak and the surround depth of each of the {count} mismatch samples at each corner are "
              "plotted below against each other, with the specification's limits of the mismatch rows. The stars "
              "mark each corner without mismatch.", ""]
    lines += figure_block("mismatch.png", "surround depth against centre peak of the mismatch samples",
                          f"Surround depth against centre peak of the mismatch samples at {', '.join(pairs)}, from "
                          f"{made}.")
    lines += ["6. Step response", "----------------", "",
              f"The output current is shown below while dV is stepped between {1e3 * min(step['dv']):g} mV and "
              f"{1e3 * max(step['dv']):g} mV and back, at each corner without mismatch. dV is drawn on the right "
              "axis.", ""]
    lines += figure_block("step.png", "iout and dV against time at the three corners",
                          f"iout against time at {', '.join(steps)}, from {made}.")
    lines += ["7. Input range", "--------------", "",
              f"Each row's figure is shown below against vcm from {min(found.vcm):g} V to {max(found.vcm):g} V, "
              "with symmetric drive, without mismatch and as the worst of the mismatch samples (abs(mean) + 3 sigma "
              f"for peak_offset). The range where every row holds is given in {found.title}, section "
              f"{found.section}.", ""]
    lines += figure_block("range.png", "each figure against vcm",
                          f"Figures against vcm, from the run of ``{found.command}`` {found.text} ({found.title}, "
                          f"section {found.section}).")
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def shown(path):
    path = Path(path)
    if path.is_absolute():
        try:
            return path.relative_to(Path.cwd()).as_posix()
        except ValueError:
            pass
    return path.as_posix()


def write(run=RUN, verify=VERIFY, out=OUT, limits=spec.LIMITS):
    """Check the run and write the datasheet and its plots; the paths written."""
    run, out = Path(run), Path(out)
    found_run = report(run / "report.json")
    lines = table(run / "spec" / "table.md")
    found = values(run / "spec" / "values.csv")
    rows, abouts = limits_of(limits)
    corners = corners_of(limits)
    paired = pair(rows, abouts, lines, run / "spec" / "table.md")
    check(paired, found, run / "spec" / "values.csv")
    for name in (CENTRE, SURROUND):
        if name not in rows:
            raise SheetError(f"{limits}: no row {name}")

    profiles = {corner: dat(run / "spec" / "profile" / corner / "profile.dat", ("dv", "iout")) for corner in corners}
    steps = {corner: dat(run / "spec" / "step" / corner / "step.dat", ("time", "dv", "iout")) for corner in corners}
    pairs = samples(found, corners)
    centres = {corner: (nominal(found, "centre_peak", corner), nominal(found, "surround", corner))
               for corner in corners}
    ranged = sweep(Path(verify), rows)

    pictures = {"profile.png": plot_profile(profiles), "mismatch.png": plot_mismatch(pairs, centres, rows),
                "step.png": plot_step(steps), "range.png": plot_range(ranged, rows)}
    text = document(shown(run), found_run, rows, abouts, paired, corners, profiles, pairs, steps, ranged)

    folder = out / cosine.CELL
    written = []
    try:
        folder.mkdir(parents=True, exist_ok=True)
        sheet = out / f"{cosine.CELL}.rst"
        sheet.write_text(text)
        written.append(sheet)
        for name, data in pictures.items():
            (folder / name).write_bytes(data)
            written.append(folder / name)
    except OSError as error:
        raise SheetError(f"cannot write {error.filename}: {error.strerror}") from None
    return written
