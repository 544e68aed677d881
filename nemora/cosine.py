# ------------------------------------------------------------------------------
# cosine.py : the cosine cell, its model, sizing and prediction
# ------------------------------------------------------------------------------

import math
import re
from collections import defaultdict
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from . import budget, bump, circuit, ekv, kit, measure, record as records, search, sim, spec
from .layout import array, plan as plans
from .predict import PredictError
from .schematic import Source

CELL   = "nemora_cosine"
RECORD = Path("designs") / "cosine.json"
NMOS   = bump.NMOS
PMOS   = bump.PMOS

PINS = [
    {"name": "vdd",   "kind": "supply", "about": "3.3 V supply"},
    {"name": "vss",   "kind": "supply", "about": "ground and substrate"},
    {"name": "in_p",  "kind": "input",  "about": "differential input V1"},
    {"name": "in_n",  "kind": "input",  "about": "differential input V2"},
    {"name": "vc",    "kind": "input",  "about": "centre voltage of the replica inputs"},
    {"name": "vdc",   "kind": "input",  "about": "lobe balance control, trims Iref, neutral at vc"},
    {"name": "ibias", "kind": "input",  "about": "bias reference, 100 nA sunk into the diode NBIAS"},
    {"name": "iout",  "kind": "output", "about": "output current into a node held near vdd/2"},
]
PROBES = ["nref", "nbump"]

# Gate capacitance per area of the thick oxide (F/um2), from the kit's toxo of 7.43 nm
# (nMOS) and 6.95 nm (pMOS) at a relative permittivity of 3.9. In weak inversion the
# gate sees the oxide in series with the depletion layer, (n - 1) / n of COX.
COX = {NMOS: 4.65e-15, PMOS: 4.97e-15}

# Capacitance of a node beside the weak-inversion gate: the overlap of each gate edge
# whose diffusion lies on another net, and the junction of a drain or source on the
# node, with the kit's diffusion area (w / ng) (z1 + (ng - 1) / 2 z2). The constants
# were read with ngspice's `show` at the operating point of the schematic sized before
# the trim repair, at slow_cold with dV at 0.3 V: cgsol 2.63 fF and cjd 2.06 fF on NDB (nMOS, 6.67/4.38 um),
# cgsol 0.479 fF and cjd 0.696 fF on PBMA2 (pMOS, 2.89/1.03 um).
OVERLAP  = {NMOS: 0.394e-15, PMOS: 0.166e-15}    # F per um of width, one edge
JUNCTION = {NMOS: 0.908e-15, PMOS: 0.708e-15}    # F per um2 of diffusion
DIFFUSION_Z = (0.34, 0.38)                       # um, the kit's z1 and z2

# Wiring of the nodes that a step in the surround waits on, the sum of the extracted
# netlist's capacitances on each net, read off the first record drawn with the
# follower (1190.2 um2): 14.4 and 11.5 fF on bl1 and bl2, whose mean both take here,
# and 16.1 fF on nbd, which runs from the pMOS correlator row to both ends of the
# comparator array and to the follower. On that record the wiring doubled the slowest
# step over the schematic's.
WIRE = {"bl1": 13.0e-15, "bl2": 13.0e-15, "nbd": 16.1e-15}    # F

SETTLE_BAND = 0.01                   # settled within this part of the step's change
SETTLE_TAUS = math.log(1 / SETTLE_BAND)
STEP_LEVELS = (0.0, 0.1, 0.2, 0.3)   # V, the levels of dV through which iout must fall (design review R10)
HALF_STEP   = 0.05                   # V, the step bench's half step at the corners' vstep of 0.1 V
LEAST_CHANGE = 1e-12                 # A, the least change of iout that the step bench can time
NUDGE        = 1e-3                  # part of a limb's current by which its share of a step is read
# The model reads the far surround's shape a few points of the centre peak off, so it
# counts a step from half the bench's part of the centre peak, and a step near that
# bound is not left out where the bench counts it.
MODEL_COUNTED = measure.COUNTED / 2


class CosineError(Exception):
    """A cosine cell that cannot be built or modelled."""


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sizes:
    """Drawn sizes (um) of the cosine cell.

    The bump's loads, its two correlators and the replica's loads are fingers of one
    unit, so that the bump's S is a ratio of finger counts and the replica's limbs sit
    at the bump's operating point at its peak. The replica's fixed and trim stacks are
    fingers of a second unit of their own width and length, which sets r; the trim's
    share of the fixed current is then a ratio of finger counts at every corner.
    """
    pair_w:   float     # each of the two series halves of a pair device
    pair_l:   float
    tail_w:   float
    tail_l:   float
    unit_w:   float
    unit_l:   float
    ref_w:    float     # one finger of the replica's stacks
    ref_l:    float
    comp_w:   float
    comp_l:   float
    load_ng:  int   = 4
    corr_ng:  int   = 1
    ref_ng:   int   = 2     # fingers of each fixed stack device
    trim_ng:  int   = 1     # fingers of each trim stack device
    rpair_w:  float = 0.3
    rpair_l:  float = 1.0
    steer_w:  float = 1.0
    steer_l:  float = 1.0
    dc_w:     float = 0.3
    dc_l:     float = 1.0
    dc_ng:    int   = 4
    comp_fingers: int = 2   # fingers of each comparator device, rows of its array
    tail_ratio: int = 6     # each tail mirrors ibias this many times, one device of that many units' width
    follow_w: float = 0.3   # the follower that drives the gates on nbump from the bump diode's drain
    follow_l: float = 1.0

    def s_bump(self):
        return 2 * self.corr_ng / self.load_ng

    def _s_of(self, fingers):
        return 2 * fingers * (self.ref_w / self.ref_l) / (self.load_ng * self.unit_w / self.unit_l)

    def s_reference(self):
        """S of the replica's fixed stacks, from the drawn W/L of their fingers and the loads."""
        return self._s_of(self.ref_ng)

    def s_trim(self):
        return self._s_of(self.trim_ng)


def _grid(value):
    return round(round(value / kit.GRID_UM) * kit.GRID_UM, 4)


def devices(sizes):
    """The device list of the cell, as design record entries."""
    def one(name, block, model, d, g, s, w, l, ng=1):
        return {"name": name, "block": block, "model": model, "d": d, "g": g, "s": s,
                "b": "vss" if model == NMOS else "vdd", "w": _grid(w), "l": _grid(l), "ng": ng, "count": 1}

    z = sizes
    unit_w, ref_w = _grid(z.unit_w), _grid(z.ref_w)
    load_w, corr_w = unit_w * z.load_ng, unit_w * z.corr_ng
    fixed_w, trim_w = ref_w * z.ref_ng, ref_w * z.trim_ng
    dc_w = _grid(z.dc_w)
    comp_w, fingers = _grid(z.comp_w / z.comp_fingers) * z.comp_fingers, z.comp_fingers
    return [
        # bias and DC level
        one("NBIAS",  "bias",       NMOS, "ibias",  "ibias", "vss",    z.tail_w, z.tail_l),
        one("NTAILB", "bias",       NMOS, "tail_b", "ibias", "vss",    z.tail_w * z.tail_ratio, z.tail_l),
        one("NTAILR", "bias",       NMOS, "tail_r", "ibias", "vss",    z.tail_w * z.tail_ratio, z.tail_l),
        one("NBS",    "bias",       NMOS, "nbump",  "ibias", "vss",    z.tail_w, z.tail_l),
        one("NDC",    "dc_level",   NMOS, "dc_g",   "ibias", "vss",    z.tail_w, z.tail_l),
        one("PDC",    "dc_level",   PMOS, "dc_g",   "dc_g",  "vdd",    dc_w * z.dc_ng, z.dc_l, z.dc_ng),
        one("PDO",    "dc_level",   PMOS, "iout",   "dc_g",  "vdd",    dc_w, z.dc_l),

        # bump
        one("NIN1A",  "bump",       NMOS, "in1_m",  "in_p",  "tail_b", z.pair_w, z.pair_l),
        one("NIN1B",  "bump",       NMOS, "bl1",    "in_p",  "in1_m",  z.pair_w, z.pair_l),
        one("NIN2A",  "bump",       NMOS, "in2_m",  "in_n",  "tail_b", z.pair_w, z.pair_l),
        one("NIN2B",  "bump",       NMOS, "bl2",    "in_n",  "in2_m",  z.pair_w, z.pair_l),
        one("PLB1",   "bump",       PMOS, "bl1",    "bl1",   "vdd",    load_w, z.unit_l, z.load_ng),
        one("PLB2",   "bump",       PMOS, "bl2",    "bl2",   "vdd",    load_w, z.unit_l, z.load_ng),
        one("PBMA1",  "bump",       PMOS, "bma",    "bl1",   "vdd",    corr_w, z.unit_l, z.corr_ng),
        one("PBMA2",  "bump",       PMOS, "nbd",    "bl2",   "bma",    corr_w, z.unit_l, z.corr_ng),
        one("PBMB1",  "bump",       PMOS, "bmb",    "bl2",   "vdd",    corr_w, z.unit_l, z.corr_ng),
        one("PBMB2",  "bump",       PMOS, "nbd",    "bl1",   "bmb",    corr_w, z.unit_l, z.corr_ng),
        one("PBCA1",  "bump",       PMOS, "bca",    "bl1",   "vdd",    corr_w, z.unit_l, z.corr_ng),
        one("PBCA2",  "bump",       PMOS, "iout",   "bl2",   "bca",    corr_w, z.unit_l, z.corr_ng),
        one("PBCB1",  "bump",       PMOS, "bcb",    "bl2",   "vdd",    corr_w, z.unit_l, z.corr_ng),
        one("PBCB2",  "bump",       PMOS, "iout",   "bl1",   "bcb",    corr_w, z.unit_l, z.corr_ng),
        one("NDB",    "bump",       NMOS, "nbd",    "nbump", "vss",    comp_w, z.comp_l, fingers),
        one("NBF",    "bump",       NMOS, "vdd",    "nbd",   "nbump",  z.follow_w, z.follow_l),

        # replica
        one("NRP1",   "replica",    NMOS, "rl1",    "vc",    "tail_r", z.rpair_w, z.rpair_l),
        one("NRP2",   "replica",    NMOS, "rl2",    "vc",    "tail_r", z.rpair_w, z.rpair_l),
        one("PLR1",   "replica",    PMOS, "rl1",    "rl1",   "vdd",    load_w, z.unit_l, z.load_ng),
        one("PLR2",   "replica",    PMOS, "rl2",    "rl2",   "vdd",    load_w, z.unit_l, z.load_ng),
        one("PRMA1",  "replica",    PMOS, "rma",    "rl1",   "vdd",    fixed_w, z.ref_l, z.ref_ng),
        one("PRMA2",  "replica",    PMOS, "nref",   "rl2",   "rma",    fixed_w, z.ref_l, z.ref_ng),
        one("PRMB1",  "replica",    PMOS, "rmb",    "rl2",   "vdd",    fixed_w, z.ref_l, z.ref_ng),
        one("PRMB2",  "replica",    PMOS, "nref",   "rl1",   "rmb",    fixed_w, z.ref_l, z.ref_ng),
        one("PRTA1",  "replica",    PMOS, "rta",    "rl1",   "vdd",    trim_w, z.ref_l, z.trim_ng),
        one("PRTA2",  "replica",    PMOS, "trim",   "rl2",   "rta",    trim_w, z.ref_l, z.trim_ng),
        one("PRTB1",  "replica",    PMOS, "rtb",    "rl2",   "vdd",    trim_w, z.ref_l, z.trim_ng),
        one("PRTB2",  "replica",    PMOS, "trim",   "rl1",   "rtb",    trim_w, z.ref_l, z.trim_ng),
        one("PSTC",   "replica",    PMOS, "nref",   "vc",    "trim",   z.steer_w, z.steer_l),
        one("PSTD",   "replica",    PMOS, "vss",    "vdc",   "trim",   z.steer_w, z.steer_l),
        one("NDR",    "replica",    NMOS, "nref",   "nref",  "vss",    comp_w, z.comp_l, fingers),

        # comparator
        one("NCA1",   "comparator", NMOS, "cxa",    "nbump", "vss",    comp_w, z.comp_l, fingers),
        one("NCA2",   "comparator", NMOS, "iout",   "nref",  "cxa",    comp_w, z.comp_l, fingers),
        one("NCB1",   "comparator", NMOS, "cxb",    "nref",  "vss",    comp_w, z.comp_l, fingers),
        one("NCB2",   "comparator", NMOS, "iout",   "nbump", "cxb",    comp_w, z.comp_l, fingers),
    ]


# ------------------------------------------------------------------------------
# Split devices
# ------------------------------------------------------------------------------

# Series stacks (device on the rail, device on the output, middle net). A stack whose
# devices have several fingers is carried as one pair of devices a finger, each pair
# on its own middle net, because the kit's LVS merges parallel devices only and a
# shared middle diffusion is drawn once a pair.
STACKS = (("NCA1", "NCA2", "cxa"), ("NCB1", "NCB2", "cxb"), ("PRMA1", "PRMA2", "rma"), ("PRMB1", "PRMB2", "rmb"),
          ("PRTA1", "PRTA2", "rta"), ("PRTB1", "PRTB2", "rtb"), ("PBMA1", "PBMA2", "bma"), ("PBMB1", "PBMB2", "bmb"),
          ("PBCA1", "PBCA2", "bca"), ("PBCB1", "PBCB2", "bcb"))
# parallel fingers, carried as repeated instances
REPEATED = ("NDB", "NDR")
SPLIT = re.compile(r"(?P<base>[A-Z0-9]+)_(?P<finger>\d+)")


def split(entries):
    """Record entries with every multi-finger stack device split into one device a finger
    and every repeated device as count instances of one finger."""
    middle = {name: net for upper, lower, net in STACKS for name in (upper, lower)}
    out = []
    for entry in entries:
        fingers = entry["ng"]
        if fingers > 1 and entry["name"] in middle:
            for k in range(fingers):
                one = dict(entry, name=f"{entry['name']}_{k}", w=_grid(entry["w"] / fingers), ng=1)
                for terminal in ("d", "s"):
                    if one[terminal] == middle[entry["name"]]:
                        one[terminal] = f"{one[terminal]}_{k}"
                out.append(one)
        elif fingers > 1 and entry["name"] in REPEATED:
            out.append(dict(entry, w=_grid(entry["w"] / fingers), ng=1, count=fingers))
        else:
            out.append(entry)
    return out


@dataclass
class Logical:
    """A device of the cell as the model sees it, with its fingers folded back."""
    name: str
    w: float
    l: float
    ng: int

    @property
    def finger_w(self):
        return self.w / self.ng


def logical(design):
    """{name: Logical} of a cosine record, with split stacks and repeated devices folded back."""
    parts = defaultdict(list)
    folded = {name for stack in STACKS for name in stack[:2]} | set(REPEATED)
    for one in design.devices:
        found = SPLIT.fullmatch(one.name)
        parts[found["base"] if found and found["base"] in folded else one.name].append(one)
    out = {}
    for name, group in parts.items():
        if len({(one.w / one.ng, one.l) for one in group}) != 1:
            raise CosineError(f"{design.path}: the fingers of {name} differ in size")
        out[name] = Logical(name, sum(one.w * one.count for one in group), group[0].l,
                            sum(one.ng * one.count for one in group))
    return out


# ------------------------------------------------------------------------------
# Layout rows
# ------------------------------------------------------------------------------

def _named(name, fingers, k):
    return name if fingers == 1 else f"{name}_{k}"


def chains(sizes):
    """{chain: [instances in diffusion order]}. Neighbours meet on one net, so every
    stack's middle is one shared diffusion with no wire."""
    z = sizes
    found = {
        "tails":  ["NTAILB", "NTAILR"],
        "mirror": ["NDC", "NBIAS"],
        # the follower and its sink meet on nbump
        "buffer": ["NBF", "NBS"],
        # the pair halves around their shared tail, mirrored
        "pair":   ["NIN1B", "NIN1A", "NIN2A", "NIN2B"],
        "rpair":  ["NRP1", "NRP2"],
        "loads_bump":    ["PLB1", "PLB2"],
        "loads_replica": ["PLR1", "PLR2"],
        "steer":  ["PSTC", "PSTD"],
        "dc":     ["PDC", "PDO"],
    }
    # the main correlator's stacks at the ends, the copy's between them (ABBA)
    order = ["PBMA2", "PBMA1", "PBCA1", "PBCA2", "PBCB2", "PBCB1", "PBMB1", "PBMB2"]
    found["correlators"] = [_named(name, z.corr_ng, k) for k in range(z.corr_ng) for name in order]
    # the replica's fixed stacks around its trim stacks, every unit on one diffusion
    fixed = [stack for k in range(z.ref_ng) for stack in (("PRMA1", "PRMA2", k), ("PRMB1", "PRMB2", k))]
    trims = [stack for k in range(z.trim_ng) for stack in (("PRTA1", "PRTA2", k), ("PRTB1", "PRTB2", k))]
    half = len(fixed) // 2
    units = fixed[:half] + trims + fixed[half:][::-1]
    sequence = []
    for position, (upper, lower, k) in enumerate(units):
        fingers = z.ref_ng if upper.startswith("PRM") else z.trim_ng
        pair = [_named(upper, fingers, k), _named(lower, fingers, k)]
        sequence += pair if position % 2 == 0 else pair[::-1]
    found["replica"] = sequence
    # the comparator and its diodes: one common-centroid array, a row a finger
    for k, row in enumerate(array.interleave(["NDB", "NCA1", "NCA2", "NCB2", "NCB1", "NDR"], z.comp_fingers)):
        found[f"compare_{k}"] = [f"{name}_{k}" for name in row]
    return found


def three_rows(sizes):
    """The comparator array of two fingers a device in three rows, point-symmetric about its centre:
    the diodes and the A stack's fingers in the outer rows, the B stack's two fingers in the middle one,
    each row in two chains, so that every device's fingers have their centroid at the array's centre."""
    if sizes.comp_fingers != 2:
        raise plans.LayoutError(f"the comparator's three-row array takes two fingers a device, not {sizes.comp_fingers}")
    return [[["NDB_0", "NCA1_0", "NCA2_0"], ["NDR_0"]],
            [["NCB2_0", "NCB1_0"], ["NCB1_1", "NCB2_1"]],
            [["NDR_1"], ["NCA2_1", "NCA1_1", "NDB_1"]]]


# The thin nMOS devices turned as columns at the left of the comparator's rows: the
# replica pair around its tail, the bias mirror's diode beside the DC level's copy,
# and the input pair's halves mirrored about their tail. Those flipped have their
# drain at the bottom, so that each pair stack's middle and the pair's tail each meet
# in one channel.
THIN_COLUMNS = ("NRP1", "NTAILR", "NRP2", "NBF", "NBS", "NDC", "NBIAS", "NIN1B", "NIN1A", "NTAILB", "NIN2A", "NIN2B")
THIN_FLIPPED = ("NIN1A", "NIN2A", "NBF")


def centroid_groups(design):
    """{group: {member: [instances]}} of the record's common-centroid groups: the comparator's devices and
    diodes, the main correlator against its copy, and the replica's fixed stacks against its trim stacks."""
    parts = defaultdict(list)
    for name in records.instances(design):
        found = SPLIT.fullmatch(name)
        parts[found["base"] if found else name].append(name)
    def gather(*bases):
        return sorted(name for base in bases for name in parts.get(base, []))
    return {"comparator": {base: gather(base) for base in ("NDB", "NDR", "NCA1", "NCA2", "NCB1", "NCB2")},
            "correlators": {"main": gather("PBMA1", "PBMA2", "PBMB1", "PBMB2"),
                            "copy": gather("PBCA1", "PBCA2", "PBCB1", "PBCB2")},
            "replica": {"fixed": gather("PRMA1", "PRMA2", "PRMB1", "PRMB2"),
                        "trim": gather("PRTA1", "PRTA2", "PRTB1", "PRTB2")}}


# The nMOS rows lie below the pMOS rows, which share one n-well. Each arrangement
# is a list of rows of chains; "compare" stands for the comparator array's rows. The
# sizing keeps the arrangement of least drawn area.
ARRANGEMENTS = {
    "thin rows apart": [["tails", "rpair"], ["pair"], ["mirror", "buffer"], ["compare"],
                        ["loads_bump", "correlators", "loads_replica"], ["replica", "steer", "dc"]],
    "mirror beside the pair": [["tails", "rpair"], ["mirror", "buffer", "pair"], ["compare"],
                               ["loads_bump", "correlators", "loads_replica"], ["replica", "steer", "dc"]],
    "three pMOS rows": [["tails", "rpair"], ["pair"], ["mirror", "buffer"], ["compare"],
                        ["loads_bump", "correlators"], ["loads_replica", "steer"], ["replica", "dc"]],
    "thin columns": [["compare3"], ["loads_bump", "correlators", "loads_replica"], ["replica", "steer", "dc"]],
    "thin columns, three pMOS rows": [["compare3"], ["loads_bump", "correlators"], ["loads_replica", "steer", "dc"], ["replica"]],
    "replica pair turned": [["tails", "mirror", "buffer"], ["pair"], ["compare"], ["loads_bump", "correlators", "loads_replica"],
                            ["replica", "steer", "dc"]],
    "replica pair beside the comparator": [["tails", "mirror", "buffer"], ["pair"], ["compare", "rpair"],
                                           ["loads_bump", "correlators", "loads_replica"], ["replica", "steer", "dc"]],
}
# {arrangement: (the devices turned as columns, those with their drain at the bottom, those whose gate leaves at the
# bottom, the rows beside them)}
TURNED = {
    "thin columns": (THIN_COLUMNS, THIN_FLIPPED, THIN_COLUMNS, ("compare_0", "compare_1", "compare_2")),
    "thin columns, three pMOS rows": (THIN_COLUMNS, THIN_FLIPPED, THIN_COLUMNS, ("compare_0", "compare_1", "compare_2")),
    "replica pair turned": (("NRP1", "NRP2"), (), (), ("compare_0", "compare_1")),
}
TURNED_DUMMIES = ("; the turned columns have one dummy column at each end of their block, of its neighbour's length, "
                  "its gate and both ends joined in Metal1 and wired to vss")
DUMMIES = ("one at each row end, of the neighbour's finger width, one gate of the neighbour's L but at most 0.45 um, its gate and "
           "both columns joined in Metal1 and tied to the ring (nMOS) or to vdd (pMOS)")


PMOS_ROWS = {"_".join(group) for groups in ARRANGEMENTS.values() for group in groups
             if group[0] in ("loads_bump", "loads_replica", "replica")}


def layout(arrangement, sizes):
    found, rows = chains(sizes), []
    out = {"arrangement": arrangement, "rows": rows}
    for group in ARRANGEMENTS[arrangement]:
        if group[0] == "compare":
            # the array's rows, with any further chains after its first row's
            rows += [{"name": f"compare_{k}", "chains": [found[f"compare_{k}"]] + ([found[name] for name in group[1:]] if k == 0
                                                                                 else [])}
                     for k in range(sizes.comp_fingers)]
        elif group == ["compare3"]:
            names = [f"compare_{k}" for k in range(3)]
            rows += [{"name": name, "chains": row} for name, row in zip(names, three_rows(sizes))]
            out["even"] = [names]
        else:
            rows.append({"name": "_".join(group), "chains": [found[name] for name in group]})
    # the n-well's tie row between the first two pMOS rows, shared by both
    pmos = [row["name"] for row in rows if row["name"] in PMOS_ROWS]
    if len(pmos) > 1:
        out["tie_below"] = pmos[1]
    if arrangement in TURNED:
        columns, flipped, below, beside = TURNED[arrangement]
        out["blocks"] = [{"name": "thin", "columns": list(columns), "flipped": list(flipped), "gates_below": list(below),
                          "beside": list(beside)}]
    out["dummies"] = DUMMIES if arrangement not in TURNED else DUMMIES + TURNED_DUMMIES
    return out


TOPOLOGY = {
    "bump": "nMOS pair NIN1/NIN2, each two series halves A and B, on the tail NTAILB, pMOS diode loads PLB1 and PLB2, and two correlators of two "
            "swapped stacks of the loads' unit: the main one into the drain nbd of NDB, a copy into iout; the follower NBF, sunk by NBS, "
            "drives NDB's gate nbump from nbd, so that NDB is a diode whose gate load hangs on the follower",
    "replica": "the bump rebuilt with both inputs at vc and the tail NTAILR; its stacks PRMA/PRMB, fingers of a unit of "
               "their own length, feed the diode NDR and set r; its trim stacks PRTA/PRTB, fingers of the same unit, feed the pMOS pair PSTC/PSTD, which steers by "
               "vdc - vc between nref and vss",
    "comparator": "a correlator of two swapped nMOS stacks on the diodes NDB and NDR, of ratio 2, sinks "
                  "2 Ibump Iref / (Ibump + Iref) from iout, so that iout - Idc = Ibump (Ibump - Iref) / (Ibump + Iref)",
    "dc_level": "NDC mirrors ibias into the pMOS diode PDC of several fingers; PDO, one finger, sources the DC level into iout",
    "bias": "every current is mirrored from the diode NBIAS, which sinks the ibias reference; each tail is one device of several units' width",
}


def record(sizes, command, extra=None, ib=100e-9, arrangement="thin rows apart"):
    """The design record of the cell as a dict; its first field names the command."""
    def digits(value):
        return float(f"{value:.9g}")

    ratios = {"bump": digits(sizes.s_bump()), "bias": digits(sizes.s_reference() + sizes.s_trim() / 2),
              "trim": digits(sizes.s_trim()), "comparator": 2.0, "dc_level": digits(1 / sizes.dc_ng)}
    return {"sized_by": command, "cell": CELL, "kit": kit.KIT, "supply_v": 3.3, "ibias_na": round(1e9 * ib, 6),
            "s_ratio": ratios, "topology": TOPOLOGY, **(extra or {}), "pins": PINS, "probes": PROBES,
            "devices": split(devices(sizes)), "layout": layout(arrangement, sizes)}


def sizes_of(design):
    """The Sizes of a cosine design record."""
    folded = logical(design)

    def one(name):
        if name not in folded:
            raise CosineError(f"{design.path}: no device {name}")
        return folded[name]

    groups = (("NIN1A", "NIN1B", "NIN2A", "NIN2B"), ("NBIAS", "NBS", "NDC"), ("NTAILB", "NTAILR"), ("PLB1", "PLB2", "PLR1", "PLR2"),
              ("PBMA1", "PBMA2", "PBMB1", "PBMB2", "PBCA1", "PBCA2", "PBCB1", "PBCB2"),
              ("PRMA1", "PRMA2", "PRMB1", "PRMB2"), ("PRTA1", "PRTA2", "PRTB1", "PRTB2"), ("NRP1", "NRP2"),
              ("PSTC", "PSTD"), ("NDB", "NDR", "NCA1", "NCA2", "NCB1", "NCB2"))
    try:
        for group in groups:
            drawn = {(one(name).w, one(name).l, one(name).ng) for name in group}
            if len(drawn) != 1:
                raise CosineError(f"{design.path}: the devices {', '.join(group)} must be of one size")
        if repeated := sorted(one.name for one in design.devices if one.count != 1 and one.name not in REPEATED):
            raise CosineError(f"{design.path}: {', '.join(repeated)} must be one instance; only {', '.join(REPEATED)} repeat")
        load, corr, ref, trim, dc, out = one("PLB1"), one("PBMA1"), one("PRMA1"), one("PRTA1"), one("PDC"), one("PDO")
    except Exception as error:
        if isinstance(error, CosineError):
            raise
        raise CosineError(str(error)) from None
    if abs(load.finger_w - corr.finger_w) > 1e-9 or abs(load.l - corr.l) > 1e-9:
        raise CosineError(f"{design.path}: the loads and the bump's correlators must be fingers of one unit")
    if abs(ref.finger_w - trim.finger_w) > 1e-9 or abs(ref.l - trim.l) > 1e-9:
        raise CosineError(f"{design.path}: the replica's trim stacks PRT* must be fingers of the fixed stacks' unit "
                          f"(PRMA1 {ref.finger_w:g}/{ref.l:g} um, PRTA1 {trim.finger_w:g}/{trim.l:g} um)")
    if abs(dc.finger_w - out.w) > 1e-9 or abs(dc.l - out.l) > 1e-9 or out.ng != 1:
        raise CosineError(f"{design.path}: PDO must be one finger of PDC's unit")
    pair, bias, rpair, steer, comp, follow = one("NIN1A"), one("NBIAS"), one("NRP1"), one("PSTC"), one("NDB"), one("NBF")
    tail = one("NTAILB")
    ratio = round(tail.w / bias.w)
    if ratio < 1 or abs(tail.w - ratio * bias.w) > 1e-6 or abs(tail.l - bias.l) > 1e-9 or tail.ng != 1:
        raise CosineError(f"{design.path}: each tail must be one device a whole number of NBIAS's width and of its length "
                          f"(NTAILB {tail.w:g}/{tail.l:g} um, NBIAS {bias.w:g}/{bias.l:g} um)")
    return Sizes(pair_w=pair.w, pair_l=pair.l, tail_w=bias.w, tail_l=bias.l, unit_w=load.finger_w, unit_l=load.l,
                 ref_w=ref.finger_w, ref_l=ref.l, comp_w=comp.w, comp_l=comp.l, load_ng=load.ng, corr_ng=corr.ng,
                 ref_ng=ref.ng, trim_ng=trim.ng, rpair_w=rpair.w, rpair_l=rpair.l, steer_w=steer.w, steer_l=steer.l,
                 dc_w=dc.finger_w, dc_l=dc.l, dc_ng=dc.ng, comp_fingers=comp.ng, tail_ratio=ratio, follow_w=follow.w,
                 follow_l=follow.l)


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

SERIES   = {"NIN1": ("NIN1A", "NIN1B"), "NIN2": ("NIN2A", "NIN2B")}
GRID_V   = 0.002     # V, the model's dV step
SPAN_V   = 1.0       # V, either side of zero, as the profile bench


class Model(circuit.Circuit):
    """The fitted devices of one sized cosine cell at one corner."""
    series = SERIES

    def profile(self, shift=None, dv=None, held=None):
        """{column: array} of the cell over dV, as the profile bench writes it, with the diode currents.

        held, when given, is the current of the bump's diode NDB that sets the sink,
        in place of the main correlator's, as while nbump lags a step."""
        shift = shift or {}
        c = self.condition
        dv = np.arange(-SPAN_V, SPAN_V + GRID_V / 2, GRID_V) if dv is None else np.asarray(dv, dtype=float)
        vdc = c.vdc if self.vdc is None else self.vdc

        # bias mirror
        bias_gate = self._gate("NBIAS", c.ib, shift)
        tail_b = self._current("NTAILB", bias_gate, shift)
        tail_r = self._current("NTAILR", bias_gate, shift)
        dc_leg = self._current("NDC", bias_gate, shift)
        follower = self._current("NBS", bias_gate, shift)
        dc_gate = self._gate("PDC", dc_leg, shift)
        idc = self._current("PDO", dc_gate, shift)

        # bump and its two correlators, pMOS voltages as magnitudes from vdd
        limbs = self._pair(("NIN1", "NIN2"), (c.vcm + dv / 2, c.vcm - dv / 2), tail_b, shift)
        loads = [self._gate(name, limb, shift) for name, limb in zip(("PLB1", "PLB2"), limbs)]
        nbump_guess = 0.6
        main = (self._stack("PBMA1", "PBMA2", loads[0], loads[1], c.vdd - nbump_guess, shift)
                + self._stack("PBMB1", "PBMB2", loads[1], loads[0], c.vdd - nbump_guess, shift))
        copy = (self._stack("PBCA1", "PBCA2", loads[0], loads[1], c.vdd - c.vout, shift)
                + self._stack("PBCB1", "PBCB2", loads[1], loads[0], c.vdd - c.vout, shift))
        nbump = self._gate("NDB", main if held is None else np.asarray(held, dtype=float), shift)

        # replica, both inputs at vc
        rlimbs = self._pair(("NRP1", "NRP2"), (np.array(self.vc), np.array(self.vc)), tail_r, shift)
        rloads = [self._gate(name, limb, shift) for name, limb in zip(("PLR1", "PLR2"), rlimbs)]
        fixed = (self._stack("PRMA1", "PRMA2", rloads[0], rloads[1], c.vdd - nbump_guess, shift)
                 + self._stack("PRMB1", "PRMB2", rloads[1], rloads[0], c.vdd - nbump_guess, shift))
        trim = (self._stack("PRTA1", "PRTA2", rloads[0], rloads[1], c.vdd - vdc, shift)
                + self._stack("PRTB1", "PRTB2", rloads[1], rloads[0], c.vdd - vdc, shift))
        steered = self._pair(("PSTC", "PSTD"), (np.array(c.vdd - self.vc), np.array(c.vdd - vdc)), trim, shift)
        reference = fixed + steered[0]
        nref = self._gate("NDR", reference, shift)

        # comparator and output
        sink = (self._stack("NCA1", "NCA2", nbump, nref, c.vout, shift)
                + self._stack("NCB1", "NCB2", nref, nbump, c.vout, shift))
        iout = copy + idc - sink
        idd = tail_b + tail_r + main + copy + fixed + trim + dc_leg + idc + follower
        ones = np.ones_like(dv)
        return {"dv": dv, "iout": iout, "idd": idd * ones, "nref": nref * ones,
                "ibump": main, "ireplica": reference * ones, "idc": idc * ones, "ifollow": follower * ones, "nbump": nbump,
                "limbs": limbs}

    def figures(self, shift=None):
        """The profile bench's figures of the model, with r and the budget's surround depth."""
        table = self.profile(shift)
        try:
            found = measure.profile_figures({key: list(table[key]) for key in measure.PROFILE_COLUMNS})
        except measure.MeasureError as error:
            raise CosineError(f"the model's profile at {self.condition.name} gives no figures: {error}") from None
        bump_current, reference = table["ibump"], table["ireplica"]
        top = int(np.argmax(bump_current))
        found["r"] = float(reference[top] / bump_current[top])
        found["surround_na"] = (found["surround_left_na"] + found["surround_right_na"]) / 2
        found["idc_na"] = float(1e9 * table["idc"][0])
        found["bump_na"] = float(1e9 * bump_current[top])
        return found

    # settling
    def capacitance(self, node, wiring=True):
        """Capacitance (F) of a node: weak-inversion gates, gate overlaps and diffusions, and its wiring."""
        z1, z2 = DIFFUSION_Z
        total = WIRE.get(node, 0.0) if wiring else 0.0
        for name, entry in self.entries.items():
            model, w, ng = entry["model"], entry["w"], entry["ng"]
            if entry["g"] == node:
                n = self.devices[name]["n"]
                total += COX[model] * w * entry["l"] * (n - 1) / n
                total += OVERLAP[model] * w * sum(entry[side] != node for side in "ds")
            for side in "ds":
                if entry[side] == node:
                    total += JUNCTION[model] * (w / ng) * (z1 + (ng - 1) / 2 * z2)
                    total += OVERLAP[model] * w * (entry["g"] != node)
        return total

    def _gm(self, diode, current):
        device = self.devices[diode]
        return current * ekv.gm_over_id(current / device["ispec"], device["n"], self.ut)

    def time_constant(self, node, diode, current, follower=None, wiring=True):
        """C / gm of a diode-loaded node at the diode's current; where a follower closes the diode from the node to
        its gate, C / (gm / n) with the follower's slope factor n."""
        gain = 1.0 if follower is None else 1 / self.devices[follower]["n"]
        return self.capacitance(node, wiring) / (gain * self._gm(diode, current))

    # After a step of dV the copy into iout follows at once, while the sink follows
    # nbump, which the follower NBF drives from the drain nbd of the bump's diode NDB.
    # nbd is charged by the bump current alone, and its loop gain is NDB's gm times
    # the follower's gain 1 / n, so its time constant is C(nbd) n / gm at the new
    # level. In the diode's log law the part (I - I_new) / I of its current that is
    # still to go decays as exp(-t / tau); iout is settled once the sink's lag, that
    # part times I_new d(sink)/d(I), is within 1 % of the step's change: t = tau
    # ln(excursion / (1 % of the change)). A load's node lags its limb's current in the
    # same law, and moves iout through both correlators by its share, read by moving
    # the load's beta by NUDGE. The follower's own node, driven by NBS, is taken as
    # ln(100) of its time constant. The slowest node sets the step: on the extracted
    # netlist of the first record with the follower, the sum of the load's and nbd's
    # times read the slowest steps 1.4 to 3 times long, and the slower of the two
    # within -15 to +104 % of the bench's. A step counts from MODEL_COUNTED of the
    # centre peak.
    def step_settling(self):
        """[(from V, to V, seconds or None where the step does not count, node, change of iout in A)] of every step
        of the step bench."""
        pattern = measure.STEP_PATTERN
        values = sorted(set(pattern))
        levels = np.array([HALF_STEP * value for value in values])
        table = self.profile(dv=levels)
        bump_current = table["ibump"]
        at = {value: k for k, value in enumerate(values)}
        centre = float(table["iout"][at[0]] - table["iout"][at[pattern[-1]]])
        if centre < LEAST_CHANGE:
            raise CosineError(f"the model's iout at dV = 0 lies {1e9 * centre:.3g} nA above the DC level at "
                              f"{self.condition.name}, so no step counts")

        # the sink's slope against the diode's current at each level, with nbump held
        nudge = 1e-3 * bump_current
        held = self.profile(dv=np.concatenate([levels, levels]),
                            held=np.concatenate([bump_current, bump_current + nudge]))["iout"]
        slope = np.abs(held[len(levels):] - held[:len(levels)]) / nudge
        capacitance = {node: self.capacitance(node) for node in ("nbump", "bl1", "bl2")}
        # iout's move for a part NUDGE of a limb's current, the load's beta lowered by as much
        limb_slope = [np.abs(self.profile({diode: (0.0, -NUDGE)}, dv=levels)["iout"] - table["iout"]) / NUDGE
                      for diode in ("PLB1", "PLB2")]
        gate_seconds = SETTLE_TAUS * capacitance["nbump"] / self._gm("NBF", float(table["ifollow"][0]))

        def lag(tau, excursion, band):
            """Seconds until a lag of excursion, decaying with tau, lies within band."""
            return tau * math.log(excursion / band) if excursion > band else 0.0

        found = []
        for first, last in zip(pattern, pattern[1:]):
            if abs(last - first) != 2:
                continue
            a, b = at[first], at[last]
            start, end = HALF_STEP * first, HALF_STEP * last
            change = float(table["iout"][b] - table["iout"][a])
            if abs(change) < MODEL_COUNTED * centre:
                found.append((start, end, None, None, change))
                continue
            band = SETTLE_BAND * abs(change)
            before, after = float(bump_current[a]), float(bump_current[b])
            excursion = abs((before - after) / before) * after * float(slope[b])
            tau = self.time_constant("nbd", "NDB", after, "NBF")
            drain = max((lag(tau, excursion, band), "nbd"), (gate_seconds, "nbump"))
            load = (0.0, "bl1")
            for k, (node, diode) in enumerate((("bl1", "PLB1"), ("bl2", "PLB2"))):
                first_limb, last_limb = float(table["limbs"][k][a]), float(table["limbs"][k][b])
                excursion = abs((first_limb - last_limb) / first_limb) * float(limb_slope[k][b])
                load = max(load, (lag(capacitance[node] / self._gm(diode, last_limb), excursion, band), node))
            slowest = max(drain, load)
            found.append((start, end, slowest[0], slowest[1], change))
        return found

    def settling(self):
        """(seconds to settle within 1 %, node, (from V, to V)) of the slowest step of the step bench."""
        slowest = max((step for step in self.step_settling() if step[2] is not None), key=lambda step: step[2])
        return slowest[2], slowest[3], slowest[:2]

    # The output must fall through every step of the step bench, away from the
    # centre. A step that straddles the surround minimum changes iout by little, and
    # settling to 1 % of a change near zero takes far longer than the node's time
    # constant suggests; its sign also flips between the corners.
    def falls(self):
        """(nA, ...) the fall of iout from each step level of dV to the next, outwards."""
        iout = self.profile(dv=np.array(STEP_LEVELS))["iout"]
        return tuple(float(value) for value in 1e9 * (iout[:-1] - iout[1:]))

    # inversion levels
    def inversion(self):
        """{group: largest inversion coefficient} of the bump's loads and the comparator's diodes."""
        table = self.profile(dv=np.array([0.0]))
        load = self.devices["PLB1"]
        comp = self.devices["NDB"]
        return {"loads": float(np.max(table["limbs"][0]) / load["ispec"]),
                "comparator": float(np.max(table["ibump"]) / comp["ispec"])}


def build(sizes, condition, fits, vdc=None):
    """The model of a sized cosine cell at one corner from the device fits {model name: fit record}."""
    try:
        found, sigma, entries = circuit.fitted(devices(sizes), condition, fits)
    except circuit.CircuitError as error:
        raise CosineError(str(error)) from None
    return Model(sizes, condition, found, entries, sigma, vc=condition.vcm, vdc=vdc)


# ------------------------------------------------------------------------------
# Mismatch budget on the model
# ------------------------------------------------------------------------------

# devices whose mismatch moves no figure: the DC leg only sets the DC level, and the
# follower and its sink sit inside the bump diode's loop
SILENT = ("NDC", "PDC", "PDO", "NBF", "NBS")
BUDGET_FIGURES = ("r", "centre_na", "fwhm_mv", "surround_na", "surround_pct", "peak_mv")


def sensitivities(model):
    """{device: {figure: (change per volt of VT, change per unit of beta)}}, central differences at
    one sigma, as the ngspice budget shifts them."""
    def figures(shift):
        found = model.figures(shift)
        return {figure: found[figure] for figure in BUDGET_FIGURES}

    return model.slopes(figures, [name for name in model.devices if name not in SILENT])


def model_budget(model, nominal, slopes):
    """A budget.Budget of the model at its corner, from sensitivities and the model's sigmas."""
    terms = {figure: {} for figure in BUDGET_FIGURES}
    devices = []
    for name, by_figure in slopes.items():
        vt_sigma, beta_sigma = model.sigma[name]
        entry = model.entries[name]
        devices.append(budget.Device(name, entry["model"], entry["w"] * entry["l"], vt_sigma, beta_sigma))
        for figure in BUDGET_FIGURES:
            vt, beta = by_figure[figure]
            terms[figure][name] = (vt * vt_sigma, beta * beta_sigma)
    return budget.Budget(model.condition.name, nominal, devices, terms)


# The replica's pair sits at balance, where a VT step between its two devices
# lowers Iref at second order and so has no linear term; it is taken apart at
# plus and minus the budget's spread of that step.
REPLICA_PAIR = ("NRP1", "NRP2")


def replica_pair_shift(model, nominal, spread=budget.SPREAD):
    """{figure: (least change, greatest change)} of the budget figures with the replica pair's VT step at -+ spread sigma."""
    step = spread * math.hypot(*(model.sigma[name][0] for name in REPLICA_PAIR))
    moved = [model.figures({REPLICA_PAIR[0]: (sign * step, 0.0)}) for sign in (-1, 1)]
    return {figure: (min(0.0, *(one[figure] - nominal[figure] for one in moved)),
                     max(0.0, *(one[figure] - nominal[figure] for one in moved))) for figure in BUDGET_FIGURES}


def offset(found_budget):
    """abs(mean) + 3 sigma of the peak position (mV)."""
    return abs(found_budget.nominal["peak_mv"]) + 3 * found_budget.sigma("peak_mv")


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# the variables of the search and their bounds (um)
VARIABLES = ("pair_w", "pair_l", "tail_w", "tail_l", "unit_w", "unit_l", "ref_w", "ref_l", "comp_w", "comp_l",
             "rpair_l", "steer_w", "steer_l")
LEAST     = (0.3, 1.0, 0.3, 1.0, 0.3, 1.0, 0.3, 1.0, 0.3, 1.0, 1.0, 0.3, 1.0)
MOST      = (12.0, 10.0, 12.0, 10.0, 12.0, 10.0, 12.0, 10.0, 12.0, 10.0, 10.0, 12.0, 10.0)
START     = Sizes(pair_w=0.3, pair_l=5.0, tail_w=0.3, tail_l=8.0, unit_w=1.5, unit_l=1.5, ref_w=1.0, ref_l=4.28,
                  comp_w=5.6, comp_l=5.6, rpair_l=6.0)

# Margins on the model's nominal figures, from its run against ngspice on the first
# start point, where it read the centre peak 4 to 5 % high and the centre lobe up to
# 4 % narrow. The sigmas are the model's own, with no scale: 400 samples of the
# schematic at slow_cold put each inside its 90 % interval.
CENTRE_MARGIN = 0.06
FWHM_MARGIN   = 0.05
OFFSET_MARGIN = 0.15
SETTLE_MARGIN = 0.20       # the model's settling against its error on the slowest steps (nemora_cosine, section 7.3)
WEAK_IC       = 0.5        # the bump's loads at their largest current

# Every mismatch sample must hold the centre peak, width and surround rows: the 40
# of signoff's run and the 120 of a fresh draw. At 3 sigma a row misses in 1.3e-3
# of the samples and holds all 160 with a chance of 81 %, so the bounds lie at the
# spread where that chance is 90 %, 3.21 sigma. The peak offset is a statistic of
# the draw, abs(mean) + 3 sigma, and stays at 3.
SAMPLES_HELD  = 160
HELD_CHANCE   = 0.90
SAMPLE_SPREAD = round(float(stats.norm.isf(1 - HELD_CHANCE ** (1 / SAMPLES_HELD))), 2)
LAW_TOLERANCE = 0.10       # the centre peak and the surround against the comparator law
STEP_FALL     = 0.2        # nA, least fall of iout through each step of the step bench

OUTER       = 12           # most relinearisations of the mismatch terms
TRUST       = 0.25         # largest move of a pass, in ln of a size
SETTLED     = 0.005        # a pass that changes the area by less ends the search
SLACK       = 0.01         # least margin inside the search, for the rounding onto the grid


class SizeError(Exception):
    """A target that the devices cannot meet."""


@dataclass
class Target:
    s_bump: float = 0.5
    s_bias: float = 0.48
    ib:     float = 100e-9
    arrangements: tuple = None     # the layout arrangements that the search may draw, or all

    def command(self):
        return f"nemora size cosine --s-bump {self.s_bump:g} --s-bias {self.s_bias:g}" + \
            ("" if abs(self.ib - 100e-9) < 1e-15 else f" --ib {bump.si(self.ib)}") + \
            ("" if self.arrangements is None else f" --arrangements '{';'.join(self.arrangements)}'")

    @property
    def ratio(self):
        return self.s_bias / self.s_bump


@dataclass
class Corner:
    """Model figures of one sized cell at one corner, with its budget."""
    name:      str
    nominal:   dict
    budget:    budget.Budget
    bounds:    dict              # figure: (low, high) at -+ the spread in sigmas
    offset:    float             # mV
    settle:    tuple             # (s, node, (from V, to V)) of the slowest step
    inversion: dict
    falls:     tuple             # nA, the fall of iout through each step of the step bench, away from the centre
    law:       dict              # the centre peak and the surround over the comparator law's, less one


# ------------------------------------------------------------------------------
# Figures of a point
# ------------------------------------------------------------------------------

# A bound is the figure at the point of the mismatch space, in sigmas of each
# device, where the linear budget puts it the spread in sigmas from its nominal. A
# figure that is linear in the mismatch gives nominal -+ the spread there, and one
# that bends, such as the surround, whose samples lie log-normal, gives its own
# value at that point.

# the bounds that a row holds, taken at their worst point; the others are linear
BOUNDED = {("centre_na", -1), ("fwhm_mv", -1), ("fwhm_mv", 1), ("surround_pct", -1), ("surround_na", 1)}


def worst_point(model, found_budget, figure, side, spread=budget.SPREAD):
    """The figure at the point spread sigmas from the nominal along its budget's gradient, to one side (-1 or 1)."""
    sigma = found_budget.sigma(figure)
    if not sigma > 0:
        return found_budget.nominal[figure]
    shift = {}
    for name, (vt, beta) in found_budget.terms[figure].items():
        vt_sigma, beta_sigma = model.sigma[name]
        shift[name] = (side * spread * vt / sigma * vt_sigma, side * spread * beta / sigma * beta_sigma)
    try:
        return model.figures(shift)[figure]
    except CosineError:
        # the centre lobe has vanished at that point, and with it the lobe's figures
        return 0.0


def law(figures):
    """The centre peak and the surround over their values by the comparator law, less one, from the bump's peak and r.

    With matched subthreshold slopes, Iout - Idc = Ibump (Ibump - Iref) / (Ibump + Iref)
    has its peak Ipk (1 - r) / (1 + r) and its deepest surround (3 - 2 sqrt(2)) r Ipk,
    where Ibump = (sqrt(2) - 1) Iref."""
    peak, r = figures["bump_na"], figures["r"]
    if not peak > 0 or not 0 < r < 1:
        raise CosineError(f"the comparator law needs a bump peak above zero and r between 0 and 1, not "
                          f"{peak:.4g} nA and {r:.4g}")
    centre = peak * (1 - r) / (1 + r)
    surround = (3 - 2 * math.sqrt(2)) * r * peak
    return {"centre": figures["centre_na"] / centre - 1, "surround": figures["surround_na"] / surround - 1}


def corner_figures(sizes, condition, fits, slopes=None, spread=SAMPLE_SPREAD):
    """The figures of one corner; slopes are the mismatch sensitivities, computed here when not given. The
    bounds lie spread sigmas from the nominal."""
    model = build(sizes, condition, fits)
    nominal = model.figures()
    if nominal["centre_na"] <= 0:
        raise CosineError(f"the centre lobe has vanished at {condition.name} ({nominal['centre_na']:.3g} nA)")
    slopes = sensitivities(model) if slopes is None else slopes
    found = model_budget(model, nominal, slopes)

    # The replica pair's change at the spread is itself a bound of a term independent
    # of the others, so it adds to their spread in squares.
    pair = replica_pair_shift(model, nominal, spread)
    bounds = {}
    for figure in ("centre_na", "fwhm_mv", "surround_na", "surround_pct", "r", "peak_mv"):
        middle, linear = nominal[figure], spread * found.sigma(figure)
        low, high = ((worst_point(model, found, figure, side, spread) if (figure, side) in BOUNDED
                      else middle + side * linear) for side in (-1, 1))
        bounds[figure] = (middle - math.hypot(max(middle - low, 0.0), pair[figure][0]),
                          middle + math.hypot(max(high - middle, 0.0), pair[figure][1]))
    return Corner(condition.name, nominal, found, bounds, offset(found), model.settling(), model.inversion(),
                  model.falls(), law(nominal))


def margins(corners, rows):
    """Each constraint as a margin, in units of its limit, that is zero or more when it is met."""
    supply = spec.limit(rows, "supply_current", "max")
    fwhm_low, fwhm_high = spec.limit(rows, "fwhm_mismatch", "min"), spec.limit(rows, "fwhm_mismatch", "max")
    centre = spec.limit(rows, "centre_peak_mismatch", "min")
    surround = spec.limit(rows, "surround_mismatch", "min")
    peak_offset = spec.limit(rows, "peak_offset", "max")
    settle = spec.limit(rows, "settling", "max")
    found = {}
    for one in corners:
        bounds = one.bounds
        found[f"supply_current_{one.name}"] = (supply - one.nominal["idd_ua"]) / supply
        found[f"fwhm_low_{one.name}"] = (bounds["fwhm_mv"][0] - fwhm_low * (1 + FWHM_MARGIN)) / fwhm_low
        found[f"fwhm_high_{one.name}"] = (fwhm_high / (1 + FWHM_MARGIN) - bounds["fwhm_mv"][1]) / fwhm_low
        found[f"centre_peak_{one.name}"] = (bounds["centre_na"][0] - centre * (1 + CENTRE_MARGIN)) / centre
        found[f"surround_{one.name}"] = (bounds["surround_pct"][0] - surround) / surround
        found[f"peak_offset_{one.name}"] = (peak_offset / (1 + OFFSET_MARGIN) - one.offset) / peak_offset
        found[f"settling_{one.name}"] = (settle * (1 - SETTLE_MARGIN) - 1e6 * one.settle[0]) / settle
        found[f"weak_loads_{one.name}"] = (WEAK_IC - one.inversion["loads"]) / WEAK_IC
        for part in ("centre", "surround"):
            found[f"law_{part}_{one.name}"] = (LAW_TOLERANCE - abs(one.law[part])) / LAW_TOLERANCE
        found[f"dc_level_{one.name}"] = (one.nominal["idc_na"] - bounds["surround_na"][1]) / one.nominal["idc_na"]
        found[f"step_fall_{one.name}"] = (min(one.falls) - STEP_FALL) / STEP_FALL
    return found


def evaluate(sizes, conditions, fits, rows, slopes=None):
    """(Corner of every condition, margins); slopes {corner: sensitivities} are computed afresh when not given."""
    corners = [corner_figures(sizes, condition, fits, None if slopes is None else slopes[condition.name])
               for condition in conditions]
    return corners, margins(corners, rows)


def corner_slopes(sizes, conditions, fits):
    return {condition.name: sensitivities(build(sizes, condition, fits)) for condition in conditions}


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

def design(sizes, arrangement, command="nemora size cosine", ib=100e-9, extra=None):
    return records.from_raw(record(sizes, command, extra, ib, arrangement), RECORD)


def area(sizes, arrangement):
    """The drawn bounding box (um2) of the layout that `nemora layout` would draw."""
    return plans.drawn_area(design(sizes, arrangement))


def check_arrangements(names, error=None):
    """Refuses, with error (default SizeError), a name that is no arrangement."""
    if unknown := [name for name in names if name not in ARRANGEMENTS]:
        raise (error or SizeError)(f"no arrangement named {', '.join(unknown)}; the arrangements are "
                                   f"{', '.join(ARRANGEMENTS)}")


def best_arrangement(sizes, names=None):
    """(arrangement, um2) of least drawn box among the named arrangements, or all of them."""
    names = list(ARRANGEMENTS) if names is None else list(names)
    check_arrangements(names)
    try:
        return plans.least_box({name: design(sizes, name) for name in names})
    except plans.LayoutError as error:
        raise SizeError(str(error)) from None


# ------------------------------------------------------------------------------
# Ratio report
# ------------------------------------------------------------------------------

def at_ratio(sizes, target, fits, condition):
    """The sizes with the replica's unit at the bump's finger width and the length at which r, the replica's current
    over the bump's at its peak with half the trim counted in, is S_bias / S_bump at the condition.

    The drawn W/L of a unit of another length or width than the bump's does not give
    its current ratio, so the given ratio is taken as the current ratio it stands for."""
    def excess(length):
        return build(replace(sizes, ref_w=sizes.unit_w, ref_l=length), condition, fits).figures()["r"] - target.ratio

    low, high = LEAST[VARIABLES.index("ref_l")], MOST[VARIABLES.index("ref_l")]
    try:
        ends = excess(low), excess(high)
        if not ends[0] > 0 > ends[1]:
            raise SizeError(f"no replica length from {low:g} to {high:g} um gives r = {target.ratio:.3g} at "
                            f"{condition.name} (r - ratio {ends[0]:+.3g} and {ends[1]:+.3g})")
        length = optimize.brentq(excess, low, high, xtol=1e-4)
    except CosineError as error:
        raise SizeError(f"the replica at r = {target.ratio:.3g}: {error}") from None
    return replace(sizes, ref_w=sizes.unit_w, ref_l=round(length, 4))


@dataclass
class RatioCase:
    corner:   str
    nominal:  dict
    vanished: float     # share of mismatch samples without a centre lobe
    broken:   list


def ratio_report(target, fits, conditions, limits=spec.LIMITS):
    """The model's figures at the given S_bias / S_bump on the start sizes, at every corner."""
    rows = spec.rows(limits)
    load_ng, corr_ng = bump.fingers(target.s_bump)
    sizes = at_ratio(replace(START, load_ng=load_ng, corr_ng=corr_ng), target, fits, conditions[0])
    cases = []
    for condition in conditions:
        model = build(sizes, condition, fits)
        nominal = model.figures()
        if nominal["centre_na"] <= 0:
            cases.append(RatioCase(condition.name, nominal, 1.0, ["centre_peak", "fwhm", "centre_peak_mismatch",
                                                                   "fwhm_mismatch", "surround_mismatch"]))
            continue
        found = model_budget(model, nominal, sensitivities(model))
        sigma = found.sigma("centre_na")
        vanished = float(stats.norm.cdf(-nominal["centre_na"] / sigma)) if sigma > 0 else 0.0
        checks = {"centre_peak": nominal["centre_na"] >= spec.limit(rows, "centre_peak", "min"),
                  "fwhm": spec.limit(rows, "fwhm", "min") <= nominal["fwhm_mv"] <= spec.limit(rows, "fwhm", "max"),
                  "surround": nominal["surround_pct"] >= spec.limit(rows, "surround", "min"),
                  "supply_current": nominal["idd_ua"] <= spec.limit(rows, "supply_current", "max")}
        centre_low = nominal["centre_na"] - budget.SPREAD * sigma
        fwhm_sigma = found.sigma("fwhm_mv")
        checks["centre_peak_mismatch"] = centre_low >= spec.limit(rows, "centre_peak_mismatch", "min")
        checks["fwhm_mismatch"] = (spec.limit(rows, "fwhm_mismatch", "min") <= nominal["fwhm_mv"] - budget.SPREAD * fwhm_sigma
                                   and nominal["fwhm_mv"] + budget.SPREAD * fwhm_sigma <= spec.limit(rows, "fwhm_mismatch", "max"))
        try:
            checks["surround_mismatch"] = found.ratio_bound(-1) >= spec.limit(rows, "surround_mismatch", "min")
        except budget.BudgetError:
            checks["surround_mismatch"] = False
        wrong = [name for name, passed in checks.items() if not passed]
        cases.append(RatioCase(condition.name, nominal, vanished, wrong))
    return sizes, cases


def ratio_lines(target, sizes, cases):
    lines = [f"the given ratio S_bias / S_bump = {target.s_bias:g} / {target.s_bump:g} = {target.ratio:.3g} "
             f"as r on the start sizes (replica unit {sizes.ref_w:g}/{sizes.ref_l:g} um):",
             f"  {'corner':10} {'centre nA':>10} {'fwhm mV':>8} {'surround %':>11} {'no lobe':>8}  rows broken"]
    for case in cases:
        f = case.nominal
        if 1e-9 * f["centre_na"] < LEAST_CHANGE:
            shape = f"{'no centre lobe':>31}"
        else:
            shape = f"{f['centre_na']:10.3f} {f['fwhm_mv']:8.1f} {f['surround_pct']:11.1f}"
        lines.append(f"  {case.corner:10} {shape} {100 * case.vanished:7.1f}%  {', '.join(case.broken) or 'none'}")
    failing = sorted({name for case in cases for name in case.broken})
    lines.append(f"  the ratio {target.ratio:.3g} " + (f"FAILS {', '.join(failing)}; r is recomputed by the search"
                                                     if failing else "meets every row; r is still recomputed by the search"))
    return lines


# ------------------------------------------------------------------------------
# Starts and roundings
# ------------------------------------------------------------------------------

# The search is local, and the box is its widest row times its rows and channels,
# so each start ends at another corner of that maximum. The starts differ in the
# lengths of the pair and the unit and in the comparator's aspect, which set the
# widths of the pair, bump and comparator rows, and in the fingers of the replica's
# fixed stacks against the trim's one, which set the trim's share of the replica
# current and the width of the replica row.
STARTS = {
    "first cut":                   START,
    "short unit":                  replace(START, unit_w=2.4, unit_l=1.0, ref_l=1.82, comp_w=7.0, comp_l=4.5),
    "short unit, wide tail":       replace(START, tail_w=0.5, tail_l=6.0, unit_w=2.4, unit_l=1.0, ref_l=1.82, comp_w=9.0,
                                           comp_l=3.5),
    "wide unit, short comparator": replace(START, pair_l=6.2, tail_l=8.5, unit_w=2.4, unit_l=1.12, ref_l=2.09, comp_w=9.0,
                                           comp_l=3.6),
    "widest unit":                 replace(START, pair_l=6.5, tail_l=8.5, unit_w=2.8, unit_l=1.0, ref_l=1.62, comp_w=7.0,
                                           comp_l=4.4),
    "long pair":                   replace(START, pair_l=9.0, tail_l=8.5, unit_w=3.0, unit_l=1.1, ref_l=1.73, comp_w=6.0,
                                           comp_l=4.0),
    "long pair, widest unit":      replace(START, pair_w=0.35, pair_l=8.0, tail_l=9.0, unit_w=3.2, unit_l=1.0, ref_l=1.47,
                                           comp_w=6.5, comp_l=3.8),
    # the end of "wide unit, short comparator" with a wider, shorter comparator
    "wide unit, short comparator, refined": replace(START, pair_l=7.99, tail_w=0.31, tail_l=9.59, unit_w=3.15, unit_l=1.0,
                                                    ref_w=0.74, ref_l=1.33, comp_w=7.0, comp_l=4.0, rpair_l=5.95,
                                                    steer_w=0.85, steer_l=1.12),
    "long pair, three fixed fingers": replace(START, pair_l=9.0, tail_l=8.5, unit_w=3.0, unit_l=1.1, ref_l=2.28, comp_w=6.0,
                                              comp_l=4.0, ref_ng=3),
    "long pair, four fixed fingers":  replace(START, pair_l=9.0, tail_l=8.5, unit_w=3.0, unit_l=1.1, ref_l=2.82, comp_w=6.0,
                                              comp_l=4.0, ref_ng=4),
    # the cell that the row layout landed, redrawn with the comparator in two fingers
    "landed on rows":              replace(START, pair_w=0.3, pair_l=8.03, tail_w=0.31, tail_l=9.27, unit_w=3.32, unit_l=1.0,
                                           ref_w=0.74, ref_l=1.28, comp_w=6.82, comp_l=4.07, rpair_l=5.44, steer_w=0.82,
                                           steer_l=1.25),
}

REF_L_STEPS = (0, 1, -1, 2, -2)     # grid steps of the replica's length tried beside a rounding
UP = {"nearest": (), "matched up": ("tail_w", "tail_l", "comp_w", "comp_l"), "all up": VARIABLES}


def on_grid(x, rounding):
    """The point on the 0.01 um grid, the sizes named by the rounding rounded up and the others to the nearest."""
    values = []
    for name, value, least, most in zip(VARIABLES, np.exp(x), LEAST, MOST):
        steps = math.ceil(value / bump.GRID - 1e-9) if name in UP[rounding] else round(value / bump.GRID)
        values.append(min(max(steps * bump.GRID, least), most))
    return np.log(values)


# ------------------------------------------------------------------------------
# Stretch row
# ------------------------------------------------------------------------------

VDC_SWING = 0.3     # V about the corner's vdc, as the asym bench


def vdc_asymmetry(sizes, condition, fits):
    """The surround-to-peak ratio at vdc = vc + 0.3 V over the ratio at vc - 0.3 V, on the model."""
    high = build(sizes, condition, fits, vdc=condition.vdc + VDC_SWING).figures()
    low = build(sizes, condition, fits, vdc=condition.vdc - VDC_SWING).figures()
    if not low["surround_pct"] > 0:
        raise SizeError(f"the surround at the low vdc is {low['surround_pct']:.3g} % at {condition.name}, so there is no ratio")
    return high["surround_pct"] / low["surround_pct"]


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def _round(value, digits=4):
    return float(f"{float(value):.{digits}g}")


def predicted(result, conditions, fits):
    """{corner: {figure: value}} of the model at every corner, with the budget's bounds at the samples' spread."""
    found = {}
    for one, condition in zip(result.corners, conditions):
        f, b = one.nominal, one.bounds
        found[one.name] = {
            "supply_current_ua": _round(f["idd_ua"]), "r": _round(f["r"]),
            "centre_na": _round(f["centre_na"]), "centre_low_na": _round(b["centre_na"][0]),
            "fwhm_mv": _round(f["fwhm_mv"]), "fwhm_low_mv": _round(b["fwhm_mv"][0]), "fwhm_high_mv": _round(b["fwhm_mv"][1]),
            "surround_pct": _round(f["surround_pct"]), "surround_low_pct": _round(b["surround_pct"][0]),
            "surround_na": _round(f["surround_na"]), "peak_offset_mv": _round(one.offset),
            "settling_us": _round(1e6 * one.settle[0]), "slowest_node": one.settle[1],
            "slowest_step_mv": [round(1e3 * level) for level in one.settle[2]],
            "dc_level_na": _round(f["idc_na"]), "vdc_asymmetry": _round(vdc_asymmetry(result.sizes, condition, fits)),
            "load_ic": _round(one.inversion["loads"], 3), "comparator_ic": _round(one.inversion["comparator"], 3),
            "law_centre_pct": _round(100 * one.law["centre"], 3), "law_surround_pct": _round(100 * one.law["surround"], 3)}
    return found


def extra(target, result, report, prediction):
    return {
        "targets":       {"s_bump": target.s_bump, "s_bias": target.s_bias, "ib_na": round(1e9 * target.ib, 6),
                          "centre_margin": CENTRE_MARGIN, "fwhm_margin": FWHM_MARGIN, "offset_margin": OFFSET_MARGIN,
                          "settle_margin": SETTLE_MARGIN, "spread_sigma": SAMPLE_SPREAD, "weak_ic": WEAK_IC, "law_tolerance": LAW_TOLERANCE},
        "given_ratio":   {case.corner: {"r": _round(target.ratio), "centre_na": _round(case.nominal["centre_na"]),
                                        "fwhm_mv": _round(case.nominal["fwhm_mv"]),
                                        "no_lobe_pct": _round(100 * case.vanished), "rows_broken": case.broken}
                          for case in report},
        "area_estimate_um2": round(result.area, 2),
        "predicted":     prediction,
    }


def write(target, result, report, prediction, root):
    """The cell's views under root; every text is made before any is written."""
    from . import datasheet, views

    command = target.command()
    raw = record(result.sizes, command, extra(target, result, report, prediction), target.ib, result.arrangement)

    def sheet(design, folder, command, project):
        return datasheet.cosine_text(design, prediction, folder, command, project=project)

    return views.write(CELL_MODEL, raw, command, sheet, root)


def rewrite(root, path=RECORD):
    """The views of a sized cell written again from its record under root, as its sizing wrote them."""
    from . import datasheet, views

    design = records.load(path)
    command, prediction = design.raw.get("sized_by"), design.raw.get("predicted")
    if not command or not isinstance(prediction, dict):
        raise CosineError(f"{path} holds no sizing command or no predicted figures, so its views cannot be written "
                          "again; size the cell with `nemora size cosine`")

    def sheet(design, folder, command, project):
        return datasheet.cosine_text(design, prediction, folder, command, project=project)

    return views.write(CELL_MODEL, design.raw, command, sheet, root)


def lines(target, result, prediction):
    """The sizes and the model's figures, as printed by the command."""
    z = result.sizes
    out = [f"{target.command()}: r = {prediction['typical']['r']:.3f} at tt, layout {result.area:.1f} um2 "
           f"({result.arrangement})",
           f"  pair NIN1/NIN2            {z.pair_w:g}/{z.pair_l:g} um",
           f"  bias NBIAS/NTAIL*/NDC     {z.tail_w:g}/{z.tail_l:g} um",
           f"  loads PLB*/PLR*           {z.load_ng} fingers of {z.unit_w:g}/{z.unit_l:g} um",
           f"  bump correlators PB*      {z.corr_ng} finger of {z.unit_w:g}/{z.unit_l:g} um, two stacks swapped, twice",
           f"  replica stacks PRM*       {z.ref_ng} fingers of {z.ref_w:g}/{z.ref_l:g} um",
           f"  trim stacks PRT*          {z.trim_ng} finger of the same unit, steered by PSTC/PSTD {z.steer_w:g}/{z.steer_l:g} um",
           f"  comparator ND*/NC*        {z.comp_w:g}/{z.comp_l:g} um",
           f"  replica pair NRP1/NRP2    {z.rpair_w:g}/{z.rpair_l:g} um",
           f"  DC leg PDC/PDO            {z.dc_ng} fingers and 1 finger of {z.dc_w:g}/{z.dc_l:g} um",
           f"  {'corner':10} {'idd uA':>7} {'r':>6} {'centre nA':>16} {'fwhm mV':>20} {'surround %':>16} "
           f"{'offset mV':>10} {'settle us':>10} {'asym':>6}"]
    for name, f in prediction.items():
        out.append(f"  {name:10} {f['supply_current_ua']:7.3f} {f['r']:6.3f} {f['centre_na']:7.2f} (>{f['centre_low_na']:6.2f}) "
                   f"{f['fwhm_mv']:6.1f} ({f['fwhm_low_mv']:5.1f}-{f['fwhm_high_mv']:5.1f}) {f['surround_pct']:6.1f} "
                   f"(>{f['surround_low_pct']:6.2f}) {f['peak_offset_mv']:10.1f} {f['settling_us']:10.1f} "
                   f"{f['vdc_asymmetry']:6.2f}")
    out.append(f"  (values in parentheses are the budget's {SAMPLE_SPREAD:g} sigma bounds on the model)")
    return out


# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------

# the profile bench's sources, as symbols of xschem's devices library
TESTBENCH_SOURCES = (
    Source("vsource", "Vsup",  r"\{vdd\}",  "supply", "0"),
    Source("ammeter", "Vidd",  None,        "supply", "vdd"),
    Source("vsource", "Vss",   "0",         "vss",    "0"),
    Source("isource", "Ibias", r"\{iref\}", "0",      "ibias"),
    Source("vsource", "Vc",    r"\{vcm\}",  "vc",     "0"),
    Source("vsource", "Vdc",   r"\{vdc\}",  "vdc",    "0"),
    Source("vsource", "Vdv",   r'"PWL(0 -0.6 \{hold\} -0.6 \{hold+ramp\} 0.6)"', "dv", "0"),
    Source("vsource", "Vcm",   r"\{vcm\}",  "cm",     "0"),
    Source("vcvs",    "Ep",    "0.5",       "in_p",   "cm", ("dv", "0")),
    Source("vcvs",    "En",    "-0.5",      "in_n",   "cm", ("dv", "0")),
    Source("ammeter", "Vmeas", None,        "iout",   "iread"),
    Source("vsource", "Vout",  r"\{vout\}", "iread",  "0"),
)

TESTBENCH_MODELS = r"""* kit models at the typical corner
.lib $::MODELS_NGSPICE/cornerMOShv.lib mos_tt
"""

# A slow ramp rather than a DC sweep, as in signoff's profile bench, because gmin
# stepping leaves wrong points at nA levels under mismatch.
TESTBENCH_CODE = r"""* the levels of the specification's typical corner
.temp 27
.param vdd=3.3 vcm=1.65 vdc=1.65 vout=1.65 iref=100n
.param hold=2m ramp=24m

.option reltol=1e-5 abstol=1e-15 method=gear
.tran \{ramp/1200\} \{hold+ramp\} 0 \{ramp/1200\}

.control
set wr_singlescale
set wr_vecnames
run
let dv   = v(dv)
let iout = i(vmeas)
let idd  = i(vidd)
wrdata nemora_cosine_tb.dat dv iout idd
.endc
"""


# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------

BENCH = Path("benches/profile.sp")


def figures_of(profile):
    """The three checked figures of a profile's figures."""
    depth = max(profile["surround_left_na"], profile["surround_right_na"])
    return {"fwhm": profile["fwhm_mv"], "centre": profile["centre_na"], "depth": depth}


# ------------------------------------------------------------------------------
# The cell
# ------------------------------------------------------------------------------

class Cell(search.Boxed):
    """The cosine cell as the search, the prediction check and the writers see it."""
    NAME      = "cosine"
    CELL      = CELL
    RECORD    = RECORD
    TESTBENCH = (TESTBENCH_SOURCES, TESTBENCH_MODELS, TESTBENCH_CODE)
    errors = (CosineError, budget.BudgetError, ValueError, ZeroDivisionError, FloatingPointError)
    failures = (SizeError, bump.SizeError, spec.SpecError, plans.LayoutError)

    plan = search.Plan(variables=VARIABLES, least=LEAST, most=MOST, iterations=300, step=0.1, tolerance=1e-4,
                       passes=OUTER, trust=TRUST, settled=SETTLED, slack=SLACK)

    # search
    def check(self, target, fits, conditions):
        if not target.ib > 0:
            raise SizeError(f"the tail current must be above zero, not {target.ib:g} A")
        bump.fingers(target.s_bump)

    def starts(self, target):
        return STARTS

    def point(self, sizes):
        return np.log([getattr(sizes, name) for name in self.plan.variables])

    def sizes_at(self, x, target, start):
        """The sizes at a point of the search, with the finger counts of start other than the bump's."""
        values = dict(zip(self.plan.variables, (round(float(value), 6) for value in np.exp(x))))
        load_ng, corr_ng = bump.fingers(target.s_bump)
        return replace(start, **values, load_ng=load_ng, corr_ng=corr_ng)

    def count(self, conditions):
        return 12 * len(conditions)

    def hold(self, sizes, target, fits, conditions, rows):
        """The mismatch slopes of every corner, and the area estimate of the arrangement of least drawn area."""
        return self.held(corner_slopes(sizes, conditions, fits), sizes)

    def margins(self, sizes, target, fits, conditions, rows, held=None):
        return evaluate(sizes, conditions, fits, rows, None if held is None else held.slopes)[1]

    def failed_note(self, target):
        return ""

    def candidates(self, x, target, start):
        """The point on the grid: the nearest rounding first, then the comparator and the
        bias mirror rounded up, then every size up.

        One grid step of the replica's length moves r by up to 1 %, which the slack
        does not always cover, so each rounding also tries its neighbours in that length."""
        for rounding in ("nearest", "matched up", "all up"):
            rounded = self.sizes_at(on_grid(x, rounding), target, start)
            for steps in REF_L_STEPS:
                yield replace(rounded, ref_l=round(rounded.ref_l + steps * bump.GRID, 4))

    def finish(self, sizes, target, fits, conditions, rows, margins):
        corners, _ = evaluate(sizes, conditions, fits, rows)
        arrangement, drawn = self.best_arrangement(sizes)
        return search.Result(sizes, corners, drawn, arrangement, margins)

    # layout: the search holds the arrangements named, or all of them
    arrangements = None
    design       = staticmethod(design)

    def best_arrangement(self, sizes):
        return best_arrangement(sizes, self.arrangements)

    # prediction: figure: (unit, scale to the unit)
    FIGURES = {"fwhm": ("mV", 1), "centre": ("nA", 1), "depth": ("nA", 1)}

    def cases(self, design):
        return [("sized cosine", None, sizes_of(design), None)]

    def model_figures(self, sizes, condition, fits):
        return figures_of(build(sizes, condition, fits).figures())

    def simulate(self, cells, condition, folder):
        try:
            corner, params = spec.levels(condition)
            run = sim.run(sim.body(BENCH), [cells], corner, params, folder=folder)
            table = measure.read_table(run.folder / measure.PROFILE_FILE, measure.PROFILE_COLUMNS)
            return figures_of(measure.profile_figures(table))
        except (spec.SpecError, measure.MeasureError) as error:
            raise PredictError(str(error)) from None


CELL_MODEL = Cell()


def size(target, fits, conditions, rows, log=None, jobs=1, names=None, arrangements=None):
    """The least-area sizes over the starts that meet every constraint on the model, one process a start, each
    drawn in the arrangement of least box among those named (default all); returns a search.Result."""
    cell = CELL_MODEL
    if arrangements is not None:
        check_arrangements(arrangements)
        cell = Cell()
        cell.arrangements = tuple(arrangements)
    return search.starts(cell, target, fits, conditions, rows, log, jobs, names)
