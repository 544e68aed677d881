# ------------------------------------------------------------------------------
# char.py : device sweeps, EKV fits and mismatch
# ------------------------------------------------------------------------------

import hashlib
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import tempfile
from pathlib import Path

from . import ekv, kit, sim

# sweeps, every voltage a magnitude from the source and bulk
LENGTHS   = (0.45, 1.0, 2.0, 5.0, 10.0)  # um
WIDTHS    = (0.3, 1.0, 3.0)              # um
VDS       = 1.65                         # V
VGS_START = -0.25                        # V
VGS_STOP  = 2.5                          # V
VGS_STEP  = 0.005                        # V
POINTS    = round((VGS_STOP - VGS_START) / VGS_STEP) + 1
FLOOR_A   = 1e-12                        # least current that a fit or a check reads

# temperatures of each process, the plan's corner first, and the corner's supply
TEMPS = {"tt": (27.0,), "ss": (-40.0, 27.0), "ff": (85.0, 27.0)}
VDD   = {"tt": 3.3, "ss": 3.0, "ff": 3.6}

# mismatch at tt, 27 C, one sample of every area a seed
AREAS = ((0.3, 1.0), (1.0, 2.0), (3.0, 3.0))   # W, L (um)
SEEDS = range(1, 101)

# gm/ID table points of every curve
GM_ID_IC = (1e-3, 3e-3, 1e-2, 3e-2, 0.1, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0)

# Tighter than ngspice's defaults, so that a curve does not depend on the deck
# around it. A smaller abstol sends the pMOS sweeps into gmin stepping.
OPTIONS = ".option abstol=1e-15 reltol=1e-6"

# files of the kit that the hv decks read
KIT_FILES = ("cornerMOShv.lib", "sg13g2_moshv_mod.lib", "sg13g2_moshv_parm.lib", "sg13g2_moshv_mismatch.lib",
             "sg13g2_moshv_mod_mismatch.lib")

# Largest miss of a fit on its own curve inside the window, in ln ID (22 %). The
# worst of the hv fits is 0.15, on the short narrow nMOS.
MISS_LOG = 0.2

# notes of ngspice that a point was solved only by a fallback
FALLBACK = re.compile(r"gmin stepping|source stepping|transient op", re.I)

DIGITS = 6


class CharError(Exception):
    """A characterisation that cannot be run or read."""


# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------

def fit_file(device):
    return f"char_{device.removeprefix('sg13_')}.json"


DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
FITS    = {device: Path("tests/cases") / fit_file(device) for device in DEVICES}


def load_fits(paths=None):
    """{model name: fit record} of both devices, from the committed fits unless other paths are given."""
    paths = paths or FITS
    return {model: load(paths[model], model) for model in DEVICES}


def command(device, processes):
    return f"nemora char --dev {device} --corners {','.join(processes)}"


def kit_corners():
    """Process corners that cornerMOShv.lib defines, without their mismatch and statistics sections."""
    text = (kit.ngspice_models() / "cornerMOShv.lib").read_text(errors="replace")
    names = re.findall(r"(?im)^\s*\.lib\s+mos_(\w+)\s*$", text)
    return sorted({name.lower() for name in names if not name.lower().endswith(("_mismatch", "_stat"))})


def check_request(device, processes):
    if device not in kit.MODELS:
        raise CharError(f"{device} is not a device of {kit.KIT} that nemora characterises ({', '.join(kit.MODELS)})")
    if not processes:
        raise CharError("no corner given; --corners takes a list such as tt,ss,ff")
    found = kit_corners()
    for process in processes:
        if process not in found:
            raise CharError(f"the kit has no corner {process!r}; cornerMOShv.lib defines "
                            f"{', '.join('mos_' + name for name in found)}")
        if process not in TEMPS:
            raise CharError(f"{process} is not one of the plan's corners ({', '.join(TEMPS)}) that nemora char runs")
    if len(set(processes)) != len(processes):
        raise CharError(f"a corner is named twice in {','.join(processes)}")


def kit_version():
    """The kit's release heading, and hashes of the model files that the decks read."""
    changelog = kit.pdk_root() / kit.KIT / "CHANGELOG.md"
    headings = [line.lstrip("#").strip() for line in changelog.read_text().splitlines()
                if line.startswith("## ")] if changelog.is_file() else []
    if not headings:
        raise CharError("the kit's CHANGELOG.md has no release heading")
    version = {"changelog": headings[0]}
    folder = kit.ngspice_models()
    for name in KIT_FILES:
        if not (folder / name).is_file():
            raise CharError(f"the kit has no model file {name}")
        version[name] = hashlib.sha256((folder / name).read_bytes()).hexdigest()
    version["ngspice"] = ngspice_version()
    return version


def ngspice_version():
    if shutil.which("ngspice") is None:
        raise CharError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    match = re.search(r"ngspice-(\S+)", done.stdout + done.stderr)
    if not match:
        raise CharError("ngspice -v gave no version")
    return match[1]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def sweep_body(device, vdd, geometries):
    """A deck body that sweeps |VGS| of one device at each geometry, source at the bulk."""
    p = kit.MODELS[device]["kind"] == "p"

    # the pMOS sources are written from vdd to the node, so that every sweep runs upwards
    rail = "vdd" if p else "0"
    lines = [f"Vsup   vdd   0     {vdd}",
             f"Vd     {rail:5} d     {VDS}" if p else f"Vd     d     0     {VDS}",
             f"Vg     {rail:5} g     0" if p else "Vg     g     0     0"]
    vectors = []
    for k, (w, l) in enumerate(geometries):
        lines.append(f"Vs{k}    {rail:5} s{k}    0" if p else f"Vs{k}    s{k}    0     0")
        lines.append(f"X{k}     d g s{k} {rail} {device} w={w:g}u l={l:g}u ng=1")
        vectors.append(f"i(vs{k})")
    lines += [OPTIONS,
              ".control",
              f"dc vg {VGS_START} {VGS_STOP} {VGS_STEP}",
              f"wrdata sweep.dat {' '.join(vectors)}",
              ".endc"]
    return "\n".join(lines)


def read_sweep(folder, geometries):
    """[(vgs, id)] of each geometry from a run's sweep.dat, checked for a clean monotonic rise."""
    path = Path(folder) / "sweep.dat"
    if not path.is_file():
        raise CharError(f"the run in {folder} wrote no sweep.dat")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise CharError(f"{path} line {number}: not a row of numbers") from None
        if len(values) != 2 * len(geometries) or not all(math.isfinite(value) for value in values):
            raise CharError(f"{path} line {number}: {len(values)} values where {2 * len(geometries)} are due")
        rows.append(values)
    if len(rows) != POINTS:
        raise CharError(f"{path}: {len(rows)} sweep points where {POINTS} are due")

    curves = []
    for k, geometry in enumerate(geometries):
        vgs = [row[2 * k] for row in rows]
        current = [row[2 * k + 1] for row in rows]
        for j in range(1, len(rows)):
            if current[j] < FLOOR_A and current[j - 1] < FLOOR_A:
                continue
            if current[j] <= current[j - 1]:
                raise CharError(f"{path}: the current of W/L = {geometry[0]:g}/{geometry[1]:g} falls from "
                                f"{current[j - 1]:.4g} to {current[j]:.4g} A at |VGS| = {vgs[j]:.3f} V, "
                                "so the sweep is refused")
        curves.append((vgs, current))
    return curves


def check_converged(log, folder):
    """Refuses a run whose solution needed a fallback, since such points can sit off the curve."""
    if found := FALLBACK.search(log):
        raise CharError(f"ngspice needed {found[0].lower()} in {folder}, so its points are not trusted")


def sweep(job):
    """One ngspice run of the pool; returns its curves."""
    device, process, temp, geometries, seed, folder = job
    corner = sim.Corner(process, VDD[process], temp)
    check_converged(sim.run(sweep_body(device, corner.vdd, geometries), [], corner, seed=seed, folder=folder).log, folder)
    return read_sweep(folder, geometries)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _round(value):
    return float(f"{value:.{DIGITS}g}")


def gm_id_table(vgs, current, ispec, n, ut_v):
    """[IC, gm/ID from the sweep, gm/ID of the fit] at the table's inversion coefficients."""
    slopes = []
    for k in range(1, len(vgs) - 1):
        if current[k - 1] >= FLOOR_A:
            slopes.append((math.log(current[k]), math.log(current[k + 1] / current[k - 1]) / (vgs[k + 1] - vgs[k - 1])))
    table = []
    for ic in GM_ID_IC:
        target = math.log(ic * ispec)
        for (low, low_slope), (high, high_slope) in zip(slopes, slopes[1:]):
            if low <= target <= high:
                measured = low_slope + (high_slope - low_slope) * (target - low) / (high - low)
                table.append([ic, _round(measured), _round(ekv.gm_over_id(ic, n, ut_v))])
                break
    return table


def fit_curve(vgs, current, temp, w, l, fixed_n=None):
    """The fit of one curve, refused where it misses its own curve inside the window."""
    try:
        found = ekv.fit(vgs, current, ekv.ut(temp), w / l, FLOOR_A, fixed_n)
        worst = ekv.deviation(found, vgs, current, ekv.ut(temp), w / l)
    except ekv.FitError as error:
        raise CharError(f"W/L = {w:g}/{l:g} at {temp:g} C: {error}") from None
    if worst > MISS_LOG:
        raise CharError(f"W/L = {w:g}/{l:g} at {temp:g} C: the fit misses its curve by {100 * math.expm1(worst):.0f} %, "
                        f"more than {100 * math.expm1(MISS_LOG):.0f} %")
    return found


def pelgrom(areas, key):
    """A of sigma = A / sqrt(W L), fitted with each area weighted by its relative error."""
    x = [1 / math.sqrt(area["w_um"] * area["l_um"]) for area in areas]
    sigma = [area[key] for area in areas]
    return sum(xi / si for xi, si in zip(x, sigma)) / sum((xi / si) ** 2 for xi, si in zip(x, sigma))


def kit_mismatch(device):
    """The kit's one-device delvto and factuo sigmas for 1 um2 (mV um, % um)."""
    text = (kit.ngspice_models() / "sg13g2_moshv_mismatch.lib").read_text(errors="replace")
    name = device.replace("sg13_", "sg13g2_")
    found = {}
    for key in ("delvto", "factuo"):
        match = re.search(rf"(?im)^\s*\.param\s+{name}_{key}_mm\s*=\s*(\S+)", text)
        if not match:
            raise CharError(f"sg13g2_moshv_mismatch.lib has no {name}_{key}_mm")
        found[key] = float(match[1])
    return {"avt_mv_um": _round(1e3 * found["delvto"]), "factuo_pct_um": _round(1e2 * found["factuo"])}


# ------------------------------------------------------------------------------
# Fit files
# ------------------------------------------------------------------------------

def _number(path, where, entry, key, low=-math.inf, high=math.inf):
    value = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not low < value < high:
        raise CharError(f"{path}: {where} has {key} = {value!r}, not a number between {low:g} and {high:g}")
    return float(value)


def load(path, device):
    """A fit file of the device, checked field by field."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: no such fit file; `{command(device, list(TEMPS))}` writes it")
    try:
        raw = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CharError(f"{path}: not a JSON fit file ({error})") from None
    if not isinstance(raw, dict) or next(iter(raw), None) != "written_by":
        raise CharError(f"{path}: a fit file is a JSON object whose first field is written_by")
    if raw.get("kit") != kit.KIT or raw.get("device") != device:
        raise CharError(f"{path}: the file is for {raw.get('device')!r} of {raw.get('kit')!r}, not {device} of {kit.KIT}")
    if not isinstance(raw.get("kit_version"), dict):
        raise CharError(f"{path}: the file names no kit version")
    fits = raw.get("fits")
    if not isinstance(fits, list) or not fits:
        raise CharError(f"{path}: the file holds no fits")
    for number, entry in enumerate(fits, start=1):
        where = f"fit {number}"
        if not isinstance(entry, dict) or entry.get("process") not in TEMPS:
            raise CharError(f"{path}: {where} names no process of {', '.join(TEMPS)}")
        _number(path, where, entry, "temp_c", -273.15, 500)
        _number(path, where, entry, "w_um", 0, math.inf)
        _number(path, where, entry, "l_um", 0, math.inf)
        _number(path, where, entry, "n", 0.8, 5)
        _number(path, where, entry, "vt0_v", -3, 3)
        _number(path, where, entry, "ispec_sq_na", 0, math.inf)
    return raw


def model_at(record, process, temp, w, l):
    """n, VT0 and Ispec per square (A) at a size, interpolated in ln L and in 1/W.

    A width outside the fitted widths takes the figures of the nearest one. A length
    outside the fitted lengths is refused.
    """
    rows = [entry for entry in record["fits"] if entry["process"] == process and abs(entry["temp_c"] - temp) < 1e-9]
    if not rows:
        raise CharError(f"the fits of {record['device']} hold no corner {process} at {temp:g} C")
    widths = sorted({entry["w_um"] for entry in rows})

    def at_width(width):
        table = sorted((entry["l_um"], entry) for entry in rows if entry["w_um"] == width)
        lengths = [length for length, _ in table]
        if not lengths[0] - 1e-9 <= l <= lengths[-1] + 1e-9:
            raise CharError(f"L = {l:g} um lies outside the fitted lengths {lengths[0]:g} to {lengths[-1]:g} um")
        k = max(0, min(len(table) - 2, sum(1 for length in lengths if length <= l) - 1))
        (l0, low), (l1, high) = table[k], table[k + 1] if len(table) > 1 else table[k]
        t = 0.0 if l1 == l0 else (math.log(l) - math.log(l0)) / (math.log(l1) - math.log(l0))
        return {"n":     low["n"] + t * (high["n"] - low["n"]),
                "vt0":   low["vt0_v"] + t * (high["vt0_v"] - low["vt0_v"]),
                "ln_is": math.log(low["ispec_sq_na"]) + t * (math.log(high["ispec_sq_na"]) - math.log(low["ispec_sq_na"]))}

    width = min(max(w, widths[0]), widths[-1])
    k = max(0, min(len(widths) - 2, sum(1 for one in widths if one <= width) - 1))
    w0, w1 = widths[k], widths[min(k + 1, len(widths) - 1)]
    low, high = at_width(w0), at_width(w1)
    t = 0.0 if w1 == w0 else (1 / width - 1 / w0) / (1 / w1 - 1 / w0)
    found = {key: low[key] + t * (high[key] - low[key]) for key in low}
    return {"n": found["n"], "vt0": found["vt0"], "ispec_sq": 1e-9 * math.exp(found["ln_is"])}


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def characterise(device, processes, workers, work):
    """The fit record of one device, from runs in the folder work."""
    geometries = [(w, l) for w in WIDTHS for l in LENGTHS]
    corners = [(process, temp) for process in processes for temp in TEMPS[process]]

    # sweeps of every corner, the nominal mismatch areas, then one run a seed
    jobs = [(device, process, temp, geometries, None, work / f"{process}_{temp:g}C") for process, temp in corners]
    jobs.append((device, "tt", 27.0, list(AREAS), None, work / "nominal"))
    jobs += [(device, "tt", 27.0, list(AREAS), seed, work / f"seed{seed}") for seed in SEEDS]
    results = sim.each(sweep, jobs, workers)

    fits = []
    for (process, temp), curves in zip(corners, results):
        for (w, l), (vgs, current) in zip(geometries, curves):
            found = fit_curve(vgs, current, temp, w, l)
            fits.append({
                "process":     process,
                "temp_c":      temp,
                "w_um":        w,
                "l_um":        l,
                "n":           _round(found["n"]),
                "vt0_v":       _round(found["vt0"]),
                "ispec_sq_na": _round(1e9 * found["ispec_sq"]),
                "rms_log":     _round(found["rms_log"]),
                "points":      found["points"],
                "window_a":    [_round(found["i_low"]), _round(found["i_high"])],
                "gm_id":       gm_id_table(vgs, current, found["ispec_sq"] * w / l, found["n"], ekv.ut(temp)),
            })

    return {"fits": fits, "mismatch": mismatch(device, results[len(corners)], results[len(corners) + 1:])}


def mismatch(device, nominal, samples):
    areas = []
    for k, (w, l) in enumerate(AREAS):
        base = fit_curve(*nominal[k], 27.0, w, l)
        vt0, beta = [], []
        for curves in samples:
            found = fit_curve(*curves[k], 27.0, w, l, fixed_n=base["n"])
            vt0.append(found["vt0"])
            beta.append(found["ispec_sq"] / base["ispec_sq"] - 1)
        areas.append({
            "w_um":           w,
            "l_um":           l,
            "n":              _round(base["n"]),
            "vt0_v":          _round(base["vt0"]),
            "ispec_sq_na":    _round(1e9 * base["ispec_sq"]),
            "mean_dvt_mv":    _round(1e3 * (statistics.fmean(vt0) - base["vt0"])),
            "sigma_vt_mv":    _round(1e3 * statistics.stdev(vt0)),
            "sigma_beta_pct": _round(1e2 * statistics.stdev(beta)),
        })
    for area in areas:
        root = math.sqrt(area["w_um"] * area["l_um"])
        area["avt_mv_um"] = _round(area["sigma_vt_mv"] * root)
        area["abeta_pct_um"] = _round(area["sigma_beta_pct"] * root)
    return {
        "section":      "mos_tt_mismatch",
        "temp_c":       27.0,
        "samples":      len(samples),
        "seeds":        [SEEDS[0], SEEDS[-1]],
        "extraction":   "VT0 and Ispec of each sample fitted with n held at the nominal fit of its area; "
                        "delta beta / beta is Ispec / Ispec(nominal) - 1",
        "areas":        areas,
        "avt_mv_um":    _round(pelgrom(areas, "sigma_vt_mv")),
        "abeta_pct_um": _round(pelgrom(areas, "sigma_beta_pct")),
        "kit":          kit_mismatch(device),
    }


def conditions(processes):
    return {
        "polarity":      "every voltage and current a magnitude; VG is measured from the source, which is at the bulk",
        "vds_v":         VDS,
        "vgs_v":         {"start": VGS_START, "stop": VGS_STOP, "step": VGS_STEP},
        "floor_a":       FLOOR_A,
        "widths_um":     list(WIDTHS),
        "lengths_um":    list(LENGTHS),
        "corners":       [{"process": process, "temp_c": temp, "vdd_v": VDD[process]}
                          for process in processes for temp in TEMPS[process]],
        "model":         "ID = Ispec_sq * W/L * ln(1 + exp((VG - VT0) / (2 n UT)))^2, UT = kT/q",
        "fit":           "least squares on ln ID over IC = ID / (Ispec_sq * W/L) from "
                         f"{ekv.IC_LOW:g} to {ekv.IC_HIGH:g} of the fit itself, and ID of {FLOOR_A:g} A or more",
        "gm_id_columns": ["ic", "gm_id_per_v_sweep", "gm_id_per_v_fit"],
    }


def dump(value, depth=0):
    """JSON with one line for each list of numbers and each row of a table."""
    pad = " " * (depth + 1)
    if isinstance(value, dict):
        items = [f"{pad}{json.dumps(key)}: {dump(item, depth + 1)}" for key, item in value.items()]
        return "{\n" + ",\n".join(items) + "\n" + " " * depth + "}"
    if isinstance(value, list) and any(isinstance(item, (dict, list)) for item in value):
        if all(isinstance(item, list) for item in value):
            return "[" + ", ".join(json.dumps(item) for item in value) + "]"
        return "[\n" + ",\n".join(pad + dump(item, depth + 1) for item in value) + "\n" + " " * depth + "]"
    return json.dumps(value)


def run(device, processes, workers, out_folder):
    """Characterise a device and write its fit file; returns the file's path."""
    check_request(device, processes)
    if workers < 1:
        raise CharError(f"-j must be 1 or more, not {workers}")
    version = kit_version()
    out_folder = Path(out_folder)
    if not out_folder.is_dir():
        raise CharError(f"no folder {out_folder} to write the fit file into")

    work = Path(tempfile.mkdtemp(prefix="nemora-char-"))
    try:
        found = characterise(device, processes, workers, work)
    except (sim.SimError, CharError) as error:
        raise CharError(f"{error} (run folders kept in {work})") from None
    shutil.rmtree(work)

    record = {"written_by": command(device, processes), "kit": kit.KIT, "kit_version": version, "device": device,
              "conditions": conditions(processes), **found}

    # written beside its final name and renamed, so a failed run leaves no part of a file
    path = out_folder / fit_file(device)
    temporary = out_folder / f".{path.name}.{os.getpid()}.tmp"
    try:
        with open(temporary, "x") as stream:
            stream.write(dump(record) + "\n")
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return path
