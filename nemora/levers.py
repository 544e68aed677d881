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
