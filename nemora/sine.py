# ------------------------------------------------------------------------------
# sine.py : the sine cell, its record and its sizing model
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field, replace
from functools import partial
from pathlib import Path

import numpy as np

from . import bump, char, circuit, ekv, kit, measure, record as records, search, spec
from .layout import plan as plans

CELL   = "nemora_sine"
RECORD = Path("designs") / "sine.json"
NMOS   = bump.NMOS
PMOS   = bump.PMOS

PINS = [
    {"name": "vdd",   "kind": "supply", "about": "3.3 V supply"},
    {"name": "vss",   "kind": "supply", "about": "ground and substrate"},
    {"name": "in_p",  "kind": "input",  "about": "differential input V1"},
    {"name": "in_n",  "kind": "input",  "about": "differential input V2"},
    {"name": "vc",    "kind": "input",  "about": "centre voltage of the inputs, the input of the DC offset pair"},
    {"name": "ibias", "kind": "input",  "about": "bias reference, 100 nA sunk into the diode NBIAS"},
    {"name": "iout",  "kind": "output", "about": "DC level plus the sine profile, into a node held near vdd/2"},
]


class SineError(Exception):
    """A sine cell that cannot be built or modelled."""


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sizes:
    """Drawn sizes (um) of the sine cell.

    The bump's loads, its correlator and the copies of its limbs are fingers of one
    unit, so that S and the copy ratio are ratios of finger counts. The copies feed
    the nMOS diodes NX, whose voltages drive the tanh pair NT; both stay in weak
    inversion, so that the pair splits the bump current as the input pair splits
    its tail."""
    pair_w:   float     # each of the two series halves of a pair device
    pair_l:   float
    tail_w:   float
    tail_l:   float
    unit_w:   float
    unit_l:   float
    mirror_w: float     # NDB and NTT, the bump current's mirror into the tanh tail
    mirror_l: float
    diode_w:  float     # NX1 and NX2
    diode_l:  float
    tanh_w:   float     # NT1 and NT2
    tanh_l:   float
    out_w:    float     # PO1 and PO2
    out_l:    float
    load_ng:  int   = 4
    corr_ng:  int   = 1
    copy_ng:  int   = 1
    dc_w:     float = 0.3
    dc_l:     float = 1.0
    dc_ng:    int   = 4     # fingers of PDC; the DC pair's tail PDT is one
    dcp_w:    float = 0.3
    dcp_l:    float = 1.0

    def s_bump(self):
        return 2 * self.corr_ng / self.load_ng


def _grid(value):
    return round(round(value / kit.GRID_UM) * kit.GRID_UM, 4)


def devices(sizes):
    """The device list of the cell, as design record entries."""
    def one(name, block, model, d, g, s, w, l, ng=1):
        return {"name": name, "block": block, "model": model, "d": d, "g": g, "s": s,
                "b": "vss" if model == NMOS else "vdd", "w": _grid(w), "l": _grid(l), "ng": ng, "count": 1}

    z = sizes
    unit_w = _grid(z.unit_w)
    load_w, corr_w, copy_w = unit_w * z.load_ng, unit_w * z.corr_ng, unit_w * z.copy_ng
    dc_w = _grid(z.dc_w)
    return [
        # bias and DC level
        one("NBIAS", "bias",     NMOS, "ibias", "ibias", "vss",   z.tail_w, z.tail_l),
        one("NTAIL", "bias",     NMOS, "tail",  "ibias", "vss",   z.tail_w, z.tail_l),
        one("NDC",   "dc_level", NMOS, "dc_g",  "ibias", "vss",   z.tail_w, z.tail_l),
        one("PDC",   "dc_level", PMOS, "dc_g",  "dc_g",  "vdd",   dc_w * z.dc_ng, z.dc_l, z.dc_ng),
        one("PDT",   "dc_level", PMOS, "dcs",   "dc_g",  "vdd",   dc_w, z.dc_l),
        one("PDA",   "dc_level", PMOS, "iout",  "vc",    "dcs",   z.dcp_w, z.dcp_l),
        one("PDB",   "dc_level", PMOS, "vss",   "vc",    "dcs",   z.dcp_w, z.dcp_l),

        # bump
        one("NIN1A", "bump",     NMOS, "in1_m", "in_p",  "tail",  z.pair_w, z.pair_l),
        one("NIN1B", "bump",     NMOS, "bl1",   "in_p",  "in1_m", z.pair_w, z.pair_l),
        one("NIN2A", "bump",     NMOS, "in2_m", "in_n",  "tail",  z.pair_w, z.pair_l),
        one("NIN2B", "bump",     NMOS, "bl2",   "in_n",  "in2_m", z.pair_w, z.pair_l),
        one("PL1",   "bump",     PMOS, "bl1",   "bl1",   "vdd",   load_w, z.unit_l, z.load_ng),
        one("PL2",   "bump",     PMOS, "bl2",   "bl2",   "vdd",   load_w, z.unit_l, z.load_ng),
        one("PCA1",  "bump",     PMOS, "ca",    "bl1",   "vdd",   corr_w, z.unit_l, z.corr_ng),
        one("PCA2",  "bump",     PMOS, "nbump", "bl2",   "ca",    corr_w, z.unit_l, z.corr_ng),
        one("PCB1",  "bump",     PMOS, "cb",    "bl2",   "vdd",   corr_w, z.unit_l, z.corr_ng),
        one("PCB2",  "bump",     PMOS, "nbump", "bl1",   "cb",    corr_w, z.unit_l, z.corr_ng),
        one("NDB",   "bump",     NMOS, "nbump", "nbump", "vss",   z.mirror_w, z.mirror_l),

        # tanh pair on the bump current
        one("NTT",   "tanh",     NMOS, "ts",    "nbump", "vss",   z.mirror_w, z.mirror_l),
        one("PM1",   "tanh",     PMOS, "cp1",   "bl1",   "vdd",   copy_w, z.unit_l, z.copy_ng),
        one("PM2",   "tanh",     PMOS, "cp2",   "bl2",   "vdd",   copy_w, z.unit_l, z.copy_ng),
        one("NX1",   "tanh",     NMOS, "cp1",   "cp1",   "vss",   z.diode_w, z.diode_l),
        one("NX2",   "tanh",     NMOS, "cp2",   "cp2",   "vss",   z.diode_w, z.diode_l),
        one("NT1",   "tanh",     NMOS, "ta",    "cp1",   "ts",    z.tanh_w, z.tanh_l),
        one("NT2",   "tanh",     NMOS, "iout",  "cp2",   "ts",    z.tanh_w, z.tanh_l),
        one("PO1",   "tanh",     PMOS, "ta",    "ta",    "vdd",   z.out_w, z.out_l),
        one("PO2",   "tanh",     PMOS, "iout",  "ta",    "vdd",   z.out_w, z.out_l),
    ]


TOPOLOGY = {
    "bump": "nMOS pair NIN1/NIN2, each two series halves A and B, on the tail NTAIL, pMOS diode loads PL1 and PL2, "
            "and a correlator of two swapped stacks of the loads' unit (PCA1 on bl1 under PCA2 on bl2, PCB1 on bl2 "
            "under PCB2 on bl1) into the diode NDB",
    "tanh": "PM1 and PM2, fingers of the loads' unit, copy the input limbs into the nMOS diodes NX1 and NX2, whose "
            "voltages drive the pair NT1/NT2 on the tail NTT, a mirror of the bump current; NT1's current comes "
            "back through the pMOS mirror PO1/PO2 and NT2's is sunk from iout, so that iout - Idc = "
            "Ibump (I1 - I2) / (I1 + I2)",
    "dc_level": "NDC mirrors ibias into the pMOS diode PDC of several fingers; PDT, one finger, feeds the pair "
                "PDA/PDB, both gates on vc, and PDA's half is the DC level into iout",
    "bias": "every current is mirrored from the diode NBIAS, which sinks the ibias reference",
}


# ------------------------------------------------------------------------------
# Layout rows
# ------------------------------------------------------------------------------

def chains(sizes):
    """{chain: [instances in diffusion order]}; neighbours that meet on a net share a diffusion."""
    return {
        "mirror":     ["NTAIL", "NBIAS", "NDC"],
        "pair":       ["NIN1B", "NIN1A", "NIN2A", "NIN2B"],
        "diodes":     ["NDB", "NTT"],
        "copies":     ["NX1", "NX2"],
        "tanh":       ["NT1", "NT2"],
        "loads":      ["PL1", "PL2"],
        "copy":       ["PM1", "PM2"],
        "correlator": ["PCA2", "PCA1", "PCB1", "PCB2"],
        "out":        ["PO1", "PO2"],
        "dc":         ["PDC", "PDT"],
        "dc_pair":    ["PDA", "PDB"],
    }


# The nMOS rows lie below the pMOS rows, which share one n-well; the sizing keeps
# the arrangement of least drawn area.
ARRANGEMENTS = {
    "pair alone": [["mirror", "diodes"], ["pair"], ["copies", "tanh"],
                   ["loads", "copy", "correlator"], ["out", "dc", "dc_pair"]],
    "pair beside the mirror": [["mirror", "pair"], ["diodes", "copies", "tanh"],
                               ["loads", "copy", "correlator"], ["out", "dc", "dc_pair"]],
    "three pMOS rows": [["mirror", "diodes"], ["pair"], ["copies", "tanh"],
                        ["loads", "copy"], ["correlator", "out"], ["dc", "dc_pair"]],
}
DUMMIES = ("one at each row end, of the neighbour's finger width, one gate of the neighbour's L but at most 0.45 um, its gate and "
           "both columns joined in Metal1 and tied to the ring (nMOS) or to vdd (pMOS)")


def layout(arrangement, sizes):
    found = chains(sizes)
    return {"arrangement": arrangement, "rows": [{"name": "_".join(group), "chains": [found[name] for name in group]}
                                                 for group in ARRANGEMENTS[arrangement]], "dummies": DUMMIES}


def record(sizes, command, extra=None, ib=100e-9, arrangement="pair alone"):
    """The design record of the cell as a dict; its first field names the command."""
    ratios = {"bump": float(f"{sizes.s_bump():.9g}"), "copy": float(f"{sizes.copy_ng / sizes.load_ng:.9g}"),
              "dc_level": float(f"{1 / sizes.dc_ng:.9g}")}
    return {"sized_by": command, "cell": CELL, "kit": kit.KIT, "supply_v": 3.3, "ibias_na": round(1e9 * ib, 6),
            "s_ratio": ratios, "topology": TOPOLOGY, **(extra or {}), "pins": PINS, "devices": devices(sizes),
            "layout": layout(arrangement, sizes)}


GROUPS = (("NIN1A", "NIN1B", "NIN2A", "NIN2B"), ("NBIAS", "NTAIL", "NDC"), ("PL1", "PL2"),
          ("PCA1", "PCA2", "PCB1", "PCB2"), ("PM1", "PM2"), ("NDB", "NTT"), ("NX1", "NX2"), ("NT1", "NT2"),
          ("PO1", "PO2"), ("PDA", "PDB"))


def sizes_of(design):
    """The Sizes of a sine design record."""
    def one(name):
        try:
            return design.device(name)
        except records.RecordError as error:
            raise SineError(str(error)) from None

    for group in GROUPS:
        if len({(one(name).w, one(name).l, one(name).ng) for name in group}) != 1:
            raise SineError(f"{design.path}: the devices {', '.join(group)} must be of one size")
    if repeated := sorted(device.name for device in design.devices if device.count != 1):
        raise SineError(f"{design.path}: {', '.join(repeated)} must be one instance")
    load, corr, copy, dc, dc_tail = one("PL1"), one("PCA1"), one("PM1"), one("PDC"), one("PDT")
    for name, device in (("PCA1", corr), ("PM1", copy)):
        if abs(load.finger_w - device.finger_w) > 1e-9 or abs(load.l - device.l) > 1e-9:
            raise SineError(f"{design.path}: {name} must be fingers of the loads' unit")
    if abs(dc.finger_w - dc_tail.w) > 1e-9 or abs(dc.l - dc_tail.l) > 1e-9 or dc_tail.ng != 1:
        raise SineError(f"{design.path}: PDT must be one finger of PDC's unit")
    pair, tail, mirror, diode, tanh, out, dcp = (one(name) for name in ("NIN1A", "NTAIL", "NDB", "NX1", "NT1", "PO1", "PDA"))
    return Sizes(pair_w=pair.w, pair_l=pair.l, tail_w=tail.w, tail_l=tail.l, unit_w=load.finger_w, unit_l=load.l,
                 mirror_w=mirror.w, mirror_l=mirror.l, diode_w=diode.w, diode_l=diode.l, tanh_w=tanh.w, tanh_l=tanh.l,
                 out_w=out.w, out_l=out.l, load_ng=load.ng, corr_ng=corr.ng, copy_ng=copy.ng, dc_w=dc.finger_w,
                 dc_l=dc.l, dc_ng=dc.ng, dcp_w=dcp.w, dcp_l=dcp.l)


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

GRID_V       = 0.002     # V, the model's dV step
SPAN_V       = 1.0       # V, either side of zero, as the sweep bench
TAIL_STEPS   = 30        # Newton steps of the tanh pair on its tail
SPREAD       = 3         # sigmas of the zero crossing's spread

FIGURES = ("positive_na", "positive_mv", "positive_fwhm_mv", "negative_na", "negative_mv", "negative_fwhm_mv",
           "zero_mv", "dc_na", "idd_ua")
# figures of the mismatch budget; the headroom is the DC level less the negative lobe's depth
BUDGET  = ("positive_na", "positive_mv", "positive_fwhm_mv", "negative_na", "negative_mv", "negative_fwhm_mv", "dc_na",
           "headroom_na")


@dataclass
class Model(circuit.Circuit):
    """The fitted devices of one sized sine cell at one corner.

    The solutions of its pairs are kept by their exact inputs, since a mismatch
    step of one device leaves most pairs as they were."""
    series = {"NIN1": ("NIN1A", "NIN1B"), "NIN2": ("NIN2A", "NIN2B")}
    solved: dict = field(default_factory=dict, init=False, repr=False, compare=False)

    def _kept(self, kind, names, shift, values, solve):
        """solve() once for all inputs of the same types and bits: the devices' parameters and the values."""
        parameters = tuple(circuit.exact(value) for name in names for value in self._device(name, shift))
        key = (kind, tuple(names), circuit.exact(self.ut), parameters, tuple(map(circuit.exact, values)))
        if key not in self.solved:
            self.solved[key] = solve()
        return self.solved[key]

    def _pair(self, names, gates, tail, shift):
        solve = partial(super()._pair, names, gates, tail, shift)
        return list(self._kept("pair", names, shift, (*gates, tail), solve))

    def _pair_on_tail(self, names, gates, tail, tail_gate, shift):
        """Limb currents and common source (V) of a pair whose tail is a device of its own, with the tail's
        reverse current, so that a tail near the edge of saturation gives less than its mirror."""
        solve = partial(self._solve_pair_on_tail, names, gates, tail, tail_gate, shift)
        limbs, source = self._kept("pair on tail", (*names, tail), shift, (*gates, tail_gate), solve)
        return list(limbs), source

    def _solve_pair_on_tail(self, names, gates, tail, tail_gate, shift):
        """_pair_on_tail by Newton's method in the common source.

        The excess of the pair over the tail is convex and falling in the source
        voltage, so Newton's method rises to the root once it is below it."""
        ut_v = self.ut
        parts = []
        for name, gate in zip(names, gates):
            n, vt0, ispec = self._device(name, shift)
            parts.append(((np.asarray(gate) - vt0) / n / ut_v, ispec))
        n, vt0, is_tail = self._device(tail, shift)
        a = (np.asarray(tail_gate) - vt0) / n / ut_v
        forward = circuit.f(a)
        start = np.logaddexp.reduce([np.log(ispec) + vp for vp, ispec in parts], axis=0) - np.log(is_tail * forward)

        def step(x):
            limbs = [(ispec, circuit.f_and_slope(vp - x)) for vp, ispec in parts]
            reverse, reverse_slope = circuit.f_and_slope(a - x)
            excess = sum([ispec * current for ispec, (current, _) in limbs]) - is_tail * (forward - reverse)
            slope = -sum([ispec * rise for ispec, (_, rise) in limbs]) - is_tail * reverse_slope
            return np.maximum(x - excess / slope, 0.0)

        x = circuit.iterate(step, np.maximum(start, 0.0), TAIL_STEPS)
        return [ispec * circuit.f(vp - x) for vp, ispec in parts], x * ut_v

    def _correlator(self, limbs, loads, shift):
        """The bump current of the two swapped stacks, each half the correlator law of S, as the bump's model
        gives it: every device's current at its load's gate, over its share of that limb, scales its input."""
        s = self.sizes.s_bump()

        def gain(name, limb):
            return self._current(name, loads[limb], shift) / (s / 2 * limbs[limb])

        stack_a = bump.law(gain("PCA1", 0) * limbs[0], gain("PCA2", 1) * limbs[1], s)
        stack_b = bump.law(gain("PCB1", 1) * limbs[1], gain("PCB2", 0) * limbs[0], s)
        return (stack_a + stack_b) / 2

    def profile(self, shift=None, dv=None):
        """{column: array} of the cell over dV, as the sweep bench writes it, with the inner currents."""
        shift = shift or {}
        c = self.condition
        dv = np.arange(-SPAN_V, SPAN_V + GRID_V / 2, GRID_V) if dv is None else np.asarray(dv, dtype=float)

        # bias mirror and DC level, pMOS voltages as magnitudes from vdd
        bias_gate = self._gate("NBIAS", c.ib, shift)
        tail = self._current("NTAIL", bias_gate, shift)
        dc_leg = self._current("NDC", bias_gate, shift)
        dc_tail = self._current("PDT", self._gate("PDC", dc_leg, shift), shift)
        idc = self._pair(("PDA", "PDB"), (np.array(c.vdd - self.vc), np.array(c.vdd - self.vc)), dc_tail, shift)[0]

        # bump
        limbs = self._pair(("NIN1", "NIN2"), (c.vcm + dv / 2, c.vcm - dv / 2), tail, shift)
        loads = [self._gate(name, limb, shift) for name, limb in zip(("PL1", "PL2"), limbs)]
        ibump = self._correlator(limbs, loads, shift)
        nbump = self._gate("NDB", ibump, shift)

        # copies of the limbs, the tanh pair on the mirrored bump current and the output mirror
        copies = [self._current(name, load, shift) for name, load in zip(("PM1", "PM2"), loads)]
        diodes = [self._gate(name, copy, shift) for name, copy in zip(("NX1", "NX2"), copies)]
        (ia, ib), source = self._pair_on_tail(("NT1", "NT2"), diodes, "NTT", nbump, shift)
        mirrored = self._current("PO2", self._gate("PO1", ia, shift), shift)

        iout = idc + mirrored - ib
        idd = tail + ibump + copies[0] + copies[1] + ia + mirrored + dc_leg + dc_tail
        ones = np.ones_like(dv)
        return {"dv": dv, "iout": iout, "idd": idd * ones, "idc": idc * ones, "ibump": ibump, "limbs": limbs,
                "copies": copies, "source": source, "tanh": (ia, ib)}

    def figures(self, shift=None):
        """The sweep bench's figures of the model, with the loads' inversion and the tanh tail's headroom."""
        table = self.profile(shift)

        # measure reads Python floats faster than numpy scalars to the same values; its
        # figures are made numpy scalars again, so that all that follows sees the same types
        try:
            found = measure.sine_figures({key: table[key].tolist() for key in measure.SINE_COLUMNS})
        except measure.MeasureError as error:
            raise SineError(f"the model's profile at {self.condition.name} gives no figures: {error}") from None
        found = {key: np.float64(value) for key, value in found.items()}
        centre = self.profile(shift, dv=np.array([0.0]))
        found["load_ic"] = float(centre["limbs"][0][0] / self.devices["PL1"]["ispec"])
        found["headroom_ut"] = float(centre["source"][0] / self.ut)
        return found

    # zero crossing under mismatch
    def zero_slopes(self, zero):
        """{device: (move of the zero crossing per volt of VT, per unit of beta)}, central differences at one
        sigma, linearised at the crossing (V).

        The DC level is read at the sweep's ends, where the lobes have gone, as the sweep bench reads it."""
        points = np.array([-SPAN_V, zero - GRID_V, zero, zero + GRID_V, SPAN_V])

        def offset(shift):
            out = self.profile(shift, dv=points)["iout"]
            return out[1:4] - (out[0] + out[-1]) / 2

        nominal = offset({})
        slope = (nominal[2] - nominal[0]) / (2 * GRID_V)
        if not slope > 0:
            raise SineError(f"the output does not rise through its zero crossing at {self.condition.name}")
        found = {}
        for name in self.devices:
            moved = []
            for k in range(2):
                step = self.sigma[name][k]
                change = [0.0, 0.0]
                change[k] = step
                plus = offset({name: tuple(change)})[1]
                change[k] = -step
                minus = offset({name: tuple(change)})[1]
                moved.append(-(plus - minus) / (2 * step) / slope)
            found[name] = tuple(moved)
        return found

    def figure_slopes(self):
        """{device: {figure: (change per volt of VT, per unit of beta)}} of the budget's figures, central
        differences at one sigma."""
        def figures(shift):
            found = with_headroom(self.figures(shift))
            return {figure: found[figure] for figure in BUDGET}

        return self.slopes(figures)

    def sigmas(self, slopes=None):
        """{figure: sigma} of the budget's figures under mismatch, from the slopes (computed here when not given)
        and the devices' own sigmas, added in squares."""
        slopes = self.figure_slopes() if slopes is None else slopes
        return {figure: self.spread({name: by_figure[figure] for name, by_figure in slopes.items()})
                for figure in BUDGET}

    def zero_offset(self, zero, slopes=None):
        """(sigma of the zero crossing, abs(mean) + 3 sigma), in V, from the slopes (computed here when not given)
        and the devices' own sigmas."""
        sigma = self.spread(self.zero_slopes(zero) if slopes is None else slopes)
        return sigma, abs(zero) + SPREAD * sigma


def build(sizes, condition, fits):
    """The model of a sized sine cell at one corner from the device fits {model name: fit record}."""
    try:
        found, sigma, entries = circuit.fitted(devices(sizes), condition, fits)
    except circuit.CircuitError as error:
        raise SineError(str(error)) from None
    return Model(sizes, condition, found, entries, sigma, vc=condition.vcm)


# ------------------------------------------------------------------------------
# Figures of the sizing
# ------------------------------------------------------------------------------

def with_headroom(figures):
    """The sweep's figures with the DC level's headroom over the negative lobe."""
    return figures | {"headroom_na": figures["dc_na"] - figures["negative_na"]}


@dataclass
class Corner:
    """Model figures of one sized cell at one corner, with their spread under mismatch."""
    name:    str
    nominal: dict
    sigma:   float     # mV, of the zero crossing
    offset:  float     # mV, abs(mean) + 3 sigma of the zero crossing
    sigmas:  dict      # {figure: sigma} of the budget's figures


@dataclass
class Slopes:
    """The mismatch slopes of one corner: of the zero crossing, linearised at it, and of the budget's figures."""
    zero:    dict
    figures: dict


def corner_slopes(model):
    return Slopes(model.zero_slopes(1e-3 * model.figures()["zero_mv"]), model.figure_slopes())


def corner_figures(sizes, condition, fits, slopes=None):
    """The figures of one corner; slopes are the mismatch slopes, computed here when not given."""
    model = build(sizes, condition, fits)
    nominal = model.figures()
    slopes = corner_slopes(model) if slopes is None else slopes
    sigma, offset = model.zero_offset(1e-3 * nominal["zero_mv"], slopes.zero)
    return Corner(condition.name, nominal, 1e3 * sigma, 1e3 * offset, model.sigmas(slopes.figures))


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

WIDTH_TOLERANCE = 0.02      # of the target lobe width, at tt
WEAK_IC         = 0.5       # loads at half the tail current, at most
HEADROOM_UT     = 4.0       # least drain voltage of the tanh tail NTT, in UT, at the zero crossing

# The model has no channel-length modulation, so it misses the systematic zero
# crossing that the output mirror PO1/PO2 leaves, its drains at different
# voltages: -2.9 mV at tt and -5.4 mV at fast_hot in ngspice on the cell sized on
# the fits of two widths, -2.6 and -5.0 mV on the present one.
# The zero crossing's budget is held under the limit by this part of it.
ZERO_MARGIN     = 0.10

# Against 40 mismatch samples (seeds 1 to 40) the model read the DC level's sigma
# 13 to 18 % low on the cell sized on the fits of two widths, so the budget's
# sigmas of the lobes and the DC level are scaled up by this factor in the
# constraints.
SIGMA_SCALE     = 1.2

# A pair in weak inversion splits its tail as t = tanh(dV / 2 n UT), and the
# output is S Ib t (1 - t^2) / 4. Its lobe peaks at t^2 = 1/3, 2 / (3 sqrt 3) of
# S Ib / 4 at dV = 1.317 n UT, and is 2.386 n UT wide at half its height.
WEAK_WIDTH      = 2.386     # lobe width in units of n UT as the pair's IC goes to zero
WEAK_POSITION   = 1.317     # lobe peak in units of n UT, likewise
WEAK_PEAK       = 2 / (3 * math.sqrt(3))    # lobe height in units of S Ib / 4

# the variables of the search and their bounds (um)
VARIABLES = ("pair_w", "pair_l", "tail_w", "tail_l", "unit_w", "unit_l", "mirror_w", "mirror_l", "diode_w", "diode_l",
             "tanh_w", "tanh_l", "out_w", "out_l", "dc_w", "dc_l", "dcp_w", "dcp_l")
LEAST     = (0.3, 1.0) * 9
MOST      = (12.0, 10.0) * 9


class SizeError(Exception):
    """A target that the devices cannot meet."""


@dataclass
class Target:
    fwhm: float                 # V, each lobe's width at tt
    ib:   float = 100e-9        # A
    s:    float = 0.5

    def command(self):
        return f"nemora size sine --fwhm {self.fwhm:g} --ib {bump.si(self.ib)}" + ("" if self.s == 0.5 else f" --s {self.s:g}")


def from_bump(design, target):
    """The start sizes from a sized bump: its tail and unit, and a pair four times as long in two series halves,
    which about doubles the bump in strong inversion, as a lobe of the target width needs."""
    try:
        core = bump.sizes_of(design)
    except bump.BumpError as error:
        raise SizeError(f"the bump record gives no start: {error}") from None
    load_ng, corr_ng = bump.fingers(target.s)
    return Sizes(pair_w=core.pair_w, pair_l=min(MOST[1], 2 * core.pair_l), tail_w=core.tail_w, tail_l=core.tail_l,
                 unit_w=core.unit_w, unit_l=core.unit_l, mirror_w=1.0, mirror_l=4.0, diode_w=1.0, diode_l=4.0,
                 tanh_w=3.0, tanh_l=4.0, out_w=1.0, out_l=2.0, load_ng=load_ng, corr_ng=corr_ng)


def margins(corners, rows, target):
    """Each constraint as a margin, in units of its limit, that is zero or more when it is met."""
    width_low, width_high = spec.limit(rows, "fwhm", "min"), spec.limit(rows, "fwhm", "max")
    offset = spec.limit(rows, "peak_offset", "max")
    least = spec.limit(rows, "centre_peak", "min")
    supply = spec.limit(rows, "supply_current", "max")
    found = {}
    for one in corners:
        f = one.nominal
        sigma = {figure: SIGMA_SCALE * value for figure, value in one.sigmas.items()}
        if one.name == "typical":
            widths = (f["positive_fwhm_mv"], f["negative_fwhm_mv"])
            aim, band = 1e3 * target.fwhm, 1e3 * target.fwhm * WIDTH_TOLERANCE
            found["width_target_high"] = (aim + band - max(widths)) / band
            found["width_target_low"] = (min(widths) - (aim - band)) / band
        lobes = ("positive", "negative")
        spread_widths = [(f[f"{lobe}_fwhm_mv"] - SPREAD * sigma[f"{lobe}_fwhm_mv"],
                          f[f"{lobe}_fwhm_mv"] + SPREAD * sigma[f"{lobe}_fwhm_mv"]) for lobe in lobes]
        found[f"width_high_{one.name}"] = (width_high - max(high for _, high in spread_widths)) / width_low
        found[f"width_low_{one.name}"] = (min(low for low, _ in spread_widths) - width_low) / width_low
        height = min(f[f"{lobe}_na"] - SPREAD * sigma[f"{lobe}_na"] for lobe in lobes)
        found[f"lobe_height_{one.name}"] = (height - least) / least
        found[f"zero_offset_{one.name}"] = (offset / (1 + ZERO_MARGIN) - one.offset) / offset
        headroom = f["dc_na"] - f["negative_na"] - SPREAD * sigma["headroom_na"]
        found[f"dc_level_{one.name}"] = headroom / f["dc_na"]
        found[f"supply_current_{one.name}"] = (supply - f["idd_ua"]) / supply
        found[f"weak_loads_{one.name}"] = (WEAK_IC - f["load_ic"]) / WEAK_IC
        found[f"tail_headroom_{one.name}"] = (f["headroom_ut"] - HEADROOM_UT) / HEADROOM_UT
    return found


def design(sizes, arrangement, command="nemora size sine", ib=100e-9, extra=None):
    return records.from_raw(record(sizes, command, extra, ib, arrangement), RECORD)


def best_arrangement(sizes):
    """(arrangement, um2) of the least drawn box of the sizes."""
    try:
        return plans.least_box({name: design(sizes, name) for name in ARRANGEMENTS})
    except plans.LayoutError as error:
        raise SizeError(str(error)) from None


class Cell(search.Boxed):
    """The sine cell as the search, the prediction check and the writers see it."""
    NAME   = "sine"
    CELL   = CELL
    RECORD = RECORD
    errors = (SineError, ValueError, ZeroDivisionError, FloatingPointError)
    failures = (SizeError, bump.SizeError, plans.LayoutError)

    plan = search.Plan(variables=VARIABLES, least=LEAST, most=MOST, iterations=300, step=0.1, tolerance=1e-4,
                       passes=12, trust=0.3, settled=0.005, slack=0.01)

    def __init__(self, bump_record=bump.RECORD):
        self.bump_record = bump_record

    # search
    def check(self, target, fits, conditions):
        if not target.ib > 0 or not target.s > 0 or not target.fwhm > 0:
            raise SizeError(f"the lobe width, tail current and S must be above zero, not {target.fwhm:g} V, "
                            f"{target.ib:g} A and {target.s:g}")
        bump.fingers(target.s)
        typical = next((one for one in conditions if one.name == "typical"), None)
        if typical is None:
            raise SizeError("the corners hold no typical corner for the width target")
        least = WEAK_WIDTH * bump.least_n(fits, typical) * ekv.ut(typical.temp)
        if target.fwhm < least * (1 + WIDTH_TOLERANCE):
            raise SizeError(f"a lobe width of {1e3 * target.fwhm:.1f} mV lies under the weak-inversion floor of the "
                            f"pair, {WEAK_WIDTH:g} n UT = {1e3 * least:.1f} mV at tt, 27 C, so no size reaches it")

    def starts(self, target):
        try:
            core = from_bump(records.load(self.bump_record), target)
        except records.RecordError as error:
            raise SizeError(f"the sine cell starts from the sized bump: {error}") from None
        matched = replace(core, unit_w=1.5, unit_l=2.0, diode_w=3.0, diode_l=6.0, tanh_w=4.0, tanh_l=4.0, out_w=2.0,
                          out_l=2.0)
        return {"from the bump": core, "matched copies": matched,
                "two copy fingers": replace(matched, copy_ng=2), "four copy fingers": replace(matched, copy_ng=4)}

    def point(self, sizes):
        return np.log([getattr(sizes, name) for name in VARIABLES])

    def sizes_at(self, x, target, start):
        return replace(start, **dict(zip(VARIABLES, (round(float(value), 6) for value in np.exp(x)))))

    def count(self, conditions):
        return 8 * len(conditions) + 2

    def hold(self, sizes, target, fits, conditions, rows):
        return self.held({condition.name: corner_slopes(build(sizes, condition, fits)) for condition in conditions}, sizes)

    def margins(self, sizes, target, fits, conditions, rows, held=None):
        corners = [corner_figures(sizes, condition, fits, None if held is None else held.slopes[condition.name])
                   for condition in conditions]
        return margins(corners, rows, target)

    def failed_note(self, target):
        return f" (lobes {1e3 * target.fwhm:g} mV wide at tt within {100 * WIDTH_TOLERANCE:g} %)"

    def candidates(self, x, target, start):
        """The nearest point on the grid, then the one with every size rounded up."""
        for up in (False, True):
            values = []
            for value, least, most in zip(np.exp(x), LEAST, MOST):
                steps = math.ceil(value / bump.GRID - 1e-9) if up else round(value / bump.GRID)
                values.append(min(max(steps * bump.GRID, least), most))
            yield self.sizes_at(np.log(values), target, start)

    def finish(self, sizes, target, fits, conditions, rows, margins):
        corners = [corner_figures(sizes, condition, fits) for condition in conditions]
        arrangement, drawn = best_arrangement(sizes)
        return search.Result(sizes, corners, drawn, arrangement, margins)

    # layout
    design           = staticmethod(design)
    best_arrangement = staticmethod(best_arrangement)

    # prediction: figure: (unit, scale to the unit)
    FIGURES = {"positive_na": ("nA", 1), "positive_fwhm_mv": ("mV", 1), "negative_na": ("nA", 1),
               "negative_fwhm_mv": ("mV", 1)}

    def cases(self, design):
        return [("sized sine", None, sizes_of(design), None)]

    def model_figures(self, sizes, condition, fits):
        found = build(sizes, condition, fits).figures()
        return {figure: found[figure] for figure in self.FIGURES}

    def simulate(self, cells, condition, folder):
        return {figure: value for figure, value in sweep(cells, condition, folder).items() if figure in self.FIGURES}

    # mismatch samples
    def mismatch_lines(self, record_path, seeds, workers):
        from . import predict

        seeds = list(seeds)
        found = samples(record_path, seeds, workers)
        return predict.spread_lines(zero_spreads(found), seeds, "zero crossing") + sigma_lines(found, seeds)


CELL_MODEL = Cell()


def size(target, fits, conditions, rows, log=None, jobs=1, names=None, bump_record=bump.RECORD):
    """The least-area sizes that meet every constraint on the model; returns a search.Result."""
    return search.starts(Cell(bump_record), target, fits, conditions, rows, log, jobs, names)


# ------------------------------------------------------------------------------
# Sweep bench
# ------------------------------------------------------------------------------

BENCH = Path("benches") / "sine.sp"


def sweep(cells, condition, folder, seed=None):
    """The sweep bench's figures of one ngspice run at a corner, with the corner's levels and the condition's bias."""
    from . import sim
    from .predict import PredictError

    try:
        corner, params = spec.levels(condition)
        run = sim.run(sim.body(BENCH), [cells], corner, params, seed=seed, folder=folder)
        return measure.sine_figures(measure.read_table(run.folder / measure.SINE_FILE, measure.SINE_COLUMNS))
    except (spec.SpecError, measure.MeasureError) as error:
        raise PredictError(str(error)) from None


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def _round(value, digits=4):
    return float(f"{float(value):.{digits}g}")


def sigma_name(figure):
    """The name of a figure's sigma: positive_na gives positive_sigma_na."""
    base, unit = figure.rsplit("_", 1)
    return f"{base}_sigma_{unit}"


def predicted(result):
    """{corner: {figure: value}} of the model at every corner, with the figures' spread under mismatch."""
    # voltages to fixed decimals, since the model's zero crossing is 0 to within its solver's noise
    found = {}
    for one in result.corners:
        f = one.nominal
        found[one.name] = {key: round(float(f[key]), 3) + 0.0 if key.endswith("_mv") else _round(f[key])
                           for key in FIGURES} | {
            "zero_sigma_mv": _round(one.sigma), "zero_offset_mv": _round(one.offset),
            "load_ic": _round(f["load_ic"], 3), "headroom_ut": _round(f["headroom_ut"], 3)} | {
            sigma_name(figure): _round(value, 3) for figure, value in one.sigmas.items()}
    return found


def rows(target, prediction, limits=spec.LIMITS):
    """The datasheet rows of the sized cell, with the model's figures at every corner."""
    found = spec.rows(limits)
    width = (spec.limit(found, "fwhm", "min"), spec.limit(found, "fwhm", "max"))
    least = spec.limit(found, "centre_peak", "min")
    offset = spec.limit(found, "peak_offset", "max")

    def at(figure):
        return {corner: values[figure] for corner, values in prediction.items()}

    return [
        {"name": "positive", "unit": "nA", "minimum": least, "maximum": None, "predicted": at("positive_na"),
         "description": "Height of the positive lobe above the DC level"},
        {"name": "negative", "unit": "nA", "minimum": least, "maximum": None, "predicted": at("negative_na"),
         "description": "Depth of the negative lobe below the DC level"},
        {"name": "positive_fwhm", "unit": "mV", "minimum": width[0], "maximum": width[1],
         "predicted": at("positive_fwhm_mv"),
         "description": f"Width of the positive lobe at half its height; sized for {1e3 * target.fwhm:g} mV at tt"},
        {"name": "negative_fwhm", "unit": "mV", "minimum": width[0], "maximum": width[1],
         "predicted": at("negative_fwhm_mv"),
         "description": f"Width of the negative lobe at half its depth; sized for {1e3 * target.fwhm:g} mV at tt"},
        {"name": "zero", "unit": "mV", "minimum": -offset, "maximum": offset, "predicted": at("zero_mv"),
         "description": "Differential input where the output crosses its DC level between the lobes; the sizing "
                        "holds abs(mean) + 3 sigma of it on the model within the limits"},
    ]


def extra(target, result, prediction):
    return {
        "targets":           {"fwhm_mv": 1e3 * target.fwhm, "ib_na": round(1e9 * target.ib, 6), "s": target.s,
                              "width_tolerance": WIDTH_TOLERANCE, "weak_ic": WEAK_IC, "headroom_ut": HEADROOM_UT,
                              "zero_margin": ZERO_MARGIN, "sigma_scale": SIGMA_SCALE, "spread_sigma": SPREAD},
        "area_estimate_um2": round(result.area, 2),
        "predicted":         prediction,
    }


def write(target, result, root, limits=spec.LIMITS):
    """The sine cell's views under root; every text is made before any is written."""
    from . import datasheet, views

    command = target.command()
    prediction = predicted(result)
    raw = record(result.sizes, command, extra(target, result, prediction), target.ib, result.arrangement)

    def sheet(design, folder, command, project):
        return datasheet.cace_text(design, rows(target, prediction, limits), folder, command, limits,
                                   datasheet.SINE, project)

    return views.write(CELL_MODEL, raw, command, sheet, root)


def lines(target, result):
    """The sizes and the model's figures, as printed by the command."""
    z = result.sizes
    out = [f"{target.command()}: S = {z.s_bump():g}, layout {result.area:.1f} um2 ({result.arrangement})",
           f"  pair NIN1/NIN2       two halves of {z.pair_w:g}/{z.pair_l:g} um",
           f"  bias NBIAS/NTAIL/NDC {z.tail_w:g}/{z.tail_l:g} um",
           f"  loads PL1/PL2        {z.load_ng} fingers of {z.unit_w:g}/{z.unit_l:g} um",
           f"  correlator PC*       {z.corr_ng} finger of the same unit, two stacks swapped",
           f"  copies PM1/PM2       {z.copy_ng} fingers of the same unit",
           f"  mirror NDB/NTT       {z.mirror_w:g}/{z.mirror_l:g} um",
           f"  diodes NX1/NX2       {z.diode_w:g}/{z.diode_l:g} um",
           f"  tanh pair NT1/NT2    {z.tanh_w:g}/{z.tanh_l:g} um",
           f"  output PO1/PO2       {z.out_w:g}/{z.out_l:g} um",
           f"  DC leg PDC/PDT       {z.dc_ng} fingers and 1 finger of {z.dc_w:g}/{z.dc_l:g} um, pair PDA/PDB "
           f"{z.dcp_w:g}/{z.dcp_l:g} um",
           f"  {'corner':10} {'idd uA':>7} {'dc nA':>6} {'+lobe nA':>9} {'at mV':>7} {'fwhm mV':>8} {'-lobe nA':>9} "
           f"{'at mV':>7} {'fwhm mV':>8} {'zero mV':>8} {'3 sigma':>8}"]
    for one in result.corners:
        f = one.nominal
        out.append(f"  {one.name:10} {f['idd_ua']:7.3f} {f['dc_na']:6.2f} {f['positive_na']:9.3f} "
                   f"{f['positive_mv']:7.1f} {f['positive_fwhm_mv']:8.1f} {f['negative_na']:9.3f} "
                   f"{f['negative_mv']:7.1f} {f['negative_fwhm_mv']:8.1f} {f['zero_mv']:8.2f} {one.offset:8.1f}")
    out.append("  (3 sigma: abs(mean) + 3 sigma of the zero crossing on the model)")
    return out


# ------------------------------------------------------------------------------
# Zero crossing against mismatch samples
# ------------------------------------------------------------------------------

def _figures(job):
    cells, condition, seed, folder = job
    return sweep(cells, condition, folder, seed)


def samples(record_path, seeds, workers, fit_paths=None, corners=spec.CORNERS):
    """{corner: (model, [sweep figures of each seed])} of the cell under the kit's mismatch."""
    import shutil
    import tempfile

    from . import netlist, predict, sim

    seeds = list(seeds)
    if len(seeds) < 2 or workers < 1:
        raise predict.PredictError(f"the spread needs 2 seeds or more and -j of 1 or more, not {len(seeds)} and {workers}")
    design = records.load(record_path)
    try:
        sizes = sizes_of(design)
    except SineError as error:
        raise predict.PredictError(str(error)) from None
    fits = char.load_fits(fit_paths)
    conditions = spec.conditions(corners, ib=predict.tail_current(design))
    work = Path(tempfile.mkdtemp(prefix="nemora-spread-"))
    try:
        cells = netlist.write(design, work / "cell", "nemora predict sine --mc")
        jobs = [(cells, condition, seed, work / f"{condition.name}_seed{seed}") for condition in conditions for seed in seeds]
        found = sim.each(_figures, jobs, workers)
    except (sim.SimError, predict.PredictError) as error:
        raise predict.PredictError(f"{error} (run folders kept in {work})") from None
    shutil.rmtree(work)
    return {condition.name: (build(sizes, condition, fits), found[k * len(seeds):(k + 1) * len(seeds)])
            for k, condition in enumerate(conditions)}


def zero_spreads(found):
    """[predict.Spread] of the zero crossing (V) on the model and over the samples, from samples()."""
    from . import predict

    spreads = []
    for name, (model, runs) in found.items():
        zero = 1e-3 * model.figures()["zero_mv"]
        spreads.append(predict.Spread(name, zero, model.zero_offset(zero)[0], [1e-3 * run["zero_mv"] for run in runs]))
    return spreads


def spread(record_path, seeds, workers, fit_paths=None, corners=spec.CORNERS):
    """The zero crossing's mean and sigma (V) on the model and over the kit's mismatch seeds, at every corner."""
    return zero_spreads(samples(record_path, seeds, workers, fit_paths, corners))


def sigma_lines(found, seeds):
    """The model's sigma of every figure beside the samples' sigma, from samples()."""
    lines = [f"sigma of the figures over seeds {seeds[0]} to {seeds[-1]} against the model",
             f"  {'figure':18} " + " ".join(f"{name:>19}" for name in found)]
    models = {name: model.sigmas() for name, (model, _) in found.items()}
    for figure in BUDGET:
        cells = []
        for name, (_, runs) in found.items():
            sampled = float(np.std([with_headroom(run)[figure] for run in runs], ddof=1))
            cells.append(f"{models[name][figure]:8.3g} / {sampled:8.3g}")
        lines.append(f"  {figure:18} " + " ".join(f"{cell:>19}" for cell in cells))
    lines.append("  (model / samples, in the unit of the figure's name)")
    return lines
