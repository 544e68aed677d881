# ------------------------------------------------------------------------------
# test_budget.py : the matching budget of the comparison
# ------------------------------------------------------------------------------

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import listed

from nemora import budget, char, cosine, ekv, record, sim

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "cosine.json"
FITS   = ROOT / "tests" / "cases"
CORNER = "slow_cold"
SEEDS  = range(1, 41)


def synthetic(terms, nominal=None):
    """A budget of made-up devices, with the same terms for every figure unless given apart."""
    nominal = nominal or {"r": 0.4, "centre_na": 4.0, "fwhm_mv": 250.0, "surround_na": 0.6, "surround_pct": 15.0}
    by_figure = terms if set(terms) <= set(budget.FIGURES) and terms else {figure: terms for figure in budget.FIGURES}
    for figure in budget.FIGURES:
        by_figure.setdefault(figure, {name: (0.0, 0.0) for name in next(iter(by_figure.values()))})
    names = list(next(iter(by_figure.values())))
    devices = [budget.Device(name, "sg13_hv_nmos", 1.0, 1e-3, 1e-2) for name in names]
    return budget.Budget("typical", nominal, devices, by_figure)


def nemora(*args):
    return subprocess.run([sys.executable, "-m", "nemora", *args], cwd=ROOT, capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Ranking
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("terms", [{"NA": (3.0, 0.1), "NB": (1.0, 0.0)}, {"NB": (1.0, 0.0), "NA": (3.0, 0.1)}])
def test_largest_contributor_comes_first_in_either_order(terms):
    found = synthetic(terms)
    ranking = found.ranking("surround_pct")
    assert [name for name, _ in ranking] == ["NA", "NB"]
    assert ranking[0][1] == pytest.approx(9.01 / 10.01)
    assert sum(share for _, share in ranking) == pytest.approx(1.0)


def test_sigma_is_the_root_sum_of_squares():
    found = synthetic({"NA": (3.0, 0.0), "NB": (0.0, 4.0)})
    assert found.sigma("r") == pytest.approx(5.0)


# ------------------------------------------------------------------------------
# Pelgrom sigmas
# ------------------------------------------------------------------------------

def test_sigma_of_each_device_against_hand_calculation():
    design = record.load(DESIGN)
    avt = json.loads((FITS / "char_hv_nmos.json").read_text())["mismatch"]["avt_mv_um"]
    abeta = json.loads((FITS / "char_hv_pmos.json").read_text())["mismatch"]["abeta_pct_um"]
    found = {one.name: one for one in budget.pelgrom(design, FITS)}

    ndb, pbca1 = design.device("NDB"), design.device("PBCA1")
    assert found["NDB"].sigma_vt == pytest.approx(1e-3 * avt / math.sqrt(ndb.w * ndb.l * ndb.count))
    assert found["PBCA1"].sigma_beta == pytest.approx(1e-2 * abeta / math.sqrt(pbca1.w * pbca1.l))


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(char.CharError, match="no such fit file"):
        budget.pelgrom(record.load(DESIGN), tmp_path)


def test_garbled_fit_file_fails(tmp_path):
    for name in ("char_hv_nmos.json", "char_hv_pmos.json"):
        (tmp_path / name).write_text('{"written_by": "nemora char", "fits": [')
    with pytest.raises(char.CharError, match="not a JSON fit file"):
        budget.pelgrom(record.load(DESIGN), tmp_path)


@pytest.mark.parametrize("key", ["avt_mv_um", "abeta_pct_um"])
def test_fit_without_a_mismatch_constant_fails(tmp_path, key):
    for name in ("char_hv_nmos.json", "char_hv_pmos.json"):
        shutil.copy(FITS / name, tmp_path / name)
    raw = json.loads((tmp_path / "char_hv_pmos.json").read_text())
    del raw["mismatch"][key]
    (tmp_path / "char_hv_pmos.json").write_text(json.dumps(raw))
    with pytest.raises(budget.BudgetError, match=f"no {key}"):
        budget.pelgrom(record.load(DESIGN), tmp_path)


def test_fit_of_an_unknown_device_fails():
    with pytest.raises(char.CharError, match="nokit_nmos"):
        budget.mismatch_of(FITS / "char_hv_nmos.json", "nokit_nmos")


# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------

def test_surround_bound_with_the_depth_alone():
    found = synthetic({"surround_na": {"NA": (0.1, 0.0)}, "centre_na": {"NA": (0.0, 0.0)}})
    assert found.ratio_bound(-1) == pytest.approx(100 * (0.6 - 0.3) / 4.0, rel=1e-6)
    assert found.ratio_bound(1) == pytest.approx(100 * (0.6 + 0.3) / 4.0, rel=1e-6)


def test_surround_bound_with_the_centre_alone():
    # depth - x centre / 100 = 3 x sigma_centre / 100 at the lower bound
    found = synthetic({"surround_na": {"NA": (0.0, 0.0)}, "centre_na": {"NA": (0.5, 0.0)}})
    assert found.ratio_bound(-1) == pytest.approx(100 * 0.6 / (4.0 + 1.5), rel=1e-6)
    assert found.ratio_bound(1) == pytest.approx(100 * 0.6 / (4.0 - 1.5), rel=1e-6)


def test_surround_bound_fails_where_the_centre_can_vanish():
    found = synthetic({"surround_na": {"NA": (0.0, 0.0)}, "centre_na": {"NA": (1.5, 0.0)}})
    with pytest.raises(budget.BudgetError, match="centre lobe reaches zero"):
        found.ratio_bound(1)


@pytest.mark.parametrize("sigma, inside", [(1.0 / 3 - 1e-4, True), (1.0 / 3 + 1e-4, False)])
def test_centre_three_sigma_either_side_of_1_na(sigma, inside):
    found = synthetic({"centre_na": {"NA": (sigma, 0.0)}}, {"r": 0.4, "centre_na": 2.0, "fwhm_mv": 250.0,
                                                          "surround_na": 0.6, "surround_pct": 30.0})
    assert budget.inside(found, {"centre_na": (1.0, math.inf)})["centre_na"][2] is inside


@pytest.mark.parametrize("nominal, sigma, inside", [(280.0, 40.0 - 1e-3, True), (280.0, 40.0 + 1e-3, False),
                                                     (200.0, 80.0 / 3 - 1e-3, True), (200.0, 80.0 / 3 + 1e-3, False)])
def test_fwhm_three_sigma_either_side_of_its_limits(nominal, sigma, inside):
    found = synthetic({"fwhm_mv": {"NA": (0.0, sigma)}}, {"r": 0.4, "centre_na": 4.0, "fwhm_mv": nominal,
                                                        "surround_na": 0.6, "surround_pct": 15.0})
    assert budget.inside(found, {"fwhm_mv": (120.0, 400.0)})["fwhm_mv"][2] is inside


@pytest.mark.parametrize("sigma, inside", [(0.0999, True), (0.1001, False)])
def test_surround_three_sigma_either_side_of_5_pct(sigma, inside):
    # depth 0.5 nA on a fixed 4 nA centre: the bound is 100 (0.5 - 3 sigma) / 4
    found = synthetic({"surround_na": {"NA": (sigma, 0.0)}, "centre_na": {"NA": (0.0, 0.0)}},
                      {"r": 0.4, "centre_na": 4.0, "fwhm_mv": 250.0, "surround_na": 0.5, "surround_pct": 12.5})
    assert budget.inside(found, {"surround_pct": (5.0, math.inf)})["surround_pct"][2] is inside


# ------------------------------------------------------------------------------
# Agreement with a Monte Carlo run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("measured, within", [(1.0 / 1.249, True), (1.0 / 1.251, False), (1.0 / 0.751, True),
                                              (1.0 / 0.749, False)])
def test_agreement_either_side_of_25_pct(measured, within):
    found = synthetic({"NA": (1.0, 0.0)})
    samples = [{figure: 0.0 for figure in budget.FIGURES} for _ in range(2)]
    for sample, sign in zip(samples, (1, -1)):
        for figure in budget.FIGURES:
            sample[figure] = sign * measured / math.sqrt(2)
    lines = budget.comparison(found, samples, 1)
    verdicts = [line for line in lines if line.startswith(budget.AGREEMENT)]
    assert len(verdicts) == len(budget.AGREEMENT)
    assert all(("within" in line) is within and ("OUTSIDE" in line) is not within for line in verdicts)


def test_agreement_of_samples_without_spread_fails():
    samples = [{figure: 1.0 for figure in budget.FIGURES} for _ in range(3)]
    with pytest.raises(budget.BudgetError, match="no spread"):
        budget.agreement(synthetic({"NA": (1.0, 0.0)}), samples, "r")


# ------------------------------------------------------------------------------
# Bench copy of the cell
# ------------------------------------------------------------------------------

def line_of(text, start):
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, f"{len(found)} lines start with {start}"
    return found[0].split()


@pytest.mark.parametrize("device, sign", [("NDB", -1), ("PBCA1", 1)])
def test_higher_threshold_moves_the_gate_away_from_conduction(device, sign):
    text = budget.bench_cell(record.load(DESIGN), (device, "vt", 0.002))
    shift = line_of(text, f"Vshift_{device} ")
    assert float(shift[3]) == pytest.approx(sign * 0.002)
    for copy in range(record.load(DESIGN).device(device).count):
        name = f"X{device}_{copy}" if record.load(DESIGN).device(device).count > 1 else f"X{device}"
        assert line_of(text, f"{name} ")[2] == f"gate_{device}"


def test_beta_source_sits_inside_the_diode_ammeter():
    text = budget.bench_cell(record.load(DESIGN), ("NDR", "beta", 0.01))
    sense, inner = line_of(text, "Vsense_nref "), line_of(text, "Vbeta_NDR ")
    copy = line_of(text, "Fbeta_NDR ")
    assert sense[1:3] == ["nref", "sense_NDR"] and inner[1:3] == ["sense_NDR", "beta_NDR"]
    assert copy[1:5] == ["sense_NDR", "vss", "Vbeta_NDR", "0.01"]
    # every finger of the repeated diode sits inside its ammeter and its beta source
    assert [line_of(text, f"XNDR_{copy} ")[1] for copy in range(2)] == ["beta_NDR", "beta_NDR"]


def test_the_bump_diode_closed_by_its_follower_is_sensed_at_its_drain():
    design = record.load(DESIGN)
    found = budget.diode(design, "nbump")
    assert found.name == "NDB" and found.nets["d"] == "nbd"
    text = budget.bench_cell(design)
    assert line_of(text, "Vsense_nbump ")[1:3] == ["nbd", "sense_NDB"]
    assert [line_of(text, f"XNDB_{copy} ")[1] for copy in range(2)] == ["sense_NDB", "sense_NDB"]


def test_a_net_with_no_diode_and_no_follower_fails():
    with pytest.raises(budget.BudgetError, match="0 diodes sit on cxa"):
        budget.diode(record.load(DESIGN), "cxa")


def test_bench_copy_refuses_an_unknown_device():
    with pytest.raises(budget.BudgetError, match="no device NOKIT"):
        budget.bench_cell(record.load(DESIGN), ("NOKIT", "vt", 0.001))


ROW = "[[spec]]\nname = 'surround'\nfigure = 'profile.surround_pct'\nmin = 5\n"


@pytest.mark.parametrize("text", ["[[corner]\nname = 'typical'\n",
                                  "[[corner]]\nname = 'typical'\nprocess = 'tt'\ntemp = 27\n" + ROW,
                                  "[[corner]]\nname = 'typical'\nprocess = 'nokit'\nvdd = 3.3\ntemp = 27\n" + ROW])
def test_garbled_limits_fail(tmp_path, text):
    (tmp_path / "cosine.limits.toml").write_text(text)
    with pytest.raises(budget.BudgetError):
        budget.corner("typical", tmp_path / "cosine.limits.toml")


def test_unknown_corner_fails_before_any_run():
    done = nemora("budget", "cosine", "--corners", "nokit_corner", "-j", "1")
    assert done.returncode == 1
    assert "no corner 'nokit_corner'" in done.stderr


def test_figures_read_r_at_the_bump_peak():
    points = 801
    table = {name: [] for name in budget.COLUMNS}
    for k in range(points):
        x = -1 + 2 * k / (points - 1)
        bump = 10e-9 * math.exp(-((x - 0.05) / 0.2) ** 2)
        table["dv"].append(x)
        table["ibump"].append(bump)
        table["ireplica"].append(4e-9)
        table["iout"].append(20e-9 + bump * (bump - 4e-9) / (bump + 4e-9))
        table["idd"].append(0.3e-6)
        table["nref"].append(0.5)
    found = budget.figures(table)
    assert found["r"] == pytest.approx(0.4, rel=1e-4)
    assert found["surround_pct"] == pytest.approx(100 * found["surround_na"] / found["centre_na"])


# ------------------------------------------------------------------------------
# Against ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def slow_cold():
    design = record.load(DESIGN)
    workers = sim.cores()
    return budget.run(design, CORNER, workers), budget.monte_carlo(design, CORNER, SEEDS, workers)


@pytest.mark.sim
@pytest.mark.parametrize("figure", [pytest.param(figure, marks=listed(f"budget_spread_{figure}"))
                                    for figure in budget.AGREEMENT])
def test_budget_spread_against_40_mismatch_samples(slow_cold, figure):
    found, samples = slow_cold
    predicted, measured, error = budget.agreement(found, samples, figure)
    assert abs(error) <= budget.TOLERANCE, f"{figure}: budget sigma {predicted:.4g}, sample deviation {measured:.4g}"


@pytest.mark.sim
def test_tail_terms_of_r_against_hand_calculation(slow_cold):
    # r follows the replica's tail current, so a beta error of NTAILR moves r by r sigma_beta
    # and a VT error by r gm/ID sigma_VT, with gm/ID of the fitted model at the tail's current
    found, _ = slow_cold
    design = record.load(DESIGN)
    tail = design.device("NTAILR")
    device = next(one for one in found.devices if one.name == "NTAILR")
    vt_term, beta_term = found.terms["r"]["NTAILR"]
    r = found.nominal["r"]

    fits = char.load(FITS / "char_hv_nmos.json", "sg13_hv_nmos")
    model = char.model_at(fits, "ss", -40.0, tail.w, tail.l)
    current = 1e-9 * design.raw["ibias_na"] * tail.w / design.device("NBIAS").w
    ic = current / (model["ispec_sq"] * tail.w / tail.l)
    gm_id = ekv.gm_over_id(ic, model["n"], ekv.ut(-40.0))

    assert beta_term == pytest.approx(r * device.sigma_beta, rel=0.25)
    assert vt_term == pytest.approx(-r * gm_id * device.sigma_vt, rel=0.25)


@pytest.mark.sim
@pytest.mark.parametrize("device, sign", [("PSTC", -1), ("PSTD", 1)])
def test_the_steering_pair_at_balance_against_hand_calculation(slow_cold, device, sign):
    # vdc sits at vc, so the pair splits the trim current in halves, and a VT step of
    # one side moves a quarter of the trim over n UT: a higher |VT| of PSTC passes less
    # of the trim into nref and lowers r, one of PSTD passes more
    found, _ = slow_cold
    design = record.load(DESIGN)
    fixed, trim = cosine.logical(design)["PRMA1"], design.device("PRTA1")
    share = (trim.ng / fixed.ng) / (1 + trim.ng / fixed.ng / 2)
    one = next(entry for entry in found.devices if entry.name == device)
    fits = char.load(FITS / "char_hv_pmos.json", "sg13_hv_pmos")
    steer = design.device(device)
    n = char.model_at(fits, "ss", -40.0, steer.w, steer.l)["n"]
    vt_term = found.terms["r"][device][0]
    assert device in [name for name, _ in found.ranking("r")]
    assert vt_term == pytest.approx(sign * found.nominal["r"] * share * one.sigma_vt / (4 * n * ekv.ut(-40.0)), rel=0.25)
