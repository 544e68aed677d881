# ------------------------------------------------------------------------------
# test_layout.py : placement, routing and the drawn GDS
# ------------------------------------------------------------------------------

import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dataclasses import replace

from nemora import cli, cosine, record as records
from nemora.layout import array, draw, geometry, plan as plans, route, stack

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

def gates(laid, names):
    """{instance: (x, y)} of the gate centre of each single-finger PCell named."""
    found = {}
    for cell in laid.cells:
        if cell.name in names:
            finger, length = plans.nm(float(cell.params["w"][:-1])), plans.nm(float(cell.params["l"][:-1]))
            found[cell.name] = (cell.x + geometry.GATE_START + length / 2, cell.y + finger / 2)
    return found


def test_every_device_instance_is_placed_once():
    record = records.load(RECORD)
    laid = plans.plan(record)
    placed = [one.name for one in laid.cells if one.pcell in ("nmosHV", "pmosHV")]
    assert sorted(name for name in placed if "dummy" not in name) == sorted(records.instances(record))
    # a pair of dummies a row and a pair a block of turned columns
    assert sum("dummy" in name for name in placed) == 2 * sum(row.kind != "tap" for row in laid.rows) + \
        2 * len(plans.blocks_of(laid.rows))
    assert {one.pcell for one in laid.cells} <= PCELLS


def test_rows_end_in_dummies_and_one_tap_line_ties_the_well():
    laid = plans.plan(records.load(RECORD))
    for row in laid.rows:
        if row.kind != "tap":
            assert "dummy_left" in row.tiles[0].name and "dummy_right" in row.tiles[-1].name
    kinds = [row.kind for row in laid.rows]
    assert kinds.count("tap") == 1
    # the tie row lies between the pMOS rows, shared by the rows on either side
    tie = kinds.index("tap")
    assert kinds[tie - 1] == "p" and kinds[tie + 1] == "p"
    assert [one.pcell for one in laid.cells].count("ntap1") == 1
    wells = [rect for rect in laid.rects if rect.layer == "NWell"]
    assert len(wells) == 1
    for row in laid.rows:
        if row.kind in ("p", "tap"):
            assert wells[0].y0 < row.base and row.base + row.height < wells[0].y1


def test_ring_surrounds_every_row():
    laid = plans.plan(records.load(RECORD))
    x0, y0, x1, y1 = laid.box
    for row in laid.rows:
        assert x0 + plans.RING < row.xs[0] and row.width < x1 - plans.RING
        assert y0 + plans.RING < row.base and row.base + row.top < y1 - plans.RING


def test_stack_middles_get_no_wire_and_every_other_net_does():
    record = records.load(RECORD)
    laid = plans.plan(record)
    routed = {net for lane in laid.lanes for net in lane.tracks}
    middles = {"in1_m", "in2_m", "bma", "bmb", "bca", "bcb", "rta", "rtb"} | {f"{net}_{k}" for net in ("cxa", "cxb", "rma", "rmb")
                                                                           for k in range(2)}
    # the pair's halves as turned columns meet through a wire, not on one diffusion
    turned = {name for block in record.layout.get("blocks", []) for name in block["columns"]}
    if {"NIN1A", "NIN1B", "NIN2A", "NIN2B"} <= turned:
        assert {"in1_m", "in2_m"} <= routed
        middles -= {"in1_m", "in2_m"}
    assert middles <= set(record.nets()) and not middles & routed
    assert set(record.nets()) - middles - {"vss"} <= routed


def test_the_pair_halves_sit_mirrored_about_their_shared_tail():
    laid = plans.plan(records.load(RECORD))
    found = gates(laid, {"NIN1A", "NIN1B", "NIN2A", "NIN2B"})
    assert len({y for _, y in found.values()}) == 1
    centre_1 = (found["NIN1A"][0] + found["NIN1B"][0]) / 2
    centre_2 = (found["NIN2A"][0] + found["NIN2B"][0]) / 2
    assert found["NIN1B"][0] < found["NIN1A"][0] < found["NIN2A"][0] < found["NIN2B"][0]
    assert found["NIN1A"][0] - found["NIN1B"][0] == pytest.approx(found["NIN2B"][0] - found["NIN2A"][0])
    assert centre_1 < centre_2


def test_the_main_correlator_sits_around_the_copy():
    laid = plans.plan(records.load(RECORD))
    names = ["PBMA1", "PBMA2", "PBMB1", "PBMB2", "PBCA1", "PBCA2", "PBCB1", "PBCB2"]
    found = gates(laid, set(names))
    order = [name for name, _ in sorted(found.items(), key=lambda item: item[1][0])]
    assert order == ["PBMA2", "PBMA1", "PBCA1", "PBCA2", "PBCB2", "PBCB1", "PBMB1", "PBMB2"]
    main = sum(found[name][0] for name in names[:4]) / 4
    copy = sum(found[name][0] for name in names[4:]) / 4
    assert main == pytest.approx(copy, abs=1)


COMPARATOR = ("NDB", "NCA1", "NCA2", "NCB1", "NCB2", "NDR")


@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_every_comparator_device_has_its_centroid_at_the_array_centre(fingers):
    sizes = replace(cosine.sizes_of(records.load(RECORD)), comp_fingers=fingers)
    laid = plans.plan(records.from_raw(cosine.record(sizes, "test"), RECORD))
    names = {f"{name}_{k}" for name in COMPARATOR for k in range(fingers)}
    found = gates(laid, names)
    assert set(found) == names
    xs, ys = [x for x, _ in found.values()], [y for _, y in found.values()]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    for name in COMPARATOR:
        spots = [found[f"{name}_{k}"] for k in range(fingers)]
        assert sum(x for x, _ in spots) / fingers == pytest.approx(centre[0], abs=5)
        assert sum(y for _, y in spots) / fingers == pytest.approx(centre[1], abs=5)


@pytest.mark.parametrize("fingers", [1, 3, 5, True, "2"])
def test_a_finger_count_that_cannot_be_common_centroid_is_refused(fingers):
    with pytest.raises(plans.LayoutError, match="even finger count"):
        array.interleave(["NDB", "NCA1", "NDR"], fingers)
    if isinstance(fingers, int) and not isinstance(fingers, bool):
        sizes = replace(cosine.sizes_of(records.load(RECORD)), comp_fingers=fingers)
        with pytest.raises(plans.LayoutError, match="even finger count"):
            cosine.record(sizes, "test")


def test_interleaved_rows_run_each_way_equally_and_a_one_sided_array_does_not():
    rows = array.interleave(["a", "b", "c"], 4)
    assert rows[0] == ["a", "b", "c"] and rows[1] == ["c", "b", "a"]
    assert all(spot == (1.0, 1.5) for spot in array.centroids(rows).values())
    assert array.gradient_error(rows, {"a": 1.0, "c": -1.0}, 0.3, 0.7) == pytest.approx(0.0)
    # the same units all in forward rows: a's centroid leans left, c's right
    assert array.gradient_error([["a", "b", "c"]] * 4, {"a": 1.0, "c": -1.0}, 0.3, 0.0) == pytest.approx(-0.6)
    assert array.gradient_error([["a", "b", "c"]] * 4, {"a": -1.0, "c": 1.0}, 0.3, 0.0) == pytest.approx(0.6)


def test_the_sizing_estimate_holds_the_drawn_box_within_15_percent():
    design = records.load(RECORD)
    sizes = cosine.sizes_of(design)
    drawn = plans.plan(design).area_um2
    arrangement = design.layout["arrangement"]
    # a pass of the search takes its estimate at its start and moves each size by at most TRUST
    for factor in (math.exp(-cosine.TRUST), 1.0, math.exp(cosine.TRUST)):
        moved = {name: min(max(getattr(sizes, name) * factor, least), most) for name, least, most
                 in zip(cosine.VARIABLES, cosine.LEAST, cosine.MOST)}
        start = replace(sizes, **moved)
        estimate = plans.Footprint.of(cosine.design(start, arrangement))
        assert estimate.area(cosine.design(sizes, arrangement)) == pytest.approx(drawn, rel=0.15)
    assert design.raw["area_estimate_um2"] == pytest.approx(drawn, rel=0.15)


# ------------------------------------------------------------------------------
# Records it refuses
# ------------------------------------------------------------------------------

def chain_with(raw, name):
    """The chain, or the block's list of turned columns, that places the device."""
    for row in raw["layout"]["rows"]:
        for chain in row["chains"]:
            if name in chain:
                return chain
    for block in raw["layout"].get("blocks", []):
        if name in block["columns"]:
            return block["columns"]
    raise AssertionError(f"{name} is in no chain")


def test_mixed_row_is_refused(tmp_path, raw):
    chain_with(raw, "PDC").remove("PDC")
    raw["layout"]["rows"][0]["chains"].append(["PDC"])
    refused(tmp_path, raw, "mixes nMOS and pMOS")


def test_unplaced_device_is_refused(tmp_path, raw):
    chain_with(raw, "PDO").remove("PDO")
    refused(tmp_path, raw, "PDO is in no layout row")


def test_device_placed_twice_is_refused(tmp_path, raw):
    raw["layout"]["rows"][0]["chains"].append(["NDC"])
    refused(tmp_path, raw, "NDC placed twice")


def test_repeated_device_placed_by_its_plain_name_is_refused(tmp_path, raw):
    chain_with(raw, "NDB_0")[chain_with(raw, "NDB_0").index("NDB_0")] = "NDB"
    refused(tmp_path, raw, "NDB")


def test_empty_chain_is_refused(tmp_path, raw):
    raw["layout"]["rows"][0]["chains"].append([])
    refused(tmp_path, raw, "places no device")


def test_body_off_the_rail_is_refused(tmp_path, raw):
    raw["devices"][0]["b"] = "tail_b"
    refused(tmp_path, raw, "body on tail_b")


def test_nmos_above_pmos_is_refused(tmp_path, raw):
    # the top pMOS row moved under every nMOS row
    raw["layout"]["rows"].insert(0, raw["layout"]["rows"].pop())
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
# Series stacks on one diffusion, drawn by KLayout
# ------------------------------------------------------------------------------

def stack_record(tmp_path, lower_w, upper_w):
    raw = {"cell": "nemora_stack", "kit": "ihp-sg13g2",
           "pins": [{"name": name} for name in ("vss", "a", "b", "out")],
           "devices": [
               {"name": "N1", "model": "sg13_hv_nmos", "d": "mid", "g": "a", "s": "vss", "b": "vss", "w": lower_w, "l": 1.0},
               {"name": "N2", "model": "sg13_hv_nmos", "d": "out", "g": "b", "s": "mid", "b": "vss", "w": upper_w, "l": 1.2}],
           "layout": {"rows": [{"name": "stack", "chains": [["N1", "N2"]]}]}}
    path = tmp_path / "stack.json"
    path.write_text(json.dumps(raw))
    return records.load(path)


def measured(gds):
    """[(x, W, L)] of every gate in nm, left to right, Activ polygons holding them, and Cont on each."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.flatten(True)

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, 0))).merged()

    activ, poly, cont = region(1), region(5), region(6)
    channels = (activ & poly).merged()
    found = sorted((box.left, box.height(), box.width()) for box in (one.bbox() for one in channels.each()))
    return found, activ, channels, cont


@pytest.mark.klayout
@pytest.mark.parametrize("lower_w, upper_w", [(2.4, 2.4), (2.4, 9.6), (9.6, 2.4)])
def test_a_stack_shares_one_contacted_diffusion_at_the_record_sizes(tmp_path, lower_w, upper_w):
    import klayout.db as db

    if not shutil.which("klayout"):
        pytest.fail("klayout is not on PATH")
    record = stack_record(tmp_path, lower_w, upper_w)
    gds = draw.run_klayout(record, tmp_path / "nemora_stack.gds")
    found, activ, channels, cont = measured(gds)
    stacked = [one for one in found if one[2] in (plans.nm(1.0), plans.nm(1.2))]
    assert [(w, l) for _, w, l in stacked] == [(plans.nm(lower_w), plans.nm(1.0)), (plans.nm(upper_w), plans.nm(1.2))]
    # one Activ polygon holds both stacked gates, and the column between them is contacted
    left_gate, right_gate = sorted((one for one in channels.each() if one.bbox().width() in (plans.nm(1.0), plans.nm(1.2))),
                                   key=lambda one: one.bbox().left)
    holders = [one for one in activ.each()
               if not (db.Region(one) & db.Region(left_gate)).is_empty() and not (db.Region(one) & db.Region(right_gate)).is_empty()]
    assert len(holders) == 1
    between = db.Region(db.Box(left_gate.bbox().right, 0, right_gate.bbox().left, plans.nm(max(lower_w, upper_w))))
    assert not (cont & between & activ).is_empty()


def test_an_unequal_stack_is_drawn_apart_by_the_join_gap_and_filled():
    record_like = [stack.Piece("N1", "sg13_hv_nmos", {"d": "mid", "g": "a", "s": "vss", "b": "vss"}, 2.4, 1.0, 1),
                   stack.Piece("N2", "sg13_hv_nmos", {"d": "out", "g": "b", "s": "mid", "b": "vss"}, 9.6, 1.0, 1)]
    ends = {"mid": {("N1", "d"), ("N2", "s")}}
    tile = stack.chain("pair", record_like, ends)
    first, second = tile.cells
    assert second.x == first.x + record_like[0].width + geometry.JOIN_GAP
    fills = [rect for rect in tile.rects if rect.layer == "Activ"]
    assert len(fills) == 1 and fills[0].y1 == plans.nm(2.4)
    # the Metal1 across the gap covers both contact columns' own Metal1
    end = first.x + record_like[0].width
    metal = [rect for rect in tile.rects if rect.layer == "Metal1" and rect.y0 == 0 and rect.x0 < end and rect.x1 > second.x]
    metal = max(metal, key=lambda rect: rect.x1 - rect.x0)
    assert metal.x0 <= end - geometry.COLUMN + geometry.COLUMN_M1[0] and metal.x1 >= second.x + geometry.COLUMN_M1[1]
    assert not [one for one in tile.terminals if one.net == "mid"]
    equal = stack.chain("pair", [record_like[0], replace(record_like[1], w=2.4)], ends)
    assert equal.cells[1].x == record_like[0].width - geometry.COLUMN
    assert not [rect for rect in equal.rects if rect.layer == "Activ"]


def test_a_middle_net_that_reaches_a_third_device_keeps_its_wire():
    pieces = [stack.Piece("N1", "sg13_hv_nmos", {"d": "mid", "g": "a", "s": "vss", "b": "vss"}, 2.4, 1.0, 1),
              stack.Piece("N2", "sg13_hv_nmos", {"d": "out", "g": "b", "s": "mid", "b": "vss"}, 2.4, 1.0, 1)]
    tile = stack.chain("pair", pieces, {"mid": {("N1", "d"), ("N2", "s"), ("N3", "g")}})
    assert [one for one in tile.terminals if one.net == "mid"]


def test_a_diode_gate_joins_its_drain_and_needs_no_stub():
    diode = stack.Piece("D1", "sg13_hv_pmos", {"d": "x", "g": "x", "s": "vdd", "b": "vdd"}, 4.0, 1.0, 4)
    tile = stack.chain("diode", [diode])
    assert not [one for one in tile.terminals if one.up]
    plain = stack.chain("plain", [replace(diode, nets={"d": "x", "g": "y", "s": "vdd", "b": "vdd"})])
    assert [one.net for one in plain.terminals if one.up] == ["y"]


# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

def test_crossing_stubs_get_a_free_track_between_them():
    channel = route.Channel(0, 10000)
    channel.up = [plans.Terminal("a", 1000, 0, True), plans.Terminal("c", 5000, 0, True)]
    channel.down = [plans.Terminal("b", 1000, 0, False), plans.Terminal("a", 3000, 0, False)]
    route.order_tracks(channel, {})
    assert channel.tracks["b"] >= channel.tracks["a"] + 2
    assert channel.tracks["c"] == channel.tracks["a"]


def test_crossing_stubs_in_both_orders_are_a_cycle():
    channel = route.Channel(0, 10000)
    channel.up = [plans.Terminal("a", 1000, 0, True), plans.Terminal("b", 3000, 0, True)]
    channel.down = [plans.Terminal("b", 1000, 0, False), plans.Terminal("a", 3000, 0, False)]
    with pytest.raises(plans.LayoutError, match="cycle"):
        route.order_tracks(channel, {})


def test_stubs_of_one_net_that_nearly_meet_are_refused():
    channel = route.Channel(0, 10000)
    channel.up = [plans.Terminal("a", 1000, 0, True, 900, 1100, "gate")]
    channel.down = [plans.Terminal("a", 1300, 0, False, owner="drain"), plans.Terminal("b", 700, 0, False, owner="source")]
    with pytest.raises(plans.LayoutError, match="too near for two vias"):
        route.slide_gates(channel)


def test_a_gate_stub_moves_onto_its_own_net():
    channel = route.Channel(0, 10000)
    channel.up = [plans.Terminal("a", 1000, 0, True, 800, 1400, "gate")]
    channel.down = [plans.Terminal("a", 1300, 0, False, owner="drain"), plans.Terminal("b", 600, 0, False, owner="source")]
    route.slide_gates(channel)
    assert channel.up[0].x == 1300


def via(net, x, reach):
    return plans.Terminal(net, x, 0, False, reach=reach)


def test_over_row_nets_that_do_not_overlap_share_a_track():
    lane = route.Over("row")
    lane.vias = [via("a", 1000, 300), via("b", 5000, 300), via("c", 9000, 300)]
    assert route.order_over(lane, {}) == []
    assert set(lane.tracks.values()) == {0}


def test_a_column_too_short_for_a_second_track_spills_the_net_that_ends_last():
    lane = route.Over("row")
    lane.vias = [via("a", 1000, 300), via("a", 8000, 300), via("b", 3000, 300), via("c", 5000, 300)]
    assert route.order_over(lane, {}, spill=True) == ["a"]
    assert set(lane.tracks) == {"b", "c"}
    lane.vias = [via("b", 3000, 300), via("a", 1000, 300), via("a", 8000, 300), via("c", 5000, 300)]
    assert route.order_over(lane, {}, spill=True) == ["a"]
    with pytest.raises(route.Crowded, match="net a"):
        route.order_over(lane, {})


def test_a_taller_column_takes_a_second_track():
    lane = route.Over("row")
    lane.vias = [via("a", 1000, 740), via("a", 8000, 740), via("b", 3000, 740)]
    assert route.order_over(lane, {}) == []
    assert sorted(lane.tracks.values()) == [0, 1]
    assert route.capacity(739) == 0 and route.capacity(740) == 1
