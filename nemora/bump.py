# ------------------------------------------------------------------------------
# bump.py : the Delbrueck bump cell and its sizing model
# ------------------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass, field, replace
from fractions import Fraction
from pathlib import Path

import numpy as np
from scipy import optimize

from . import char, ekv, kit, search, spec
from .predict import PredictError

CELL   = "nemora_bump"
RECORD = Path("designs") / "bump.json"
NMOS   = "sg13_hv_nmos"
PMOS   = "sg13_hv_pmos"

PINS = [
    {"name": "vdd",   "kind": "supply", "about": "3.3 V supply"},
    {"name": "vss",   "kind": "supply", "about": "ground and substrate"},
    {"name": "in_p",  "kind": "input",  "about": "differential input V1"},
    {"name": "in_n",  "kind": "input",  "about": "differential input V2"},
    {"name": "ibias", "kind": "input",  "about": "tail reference, sunk into the diode NBIAS"},
    {"name": "iout",  "kind": "output", "about": "bump current sourced into a node held near vdd/2"},
]


class BumpError(Exception):
    """A bump cell that cannot be built or modelled."""


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sizes:
    """Drawn sizes (um) of the bump. Loads and correlator devices are fingers of one unit device,
    so S is a ratio of finger counts and no narrow-width or length effect enters the mirror."""
    pair_w:   float
    pair_l:   float
    unit_w:   float
    unit_l:   float
    load_ng:  int   = 4
    corr_ng:  int   = 1
    tail_w:   float = 0.3
    tail_l:   float = 8.0

    def s_stack(self):
        """S of one stack, its devices' W/L over the diode load's."""
        return self.corr_ng / self.load_ng

    def s_total(self):
        return 2 * self.s_stack()

    def gate_area(self):
        """Summed drawn gate area (um2) of every device of the cell."""
        unit = self.unit_w * self.unit_l
        return (2 * self.tail_w * self.tail_l + 2 * self.pair_w * self.pair_l
                + (2 * self.load_ng + 4 * self.corr_ng) * unit)


def devices(sizes):
    """The device list of the cell, as design record entries."""
    def one(name, block, model, d, g, s, w, l, ng=1):
        return {"name": name, "block": block, "model": model, "d": d, "g": g, "s": s,
                "b": "vss" if model == NMOS else "vdd", "w": _grid(w), "l": _grid(l), "ng": ng, "count": 1}

    z = sizes
    load_w, corr_w = _grid(z.unit_w) * z.load_ng, _grid(z.unit_w) * z.corr_ng
    return [
        one("NBIAS", "bias", NMOS, "ibias", "ibias", "vss",  z.tail_w, z.tail_l),
        one("NTAIL", "bias", NMOS, "tail",  "ibias", "vss",  z.tail_w, z.tail_l),
        one("NIN1",  "bump", NMOS, "bl1",   "in_p",  "tail", z.pair_w, z.pair_l),
        one("NIN2",  "bump", NMOS, "bl2",   "in_n",  "tail", z.pair_w, z.pair_l),
        one("PL1",   "bump", PMOS, "bl1",   "bl1",   "vdd",  load_w,   z.unit_l, z.load_ng),
        one("PL2",   "bump", PMOS, "bl2",   "bl2",   "vdd",  load_w,   z.unit_l, z.load_ng),
        one("PCA1",  "bump", PMOS, "ca",    "bl1",   "vdd",  corr_w,   z.unit_l, z.corr_ng),
        one("PCA2",  "bump", PMOS, "iout",  "bl2",   "ca",   corr_w,   z.unit_l, z.corr_ng),
        one("PCB1",  "bump", PMOS, "cb",    "bl2",   "vdd",  corr_w,   z.unit_l, z.corr_ng),
        one("PCB2",  "bump", PMOS, "iout",  "bl1",   "cb",   corr_w,   z.unit_l, z.corr_ng),
    ]


def _grid(value):
    return round(round(value / kit.GRID_UM) * kit.GRID_UM, 4)


TOPOLOGY = {
    "bias": "NBIAS sinks the ibias reference; NTAIL mirrors it 1:1 into the tail of the pair",
    "bump": "nMOS pair NIN1/NIN2 with pMOS diode loads PL1/PL2; the correlator is two series stacks with the gate "
            "order swapped (PCA1 on bl1 under PCA2 on bl2, PCB1 on bl2 under PCB2 on bl1), each of ratio S/2 to a load",
}


def record(sizes, command, extra=None, ib=100e-9):
    """The design record of the cell as a dict; its first field names the command."""
    return {"sized_by": command, "cell": CELL, "kit": kit.KIT, "supply_v": 3.3, "ibias_na": round(1e9 * ib, 6),
            "s_ratio": {"bump": round(sizes.s_total(), 6)}, "topology": TOPOLOGY, **(extra or {}),
            "pins": PINS, "devices": devices(sizes)}


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

# devices whose mismatch moves the peak; the bias mirror only scales the bump
PEAK_DEVICES = ("NIN1", "NIN2", "PL1", "PL2", "PCA1", "PCA2", "PCB1", "PCB2")

STEP_V    = 1e-3     # finite-difference step of dV and of a VT shift (V)
STEP_BETA = 1e-3     # finite-difference step of a beta shift (relative)
SPAN_V    = 1.0      # the model's dV range, either side of zero (V)


def law(i1, i2, s):
    """The correlator law of matched subthreshold devices."""
    return s * i1 * i2 / (i1 + i2)


@dataclass
class Model:
    """The fitted devices of one sized bump at one corner."""
    sizes:     Sizes
    condition: spec.Condition
    devices:   dict
    sigma:     dict = field(default_factory=dict)

    @property
    def ut(self):
        return ekv.ut(self.condition.temp)

    # limb currents of the pair, solved for the common source
    def limbs(self, dv, shift=None):
        shift = shift or {}
        ut_v, vcm = self.ut, self.condition.vcm
        pair = [(self.devices[name], vcm + sign * dv / 2, shift.get(name, (0.0, 0.0)))
                for name, sign in (("NIN1", 1), ("NIN2", -1))]

        def current(device, vg, vs, change):
            return device["ispec"] * (1 + change[1]) * ekv.f(((vg - device["vt0"] - change[0]) / device["n"] - vs) / ut_v)

        def excess(vs):
            return sum(current(device, vg, vs, change) for device, vg, change in pair) - self.condition.ib

        low, high = -1.0, vcm + abs(dv) / 2
        while excess(low) < 0:
            low -= 1.0
        source = optimize.brentq(excess, low, high, xtol=1e-12, rtol=1e-12, maxiter=200)
        return [current(device, vg, source, change) for device, vg, change in pair]

    def output(self, dv, shift=None):
        """Iout of the two swapped stacks at dV, each stack half of the law of S."""
        shift = shift or {}
        ut_v, s = self.ut, self.sizes.s_total()
        limbs = self.limbs(dv, shift)
        gates = {}
        for k, name in enumerate(("PL1", "PL2")):
            load, change = self.devices[name], shift.get(name, (0.0, 0.0))
            gates[k] = ekv.gate_voltage(limbs[k], load["n"], load["vt0"] + change[0], load["ispec"] * (1 + change[1]), ut_v)

        # each device's current over the stack's ratio times its limb's current
        def gain(name, limb):
            device, change = self.devices[name], shift.get(name, (0.0, 0.0))
            copied = ekv.current(gates[limb], device["n"], device["vt0"] + change[0], device["ispec"] * (1 + change[1]), ut_v)
            return copied / (self.sizes.s_stack() * limbs[limb])

        stack_a = law(gain("PCA1", 0) * limbs[0], gain("PCA2", 1) * limbs[1], s)
        stack_b = law(gain("PCB1", 1) * limbs[1], gain("PCB2", 0) * limbs[0], s)
        return (stack_a + stack_b) / 2

    def peak(self, shift=None):
        """(dV, Iout) of the bump's peak."""
        found = optimize.minimize_scalar(lambda dv: -self.output(dv, shift), bounds=(-0.5, 0.5), method="bounded",
                                         options={"xatol": 1e-7})
        if not found.success:
            raise BumpError(f"the peak search failed at {self.condition.name}: {found.message}")
        return found.x, -found.fun

    def fwhm(self):
        """Width at half the peak current (V), from the two crossings."""
        centre, height = self.peak()

        def above(dv):
            return self.output(dv) - height / 2

        edges = []
        for end in (-SPAN_V, SPAN_V):
            if above(end) >= 0:
                raise BumpError(f"the bump does not fall to half its peak within {SPAN_V:g} V of zero "
                                f"at {self.condition.name}")
            edges.append(optimize.brentq(above, min(centre, end), max(centre, end), xtol=1e-9))
        return edges[1] - edges[0]

    def slope(self, dv, shift=None):
        return (self.output(dv + STEP_V, shift) - self.output(dv - STEP_V, shift)) / (2 * STEP_V)

    def shares(self):
        """{device: (peak shift per sigma of VT, per sigma of beta)} in V, linearised at the peak."""
        centre, _ = self.peak()
        curvature = (self.output(centre + STEP_V) - 2 * self.output(centre) + self.output(centre - STEP_V)) / STEP_V ** 2
        if not curvature < 0:
            raise BumpError(f"the bump has no maximum at {self.condition.name}")
        found = {}
        for name in PEAK_DEVICES:
            moved = []
            for k, step in enumerate((STEP_V, STEP_BETA)):
                change = [0.0, 0.0]
                change[k] = step
                plus = self.slope(centre, {name: tuple(change)})
                change[k] = -step
                minus = self.slope(centre, {name: tuple(change)})
                moved.append(-(plus - minus) / (2 * step) / curvature * self.sigma[name][k])
            found[name] = tuple(moved)
        return found

    def offset(self):
        """(systematic peak dV, sigma of the peak dV, |mean| + 3 sigma), in V."""
        centre, _ = self.peak()
        sigma = math.sqrt(sum(vt ** 2 + beta ** 2 for vt, beta in self.shares().values()))
        return centre, sigma, abs(centre) + 3 * sigma


def build(sizes, condition, fits):
    """The model of a sized bump at one corner from the device fits {model name: fit record}."""
    found, sigma = {}, {}
    for entry in devices(sizes):
        record = fits[entry["model"]]
        finger = entry["w"] / entry["ng"]
        one = char.model_at(record, condition.process, condition.temp, finger, entry["l"])
        one["ispec"] = one["ispec_sq"] * entry["w"] / entry["l"]
        found[entry["name"]] = one
        area = math.sqrt(entry["w"] * entry["l"])
        constants = record["mismatch"]
        sigma[entry["name"]] = (1e-3 * constants["avt_mv_um"] / area, 1e-2 * constants["abeta_pct_um"] / area)
    return Model(sizes, condition, found, sigma)


# ------------------------------------------------------------------------------
# Fits and records
# ------------------------------------------------------------------------------

def sizes_of(record):
    """The Sizes of a bump design record."""
    one = record.device
    for group in (("NIN1", "NIN2"), ("PL1", "PL2"), ("PCA1", "PCA2", "PCB1", "PCB2"), ("NBIAS", "NTAIL")):
        drawn = {(one(name).w, one(name).l, one(name).ng, one(name).count) for name in group}
        if len(drawn) != 1:
            raise BumpError(f"{record.path}: the devices {', '.join(group)} must be of one size")
    if any(one(name).count != 1 for name in PEAK_DEVICES + ("NBIAS", "NTAIL")):
        raise BumpError(f"{record.path}: every device of the bump is one instance")
    pair, load, corr, tail = one("NIN1"), one("PL1"), one("PCA1"), one("NTAIL")
    if pair.ng != 1 or tail.ng != 1:
        raise BumpError(f"{record.path}: the pair and the bias mirror have one finger a device")
    if abs(load.finger_w - corr.finger_w) > 1e-9 or abs(load.l - corr.l) > 1e-9:
        raise BumpError(f"{record.path}: the loads and the correlator must be fingers of one unit device")
    return Sizes(pair.w, pair.l, load.finger_w, load.l, load.ng, corr.ng, tail.w, tail.l)


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

FWHM_TOLERANCE = 0.02               # of the target, at tt
FWHM_RANGE     = (0.120, 0.400)     # V, at the other corners
OFFSET_LIMIT   = 0.045              # |mean| + 3 sigma of the peak (V)
WEAK_IC        = 0.5                # loads' inversion coefficient at half the tail current, at most
WEAK_WIDTH     = 3.53               # FWHM in units of n UT as the pair's IC goes to zero

GRID     = 0.01                     # um, the grid of the drawn sizes
LEAST_W  = 0.3                      # um
LEAST_L  = 0.45                     # um
MOST_L   = 10.0                     # um, the longest fitted device

# The fits are taken at one VDS, so the model has no DIBL. With 0.45 um units the
# sized bump's peak came out 6 % above the model in ngspice, and 1.4 % at 1 um.
LEAST_UNIT_L = 1.0                  # um
MOST_W   = 40.0                     # um

MOST_FINGERS = 8

# starting points of the search: pair W/L, unit W/L of loads and correlator (um)
STARTS = ((0.3, 4.0, 1.5, 1.5), (0.6, 6.0, 0.6, 1.0), (0.3, 8.0, 3.0, 3.0))


class SizeError(Exception):
    """A target that the devices cannot meet."""


@dataclass
class Target:
    fwhm: float                 # V at tt
    ib:   float                 # A
    s:    float = 0.5

    def command(self):
        return f"nemora size bump --fwhm {self.fwhm:g} --ib {si(self.ib)}" + ("" if self.s == 0.5 else f" --s {self.s:g}")


def si(value):
    for scale, prefix in ((1e-9, "n"), (1e-6, "u")):
        if abs(value / scale - round(value / scale)) < 1e-9 and value < 1000 * scale:
            return f"{round(value / scale)}{prefix}"
    return f"{value:g}"


@dataclass
class Figures:
    """Model figures of one sized bump at one corner (V and A)."""
    corner:  str
    fwhm:    float
    peak:    float
    centre:  float
    sigma:   float
    offset:  float
    load_ic: float


def figures(sizes, conditions, fits):
    found = []
    for condition in conditions:
        model = build(sizes, condition, fits)
        centre, peak = model.peak()
        _, sigma, offset = model.offset()
        load = model.devices["PL1"]
        found.append(Figures(condition.name, model.fwhm(), peak, centre, sigma, offset,
                             condition.ib / 2 / load["ispec"]))
    return found


def least_n(fits, condition):
    """The least slope factor of the fitted nMOS at the corner."""
    rows = [entry for entry in fits[NMOS]["fits"]
            if entry["process"] == condition.process and abs(entry["temp_c"] - condition.temp) < 1e-9]
    if not rows:
        raise SizeError(f"the nMOS fits hold no corner {condition.process} at {condition.temp:g} C")
    return min(entry["n"] for entry in rows)


def floor(fits, condition):
    """The least FWHM of the pair, 3.53 n UT with the least n of the fitted nMOS at the corner."""
    return WEAK_WIDTH * least_n(fits, condition) * ekv.ut(condition.temp)


def margins(found, target):
    """Each constraint as a margin that is zero or more when it is met (V, or IC for the loads)."""
    rows = {}
    for one in found:
        if one.corner == "typical":
            rows["fwhm_high_typical"] = target.fwhm * (1 + FWHM_TOLERANCE) - one.fwhm
            rows["fwhm_low_typical"] = one.fwhm - target.fwhm * (1 - FWHM_TOLERANCE)
        else:
            rows[f"fwhm_high_{one.corner}"] = FWHM_RANGE[1] - one.fwhm
            rows[f"fwhm_low_{one.corner}"] = one.fwhm - FWHM_RANGE[0]
        rows[f"offset_{one.corner}"] = OFFSET_LIMIT - one.offset
        rows[f"weak_loads_{one.corner}"] = WEAK_IC - one.load_ic
    return rows


def broken(found, target):
    return [name for name, margin in margins(found, target).items() if margin < 0]


def fingers(s):
    """(load fingers, correlator fingers) of one stack's ratio S/2, as the smallest whole numbers."""
    ratio = Fraction(s / 2).limit_denominator(MOST_FINGERS)
    if ratio.numerator < 1 or abs(float(ratio) - s / 2) > 1e-9:
        raise SizeError(f"S = {s:g} is not a ratio of whole finger counts up to {MOST_FINGERS}")
    return ratio.denominator, ratio.numerator


def _scaled(rows, target):
    """Margins in units of their own tolerance, so that no constraint outweighs the others."""
    def unit(name):
        if name.startswith("fwhm") and name.endswith("typical"):
            return target.fwhm * FWHM_TOLERANCE
        if name.startswith("fwhm"):
            return FWHM_RANGE[0]
        return OFFSET_LIMIT if name.startswith("offset") else WEAK_IC

    return {name: margin / unit(name) for name, margin in rows.items()}


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def rows(target, found):
    """The datasheet rows of the sized bump, with the model's figures at every corner."""
    return [
        {"name": "fwhm", "unit": "mV", "minimum": 1e3 * FWHM_RANGE[0], "maximum": 1e3 * FWHM_RANGE[1],
         "description": f"Width at half the peak; sized for {1e3 * target.fwhm:g} mV at tt on the model",
         "predicted": {one.corner: round(1e3 * one.fwhm, 3) for one in found}},
        {"name": "peak", "unit": "nA", "minimum": round(1e9 * found[0].peak * 0.75, 3),
         "maximum": round(1e9 * found[0].peak * 1.25, 3),
         "description": "Peak output current, S Ib / 4 in weak inversion; limits are the model's tt figure "
                        "plus and minus 25 %",
         "predicted": {one.corner: round(1e9 * one.peak, 3) for one in found}},
        {"name": "offset", "unit": "mV", "minimum": None, "maximum": 1e3 * OFFSET_LIMIT,
         "description": "Peak position, abs(mean) + 3 sigma on the model from the fitted AVT and Abeta",
         "predicted": {one.corner: round(1e3 * one.offset, 3) for one in found}},
    ]


def extra(target, sizes, found):
    return {
        "targets":        {"fwhm_mv": 1e3 * target.fwhm, "ib_na": round(1e9 * target.ib, 6), "s": target.s,
                           "fwhm_tolerance": FWHM_TOLERANCE, "fwhm_range_mv": [1e3 * v for v in FWHM_RANGE],
                           "offset_mv": 1e3 * OFFSET_LIMIT, "load_ic": WEAK_IC},
        "gate_area_um2":  round(sizes.gate_area(), 4),
        "predicted":      {one.corner: {"fwhm_mv": round(1e3 * one.fwhm, 3), "peak_na": round(1e9 * one.peak, 4),
                                        "centre_mv": round(1e3 * one.centre, 4), "sigma_mv": round(1e3 * one.sigma, 3),
                                        "offset_mv": round(1e3 * one.offset, 3), "load_ic": round(one.load_ic, 4)}
                           for one in found},
    }


def write(target, result, root):
    """The bump's views under root; every text is made before any is written."""
    from . import datasheet, views

    command = target.command()
    raw = record(result.sizes, command, extra(target, result.sizes, result.corners), target.ib)

    def sheet(design, folder, command, project):
        return datasheet.cace_text(design, rows(target, result.corners), folder, command, project=project)

    return views.write(CELL_MODEL, raw, command, sheet, root)


def lines(target, result):
    """The sizes and the model's figures, as printed by the command."""
    sizes = result.sizes
    lines = [f"{target.command()}: S = {sizes.s_total():g}, gate area {sizes.gate_area():.2f} um2",
             f"  pair NIN1/NIN2     {sizes.pair_w:g}/{sizes.pair_l:g} um",
             f"  loads PL1/PL2      {sizes.load_ng} fingers of {sizes.unit_w:g}/{sizes.unit_l:g} um",
             f"  correlator PC*     {sizes.corr_ng} finger of {sizes.unit_w:g}/{sizes.unit_l:g} um, two stacks swapped",
             f"  bias NBIAS/NTAIL   {sizes.tail_w:g}/{sizes.tail_l:g} um",
             f"  {'corner':10} {'fwhm mV':>8} {'peak nA':>8} {'sigma mV':>9} {'offset mV':>10} {'load IC':>8}"]
    for one in result.corners:
        lines.append(f"  {one.corner:10} {1e3 * one.fwhm:8.1f} {1e9 * one.peak:8.3f} {1e3 * one.sigma:9.2f} "
                     f"{1e3 * one.offset:10.1f} {one.load_ic:8.3f}")
    return lines


# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------

# fixed test correlators on one pair and one pair of loads, so that a law without
# its S cannot pass on a cell whose S is near 1
TEST_CELLS = {
    "test S=0.5": Sizes(0.3, 4.0, 3.0, 1.5, load_ng=4, corr_ng=1),
    "test S=2":   Sizes(0.3, 4.0, 3.0, 1.5, load_ng=1, corr_ng=1),
}

# the input as two halves about vcm, iout held at vout through the ammeter vout
BENCH = """Vsup  vdd   0     {{vdd}}
Vout  out   0     {{vout}}
Vcm   cm    0     {{vcm}}
Vdv   dv    0     0
Ep    in_p  cm    dv 0 0.5
En    cm    in_n  dv 0 0.5
Ibias vdd   ibias {{iref}}
XB    vdd 0 in_p in_n ibias out {cell}
.option abstol=1e-15 reltol=1e-6
.control
dc Vdv -{span} {span} {step}
wrdata bump.dat i(Vout)
.endc"""
BENCH_SPAN_V = 0.6
BENCH_STEP_V = 0.002


def curve_figures(dv, current):
    """{fwhm (V), peak (A), centre (V)} of a bump curve: a parabola at the peak, linear half crossings."""
    dv, current = np.asarray(dv, float), np.asarray(current, float)
    if dv.ndim != 1 or dv.shape != current.shape or len(dv) < 5 or not np.all(np.isfinite(current)):
        raise PredictError("the bump curve is not a list of finite points")
    if not np.all(np.diff(dv) > 0):
        raise PredictError("the bump curve's dV does not rise from point to point")
    k = int(np.argmax(current))
    if k in (0, len(dv) - 1):
        raise PredictError("the bump curve peaks at an end of the sweep")
    (left, middle, right), step = current[k - 1:k + 2], dv[k + 1] - dv[k]
    bend = left - 2 * middle + right
    shift = 0.5 * (left - right) / bend if bend < 0 else 0.0
    centre = dv[k] + shift * step
    peak = middle - 0.25 * (left - right) * shift
    half = peak / 2
    below = [j for j in range(k) if current[j] < half]
    above = [j for j in range(k + 1, len(dv)) if current[j] < half]
    if not below or not above:
        raise PredictError("the bump curve does not fall to half its peak on both sides")
    j, m = below[-1], above[0]
    low = dv[j] + (half - current[j]) / (current[j + 1] - current[j]) * (dv[j + 1] - dv[j])
    high = dv[m - 1] + (half - current[m - 1]) / (current[m] - current[m - 1]) * (dv[m] - dv[m - 1])
    return {"fwhm": high - low, "peak": peak, "centre": centre}


def read_curve(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PredictError(f"{path}: no bump curve ({error})") from None
    if data.shape[1] < 2:
        raise PredictError(f"{path}: the bump curve has no current column")
    return data[:, 0], data[:, 1]


def cell_netlist(sizes, folder, name):
    """A test cell's record and netlist, written into a folder of its own."""
    import json

    from . import netlist, record as records

    folder.mkdir(parents=True)
    path = folder / "bump.json"
    path.write_text(json.dumps(record(sizes, f"nemora predict bump ({name})")))
    return netlist.write(records.load(path), folder, f"nemora predict bump ({name})")


def curve(cells, condition, folder, seed=None):
    """(dV, Iout) of one bench run of the cell at a corner, with the kit's mismatch for a seed."""
    from . import sim

    params = {"vout": condition.vout, "vcm": condition.vcm, "iref": condition.ib}
    body = BENCH.format(cell=CELL, span=BENCH_SPAN_V, step=BENCH_STEP_V)
    run = sim.run(body, cells, sim.Corner(condition.process, condition.vdd, condition.temp), params, seed=seed,
                  folder=folder)
    return read_curve(run.folder / "bump.dat")


def _centre(job):
    cells, condition, seed, folder = job
    return curve_figures(*curve(cells, condition, folder, seed))["centre"]


def spread(record_path, seeds, workers, fit_paths=None):
    """The peak position's mean and sigma on the model and over the kit's mismatch seeds, at every corner."""
    import shutil
    import tempfile

    from . import netlist, predict, record as records, sim

    seeds = list(seeds)
    if len(seeds) < 2 or workers < 1:
        raise PredictError(f"the spread needs 2 seeds or more and -j of 1 or more, not {len(seeds)} and {workers}")
    design = records.load(record_path)
    sizes = sizes_of(design)
    fits = char.load_fits(fit_paths)
    conditions = spec.conditions(ib=predict.tail_current(design))
    work = Path(tempfile.mkdtemp(prefix="nemora-spread-"))
    try:
        cells = netlist.write(design, work / "cell", "nemora predict bump --mc")
        jobs = [(cells, condition, seed, work / f"{condition.name}_seed{seed}") for condition in conditions for seed in seeds]
        centres = sim.each(_centre, jobs, workers)
    except (sim.SimError, PredictError) as error:
        raise PredictError(f"{error} (run folders kept in {work})") from None
    shutil.rmtree(work)
    found = []
    for k, condition in enumerate(conditions):
        mean, sigma, _ = build(sizes, condition, fits).offset()
        found.append(predict.Spread(condition.name, mean, sigma, centres[k * len(seeds):(k + 1) * len(seeds)]))
    return found


# ------------------------------------------------------------------------------
# The cell
# ------------------------------------------------------------------------------

class Cell:
    """The bump as the search, the prediction check and the writers see it."""
    NAME   = "bump"
    CELL   = CELL
    RECORD = RECORD
    errors = (BumpError, ValueError, ZeroDivisionError, OverflowError)
    failures = (SizeError,)

    # pair W and L, unit W and L of loads and correlator (um)
    plan = search.Plan(variables=("pair_w", "pair_l", "unit_w", "unit_l"),
                       least=(LEAST_W, LEAST_L, LEAST_W, LEAST_UNIT_L), most=(MOST_W, MOST_L, MOST_W, MOST_L),
                       iterations=400, step=0.3, tolerance=1e-5)

    # search
    def check(self, target, fits, conditions):
        typical = next((one for one in conditions if one.name == "typical"), None)
        if typical is None:
            raise SizeError("the corners hold no typical corner for the FWHM target")
        if not target.ib > 0 or not target.s > 0:
            raise SizeError(f"the tail current and S must be above zero, not {target.ib:g} A and {target.s:g}")
        least = floor(fits, typical)
        if target.fwhm < least * (1 + FWHM_TOLERANCE):
            raise SizeError(f"a FWHM of {1e3 * target.fwhm:.1f} mV lies under the weak-inversion floor of the pair, "
                            f"3.53 n UT = {1e3 * least:.1f} mV at tt, 27 C, so no size reaches it")
        fingers(target.s)

    def starts(self, target):
        load_ng, corr_ng = fingers(target.s)
        return {f"start {k + 1}": Sizes(*start, load_ng=load_ng, corr_ng=corr_ng) for k, start in enumerate(STARTS)}

    def point(self, sizes):
        return np.log([getattr(sizes, name) for name in self.plan.variables])

    def sizes_at(self, x, target, start):
        return replace(start, **dict(zip(self.plan.variables, (round(float(value), 6) for value in np.exp(x)))))

    def count(self, conditions):
        return 4 * len(conditions)

    def hold(self, sizes, target, fits, conditions, rows):
        return None

    def margins(self, sizes, target, fits, conditions, rows, held=None):
        return _scaled(margins(figures(sizes, conditions, fits), target), target)

    def objective(self, sizes, held):
        return sizes.gate_area()

    def note(self, held):
        return ""

    def failed_note(self, target):
        return (f" on the {GRID:g} um grid (FWHM {1e3 * target.fwhm:g} mV at tt within {100 * FWHM_TOLERANCE:g} %, "
                f"{1e3 * FWHM_RANGE[0]:g} to {1e3 * FWHM_RANGE[1]:g} mV at the other corners, offset at most "
                f"{1e3 * OFFSET_LIMIT:g} mV, loads at IC {WEAK_IC:g} or less)")

    def candidates(self, x, target, start):
        """Every rounding of the point onto the grid, down or up a size at a time, least gate area first."""
        found = []
        for grid in itertools.product((0, 1), repeat=len(x)):
            values = [min(max((math.floor(value / GRID + 1e-9) + up) * GRID, least), most)
                      for value, up, least, most in zip(np.exp(x), grid, self.plan.least, self.plan.most)]
            found.append(self.sizes_at(np.log(values), target, start))
        return sorted(found, key=lambda sizes: sizes.gate_area())

    def finish(self, sizes, target, fits, conditions, rows, margins):
        return search.Result(sizes, figures(sizes, conditions, fits), sizes.gate_area(), None, margins)

    # prediction: figure: (unit, scale to the unit)
    FIGURES = {"fwhm": ("mV", 1e3), "peak": ("nA", 1e9)}

    def cases(self, design):
        sizes = sizes_of(design)
        tests = [(name, one.s_total(), one, lambda folder, name=name, one=one: cell_netlist(one, folder, name))
                 for name, one in TEST_CELLS.items()]
        return [("sized bump", sizes.s_total(), sizes, None), *tests]

    def model_figures(self, sizes, condition, fits):
        model = build(sizes, condition, fits)
        return {"fwhm": model.fwhm(), "peak": model.peak()[1]}

    def simulate(self, cells, condition, folder):
        return curve_figures(*curve(cells, condition, folder))

    # mismatch samples
    def mismatch_lines(self, record_path, seeds, workers):
        from . import predict

        seeds = list(seeds)
        return predict.spread_lines(spread(record_path, seeds, workers), seeds, "peak position")


CELL_MODEL = Cell()


def size(target, fits, conditions, log=None):
    """The least-gate-area sizes that meet every constraint, on the grid; returns a search.Result."""
    return search.starts(CELL_MODEL, target, fits, conditions, None, log)
