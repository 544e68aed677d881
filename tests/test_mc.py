# ------------------------------------------------------------------------------
# test_mc.py : the Monte Carlo score of the profile rows
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from nemora import cli, mc, measure, sim

ROOT      = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "nemora_cosine.spice"
LIMITS    = ROOT / "signoff" / "cosine.limits.toml"

FWHM     = mc.Row("fwhm", "profile.fwhm_mv", 120.0, 400.0, "mV", None, False)
SURROUND = mc.Row("surround", "profile.surround_pct", 5.0, None, "%", None, False)
SUPPLY   = mc.Row("supply_current", "profile.idd_ua", None, 2.0, "uA", None, False)
OFFSET   = mc.Row("peak_offset", "profile.peak_mv", -45.0, 45.0, "mV", "3sigma", False)


def samples(row, values):
    """{seed: figures} holding one figure, seeds from 1 on."""
    return {seed: {row.key: value} for seed, value in enumerate(values, start=1)}


def command(*args):
    return subprocess.run([sys.executable, "-m", "nemora", "mc", "cosine", *args], cwd=ROOT, capture_output=True,
                          text=True)


def void_run(text, cells, corner, params, seed, folder):
    """A run whose replica output follows dV, as a broken cell's would."""
    folder = Path(folder)
    folder.mkdir(parents=True)
    dv = [-1.0] * 10 + [-1.0 + i / 200 for i in range(401)]
    rows = [f"{x:.6g} {1e-8 * (1 - x * x):.6g} 3e-7 {1.65 + 0.1 * x:.6g}" for x in dv]
    (folder / measure.PROFILE_FILE).write_text("\n".join(["dv iout idd nref"] + rows) + "\n")
    return sim.Run(folder, folder / "run.sp", "")


# ------------------------------------------------------------------------------
# Counting
# ------------------------------------------------------------------------------

def test_values_just_past_a_limit_are_outside_and_on_it_inside():
    found = mc.score(samples(FWHM, [119.999, 120.0, 400.0, 400.001]), FWHM)
    assert found.outside == 2
    assert mc.outside(119.999, FWHM) and mc.outside(400.001, FWHM)
    assert not mc.outside(120.0, FWHM) and not mc.outside(400.0, FWHM)

    assert mc.score(samples(SURROUND, [4.999, 5.0]), SURROUND).outside == 1
    assert mc.score(samples(SUPPLY, [2.0, 2.001]), SUPPLY).outside == 1


def test_one_sided_rows_pick_the_least_or_greatest_in_either_order():
    assert mc.worst({1: 6.0, 2: 5.5}, SURROUND) == (2, 5.5)
    assert mc.worst({1: 5.5, 2: 6.0}, SURROUND) == (1, 5.5)
    assert mc.worst({1: 0.3, 2: 1.9}, SUPPLY) == (2, 1.9)
    assert mc.worst({1: 1.9, 2: 0.3}, SUPPLY) == (1, 1.9)


def test_two_sided_rows_pick_the_side_nearer_its_limit_in_either_order():
    # 395 mV is 5 mV inside the max, 130 mV is 10 mV inside the min
    assert mc.worst({1: 130.0, 2: 395.0}, FWHM) == (2, 395.0)
    assert mc.worst({1: 395.0, 2: 130.0}, FWHM) == (1, 395.0)

    # 125 mV is 5 mV inside the min, 390 mV is 10 mV inside the max
    assert mc.worst({1: 125.0, 2: 390.0}, FWHM) == (1, 125.0)
    assert mc.worst({1: 390.0, 2: 125.0}, FWHM) == (2, 125.0)

    # one past its limit beats one that is nearer the other limit
    assert mc.worst({1: 399.0, 2: 119.0}, FWHM) == (2, 119.0)


def test_three_sigma_meets_a_hand_calculation():
    # mean -12, sample deviation 2
    assert mc.three_sigma([-10.0, -12.0, -14.0]) == pytest.approx(12.0 + 3 * 2.0)

    # every sample inside, and |0| + 3 * 40 * sqrt(2) outside 45 mV
    found = mc.score(samples(OFFSET, [40.0, -40.0]), OFFSET)
    assert found.outside == 0
    assert found.three_sigma == pytest.approx(3 * 40.0 * 2 ** 0.5)
    assert mc.lines([found])[0].endswith(f"3sigma {found.three_sigma:.4g} mV outside")

    with pytest.raises(mc.MonteCarloError, match="2 samples or more"):
        mc.three_sigma([3.0])


def test_a_line_names_the_count_the_worst_and_its_seed():
    found = mc.score(samples(SURROUND, [7.0, 4.9, 6.0]), SURROUND)
    assert mc.lines([found]) == ["surround  min 5 %  1 of 3 samples outside  worst 4.9 % (seed 2)"]


def test_a_sample_without_the_figure_fails_naming_its_seed():
    with pytest.raises(mc.MonteCarloError, match="seed 2 gave fwhm_mv = None"):
        mc.score({1: {"fwhm_mv": 200.0}, 2: {"peak_mv": 1.0}}, FWHM)


def test_a_failed_run_fails_the_score_naming_its_seed():
    found = [mc.Sample(7, {"fwhm_mv": 200.0}, None), mc.Sample(8, None, "ngspice failed in run folder")]
    with pytest.raises(mc.MonteCarloError, match=r"1 of 2 runs gave no figures(.|\n)*seed 8: ngspice failed"):
        mc.collect(found)


def test_a_void_run_exits_non_zero_naming_its_seed(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sim, "run", void_run)
    code = cli.main(["mc", "cosine", "--corner", "typical", "-n", "2", "--seed", "31", "-j", "1",
                     "--netlist", str(SCHEMATIC), "--out", str(tmp_path)])
    captured = capsys.readouterr()
    assert code != 0
    assert "seed 31: void run" in captured.err and "seed 32: void run" in captured.err
    assert "samples outside" not in captured.out


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("args", [("--seed", "x"), ("--seed", "0"), ("-n", "-3"), ("-n", "2.5")])
def test_a_garbled_seed_or_count_fails_before_any_run(args, tmp_path):
    done = command("--corner", "typical", "--netlist", str(SCHEMATIC), "--out", str(tmp_path), *args)
    assert done.returncode != 0
    assert f"a whole number of 1 or more, not '{args[1]}'" in done.stderr
    assert not any(tmp_path.iterdir())


def test_a_missing_netlist_fails_with_its_path(tmp_path):
    missing = tmp_path / "nemora_cosine.spice"
    done = command("--corner", "typical", "--netlist", str(missing), "--out", str(tmp_path))
    assert done.returncode != 0
    assert f"no netlist {missing}" in done.stderr


def test_a_netlist_without_the_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt nemora_other vdd vss\n.ends\n")
    done = command("--corner", "typical", "--netlist", str(other), "--out", str(tmp_path))
    assert done.returncode != 0
    assert "defines no .subckt nemora_cosine" in done.stderr


def test_an_unknown_corner_fails_naming_the_known_ones(tmp_path):
    done = command("--corner", "lukewarm", "--netlist", str(SCHEMATIC), "--out", str(tmp_path))
    assert done.returncode != 0
    assert "no corner 'lukewarm'" in done.stderr and "slow_cold" in done.stderr


# ------------------------------------------------------------------------------
# Whole path
# ------------------------------------------------------------------------------

@pytest.mark.sim
def test_two_samples_on_the_schematic_at_typical(tmp_path):
    done = command("--corner", "typical", "-n", "2", "--seed", "7", "-j", "2", "--netlist", str(SCHEMATIC),
                   "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    printed = done.stdout.splitlines()
    assert printed[-1] == "mc: 2 samples at typical from seed 7"

    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["figure"].startswith("profile.")]
    assert len(printed) == len(rows) + 1
    for row, line in zip(rows, printed):
        match = re.match(rf"{row['name']}\s.*\s([0-2]) of 2 samples outside\s+worst (\S+) .*\(seed (7|8)\)", line)
        assert match, line

        # the worst printed is that seed's own figure
        figures = measure.figures("profile", tmp_path / "cosine.typical" / f"seed_{match[3]}")
        assert float(match[2]) == pytest.approx(figures[row["figure"].removeprefix("profile.")], rel=1e-3)
