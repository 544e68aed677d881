# ------------------------------------------------------------------------------
# engines.py : CACE and plain ngspice runs of the datasheet's benches
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import datasheet, kit, schematic, sim

CELL         = "nemora_cosine"
GDS          = Path("build") / "gds" / f"{CELL}.gds"
LIMITS       = Path("signoff") / "cosine.limits.toml"
ENGINES      = ("auto", "cace", "ngspice")
SECONDS      = 900          # last guard against one hung ngspice run
CACE_SECONDS = 4 * 3600


class EngineError(Exception):
    """An engine that did not give every figure."""


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def si(value, unit):
    """A condition's value as the number that the bench is given, as CACE converts it."""
    if unit in ("", "°C", "V", "A"):
        return value
    if unit == "%":
        return value / 100
    if len(unit) == 2 and unit[0] in PREFIXES and unit[1] in "VAs":
        return value * PREFIXES[unit[0]]
    raise EngineError(f"the unit {unit!r} has no conversion")


def read_data(path, names):
    """{name: SI value} of a bench's one-line result file."""
    path = Path(path)
    if not path.is_file():
        raise EngineError(f"the bench wrote no result {path}")
    words = path.read_text().split()
    if len(words) != len(names):
        raise EngineError(f"{path} holds {len(words)} values where the bench writes {len(names)}")
    found = {}
    for name, word in zip(names, words):
        try:
            value = float(word)
        except ValueError:
            raise EngineError(f"{path}: {name} is '{word}', not a number") from None
        if not math.isfinite(value):
            raise EngineError(f"{path}: {name} is {word}")
        found[name] = value
    return found


@dataclass
class Outcome:
    engine:   str
    values:   dict                                 # (parameter, seed or None): {result: SI value}
    statuses: dict = field(default_factory=dict)   # (parameter, result): CACE's pass or fail
    seconds:  float = 0.0
    notes:    list = field(default_factory=list)


# ------------------------------------------------------------------------------
# CACE
# ------------------------------------------------------------------------------

def _environment(work):
    """A home of its own, because xschem exits without a netlist where HOME has no .xschem folder."""
    home = Path(work).resolve() / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home), PDK_ROOT=str(kit.pdk_root()), PDK=kit.KIT,
                       OMP_NUM_THREADS="1", COLUMNS="200")
    environment.pop("SPICE_USERINIT_DIR", None)
    return environment


def _cace_parameter(parameter, spec):
    """The sheet's entry of a parameter that the committed sheet does not hold, with the specification's limits."""
    levels = {key: value for key, (value, _) in parameter.conditions.items()}
    seeds = (parameter.seeds[0], parameter.seeds[-1]) if parameter.seeds else None
    entry = datasheet.cosine_parameters({parameter.corner: levels}, spec, seeds=seeds, benches=(parameter.bench,))
    key = f"{parameter.bench}_{parameter.corner}" + (datasheet.MISMATCH if parameter.seeds else "")
    found = entry[key]
    if parameter.seeds:
        found["conditions"]["corner"]["typical"] = parameter.conditions["corner"][0]
    return found


def run_sheet(sheet, parameters, netlist, source, work):
    """The datasheet that CACE runs: the project's, with its paths made absolute and only the given parameters."""
    root = Path.cwd().resolve()
    Path(work).mkdir(parents=True, exist_ok=True)
    copy = dict(sheet)
    copy["paths"] = dict(sheet["paths"]) | {"root": str(root), "netlist": str(Path(work).resolve() / "netlist"),
                                            "runs": str(Path(work).resolve() / "runs")}
    copy["parameters"] = {}
    spec = None
    for one in parameters:
        if one.name in sheet["parameters"]:
            copy["parameters"][one.name] = sheet["parameters"][one.name]
            continue
        spec = spec or datasheet.spec_limits(LIMITS)
        copy["parameters"][one.name] = _cace_parameter(one, spec)
    if source == "extracted":
        # CACE extracts a layout itself unless its netlist is newer than the
        # GDS, so the extracted netlist is put where it looks.
        copy["paths"]["layout"] = str((root / GDS).parent)
        placed = Path(work) / "netlist" / "layout" / f"{CELL}.spice"
        placed.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(netlist, placed)
    path = Path(work) / f"{CELL}.yaml"
    path.write_text(yaml.safe_dump(copy, sort_keys=False, allow_unicode=True, width=100))
    return path, copy


def _cace_values(run, parameter):
    """{(parameter, seed): values} from one parameter's run folders."""
    folder = run / "parameters" / parameter.name
    names = [figure.name for figure in parameter.figures]
    stem = Path(parameter.template).stem
    found = {}
    for conditions in sorted(folder.rglob("conditions.yaml")):
        try:
            seed = yaml.safe_load(conditions.read_text())["seed"]
        except (yaml.YAMLError, KeyError, TypeError):
            raise EngineError(f"{conditions} names no seed") from None
        data = sorted(conditions.parent.glob(f"{stem}_*.data"))
        if len(data) != 1:
            raise EngineError(f"{conditions.parent} holds {len(data)} result files of {stem}, not one")
        key = int(float(seed)) if parameter.seeds else None
        found[(parameter.name, key)] = read_data(data[0], names)
    expected = {(parameter.name, seed) for seed in parameter.runs()}
    if set(found) != expected:
        missing = sorted(str(seed) for _, seed in expected - set(found))
        raise EngineError(f"CACE left no result of {parameter.name} for seed {', '.join(missing) or '?'}")
    return found


def summary_statuses(path, sheet):
    """{(parameter, result): passed} from CACE's summary, whose rows follow the sheet's order."""
    if not Path(path).is_file():
        raise EngineError(f"CACE wrote no summary {path}")
    rows = []
    for line in Path(path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 10 and cells[1] == "ngspice":
            rows.append((cells[2], cells[-1]))
    expected = [(name, result) for name, entry in sheet["parameters"].items() for result in entry["spec"]]
    if len(rows) != len(expected):
        raise EngineError(f"CACE's summary {path} has {len(rows)} rows where the sheet has {len(expected)}")
    found = {}
    for (name, result), (given, status) in zip(expected, rows):
        if given != result:
            raise EngineError(f"CACE's summary {path} gives {given} where the sheet has {name} {result}")
        if status.startswith("Pass"):
            found[(name, result)] = True
        elif status.startswith("Fail"):
            found[(name, result)] = False
        else:
            raise EngineError(f"CACE gives {name} {result} the status '{status}'")
    return found


def run_cace(sheet, parameters, netlist, source, work, jobs):
    """Every parameter run by CACE, or EngineError."""
    if shutil.which("cace") is None:
        raise EngineError("cace is not on PATH")
    path, run_copy = run_sheet(sheet, parameters, netlist, source, work)
    command = ["cace", str(path), "--run-path", str(Path(work).resolve() / "runs"),
               "--source", "schematic" if source == "schematic" else "layout", "--jobs", str(jobs),
               "--parallel-parameters", "1", "--no-progress-bar", "--no-plot", "-p", *[one.name for one in parameters]]
    start = time.monotonic()
    try:
        done = subprocess.run(command, env=_environment(work), stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=CACE_SECONDS)
    except subprocess.TimeoutExpired:
        raise EngineError(f"CACE ran for more than {CACE_SECONDS} s in {work}") from None
    except OSError as error:
        raise EngineError(f"CACE did not start ({error})") from None
    (Path(work) / "cace.log").write_text(done.stdout)

    # CACE exits 2 when a parameter misses its limits, which is a result
    runs = sorted((Path(work) / "runs").glob("RUN_*"))
    if done.returncode not in (0, 2) or len(runs) != 1:
        errors = [line.strip() for line in done.stdout.splitlines() if re.search(r"Error|ERROR", line)
                  and "undriven node" not in line and "open net" not in line]
        raise EngineError(f"CACE stopped with exit code {done.returncode} in {work}"
                          + (f": {errors[-1][:200]}" if errors else ""))
    values = {}
    for one in parameters:
        values |= _cace_values(runs[0], one)
    if source == "schematic":
        try:
            datasheet.check_netlisted(Path(work) / "netlist" / "schematic" / f"{CELL}.spice", netlist)
        except datasheet.DatasheetError as error:
            raise EngineError(str(error)) from None
    elif (Path(work) / "netlist" / "layout" / f"{CELL}.spice").read_bytes() != Path(netlist).read_bytes():
        raise EngineError(f"CACE extracted the layout itself in {work}, so its runs are not of {netlist}")
    statuses = summary_statuses(runs[0] / "summary.md", run_copy)
    return Outcome("CACE", values, statuses, time.monotonic() - start)


# ------------------------------------------------------------------------------
# Plain ngspice
# ------------------------------------------------------------------------------

PLACEHOLDER = re.compile(r"CACE\{([^}]*)\}")


def bench_netlist(template, folder, environment):
    """The netlist of a bench schematic, its CACE placeholders left in, as CACE has xschem write it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(Path(datasheet.FOLDER) / "templates" / template, folder / template)
    symbol = (schematic.FOLDER / f"{CELL}.sym").read_text().replace("type=subcircuit", "type=primitive")
    (folder / f"{CELL}.sym").write_text(symbol)
    rcfile = kit.pdk_root() / kit.KIT / "libs.tech" / "xschem" / "xschemrc"
    name = Path(template).stem + ".spice"
    command = ["xschem", "-n", "-s", "-r", "-x", "-q", "--tcl",
               f"append XSCHEM_LIBRARY_PATH :{folder.resolve()} ; set undo_type memory",
               "--rcfile", str(rcfile), "-o", str(folder.resolve()), "-N", name, template]
    try:
        subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise EngineError(f"xschem could not netlist {template} ({error})") from None
    path = folder / name
    if not path.is_file() or "xdut" not in path.read_text().lower():
        raise EngineError(f"xschem wrote no netlist of {template} in {folder}")
    return path.read_text()


def substitute(text, values):
    """A bench netlist with every placeholder given its value."""
    def one(match):
        if match.group(1) not in values:
            raise EngineError(f"the bench reads {match.group(1)}, which no condition sets")
        return str(values[match.group(1)])
    found = PLACEHOLDER.sub(one, text)
    if "CACE[" in found:
        raise EngineError("the bench holds a CACE expression, which plain ngspice cannot take")
    return found


@dataclass(frozen=True)
class Job:
    parameter: str
    seed:      int | None
    folder:    Path
    deck:      str
    names:     tuple
    stem:      str
    spiceinit: str


def run_job(job):
    """(key, values or error) of one plain ngspice run."""
    folder = job.folder
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(job.spiceinit)
    (folder / f"{job.stem}.spice").write_text(job.deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1", PDK=kit.KIT,
                       PDK_ROOT=str(kit.pdk_root()))
    key = (job.parameter, job.seed)
    try:
        done = subprocess.run(["ngspice", "-b", f"{job.stem}.spice"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              errors="replace", timeout=SECONDS)
    except subprocess.TimeoutExpired:
        return key, f"ngspice ran for more than {SECONDS} s in {folder}"
    except OSError as error:
        return key, f"ngspice did not start ({error})"
    (folder / "run.log").write_text(done.stdout)
    if found := sim.errors(done.stdout):
        return key, f"ngspice failed in {folder}: {found[0]}"
    if done.returncode != 0:
        return key, f"ngspice stopped with exit code {done.returncode} in {folder}"
    try:
        return key, read_data(folder / f"{job.stem}_0.data", job.names)
    except EngineError as error:
        return key, str(error)


def run_ngspice(parameters, netlist, work, jobs, log=print):
    """Every parameter run by plain ngspice on the same benches, conditions and seeds."""
    for tool in ("ngspice", "xschem"):
        if shutil.which(tool) is None:
            raise EngineError(f"{tool} is not on PATH")
    work = Path(work)
    environment = _environment(work)
    spiceinit = (Path(datasheet.FOLDER) / "spiceinit").read_text()
    start = time.monotonic()

    benches = {}
    for template in sorted({one.template for one in parameters}):
        benches[template] = bench_netlist(template, work / "benches" / Path(template).stem, environment)

    work_list = []
    for one in parameters:
        for seed in one.runs():
            folder = work / "runs" / one.name / (f"seed_{seed}" if seed is not None else "nominal")
            values = {key: si(value, unit) for key, (value, unit) in one.conditions.items()}
            values |= {"seed": seed if seed is not None else datasheet.SEEDS[0], "DUT_path": Path(netlist).resolve(),
                       "simpath": folder.resolve(), "filename": Path(one.template).stem, "N": 0,
                       "PDK_ROOT": kit.pdk_root(), "PDK": kit.KIT}
            work_list.append(Job(one.name, seed, folder, substitute(benches[one.template], values),
                                 tuple(figure.name for figure in one.figures), Path(one.template).stem, spiceinit))

    # every run ends before a failed one is reported
    values, failed = {}, []
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(work_list)))) as pool:
        for count, (key, found) in enumerate(pool.map(run_job, work_list), start=1):
            if isinstance(found, str):
                failed.append(f"{key[0]} seed {key[1]}: {found}" if key[1] is not None else f"{key[0]}: {found}")
            else:
                values[key] = found
            if count % max(1, len(work_list) // 10) == 0 or count == len(work_list):
                log(f"  ngspice: {count} of {len(work_list)} runs")
    if failed:
        raise EngineError(f"{len(failed)} of {len(work_list)} runs gave no figures\n" + "\n".join(failed[:10]))
    return Outcome("plain ngspice", values, {}, time.monotonic() - start)


def run(sheet, parameters, netlist, source, work, jobs, engine="auto", log=print):
    """The figures of every parameter, from CACE or, where it cannot run, from plain ngspice."""
    if engine not in ENGINES:
        raise EngineError(f"no engine {engine!r}; the engines are {', '.join(ENGINES)}")
    work = Path(work)
    notes = []
    if engine in ("auto", "cace"):
        try:
            log(f"  CACE: {len(parameters)} parameters, {sum(len(one.runs()) for one in parameters)} runs")
            return run_cace(sheet, parameters, netlist, source, work / "cace", jobs)
        except EngineError as error:
            if engine == "cace":
                raise
            notes.append(f"CACE could not run ({str(error).splitlines()[0]}), so plain ngspice ran the benches")
            log(f"  {notes[-1]}")
    try:
        found = run_ngspice(parameters, netlist, work / "ngspice", jobs, log)
    except EngineError as error:
        if notes:
            raise EngineError(f"neither CACE nor plain ngspice can run: {notes[0]}; {error}") from None
        raise
    found.notes = notes
    return found
