# ------------------------------------------------------------------------------
# test_layout.py : placement, routing and the drawn GDS
# ------------------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nemora import cli, record as records
from nemora.layout import plan as plans

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "cosine.json"
PCELLS = {"nmosHV", "pmosHV", "ptap1", "ntap1"}


@pytest.fixture
def raw():
    return json.loads(RECORD.read_text())


def refused(tmp_path, raw, words):
    path = tmp_path / "cosine.json"
    path.write_text(json.dumps(raw))
    with pytest.raises((plans.LayoutError, records.RecordError), match=words):
        plans.plan(records.load(path))
    out = tmp_path / "gds"
    assert cli.main(["layout", "cosine", "--designs", str(tmp_path), "--out", str(out), "--no-check"]) == 2
    assert not out.exists() or not any(out.iterdir())


# ------------------------------------------------------------------------------
# The plan of the committed record
# ------------------------------------------------------------------------------

def test_every_device_is_placed_once():
    laid = plans.plan(records.load(RECORD))
    placed = [one.name for one in laid.cells if one.pcell in ("nmosHV", "pmosHV")]
    devices = [one.name for one in records.load(RECORD).devices]
    assert sorted(name for name in placed if "dummy" not in name) == sorted(devices)
    assert sum("dummy" in name for name in placed) == 2 * len(laid.rows)
    assert {one.pcell for one in laid.cells} <= PCELLS


def test_rows_end_in_dummies_and_pmos_rows_in_ties():
    laid = plans.plan(records.load(RECORD))
    for row in laid.rows:
        names = [tile.name for tile in row.tiles if tile.kind != "tap"]
        assert "dummy_left" in names[0] and "dummy_right" in names[-1]
        if row.kind == "p":
            assert row.tiles[0].kind == row.tiles[-1].kind == "tap"


def test_ring_surrounds_every_row():
    laid = plans.plan(records.load(RECORD))
    x0, y0, x1, y1 = laid.box
    for row in laid.rows:
        assert x0 + plans.RING < row.xs[0] and row.width < x1 - plans.RING
        assert y0 + plans.RING < row.base and row.base + row.top < y1 - plans.RING


def test_common_centroid_of_the_input_pair():
    record = records.load(RECORD)
    laid = plans.plan(record)
    where = {tile.name: (k, x) for row in laid.rows for k, (tile, x) in enumerate(zip(row.tiles, row.xs))}
    for first, second in (("NIN1A", "NIN1B"), ("NIN2A", "NIN2B")):
        assert where[first][1] != where[second][1]
    centre_1 = (where["NIN1A"][1] + where["NIN1B"][1]) / 2
    centre_2 = (where["NIN2A"][1] + where["NIN2B"][1]) / 2
    assert centre_1 == pytest.approx(centre_2)


# ------------------------------------------------------------------------------
# Records it refuses
# ------------------------------------------------------------------------------

def test_mixed_row_is_refused(tmp_path, raw):
    raw["layout"]["rows"][0]["devices"].append("PDC")
    raw["layout"]["rows"][-1]["devices"].remove("PDC")
    refused(tmp_path, raw, "mixes nMOS and pMOS")


def test_unplaced_device_is_refused(tmp_path, raw):
    row, = [row for row in raw["layout"]["rows"] if "NDC" in row["devices"]]
    row["devices"].remove("NDC")
    refused(tmp_path, raw, "NDC is in no layout row")


def test_body_off_the_rail_is_refused(tmp_path, raw):
    raw["devices"][0]["b"] = "tail_b"
    refused(tmp_path, raw, "body on tail_b")


def test_nmos_above_pmos_is_refused(tmp_path, raw):
    raw["layout"]["rows"].append(raw["layout"]["rows"].pop(0))
    refused(tmp_path, raw, "below the pMOS rows")


def test_record_without_rows_is_refused(tmp_path, raw):
    raw["layout"] = {}
    refused(tmp_path, raw, "no layout rows")


# ------------------------------------------------------------------------------
# The GDS, drawn by KLayout with the kit's PCells
# ------------------------------------------------------------------------------

@pytest.mark.klayout
def test_gds_has_every_pin_labelled_on_metal(tmp_path):
    if not shutil.which("klayout"):
        pytest.fail("klayout is not on PATH")
    assert cli.main(["layout", "cosine", "--designs", str(ROOT / "designs"), "--out", str(tmp_path), "--no-check"]) == 0
    gds = tmp_path / "nemora_cosine.gds"
    script = tmp_path / "labels.py"
    script.write_text(
        "import klayout.db as db, sys\n"
        "ly = db.Layout(); ly.read(sys.argv[1]); top = ly.top_cell()\n"
        "print('top', top.name)\n"
        "for index in ly.layer_indexes():\n"
        "    info = ly.get_info(index)\n"
        "    for shape in top.shapes(index).each():\n"
        "        if shape.is_text(): print('label', info.layer, info.datatype, shape.text.string)\n"
        "for index in top.each_child_cell(): print('child', ly.cell(index).basic_name())\n")
    done = subprocess.run([sys.executable, str(script), str(gds)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "top nemora_cosine" in lines
    labels = {line.split()[-1] for line in lines if line.startswith("label 10 2 ")}
    record = records.load(RECORD)
    assert labels == set(record.pins) | set(record.probes)
    assert {line.split()[-1] for line in lines if line.startswith("child")} <= PCELLS


@pytest.mark.klayout
def test_layout_runs_that_start_together_all_finish(tmp_path):
    runs = [subprocess.Popen([sys.executable, "-m", "nemora", "layout", "cosine", "--designs", str(ROOT / "designs"),
                              "--out", str(tmp_path / f"run{k}"), "--no-check"], cwd=ROOT, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True) for k in range(3)]
    for k, run in enumerate(runs):
        output = run.communicate()[0]
        assert run.returncode == 0, output
        assert (tmp_path / f"run{k}" / "nemora_cosine.gds").stat().st_size > 0


# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------

def test_crossing_stubs_get_a_free_track_between_them():
    channel = plans.Channel(0, 10000)
    channel.up = [plans.Terminal("a", 1000, 0, True), plans.Terminal("c", 5000, 0, True)]
    channel.down = [plans.Terminal("b", 1000, 0, False), plans.Terminal("a", 3000, 0, False)]
    plans._order_tracks(channel, {})
    assert channel.tracks["b"] >= channel.tracks["a"] + 2
    assert channel.tracks["c"] == channel.tracks["a"]


def test_crossing_stubs_in_both_orders_are_a_cycle():
    channel = plans.Channel(0, 10000)
    channel.up = [plans.Terminal("a", 1000, 0, True), plans.Terminal("b", 3000, 0, True)]
    channel.down = [plans.Terminal("b", 1000, 0, False), plans.Terminal("a", 3000, 0, False)]
    with pytest.raises(plans.LayoutError, match="cycle"):
        plans._order_tracks(channel, {})


def test_stubs_of_one_net_that_nearly_meet_are_refused():
    channel = plans.Channel(0, 10000)
    channel.up = [plans.Terminal("a", 1000, 0, True, 900, 1100, "gate")]
    channel.down = [plans.Terminal("a", 1300, 0, False, owner="drain"), plans.Terminal("b", 700, 0, False, owner="source")]
    with pytest.raises(plans.LayoutError, match="too near for two vias"):
        plans._slide_gates(channel)


def test_a_gate_stub_moves_onto_its_own_net():
    channel = plans.Channel(0, 10000)
    channel.up = [plans.Terminal("a", 1000, 0, True, 800, 1400, "gate")]
    channel.down = [plans.Terminal("a", 1300, 0, False, owner="drain"), plans.Terminal("b", 600, 0, False, owner="source")]
    plans._slide_gates(channel)
    assert channel.up[0].x == 1300
