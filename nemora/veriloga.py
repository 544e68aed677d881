# ------------------------------------------------------------------------------
# veriloga.py : Verilog-A model of the cosine cell and its check
# ------------------------------------------------------------------------------

import math
import re
import shutil
import statistics
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from . import char, cosine, measure, record as records, sim, spec

CELL      = cosine.CELL
RECORD    = cosine.RECORD
SCHEMATIC = Path("cells") / f"{CELL}.spice"
EXTRACTED = Path("build") / "extracted" / f"{CELL}.spice"
BENCH     = Path("benches") / "sweep.sp"
STEPS     = Path("benches") / "step.sp"
OUT       = Path("veriloga")
BUILD     = Path("build") / "veriloga"
EXTRACT   = "signoff extract signoff/cosine.toml"
LAYOUT    = "python3 -m nemora layout cosine --no-check"
WRAPPED   = "nemora_cosine_va"

SWEEP_FILE    = "sweep.dat"
SWEEP_COLUMNS = ("dv", "iout", "idd")
FIRST_V       = -0.6
STEP_V        = 0.01
POINTS        = 121
GRID_TOLERANCE = 1e-6      # V, how far a swept dV may sit from its grid point
OUTER_V       = 0.5        # DC level from |dV| at or above this
SETTLE_PCT    = 25.0       # largest error of the worst step's settling time
LIMIT_PCT     = 5.0        # largest error of iout and of idd
IREF          = 100e-9     # A, the reference at which the law's currents hold
NANO          = 1e-9
TAU_PROBE     = 1e-7       # s, the time constant of the model whose steps scale the fitted one
LAG_FLOOR     = 1e-3       # the lag's least rate, in parts of its rate at the centre
SCALED        = 0.01       # largest part by which the scaled model's worst step may miss the reference's
SCALINGS      = 6          # most runs of the model while tau is scaled

# The law: u = 1 / (1 + (4 / s) cosh^2((x - x0) / (2 vs))) and w, the same with vs_sink,
# iout = idc + a u - b w r / (w + r), idd = p + q u. The copy correlator and the
# comparator's sink follow the bump's shape through different devices, and one slope
# voltage for both leaves an error of 2 to 3 % of the centre peak on the schematic,
# so the sink carries a slope voltage of its own. x0 is held at 0, since the cell
# without mismatch is symmetric and a fitted x0 only takes up the fit's noise.
#
# Settling: in the cell the slow nodes of a step into the surround are the load of
# the limb that turns off and the bump diode's drain, each charged by a current that
# follows the bump, so that their time constant grows as the bump falls, and a node
# that falls from a high current to a low one starts fast and slows as it goes. The
# model's shapes u and w lag their values at the present dV, each as
# tau dx/dt = ((m / u0)^alpha + LAG_FLOOR) (target - x), with u0 the centre's u and
# m the larger of the lagging u and its target, and the law is taken of the lagging
# shapes. Near its target a shape settles with tau (u0 / u)^alpha at the level a step
# ends on. The law's u is wider in its tail than the currents that charge the cell's
# nodes, so alpha is fitted, as the slope of ln(settling) against ln(u0 / u) over the
# reference's counted steps. Every settling time of the model then scales with tau,
# which is set so that the model's worst step of the step bench settles as the
# reference's does: a model at TAU_PROBE is run, tau is scaled by the two worst
# steps' ratio, and the run is repeated until the ratio lies within SCALED.
NAMES = ("s", "vs", "vs_sink", "x0", "idc", "a", "b", "r", "p", "q", "tau", "alpha")
UNITS = {"s": "", "vs": "V", "vs_sink": "V", "x0": "V", "idc": "A", "a": "A", "b": "A", "r": "", "p": "A", "q": "A",
         "tau": "s", "alpha": ""}
ALPHA = (0.5, 4.0)         # bounds of the lag's power of the bump's shape
FITTED = ("s", "vs", "vs_sink", "idc", "a", "b", "r")
CORNER_INDEX = {name: k for k, name in enumerate(spec.CORNERS)}


class VerilogAError(Exception):
    """A model that cannot be written, compiled or checked."""


@dataclass
class Row:
    """The check's figures at one corner."""
    corner:    str
    iout_pct:  float       # largest |iout error| in % of the centre peak
    idd_pct:   float       # largest |idd error| in % of the largest idd
    centre_na: float       # centre peak of the reference
    at_mv:     float       # dV of the largest iout error
    settle_us: tuple = ()  # worst step's settling of the model and of the reference

    @property
    def settle_pct(self):
        """Error of the model's settling in % of the reference's; None where either is missing."""
        if len(self.settle_us) != 2 or not self.settle_us[1] > 0:
            return None
        model, reference = self.settle_us
        return 100 * abs(model - reference) / reference

    @property
    def passed(self):
        settle = self.settle_pct
        return (self.iout_pct <= LIMIT_PCT and self.idd_pct <= LIMIT_PCT and settle is not None
                and settle <= SETTLE_PCT)


def whole(value, name="job count (-j)"):
    """A count from the command line: a whole number of 1 or more."""
    text = str(value).strip()
    if not re.fullmatch(r"\d+", text) or int(text) < 1:
        raise VerilogAError(f"the {name} is a whole number of 1 or more, not {value!r}")
    return int(text)


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def grid():
    return np.round(FIRST_V + STEP_V * np.arange(POINTS), 6)


def read_sweep(path):
    """{column: array} of a sweep file whose dV lies exactly on the bench's grid."""
    try:
        table = measure.read_table(path, SWEEP_COLUMNS)
    except measure.MeasureError as error:
        raise VerilogAError(f"{Path(path).parent.name}/{error}") from None
    where = f"{Path(path).parent.name}/{Path(path).name}"
    count = len(table["dv"])
    if count != POINTS:
        raise VerilogAError(f"{where} holds {count} points of dV where the sweep has {POINTS}")
    for k, (found, expected) in enumerate(zip(table["dv"], grid())):
        if abs(found - expected) > GRID_TOLERANCE:
            raise VerilogAError(f"{where} point {k + 1}: dV is {found:.6g} V where the sweep has {expected:.6g} V")
    return {name: np.array(values) for name, values in table.items()}


def centre_peak(table):
    """Height (A) of the centre lobe above the DC level, as the profile figures define it: the DC level
    is the median of the outer points, and the peak the vertex of the parabola through the top three."""
    dv, iout = list(table["dv"]), list(table["iout"])
    dc = statistics.median([i for x, i in zip(dv, iout) if abs(x) >= OUTER_V - GRID_TOLERANCE])
    y = [i - dc for i in iout]
    top = max(range(len(y)), key=y.__getitem__)
    if not 0 < top < len(y) - 1 or y[top] <= 0:
        raise VerilogAError(f"the reference sweep has no centre lobe above its DC level of {dc / NANO:.4g} nA")
    return measure.vertex(dv[top - 1:top + 2], y[top - 1:top + 2])[1]


def compare(corner, model, reference):
    """Row of the largest errors of a model sweep against a reference sweep."""
    peak = centre_peak(reference)
    gap = np.abs(model["iout"] - reference["iout"])
    worst = int(np.argmax(gap))
    supply = np.max(np.abs(model["idd"] - reference["idd"])) / np.max(np.abs(reference["idd"]))
    return Row(corner, float(100 * gap[worst] / peak), float(100 * supply), peak / NANO,
               1e3 * float(reference["dv"][worst]))


def sweep(job):
    """{column: array} of one run of the sweep bench; job is (cells, corner, params, folder, osdi)."""
    cells, corner, params, folder, osdi = job
    folder = Path(folder)
    sim.run(sim.body(BENCH), list(cells), corner, params, folder=folder, osdi=osdi)
    return read_sweep(folder / SWEEP_FILE)


def settling(job):
    """The step bench's figures, settle_us that of its worst counted step; job is (cells, corner, params, folder,
    osdi)."""
    cells, corner, params, folder, osdi = job
    folder = Path(folder)
    sim.run(sim.body(STEPS), list(cells), corner, params, folder=folder, osdi=osdi)
    try:
        table = measure.read_table(folder / measure.STEP_FILE, measure.STEP_COLUMNS)
        return measure.step_figures(table)
    except measure.MeasureError as error:
        raise VerilogAError(f"{folder.name}: {error}") from None


def pooled(bench, jobs, workers=None):
    """bench over the jobs, in order, in a pool of up to workers (default the cores this process may use)."""
    try:
        return sim.each(bench, jobs, max(1, min(workers or sim.cores(), len(jobs))))
    except sim.SimError as error:
        raise VerilogAError(str(error)) from None


def _bench(job):
    kind, run = job
    return sweep(run) if kind == "sweep" else settling(run)


def _checked(job):
    """As _bench, but a step bench whose figures cannot be read gives None, so that the check's row fails."""
    kind, run = job
    if kind == "sweep":
        return sweep(run)
    try:
        return settling(run)
    except VerilogAError:
        return None


def benches(sweep_jobs, step_jobs, workers=None):
    """(sweep tables, step figures) of both benches' runs, in one pool."""
    found = pooled(_bench, [("sweep", job) for job in sweep_jobs] + [("step", job) for job in step_jobs], workers)
    return found[:len(sweep_jobs)], found[len(sweep_jobs):]


def schematic_runs(folder, workers=None):
    """{corner: (sweep table, step figures)} of the schematic at every corner of the specification: the runs that
    the fit reads, in folder/CORNER and folder/step_CORNER."""
    conditions = spec.conditions()
    folder = Path(folder)
    jobs = []
    for condition in conditions:
        corner, params = spec.levels(condition)
        jobs.append(((SCHEMATIC,), corner, params, folder / condition.name, ()))
    steps = [(cells, corner, params, folder / f"step_{condition.name}", osdi)
             for (cells, corner, params, _, osdi), condition in zip(jobs, conditions)]
    tables, figures = benches(jobs, steps, workers)
    return {condition.name: (table, found) for condition, table, found in zip(conditions, tables, figures)}


# ------------------------------------------------------------------------------
# Law
# ------------------------------------------------------------------------------

def shape(x, s, vs, x0):
    return 1 / (1 + (4 / s) * np.cosh((x - x0) / (2 * vs)) ** 2)


def law(params, x):
    """(iout, idd) of the law at dV x, with the reference at IREF."""
    u = shape(x, params["s"], params["vs"], params["x0"])
    w = shape(x, params["s"], params["vs_sink"], params["x0"])
    iout = params["idc"] + params["a"] * u - params["b"] * w * params["r"] / (w + params["r"])
    return iout, params["p"] + params["q"] * u


def start(model, x, tau):
    """Law parameters of the sized model at one corner, with the lag's time constant tau at the centre: the bump's
    shape fitted to its main correlator, the copy at that amplitude and the comparator's sink at twice it."""
    table = model.profile(dv=x)
    bump_na = table["ibump"] / NANO

    def missed(v):
        return v[2] * shape(x, v[0], v[1], 0.0) - bump_na

    v = optimize.least_squares(missed, [1.0, 0.05, 10 * bump_na.max()],
                               bounds=([0.05, 0.005, 0.0], [100.0, 0.5, 1e4]), x_scale="jac").x
    s, vs, amplitude = (float(value) for value in v)
    u = shape(x, s, vs, 0.0)
    q, p = np.polyfit(u, table["idd"], 1)
    return {"s": s, "vs": vs, "vs_sink": vs, "x0": 0.0, "idc": float(table["idc"][0]), "a": amplitude * NANO,
            "b": 2 * amplitude * NANO, "r": float(table["ireplica"][0]) / (amplitude * NANO), "p": float(p),
            "q": float(q), "tau": tau, "alpha": 1.0}


# Bounds on the fitted parameters: fixed ones, and factors on the model's start values.
# The law is degenerate, so that a large S with large a and b, or a small r with a
# large b, fit nearly as well; a and b are held within a few times the model's.
FIXED   = {"s": (0.1, 40.0), "r": (0.01, 10.0)}
FACTORS = {"vs": (0.5, 2.0), "vs_sink": (0.5, 2.0), "idc": (0.5, 2.0), "a": (0.0, 4.0), "b": (0.0, 8.0)}


def _bounds(initial):
    """(low, high) arrays over FITTED."""
    low = [FIXED[name][0] if name in FIXED else FACTORS[name][0] * abs(initial[name]) for name in FITTED]
    high = [FIXED[name][1] if name in FIXED else FACTORS[name][1] * abs(initial[name]) for name in FITTED]
    return np.array(low), np.array(high)


def fit(initial, table):
    """The law's parameters fitted to a sweep, from the model's start values; returns (params, largest error %)."""
    x, y = table["dv"], table["iout"]
    peak = centre_peak(table)
    low, high = _bounds(initial)
    units = np.array([NANO if UNITS[name] == "A" else 1.0 for name in FITTED])

    def missed(v):
        return (law(dict(initial, **dict(zip(FITTED, v * units))), x)[0] - y) / peak

    first = np.clip(np.array([initial[name] for name in FITTED]) / units, low / units, high / units)
    found = optimize.least_squares(missed, first, bounds=(low / units, high / units), x_scale="jac", max_nfev=20000)
    params = dict(initial, **{name: float(value) for name, value in zip(FITTED, found.x * units)})

    # supply, linear in u
    u = shape(x, params["s"], params["vs"], params["x0"])
    q, p = np.polyfit(u, table["idd"], 1)
    params.update(p=float(p), q=float(q))
    return params, 100 * float(np.max(np.abs(found.fun)))


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def number(value):
    text = f"{value:.6g}"
    return "0" if text in ("0", "-0") else text


def model_text(sets, command, record):
    """The Verilog-A source of the model, from {corner name: params}."""
    width = max(len(f"{name}_{corner}") for name in NAMES for corner in sets)
    lines = [f"// written by `{command}` from {record.as_posix()} and {SCHEMATIC.as_posix()}; do not edit",
             "// ------------------------------------------------------------------------------",
             f"// {CELL}.va : behavioural model of the cosine cell",
             "// ------------------------------------------------------------------------------",
             "",
             '`include "disciplines.vams"',
             "",
             f"module {CELL}(vdd, vss, in_p, in_n, vc, vdc, ibias, iout);",
             "    inout      vdd, vss, ibias, iout;",
             "    input      in_p, in_n, vc, vdc;",
             "    electrical vdd, vss, in_p, in_n, vc, vdc, ibias, iout;",
             "    electrical lagu, lagw;",
             "",
             "    // corner: " + ", ".join(f"{k} {name}" for k, name in enumerate(sets)),
             f"    parameter integer corner = 0 from [0:{len(sets) - 1}];",
             "    parameter real    rbias  = 6e6 from (0:inf);",
             ""]
    for corner, params in sets.items():
        lines.append(f"    // {corner}")
        for name in NAMES:
            value = f"{number(params[name])};"
            lines.append(f"    parameter real {f'{name}_{corner}':{width}} = {value:13} // {UNITS[name]}".rstrip(" /"))
        lines.append("")
    lines += ["    real " + ", ".join(NAMES) + ";",
              "    real scale, z, zs, u, w, u0, ul, wl, rate, target;",
              "",
              "    analog begin",
              "        // parameter set",
              "        case (corner)"]
    # the first corner is also the default
    for k, corner in [*list(enumerate(sets))[1:], (0, next(iter(sets)))]:
        lines.append(f"            {k if k else 'default'}: begin    // {corner}")
        lines += [f"                {name:7} = {name}_{corner};" for name in NAMES]
        lines.append("            end")
    lines += ["        endcase",
              "",
              "        // bias reference",
              "        // The reference sinks through rbias, and every current of the law scales with it,",
              f"        // a first-order assumption that holds while the devices stay in weak inversion.",
              "        I(ibias, vss) <+ V(ibias, vss) / rbias;",
              f"        scale = max(V(ibias, vss), 0.0) / rbias / {number(IREF)};",
              "",
              "        // bump law",
              "        // The argument is limited so that cosh stays finite while Newton steps wander.",
              "        z  = min(max((V(in_p, in_n) - x0) / (2.0 * vs), -40.0), 40.0);",
              "        zs = min(max((V(in_p, in_n) - x0) / (2.0 * vs_sink), -40.0), 40.0);",
              "        u  = 1.0 / (1.0 + 4.0 / s * cosh(z) * cosh(z));",
              "        w  = 1.0 / (1.0 + 4.0 / s * cosh(zs) * cosh(zs));",
              "        u0 = 1.0 / (1.0 + 4.0 / s);",
              "",
              "        // settling: the shapes lag on the nodes lagu and lagw, at a rate that follows",
              "        // the larger of the lagging u and its target, and the reference",
              "        ul = max(V(lagu), 0.0);",
              "        wl = max(V(lagw), 0.0);",
              f"        rate = max(scale, {number(LAG_FLOOR)}) * (pow(max(ul, u) / u0, alpha) + {number(LAG_FLOOR)});",
              "        I(lagu) <+ ddt(tau * V(lagu)) - rate * (u - V(lagu));",
              "        I(lagw) <+ ddt(tau * V(lagw)) - rate * (w - V(lagw));",
              "        target = scale * (idc + a * ul - b * wl * r / (wl + r));",
              "",
              "        // output and supply",
              "        I(vdd, iout) <+ target;",
              "        I(vdd, vss)  <+ scale * (p + q * u) - target;",
              "    end",
              "endmodule",
              ""]
    return "\n".join(lines)


def fitted(record, conditions, table_of):
    """{corner: (params, error % of the sized model, error % of the fitted law)} from the sized model and the
    schematic sweeps, with the lag's time constant at TAU_PROBE; the errors are the largest over the sweep in % of
    its centre peak."""
    sizes, fits = cosine.sizes_of(record), char.load_fits()
    found = {}
    for condition in conditions:
        initial = start(cosine.build(sizes, condition, fits), grid(), TAU_PROBE)
        table = table_of[condition.name]
        before = np.max(np.abs(law(initial, table["dv"])[0] - table["iout"])) / centre_peak(table)
        params, error = fit(initial, table)
        found[condition.name] = (params, 100 * float(before), error)
    return found


def step_runs(netlist, folder, workers=None):
    """{corner: step figures} of the step bench on a netlist at every corner."""
    netlist = Path(netlist)
    if not netlist.is_file():
        extra = f"; `{EXTRACT}` writes it from the layout of `{LAYOUT}`" if netlist == EXTRACTED else ""
        raise VerilogAError(f"no netlist {netlist}{extra}")
    conditions = spec.conditions()
    jobs = []
    for condition in conditions:
        corner, params = spec.levels(condition)
        jobs.append(((netlist,), corner, params, Path(folder) / f"step_{condition.name}", ()))
    return {condition.name: found for condition, found in zip(conditions, pooled(settling, jobs, workers))}


def alpha_of(params, figures):
    """The lag's power of the bump's shape: the least-squares slope of ln(settling) against ln(u0 / u) at the level
    each counted step of the reference ends on, within ALPHA; 1 where fewer than two levels are counted."""
    u0 = float(shape(np.array([params["x0"]]), params["s"], params["vs"], params["x0"])[0])
    x, y = [], []
    for name, value in figures.items():
        found = re.fullmatch(r"step_(\d+)_(\d+)_settle_us", name)
        if found and value > 0:
            end = 1e-3 * float(found[2])
            x.append(math.log(u0 / float(shape(np.array([end]), params["s"], params["vs"], params["x0"])[0])))
            y.append(math.log(value))
    if len(set(round(one, 9) for one in x)) < 2:
        return 1.0
    slope = float(np.polyfit(x, y, 1)[0])
    return min(max(slope, ALPHA[0]), ALPHA[1])


def write(record_path=RECORD, out=OUT, folder=BUILD / "fit", workers=None, runs=None, steps=None):
    """Fit the law at every corner of the specification and write the model; returns
    (path, {corner: (error % of the sized model, error % of the fitted law)}). runs are the schematic's runs as
    schematic_runs gives them, which are simulated here unless given. steps, a netlist such as the extracted
    one, gives the lag's time constant and power from its own step bench in place of the schematic's."""
    record_path = Path(record_path)
    record = records.load(record_path)
    conditions = spec.conditions()
    folder = Path(folder)
    if runs is None:
        if folder.exists():
            shutil.rmtree(folder)
        runs = schematic_runs(folder, workers)

    # The lag's power and time constant come from the steps of a bench, since the sized
    # model misreads the nodes' capacitance and the wiring. The extracted netlist's
    # wiring slows a step over the schematic's, so the model of the drawn cell takes
    # its steps there.
    tables = {name: table for name, (table, _) in runs.items()}
    reference = {name: figures for name, (_, figures) in runs.items()}
    if steps is not None:
        reference = step_runs(steps, folder / "steps", workers)
    try:
        found = fitted(record, conditions, tables)
    except (cosine.CosineError, ValueError) as error:
        raise VerilogAError(str(error)) from None
    for name, (params, *_) in found.items():
        params["alpha"] = alpha_of(params, reference[name])
    probe = folder / "probe"
    if probe.exists():
        shutil.rmtree(probe)
    for run in range(SCALINGS):
        source = probe / str(run) / f"{CELL}.va"
        source.parent.mkdir(parents=True)
        source.write_text(model_text({name: params for name, (params, *_) in found.items()}, "the probe", record_path))
        osdi = compile_model(source, source.with_suffix(".osdi"))
        cells = wrapper(source.parent / f"{WRAPPED}.spice", "the probe")
        jobs = []
        for condition in conditions:
            corner, params = spec.levels(condition)
            jobs.append(((cells,), corner, dict(params, va_corner=CORNER_INDEX[condition.name]),
                         source.parent / f"step_{condition.name}", (osdi,)))
        ratios = {}
        for condition, figures in zip(conditions, pooled(settling, jobs, workers)):
            if not figures["settle_us"] > 0:
                raise VerilogAError(f"the model settles in {figures['settle_us']:g} us at {condition.name}, so tau "
                                    "cannot be scaled")
            ratios[condition.name] = reference[condition.name]["settle_us"] / figures["settle_us"]
        if all(abs(ratio - 1) <= SCALED for ratio in ratios.values()):
            break
        for name, ratio in ratios.items():
            found[name][0]["tau"] *= ratio
    else:
        raise VerilogAError("the model's worst step stays off the reference's after "
                            f"{SCALINGS} runs: " + ", ".join(f"{name} {ratio:.3f}" for name, ratio in ratios.items()))

    command = ("nemora veriloga cosine" + ("" if record_path == RECORD else f" --record {record_path.as_posix()}")
               + ("" if steps is None else f" --steps {Path(steps).as_posix()}"))
    path = Path(out) / f"{CELL}.va"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(model_text({name: params for name, (params, *_) in found.items()}, command, record_path))
    return path, {name: tuple(errors) for name, (_, *errors) in found.items()}


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def compile_model(source, target):
    """The OSDI library of a Verilog-A file, by OpenVAF."""
    source, target = Path(source), Path(target)
    if shutil.which("openvaf") is None:
        raise VerilogAError("openvaf is not on PATH, so the model cannot be compiled")
    if not source.is_file():
        raise VerilogAError(f"no model {source}; `nemora veriloga cosine` writes it")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)
    done = subprocess.run(["openvaf", str(source), "-o", str(target)], stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, errors="replace")
    if done.returncode != 0 or not target.is_file():
        said = [line.strip() for line in (done.stderr + done.stdout).splitlines() if line.strip()]
        first = said[0] if said else "no message"
        raise VerilogAError(f"openvaf failed on {source} (exit code {done.returncode}): {first}")
    return target


def wrapper(path, command):
    """The netlist that wraps the compiled model as the cell's subcircuit, its corner the parameter va_corner."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([
        f"* written by `{command}`; do not edit",
        f"* {CELL} as its Verilog-A model, at the corner va_corner: "
        + ", ".join(f"{k} {name}" for name, k in CORNER_INDEX.items()),
        f".subckt {CELL} vdd vss in_p in_n vc vdc ibias iout",
        f".model {WRAPPED} {CELL} corner={{va_corner}}",
        f"Nmodel vdd vss in_p in_n vc vdc ibias iout {WRAPPED}",
        ".ends",
        ""]))
    return path


def check(source, reference, corners=spec.CORNERS, folder=BUILD, workers=None, command="nemora vacheck cosine",
          reference_runs=None):
    """[Row] of the model against a reference netlist at each named corner. reference_runs, as schematic_runs gives
    them for the schematic, stand in for the reference's own runs where given."""
    folder = Path(folder)
    osdi = compile_model(source, folder / f"{CELL}.osdi")
    reference = Path(reference)
    if not reference.is_file():
        extra = f"; `{EXTRACT}` writes it from the layout of `{LAYOUT}`" if reference == EXTRACTED else ""
        raise VerilogAError(f"no netlist {reference}{extra}")
    cells = wrapper(folder / f"{WRAPPED}.spice", command)
    runs = folder / "check"
    if runs.exists():
        shutil.rmtree(runs)

    try:
        conditions = spec.conditions(corners)
    except spec.SpecError as error:
        raise VerilogAError(str(error)) from None
    if reference_runs is not None and (missing := [one.name for one in conditions if one.name not in reference_runs]):
        raise VerilogAError(f"the reference runs hold no corner {', '.join(missing)}")
    jobs = []
    for condition in conditions:
        corner, params = spec.levels(condition)
        jobs.append(((cells,), corner, dict(params, va_corner=CORNER_INDEX[condition.name]),
                     runs / f"model_{condition.name}", (osdi,)))
        if reference_runs is None:
            jobs.append(((reference,), corner, params, runs / f"reference_{condition.name}", ()))
    steps = [(cells, corner, params, job_folder.with_name(f"step_{job_folder.name}"), osdi)
             for cells, corner, params, job_folder, osdi in jobs]
    found = pooled(_checked, [("sweep", job) for job in jobs] + [("step", job) for job in steps], workers)
    tables, settle = found[:len(jobs)], [None if one is None else one["settle_us"] for one in found[len(jobs):]]
    if reference_runs is not None:
        pairs = [((tables[k], reference_runs[one.name][0]), (settle[k], reference_runs[one.name][1]["settle_us"]))
                 for k, one in enumerate(conditions)]
    else:
        pairs = [((tables[2 * k], tables[2 * k + 1]), tuple(settle[2 * k:2 * k + 2])) for k in range(len(conditions))]
    # a step bench without a figure leaves the row without a settling time, which fails it
    return [replace(compare(condition.name, *sweeps_of), settle_us=() if None in settles else tuple(settles))
            for condition, (sweeps_of, settles) in zip(conditions, pairs)]


def line(row):
    if row.settle_pct is None:
        settle = "no settling time"
    else:
        settle = f"settling {row.settle_us[0]:.2f} us against {row.settle_us[1]:.2f} us ({row.settle_pct:.1f} %)"
    return (f"  {row.corner:10} iout {row.iout_pct:6.2f} % of the centre peak {row.centre_na:.3f} nA "
            f"(at {row.at_mv:+.0f} mV), idd {row.idd_pct:6.2f} %, {settle}  {'pass' if row.passed else 'FAIL'}")


def verdict(rows):
    """(last line, passed) of the check: every corner within the limit, and at least one corner."""
    passed = bool(rows) and all(row.passed for row in rows)
    return f"veriloga: {'PASS' if passed else 'FAIL'}", passed
