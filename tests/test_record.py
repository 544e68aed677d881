# ------------------------------------------------------------------------------
# test_record.py : design records and the netlist writer
# ------------------------------------------------------------------------------

import copy
import json
import re
from pathlib import Path

import pytest

from nemora import cli, netlist, record as records

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "cosine.json"


def write(tmp_path, raw, name="cosine.json"):
    path = tmp_path / name
    path.write_text(json.dumps(raw))
    return path


@pytest.fixture
def raw():
    return json.loads(RECORD.read_text())


def lines_of(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


# ------------------------------------------------------------------------------
# The writer
# ------------------------------------------------------------------------------

def test_sizes_and_pins_reach_the_netlist(raw):
    record = records.load(RECORD)
    record.path = Path("designs") / "cosine.json"
    text = netlist.text(record, record.raw["sized_by"])
    assert record.raw["sized_by"].startswith("nemora size cosine --s-bump 0.5 --s-bias 0.48")
    assert text.splitlines()[0] == ("* written by nemora from designs/cosine.json "
                                    f"(sized by `{record.raw['sized_by']}`); do not edit")
    assert netlist.text(record, None).splitlines()[0] == "* written by nemora from designs/cosine.json; do not edit"
    assert f".subckt nemora_cosine {' '.join(pin['name'] for pin in raw['pins'])}" in text
    cards = lines_of(text)
    assert len(cards) == sum(entry["count"] for entry in raw["devices"])
    for entry in raw["devices"]:
        words = cards[f"X{entry['name']}" + ("_0" if entry["count"] > 1 else "")]
        assert words[1:5] == [entry[terminal] for terminal in "dgsb"]
        assert words[5] == entry["model"]
        values = dict(word.split("=") for word in words[6:])
        assert float(values["w"].rstrip("u")) == pytest.approx(entry["w"])
        assert float(values["l"].rstrip("u")) == pytest.approx(entry["l"])
        assert int(values["ng"]) == entry["ng"]
    assert not re.search(r"(?im)^x.*\bm\s*=", text)


def test_parallel_copies_are_repeated_instances(tmp_path, raw):
    raw["devices"][0]["count"] = 3
    name = raw["devices"][0]["name"]
    # the device's place in its chain, or in a block's columns and their lists
    places = [chain for row in raw["layout"]["rows"] for chain in row["chains"]]
    places += [block[key] for block in raw["layout"].get("blocks", []) for key in ("columns", "flipped", "gates_below")
               if key in block]
    for chain in places:
        if name in chain:
            at = chain.index(name)
            chain[at:at + 1] = [f"{name}_{k}" for k in range(3)]
    text = netlist.text(records.load(write(tmp_path, raw)), "test")
    names = [name for name in lines_of(text) if name.startswith(f"X{raw['devices'][0]['name']}")]
    assert names == [f"X{raw['devices'][0]['name']}_{k}" for k in range(3)]


def test_committed_netlist_is_the_writers():
    fresh = netlist.text(records.load(RECORD), "nemora netlist cosine")
    committed = (ROOT / "cells" / "nemora_cosine.spice").read_text()
    assert committed.splitlines()[1:] == fresh.splitlines()[1:]


def test_command_writes_the_netlist(tmp_path):
    assert cli.main(["netlist", "cosine", "--designs", str(ROOT / "designs"), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "nemora_cosine.spice").read_text().count("\nX") == len(records.instances(records.load(RECORD)))


def test_s_ratios_agree_with_the_sizes(raw):
    record = records.load(RECORD)

    def ratio(name):
        one = record.device(name)
        return one.w / one.l

    # each stack is S/2 of its diode; the record's bias ratio holds half the trim
    assert 2 * ratio("PBMA1") / ratio("PLB1") == pytest.approx(raw["s_ratio"]["bump"])
    assert 2 * ratio("PRTA1") / ratio("PLR1") == pytest.approx(raw["s_ratio"]["trim"])
    # the fixed stacks and the comparator are carried a finger each, so their fingers add up
    fixed = sum(ratio(one.name) for one in record.devices if one.name.startswith("PRMA1_"))
    assert 2 * fixed / ratio("PLR1") + raw["s_ratio"]["trim"] / 2 == pytest.approx(raw["s_ratio"]["bias"])
    sink = sum(ratio(one.name) for one in record.devices if one.name.startswith("NCA1_"))
    assert 2 * sink / (ratio("NDB") * record.device("NDB").count) == pytest.approx(raw["s_ratio"]["comparator"])
    # The drawn ratio is not r, because the replica's stacks have a length of their own;
    # the model's r at each corner lies between the plan's surround limit (0.2) and
    # the lobe width limit of its first cut (0.7).
    assert raw["s_ratio"]["bias"] < raw["s_ratio"]["bump"]
    assert all(0.2 <= corner["r"] <= 0.7 for corner in raw["predicted"].values())


# ------------------------------------------------------------------------------
# Records refused
# ------------------------------------------------------------------------------

def test_missing_device_is_refused(tmp_path, raw):
    raw["devices"] = [entry for entry in raw["devices"] if entry["name"] != "PBMA2"]
    raw["layout"]["rows"] = [dict(row, chains=[[name for name in chain if name != "PBMA2"] for chain in row["chains"]])
                             for row in raw["layout"]["rows"]]
    with pytest.raises(records.RecordError, match="a device is missing"):
        records.load(write(tmp_path, raw))


def test_missing_gate_driver_is_refused(tmp_path, raw):
    raw["devices"] = [entry for entry in raw["devices"] if entry["name"] not in ("PLB1", "NIN1B", "NIN1A")]
    with pytest.raises(records.RecordError, match="device"):
        records.load(write(tmp_path, raw))


def test_garbled_record_is_refused(tmp_path):
    path = tmp_path / "cosine.json"
    path.write_text(RECORD.read_text()[:-200])
    with pytest.raises(records.RecordError, match="not a JSON design record"):
        records.load(path)


def test_absent_record_is_refused(tmp_path):
    with pytest.raises(records.RecordError, match="no such design record"):
        records.load(tmp_path / "cosine.json")
    assert cli.main(["netlist", "cosine", "--designs", str(tmp_path), "--out", str(tmp_path)]) == 2
    assert not (tmp_path / "nemora_cosine.spice").exists()


def test_device_of_no_kit_is_refused(tmp_path, raw):
    raw["devices"][3]["model"] = "nokit_nmos"
    with pytest.raises(records.RecordError, match="nokit_nmos"):
        records.load(write(tmp_path, raw))


def test_kit_of_no_name_is_refused(tmp_path, raw):
    raw["kit"] = "nokit"
    with pytest.raises(records.RecordError, match="nokit"):
        records.load(write(tmp_path, raw))


@pytest.mark.parametrize("key, value, words", [
    ("w", 0.2, "fingers"),
    ("w", 0.3001, "fingers"),
    ("l", 0.4, "L ="),
    ("l", 12.0, "L ="),
    ("ng", 0, "whole number"),
    ("w", "wide", "number"),
    ("d", "", "net name"),
])
def test_undrawable_sizes_are_refused(tmp_path, raw, key, value, words):
    raw["devices"][0][key] = value
    with pytest.raises(records.RecordError, match=words):
        records.load(write(tmp_path, raw))


def test_twice_named_device_is_refused(tmp_path, raw):
    raw["devices"].append(copy.deepcopy(raw["devices"][0]))
    with pytest.raises(records.RecordError, match="named twice"):
        records.load(write(tmp_path, raw))


def test_unplaced_name_in_rows_is_refused(tmp_path, raw):
    raw["layout"]["rows"][0]["chains"][0].append("NGHOST")
    with pytest.raises(records.RecordError, match="NGHOST"):
        records.load(write(tmp_path, raw))
