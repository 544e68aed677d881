# ------------------------------------------------------------------------------
# levers.py : area levers of the cosine cell, priced and measured
# ------------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

from . import budget, calibrate, char, cosine, mc, record as records, search, spec

OUT      = Path("build/levers")
SAMPLES  = 40
SEED     = 5001
CORNERS  = ("typical", "slow_cold", "fast_hot")

# the bias lever's mirror outputs, repeated, and the sizes scaled with it
BIAS_OUTPUTS = ("NTAILB", "NTAILR", "NDC")


class LeverError(Exception):
    """A lever that cannot be priced or measured."""


# ------------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------------

@dataclass
class Lever:
    name:   str
    sizes:  object          # cosine.Sizes of the candidate
    bias:   int = 1         # copies of each mirror output, the bias lever's factor
    about:  str = ""


def comparator(sizes, area, aspect):
    """The comparator's devices at area times their area and aspect times their W/L."""
    w = sizes.comp_w * math.sqrt(area * aspect)
    l = sizes.comp_l * math.sqrt(area / aspect)
    return replace(sizes, comp_w=round(w, 2), comp_l=round(l, 2))


def candidates(sizes):
    """The levers of the study on a record's sizes, the record itself first."""
    return [
        Lever("record", sizes, about="the record as sized"),
        Lever("comparator area 1/2", comparator(sizes, 0.5, 1.0), about="W and L of the six comparator devices "
              "scaled alike, W/L kept"),
        Lever("comparator area 1/4", comparator(sizes, 0.25, 1.0), about="the same at a quarter of the area"),
        Lever("comparator IC x2", comparator(sizes, 1.0, 0.5), about="the same area at half the W/L"),
        Lever("comparator IC x3", comparator(sizes, 1.0, 1 / 3), about="the same area at a third of the W/L"),
        Lever("comparator area 1/2, IC x2", comparator(sizes, 0.5, 0.5), about="half the W at the same L"),
        Lever("bias x2, pair W x2", replace(sizes, pair_w=round(2 * sizes.pair_w, 2)), bias=2,
              about="each mirror output repeated, the pair's W doubled"),
    ]


def lever_record(lever, arrangement, command):
    """The candidate's design record: the cosine's record of its sizes, with the bias lever's mirror outputs
    repeated as instances of their own."""
    raw = cosine.record(lever.sizes, command, arrangement=arrangement)
    if lever.bias > 1:
        added = []
        for entry in raw["devices"]:
            if entry["name"] in BIAS_OUTPUTS:
                added += [dict(entry, name=f"{entry['name']}_{k}") for k in range(1, lever.bias)]
        raw["devices"] += added
    return raw


def gate_area(design):
    return sum(one.w * one.l * one.count for one in design.devices)


# ------------------------------------------------------------------------------
# Price on the model
# ------------------------------------------------------------------------------

@dataclass
class Price:
    gate:      float                  # um2
    box:       float                  # um2 of the drawn plan, or nan where the candidate is not drawn as is
    raw:       dict                   # the candidate's design record
    corners:   list                   # cosine.Corner of each corner, its bounds at 3 sigma
    margins:   dict
    broken:    list


def price(lever, conditions, fits, rows, command="nemora levers cosine"):
    """The candidate's gate, box, record and the model's figures and margins at every corner."""
    scaled = [replace(condition, ib=lever.bias * condition.ib) for condition in conditions]
    try:
        # the rows broken at the sizing's spread, the bounds shown at 3 sigma beside the samples
        _, margins = cosine.evaluate(lever.sizes, scaled, fits, rows)
        corners = [cosine.corner_figures(lever.sizes, condition, fits, spread=budget.SPREAD) for condition in scaled]
    except cosine.CosineError as error:
        raise LeverError(f"{lever.name}: {error}") from None
    arrangement, box = cosine.best_arrangement(lever.sizes)
    raw = lever_record(lever, arrangement, command)
    design = records.from_raw(raw, cosine.RECORD)
    if lever.bias > 1:
        box = math.nan
    return Price(gate_area(design), box, raw, corners, margins,
                 sorted(name for name, value in margins.items() if value < 0))


# ------------------------------------------------------------------------------
# Lower bound
# ------------------------------------------------------------------------------

SHARES = (0.40, 0.50)


class LeastGate(cosine.Cell):
    """The cosine cell searched for its least gate area, on the same model, constraints and starts."""

    def objective(self, sizes, held):
        return gate_area(cosine.design(sizes, held.arrangement))

    def finish(self, sizes, target, fits, conditions, rows, margins):
        found = super().finish(sizes, target, fits, conditions, rows, margins)
        box = found.area
        found.area = gate_area(cosine.design(sizes, found.arrangement))
        found.margins = dict(margins, drawn_box_um2=box)
        return found


def lower_bound(jobs, names=None, log=None):
    """(search.Result of the least gate, its gate in um2, its drawn box in um2)."""
    fits = char.load_fits()
    conditions = spec.conditions(CORNERS)
    found = search.starts(LeastGate(), cosine.Target(), fits, conditions, spec.rows(), log, jobs, names)
    return found, found.area, found.margins["drawn_box_um2"]


def bound_lines(result, gate, box):
    z = result.sizes
    out = [f"least gate on the model: {gate:.1f} um2, drawn today in {box:.1f} um2 ({100 * gate / box:.1f} % gate)"]
    out += [f"  its box at a gate share of {100 * share:.0f} %: {gate / share:.0f} um2" for share in SHARES]
    out.append(f"  sizes: pair {z.pair_w:g}/{z.pair_l:g}, mirror {z.tail_w:g}/{z.tail_l:g}, unit {z.unit_w:g}/{z.unit_l:g}, "
               f"replica unit {z.ref_w:g}/{z.ref_l:g}, comparator {z.comp_w:g}/{z.comp_l:g}, replica pair "
               f"{z.rpair_w:g}/{z.rpair_l:g}, steering pair {z.steer_w:g}/{z.steer_l:g} um")
    least = sorted((value, name) for name, value in result.margins.items() if name != "drawn_box_um2")[:4]
    out.append("  least margins: " + ", ".join(f"{name} {value:+.3f}" for value, name in least))
    return out


# ------------------------------------------------------------------------------
# Measurement on the schematic
# ------------------------------------------------------------------------------

@dataclass
class Measured:
    nominal:  dict                    # figures without mismatch
    least:    dict                    # figure: least over the samples
    most:     dict
    offset:   float                   # abs(mean) + 3 sigma of the peak (mV)
    law:      dict                    # the comparator law's errors at the nominal


def summary(nominal, samples):
    """The figures of one corner's runs: the nominal run and the mismatch samples."""
    if len(samples) < 2:
        raise LeverError(f"{len(samples)} samples give no spread")
    least = {name: min(one[name] for one in samples) for name in budget.FIGURES}
    most = {name: max(one[name] for one in samples) for name in budget.FIGURES}
    offset = mc.three_sigma(one["peak_mv"] for one in samples)
    try:
        errors = cosine.law(nominal)
    except cosine.CosineError as error:
        raise LeverError(str(error)) from None
    return Measured(nominal, least, most, offset, errors)


def measure(design, corner_names, count, seed, workers):
    """{corner: Measured} of a record's schematic, count samples a corner from seed."""
    found = {}
    seeds = list(range(seed, seed + count))
    for name in corner_names:
        nominal, samples = calibrate.sample_runs(design, name, seeds, workers)
        found[name] = summary(nominal, [figures for _, figures in samples])
    return found


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def worst_model(price_of):
    """(least centre bound, least surround bound, least and greatest fwhm bound, greatest offset) over the corners."""
    corners = price_of.corners
    return (min(one.bounds["centre_na"][0] for one in corners),
            min(one.bounds["surround_pct"][0] for one in corners),
            min(one.bounds["fwhm_mv"][0] for one in corners),
            max(one.bounds["fwhm_mv"][1] for one in corners),
            max(one.offset for one in corners))


def worst_measured(measured):
    """The same figures as worst_model, from the samples of every corner, with the greatest law error."""
    values = list(measured.values())
    return (min(one.least["centre_na"] for one in values),
            min(one.least["surround_pct"] for one in values),
            min(one.least["fwhm_mv"] for one in values),
            max(one.most["fwhm_mv"] for one in values),
            max(one.offset for one in values),
            max(abs(error) for one in values for error in one.law.values()))


def lines(results, count, seed):
    out = [f"levers of the cosine cell: the model's 3 sigma bounds, and the worst of {count} samples a corner "
           f"(seeds {seed} to {seed + count - 1}) at {', '.join(CORNERS)} on the schematic",
           f"{'lever':28}{'gate':>7}{'box':>8}  {'centre nA':>15}  {'surround %':>15}  {'fwhm mV':>23}  "
           f"{'offset mV':>13}  {'law %':>6}  model rows broken"]
    for lever, priced, measured in results:
        if measured is None:
            out.append(f"{lever.name:28}  not priced: {priced}")
            continue
        model = worst_model(priced)
        sampled = worst_measured(measured)
        box = "-" if math.isnan(priced.box) else f"{priced.box:.0f}"
        out.append(f"{lever.name:28}{priced.gate:7.1f}{box:>8}  {model[0]:6.2f} / {sampled[0]:6.2f}  "
                   f"{model[1]:6.2f} / {sampled[1]:6.2f}  {model[2]:5.0f}-{model[3]:3.0f} / {sampled[2]:5.0f}-{sampled[3]:3.0f}"
                   f"  {model[4]:5.1f} / {sampled[4]:5.1f}  {100 * sampled[5]:6.2f}  {', '.join(priced.broken) or 'none'}")
    return out


def run(design_path, workers, count=SAMPLES, seed=SEED, out=OUT, names=None):
    """Price and measure every lever on a record's sizes; the candidates' records are written to out."""
    design = records.load(design_path)
    sizes = cosine.sizes_of(design)
    fits = char.load_fits()
    conditions = spec.conditions(CORNERS)
    rows = spec.rows()
    results = []
    for lever in candidates(sizes):
        if names and lever.name not in names:
            continue
        try:
            priced = price(lever, conditions, fits, rows, f"nemora levers cosine --record {design_path}")
        except LeverError as error:
            results.append((lever, error, None))
            continue
        path = Path(out) / (lever.name.replace(" ", "_").replace(",", "").replace("/", "_") + ".json")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(priced.raw, indent=1) + "\n")
        measured = measure(records.from_raw(priced.raw, path), CORNERS, count, seed, workers)
        results.append((lever, priced, measured))
    return results


# ------------------------------------------------------------------------------
# The common-centroid input pair, priced against the mirrored one
# ------------------------------------------------------------------------------

# Each input pair device (two series halves of pair_w/pair_l) as two parallel stacks,
# each of four series segments of the half's size: a stack has half the device's W/L,
# the two stacks its whole, and the pair's gate is four times as large. The stacks lie
# A B B A, the second of each device mirrored, so that every segment rank has its
# centroid at the middle.
QUAD = {1: ("in_p", "bl1"), 2: ("in_n", "bl2")}
SEGMENTS = 4
PAIR_HALVES = ("NIN1A", "NIN1B", "NIN2A", "NIN2B")
GRADIENT = 0.1    # mV/um, the linear VT gradient that the price is given at


def quad_names(device, stack):
    return [f"NQ{device}{stack}_{k}" for k in range(SEGMENTS)]


def quad_raw(raw):
    """A record's raw text with the input pair as the common-centroid quad, drawn in its arrangement: as turned
    columns where the pair is turned, else as four rows in the pair row's place."""
    halves = {entry["name"]: entry for entry in raw["devices"] if entry["name"] in PAIR_HALVES}
    if sorted(halves) != sorted(PAIR_HALVES):
        raise LeverError("the record has no input pair of halves NIN1A, NIN1B, NIN2A and NIN2B")
    if len({(one["w"], one["l"]) for one in halves.values()}) != 1:
        raise LeverError("the input pair's halves differ in size, so a quad of their segments is not the same pair")
    half = halves["NIN1A"]
    devices = [entry for entry in raw["devices"] if entry["name"] not in PAIR_HALVES]
    for device, (gate, drain) in QUAD.items():
        for stack in "AB":
            names = quad_names(device, stack)
            nets = ["tail_b"] + [f"q{device}{stack}_{k}" for k in range(1, SEGMENTS)] + [drain]
            devices += [dict(half, name=name, s=nets[k], d=nets[k + 1], g=gate) for k, name in enumerate(names)]
    out = json.loads(json.dumps(raw))
    out["devices"] = devices
    order = (quad_names(1, "A") + quad_names(2, "A") + quad_names(2, "B")[::-1] + quad_names(1, "B")[::-1])
    layout = out["layout"]
    turned = [block for block in layout.get("blocks", []) if set(PAIR_HALVES) & set(block["columns"])]
    if turned:
        block = turned[0]
        first = min(block["columns"].index(name) for name in PAIR_HALVES)
        rest = [name for name in block["columns"] if name not in PAIR_HALVES]
        middle = [name for name in block["columns"][first:] if name not in PAIR_HALVES][:1]
        # the tail's column, if it stood between the halves, stays at the middle of the quad
        if middle and block["columns"].index(middle[0]) < max(block["columns"].index(name) for name in PAIR_HALVES):
            rest.remove(middle[0])
            quad = order[:2 * SEGMENTS] + middle + order[2 * SEGMENTS:]
        else:
            quad = order
        block["columns"] = rest[:first] + quad + rest[first:]
        # alternate segments have their drain at the bottom, so that each middle meets its neighbour's in one channel
        block["flipped"] = [name for name in block.get("flipped", []) if name not in PAIR_HALVES] + \
            [name for name in order if int(name.rsplit("_", 1)[1]) % 2 == 1]
        block["gates_below"] = [name for name in block.get("gates_below", []) if name not in PAIR_HALVES] + \
            (order if set(PAIR_HALVES) & set(block.get("gates_below", [])) else [])
    else:
        rows = layout["rows"]
        where = [k for k, row in enumerate(rows) if any(set(chain) & set(PAIR_HALVES) for chain in row["chains"])]
        if len(where) != 1 or any(name not in PAIR_HALVES for chain in rows[where[0]]["chains"] for name in chain):
            raise LeverError("the input pair shares its row with other devices, so the quad's rows cannot take its place")
        stacks = [quad_names(1, "A"), quad_names(2, "A"), quad_names(2, "B")[::-1], quad_names(1, "B")[::-1]]
        rows[where[0]:where[0] + 1] = [{"name": f"pair_{k}", "chains": [stack]} for k, stack in enumerate(stacks)]
        # the four rows at one pitch, so that the stacks' centroids meet along the columns too
        layout.setdefault("even", []).append([f"pair_{k}" for k in range(len(stacks))])
    return out


def pair_members(design):
    """{device: [instances]} of the input pair, as halves or as the quad's segments."""
    names = records.instances(design)
    quad = {f"NIN{device}": sorted(name for name in names if name.startswith(f"NQ{device}")) for device in QUAD}
    if all(quad.values()):
        return quad
    return {f"NIN{device}": [f"NIN{device}A", f"NIN{device}B"] for device in QUAD}


@dataclass
class QuadPrice:
    arrangement: str
    box:         float     # um2, mirrored pair
    quad_box:    float     # um2, the quad in the same arrangement
    gate:        float
    quad_gate:   float
    distance:    float     # um between the two devices' centroids, mirrored
    quad_distance: float
    pair_share:  float     # of the peak position's variance at slow_cold, on the model
    sigma_mv:    float     # of the peak position at slow_cold, mirrored
    quad_sigma_mv: float
    mean_mv:     float


def quad_price(path, arrangements=None, fits=None, conditions=None):
    """QuadPrice of the record's sizes in each arrangement named (default the record's own and every turned one)."""
    from .layout import array, plan as plans

    held = records.load(path)
    sizes = cosine.sizes_of(held)
    fits = fits or char.load_fits()
    conditions = conditions or spec.conditions()
    cold = [condition for condition in conditions if condition.name == "slow_cold"]
    if not cold:
        raise LeverError("the specification has no slow_cold corner, where the peak offset is priced")
    corner = cosine.corner_figures(sizes, cold[0], fits, spread=budget.SPREAD)
    share = sum(part for name, part in corner.budget.ranking("peak_mv") if name in PAIR_HALVES)
    sigma, mean = corner.budget.sigma("peak_mv"), corner.budget.nominal["peak_mv"]
    quad_sigma = sigma * math.sqrt(1 - share + share / 4)
    names = arrangements or [held.layout.get("arrangement", "thin rows apart"), *cosine.TURNED]
    cosine.check_arrangements(names, LeverError)
    out = []
    for name in dict.fromkeys(names):
        raw = cosine.record(sizes, "nemora levers cosine --quad", arrangement=name)
        mirrored = records.from_raw(raw, cosine.RECORD)
        quad = records.from_raw(quad_raw(raw), cosine.RECORD)
        drawn, drawn_quad = plans.plan(mirrored), plans.plan(quad)
        distance = array.centroid_spread(drawn.cells, pair_members(mirrored)) / 1000
        quad_distance = array.centroid_spread(drawn_quad.cells, pair_members(quad)) / 1000
        out.append(QuadPrice(name, drawn.area_um2, drawn_quad.area_um2, gate_area(mirrored), gate_area(quad), distance,
                             quad_distance, share, sigma, quad_sigma, mean))
    return out


def quad_lines(prices, box):
    """The price of the quad in each arrangement, against the signed-off box."""
    out = [f"the input pair as a common-centroid quad (two parallel stacks a device, four segments a stack, A B B A), "
           f"priced at the record's sizes against its mirrored pair; a gradient of {GRADIENT:g} mV/um",
           f"{'arrangement':32}{'box':>8}{'quad box':>10}{'price':>8}{'of box':>8}{'gate':>7}{'quad':>7}"
           f"{'shift mV':>10}{'quad':>7}{'offset mV':>11}{'quad':>7}"]
    for one in prices:
        offset = abs(one.mean_mv) + 3 * one.sigma_mv
        quad_offset = abs(one.mean_mv) + 3 * one.quad_sigma_mv
        out.append(f"{one.arrangement:32}{one.box:8.1f}{one.quad_box:10.1f}{one.quad_box - one.box:8.1f}"
                   f"{100 * (one.quad_box - one.box) / box:7.1f}%{one.gate:7.1f}{one.quad_gate:7.1f}"
                   f"{GRADIENT * one.distance:10.2f}{GRADIENT * one.quad_distance:7.2f}{offset:11.1f}{quad_offset:7.1f}")
    if prices:
        out.append(f"the pair holds {100 * prices[0].pair_share:.1f} % of the peak position's variance at slow_cold on "
                   f"the model; the quad's four times the gate takes it to a quarter")
    return out
