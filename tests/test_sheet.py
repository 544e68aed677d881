# ------------------------------------------------------------------------------
# test_sheet.py : the cosine datasheet from a sign-off run
# ------------------------------------------------------------------------------

import json
import shutil
import struct
from pathlib import Path

import pytest

from nemora import cli, sheet

ROOT    = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "signoff_cosine"
RANGE   = ROOT / "tests" / "fixtures" / "verify_cosine_range.rst"
LIMITS  = ROOT / "signoff" / "cosine.limits.toml"
PLOTS   = ("profile.png", "mismatch.png", "step.png", "range.png")
SUPPLY  = "largest current into the vdd pin over the input sweep"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(FIXTURE, folder)
    return folder


def write(run, out):
    return sheet.write(run, RANGE, out, LIMITS)


def fails(run, tmp_path, pattern):
    out = tmp_path / "doc"
    with pytest.raises(sheet.SheetError, match=pattern):
        write(run, out)
    assert not out.exists()


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def table_line(run, about):
    path = run / "spec" / "table.md"
    return path, next(line for line in path.read_text().splitlines() if line.startswith(f"| {about}"))


def replace_cell(run, about, column, value):
    path, line = table_line(run, about)
    cells = line[1:-1].split("|")
    cells[sheet.COLUMNS.index(column)] = f" {value} "
    edit(path, line, "|" + "|".join(cells) + "|")


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def test_worst_values_by_hand(run, tmp_path):
    written = write(run, tmp_path / "doc")
    text = (tmp_path / "doc" / "nemora_cosine.rst").read_text()
    assert written[0] == tmp_path / "doc" / "nemora_cosine.rst"
    assert text.startswith(".. written by `nemora datasheet cosine` from ")

    lines = text.splitlines()
    # the supply is a max row: the largest of 0.361525, 0.359201 and 0.364609 uA in values.csv, at fast_hot
    supply = next(line for line in lines if line.startswith("supply_current "))
    assert supply.split()[1:] == ["<=", "2", "uA", "0.36461", "uA", "fast_hot", "met"]
    # fwhm is two-sided: 232.139 mV at slow_cold lies 112 mV from 120, nearer than 270.54 mV lies from 400
    fwhm = next(line for line in lines if line.startswith("fwhm "))
    assert "232.14 mV" in fwhm and "slow_cold" in fwhm
    # a min row over the mismatch samples
    centre = next(line for line in lines if line.startswith("centre_peak_mismatch "))
    assert "2.4586 nA" in centre and "slow_cold sample 37" in centre
    assert "signoff 1.6c, verdict OPEN, GDS a0819646f568, netlist d428b54bce9e" in text
    assert "``nemora verify cosine --vcm 0.9:2.1:0.1``" in text
    # the bars of |mean| would be a substitution in reStructuredText
    assert "output peak, \\|mean\\| + 3 sigma" in text
    # past the generator's line, which names the run's folder as given
    body = text.split("\n", 1)[1]
    assert "/tmp" not in body and str(ROOT) not in body


def test_each_binding_row_carries_the_table_worst(run, tmp_path):
    write(run, tmp_path / "doc")
    lines = (tmp_path / "doc" / "nemora_cosine.rst").read_text().splitlines()
    rows, abouts = sheet.limits_of(LIMITS)
    paired = sheet.pair(rows, abouts, sheet.table(run / "spec" / "table.md"), "table.md")
    binding = [name for name in rows if not rows[name].stretch]
    assert len(binding) == 10
    for name in binding:
        given = next(line for line in lines if line.startswith(f"{name} "))
        assert f"{paired[name].text} {paired[name].unit}".strip() in given
        assert paired[name].where in given


def test_plots_are_small_and_dateless(run, tmp_path):
    write(run, tmp_path / "doc")
    for name in PLOTS:
        data = (tmp_path / "doc" / "nemora_cosine" / name).read_bytes()
        assert data.startswith(b"\x89PNG\r\n\x1a\n")
        assert 5_000 < len(data) < 100_000
        width, height = struct.unpack(">II", data[16:24])
        assert 400 <= width <= 600 and 250 <= height <= 400
        assert b"tIME" not in data and b"Software" not in data


def test_two_writes_give_the_same_bytes(run, tmp_path):
    out = tmp_path / "doc"
    first = {path: path.read_bytes() for path in write(run, out)}
    second = {path: path.read_bytes() for path in write(run, out)}
    assert first == second and len(first) == 1 + len(PLOTS)


def test_command_line(run, tmp_path, capsys):
    out = tmp_path / "doc"
    assert cli.main(["datasheet", "cosine", "--run", str(run), "--verify", str(RANGE), "--out", str(out)]) == 0
    assert capsys.readouterr().out.splitlines() == [f"wrote {out / 'nemora_cosine.rst'}"] + \
        [f"wrote {out / 'nemora_cosine' / name}" for name in PLOTS]
    assert cli.main(["datasheet", "sine", "--run", str(run), "--out", str(tmp_path / "sine")]) == 1
    assert capsys.readouterr().err.startswith("nemora datasheet: ")
    (run / "spec" / "table.md").unlink()
    assert cli.main(["datasheet", "cosine", "--run", str(run), "--verify", str(RANGE), "--out", str(out)]) == 1
    assert "nemora datasheet: no table" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Refused runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["spec/table.md", "spec/values.csv", "report.json",
                                  "spec/profile/slow_cold/profile.dat", "spec/step/fast_hot/step.dat"])
def test_missing_file_fails(run, tmp_path, name):
    (run / name).unlink()
    fails(run, tmp_path, "^no ")


def test_missing_range_section_fails(run, tmp_path):
    report = tmp_path / "verify.rst"
    report.write_text(RANGE.read_text().replace(".. section: range", ".. section: elsewhere"))
    with pytest.raises(sheet.SheetError, match="no title or no section range"):
        sheet.write(run, report, tmp_path / "doc", LIMITS)
    assert not (tmp_path / "doc").exists()


def test_garbled_range_value_fails(run, tmp_path):
    report = tmp_path / "verify.rst"
    report.write_text(RANGE.read_text().replace("0.3198 / 0.3363", "0.3198 / 0.33x3"))
    with pytest.raises(sheet.SheetError, match="'0.33x3' is not a number"):
        sheet.write(run, report, tmp_path / "doc", LIMITS)


def test_garbled_value_fails(run, tmp_path):
    edit(run / "spec" / "values.csv", "supply_current,typical,0.361525,", "supply_current,typical,0.3615x5,")
    fails(run, tmp_path, r"values.csv line 2: '0.3615x5' is not a number")


def test_garbled_worst_fails(run, tmp_path):
    replace_cell(run, SUPPLY, "Worst", "0.36461uA")
    fails(run, tmp_path, "'0.36461uA' is not a number")


def test_garbled_bench_output_fails(run, tmp_path):
    path = run / "spec" / "profile" / "typical" / "profile.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-08", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(run, tmp_path, "profile.dat line 6: .* is not a number")


def test_step_output_without_its_column_fails(run, tmp_path):
    edit(run / "spec" / "step" / "typical" / "step.dat", " iout ", " iaux ")
    fails(run, tmp_path, "no column iout")


def test_row_without_limit_fails(run, tmp_path):
    replace_cell(run, SUPPLY, "Limit", "")
    fails(run, tmp_path, "has no limit")


def test_binding_row_without_line_fails(run, tmp_path):
    path, line = table_line(run, "settling to 1 %")
    edit(path, line + "\n", "")
    fails(run, tmp_path, "binding row settling of the specification has no line")


def test_line_with_another_limit_fails(run, tmp_path):
    replace_cell(run, SUPPLY, "Limit", "at most 3")
    fails(run, tmp_path, "binding row supply_current .* has no line")


def test_line_of_no_row_fails(run, tmp_path):
    path, line = table_line(run, SUPPLY)
    edit(path, line, line + "\n" + line.replace(SUPPLY, "largest current into the vss pin"))
    fails(run, tmp_path, "the line 'largest current into the vss pin' .* is no row of the specification")


def test_report_without_key_fails(run, tmp_path):
    edit(run / "report.json", '"inputs":', '"outputs":')
    fails(run, tmp_path, "no key inputs")


def test_not_whole_run_fails(run, tmp_path):
    path = run / "report.json"
    data = json.loads(path.read_text())
    data["not_run"] = ["faults"]
    path.write_text(json.dumps(data))
    fails(run, tmp_path, "not whole")


@pytest.mark.parametrize("verdict", ["FAIL", "ERROR", "PARTIAL"])
def test_failed_verdict_fails(run, tmp_path, verdict):
    edit(run / "report.json", '"verdict": "OPEN"', f'"verdict": "{verdict}"')
    fails(run, tmp_path, f"verdict is {verdict}")


def test_report_without_netlist_digest_fails(run, tmp_path):
    edit(run / "report.json", '"cells/nemora_cosine.spice"', '"cells/other.spice"')
    fails(run, tmp_path, "no SHA-256 of cells/nemora_cosine.spice")


# ------------------------------------------------------------------------------
# Worst value
# ------------------------------------------------------------------------------

def values(*numbers):
    return [sheet.Value(f"corner {n}", value, "nA") for n, value in enumerate(numbers)]


def test_worst_of_a_min_row_is_the_least_in_either_order():
    assert sheet.worst(values(1.0, 2.0), 0.5, None).value == 1.0
    assert sheet.worst(values(2.0, 1.0), 0.5, None).value == 1.0


def test_worst_of_a_max_row_is_the_greatest_in_either_order():
    assert sheet.worst(values(1.0, 2.0), None, 5.0).value == 2.0
    assert sheet.worst(values(2.0, 1.0), None, 5.0).value == 2.0


def test_worst_of_a_two_sided_row_is_nearest_its_nearer_bound():
    assert sheet.worst(values(125.0, 390.0), 120, 400).value == 125.0
    assert sheet.worst(values(390.0, 125.0), 120, 400).value == 125.0
    assert sheet.worst(values(130.0, 395.0), 120, 400).value == 395.0
    assert sheet.worst(values(395.0, 130.0), 120, 400).value == 395.0
    assert sheet.worst(values(-27.3, 27.6, 24.6), -45, 45).value == 27.6


def test_worst_without_limit_or_values_fails():
    with pytest.raises(sheet.SheetError):
        sheet.worst(values(1.0), None, None)
    with pytest.raises(sheet.SheetError):
        sheet.worst([], 1.0, None)


# ------------------------------------------------------------------------------
# Agreement of table.md and values.csv
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("factor, passes", [(1.0011, False), (1.0009, True), (0.9989, False), (0.9991, True)])
def test_worst_agreement_within_a_tenth_of_a_percent(run, tmp_path, factor, passes):
    # the table's 0.36461 uA against the values.csv value moved to 0.36461 times the factor
    edit(run / "spec" / "values.csv", "supply_current,fast_hot,0.364609,",
         f"supply_current,fast_hot,{0.36461 * factor:.7g},")
    if factor < 1:
        # a lower largest value leaves fast_hot the worst only while it stays above typical's 0.361525
        assert 0.36461 * factor > 0.361525
    if passes:
        write(run, tmp_path / "doc")
    else:
        fails(run, tmp_path, "supply_current: table.md gives the worst 0.36461 at fast_hot, values.csv .* apart")


def test_min_row_agreement_fails_just_past(run, tmp_path):
    # centre_peak's least is 4.0598 nA at typical; the table is moved 0.11 % up
    replace_cell(run, "height of the centre lobe above the DC level", "Worst", f"{4.0598 * 1.0011:.6g}")
    fails(run, tmp_path, "centre_peak: table.md gives the worst")


def test_worst_at_another_place_fails(run, tmp_path):
    replace_cell(run, SUPPLY, "Where", "typical")
    fails(run, tmp_path, "no value of 0.36461 at typical")


def test_greatest_that_disagrees_fails(run, tmp_path):
    replace_cell(run, "full width of the centre lobe at half its height above the DC level", "Greatest", "280")
    fails(run, tmp_path, "fwhm: table.md gives the greatest 280")
