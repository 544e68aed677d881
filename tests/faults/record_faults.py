# ------------------------------------------------------------------------------
# record_faults.py : writes the design record's planted faults
# ------------------------------------------------------------------------------
# Run from the project's root after a re-sizing: python3 tests/faults/record_faults.py

import json
import pathlib
import subprocess
import tempfile

RECORD = pathlib.Path("designs/cosine.json")
ORIGINAL = RECORD.read_text()
RAW = json.loads(ORIGINAL)
DEVICES = {entry["name"]: entry for entry in RAW["devices"]}


def line(name):
    return next(text for text in ORIGINAL.splitlines() if f'"name": "{name}"' in text)


def patch(name, header, edits):
    text = ORIGINAL
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    with tempfile.TemporaryDirectory() as folder:
        before, after = pathlib.Path(folder) / "a", pathlib.Path(folder) / "b"
        before.write_text(ORIGINAL)
        after.write_text(text)
        diff = subprocess.run(["diff", "-u", "--label", "a/designs/cosine.json", "--label", "b/designs/cosine.json",
                               str(before), str(after)], capture_output=True, text=True).stdout
    pathlib.Path(f"tests/faults/{name}.patch").write_text(
        header + "\nwritten by tests/faults/record_faults.py from designs/cosine.json\n\n"
        "diff --git a/designs/cosine.json b/designs/cosine.json\n" + diff)


# the replica's stacks at the bump's unit length, at the finger width that gives the replica the bump's S:
# S = 2 (fixed + trim / 2) w / (load fingers x unit width), with the unit's length on both
unit_w, unit_l = DEVICES["PBMA1"]["w"], DEVICES["PBMA1"]["l"]
ref_w, ref_l = DEVICES["PRMA1_0"]["w"], DEVICES["PRMA1_0"]["l"]
width = round(round(0.5 * 4 * unit_w / (2 * (2 + 0.5)) / 0.005) * 0.005, 3)
edits = [('"bias": %s,' % json.dumps(RAW["s_ratio"]["bias"]), '"bias": 0.5,')]
for name in [one for one in DEVICES if one.startswith(("PRM", "PRT"))]:
    old = line(name)
    new = old.replace(f'"w": {json.dumps(ref_w)}, "l": {json.dumps(ref_l)}', f'"w": {width:g}, "l": {json.dumps(unit_l)}')
    assert new != old
    edits.append((old, new))
patch("replica_s_equal", "deliberate test bug: the replica's fixed and trim stacks take the unit length of the bump's "
      "correlator, at the finger width that makes the replica's S at vdc = vc equal the bump's (S_bias = S_bump = 0.5)", edits)

# the lower device of one correlator stack four times wider
for fault, device, where in (("middle_wide", "PBCA2", "of one stack of the bump correlator that feeds iout"),
                             ("middle_wide_main", "PBMA2", "of one stack of the bump's main correlator, which feeds the "
                                                           "diode NDB,")):
    old = line(device)
    new = old.replace(f'"w": {json.dumps(unit_w)},', f'"w": {round(4 * unit_w, 3):g},')
    assert new != old
    patch(fault, f"deliberate test bug: the lower device ({device}) {where} is four times wider", [(old, new)])
