# ------------------------------------------------------------------------------
# test_lef.py : the LEF abstract against its GDS
# ------------------------------------------------------------------------------

import random
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from nemora import cli, kit, lef, record as records

ROOT    = Path(__file__).resolve().parents[1]
DESIGNS = ROOT / "designs"
RECORD  = DESIGNS / "cosine.json"
TOP     = "nemora_cosine"

METAL1     = (8, 0)
METAL2     = (10, 0)
METAL2_PIN = (10, 2)
PSD        = (14, 0)
METAL3     = (30, 0)

GDS_LAYERS = {name: (drawing, pin) for name, drawing, pin in lef.METALS}


# ------------------------------------------------------------------------------
# A small cell with the record's labels
# ------------------------------------------------------------------------------

def nets():
    record = records.load(RECORD)
    return record, [*record.pins, *record.probes]


def cell(outer=(-50, -800, 6200, 10000)):
    """{layer: [box or points]} and [(layer, text, x, y)] in nm: a Metal2 track a net, 4 um long,
    whose middle micron is its pin shape, a Metal1 L, a Metal3 triangle and a pSD box."""
    _, names = nets()
    shapes = {METAL2: [], METAL2_PIN: [], METAL1: [[(0, -500), (3000, -500), (3000, -300), (500, -300), (500, 9500),
                                                    (0, 9500)]],
              METAL3: [[(5000, 0), (6000, 0), (6000, 1000)]], PSD: [outer]}
    texts = []
    for k, name in enumerate(names):
        y = 1000 * k
        shapes[METAL2].append((0, y, 4000, y + 200))
        shapes[METAL2_PIN].append((1000, y, 2000, y + 200))
        texts.append((METAL2_PIN, name, 1500, y + 100))
    return shapes, texts


def write_gds(path, shapes, texts, top=TOP, dbu=0.001, reverse=False):
    """A GDS whose Metal3 sits in a subcell placed off the origin; reverse inserts every shape in the other order."""
    layout = db.Layout()
    layout.dbu = dbu
    home = layout.create_cell(top)
    part = layout.create_cell("part")
    shift = db.Vector(300, 200)
    items = list(shapes.items())
    for (number, datatype), found in (reversed(items) if reverse else items):
        index = layout.layer(number, datatype)
        for one in (reversed(found) if reverse else found):
            polygon = db.Polygon(db.Box(*one)) if isinstance(one, tuple) else db.Polygon([db.Point(x, y) for x, y in one])
            if (number, datatype) == METAL3:
                part.shapes(index).insert(polygon.moved(-shift))
            else:
                home.shapes(index).insert(polygon)
    for (number, datatype), text, x, y in (reversed(texts) if reverse else texts):
        home.shapes(layout.layer(number, datatype)).insert(db.Text(text, db.Trans(db.Point(x, y))))
    home.insert(db.CellInstArray(part.cell_index(), db.Trans(shift)))
    layout.write(str(path))
    return path


# ------------------------------------------------------------------------------
# Reading the LEF back
# ------------------------------------------------------------------------------

def parse(text):
    """The macro's SIZE, ORIGIN, FOREIGN, pins and OBS, shapes as (layer, [numbers])."""
    words = re.sub(r"#.*", "", text).replace(";", " ; ").split()
    found = {"pins": {}, "obs": []}
    at, pin, shapes, layer = words.index("MACRO") + 2, None, None, None
    while words[at:at + 2] != ["END", TOP]:
        word = words[at]
        if word == "PIN":
            pin = found["pins"].setdefault(words[at + 1], {"shapes": []})
            at += 2
        elif word in ("PORT", "OBS"):
            shapes = pin["shapes"] if word == "PORT" else found["obs"]
            at += 1
        elif word == "END":
            if shapes is not None:
                shapes, at = None, at + 1
            else:
                pin, at = None, at + 2
        else:
            end = words.index(";", at)
            rest = words[at + 1:end]
            if word == "LAYER":
                layer = rest[0]
            elif word in ("RECT", "POLYGON"):
                shapes.append((layer, [float(part) for part in rest]))
            elif pin is not None:
                pin[word.lower()] = rest[0]
            else:
                found[word.lower()] = rest
            at = end + 1
    return found


def region(shapes, layer, dbu=0.001):
    found = db.Region()
    for name, numbers in shapes:
        if name == layer:
            points = [db.Point(round(x / dbu), round(y / dbu)) for x, y in zip(numbers[::2], numbers[1::2])]
            found.insert(db.Polygon(db.Box(*points)) if len(points) == 2 else db.Polygon(points))
    return found.merged()


def gds_metal(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(TOP)
    found = db.Region()
    for pair in GDS_LAYERS[layer]:
        index = layout.find_layer(*pair)
        if index is not None:
            found += db.Region(top.begin_shapes_rec(index))
    return found.merged()


def assert_covered(path, parsed, dbu=0.001):
    """Every metal shape lies under a PIN or OBS, and neither reaches past the metal nor covers the other."""
    pins = [shape for pin in parsed["pins"].values() for shape in pin["shapes"]]
    covered = 0
    for layer in GDS_LAYERS:
        metal, ports, obstruction = gds_metal(path, layer), region(pins, layer, dbu), region(parsed["obs"], layer, dbu)
        assert (metal - ports - obstruction).is_empty(), layer
        assert (ports - metal).is_empty() and (obstruction - metal).is_empty(), layer
        assert (ports & obstruction).is_empty(), layer
        covered += metal.area()
    assert covered > 0


# ------------------------------------------------------------------------------
# The small cell
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("outer, size, origin", [
    ((-50, -800, 6200, 10000), ("6.250", "10.800"), ("0.050", "0.800")),   # the pSD box is the widest
    ((100, 100, 200, 200),     ("6.000", "10.000"), ("0.000", "0.500")),   # the metal is
])
def test_size_and_origin_are_the_box_of_every_layer(tmp_path, outer, size, origin):
    record, _ = nets()
    shapes, texts = cell(outer)
    gds = write_gds(tmp_path / "cell.gds", shapes, texts)
    parsed = parse(lef.abstract(record, gds, "nemora lef cosine"))
    assert tuple(parsed["size"][0::2]) == size and tuple(parsed["origin"]) == origin
    assert parsed["foreign"] == [TOP, "0.000", "0.000"] and parsed["class"] == ["BLOCK"]


def test_pins_and_obstructions_of_the_small_cell_by_hand(tmp_path):
    record, names = nets()
    shapes, texts = cell()
    gds = write_gds(tmp_path / "cell.gds", shapes, texts)
    text = lef.abstract(record, gds, "nemora lef cosine")
    parsed = parse(text)
    assert list(parsed["pins"]) == record.pins
    # each pin's middle micron of its track, y = 1 um a net in the record's order
    for k, name in enumerate(record.pins):
        assert parsed["pins"][name]["shapes"] == [("Metal2", [1.0, k, 2.0, k + 0.2])]
    # the track on both sides of vdd's pin, and the probes' whole tracks
    obstruction = [numbers for layer, numbers in parsed["obs"] if layer == "Metal2"]
    assert [0.0, 0.0, 1.0, 0.2] in obstruction and [2.0, 0.0, 4.0, 0.2] in obstruction
    for k in range(len(record.pins), len(names)):
        assert [0.0, k, 4.0, k + 0.2] in obstruction
    assert len(obstruction) == 2 * len(record.pins) + len(record.probes)
    # the triangle is no rectangle, and lies where its subcell puts it
    assert "POLYGON 5.000 0.000 6.000 1.000 6.000 0.000 ;" in text
    assert region(parsed["obs"], "Metal1").area() == 3000 * 200 + 500 * 9800
    assert_covered(gds, parsed)


def test_directions_and_uses_follow_the_pin_kinds(tmp_path):
    record, _ = nets()
    gds = write_gds(tmp_path / "cell.gds", *cell())
    pins = parse(lef.abstract(record, gds, "nemora lef cosine"))["pins"]
    found = {name: (pin["direction"], pin["use"]) for name, pin in pins.items()}
    assert found == {"vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"), "in_p": ("INPUT", "SIGNAL"),
                     "in_n": ("INPUT", "SIGNAL"), "vc": ("INPUT", "SIGNAL"), "vdc": ("INPUT", "SIGNAL"),
                     "ibias": ("INPUT", "SIGNAL"), "iout": ("OUTPUT", "SIGNAL")}


def test_a_finer_database_unit_keeps_its_digits(tmp_path):
    record, _ = nets()
    shapes, texts = cell()
    # at 0.5 nm a unit, 2001 units are 1.0005 um
    shapes[METAL2_PIN][0] = (1000, 0, 2001, 200)
    gds = write_gds(tmp_path / "cell.gds", shapes, texts, dbu=0.0005)
    parsed = parse(lef.abstract(record, gds, "nemora lef cosine"))
    assert parsed["pins"]["vdd"]["shapes"] == [("Metal2", [0.5, 0.0, 1.0005, 0.1])]
    assert parsed["size"][0::2] == ["3.1250", "5.4000"]
    assert_covered(gds, parsed, dbu=0.0005)


def test_two_writes_and_either_shape_order_give_the_same_bytes(tmp_path):
    record, _ = nets()
    shapes, texts = cell()
    gds = write_gds(tmp_path / "cell.gds", shapes, texts)
    first = lef.write(record, gds, tmp_path / "one", "nemora lef cosine").read_bytes()
    second = lef.write(record, gds, tmp_path / "two", "nemora lef cosine").read_bytes()
    assert first == second
    write_gds(gds, shapes, texts, reverse=True)
    assert lef.write(record, gds, tmp_path / "three", "nemora lef cosine").read_bytes() == first
    assert first.decode().splitlines()[0] == f"# written by `nemora lef cosine` from {gds.as_posix()}; do not edit"


# ------------------------------------------------------------------------------
# Layouts it refuses
# ------------------------------------------------------------------------------

def refused(tmp_path, capsys, gds, words):
    out = tmp_path / "lef"
    code = cli.main(["lef", "cosine", "--designs", str(DESIGNS), "--gds", str(gds), "--out", str(out)])
    error = capsys.readouterr().err
    assert code == 1 and error.startswith("nemora lef: ") and re.search(words, error), error
    assert not out.exists() or not any(out.iterdir())


def test_the_command_writes_the_file_it_names(tmp_path, capsys):
    gds = write_gds(tmp_path / "cell.gds", *cell())
    out = tmp_path / "lef"
    assert cli.main(["lef", "cosine", "--designs", str(DESIGNS), "--gds", str(gds), "--out", str(out)]) == 0
    assert capsys.readouterr().out == f"wrote {out / 'nemora_cosine.lef'}\n"
    assert parse((out / "nemora_cosine.lef").read_text())["pins"]
    # the folder written to is left out, so that a copy under build/views equals the committed file
    assert "--out" not in (out / "nemora_cosine.lef").read_text().splitlines()[0]


def test_a_missing_gds_is_refused(tmp_path, capsys):
    refused(tmp_path, capsys, tmp_path / "none.gds", "no such GDS file")


def test_a_garbled_gds_is_refused(tmp_path, capsys):
    noise = tmp_path / "noise.gds"
    noise.write_bytes(random.Random(7).randbytes(4096))
    refused(tmp_path, capsys, noise, "not a GDS file")
    whole = write_gds(tmp_path / "cell.gds", *cell()).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:len(whole) // 2])
    refused(tmp_path, capsys, cut, "unreadable GDS")


def test_a_gds_without_the_cell_is_refused(tmp_path, capsys):
    refused(tmp_path, capsys, write_gds(tmp_path / "cell.gds", *cell(), top="other"), "no top cell nemora_cosine")


def test_a_pin_without_its_label_is_refused(tmp_path, capsys):
    shapes, texts = cell()
    texts = [one for one in texts if one[1] != "iout"]
    refused(tmp_path, capsys, write_gds(tmp_path / "cell.gds", shapes, texts), "no pin shape is labelled iout")


def test_a_label_on_the_pin_edge_is_taken_and_one_nm_past_it_is_refused(tmp_path, capsys):
    shapes, texts = cell()
    record, _ = nets()
    k = [one[1] for one in texts].index("vc")
    layer, name, _, y = texts[k]
    texts[k] = (layer, name, 2000, y)
    parsed = parse(lef.abstract(record, write_gds(tmp_path / "edge.gds", shapes, texts), "nemora lef cosine"))
    assert parsed["pins"]["vc"]["shapes"] == [("Metal2", [1.0, k, 2.0, k + 0.2])]
    texts[k] = (layer, name, 2001, y)
    refused(tmp_path, capsys, write_gds(tmp_path / "past.gds", shapes, texts), r"label vc at \(2.001, 4.1\) um sits on no Metal2 pin")


def test_a_pin_shape_one_nm_off_its_metal_is_refused(tmp_path, capsys):
    shapes, texts = cell()
    record, _ = nets()
    shapes[METAL2_PIN][1] = (1000, 1000, 4000, 1200)
    parsed = parse(lef.abstract(record, write_gds(tmp_path / "edge.gds", shapes, texts), "nemora lef cosine"))
    assert parsed["pins"]["vss"]["shapes"] == [("Metal2", [1.0, 1.0, 4.0, 1.2])]
    shapes[METAL2_PIN][1] = (1000, 1000, 4001, 1200)
    refused(tmp_path, capsys, write_gds(tmp_path / "past.gds", shapes, texts), "pin shape of vss reaches off the drawn Metal2")


def test_one_pin_shape_with_two_names_is_refused(tmp_path, capsys):
    shapes, texts = cell()
    texts.append((METAL2_PIN, "in_n", 1200, 100))
    refused(tmp_path, capsys, write_gds(tmp_path / "cell.gds", shapes, texts), "holds the labels in_n and vdd")


def test_a_pin_of_unknown_kind_is_refused(tmp_path):
    record, _ = nets()
    raw = dict(record.raw, pins=[dict(one, kind="bidirectional" if one["name"] == "vc" else one["kind"])
                                 for one in record.raw["pins"]])
    changed = records.from_raw(raw, RECORD)
    gds = write_gds(tmp_path / "cell.gds", *cell())
    with pytest.raises(lef.LefError, match="pin vc has the kind 'bidirectional'"):
        lef.write(changed, gds, tmp_path / "lef", "nemora lef cosine")
    assert not (tmp_path / "lef").exists()


def test_the_layer_names_are_the_kit_technology_lef_routing_layers():
    text = (kit.pdk_root() / kit.KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef").read_text()
    routing = re.findall(r"(?m)^LAYER\s+(\S+)\s*\n\s*TYPE\s+ROUTING\s*;", text)
    assert [name for name, _, _ in lef.METALS] == routing


# ------------------------------------------------------------------------------
# The drawn cosine cell
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    if not shutil.which("klayout"):
        pytest.fail("klayout is not on PATH")
    folder = tmp_path_factory.mktemp("gds")
    assert cli.main(["layout", "cosine", "--designs", str(DESIGNS), "--out", str(folder), "--no-check"]) == 0
    gds = folder / "nemora_cosine.gds"
    text = lef.abstract(records.load(RECORD), gds, "nemora lef cosine")
    return gds, text, parse(text)


@pytest.mark.klayout
def test_the_size_is_the_drawn_box(drawn):
    gds, _, parsed = drawn
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.cell(TOP).dbbox()
    assert [float(one) for one in parsed["size"][0::2]] == pytest.approx([box.width(), box.height()], abs=1e-9)
    assert [float(one) for one in parsed["origin"]] == pytest.approx([-box.left, -box.bottom], abs=1e-9)


@pytest.mark.klayout
def test_each_pin_is_its_labelled_pin_shape(drawn):
    gds, _, parsed = drawn
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(TOP)
    index = layout.find_layer(*METAL2_PIN)
    texts = [shape.text for shape in top.shapes(index).each(db.Shapes.STexts)]
    boxes = [shape.box for shape in top.shapes(index).each(db.Shapes.SBoxes)]
    record = records.load(RECORD)
    assert list(parsed["pins"]) == record.pins
    for name in record.pins:
        [label] = [text for text in texts if text.string == name]
        [box] = [box for box in boxes if box.contains(label.trans.disp)]
        assert parsed["pins"][name]["shapes"] == [("Metal2", [box.left / 1000, box.bottom / 1000, box.right / 1000,
                                                              box.top / 1000])]
    assert not set(record.probes) & set(parsed["pins"])


@pytest.mark.klayout
def test_every_drawn_metal_shape_is_under_a_pin_or_obs(drawn):
    gds, _, parsed = drawn
    assert_covered(gds, parsed)
    assert {layer for layer, _ in parsed["obs"]} == {"Metal1", "Metal2", "Metal3"}


@pytest.mark.klayout
def test_the_committed_lef_is_the_drawn_cell(drawn):
    _, text, _ = drawn
    committed = (ROOT / "lef" / "nemora_cosine.lef").read_text()
    assert committed.splitlines()[0] == "# written by `nemora lef cosine` from build/gds/nemora_cosine.gds; do not edit"
    assert committed.splitlines()[1:] == text.splitlines()[1:]
