# ------------------------------------------------------------------------------
# datasheet.py : CACE datasheets of the cells and their runs
# ------------------------------------------------------------------------------

import copy
import math
import os
import shutil
import subprocess
import tempfile
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import kit, record as records, schematic, spec

ROOT     = Path(__file__).resolve().parents[1]
FOLDER   = Path("cace")
LIMITS   = Path("signoff") / "cosine.limits.toml"
TYPICAL  = "typical"
BUILD    = Path("build") / "cace"
SECONDS  = 1800


@dataclass(frozen=True)
class Sheet:
    """The bench of one cell's datasheet: its template, what it measures and what the sheet says of it."""
    template:   str
    measures:   dict     # row: unit of the row, scale from that unit to the SI value the bench writes, display
    systematic: tuple    # rows that the bench, without mismatch, reads only in part
    about:      str
    levels:     tuple = ("vcm", "vout", "iref")   # corner parameters that the bench reads


BUMP = Sheet("bump_dc.sch", {
    "fwhm":   {"unit": "mV", "scale": 1e-3, "display": "Bump width (FWHM)"},
    "peak":   {"unit": "nA", "scale": 1e-9, "display": "Peak output current"},
    "offset": {"unit": "mV", "scale": 1e-3, "display": "Input offset of the peak"},
}, ("offset",), "Bump cell")

SINE = Sheet("sine_dc.sch", {
    "positive":      {"unit": "nA", "scale": 1e-9, "display": "Positive lobe height"},
    "negative":      {"unit": "nA", "scale": 1e-9, "display": "Negative lobe depth"},
    "positive_fwhm": {"unit": "mV", "scale": 1e-3, "display": "Positive lobe width (FWHM)"},
    "negative_fwhm": {"unit": "mV", "scale": 1e-3, "display": "Negative lobe width (FWHM)"},
    "zero":          {"unit": "mV", "scale": 1e-3, "display": "Zero crossing"},
}, ("zero",), "Sine cell")

SHEETS = {"nemora_bump": BUMP, "nemora_sine": SINE}

# kept for the bump's callers
TEMPLATE = BUMP.template
MEASURES = BUMP.measures
ROW_FIELDS = ("name", "description", "unit", "minimum", "maximum", "predicted")

PIN_TYPES = {
    "supply": {"type": "power",  "direction": "inout"},
    "input":  {"type": "signal", "direction": "input"},
    "output": {"type": "signal", "direction": "output"},
}

SYSTEMATIC = ("The bench has no mismatch, so this is the systematic offset only. The random part is left to the "
              "Monte Carlo score.")


class DatasheetError(Exception):
    """A datasheet that cannot be written, or a CACE run that gave no result."""


@dataclass
class Run:
    folder:  Path
    values:  dict
    passed:  dict
    seconds: float


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where} is {value!r}, not a number")
    return float(value)


def _row(entry, corners, sheet=BUMP):
    if not isinstance(entry, dict):
        raise DatasheetError(f"a row is a table of {', '.join(ROW_FIELDS)}, not {entry!r}")
    if missing := [key for key in ROW_FIELDS if key not in entry]:
        raise DatasheetError(f"row {entry.get('name', '?')} has no {', '.join(missing)}")
    name = entry["name"]
    if name not in sheet.measures:
        raise DatasheetError(f"row {name!r}: the bench measures {', '.join(sheet.measures)} only")
    if entry["unit"] != sheet.measures[name]["unit"]:
        raise DatasheetError(f"row {name}: the unit is {sheet.measures[name]['unit']}, not {entry['unit']!r}")
    if not isinstance(entry["description"], str) or not entry["description"].strip():
        raise DatasheetError(f"row {name}: the description is empty")

    limits = {key: None if entry[key] is None else _number(entry[key], f"row {name}: {key}")
              for key in ("minimum", "maximum")}
    if None not in limits.values() and limits["minimum"] > limits["maximum"]:
        raise DatasheetError(f"row {name}: minimum {limits['minimum']:g} is above maximum {limits['maximum']:g}")

    predicted = entry["predicted"]
    if not isinstance(predicted, dict):
        raise DatasheetError(f"row {name}: predicted is a table of corner and value, not {predicted!r}")
    if unknown := sorted(set(predicted) - set(corners)):
        raise DatasheetError(f"row {name}: no corner {', '.join(map(str, unknown))}; the corners are "
                             f"{', '.join(corners)}")
    if TYPICAL not in predicted:
        raise DatasheetError(f"row {name}: no predicted value at {TYPICAL}")
    predicted = {corner: _number(value, f"row {name}: predicted at {corner}") for corner, value in predicted.items()}
    return name, entry["description"].strip(), limits, predicted


def _conditions(limits, levels=BUMP.levels):
    try:
        corners = spec.corners(limits)
    except spec.SpecError as error:
        raise DatasheetError(str(error)) from None
    if TYPICAL not in corners:
        raise DatasheetError(f"no corner {TYPICAL!r}; the corners are {', '.join(map(str, corners))}")
    corner, params = corners[TYPICAL]
    if missing := [key for key in levels if key not in params]:
        raise DatasheetError(f"{limits}: the corner {TYPICAL} sets no {', '.join(missing)}")
    conditions = {
        "corner":      {"display": "Process corner",       "typical": corner.process},
        "temperature": {"display": "Temperature",          "unit": "°C", "typical": corner.temp},
        "vdd":         {"display": "Supply",               "unit": "V",  "typical": corner.vdd},
        "vcm":         {"display": "Input common mode",    "unit": "V",  "typical": float(params["vcm"])},
        "vout":        {"display": "Output held at",       "unit": "V",  "typical": float(params["vout"])},
        "ibias":       {"display": "Reference into ibias", "unit": "nA", "typical": round(float(params["iref"]) * 1e9, 6)},
    }
    if "vdc" in levels:
        conditions["vdc"] = {"display": "Lobe balance control", "unit": "V", "typical": float(params["vdc"])}
    return list(corners), corner, conditions


def _pins(record):
    """{pin: description, type and direction} of a record's pins."""
    pins = {}
    for entry in record.raw.get("pins", []):
        kind = PIN_TYPES.get(entry.get("kind", "supply"))
        if kind is None:
            raise DatasheetError(f"{record.path}: pin {entry['name']} is of kind {entry.get('kind')!r}")
        pins[entry["name"]] = {"description": entry.get("about", entry["name"]), **kind}
    return pins


def datasheet(record, rows, root, limits=LIMITS, sheet=BUMP):
    """The CACE datasheet of a cell as a dictionary, its paths relative to root."""
    corners, corner, conditions = _conditions(limits, sheet.levels)
    if not isinstance(rows, list) or not rows:
        raise DatasheetError("the datasheet needs a list of rows")
    checked = [_row(entry, corners, sheet) for entry in rows]
    if len({name for name, *_ in checked}) != len(checked):
        raise DatasheetError("a row is named twice")

    pins = _pins(record)

    parameters = {}
    for name, description, bounds, predicted in checked:
        limits_of = {}
        if bounds["minimum"] is not None:
            limits_of["minimum"] = {"value": bounds["minimum"]}
        limits_of["typical"] = {"value": predicted[TYPICAL]}
        if bounds["maximum"] is not None:
            limits_of["maximum"] = {"value": bounds["maximum"]}
        parameters[name] = {
            "display":     sheet.measures[name]["display"],
            "description": description + (" " + SYSTEMATIC if name in sheet.systematic else ""),
            "unit":        sheet.measures[name]["unit"],
            "spec":        {name: limits_of},
            "tool":        {"ngspice": {"template": sheet.template, "spiceinit_path": "cace/spiceinit",
                                        "format": "ascii", "suffix": ".data", "variables": list(sheet.measures)}},
        }

    return {
        "name":        record.cell,
        "description": (f"{sheet.about} of {len(record.devices)} devices on {kit.KIT}, measured by a DC sweep of the "
                        f"differential input at the {TYPICAL} corner ({corner.process}, {corner.temp:g} C, "
                        f"{corner.vdd:g} V). The typical value of each parameter is the sizing model's prediction "
                        "at that corner, and the minimum and maximum are its limits."),
        "PDK":         kit.KIT,
        "cace_format": 5.2,
        "paths": {
            "root":      root,
            "schematic": "xschem",
            "netlist":   (BUILD / "netlist").as_posix(),
            "templates": "cace/templates",
            "runs":      (BUILD / "runs").as_posix(),
        },
        "pins":               pins,
        "default_conditions": conditions,
        "parameters":         parameters,
    }


def cace_text(record, rows, folder=FOLDER, command=None, limits=LIMITS, sheet=BUMP, project=ROOT):
    """The text of the CACE datasheet of a cell that lives in folder, with the rows as its parameters and its
    paths relative to the project whose views it names."""
    command = command or record.raw.get("sized_by")
    if not command:
        raise DatasheetError(f"{record.path} names no command that sized it, so the datasheet needs one")
    root = Path(os.path.relpath(Path(project).resolve(), Path(folder).resolve())).as_posix()
    text = yaml.safe_dump(datasheet(record, rows, root, limits, sheet), sort_keys=False, allow_unicode=True, width=100)
    return f"# {records.origin(record, command)}\n" + text


def write_cace(record, rows, folder=FOLDER, command=None, limits=LIMITS):
    """folder/<cell>.yaml, the CACE datasheet of the bump; returns its path."""
    text = cace_text(record, rows, folder, command, limits)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{record.cell}.yaml"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Cosine sheet
# ------------------------------------------------------------------------------
# One parameter for each bench and corner, without mismatch and over the
# mismatch seeds, with the corner's levels as its conditions.

@dataclass(frozen=True)
class Figure:
    name:    str     # CACE result, written by the bench in SI units
    bench:   str
    spec:    str     # figure of the specification's rows
    unit:    str
    scale:   float   # SI value of one unit
    display: str


FIGURES = (
    Figure("supply_current", "profile", "profile.idd_ua",       "uA", 1e-6, "Supply current"),
    Figure("fwhm",           "profile", "profile.fwhm_mv",      "mV", 1e-3, "Centre lobe width (FWHM)"),
    Figure("peak_offset",    "profile", "profile.peak_mv",      "mV", 1e-3, "Input offset of the peak"),
    Figure("centre_peak",    "profile", "profile.centre_na",    "nA", 1e-9, "Centre lobe height"),
    Figure("surround",       "profile", "profile.surround_pct", "%",  1e-2, "Surround depth"),
    Figure("settling",       "step",    "step.settle_us",       "us", 1e-6, "Settling after a 100 mV step"),
)
SPREAD   = "peak_offset_3sigma"
BENCHES  = {"profile": "cosine_profile.sch", "step": "cosine_step.sch"}
SCRIPT   = "offset_spread.py"
SEEDS    = (1, 40)
MISMATCH = "_mismatch"
PREDICTED = {"supply_current": "supply_current_ua", "fwhm": "fwhm_mv", "centre_peak": "centre_na",
             "surround": "surround_pct", "settling": "settling_us"}
LEVELS = {   # condition: (corner parameter, unit, display)
    "vcm":   ("vcm",   "V",  "Input common mode and vc"),
    "vdc":   ("vdc",   "V",  "Lobe balance control"),
    "vout":  ("vout",  "V",  "Output held at"),
    "ibias": ("iref",  "nA", "Reference into ibias"),
    "vstep": ("vstep", "V",  "Step of dV"),
}


def spec_limits(limits=LIMITS):
    """{figure name: {"nominal": (min, max) or None, "samples": (min, max, statistic) or None}} of the
    specification's rows that the benches read."""
    path = Path(limits)
    try:
        entries = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    found = {figure.name: {"nominal": None, "samples": None} for figure in FIGURES}
    by_spec = {figure.spec: figure.name for figure in FIGURES}
    for entry in entries:
        name = by_spec.get(entry.get("figure"))
        if name is None or entry.get("stretch"):
            continue
        where = f"{path} row {entry.get('name')}"
        bounds = tuple(None if key not in entry else _number(entry[key], f"{where}: {key}") for key in ("min", "max"))
        if bounds == (None, None):
            raise DatasheetError(f"{where}: neither min nor max")
        kind = "samples" if "samples" in entry else "nominal"
        if found[name][kind] is not None:
            raise DatasheetError(f"{where}: a second {kind} row of {name}")
        found[name][kind] = bounds + ((entry.get("statistic"),) if kind == "samples" else ())
    for name, kinds in found.items():
        if kinds == {"nominal": None, "samples": None}:
            raise DatasheetError(f"{path} holds no row of {name}")
    return found


def corner_conditions(limits=LIMITS):
    """{corner name: {condition: value}} of every corner of the specification, in CACE's units."""
    try:
        corners = spec.corners(limits)
    except spec.SpecError as error:
        raise DatasheetError(str(error)) from None
    found = {}
    for name, (corner, params) in corners.items():
        if missing := [key for key, _, _ in LEVELS.values() if key not in params]:
            raise DatasheetError(f"{limits}: the corner {name} sets no {', '.join(missing)}")
        levels = {condition: _number(params[key], f"{limits}: corner {name} {key}")
                  for condition, (key, _, _) in LEVELS.items()}
        levels["ibias"] = round(levels["ibias"] * 1e9, 6)
        found[name] = {"corner": corner.process, "temperature": corner.temp, "vdd": corner.vdd} | levels
    return found


def _spec(figure, bounds, typical=None):
    found = {"display": figure.display, "unit": figure.unit}
    if bounds is not None and bounds[0] is not None:
        found["minimum"] = {"value": bounds[0]}
    if typical is not None:
        found["typical"] = {"value": typical}
    if bounds is not None and bounds[1] is not None:
        found["maximum"] = {"value": bounds[1]}
    return found


def _cosine_conditions(values, seeds=None):
    units = {"temperature": "°C", "vdd": "V"} | {name: unit for name, (_, unit, _) in LEVELS.items()}
    found = {name: ({"unit": units[name]} if name in units else {}) | {"typical": value}
             for name, value in values.items()}
    if seeds is None:
        found["seed"] = {"description": "unused without mismatch", "typical": SEEDS[0]}
    else:
        found["seed"] = {"description": "fixed mismatch seeds", "minimum": seeds[0], "maximum": seeds[1],
                         "step": "linear", "stepsize": 1}
    return found


def row_bounds(limits, name, kind):
    """(min, max) of a figure's nominal or sample row, or of the other where the specification has one only."""
    other = "samples" if kind == "nominal" else "nominal"
    found = limits[name][kind] or limits[name][other]
    return found[:2]


def cosine_parameters(corners, limits, predicted=None, seeds=SEEDS, benches=tuple(BENCHES)):
    """The parameters of the cosine sheet: each bench at each corner, and again over the seeds."""
    predicted = predicted or {}
    parameters = {}
    for bench in benches:
        figures = [figure for figure in FIGURES if figure.bench == bench]
        tool = {"template": BENCHES[bench], "spiceinit_path": "cace/spiceinit", "format": "ascii",
                "suffix": ".data", "variables": [figure.name for figure in figures]}
        for corner, values in corners.items():
            about = f"{values['corner']}, {values['temperature']:g} C, {values['vdd']:g} V"
            guess = predicted.get(corner, {})

            # The offset row of the specification is a statistic of the samples,
            # so the nominal offset is shown and not judged.
            rows = {}
            for figure in figures:
                bounds = None if figure.name == "peak_offset" else row_bounds(limits, figure.name, "nominal")
                rows[figure.name] = _spec(figure, bounds, guess.get(PREDICTED.get(figure.name)))
            parameters[f"{bench}_{corner}"] = {
                "display":     f"{bench} {corner}",
                "description": f"The {bench} bench at the {corner} corner ({about}) without mismatch. The typical "
                               "value is the sizing model's prediction.",
                "spec":        rows,
                "conditions":  _cosine_conditions(values),
                "tool":        {"ngspice": copy.deepcopy(tool)},
            }
            if seeds is None:
                continue

            rows = {}
            for figure in figures:
                if figure.name == "peak_offset":
                    spread = Figure(SPREAD, bench, "", figure.unit, figure.scale, "Peak offset, abs(mean) + 3 sigma")
                    rows[figure.name] = _spec(figure, None)
                    rows[SPREAD] = _spec(spread, (None, row_bounds(limits, figure.name, "samples")[1]),
                                         guess.get("peak_offset_mv"))
                else:
                    rows[figure.name] = _spec(figure, row_bounds(limits, figure.name, "samples"))
            script = {"script": SCRIPT, "script_variables": [SPREAD]} if bench == "profile" else {}
            parameters[f"{bench}_{corner}{MISMATCH}"] = {
                "display":     f"{bench} {corner} mismatch",
                "description": f"The {bench} bench at the {corner} corner ({about}) over the mismatch seeds "
                               f"{seeds[0]} to {seeds[1]}. Every sample is held to the limits.",
                "spec":        rows,
                "conditions":  _cosine_conditions(values | {"corner": values["corner"] + MISMATCH}, seeds),
                "tool":        {"ngspice": copy.deepcopy(tool) | {"collate": "seed"} | script},
            }
    return parameters


def cosine_sheet(record, predicted, root, limits=LIMITS, seeds=SEEDS):
    """The CACE datasheet of the cosine cell as a dictionary, its paths relative to root."""
    corners = corner_conditions(limits)
    if TYPICAL not in corners:
        raise DatasheetError(f"{limits} has no corner {TYPICAL}")
    if not isinstance(predicted, dict):
        raise DatasheetError(f"the prediction is a table of corners, not {predicted!r}"[:300])
    if unknown := sorted(map(str, set(predicted) - set(corners))):
        raise DatasheetError(f"the prediction names {', '.join(unknown)}, which is no corner of {limits}")
    if seeds is not None and not (isinstance(seeds, tuple) and len(seeds) == 2 and
                                  all(isinstance(seed, int) and not isinstance(seed, bool) for seed in seeds) and
                                  2 <= seeds[1] - seeds[0] + 1 and seeds[0] >= 1):
        raise DatasheetError(f"the seeds are a pair of whole numbers, the first 1 or more, spanning 2 or more, "
                             f"not {seeds!r}")
    pins = _pins(record)

    typical = corners[TYPICAL]
    defaults = {"corner": {"display": "Process corner", "typical": typical["corner"]},
                "seed": {"display": "Mismatch seed", "typical": SEEDS[0]},
                "temperature": {"display": "Temperature", "unit": "°C", "typical": typical["temperature"]},
                "vdd": {"display": "Supply", "unit": "V", "typical": typical["vdd"]}}
    defaults |= {name: {"display": display, "unit": unit, "typical": typical[name]}
                 for name, (_, unit, display) in LEVELS.items()}
    return {
        "name":        record.cell,
        "description": (f"Cosine cell of {len(record.devices)} devices on {kit.KIT}. Each bench runs at every corner "
                        "of the specification without mismatch and over fixed mismatch seeds."),
        "PDK":         kit.KIT,
        "cace_format": 5.2,
        "paths": {
            "root":      root,
            "schematic": "xschem",
            "layout":    "build/gds",
            "netlist":   (BUILD / "netlist").as_posix(),
            "templates": "cace/templates",
            "scripts":   "cace/scripts",
            "runs":      (BUILD / "runs").as_posix(),
        },
        "pins":               pins,
        "default_conditions": defaults,
        "parameters":         cosine_parameters(corners, spec_limits(limits), predicted, seeds),
    }


def cosine_text(record, predicted, folder=FOLDER, command=None, limits=LIMITS, project=ROOT, seeds=SEEDS):
    """The text of the cosine cell's CACE datasheet, which lives in folder."""
    command = command or record.raw.get("sized_by")
    if not command:
        raise DatasheetError(f"{record.path} names no command that sized it, so the datasheet needs one")
    root = Path(os.path.relpath(Path(project).resolve(), Path(folder).resolve())).as_posix()
    text = yaml.safe_dump(cosine_sheet(record, predicted, root, limits, seeds), sort_keys=False, allow_unicode=True,
                          width=100)
    return f"# {records.origin(record, command)}\n" + text


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def _summary(path, names):
    """{parameter: passed} from the status column of CACE's summary table."""
    if not path.is_file():
        raise DatasheetError(f"CACE wrote no summary {path}")
    passed = {}
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 4 or cells[2] not in names:
            continue
        if cells[-1].startswith("Pass"):
            passed[cells[2]] = True
        elif cells[-1].startswith("Fail"):
            passed[cells[2]] = False
        else:
            raise DatasheetError(f"CACE gives {cells[2]} the status '{cells[-1]}' in {path}")
    if missing := [name for name in names if name not in passed]:
        raise DatasheetError(f"CACE's summary {path} has no row of {', '.join(missing)}")
    return passed


def _measured(run, name, sheet=BUMP):
    """The value of one parameter, in its row's unit, from the data file that CACE read."""
    path = run / "parameters" / name / "run_0" / f"{Path(sheet.template).stem}_0.data"
    if not path.is_file():
        raise DatasheetError(f"CACE left no result of {name} ({path})")
    words = path.read_text().split()
    if len(words) != len(sheet.measures):
        raise DatasheetError(f"{path} holds {len(words)} values where the bench writes {len(sheet.measures)}")
    try:
        value = float(words[list(sheet.measures).index(name)])
    except ValueError:
        raise DatasheetError(f"{path}: {name} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {name} is {value}")
    return value / sheet.measures[name]["scale"]


def check_netlisted(made, written):
    """The netlist that CACE made of the schematic must be the one that the benches include."""
    made, written = Path(made), Path(written)
    for path in (made, written):
        if not path.is_file():
            raise DatasheetError(f"no netlist {path}")
    try:
        differences = schematic.compare(made.read_text(), written.read_text())
    except schematic.SchematicError as error:
        raise DatasheetError(str(error)) from None
    if differences:
        raise DatasheetError(f"the schematic that CACE netlisted is not {written.name}: {differences[0]}"
                             + (f" (and {len(differences) - 1} more)" if len(differences) > 1 else ""))


def _check_dut(root, paths, cell):
    check_netlisted(root / paths["netlist"] / "schematic" / f"{cell}.spice", root / "cells" / f"{cell}.spice")


def run_cace(folder=FOLDER, cell="nemora_bump"):
    """Run CACE on folder/<cell>.yaml without a window; returns the measured values and CACE's verdicts."""
    path = Path(folder) / f"{cell}.yaml"
    if not path.is_file():
        raise DatasheetError(f"no datasheet {path}")
    for tool in ("cace", "ngspice", "xschem"):
        if shutil.which(tool) is None:
            raise DatasheetError(f"{tool} is not on PATH")
    try:
        pdk_root = kit.pdk_root()
    except kit.KitError as error:
        raise DatasheetError(str(error)) from None
    try:
        sheet = yaml.safe_load(path.read_text())
        names = list(sheet["parameters"])
        paths = sheet["paths"]
        root = (path.parent / paths["root"]).resolve()
    except (yaml.YAMLError, TypeError, KeyError) as error:
        raise DatasheetError(f"{path} is not a datasheet with parameters and paths ({error})") from None

    (ROOT / BUILD).mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="run-", dir=ROOT / BUILD))

    # xschem exits 1 without a netlist when HOME has no .xschem folder, so CACE gets a home of its own
    home = work / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home), PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1", COLUMNS="200")
    environment.pop("SPICE_USERINIT_DIR", None)

    # one parameter at a time, because xschem runs started together can fail
    command = ["cace", str(path.resolve()), "--run-path", str(work / "runs"), "--source", "schematic",
               "--jobs", "1", "--parallel-parameters", "1", "--no-progress-bar", "--no-plot"]
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise DatasheetError(f"CACE ran for more than {SECONDS} s in {work}") from None
    seconds = time.monotonic() - start
    (work / "cace.log").write_text(done.stdout)

    # CACE exits 2 when a parameter misses its limits, which is a result and not a failed run
    runs = sorted((work / "runs").glob("RUN_*"))
    if done.returncode not in (0, 2):
        logs = [run / "error.log" for run in runs if (run / "error.log").is_file()]
        errors = [line for log in logs for line in log.read_text().splitlines() if line.strip()]
        errors = errors or [line.strip() for line in done.stdout.splitlines() if "ERROR" in line]
        raise DatasheetError(f"CACE stopped with exit code {done.returncode} in {work}: "
                             f"{errors[0] if errors else done.stdout.strip()[-300:]}")
    if len(runs) != 1:
        raise DatasheetError(f"CACE made {len(runs)} run folders in {work / 'runs'}, not one")

    passed = _summary(runs[0] / "summary.md", names)
    sheet = SHEETS.get(cell, BUMP)
    values = {name: _measured(runs[0], name, sheet) for name in names}
    _check_dut(root, paths, cell)
    return Run(runs[0], values, passed, seconds)
