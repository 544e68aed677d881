# ------------------------------------------------------------------------------
# test_settling.py : the sizing model's settling and trim against ngspice
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest
from conftest import listed

from nemora import budget, char, cosine, measure, record as records, sim, spec

ROOT   = Path(__file__).resolve().parents[1]
CELL   = ROOT / "cells" / "nemora_cosine.spice"
CORNER = "slow_cold"
LEVEL  = 0.45      # V of dV, in the surround, where the bump's diode carries little current

pytestmark = pytest.mark.sim


@pytest.fixture(scope="module")
def model():
    fits = char.load_fits({name: ROOT / path for name, path in char.FITS.items()})
    condition = next(one for one in spec.conditions(limits=ROOT / spec.LIMITS) if one.name == CORNER)
    return cosine.build(cosine.sizes_of(records.load(ROOT / cosine.RECORD)), condition, fits)


def run(deck, folder, **params):
    corner, levels = budget.corner(CORNER, ROOT / budget.LIMITS)
    sim.run(sim.body(ROOT / "benches" / deck), CELL, corner, levels | params, folder=folder)
    return folder


# ------------------------------------------------------------------------------
# Time constant of nbd
# ------------------------------------------------------------------------------

def admittance(folder):
    """(G in S, C in F) of nbd from the node bench: G at its lowest frequency, C at 1 kHz."""
    table = measure.read_table(folder / "node.dat", ("frequency", "z_re", "z_im"))
    frequency = np.array(table["frequency"])
    y = 1 / (np.array(table["z_re"]) + 1j * np.array(table["z_im"]))
    k = int(np.argmin(abs(frequency - 1e3)))
    return float(y.real[0]), float(y.imag[k] / (2 * np.pi * frequency[k]))


@pytest.fixture(scope="module")
def node(tmp_path_factory):
    return admittance(run("node.sp", tmp_path_factory.mktemp("node") / "run", level=LEVEL))


def test_the_node_capacitance_against_the_node_bench(model, node):
    # the schematic has no wiring, so the model's devices alone are set beside it;
    # the model leaves out the gate's inversion charge beyond weak inversion, so it
    # reads somewhat low
    _, capacitance = node
    assert model.capacitance("nbd", wiring=False) == pytest.approx(capacitance, rel=0.20)


@listed("model_node_tau")
def test_the_time_constant_against_the_node_bench(model, node):
    conductance, capacitance = node
    current = float(model.profile(dv=[LEVEL])["ibump"][0])
    assert model.time_constant("nbd", "NDB", current, "NBF", wiring=False) == pytest.approx(capacitance / conductance,
                                                                                      rel=0.20)


# ------------------------------------------------------------------------------
# Settling of each step
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench(schematic_benches):
    """The step bench's figures on the schematic at slow_cold, from the session's shared runs."""
    folder, _ = schematic_benches
    return measure.step_figures(measure.read_table(folder / f"step_{CORNER}" / measure.STEP_FILE, measure.STEP_COLUMNS))


def name_of(step):
    return f"step_{round(1e3 * step[0])}_{round(1e3 * step[1])}"


@listed("model_slowest_step")
def test_the_slowest_step_against_the_step_bench(model, bench):
    counted = [step for step in model.step_settling() if step[2] is not None]
    slowest = max(counted, key=lambda step: step[2])
    assert (1e3 * slowest[0], 1e3 * slowest[1]) == pytest.approx((bench["worst_from_mv"], bench["worst_to_mv"]))
    assert 1e6 * slowest[2] == pytest.approx(bench["settle_us"], rel=0.25)


@listed("model_step_change")
def test_the_changes_of_the_steps_against_the_step_bench(model, bench):
    # every step that the bench counts, where the change is at least 5 % of the centre peak
    for step in model.step_settling():
        if f"{name_of(step)}_settle_us" in bench:
            assert 1e9 * step[4] == pytest.approx(bench[f"{name_of(step)}_change_na"], rel=0.25, abs=0.05), name_of(step)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def replica():
    """{corner: (r with the trim off, at balance, fully on)} on the schematic's budget bench, vdc at vc and 1 V
    either side of it."""
    design = records.load(ROOT / cosine.RECORD)
    text = budget.bench_cell(design)
    jobs = []
    names = budget.corners(ROOT / budget.LIMITS)
    for name in names:
        corner, levels = budget.corner(name, ROOT / budget.LIMITS)
        jobs += [(text, corner, levels | {"vdc": levels["vdc"] + side}, None) for side in (-1.0, 0.0, 1.0)]
    found = budget.simulate(jobs, sim.cores())
    return {name: tuple(found[3 * k + j]["r"] for j in range(3)) for k, name in enumerate(names)}


def test_the_trim_carries_its_finger_ratio_at_every_corner(replica):
    # the trim's share of the fixed current is the ratio of the trim's fingers to the
    # fixed stacks', as the model has it
    sizes = cosine.sizes_of(records.load(ROOT / cosine.RECORD))
    for name, (off, _, full) in replica.items():
        assert full / off - 1 == pytest.approx(sizes.trim_ng / sizes.ref_ng, rel=0.10), name


@listed("model_r_narrow_unit")
def test_the_model_r_against_the_budget_bench_at_every_corner(replica):
    fits = char.load_fits({name: ROOT / path for name, path in char.FITS.items()})
    sizes = cosine.sizes_of(records.load(ROOT / cosine.RECORD))
    for condition in spec.conditions(limits=ROOT / spec.LIMITS):
        r = cosine.build(sizes, condition, fits).figures()["r"]
        assert r == pytest.approx(replica[condition.name][1], rel=0.05), condition.name
