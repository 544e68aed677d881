# ------------------------------------------------------------------------------
# test_turned.py : turned columns, even rows, drawn centroids and the quad's price
# ------------------------------------------------------------------------------

import json
import math
from dataclasses import replace
from pathlib import Path

import pytest

from nemora import cli, cosine, levers, record as records
from nemora.layout import array, geometry, plan as plans, stack

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "cosine.json"
GRID = 5    # nm, one step of the kit's drawing grid


@pytest.fixture(scope="module")
def sizes():
    return cosine.sizes_of(records.load(RECORD))


def design_of(sizes, arrangement):
    return cosine.design(sizes, arrangement)


def raw_of(sizes, arrangement):
    return cosine.record(sizes, "test", arrangement=arrangement)


def refused(raw, words):
    with pytest.raises((plans.LayoutError, records.RecordError), match=words):
        plans.plan(records.from_raw(raw, RECORD))


# ------------------------------------------------------------------------------
# One turned column
# ------------------------------------------------------------------------------

def test_a_turned_column_runs_its_gate_up_the_column_with_its_ends_at_the_bottom_and_top():
    piece = stack.Piece("NX", "sg13_hv_nmos", {"d": "out", "g": "gate", "s": "vss", "b": "vss"}, 0.3, 5.0, 1)
    tile = stack.turned("NX", piece)
    (cell,) = tile.cells
    assert cell.turns == 1 and cell.x == geometry.TURN_ACTIV + 300
    # the Activ of L + 0.68 um runs up the column, and the gate's middle lies half way up it
    assert tile.height == 5000 + 680 and tile.top == tile.height
    x, y = array.gate_centre(cell)
    assert x == pytest.approx(geometry.TURN_ACTIV + 150) and y == pytest.approx(geometry.GATE_START + 2500)
    ends = {(one.net, one.up) for one in tile.terminals}
    assert ends == {("vss", False), ("out", True), ("gate", True)}
    # the drain at the bottom where asked, and the gate leaving at the bottom
    flipped = stack.turned("NX", replace(piece), gate_top=False, drain_below=True)
    assert {(one.net, one.up) for one in flipped.terminals} == {("out", False), ("vss", True), ("gate", False)}


@pytest.mark.parametrize("width", [0.3, 0.65])
def test_a_column_is_as_wide_as_its_strap_finger_and_end_cap_and_the_next_keeps_the_poly_space(width):
    piece = stack.Piece("NX", "sg13_hv_nmos", {"d": "out", "g": "gate", "s": "vss", "b": "vss"}, width, 2.0, 1)
    tile = stack.turned("NX", piece)
    finger = plans.nm(width)
    # strap 0.38 um, 0.1 um to the Activ, the finger, the gate's end cap of 0.18 um
    assert tile.width == 380 + 100 + finger + 180
    assert [one.x for one in tile.terminals if one.net in ("vss", "out")] == [geometry.TURN_ACTIV + finger // 2] * 2
    # a column of the least width stands 1.14 um from the next
    block = plans.Block("b", "n", [tile, tile], [0])
    assert block.xs[1] - block.xs[0] == tile.width + geometry.TURN_SPACE
    if width == 0.3:
        assert block.xs[1] - block.xs[0] == 1140


def test_a_turned_column_of_several_fingers_is_refused():
    fingers = stack.Piece("NX", "sg13_hv_nmos", {"d": "a", "g": "g", "s": "vss", "b": "vss"}, 0.6, 5.0, 2)
    with pytest.raises(plans.LayoutError, match="holds one"):
        stack.turned("NX", fingers)


# ------------------------------------------------------------------------------
# A block beside rows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arrangement", sorted(cosine.TURNED))
def test_a_block_stands_at_the_left_of_its_rows_and_the_channel_over_them_clears_it(sizes, arrangement):
    design = design_of(sizes, arrangement)
    laid = plans.plan(design)
    (block,) = plans.blocks_of(laid.rows)
    placed = [one.name for one in laid.cells if one.turns == 1]
    columns, _, _, beside = cosine.TURNED[arrangement]
    assert sorted(name for name in placed if "dummy" not in name) == sorted(columns)
    assert sum("dummy" in name for name in placed) == 2
    names = [laid.rows[k].name for k in block.rows]
    assert names == list(beside)
    first, last = block.rows[0], block.rows[-1]
    assert block.base == laid.rows[first].base
    for k in block.rows:
        assert laid.rows[k].xs[0] >= block.right + geometry.BLOCK_GAP
    channels = laid.lanes[0::2]
    assert channels[last + 1].low >= block.base + block.top
    # every device of the record is drawn once
    drawn = [one.name for one in laid.cells if one.pcell in ("nmosHV", "pmosHV") and "dummy" not in one.name]
    assert sorted(drawn) == sorted(records.instances(design))


def test_the_left_dummy_of_a_row_beside_a_block_takes_a_wire_and_no_metal_to_the_ring(sizes):
    laid = plans.plan(design_of(sizes, "thin columns"))
    (block,) = plans.blocks_of(laid.rows)
    for k in block.rows:
        row = laid.rows[k]
        dummy = row.tiles[0]
        # a wire of its own, or Metal1 to its neighbour's outer column where that lies on vss
        neighbour = row.tiles[1].terminals
        bridged = any(one.net == "vss" and one.x == min(other.x for other in neighbour if not other.up) for one in neighbour)
        assert "dummy_left" in dummy.name and [one.net for one in dummy.terminals] == ([] if bridged else ["vss"])
        # no Metal1 reaches from the ring across the block at this row's height
        middle = row.base + dummy.height / 2
        assert not [rect for rect in laid.rects if rect.layer == "Metal1" and rect.x0 < plans.RING and
                    rect.x1 > block.x and rect.y0 <= middle <= rect.y1]


def test_the_footprint_follows_a_block_that_stands_over_its_rows(sizes):
    # the tails' length sets the block's height; the estimate of one plan follows it within 15 %
    design = design_of(sizes, "thin columns")
    estimate = plans.Footprint.of(design)
    for tail_l in (6.0, sizes.tail_l, 10.0):
        moved = design_of(replace(sizes, tail_l=tail_l), "thin columns")
        assert estimate.area(moved) == pytest.approx(plans.plan(moved).area_um2, rel=0.15)
    taller = design_of(replace(sizes, tail_l=10.0), "thin columns")
    assert estimate.area(taller) > estimate.area(design)


@pytest.mark.parametrize("change, words", [
    (lambda block, raw: block.update(columns=block["columns"] + ["PLB1"]), "nMOS devices only"),
    (lambda block, raw: block.update(columns=block["columns"] + ["NDB_0"]), "placed twice"),
    (lambda block, raw: block.update(beside=["compare_0", "compare_2"]), "consecutive nMOS rows"),
    (lambda block, raw: block.update(beside=["compare_9"]), "beside rows of the layout"),
    (lambda block, raw: block.update(beside=[]), "beside rows of the layout"),
    (lambda block, raw: block.update(flipped=["NDB_0"]), "which it does not hold"),
    (lambda block, raw: block.update(columns=[]), "places no device"),
    (lambda block, raw: block.update(columns=block["columns"] + ["NOPE"]), "NOPE"),
    (lambda block, raw: raw["layout"]["blocks"].append(dict(block, name="again", columns=["NRP1"])), "beside two blocks"),
    (lambda block, raw: raw["layout"]["rows"][0]["chains"].append(["NRP1"]), "placed twice"),
])
def test_a_block_that_cannot_be_drawn_is_refused(sizes, change, words):
    raw = raw_of(sizes, "thin columns")
    change(raw["layout"]["blocks"][0], raw)
    refused(raw, words)


# ------------------------------------------------------------------------------
# Even rows and drawn centroids
# ------------------------------------------------------------------------------

def test_the_channels_between_even_rows_are_equal_and_a_group_that_is_not_a_run_of_rows_is_refused(sizes):
    laid = plans.plan(design_of(sizes, "thin columns"))
    channels = laid.lanes[0::2]
    order = {row.name: k for k, row in enumerate(laid.rows)}
    heights = {channels[order[name]].high - channels[order[name]].low for name in ("compare_1", "compare_2")}
    assert len(heights) == 1
    for group in (["compare_0", "compare_2"], ["compare_0"], ["compare_0", "nowhere"]):
        raw = raw_of(sizes, "thin columns")
        raw["layout"]["even"] = [group]
        refused(raw, "even group")


@pytest.mark.parametrize("arrangement", sorted(cosine.ARRANGEMENTS))
def test_each_common_centroid_group_has_its_centroids_within_one_grid_step(sizes, arrangement):
    design = design_of(sizes, arrangement)
    laid = plans.plan(design)
    for group, members in cosine.centroid_groups(design).items():
        assert array.centroid_spread(laid.cells, members) <= GRID, group


@pytest.mark.parametrize("arrangement", ["thin rows apart", "thin columns"])
@pytest.mark.parametrize("group", ["comparator", "correlators", "replica"])
def test_a_group_member_moved_by_one_device_pitch_breaks_its_centroid(sizes, arrangement, group):
    design = design_of(sizes, arrangement)
    laid = plans.plan(design)
    members = cosine.centroid_groups(design)[group]
    name = sorted(members)[0]
    moved = members[name][0]
    cell = next(one for one in laid.cells if one.name == moved)
    pitch = plans.nm(float(cell.params["l"][:-1])) + geometry.CONT_EXTRA
    cells = [replace(one, x=one.x + pitch) if one.name == moved else one for one in laid.cells]
    spread = array.centroid_spread(cells, members)
    assert spread > GRID
    # the member's centroid moves by the pitch over its count of instances
    assert spread == pytest.approx(pitch / len(members[name]), rel=0.01)


def test_the_spread_is_the_greatest_distance_in_either_order_of_the_members():
    cell = geometry.Cell("nmosHV", {"w": "0.3u", "l": "1u", "ng": "1"}, 0, 0)
    cells = [replace(cell, name="a"), replace(cell, name="b", x=3000), replace(cell, name="c", x=1000, y=0)]
    members = {"a": ["a"], "b": ["b"], "c": ["c"]}
    assert array.centroid_spread(cells, members) == pytest.approx(3000)
    assert array.centroid_spread(cells, dict(reversed(list(members.items())))) == pytest.approx(3000)


def test_a_missing_member_or_a_garbled_cell_fails_the_centroid():
    cell = geometry.Cell("nmosHV", {"w": "0.3u", "l": "1u", "ng": "1"}, 0, 0, "a")
    with pytest.raises(plans.LayoutError, match="not drawn"):
        array.drawn_centroids([cell], {"a": ["a"], "b": ["b"]})
    with pytest.raises(plans.LayoutError, match="names no instance"):
        array.drawn_centroids([cell], {"a": []})
    with pytest.raises(plans.LayoutError, match="two members"):
        array.centroid_spread([cell], {"a": ["a"]})
    with pytest.raises(plans.LayoutError, match="no transistor PCell"):
        array.gate_centre(replace(cell, params={"w": "0.3u", "l": "one"}))


# ------------------------------------------------------------------------------
# The quad
# ------------------------------------------------------------------------------

def test_the_quad_keeps_each_device_s_w_over_l_at_four_times_its_gate(sizes):
    raw = raw_of(sizes, "thin rows apart")
    quad = levers.quad_raw(raw)
    halves = {one["name"]: one for one in raw["devices"] if one["name"] in levers.PAIR_HALVES}
    device_ratio = halves["NIN1A"]["w"] / (halves["NIN1A"]["l"] + halves["NIN1B"]["l"])
    for device in (1, 2):
        stacks = [[one for one in quad["devices"] if one["name"] in levers.quad_names(device, side)] for side in "AB"]
        ratio = sum(stack_[0]["w"] / sum(one["l"] for one in stack_) for stack_ in stacks)
        assert ratio == pytest.approx(device_ratio)
    gate = sum(one["w"] * one["l"] for one in quad["devices"] if one["name"].startswith("NQ"))
    assert gate == pytest.approx(4 * sum(one["w"] * one["l"] for one in halves.values()))
    # each stack runs from the tail to its load through private middles
    stack_a = sorted((one for one in quad["devices"] if one["name"] in levers.quad_names(1, "A")), key=lambda one: one["name"])
    assert stack_a[0]["s"] == "tail_b" and stack_a[-1]["d"] == "bl1"
    assert all(one["d"] == two["s"] for one, two in zip(stack_a, stack_a[1:]))


@pytest.mark.parametrize("arrangement", ["thin rows apart", "thin columns"])
def test_the_quad_is_common_centroid_and_the_mirrored_pair_is_not(sizes, arrangement):
    raw = raw_of(sizes, arrangement)
    mirrored = records.from_raw(raw, RECORD)
    quad = records.from_raw(levers.quad_raw(raw), RECORD)
    assert array.centroid_spread(plans.plan(quad).cells, levers.pair_members(quad)) <= GRID
    distance = array.centroid_spread(plans.plan(mirrored).cells, levers.pair_members(mirrored))
    if arrangement == "thin rows apart":
        # hand calculation: halves at one pitch of L + 0.38 um, mirrored about the tail, lie two pitches apart
        assert distance == pytest.approx(2 * (plans.nm(sizes.pair_l) + geometry.CONT_EXTRA), rel=1e-3)
    else:
        # turned: NIN1B NIN1A, the tail, NIN2A NIN2B, each column 0.84 um plus its width from the next, so the
        # centroids lie two pair pitches and one tail pitch apart, the tail tail_ratio units wide
        pair, tail = 840 + plans.nm(sizes.pair_w), 840 + plans.nm(sizes.tail_w * sizes.tail_ratio)
        assert distance == pytest.approx(2 * pair + tail, rel=1e-3)


def test_a_record_without_the_pair_s_halves_cannot_be_priced(sizes):
    raw = raw_of(sizes, "thin rows apart")
    raw["devices"] = [one for one in raw["devices"] if one["name"] != "NIN2B"]
    with pytest.raises(levers.LeverError, match="no input pair"):
        levers.quad_raw(raw)
    raw = raw_of(sizes, "thin rows apart")
    for one in raw["devices"]:
        if one["name"] == "NIN2B":
            one["l"] = one["l"] + 1
    with pytest.raises(levers.LeverError, match="differ in size"):
        levers.quad_raw(raw)


# ------------------------------------------------------------------------------
# The search's arrangements
# ------------------------------------------------------------------------------

def test_an_unknown_arrangement_is_refused_by_the_search_and_the_command(sizes, tmp_path, capsys):
    with pytest.raises(cosine.SizeError, match="no arrangement named nowhere"):
        cosine.best_arrangement(sizes, ["nowhere"])
    with pytest.raises(cosine.SizeError, match="no arrangement named nowhere"):
        cosine.size(cosine.Target(0.5, 0.48, 100e-9), None, [], [], arrangements=["nowhere"])
    name, box = cosine.best_arrangement(sizes, ["thin columns"])
    assert name == "thin columns" and box == pytest.approx(plans.plan(design_of(sizes, name)).area_um2)
    # of two arrangements, the least box is kept in either order
    both = ["thin columns", "thin rows apart"]
    assert cosine.best_arrangement(sizes, both) == cosine.best_arrangement(sizes, both[::-1])


# ------------------------------------------------------------------------------
# The text drawing
# ------------------------------------------------------------------------------

def test_the_text_drawing_gives_each_group_its_gate_share(sizes, capsys):
    from nemora.layout import text

    design = design_of(sizes, "thin rows apart")
    laid = plans.plan(design)
    lines = text.drawing(laid, design)
    gate_all = levers.gate_area(design)
    assert f"= {laid.area_um2:.1f} um2, gate {gate_all:.1f} um2, share {100 * gate_all / laid.area_um2:.1f} %" in lines[0]
    # hand calculation: six comparator fingers of W by L in a row from its first Activ to its last, as tall as its top
    row = next(one for one in laid.rows if one.name == "compare_0")
    finger = sizes.comp_w / sizes.comp_fingers
    gate = 6 * finger * sizes.comp_l
    box = (row.width - row.xs[0]) * row.top / 1e6
    line = next(one for one in lines if " compare_0 " in one)
    assert line.split()[-3:] == [f"{box:.1f}", f"{gate:.1f}", f"{100 * gate / box:.1f}%"]
    # every channel has a line and carries no gate
    assert sum("channel," in one for one in lines) == len(laid.rows) + 1
    assert all(not one.rstrip().endswith("%") for one in lines if "channel," in one)
    assert cli.main(["layout", "cosine", "--text"]) == 0
    assert capsys.readouterr().out.splitlines()[0].startswith("nemora_cosine: box")


def test_the_text_drawing_of_a_plan_without_rows_fails():
    from nemora.layout import text

    with pytest.raises(plans.LayoutError, match="no rows"):
        text.drawing(plans.Plan("empty"), None)


def test_the_quad_s_price_is_drawn_and_its_offset_follows_the_pair_s_share(sizes, capsys):
    (price,) = levers.quad_price(RECORD, ["thin rows apart"])
    mirrored = design_of(sizes, "thin rows apart")
    assert price.box == pytest.approx(plans.plan(mirrored).area_um2)
    assert price.quad_box > price.box
    halves = sum(one.w * one.l for one in mirrored.devices if one.name in levers.PAIR_HALVES)
    assert price.quad_gate - price.gate == pytest.approx(3 * halves)
    # hand calculation: the pair's share of the variance falls to a quarter
    assert 0 < price.pair_share < 1
    assert price.quad_sigma_mv == pytest.approx(price.sigma_mv * math.sqrt(1 - 0.75 * price.pair_share))
    lines = levers.quad_lines([price], 1000.0)
    assert lines[2].split()[5:7] == [f"{price.quad_box - price.box:.1f}", f"{(price.quad_box - price.box) / 10:.1f}%"]
    assert cli.main(["levers", "cosine", "--quad", "--only", "thin rows apart"]) == 0
    assert "thin rows apart" in capsys.readouterr().out


def test_the_quad_of_an_unknown_arrangement_is_refused(capsys):
    with pytest.raises(levers.LeverError, match="no arrangement named nowhere"):
        levers.quad_price(RECORD, ["nowhere"])
    assert cli.main(["levers", "cosine", "--quad", "--only", "nowhere"]) == 1
    assert "no arrangement named nowhere" in capsys.readouterr().err


def test_the_text_drawing_of_a_record_that_cannot_be_drawn_fails(sizes, tmp_path, capsys):
    raw = raw_of(sizes, "thin columns")
    raw["layout"]["blocks"][0]["beside"] = ["compare_0", "compare_2"]
    (tmp_path / "cosine.json").write_text(json.dumps(raw))
    assert cli.main(["layout", "cosine", "--designs", str(tmp_path), "--text"]) == 2
    captured = capsys.readouterr()
    assert "consecutive nMOS rows" in captured.err and not captured.out
