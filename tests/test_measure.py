# ------------------------------------------------------------------------------
# test_measure.py : bench figures from synthetic data
# ------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

from nemora import measure

ROOT       = Path(__file__).resolve().parents[1]
HALF_WIDTH = 2 * math.sqrt(2 * math.log(2))


# ------------------------------------------------------------------------------
# Synthetic data
# ------------------------------------------------------------------------------

def gauss(x, centre, sigma):
    return math.exp(-((x - centre) ** 2) / (2 * sigma * sigma))


def profile(centre_na=4.5, fwhm_mv=270.0, peak_mv=0.0, left_pct=20.0, right_pct=20.0, dc_na=18.0, idd_ua=0.3,
            points=2001, nref=0.46, nref_move=0.0):
    """A ramp from -1 to +1 V: a Gaussian centre lobe and narrow surround dips at +-0.5 V."""
    sigma = fwhm_mv / 1e3 / HALF_WIDTH
    table = {name: [] for name in measure.PROFILE_COLUMNS}
    for k in range(points):
        x = -1 + 2 * k / (points - 1)
        y = (centre_na * gauss(x, peak_mv / 1e3, sigma) - left_pct / 100 * centre_na * gauss(x, -0.5, 0.06)
             - right_pct / 100 * centre_na * gauss(x, 0.5, 0.06))
        table["dv"].append(x)
        table["iout"].append(1e-9 * (dc_na + y))
        table["idd"].append(1e-6 * idd_ua * (0.9 + 0.1 * gauss(x, 0.0, 0.3)))
        table["nref"].append(nref * (1 + nref_move * (x + 1) / 2))
    return table


# iout above the DC level (nA) at each half step of the step bench's dV
LEVELS_NA = {0: 4.0, 1: 3.5, 2: 2.5, 3: 1.2, 4: 0.3, 5: -0.5, 6: -0.8, 7: -0.7, 8: -0.5, 9: -0.3, 10: -0.15,
             11: -0.05, 12: -0.01, 13: -0.005, 20: 0.0}


def steps(settle_us=None, levels_na=None, hold_us=400.0, dt_us=0.5, dc_na=18.0, half_v=0.05, pattern=None):
    """The step bench's levels of dV, each after the first with an exponential settling of iout; settle_us maps a
    step (from, to) in half steps to its settling time, 1 us where it is not given."""
    settle_us, levels_na = settle_us or {}, LEVELS_NA | (levels_na or {})
    pattern = pattern or measure.STEP_PATTERN
    table = {name: [] for name in measure.STEP_COLUMNS}
    per_hold = round(hold_us / dt_us)

    # first level, not timed
    before = dc_na + levels_na[pattern[0]]
    for k in range(per_hold + 1):
        table["time"].append(1e-6 * k * dt_us)
        table["dv"].append(half_v * pattern[0])
        table["iout"].append(1e-9 * before)

    for number, (first, last) in enumerate(zip(pattern, pattern[1:]), start=1):
        settle = settle_us.get((first, last), 1.0)
        tau = settle / math.log(1 / measure.SETTLE_BAND)
        final = dc_na + levels_na[last]
        change = final - before
        edge = number * hold_us
        for k in range(1, per_hold + 1):
            table["time"].append(1e-6 * (edge + k * dt_us))
            table["dv"].append(half_v * last)
            table["iout"].append(1e-9 * (final - change * math.exp(-k * dt_us / tau)))
        before = final
    return table


def write(path, table):
    """A table as ngspice's wrdata writes it, with a header of vector names."""
    names = list(table)
    lines = [" ".join(f"{name:<15}" for name in names)]
    for row in zip(*table.values()):
        lines.append(" ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_main(capsys, *argv):
    code = measure.main(list(argv))
    lines = capsys.readouterr().out.splitlines()
    return code, lines


def figures_of(lines):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


# ------------------------------------------------------------------------------
# Profile figures
# ------------------------------------------------------------------------------

def test_profile_reads_back_the_drawn_lobe():
    found = measure.profile_figures(profile())
    assert found["centre_na"] == pytest.approx(4.5, abs=1e-4)
    assert found["fwhm_mv"] == pytest.approx(270.0, abs=0.05)
    assert found["peak_mv"] == pytest.approx(0.0, abs=0.01)
    assert found["surround_pct"] == pytest.approx(20.0, abs=0.01)
    assert found["dc_na"] == pytest.approx(18.0, abs=1e-4)
    assert found["idd_ua"] == pytest.approx(0.3, rel=1e-9)
    assert found["fwhm_open"] == 0


@pytest.mark.parametrize("width, low, high", [(119, 0, 120), (121, 120, 400), (399, 120, 400), (401, 400, 2000)])
def test_fwhm_either_side_of_its_limits(width, low, high):
    found = measure.profile_figures(profile(fwhm_mv=width))
    assert found["fwhm_mv"] == pytest.approx(width, abs=0.05)
    assert low < found["fwhm_mv"] < high


@pytest.mark.parametrize("height", [0.99, 1.01])
def test_centre_either_side_of_1_na(height):
    found = measure.profile_figures(profile(centre_na=height))
    assert found["centre_na"] == pytest.approx(height, abs=1e-5)
    assert (found["centre_na"] >= 1) == (height > 1)


@pytest.mark.parametrize("depth", [4.9, 5.1])
def test_surround_either_side_of_5_pct(depth):
    found = measure.profile_figures(profile(left_pct=depth, right_pct=depth))
    assert found["surround_pct"] == pytest.approx(depth, abs=0.01)
    assert (found["surround_pct"] >= 5) == (depth > 5)


@pytest.mark.parametrize("offset", [-46, -44, 44, 46])
def test_peak_either_side_of_45_mv(offset):
    found = measure.profile_figures(profile(peak_mv=offset))
    assert found["peak_mv"] == pytest.approx(offset, abs=0.01)
    assert (abs(found["peak_mv"]) <= 45) == (abs(offset) < 45)


@pytest.mark.parametrize("current", [1.99, 2.01])
def test_idd_either_side_of_2_ua(current):
    found = measure.profile_figures(profile(idd_ua=current))
    assert found["idd_ua"] == pytest.approx(current, rel=1e-9)
    assert (found["idd_ua"] <= 2) == (current < 2)


@pytest.mark.parametrize("left, right", [(10.0, 20.0), (20.0, 10.0)])
def test_surround_is_the_deeper_side(left, right):
    found = measure.profile_figures(profile(left_pct=left, right_pct=right))
    assert found["surround_pct"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("left, right", [(10.0, 20.0), (20.0, 10.0)])
def test_each_side_of_the_surround_is_read_apart(left, right):
    found = measure.profile_figures(profile(left_pct=left, right_pct=right))
    assert found["surround_left_na"] == pytest.approx(left / 100 * 4.5, rel=0.01)
    assert found["surround_right_na"] == pytest.approx(right / 100 * 4.5, rel=0.01)


@pytest.mark.parametrize("end", ["left", "right", "both"])
def test_dc_level_is_a_median_that_ignores_outliers(end):
    plain = measure.profile_figures(profile())
    table = profile()
    last = len(table["iout"]) - 1
    spikes = {"left": range(0, 5), "right": range(last - 4, last + 1), "both": [0, 1, 2, last - 1, last]}[end]
    for k in spikes:
        table["iout"][k] += 3e-9
    found = measure.profile_figures(table)

    # a mean over the 400 outer points would move by 5 * 3 / 400 nA
    assert found["dc_na"] == pytest.approx(18.0, abs=1e-4)
    for name in ("centre_na", "fwhm_mv", "surround_pct"):
        assert found[name] == pytest.approx(plain[name], rel=1e-4)


def test_first_level_is_not_read():
    table = profile()
    hold = {"dv": [-1.0] * 100, "iout": [25e-9] * 100, "idd": [5e-6] * 100, "nref": [0.40] * 100}
    held = {name: hold[name] + values for name, values in table.items()}
    assert measure.profile_figures(held) == measure.profile_figures(table)


def test_parabola_vertex_by_hand():
    # through (-1, 1), (0, 3), (1, 2): y = -1.5 x^2 + 0.5 x + 3, vertex at x = 1/6, y = 3 + 1/24
    x, y = measure.vertex([-1.0, 0.0, 1.0], [1.0, 3.0, 2.0])
    assert x == pytest.approx(1 / 6, rel=1e-12)
    assert y == pytest.approx(73 / 24, rel=1e-12)


def test_parabola_lobe_between_samples():
    # a parabolic lobe with its vertex at 12.3456 mV, between samples 1 mV apart
    table = profile(centre_na=0.0, left_pct=0.0, right_pct=0.0)
    for k, x in enumerate(table["dv"]):
        table["iout"][k] += 1e-9 * max(0.0, 2.0 * (1 - ((x - 0.0123456) / 0.2) ** 2))
    found = measure.profile_figures(table)
    assert found["peak_mv"] == pytest.approx(12.3456, abs=1e-6)
    assert found["centre_na"] == pytest.approx(2.0, abs=1e-9)
    assert found["fwhm_mv"] == pytest.approx(2 * 200 / math.sqrt(2), abs=0.01)


def test_vanished_lobe_gives_true_figures(tmp_path, capsys):
    # a dip and no lobe: iout never rises above the DC level
    table = profile(centre_na=0.0, left_pct=0.0, right_pct=0.0)
    for k, x in enumerate(table["dv"]):
        if abs(x) < 0.5:
            table["iout"][k] -= 1e-9 * (1 + math.cos(2 * math.pi * x)) / 2
    write(tmp_path / measure.PROFILE_FILE, table)
    code, lines = run_main(capsys, "profile", str(tmp_path))
    assert code == 0, lines
    found = figures_of(lines)
    assert found["centre_na"] == 0
    assert found["fwhm_mv"] == 0
    assert found["surround_pct"] == 0
    assert found["peak_mv"] == pytest.approx(-1000)


def test_dead_bump_gives_figures_below_the_centre_limit():
    table = profile(centre_na=0.0, left_pct=0.0, right_pct=0.0)
    for k, x in enumerate(table["dv"]):
        table["iout"][k] += 1e-15 * math.sin(37 * x)
    found = measure.profile_figures(table)
    assert 0 < found["centre_na"] < 1e-5


def test_lobe_open_at_the_sweep_end_is_measured_to_the_end():
    table = profile(centre_na=0.0, left_pct=0.0, right_pct=0.0)
    for k, x in enumerate(table["dv"]):
        table["iout"][k] += 1e-9 * 3 * (1 + math.tanh(5 * x)) / 2
    found = measure.profile_figures(table)
    assert found["fwhm_open"] == 1
    assert found["peak_mv"] == pytest.approx(1000)

    # half height on the rising side, from the DC level found
    dc = found["dc_na"] - 18.0
    half = dc + (3 * (1 + math.tanh(5)) / 2 - dc) / 2
    left = math.atanh(2 * half / 3 - 1) / 5
    assert found["fwhm_mv"] == pytest.approx(1e3 * (1 - left), abs=0.01)


def test_replica_move_under_1_pct_is_read():
    found = measure.profile_figures(profile(nref_move=0.008))
    assert found["centre_na"] == pytest.approx(4.5, abs=1e-4)


def test_replica_move_over_1_pct_voids_the_run(tmp_path, capsys):
    write(tmp_path / measure.PROFILE_FILE, profile(nref_move=0.02))
    code, lines = run_main(capsys, "profile", str(tmp_path))
    assert code != 0
    assert len(lines) == 1 and lines[0].startswith("Error: void run, the replica output moved by 1.98 %"), lines


# ------------------------------------------------------------------------------
# Data that give no figure
# ------------------------------------------------------------------------------

def _garbled(path):
    path.write_text("dv iout idd nref\n-1.0 1.8e-8 3e-7\nthis is not data\n")


def _missing_column(path):
    table = profile()
    del table["nref"]
    write(path, table)


def _nan(path):
    table = profile()
    table["iout"][1000] = math.nan
    write(path, table)


def _few_points(path):
    write(path, profile(points=150))


def _falling(path):
    table = profile()
    table["dv"][700], table["dv"][701] = table["dv"][701], table["dv"][700]
    write(path, table)


def _header_only(path):
    path.write_text("dv iout idd nref\n")


def _text_value(path):
    table = profile()
    write(path, table)
    path.write_text(path.read_text().replace(f"{table['iout'][5]: .8e}", " 1.8e-8x", 1))


@pytest.mark.parametrize("spoil", [None, _garbled, _missing_column, _nan, _few_points, _falling, _header_only, _text_value],
                         ids=["missing", "garbled", "missing_column", "nan", "few_points", "falling_dv", "header_only",
                              "text_value"])
def test_bad_profile_data_fail(tmp_path, capsys, spoil):
    if spoil:
        spoil(tmp_path / measure.PROFILE_FILE)
    code, lines = run_main(capsys, "profile", str(tmp_path))
    assert code != 0
    assert len(lines) == 1 and lines[0].startswith("Error: "), lines


def test_sweep_short_of_the_outer_band_fails(capsys, tmp_path):
    table = profile()
    part = {name: values[196:] for name, values in table.items()}
    write(tmp_path / measure.PROFILE_FILE, part)
    code, lines = run_main(capsys, "profile", str(tmp_path))
    assert code != 0 and lines[0].startswith("Error: fewer than")


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, lines = run_main(capsys, "profile")
    assert code != 0 and lines[0].startswith("Error: ")


# ------------------------------------------------------------------------------
# Step figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("settle", [49.0, 51.0])
def test_settle_either_side_of_50_us(settle):
    found = measure.step_figures(steps({(4, 6): settle}))
    assert found["settle_us"] == pytest.approx(settle, abs=0.01)
    assert (found["settle_us"] <= 50) == (settle < 50)
    assert (found["worst_from_mv"], found["worst_to_mv"]) == (200, 300)


@pytest.mark.parametrize("times", [(3.0, 7.0), (7.0, 3.0)])
def test_settle_is_the_worst_step(times):
    found = measure.step_figures(steps({(8, 10): times[0], (10, 8): times[1]}))
    assert found["settle_us"] == pytest.approx(7.0, abs=0.01)
    assert found["step_400_500_settle_us"] == pytest.approx(times[0], abs=0.01)
    assert found["step_500_400_settle_us"] == pytest.approx(times[1], abs=0.01)
    assert found["step_400_500_change_na"] == pytest.approx(0.35, rel=1e-6)
    assert found["step_500_400_change_na"] == pytest.approx(-0.35, rel=1e-6)
    assert (found["worst_from_mv"], found["worst_to_mv"]) == ((400, 500) if times[0] > times[1] else (500, 400))


@pytest.mark.parametrize("change_na, counted", [(0.199, False), (0.201, True)])
def test_a_step_counts_from_5_percent_of_the_centre_peak(change_na, counted):
    # the centre peak is 4 nA, so a step counts from 0.2 nA; the step 550 to 650 mV is slow
    found = measure.step_figures(steps({(11, 13): 150.0}, {11: -0.3, 13: -0.3 + change_na}))
    assert found["centre_na"] == pytest.approx(4.0, rel=1e-6)
    assert found["step_550_650_change_na"] == pytest.approx(change_na, rel=1e-4)
    assert ("step_550_650_settle_us" in found) == counted
    assert found["settle_us"] == pytest.approx(150.0 if counted else 1.0, abs=0.05)


def test_every_step_of_the_row_is_timed():
    found = measure.step_figures(steps())
    starts = [round(50 * k) for k in range(12)]
    names = {f"step_{a}_{a + 100}" for a in starts} | {f"step_{a + 100}_{a}" for a in starts}
    assert {name[:-len("_change_na")] for name in found if name.endswith("_change_na")} == names
    assert found["counted"] == sum(abs(LEVELS_NA[b] - LEVELS_NA[a]) >= 0.2 for a, b in
                                   zip(measure.STEP_PATTERN, measure.STEP_PATTERN[1:]) if abs(b - a) == 2)


def test_six_steps_from_a_file(tmp_path, capsys):
    times = {(0, 2): 20.0, (2, 4): 5.0, (4, 6): 33.0, (6, 4): 10.0, (4, 2): 4.0, (2, 0): 3.0}
    write(tmp_path / measure.STEP_FILE, steps(times))
    code, lines = run_main(capsys, "step", str(tmp_path))
    assert code == 0, lines
    found = figures_of(lines)
    assert found["settle_us"] == pytest.approx(33.0, abs=0.05)
    assert [found[f"step_{50 * a}_{50 * b}_settle_us"] for a, b in times] == pytest.approx(list(times.values()), abs=0.05)


def test_a_step_unsettled_at_the_end_of_its_hold_fails(capsys, tmp_path):
    write(tmp_path / measure.STEP_FILE, steps({(6, 8): 390.0}))
    code, lines = run_main(capsys, "step", str(tmp_path))
    assert code != 0 and "from 300 to 400 mV is still outside its band" in lines[0], lines


def test_no_step_that_counts_fails(capsys, tmp_path):
    flat = {k: 0.01 * k for k in LEVELS_NA}
    write(tmp_path / measure.STEP_FILE, steps(levels_na=flat))
    code, lines = run_main(capsys, "step", str(tmp_path))
    assert code != 0 and lines[0].startswith("Error: iout at dV = 0 lies"), lines


def test_levels_off_the_pattern_fail(capsys, tmp_path):
    pattern = list(measure.STEP_PATTERN)
    pattern[7] = 9
    write(tmp_path / measure.STEP_FILE, steps(pattern=pattern, levels_na={9: -0.3}))
    code, lines = run_main(capsys, "step", str(tmp_path))
    assert code != 0 and lines[0].startswith("Error: level 7 of dV is 0.45 V, not 10 half steps"), lines


def test_step_data_cut_short_fails(tmp_path, capsys):
    table = steps()
    cut = {name: values[:len(values) * 20 // 27] for name, values in table.items()}
    write(tmp_path / measure.STEP_FILE, cut)
    code, lines = run_main(capsys, "step", str(tmp_path))
    assert code != 0 and lines[0].startswith("Error: found 20 levels"), lines


@pytest.mark.parametrize("spoil", [None, _garbled, _nan])
def test_bad_step_data_fail(tmp_path, capsys, spoil):
    if spoil:
        table = steps()
        if spoil is _nan:
            table["iout"][3000] = math.nan
            write(tmp_path / measure.STEP_FILE, table)
        else:
            (tmp_path / measure.STEP_FILE).write_text("time dv iout\n0 0 1e-8\n1e-7 0\n")
    code, lines = run_main(capsys, "step", str(tmp_path))
    assert code != 0
    assert len(lines) == 1 and lines[0].startswith("Error: "), lines


# ------------------------------------------------------------------------------
# Asym figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("high, low", [(30.0, 12.0), (12.0, 30.0)])
def test_lobe_ratio_is_high_over_low(tmp_path, capsys, high, low):
    write(tmp_path / measure.ASYM_FILES["high"], profile(left_pct=high, right_pct=high))
    write(tmp_path / measure.ASYM_FILES["low"], profile(left_pct=low, right_pct=low))
    code, lines = run_main(capsys, "asym", str(tmp_path))
    assert code == 0, lines
    assert figures_of(lines)["lobe_ratio_span"] == pytest.approx(high / low, rel=1e-3)


def test_lobe_ratio_with_no_surround_below_fails():
    # a raised cosine lobe on an exactly flat DC level
    flat = profile(centre_na=0.0, left_pct=0.0, right_pct=0.0)
    for k, x in enumerate(flat["dv"]):
        if abs(x) < 0.3:
            flat["iout"][k] += 2e-9 * (1 + math.cos(math.pi * x / 0.3))
    assert measure.profile_figures(flat)["surround_pct"] == 0
    with pytest.raises(measure.MeasureError, match="no ratio"):
        measure.asym_figures(profile(), flat)


def test_asym_with_one_file_missing_fails(tmp_path, capsys):
    write(tmp_path / measure.ASYM_FILES["high"], profile())
    code, lines = run_main(capsys, "asym", str(tmp_path))
    assert code != 0 and lines[0].startswith("Error: asym_low.dat"), lines


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_prints_the_figures_that_signoff_reads(tmp_path):
    write(tmp_path / measure.PROFILE_FILE, profile())
    done = subprocess.run([sys.executable, "-m", "nemora.measure", "profile"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures_of(done.stdout.splitlines())
    assert {"idd_ua", "fwhm_mv", "peak_mv", "centre_na", "surround_pct"} <= set(found)


def test_unknown_bench_fails(tmp_path, capsys):
    code, lines = run_main(capsys, "noise", str(tmp_path))
    assert code != 0 and lines[0].startswith("Error: ")
