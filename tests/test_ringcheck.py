# ------------------------------------------------------------------------------
# test_ringcheck.py : the guard ring and n-well tap check
# ------------------------------------------------------------------------------

import random
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from nemora import cli
from nemora.layout import draw

ROOT    = Path(__file__).resolve().parents[1]
DESIGNS = ROOT / "designs"
BUILT   = ROOT / "build" / "gds" / "nemora_cosine.gds"
TOP     = "nemora_cosine"
BOX     = re.compile(r"\(([-\d.]+), ([-\d.]+); ([-\d.]+), ([-\d.]+)\) um")

ACTIV      = (1, 0)
GATPOLY    = (5, 0)
CONT       = (6, 0)
METAL1     = (8, 0)
METAL1_PIN = (8, 2)
METAL2     = (10, 0)
METAL2_PIN = (10, 2)
PSD        = (14, 0)
VIA1       = (19, 0)
VIA2       = (29, 0)
METAL3     = (30, 0)
METAL3_PIN = (30, 2)
NWELL      = (31, 0)

# ring bars, 6 um by 5 um outside, 0.4 um wide, in nm
LEFT    = (0, 0, 400, 5000)
RIGHT   = (5600, 0, 6000, 5000)
BOTTOM  = (400, 0, 5600, 400)
TOP_BAR = (400, 4600, 5600, 5000)
BARS    = (LEFT, RIGHT, BOTTOM, TOP_BAR)

RING_LAYERS = (ACTIV, PSD, METAL1)


def cell():
    """A ring round an nMOS and a pMOS whose n-well holds an ntap on vdd, as {layer: [box]} and texts."""
    shapes = {
        ACTIV:   [LEFT, RIGHT, BOTTOM, TOP_BAR, (1000, 1000, 2000, 1600), (3200, 1200, 4200, 1800),
                  (3200, 3000, 3600, 3400)],
        PSD:     [LEFT, RIGHT, BOTTOM, TOP_BAR, (3100, 1100, 4300, 1900)],
        METAL1:  [LEFT, RIGHT, BOTTOM, TOP_BAR, (3200, 3000, 4600, 3400)],
        GATPOLY: [(1400, 800, 1600, 1800), (3600, 1000, 3800, 2000)],
        NWELL:   [(2800, 800, 5200, 4200)],
        CONT:    [(3300, 3100, 3500, 3300)],
        VIA1:    [(4300, 3100, 4500, 3300)],
        METAL2:  [(4200, 3000, 4700, 3800)],
    }
    texts = [(METAL2_PIN, "vdd", 4450, 3600)]
    return shapes, texts


def write(path, shapes, texts, top=TOP, nested=False):
    """A GDS of 1 nm units; nested puts every shape in a subcell placed off the origin."""
    layout = db.Layout()
    layout.dbu = 0.001
    home = layout.create_cell(top)
    body = layout.create_cell("body") if nested else home
    shift = db.Vector(700, -300) if nested else db.Vector(0, 0)
    for (number, datatype), boxes in shapes.items():
        index = layout.layer(number, datatype)
        for left, bottom, right, upper in boxes:
            body.shapes(index).insert(db.Box(left, bottom, right, upper).moved(-shift))
    for (number, datatype), text, x, y in texts:
        body.shapes(layout.layer(number, datatype)).insert(db.Text(text, db.Trans(db.Point(x, y) - shift)))
    if nested:
        home.insert(db.CellInstArray(body.cell_index(), db.Trans(shift)))
    layout.write(str(path))
    return path


def check(capsys, gds):
    code = cli.main(["ringcheck", "cosine", "--designs", str(DESIGNS), "--gds", str(gds)])
    return code, capsys.readouterr().out.strip()


def first_box(line):
    found = BOX.search(line)
    assert found, line
    return tuple(float(value) for value in found.groups())


# ------------------------------------------------------------------------------
# Rings that pass
# ------------------------------------------------------------------------------

def test_closed_ring_round_two_devices_passes(tmp_path, capsys):
    assert check(capsys, write(tmp_path / "ring.gds", *cell())) == (0, "ring: PASS")


def test_shapes_in_a_placed_subcell_are_seen(tmp_path, capsys):
    assert check(capsys, write(tmp_path / "ring.gds", *cell(), nested=True)) == (0, "ring: PASS")


@pytest.mark.parametrize("pin", [METAL1_PIN, METAL2_PIN, METAL3_PIN])
def test_vdd_text_on_each_pin_layer_names_its_metal(tmp_path, capsys, pin):
    shapes, _ = cell()
    shapes[VIA2] = [(4350, 3550, 4550, 3750)]
    shapes[METAL3] = [(4300, 3500, 5000, 3800)]
    at = {METAL1_PIN: (4000, 3200), METAL2_PIN: (4450, 3600), METAL3_PIN: (4900, 3650)}[pin]
    assert check(capsys, write(tmp_path / "ring.gds", shapes, [(pin, "vdd", *at)])) == (0, "ring: PASS")


def test_default_gds_is_the_built_one_of_the_record(tmp_path, capsys, monkeypatch):
    (tmp_path / "build" / "gds").mkdir(parents=True)
    write(tmp_path / "build" / "gds" / "nemora_cosine.gds", *cell())
    monkeypatch.chdir(tmp_path)
    assert cli.main(["ringcheck", "cosine", "--designs", str(DESIGNS)]) == 0
    assert capsys.readouterr().out.strip() == "ring: PASS"


# ------------------------------------------------------------------------------
# Rings that fail
# ------------------------------------------------------------------------------

def test_ring_without_one_bar_fails(tmp_path, capsys):
    shapes, texts = cell()
    for layer in RING_LAYERS:
        shapes[layer].remove(LEFT)
    code, line = check(capsys, write(tmp_path / "ring.gds", shapes, texts))
    assert code == 1 and line.startswith("ring: FAIL: the p+ ring on Activ is open at"), line
    left, bottom, right, upper = first_box(line)
    assert (bottom, upper) == (0.4, 4.6) and right < 1.0


def test_gap_of_five_nm_in_a_corner_fails(tmp_path, capsys):
    shapes, texts = cell()
    for layer in RING_LAYERS:
        shapes[layer][shapes[layer].index(BOTTOM)] = (405, 0, 5600, 400)
    code, line = check(capsys, write(tmp_path / "ring.gds", shapes, texts))
    assert code == 1 and line.endswith("where Activ is missing"), line
    left, bottom, right, upper = first_box(line)
    assert (left, bottom, right) == (0.4, 0.0, 0.405) and 0 < upper <= 0.4


def test_n_well_across_the_ring_opens_it(tmp_path, capsys):
    shapes, texts = cell()
    shapes[NWELL] = [(0, 800, 5200, 4200)]
    code, line = check(capsys, write(tmp_path / "ring.gds", shapes, texts))
    assert code == 1 and line.endswith("where NWell covers it"), line
    left, bottom, right, upper = first_box(line)
    assert (bottom, upper) == (0.8, 4.2) and right <= 0.4


def test_device_outside_the_ring_fails(tmp_path, capsys):
    shapes, texts = cell()
    shapes[ACTIV].append((7000, 1000, 8000, 1600))
    shapes[GATPOLY].append((7400, 800, 7600, 1800))
    code, line = check(capsys, write(tmp_path / "ring.gds", shapes, texts))
    assert code == 1 and "the device active at (7, 1; 8, 1.6) um lies outside the p+ ring" in line, line


def test_layout_without_a_ring_fails(tmp_path, capsys):
    shapes, texts = cell()
    for layer in RING_LAYERS:
        for bar in BARS:
            shapes[layer].remove(bar)
    code, line = check(capsys, write(tmp_path / "ring.gds", shapes, texts))
    assert code == 1 and line.startswith("ring: FAIL: no ring"), line


def test_ring_without_psd_is_no_ring(tmp_path, capsys):
    shapes, texts = cell()
    shapes[PSD] = [box for box in shapes[PSD] if box not in BARS]
    code, line = check(capsys, write(tmp_path / "ring.gds", shapes, texts))
    assert code == 1 and line.startswith("ring: FAIL: no ring"), line


def test_ring_closed_on_activ_but_open_on_metal1_fails(tmp_path, capsys):
    shapes, texts = cell()
    shapes[METAL1].remove(BOTTOM)
    shapes[METAL1] += [(400, 0, 3000, 400), (3200, 0, 5600, 400)]
    code, line = check(capsys, write(tmp_path / "ring.gds", shapes, texts))
    assert code == 1 and "the Metal1 over the p+ ring is open at" in line, line
    left, bottom, right, upper = first_box(line)
    assert (left, right) == (3.0, 3.2) and 0 <= bottom < upper <= 0.4


def test_ring_without_metal1_fails(tmp_path, capsys):
    shapes, texts = cell()
    shapes[METAL1] = [box for box in shapes[METAL1] if box not in BARS]
    code, line = check(capsys, write(tmp_path / "ring.gds", shapes, texts))
    assert code == 1 and "no Metal1 over the p+ ring" in line, line


# ------------------------------------------------------------------------------
# N-well taps
# ------------------------------------------------------------------------------

def test_n_well_without_an_ntap_fails(tmp_path, capsys):
    shapes, texts = cell()
    shapes[ACTIV].remove((3200, 3000, 3600, 3400))
    code, line = check(capsys, write(tmp_path / "ring.gds", shapes, texts))
    assert (code, line) == (1, "ring: FAIL: the n-well at (2.8, 0.8; 5.2, 4.2) um holds no ntap")


def test_ntap_off_the_vdd_net_fails(tmp_path, capsys):
    shapes, _ = cell()
    shapes[METAL2].append((1000, 3000, 2000, 3400))
    code, line = check(capsys, write(tmp_path / "ring.gds", shapes, [(METAL2_PIN, "vdd", 1500, 3200)]))
    assert code == 1 and "the n-well at (2.8, 0.8; 5.2, 4.2) um holds no ntap on vdd" in line, line


def test_ntap_under_psd_is_no_ntap(tmp_path, capsys):
    shapes, texts = cell()
    shapes[PSD].append((3100, 2900, 3700, 3500))
    code, line = check(capsys, write(tmp_path / "ring.gds", shapes, texts))
    assert code == 1 and line.endswith("holds no ntap"), line


def test_vdd_text_missing_fails(tmp_path, capsys):
    shapes, _ = cell()
    code, line = check(capsys, write(tmp_path / "ring.gds", shapes, [(METAL2_PIN, "vss", 4450, 3600)]))
    assert code == 1 and "no vdd text" in line, line


# ------------------------------------------------------------------------------
# Inputs that cannot be checked
# ------------------------------------------------------------------------------

def test_missing_file_is_an_input_error(tmp_path, capsys):
    code, line = check(capsys, tmp_path / "absent.gds")
    assert code == 2 and line.startswith("ring: FAIL: ") and "no such GDS file" in line, line


def test_garbled_file_is_an_input_error(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    code, line = check(capsys, path)
    assert code == 2 and line.startswith("ring: FAIL: ") and "not a GDS file" in line, line


def test_truncated_gds_is_an_input_error(tmp_path, capsys):
    whole = write(tmp_path / "whole.gds", *cell()).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    code, line = check(capsys, path)
    assert code == 2 and "unreadable GDS" in line, line


def test_missing_top_cell_is_an_input_error(tmp_path, capsys):
    code, line = check(capsys, write(tmp_path / "ring.gds", *cell(), top="other"))
    assert (code, line) == (2, f"ring: FAIL: {tmp_path / 'ring.gds'}: no top cell {TOP}")


def test_missing_design_record_is_an_input_error(tmp_path, capsys):
    assert cli.main(["ringcheck", "cosine", "--designs", str(tmp_path), "--gds", str(BUILT)]) == 2
    assert capsys.readouterr().out.startswith("ring: FAIL: ")


# ------------------------------------------------------------------------------
# The layout step and the built cell
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("broken", [False, True])
def test_layout_step_runs_the_ring_check_before_signoff(tmp_path, capsys, monkeypatch, broken):
    shapes, texts = cell()
    if broken:
        for layer in RING_LAYERS:
            shapes[layer].remove(LEFT)
    calls = []

    def signoff(command):
        calls.append(command)
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(draw, "run_klayout", lambda record, gds: write(Path(gds).parent / "drawn.gds", shapes, texts))
    monkeypatch.setattr(cli.subprocess, "run", signoff)
    code = cli.main(["layout", "cosine", "--designs", str(DESIGNS), "--out", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    if broken:
        assert code == 1 and calls == [] and lines[-1].startswith("ring: FAIL: the p+ ring on Activ is open")
    else:
        assert code == 0 and calls[0][:2] == ["signoff", "run"] and "ring: PASS" in lines


@pytest.mark.klayout
def test_the_drawn_cosine_layout_passes(tmp_path, capsys):
    assert cli.main(["layout", "cosine", "--designs", str(ROOT / "designs"), "--out", str(tmp_path), "--no-check"]) == 0
    capsys.readouterr()
    assert check(capsys, tmp_path / "nemora_cosine.gds") == (0, "ring: PASS")
