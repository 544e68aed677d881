# ------------------------------------------------------------------------------
# test_sine_sheet.py : the sine cell's CACE bench and its sheet
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import tempfile
from pathlib import Path

import pytest
import yaml

from nemora import datasheet, kit, mc, measure, netlist, record as records, schematic, sim, sine, views
from test_datasheet import LIMITS, ROOT

RECORD   = ROOT / sine.RECORD
TEMPLATE = ROOT / "cace" / "templates" / datasheet.SINE.template
SECONDS  = 600

# sizes of a sine cell with lobes about 5 nA high and 250 mV wide
SIZES = sine.Sizes(pair_w=0.3, pair_l=10, tail_w=0.3, tail_l=8, unit_w=0.37, unit_l=1, mirror_w=1, mirror_l=4,
                   diode_w=0.3, diode_l=4, tanh_w=3, tanh_l=4, out_w=1, out_l=2, dcp_w=1.0, dcp_l=2.0)

ROWS = [
    {"name": "positive", "description": "Height of the positive lobe above the DC level.", "unit": "nA",
     "minimum": 2.0, "maximum": None, "predicted": {"typical": 5.5}},
    {"name": "zero", "description": "Input difference where the output crosses its DC level.", "unit": "mV",
     "minimum": -20, "maximum": 20, "predicted": {"typical": -4.0}},
]

# a cell whose output has one lobe only, with the sine cell's pins
ONE_LOBE = """.subckt nemora_sine vdd vss in_p in_n vc ibias iout
Rbias ibias vss 1meg
Bout  vdd   iout I=12.5n + 5n * exp(-((v(in_p) - v(in_n) - 0.2) / 0.15) ** 2)
.ends
"""


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    """(record, folder) of the sine cell, the folder holding its netlist in cells/ and its symbol. The
    committed record is used once there is one, and the scratch sizes until then."""
    folder = tmp_path_factory.mktemp("sine")
    if RECORD.is_file():
        design = records.load(RECORD)
    else:
        design = records.load(views.write_record(sine.record(SIZES, "scratch"), folder / "sine.json"))
    command = design.raw["sized_by"]
    netlist.write(design, folder / "cells", command)
    (folder / f"{sine.CELL}.sym").write_text(schematic.symbol_text(design, command))
    return design, folder


def typical():
    """(sim.Corner, bench parameters) of the typical corner."""
    return mc.corner(mc.load(LIMITS)[0], "typical")


# ------------------------------------------------------------------------------
# Plain runs
# ------------------------------------------------------------------------------

def run_bench(root, folder):
    """The bench's data file and ngspice log from a plain run: the template with the typical corner's values in
    place of CACE's, netlisted by xschem beside the cell's symbol in root, the cell's netlist in root/cells."""
    corner, params = typical()
    values = {"PDK_ROOT": kit.pdk_root().as_posix(), "PDK": kit.KIT, "corner": corner.process,
              "temperature": corner.temp, "vdd": corner.vdd, "ibias": params["iref"], "vcm": params["vcm"],
              "vout": params["vout"], "root": Path(root).as_posix(), "simpath": Path(folder).as_posix(),
              "filename": TEMPLATE.stem, "N": 0}
    folder.mkdir(parents=True)
    text = re.sub(r"CACE\\\{(\w+)\\\}", lambda match: str(values[match[1]]), TEMPLATE.read_text())
    (folder / TEMPLATE.name).write_text(text)
    (folder / f"{sine.CELL}.sym").write_text((Path(root) / f"{sine.CELL}.sym").read_text())

    # xschem exits 1 without a netlist when HOME has no .xschem folder
    rcfile = kit.pdk_root() / kit.KIT / "libs.tech" / "xschem" / "xschemrc"
    deck = folder / f"{TEMPLATE.stem}.spice"
    with tempfile.TemporaryDirectory(prefix="nemora-xschem-") as home:
        (Path(home) / ".xschem").mkdir()
        subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "-o", str(folder),
                        "-N", deck.name, TEMPLATE.name], cwd=folder, env=dict(os.environ, HOME=home),
                       stdin=subprocess.DEVNULL, capture_output=True, timeout=SECONDS, check=True)

    sim.spiceinit(folder)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace", timeout=SECONDS,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1"))
    assert done.returncode == 0 and not sim.errors(done.stdout), done.stdout[-2000:]
    return folder / f"{TEMPLATE.stem}_0.data", done.stdout


@pytest.fixture(scope="module")
def swept(cell, tmp_path_factory):
    """measure.sine_figures of the cell's tran sweep at the typical corner."""
    _, root = cell
    corner, params = typical()
    run = sim.run(sim.body(ROOT / sine.BENCH), [root / "cells" / f"{sine.CELL}.spice"], corner, params,
                  folder=tmp_path_factory.mktemp("tran") / "run")
    return measure.sine_figures(measure.read_table(run.folder / measure.SINE_FILE, measure.SINE_COLUMNS))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_bench_labels_sit_on_the_pins_of_the_cell_symbol(cell):
    design, root = cell
    symbol = (root / f"{sine.CELL}.sym").read_text()
    pins = {match[4]: ((float(match[0]) + float(match[2])) / 2, (float(match[1]) + float(match[3])) / 2)
            for match in re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) ", symbol, re.M)}
    bench = TEMPLATE.read_text()
    labels = {(float(x), float(y)): net
              for x, y, net in re.findall(r"^C \{lab_pin.sym\} (\S+) (\S+) .*lab=(\w+)\}", bench, re.M)}
    assert re.search(rf"^C \{{{sine.CELL}.sym\}} 0 0 0 0 ", bench, re.M)
    assert list(pins) == design.pins
    assert all(labels.get(point) == pin for pin, point in pins.items())


def test_the_bench_writes_the_rows_in_the_sheet_order():
    echoed = re.findall(r"^\s*echo ((?:\$&\w+ ?)+)>", TEMPLATE.read_text(), re.M)
    assert len(echoed) == 1
    assert [word.removeprefix("$&") for word in echoed[0].split()] == list(datasheet.SINE.measures)


@pytest.mark.sim
def test_bench_agrees_with_the_tran_sweep(cell, swept, tmp_path):
    _, root = cell
    data, _ = run_bench(root, tmp_path / "bench")
    found = dict(zip(datasheet.SINE.measures, map(float, data.read_text().split())))
    assert list(found) == list(datasheet.SINE.measures)
    assert found["positive"] * 1e9 == pytest.approx(swept["positive_na"], rel=0.03)
    assert found["negative"] * 1e9 == pytest.approx(swept["negative_na"], rel=0.03)
    assert found["positive_fwhm"] * 1e3 == pytest.approx(swept["positive_fwhm_mv"], rel=0.03)
    assert found["negative_fwhm"] * 1e3 == pytest.approx(swept["negative_fwhm_mv"], rel=0.03)
    assert found["zero"] * 1e3 == pytest.approx(swept["zero_mv"], abs=3.0)


@pytest.mark.sim
def test_a_sweep_of_one_lobe_writes_nothing(cell, tmp_path):
    _, root = cell
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / f"{sine.CELL}.spice").write_text(ONE_LOBE)
    (tmp_path / f"{sine.CELL}.sym").write_text((root / f"{sine.CELL}.sym").read_text())
    data, log = run_bench(tmp_path, tmp_path / "bench")
    assert not data.exists()
    assert "sine_dc: nothing is written because the sweep holds no two whole lobes" in log


# ------------------------------------------------------------------------------
# Sheet
# ------------------------------------------------------------------------------

def test_the_sine_rows_reach_the_sheet(tmp_path, cell):
    design, _ = cell
    sheet = yaml.safe_load(datasheet.cace_text(design, ROWS, tmp_path, "test", LIMITS, datasheet.SINE))
    positive, zero = (sheet["parameters"][name] for name in ("positive", "zero"))
    assert positive["display"] == "Positive lobe height" and zero["unit"] == "mV"
    assert positive["tool"]["ngspice"]["template"] == "sine_dc.sch"
    assert positive["tool"]["ngspice"]["variables"] == list(datasheet.SINE.measures)
    assert "systematic offset only" in zero["description"]
    assert "systematic" not in positive["description"]
    assert datasheet.SHEETS[sine.CELL] is datasheet.SINE


def fake_run(tmp_path, data):
    run = tmp_path / "RUN_1"
    for name in datasheet.SINE.measures:
        folder = run / "parameters" / name / "run_0"
        folder.mkdir(parents=True)
        if data is not None:
            (folder / "sine_dc_0.data").write_text(data)
    return run


def test_values_come_back_in_the_row_units(tmp_path):
    run = fake_run(tmp_path, "5.76569E-09 5.53088E-09 0.252932 0.248468 -0.00429853\n")
    found = {name: datasheet._measured(run, name, datasheet.SINE) for name in datasheet.SINE.measures}
    assert found == pytest.approx({"positive": 5.76569, "negative": 5.53088, "positive_fwhm": 252.932,
                                   "negative_fwhm": 248.468, "zero": -4.29853})


@pytest.mark.parametrize("data, message", [
    ("5.76569E-09 5.53088E-09 0.252932 0.248468\n", "holds 4 values where the bench writes 5"),
    ("5.76569E-09 5.53088E-09 0.252932 wide -0.0043\n", "negative_fwhm is not a number"),
    ("5.76569E-09 5.53088E-09 0.252932 nan -0.0043\n", "negative_fwhm is nan"),
    ("", "holds 0 values"),
    (None, "no result of negative_fwhm"),
])
def test_a_result_with_a_missing_value_fails(tmp_path, data, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet._measured(fake_run(tmp_path, data), "negative_fwhm", datasheet.SINE)
