# ------------------------------------------------------------------------------
# test_cosine.py : the cosine model, its ratio report and the sizing's checks
# ------------------------------------------------------------------------------

import dataclasses
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from scipy import optimize

from nemora import budget, bump, char, cosine, predict, record as records, search, spec
from nemora.layout import plan as plans

ROOT    = Path(__file__).resolve().parents[1]
WRITTEN = ("designs/cosine.json", "cells/nemora_cosine.spice", "xschem/nemora_cosine.sch",
           "xschem/nemora_cosine.sym", "cace/nemora_cosine.yaml")


@pytest.fixture(scope="module")
def fits():
    return char.load_fits({model: ROOT / path for model, path in char.FITS.items()})


@pytest.fixture(scope="module")
def conditions():
    return spec.conditions(limits=ROOT / spec.LIMITS)


@pytest.fixture(scope="module")
def rows():
    return spec.rows(ROOT / spec.LIMITS)


def nemora(*args, cwd=ROOT):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "nemora", *args], cwd=cwd, env=environment, capture_output=True,
                          text=True)


# ------------------------------------------------------------------------------
# Model against the comparator law
# ------------------------------------------------------------------------------

def test_centre_and_surround_follow_the_comparator_law(fits, conditions):
    # Iout - Idc = Ib (Ib - Iref) / (Ib + Iref): the centre is Ipk (1 - r) / (1 + r) and the
    # deepest surround 0.172 r Ipk, with Ipk the copy's peak; the stacks leave weak inversion
    # a little, so the hand figures hold to 10 %
    model = cosine.build(cosine.START, conditions[0], fits)
    table = model.profile()
    found = model.figures()
    peak, r = 1e9 * max(table["ibump"]), found["r"]
    assert found["centre_na"] == pytest.approx(peak * (1 - r) / (1 + r), rel=0.10)
    assert found["surround_na"] == pytest.approx(0.1716 * r * peak, rel=0.10)


def test_ratio_sets_the_order_of_centre_and_surround(fits, conditions):
    low = cosine.build(dataclasses.replace(cosine.START, ref_l=4.0), conditions[0], fits).figures()
    high = cosine.build(dataclasses.replace(cosine.START, ref_l=2.5), conditions[0], fits).figures()
    assert low["r"] < high["r"]
    assert low["centre_na"] > high["centre_na"] and low["surround_pct"] < high["surround_pct"]


def test_series_halves_act_as_one_device_of_their_mean_shift(fits, conditions):
    model = cosine.build(cosine.START, conditions[0], fits)
    both = model._device("NIN1", {"NIN1A": (0.002, 0.01), "NIN1B": (0.0, 0.0)})
    plain = model._device("NIN1", {})
    assert both[1] - plain[1] == pytest.approx(0.001)
    assert both[2] / plain[2] == pytest.approx(1.005)


def only(model, monkeypatch, *nodes):
    """The model with every node but those named taken as instant."""
    real = model.capacitance
    monkeypatch.setattr(model, "capacitance", lambda name, wiring=True: real(name, wiring) if name in nodes else 0.0)
    return real


def test_the_load_of_the_turned_off_limb_settles_by_the_diode_law_by_hand(fits, conditions, monkeypatch):
    # with nbd and the follower's node taken as instant, the step out into the surround
    # times the load of the limb that turns off: the part (I_old - I_new) / I_old of its
    # current still to go moves iout by that part of its share, which decays with
    # tau = C n UT / I_new in weak inversion
    model = cosine.build(cosine.START, conditions[1], fits)
    real = only(model, monkeypatch, "bl2")
    table = model.profile(dv=[0.4, 0.5])
    old, new = table["limbs"][1]
    change = abs(table["iout"][1] - table["iout"][0])
    share = abs(model.profile({"PLB2": (0.0, -1e-3)}, dv=[0.5])["iout"][0] - table["iout"][1]) / 1e-3
    tau = real("bl2") * model.devices["PLB2"]["n"] * model.ut / new
    hand = tau * math.log((old - new) / old * share / (0.01 * change))
    step = next(step for step in model.step_settling() if step[:2] == pytest.approx((0.4, 0.5)))
    assert step[3] == "bl2"
    assert step[2] == pytest.approx(hand, rel=0.10)


def test_the_slower_of_the_load_and_the_drain_sets_a_step(fits, conditions, monkeypatch):
    whole = cosine.build(cosine.START, conditions[1], fits).step_settling()
    parts = []
    for nodes in (("bl1", "bl2"), ("nbd", "nbump")):
        model = cosine.build(cosine.START, conditions[1], fits)
        only(model, monkeypatch, *nodes)
        parts.append(model.step_settling())
        monkeypatch.undo()
    for step, load, drain in zip(whole, *parts):
        if step[2] is not None:
            assert step[2] == pytest.approx(max(load[2], drain[2]), rel=1e-9), step[:2]
            assert step[3] == (load if load[2] >= drain[2] else drain)[3]


def test_settling_follows_the_slowest_step(fits, conditions):
    model = cosine.build(cosine.START, conditions[1], fits)
    seconds, node, step = model.settling()
    counted = [one for one in model.step_settling() if one[2] is not None]
    assert seconds == max(one[2] for one in counted)
    # the slowest step leads out into the surround, where the bump current that
    # charges the diode's drain and its wiring is least
    assert node == "nbd" and step[1] > step[0] >= 0.3


def test_every_step_of_the_bench_is_timed_in_both_directions(fits, conditions):
    model = cosine.build(cosine.START, conditions[0], fits)
    steps = model.step_settling()
    pairs = [(round(a, 3), round(b, 3)) for a, b, *_ in steps]
    starts = [round(0.05 * k, 3) for k in range(12)]
    assert sorted(pairs) == sorted([(a, round(a + 0.1, 3)) for a in starts] + [(round(a + 0.1, 3), a) for a in starts])
    changes = {pair: step[4] for pair, step in zip(pairs, steps)}
    for (a, b), change in changes.items():
        assert changes[(b, a)] == pytest.approx(-change)
    table = model.profile(dv=[0.0, 1.0])
    centre = table["iout"][0] - table["iout"][1]
    for step in steps:
        assert (step[2] is not None) == (abs(step[4]) >= cosine.MODEL_COUNTED * centre)
        assert step[2] is None or step[2] > 0


def test_the_diode_drain_settles_by_the_diode_law_by_hand(fits, conditions, monkeypatch):
    # with the loads' and the gates' nodes taken as instant, a step times the drain
    # nbd: the lag (I_old - I_new) / I_old of I_new times the sink's slope decays with
    # tau = C n UT / I_new over the follower's gain 1 / n_F, in weak inversion, where
    # NDB sits at an inversion coefficient of 0.02 after the step from 400 to 500 mV
    model = cosine.build(cosine.START, conditions[1], fits)
    real = model.capacitance
    monkeypatch.setattr(model, "capacitance", lambda node, wiring=True: real(node, wiring) if node == "nbd" else 0.0)
    table = model.profile(dv=[0.4, 0.5])
    old, new = table["ibump"]
    change = abs(table["iout"][1] - table["iout"][0])
    held = model.profile(dv=[0.5, 0.5], held=[new, 1.001 * new])["iout"]
    slope = abs(held[1] - held[0]) / (0.001 * new)
    n, follower = model.devices["NDB"]["n"], model.devices["NBF"]["n"]
    tau = real("nbd") * n * follower * model.ut / new
    hand = tau * math.log((old - new) / old * new * slope / (0.01 * change))
    step = next(step for step in model.step_settling() if step[:2] == pytest.approx((0.4, 0.5)))
    assert step[3] == "nbd"
    assert step[2] == pytest.approx(hand, rel=0.10)


def test_a_cell_with_no_centre_lobe_cannot_be_timed(fits, conditions, monkeypatch):
    model = cosine.build(cosine.START, conditions[0], fits)
    profile = model.profile

    def flat(shift=None, dv=None, held=None):
        table = profile(shift, dv, held)
        table["iout"] = table["iout"] * 0 + 20e-9 + 1e-13 * (table["dv"] > 0.25)
        return table
    monkeypatch.setattr(model, "profile", flat)
    with pytest.raises(cosine.CosineError, match="so no step counts"):
        model.step_settling()


def test_a_gate_adds_its_weak_inversion_part_and_overlaps_to_its_node(fits, conditions):
    model = cosine.build(cosine.START, conditions[0], fits)
    entry, device = model.entries["NCA1"], model.devices["NCA1"]
    alone = {"NCA1": entry}
    model.entries = alone
    hand = (cosine.COX[cosine.NMOS] * entry["w"] * entry["l"] * (device["n"] - 1) / device["n"]
            + 2 * cosine.OVERLAP[cosine.NMOS] * entry["w"])
    assert model.capacitance("nbump") == pytest.approx(hand)
    drain = cosine.JUNCTION[cosine.NMOS] * entry["w"] * cosine.DIFFUSION_Z[0] + cosine.OVERLAP[cosine.NMOS] * entry["w"]
    assert model.capacitance("cxa") == pytest.approx(drain)


def test_the_falls_follow_the_profile_at_the_step_levels(fits, conditions):
    model = cosine.build(cosine.START, conditions[0], fits)
    table = model.profile()
    at = {round(level, 3): 1e9 * table["iout"][int(round((level + cosine.SPAN_V) / cosine.GRID_V))]
          for level in cosine.STEP_LEVELS}
    falls = model.falls()
    assert len(falls) == 3
    for k, fall in enumerate(falls):
        upper, lower = cosine.STEP_LEVELS[k], cosine.STEP_LEVELS[k + 1]
        assert fall == pytest.approx(at[round(upper, 3)] - at[round(lower, 3)], abs=1e-6)


def test_a_step_across_the_surround_minimum_is_refused(fits, conditions, rows):
    # a narrow bump, its pair in weak inversion on the six-unit tail, puts the surround
    # minimum inside 200 to 300 mV, where iout rises again
    narrow = dataclasses.replace(cosine.START, pair_w=1.0, pair_l=1.0)
    found = cosine.corner_figures(narrow, conditions[0], fits)
    assert found.falls[2] < cosine.STEP_FALL
    assert "step_fall_typical" in search.broken(cosine.margins([found], rows))


def fall_at(sizes, condition, fits):
    return cosine.build(sizes, condition, fits).falls()[2]


@pytest.mark.parametrize("fall, low, high, passes", [(0.02, 0.0, 0.04, False),
                                                     (cosine.STEP_FALL + 0.04, cosine.STEP_FALL, 0.28, True)])
def test_a_step_change_near_zero_is_refused_and_one_above_the_least_fall_met(fits, conditions, rows, fall, low, high,
                                                                              passes):
    # a higher r deepens the surround until the 200 to 300 mV change of iout passes
    # through zero at slow_cold; the replica's length sets r, on the 5 nm grid, whose
    # step moves the fall by up to about 0.02 nA on the six-unit tails
    design = records.load(ROOT / cosine.RECORD)
    sizes = cosine.sizes_of(design)
    slow = conditions[1]
    length = optimize.brentq(lambda l: fall_at(dataclasses.replace(sizes, ref_l=l), slow, fits) - fall,
                             0.6 * sizes.ref_l, 1.5 * sizes.ref_l, xtol=1e-5)
    moved = dataclasses.replace(sizes, ref_l=length)
    assert low < fall_at(moved, slow, fits) < high
    found = cosine.corner_figures(moved, slow, fits)
    assert ("step_fall_slow_cold" not in search.broken(cosine.margins([found], rows))) == passes


def test_the_replica_pair_lowers_r_at_either_sign_of_its_step(fits, conditions):
    model = cosine.build(dataclasses.replace(cosine.START, rpair_l=1.0), conditions[1], fits)
    nominal = model.figures()
    shift = cosine.replica_pair_shift(model, nominal)
    assert shift["r"][0] < -0.01 and shift["r"][1] == 0.0
    assert shift["centre_na"][0] == 0.0 and shift["centre_na"][1] > 0
    for sign in (-1, 1):
        moved = model.figures({"NRP1": (sign * 0.01, 0.0)})
        assert moved["r"] < nominal["r"]


@pytest.mark.parametrize("short, long", [(1.0, 4.0), (4.0, 1.0)])
def test_a_longer_replica_pair_moves_r_less(fits, conditions, short, long):
    shifts = {}
    for length in (short, long):
        model = cosine.build(dataclasses.replace(cosine.START, rpair_l=length), conditions[1], fits)
        shifts[length] = cosine.replica_pair_shift(model, model.figures())["r"][0]
    assert abs(shifts[max(short, long)]) < abs(shifts[min(short, long)])


def test_the_replica_pair_widens_the_bounds(fits, conditions):
    found = cosine.corner_figures(cosine.START, conditions[1], fits)
    model = cosine.build(cosine.START, conditions[1], fits)
    spread = cosine.SAMPLE_SPREAD
    shift = cosine.replica_pair_shift(model, found.nominal, spread)
    for figure in ("centre_na", "surround_pct"):
        middle = found.nominal[figure]
        low = cosine.worst_point(model, found.budget, figure, -1, spread)
        high = middle + spread * found.budget.sigma(figure)
        assert found.bounds[figure][0] == pytest.approx(middle - math.hypot(middle - low, shift[figure][0]))
        assert found.bounds[figure][1] == pytest.approx(middle + math.hypot(high - middle, shift[figure][1]))
    assert found.bounds["surround_pct"][0] < cosine.worst_point(model, found.budget, "surround_pct", -1, spread)


def test_the_sample_spread_holds_160_samples_with_a_chance_of_90_percent():
    # by hand: 1 - 0.9 ** (1 / 160) = 6.58e-4, the normal tail beyond 3.21 sigma
    tail = 0.5 * math.erfc(cosine.SAMPLE_SPREAD / math.sqrt(2))
    assert tail == pytest.approx(6.58e-4, rel=0.02)
    assert (1 - tail) ** 160 == pytest.approx(0.90, abs=0.002)
    assert (1 - 0.5 * math.erfc(3 / math.sqrt(2))) ** 160 < 0.82


def test_the_centre_peak_bound_lies_near_three_linear_sigmas(fits, conditions):
    # the centre peak bends little with the mismatch, so its point lies near nominal - 3 sigma
    found = cosine.corner_figures(cosine.START, conditions[1], fits)
    model = cosine.build(cosine.START, conditions[1], fits)
    low = cosine.worst_point(model, found.budget, "centre_na", -1)
    linear = found.nominal["centre_na"] - budget.SPREAD * found.budget.sigma("centre_na")
    assert low == pytest.approx(linear, rel=0.15)


class Bent:
    """A model of two devices whose figure x is linear in their VT steps and whose figure e is exp of it."""
    sigma = {"NA": (1e-3, 1e-2), "NB": (2e-3, 1e-2)}

    def figures(self, shift):
        a = sum(shift.get(name, (0.0, 0.0))[0] / self.sigma[name][0] for name in ("NA", "NB"))
        return {"x": 10.0 + a, "e": math.exp(0.2 * a)}


@pytest.mark.parametrize("order", [("NA", "NB"), ("NB", "NA")])
def test_the_worst_point_of_a_linear_figure_is_three_sigma_and_of_a_bent_one_its_own_value(order):
    terms = {name: (1.0, 0.0) for name in order}
    found = budget.Budget("typical", {"x": 10.0, "e": 1.0}, [], {"x": terms, "e": {name: (0.2, 0.0) for name in order}})
    sigma = math.sqrt(2)
    assert cosine.worst_point(Bent(), found, "x", -1) == pytest.approx(10.0 - 3 * sigma)
    assert cosine.worst_point(Bent(), found, "x", 1) == pytest.approx(10.0 + 3 * sigma)
    # a log-normal figure: the point's value, not 1 - 3 x 0.2 sqrt(2), which lies below zero
    assert cosine.worst_point(Bent(), found, "e", -1) == pytest.approx(math.exp(-0.2 * 3 * sigma))
    assert cosine.worst_point(Bent(), found, "e", 1) == pytest.approx(math.exp(0.2 * 3 * sigma))


# ------------------------------------------------------------------------------
# Ratio report
# ------------------------------------------------------------------------------

def test_the_papers_ratio_is_reported_failing(fits, conditions):
    target = cosine.Target(0.5, 0.48)
    _, cases = cosine.ratio_report(target, fits, conditions, ROOT / spec.LIMITS)
    assert [case.corner for case in cases] == ["typical", "slow_cold", "fast_hot"]
    # vdc sits at vc at every corner, so half the trim counts in and r stays near 0.96
    for case in cases:
        assert case.nominal["r"] == pytest.approx(0.96, abs=0.12)
        assert "centre_peak_mismatch" in case.broken and case.vanished > 0.1
    lines = cosine.ratio_lines(target, *cosine.ratio_report(target, fits, conditions[:1], ROOT / spec.LIMITS))
    assert "FAILS" in lines[-1] and "recomputed" in lines[-1]


def test_an_equal_ratio_is_reported_as_a_vanished_lobe(fits, conditions):
    target = cosine.Target(0.5, 0.5)
    _, cases = cosine.ratio_report(target, fits, conditions[:1], ROOT / spec.LIMITS)
    assert {"centre_peak", "fwhm", "centre_peak_mismatch"} <= set(cases[0].broken)
    assert cases[0].vanished >= 0.3


def test_a_lobe_under_a_picoampere_is_printed_as_none():
    target = cosine.Target(0.5, 0.5)
    shape = {"fwhm_mv": 76.0, "surround_pct": 7.04e8}
    gone = cosine.RatioCase("fast_hot", dict(shape, centre_na=0.9e-3), 0.5, ["centre_peak"])
    kept = cosine.RatioCase("typical", dict(shape, centre_na=1.1e-3, surround_pct=56209.2), 0.5, ["centre_peak"])
    lines = cosine.ratio_lines(target, cosine.START, [gone, kept])
    assert "no centre lobe" in lines[2] and "%" not in lines[2].split("no centre lobe")[0]
    assert "704351" not in lines[2]
    assert "no centre lobe" not in lines[3] and "56209.2" in lines[3]


# ------------------------------------------------------------------------------
# Margins of the search
# ------------------------------------------------------------------------------

def corner(centre_low=3.0, surround_low=10.0, offset=20.0, settle=10e-6, idd=0.4, fwhm=(200.0, 250.0),
           falls=(1.5, 2.5, 0.5), law=(0.0, 0.0)):
    nominal = {"idd_ua": idd, "idc_na": 25.0}
    bounds = {"centre_na": (centre_low, 5.0), "fwhm_mv": fwhm, "surround_pct": (surround_low, 50.0),
              "surround_na": (0.5, 1.5)}
    return cosine.Corner("typical", nominal, None, bounds, offset, (settle, "nbump", (0.2, 0.3)),
                         {"loads": 0.1, "comparator": 0.1}, falls, {"centre": law[0], "surround": law[1]})


@pytest.mark.parametrize("change, name", [
    ({"centre_low": 1.0 * (1 + cosine.CENTRE_MARGIN) - 0.01}, "centre_peak_typical"),
    ({"surround_low": 4.99}, "surround_typical"),
    ({"offset": 45 / (1 + cosine.OFFSET_MARGIN) + 0.01}, "peak_offset_typical"),
    ({"settle": 50.01e-6 * (1 - cosine.SETTLE_MARGIN)}, "settling_typical"),
    ({"idd": 2.001}, "supply_current_typical"),
    ({"fwhm": (120 * (1 + cosine.FWHM_MARGIN) - 0.1, 250.0)}, "fwhm_low_typical"),
    ({"fwhm": (200.0, 400 / (1 + cosine.FWHM_MARGIN) + 0.1)}, "fwhm_high_typical"),
    ({"falls": (1.5, 2.5, cosine.STEP_FALL - 0.001)}, "step_fall_typical"),
    ({"falls": (cosine.STEP_FALL - 0.001, 2.5, 0.5)}, "step_fall_typical"),
    ({"falls": (1.5, 2.5, -0.3)}, "step_fall_typical"),
    ({"law": (cosine.LAW_TOLERANCE + 0.0001, 0.0)}, "law_centre_typical"),
    ({"law": (-cosine.LAW_TOLERANCE - 0.0001, 0.0)}, "law_centre_typical"),
    ({"law": (0.0, cosine.LAW_TOLERANCE + 0.0001)}, "law_surround_typical"),
    ({"law": (0.0, -cosine.LAW_TOLERANCE - 0.0001)}, "law_surround_typical"),
])
def test_a_figure_just_past_its_limit_breaks_its_row(rows, change, name):
    assert search.broken(cosine.margins([corner()], rows)) == []
    assert search.broken(cosine.margins([corner(**change)], rows)) == [name]


def test_a_figure_just_inside_its_limit_passes(rows):
    inside = corner(centre_low=1.0 * (1 + cosine.CENTRE_MARGIN) + 0.01, surround_low=5.01,
                    settle=49.99e-6 * (1 - cosine.SETTLE_MARGIN),
                    falls=(cosine.STEP_FALL + 0.001, 2.5, cosine.STEP_FALL + 0.001),
                    law=(cosine.LAW_TOLERANCE - 0.0001, -cosine.LAW_TOLERANCE + 0.0001))
    assert search.broken(cosine.margins([inside], rows)) == []


def test_a_row_missing_from_the_specification_fails(tmp_path):
    text = (ROOT / spec.LIMITS).read_text().replace('name   = "settling"', 'name   = "settle_time"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(spec.SpecError, match="no row settling"):
        cosine.margins([corner()], spec.rows(path))


def test_a_garbled_specification_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(spec.SpecError):
        spec.rows(path)


# ------------------------------------------------------------------------------
# Record, area and layout
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ref_ng, comp_fingers", [(2, 2), (3, 2), (2, 4)])
def test_the_record_gives_back_its_sizes(ref_ng, comp_fingers):
    start = dataclasses.replace(cosine.START, ref_ng=ref_ng, comp_fingers=comp_fingers)
    design = cosine.design(start, "thin rows apart")
    assert cosine.sizes_of(design) == start
    names = {one.name for one in design.devices}
    assert {f"PRMA1_{k}" for k in range(ref_ng)} <= names and "PRMA1" not in names
    assert {f"NCA2_{k}" for k in range(comp_fingers)} <= names and design.device("NDB").count == comp_fingers


def test_a_split_stack_carries_a_middle_net_a_finger():
    design = cosine.design(cosine.START, "thin rows apart")
    for k in range(2):
        assert design.device(f"NCA1_{k}").nets["d"] == design.device(f"NCA2_{k}").nets["s"] == f"cxa_{k}"
        assert design.device(f"PRMB1_{k}").nets["d"] == design.device(f"PRMB2_{k}").nets["s"] == f"rmb_{k}"
    assert design.device("PRTA1").nets["d"] == "rta" and design.device("PBMA2").nets["s"] == "bma"


def test_a_record_of_unmatched_units_is_refused(tmp_path):
    raw = cosine.record(cosine.START, "test")
    for entry in raw["devices"]:
        if entry["name"] == "PBCA2":
            entry["w"] = 4 * entry["w"]
    with pytest.raises(cosine.CosineError, match="PBCA2"):
        cosine.sizes_of(records.from_raw(raw, tmp_path / "cosine.json"))


@pytest.mark.parametrize("ref_ng, trim_ng", [(3, 1), (4, 1), (2, 1)])
def test_the_trim_carries_its_finger_ratio_at_every_corner_on_the_model(fits, conditions, ref_ng, trim_ng):
    sizes = dataclasses.replace(cosine.STARTS["long pair"], ref_ng=ref_ng, trim_ng=trim_ng)
    assert sizes.s_trim() / sizes.s_reference() == pytest.approx(trim_ng / ref_ng)
    for condition in conditions:
        off = cosine.build(sizes, condition, fits, vdc=condition.vdc - 1.0).figures()["r"]
        full = cosine.build(sizes, condition, fits, vdc=condition.vdc + 1.0).figures()["r"]
        assert full / off - 1 == pytest.approx(trim_ng / ref_ng, rel=0.01)


@pytest.mark.parametrize("size", ["l", "w"])
def test_a_trim_of_another_unit_is_refused(tmp_path, size):
    raw = cosine.record(cosine.START, "test")
    for entry in raw["devices"]:
        if entry["name"].startswith("PRT"):
            entry[size] = round(entry[size] + 0.5, 2)
    with pytest.raises(cosine.CosineError, match="fingers of the fixed stacks' unit"):
        cosine.sizes_of(records.from_raw(raw, tmp_path / "cosine.json"))


def test_the_estimate_follows_the_drawn_plan():
    start = cosine.START
    moved = dataclasses.replace(start, comp_w=4.5, comp_l=4.8, unit_w=2.0, tail_l=7.0, pair_l=6.0)
    estimate = plans.Footprint.of(cosine.design(start, "thin rows apart"))
    drawn = plans.plan(cosine.design(moved, "thin rows apart")).area_um2
    assert estimate.area(cosine.design(start, "thin rows apart")) == pytest.approx(cosine.area(start, "thin rows apart"))
    assert estimate.area(cosine.design(moved, "thin rows apart")) == pytest.approx(drawn, rel=0.15)


def test_the_estimate_holds_the_committed_record_within_15_percent():
    design = records.load(ROOT / cosine.RECORD)
    sizes, arrangement = cosine.sizes_of(design), design.layout["arrangement"]
    drawn = plans.plan(design).area_um2
    assert design.raw["area_estimate_um2"] == pytest.approx(drawn, abs=0.01)
    # a pass takes its footprint at its start and moves each size by at most its trust step
    for factor in (math.exp(-cosine.TRUST), math.exp(cosine.TRUST)):
        moved = {name: min(max(getattr(sizes, name) * factor, least), most)
                 for name, least, most in zip(cosine.VARIABLES, cosine.LEAST, cosine.MOST)}
        footprint = plans.Footprint.of(cosine.design(dataclasses.replace(sizes, **moved), arrangement))
        assert footprint.area(cosine.design(sizes, arrangement)) == pytest.approx(drawn, rel=0.15)


def test_the_input_pair_stays_mirrored_about_its_tail_in_every_arrangement():
    for arrangement in cosine.ARRANGEMENTS:
        laid = plans.plan(cosine.design(cosine.START, arrangement))
        where = {cell.name: cell.x for cell in laid.cells}
        assert where["NIN1A"] + where["NIN2A"] == pytest.approx(where["NIN1B"] + where["NIN2B"])
        assert where["NIN1B"] < where["NIN1A"] < where["NIN2A"] < where["NIN2B"]


def test_the_committed_record_meets_every_constraint_on_the_model(fits, conditions, rows):
    design = records.load(ROOT / cosine.RECORD)
    # the search over every arrangement, or over the turned ones
    assert design.raw["sized_by"] in (cosine.Target().command(), cosine.Target(arrangements=tuple(cosine.TURNED)).command())
    corners, found = cosine.evaluate(cosine.sizes_of(design), conditions, fits, rows)
    assert [one.name for one in corners] == ["typical", "slow_cold", "fast_hot"]
    assert len(found) == 12 * len(corners)
    assert search.broken(found) == []


# ------------------------------------------------------------------------------
# Starts of the search
# ------------------------------------------------------------------------------

def fake_search(areas, failing=()):
    def one(cell, target, fits, conditions, rows, start, log):
        name = next(key for key, value in cosine.STARTS.items() if value is start)
        log(f"pass 1 of {name}")
        if name in failing:
            raise cosine.SizeError(f"{name} ended on broken sizes")
        return search.Result(start, [], areas[name], "seven rows")
    return one


@pytest.mark.parametrize("areas", [(1500.0, 1400.0), (1400.0, 1500.0)])
def test_the_least_area_of_the_starts_is_kept(monkeypatch, areas):
    names = list(cosine.STARTS)[:2]
    monkeypatch.setattr(search, "one", fake_search(dict(zip(names, areas))))
    lines = []
    found = cosine.size(cosine.Target(), {}, [], None, log=lines.append, names=names)
    kept = names[areas.index(min(areas))]
    assert found.area == min(areas) and found.sizes is cosine.STARTS[kept]
    assert lines[-1] == f"kept the start {kept!r}" and f"{names[0]}: pass 1 of {names[0]}" in lines


def test_a_failed_start_is_reported_and_passed_over(monkeypatch):
    names = list(cosine.STARTS)[:3]
    areas = dict(zip(names, (1300.0, 1500.0, 1400.0)))
    monkeypatch.setattr(search, "one", fake_search(areas, failing=names[:1]))
    lines = []
    found = cosine.size(cosine.Target(), {}, [], None, log=lines.append, names=names)
    assert found.area == 1400.0
    assert f"{names[0]}: no sizes, {names[0]} ended on broken sizes" in lines


def test_no_start_that_ends_fails(monkeypatch):
    names = list(cosine.STARTS)[:2]
    monkeypatch.setattr(search, "one", fake_search({}, failing=names))
    with pytest.raises(search.SearchError, match="from any start"):
        cosine.size(cosine.Target(), {}, [], None, names=names)


def test_an_unknown_start_fails():
    with pytest.raises(search.SearchError, match="no start named nowhere"):
        cosine.size(cosine.Target(), {}, [], None, names=["nowhere"])


# ------------------------------------------------------------------------------
# Command, datasheet and prediction check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change", ["missing", "garbled"])
def test_a_bad_fit_file_writes_nothing(tmp_path, change):
    for folder in ("signoff", "tests/cases"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    path = tmp_path / "tests" / "cases" / char.fit_file(cosine.PMOS)
    if change == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text()[:4000])
    done = nemora("size", "cosine", "--s-bump", "0.5", "--s-bias", "0.48", "--root", str(tmp_path), cwd=tmp_path)
    assert done.returncode == 1 and "nothing written" in done.stderr
    assert {"missing": "no such fit file", "garbled": "not a JSON fit file"}[change] in done.stderr
    assert not any((tmp_path / name).exists() for name in WRITTEN)


def test_an_s_bump_that_is_no_finger_ratio_writes_nothing(tmp_path):
    for folder in ("signoff", "tests/cases"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    done = nemora("size", "cosine", "--s-bump", "0.3", "--s-bias", "0.48", "--root", str(tmp_path), cwd=tmp_path)
    assert done.returncode == 1 and "finger counts" in done.stderr
    assert not any((tmp_path / name).exists() for name in WRITTEN)


def prediction(fwhm=1.0, centre=1.0, depth=1.0):
    ngspice = {"fwhm": 200.0, "centre": 3.0, "depth": 1.0}
    model = {"fwhm": 200.0 * fwhm, "centre": 3.0 * centre, "depth": 1.0 * depth}
    return predict.Case("sized cosine", None, model, ngspice, tuple(cosine.CELL_MODEL.FIGURES))


@pytest.mark.parametrize("figure", ["fwhm", "centre", "depth"])
@pytest.mark.parametrize("ratio", [1.2501, 0.7499])
def test_prediction_just_past_25_percent_fails(figure, ratio):
    final, passed = predict.verdict([prediction(**{figure: ratio})])
    assert not passed and "1 of 3" in final


@pytest.mark.parametrize("ratio", [1.2499, 0.7501])
def test_prediction_just_inside_25_percent_passes(ratio):
    final, passed = predict.verdict([prediction(fwhm=ratio, centre=ratio, depth=ratio)])
    assert passed and final.startswith("predict: PASS")


def test_prediction_without_a_figure_fails():
    case = prediction()
    case.ngspice["depth"] = 0.0
    final, passed = predict.verdict([case])
    assert not passed and "no depth from ngspice" in final


@pytest.mark.sim
def test_the_committed_record_passes_the_prediction_check(monkeypatch):
    monkeypatch.chdir(ROOT)
    case, = predict.run(cosine.CELL_MODEL, cosine.RECORD, 1)
    final, passed = predict.verdict([case])
    assert passed, f"{final}: {predict.line(cosine.CELL_MODEL, case)}"
