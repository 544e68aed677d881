# ------------------------------------------------------------------------------
# bump.py : the Delbrueck bump cell and its sizing model
# ------------------------------------------------------------------------------

import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

from scipy import optimize

from . import char, ekv, kit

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


def write_record(raw, path):
    """The record, one device a line, written beside its final name and renamed."""
    lines = ["{"]
    items = [(key, value) for key, value in raw.items() if key not in ("pins", "devices")]
    for key, value in items:
        lines.append(f"  {json.dumps(key)}: {json.dumps(value, indent=None)},")
    for key in ("pins", "devices"):
        rows = [f"    {json.dumps(entry)}" for entry in raw[key]]
        lines.append(f"  {json.dumps(key)}: [\n" + ",\n".join(rows) + "\n  ]" + ("," if key == "pins" else ""))
    lines.append("}")
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text("\n".join(lines) + "\n")
    os.replace(temporary, path)
    return path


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


@dataclass(frozen=True)
class Condition:
    """One corner of the bench: process, supply, temperature and bias."""
    name:    str
    process: str
    vdd:     float
    temp:    float
    vcm:     float = 1.65
    vout:    float = 1.65
    ib:      float = 100e-9
    vdc:     float = 1.65


@dataclass
class Model:
    """The fitted devices of one sized bump at one corner."""
    sizes:     Sizes
    condition: Condition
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
# Corners and fits
# ------------------------------------------------------------------------------

LIMITS = Path("signoff") / "cosine.limits.toml"
FITS   = {model: Path("tests/cases") / char.fit_file(model) for model in (NMOS, PMOS)}


def conditions(names=("typical", "slow_cold", "fast_hot"), ib=100e-9, limits=LIMITS):
    """The bench corners of the specification, by name."""
    from . import mc

    try:
        corners, _ = mc.load(limits)
        found = []
        for name in names:
            corner, params = mc.corner(corners, name)
            if "vdc" not in params:
                raise BumpError(f"{limits}: the corner {name} holds no parameter vdc")
            found.append(Condition(name, corner.process, corner.vdd, corner.temp, float(params.get("vcm", 1.65)),
                                   float(params.get("vout", 1.65)), ib, float(params["vdc"])))
    except mc.MonteCarloError as error:
        raise BumpError(str(error)) from None
    return found


def load_fits(paths=None):
    """{model name: fit record} of both devices."""
    paths = paths or FITS
    return {model: char.load(paths[model], model) for model in (NMOS, PMOS)}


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
