# ------------------------------------------------------------------------------
# test_benches.py : bench decks simulated on the schematic at tt
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from nemora import record, sim

ROOT   = Path(__file__).resolve().parents[1]
CELL   = ROOT / "cells" / "nemora_cosine.spice"
DESIGN = ROOT / "designs" / "cosine.json"
LIMITS = ROOT / "signoff" / "cosine.limits.toml"

# the bump core of the hand calculation, without its diode NDB and the copy into iout
BUMP_CORE = ("NIN1A", "NIN1B", "NIN2A", "NIN2B", "PLB1", "PLB2", "PBMA1", "PBMA2", "PBMB1", "PBMB2")

pytestmark = pytest.mark.sim


@dataclass
class Typical:
    corner: sim.Corner
    params: dict


@pytest.fixture(scope="module")
def typical():
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    entry = corners["typical"]
    return Typical(sim.Corner(entry["process"], entry["vdd"], entry["temp"]), dict(entry["params"]))


def bench(name, folder, typical, **params):
    """Run a bench deck at typical and its post; returns the printed figures."""
    sim.run(sim.body(ROOT / "benches" / f"{name}.sp"), CELL, typical.corner, typical.params | params, folder=folder)
    return post(name, folder)


def post(name, folder):
    """The figures that a bench's post prints for a finished run in folder."""
    done = subprocess.run([sys.executable, "-m", "nemora.measure", name, str(folder)], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, f"the post of {name} failed: {done.stdout}{done.stderr}"
    found = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"the post of {name} printed '{line}'"
        found[match[1]] = float(match[2])
    return found


@pytest.fixture(scope="module")
def profiles(tmp_path_factory, typical):
    return {ramp: bench("profile", tmp_path_factory.mktemp(f"profile_{ramp}"), typical, ramp=ramp) for ramp in ("40m", "80m")}


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

# each source of a level and the corner parameter that it must read
LEVELS = {"Vsup": "vdd", "Ibias": "iref", "Vc": "vcm", "Vdc": "vdc", "Vcm": "vcm", "Vout": "vout"}
# sources that a deck needs only when its cell has the pin
PINS = {"Vdc": "vdc"}


def own_levels(text):
    """Sources of a deck that set a level of their own, or are missing."""
    found, pins = {}, set()
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] in LEVELS:
            found[parts[0]] = parts[3] if len(parts) > 3 else ""
        if parts and parts[0].lower() == "xdut":
            pins = set(parts[1:-1])
    wrong = []
    for source, name in LEVELS.items():
        value = found.get(source)
        if value is None and source in PINS and PINS[source] not in pins:
            continue
        if value is None:
            wrong.append(f"{source} is missing")
        elif not re.fullmatch(rf"\{{{name}([+-][a-z]\w*)?\}}", value):
            wrong.append(f"{source} = {value}, not the corner's {name}")
    return wrong


@pytest.mark.parametrize("deck", sorted(path.name for path in (ROOT / "benches").glob("*.sp")))
def test_every_bench_reads_its_levels_from_the_corner(deck):
    assert own_levels((ROOT / "benches" / deck).read_text()) == []


@pytest.mark.parametrize("old, new, wrong", [
    ("Vdc     vdc     0       {vdc}", "Vdc     vdc     0       {vdd/2}", "Vdc = {vdd/2}, not the corner's vdc"),
    ("Vdc     vdc     0       {vdc}", "Vdc     vdc     0       1.65", "Vdc = 1.65, not the corner's vdc"),
    ("Vc      vc      0       {vcm}", "Vc      vc      0       {vdc}", "Vc = {vdc}, not the corner's vcm"),
    ("Vdc     vdc     0       {vdc}\n", "", "Vdc is missing"),
    ("Vc      vc      0       {vcm}\n", "", "Vc is missing"),
])
def test_a_bench_that_sets_a_level_itself_is_caught(old, new, wrong):
    text = (ROOT / "benches" / "profile.sp").read_text()
    assert old in text
    assert own_levels(text.replace(old, new)) == [wrong]


def test_a_cell_without_the_vdc_pin_needs_no_vdc_source():
    text = (ROOT / "benches" / "sine.sp").read_text()
    assert "vdc" not in text
    assert own_levels(text.replace("xdut vdd vss in_p in_n vc ibias", "xdut vdd vss in_p in_n vc vdc ibias")) == \
        ["Vdc is missing"]


# ------------------------------------------------------------------------------
# Profile
# ------------------------------------------------------------------------------

def test_peak_is_centred_at_tt(profiles):
    found = profiles["40m"]
    assert abs(found["peak_mv"]) < 5, f"peak at {found['peak_mv']:.3f} mV"


def test_profile_does_not_depend_on_the_ramp_rate(profiles):
    fast, slow = profiles["40m"], profiles["80m"]
    for name in ("idd_ua", "dc_na", "centre_na", "fwhm_mv", "surround_pct"):
        assert fast[name] == pytest.approx(slow[name], rel=0.02), f"{name}: {fast[name]:.5g} at 40 ms, {slow[name]:.5g} at 80 ms"

    # the peak sits near zero, so it is held to a part of the width
    assert abs(fast["peak_mv"] - slow["peak_mv"]) <= 0.02 * fast["fwhm_mv"]


def test_profile_prints_every_figure_of_the_limits(profiles):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    wanted = {row["figure"].split(".", 1)[1] for row in rows if row["figure"].startswith("profile.")}
    assert wanted and wanted <= set(profiles["40m"])


@pytest.mark.parametrize("name", ["profile", "asym"])
def test_the_slow_cold_operating_point_converges_without_the_transient_fallback(tmp_path, name):
    entry = next(one for one in tomllib.loads(LIMITS.read_text())["corner"] if one["name"] == "slow_cold")
    corner = sim.Corner(entry["process"], entry["vdd"], entry["temp"])
    run = sim.run(sim.body(ROOT / "benches" / f"{name}.sp"), CELL, corner, dict(entry["params"]), folder=tmp_path / "run")
    assert run.log.count("Initial Transient Solution") == (2 if name == "asym" else 1)
    assert "Transient op" not in run.log


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

def bump_core(ib):
    """A deck body of the bump core alone, its output held at 0.5 V."""
    design = record.load(DESIGN)
    lines = []
    for name in BUMP_CORE:
        device = design.device(name)
        assert device.block == "bump", f"{name} is in block {device.block}"
        nets = " ".join(device.nets[terminal] for terminal in record.TERMINALS)
        for copy in range(device.count):
            lines.append(f"X{record.instance_name(device, copy)} {nets} {device.model} w={device.w:g}u l={device.l:g}u ng={device.ng}")
    return "\n".join([
        "Vsup   vdd    0      {vdd}",
        "Vss    vss    0      0",
        f"Itail  tail_b 0      {ib:g}",
        "Vinp   in_p   0      {vcm}",
        "Vinn   in_n   0      {vcm}",
        "Vmeas  nbd    hold   0",
        "Vhold  hold   0      0.5",
        *lines,
        ".control",
        "op",
        "let ibump = i(vmeas)",
        "print ibump",
        ".endc",
    ])


def tail_current():
    """The bump's tail: ibias times NTAILB's width over NBIAS', at their one length."""
    design = record.load(DESIGN)
    return 1e-9 * design.raw["ibias_na"] * design.device("NTAILB").w / design.device("NBIAS").w


def bump_current(folder, typical, seed=None):
    ib = tail_current()
    log = sim.run(bump_core(ib), [], typical.corner, typical.params, seed=seed, folder=folder).log
    match = re.search(r"(?m)^ibump\s*=\s*(\S+)", log)
    assert match, "the bump deck printed no ibump"
    return float(match[1])


def test_bump_peak_against_hand_calculation(tmp_path, typical):
    design = record.load(DESIGN)
    hand = design.s_ratio["bump"] * tail_current() / 4
    measured = bump_current(tmp_path / "bump", typical)

    message = f"bump peak {1e9 * measured:.3f} nA against S_bump * Ib / 4 = {1e9 * hand:.3f} nA, Ib the tail"
    assert abs(measured / hand - 1) <= 0.25, message
    for wrong in (2 * hand, hand / 2):
        assert abs(measured / wrong - 1) > 0.25, message


# ------------------------------------------------------------------------------
# Step and asym
# ------------------------------------------------------------------------------

def test_step_bench_prints_its_settling(schematic_benches):
    # the session's shared run of the step bench on the schematic at typical
    folder, _ = schematic_benches
    found = post("step", folder / "step_typical")
    changes = [value for name, value in found.items() if name.endswith("_change_na")]
    times = [value for name, value in found.items() if name.endswith("_settle_us") and name != "settle_us"]
    assert len(changes) == 24 and len(times) == found["counted"]
    assert all(abs(change) > 0.1 for change in changes[:6]), changes
    assert 0.5 < found["settle_us"] < 50, f"settle_us = {found['settle_us']}"
    assert found["settle_us"] == max(times)


def test_asym_bench_prints_its_ratio(tmp_path, typical):
    found = bench("asym", tmp_path / "asym", typical)

    # vdc above vc deepens the surround
    assert found["lobe_ratio_span"] > 1, f"lobe_ratio_span = {found['lobe_ratio_span']}"
    assert found["lobe_ratio_span"] == pytest.approx(found["surround_high_pct"] / found["surround_low_pct"], rel=1e-4)


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

def test_runner_fails_on_an_ngspice_error(tmp_path, typical):
    with pytest.raises(sim.SimError, match="ngspice failed"):
        sim.run("xdut a b no_such_cell\n.op", CELL, typical.corner, folder=tmp_path / "run")


def test_runner_fails_without_the_cell(tmp_path, typical):
    with pytest.raises(sim.SimError, match="no cell netlist"):
        sim.run(".op", tmp_path / "absent.spice", typical.corner, folder=tmp_path / "run")


def test_runner_fails_without_the_kit(tmp_path, typical, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sim.SimError, match="PDK_ROOT"):
        sim.run(".op", CELL, typical.corner, folder=tmp_path / "run")


def test_runner_fails_without_ngspice(tmp_path, typical, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sim.SimError, match="ngspice is not on PATH"):
        sim.run(".op", CELL, typical.corner, folder=tmp_path / "run")


def test_runner_wants_a_fresh_folder(tmp_path, typical):
    (tmp_path / "used").mkdir()
    (tmp_path / "used" / "old.log").write_text("")
    with pytest.raises(sim.SimError, match="not empty"):
        sim.run(".op", CELL, typical.corner, folder=tmp_path / "used")


def test_runner_draws_mismatch_with_a_seed(tmp_path, typical):
    plain = bump_current(tmp_path / "plain", typical)
    drawn = [bump_current(tmp_path / f"run{run}", typical, seed) for run, seed in enumerate((1, 1, 2))]
    assert drawn[0] == drawn[1], "one seed drew two samples"
    assert len({plain, drawn[0], drawn[2]}) == 3, f"no mismatch drawn: {plain}, {drawn}"


def test_runner_deck_for_a_seed(typical):
    text = sim.deck(".op", CELL, sim.Corner("ss", 3.0, -40), {"vcm": 1.65}, seed=2)
    assert "cornerMOShv.lib mos_ss_mismatch" in text
    assert ".option seed=2" in text and ".temp -40" in text
    assert text.index(".op") < text.index(".param vdd=3.0") < text.index(".param vcm=1.65")
