# ------------------------------------------------------------------------------
# test_levers.py : the area levers of the cosine cell
# ------------------------------------------------------------------------------

import math
from dataclasses import replace
from pathlib import Path

import pytest

from nemora import cosine, levers, record as records

ROOT = Path(__file__).resolve().parents[1]


def run(centre=4.0, surround=25.0, fwhm=240.0, peak=0.0, r=0.5, bump=12.0):
    return {"r": r, "centre_na": centre, "fwhm_mv": fwhm, "surround_na": surround * centre / 100,
            "surround_pct": surround, "peak_mv": peak, "bump_na": bump}


# ------------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("area, aspect", [(0.5, 1.0), (0.25, 1.0), (1.0, 0.5), (0.5, 0.5)])
def test_the_comparator_takes_its_area_and_aspect(area, aspect):
    sizes = cosine.START
    moved = levers.comparator(sizes, area, aspect)
    assert moved.comp_w * moved.comp_l == pytest.approx(area * sizes.comp_w * sizes.comp_l, rel=0.01)
    assert (moved.comp_w / moved.comp_l) == pytest.approx(aspect * sizes.comp_w / sizes.comp_l, rel=0.01)
    assert replace(moved, comp_w=sizes.comp_w, comp_l=sizes.comp_l) == sizes


def test_the_bias_lever_repeats_each_mirror_output_as_its_own_instance():
    lever = levers.Lever("bias", replace(cosine.START, pair_w=0.6), bias=2)
    raw = levers.lever_record(lever, "thin rows apart", "test")
    names = [entry["name"] for entry in raw["devices"]]
    for name in levers.BIAS_OUTPUTS:
        assert names.count(name) == 1 and names.count(f"{name}_1") == 1
        first, copy = (next(entry for entry in raw["devices"] if entry["name"] == one) for one in (name, f"{name}_1"))
        assert {key: value for key, value in copy.items() if key != "name"} == \
            {key: value for key, value in first.items() if key != "name"}
    design = records.from_raw(raw, cosine.RECORD)
    plain = records.from_raw(levers.lever_record(levers.Lever("plain", lever.sizes), "thin rows apart", "test"),
                             cosine.RECORD)
    added = sum(one.w * one.l for one in design.devices if one.name.endswith("_1") and one.name[:-2] in levers.BIAS_OUTPUTS)
    assert levers.gate_area(design) == pytest.approx(levers.gate_area(plain) + added)


def test_gate_area_is_the_sum_of_w_l_over_the_record():
    design = records.load(ROOT / cosine.RECORD)
    assert levers.gate_area(design) == pytest.approx(sum(one.w * one.l * one.count for one in design.devices))


# ------------------------------------------------------------------------------
# Measured figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_the_least_and_greatest_of_the_samples_in_either_order(order):
    samples = [run(centre=3.0, surround=12.0, fwhm=200.0, peak=-6.0), run(centre=5.0, surround=30.0, fwhm=280.0, peak=6.0)]
    found = levers.summary(run(), samples[::order])
    assert found.least["centre_na"] == 3.0 and found.most["centre_na"] == 5.0
    assert found.least["surround_pct"] == 12.0 and found.most["fwhm_mv"] == 280.0
    # abs(mean) + 3 sigma of -6 and +6 mV
    assert found.offset == pytest.approx(3 * math.sqrt(72))


def test_a_corner_of_one_sample_has_no_spread():
    with pytest.raises(levers.LeverError, match="no spread"):
        levers.summary(run(), [run()])


def test_a_nominal_without_a_comparator_law_fails():
    with pytest.raises(levers.LeverError):
        levers.summary(run(r=1.2), [run(), run()])


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_corner_is_taken_in_either_order(order):
    low = levers.summary(run(), [run(centre=1.5, surround=9.0), run(centre=4.0)])
    high = levers.summary(run(centre=4.2), [run(centre=2.5, surround=14.0, fwhm=320.0), run(centre=4.0)])
    measured = dict(list({"slow_cold": low, "fast_hot": high}.items())[::order])
    worst = levers.worst_measured(measured)
    assert worst[0] == 1.5 and worst[1] == 9.0 and worst[3] == 320.0
    assert worst[5] == pytest.approx(max(abs(value) for one in (low, high) for value in one.law.values()))


def test_the_least_gate_search_minimises_the_gate():
    cell = levers.LeastGate()
    design = cosine.design(cosine.START, "thin rows apart")
    held = cell.held({}, cosine.START)
    assert cell.objective(cosine.START, held) == pytest.approx(levers.gate_area(design))
