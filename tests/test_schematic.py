# ------------------------------------------------------------------------------
# test_schematic.py : xschem schematics of the records and their netlists
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from nemora import netlist, record as records, schematic

ROOT    = Path(__file__).resolve().parents[1]
RECORD  = ROOT / "designs" / "bump.json"
CELL    = ROOT / "cells" / "nemora_bump.spice"
COMMAND = "nemora size bump --fwhm 0.25 --ib 100n"


# a fixed netlist of the bump's form, so that the comparison tests do not follow the sizing
FIXED = """* written by `nemora size bump --fwhm 0.25 --ib 100n` from designs/bump.json; do not edit
* nemora_bump: 10 devices, 10 instances
.subckt nemora_bump vdd vss in_p in_n ibias iout
* bias
XNBIAS ibias ibias vss vss sg13_hv_nmos w=0.3u l=8u ng=1
XNTAIL tail ibias vss vss sg13_hv_nmos w=0.3u l=8u ng=1
* bump
XNIN1 bl1 in_p tail vss sg13_hv_nmos w=0.3u l=4u ng=1
XNIN2 bl2 in_n tail vss sg13_hv_nmos w=0.3u l=4u ng=1
XPL1 bl1 bl1 vdd vdd sg13_hv_pmos w=6u l=1.5u ng=2
XPL2 bl2 bl2 vdd vdd sg13_hv_pmos w=6u l=1.5u ng=2
XPCA1 ca bl1 vdd vdd sg13_hv_pmos w=2.4u l=2.4u ng=1
XPCA2 iout bl2 ca vdd sg13_hv_pmos w=2.4u l=2.4u ng=1
XPCB1 cb bl2 vdd vdd sg13_hv_pmos w=2.4u l=2.4u ng=1
XPCB2 iout bl1 cb vdd sg13_hv_pmos w=2.4u l=2.4u ng=1
.ends
"""


@pytest.fixture
def written():
    return CELL.read_text()


@pytest.fixture
def fixed():
    return FIXED


def changed(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def record_with(tmp_path, change):
    raw = json.loads(RECORD.read_text())
    change(raw)
    path = tmp_path / "bump.json"
    path.write_text(json.dumps(raw))
    return records.load(path)


# ------------------------------------------------------------------------------
# Comparing
# ------------------------------------------------------------------------------

def test_equal_netlists_agree(fixed):
    assert schematic.compare(fixed, fixed) == []


def test_xschem_form_agrees_with_the_written_netlist(fixed):
    # xschem's own lines, m=1 and doubled spaces are no difference
    xschem = "** sch_path: nemora_bump.sch\n" + fixed.replace(" ng=1", "  ng=1 m=1").replace(
        ".subckt nemora_bump vdd vss in_p in_n ibias iout",
        ".subckt nemora_bump vdd vss in_p in_n ibias iout\n*.PININFO vdd:B vss:B in_p:I in_n:I ibias:I iout:O")
    assert schematic.compare(xschem, fixed) == []


@pytest.mark.parametrize("old, new", [
    ("XNIN1 bl1 in_p tail", "XNIN1 bl1 in_n tail"),
    ("XPCA1 ca bl1 vdd vdd sg13_hv_pmos w=2.4u", "XPCA1 ca bl1 vdd vdd sg13_hv_pmos w=2.405u"),
    ("XNTAIL tail ibias vss vss sg13_hv_nmos w=0.3u l=8u", "XNTAIL tail ibias vss vss sg13_hv_nmos w=0.3u l=8.005u"),
    ("XPL1 bl1 bl1 vdd vdd sg13_hv_pmos w=6u l=1.5u ng=2", "XPL1 bl1 bl1 vdd vdd sg13_hv_pmos w=6u l=1.5u ng=3"),
    ("XNIN2 bl2 in_n tail vss sg13_hv_nmos", "XNIN2 bl2 in_n tail vss sg13_hv_pmos"),
    ("XPCB2 iout bl1 cb vdd sg13_hv_pmos w=2.4u l=2.4u ng=1", "XPCB2 iout bl1 cb vdd sg13_hv_pmos w=2.4u l=2.4u ng=1 m=2"),
    ("vdd vss in_p in_n ibias iout", "vdd vss in_n in_p ibias iout"),
    ("XNBIAS ibias ibias vss vss sg13_hv_nmos w=0.3u l=8u ng=1\n", ""),
    (".ends", "XEXTRA iout bl1 cb vdd sg13_hv_pmos w=2.4u l=2.4u ng=1\n.ends"),
])
def test_one_change_gives_one_difference_in_both_orders(fixed, old, new):
    other = changed(fixed, old, new)
    assert len(schematic.compare(other, fixed)) == 1
    assert len(schematic.compare(fixed, other)) == 1


def test_a_difference_names_the_instance_and_both_values(fixed):
    found = schematic.compare(changed(fixed, "XNIN1 bl1 in_p tail", "XNIN1 bl1 in_n tail"), fixed)
    assert found == ["XNIN1: nets d g s b (bl1 in_n tail vss) in the schematic, "
                     "(bl1 in_p tail vss) in the written netlist"]


@pytest.mark.parametrize("old, new", [
    ("XNIN1 bl1 in_p tail vss", "XNIN1 bl1 in_p tail"),
    ("w=0.3u l=4u", "w=wide l=4u"),
    ("l=4u ng=1", "l=4u ng"),
    (".subckt nemora_bump", ".subckx nemora_bump"),
    (".ends", ".param extra=1\n.ends"),
    (".ends", ""),
    ("XNIN2 bl2", "XNIN1 bl2"),
    (".ends", ".ends\n.subckt other a b\n.ends"),
])
def test_garbled_netlist_fails(fixed, old, new):
    with pytest.raises(schematic.SchematicError):
        schematic.compare(changed(fixed, old, new), fixed)
    with pytest.raises(schematic.SchematicError):
        schematic.compare(fixed, changed(fixed, old, new))


def test_empty_netlist_fails(fixed):
    with pytest.raises(schematic.SchematicError, match="no .subckt"):
        schematic.compare("* nothing here\n", fixed)


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def test_schematic_names_its_command_after_the_version_line(tmp_path):
    path = schematic.write(records.load(RECORD), tmp_path, COMMAND)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("v {xschem version=")
    assert lines[1] == f"* written by nemora from {RECORD.as_posix()} (sized by `{COMMAND}`); do not edit"
    assert (tmp_path / "nemora_bump.sym").read_text().splitlines()[1] == lines[1]


def test_schematic_holds_the_kit_symbols_pins_and_labels(tmp_path):
    record = records.load(RECORD)
    text = schematic.write(record, tmp_path, COMMAND).read_text()
    devices = [line for line in text.splitlines() if "sg13g2_pr/" in line]
    assert len(devices) == len(record.devices)
    for one, line in zip(record.devices, devices):
        assert line.startswith(f"C {{sg13g2_pr/{one.model}.sym}}")
        assert f"{{name={one.name} w=" in line and f" ng={one.ng} m=1 model={one.model} " in line
    pins = [line for line in text.splitlines() if line.startswith(("C {ipin", "C {opin", "C {iopin"))]
    assert [line.split("lab=")[1].rstrip("}") for line in pins] == record.pins
    assert text.count("C {lab_pin.sym}") == 4 * len(record.devices)


def test_the_record_names_the_command_unless_one_is_given(tmp_path):
    path = schematic.write(records.load(RECORD), tmp_path)
    assert f"`{COMMAND}`" in path.read_text().splitlines()[1]
    record = record_with(tmp_path, lambda raw: raw.pop("sized_by"))
    with pytest.raises(schematic.SchematicError, match="names no command"):
        schematic.write(record, tmp_path / "out")


def test_unknown_pin_kind_fails(tmp_path):
    record = record_with(tmp_path, lambda raw: raw["pins"][0].update(kind="analog"))
    with pytest.raises(schematic.SchematicError, match="kind 'analog'"):
        schematic.write(record, tmp_path / "out", COMMAND)


# ------------------------------------------------------------------------------
# Netlisting with xschem
# ------------------------------------------------------------------------------

def test_xschem_netlist_of_the_bump_is_the_written_netlist(tmp_path, written):
    path = schematic.write(records.load(RECORD), tmp_path, COMMAND)
    out = schematic.netlist(path, tmp_path / "netlist")
    assert out == tmp_path / "netlist" / "nemora_bump.spice"
    assert schematic.compare(out.read_text(), written) == []


def test_committed_schematic_netlists_to_the_committed_netlist(tmp_path, written):
    out = schematic.netlist(ROOT / "xschem" / "nemora_bump.sch", tmp_path)
    assert schematic.compare(out.read_text(), written) == []


def test_parallel_copies_are_instances_through_xschem(tmp_path):
    def two_copies(raw):
        for entry in raw["devices"]:
            if entry["name"] in ("PCA1", "NTAIL"):
                entry["count"] = 2
    record = record_with(tmp_path, two_copies)
    out = schematic.netlist(schematic.write(record, tmp_path / "sch", COMMAND), tmp_path / "netlist")
    text = out.read_text()
    assert "XPCA1_0 " in text and "XPCA1_1 " in text and "XNTAIL_1 " in text
    assert schematic.compare(text, netlist.text(record, COMMAND)) == []


def test_xschem_finds_a_changed_device(tmp_path, written):
    record = record_with(tmp_path, lambda raw: raw["devices"][3].update(w=0.6))
    out = schematic.netlist(schematic.write(record, tmp_path / "sch", COMMAND), tmp_path / "netlist")
    assert schematic.compare(out.read_text(), written) == ["XNIN2: w = 6e-07 in the schematic, "
                                                           "3e-07 in the written netlist"]


def test_missing_symbol_fails(tmp_path):
    path = schematic.write(records.load(RECORD), tmp_path, COMMAND)
    path.write_text(path.read_text().replace("sg13g2_pr/sg13_hv_nmos.sym", "sg13g2_pr/nokit_nmos.sym"))
    with pytest.raises(schematic.SchematicError, match="nokit_nmos"):
        schematic.netlist(path, tmp_path / "netlist")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="no schematic"):
        schematic.netlist(tmp_path / "absent.sch", tmp_path)


def test_missing_xschem_fails(tmp_path, monkeypatch):
    path = schematic.write(records.load(RECORD), tmp_path, COMMAND)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(schematic.SchematicError, match="xschem is not on PATH"):
        schematic.netlist(path, tmp_path / "netlist")


def fake_xschem(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    tool = folder / "xschem"
    tool.write_text("#!/bin/sh\n" + script + "\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


def test_xschem_exiting_non_zero_fails(tmp_path, monkeypatch):
    path = schematic.write(records.load(RECORD), tmp_path, COMMAND)
    fake_xschem(tmp_path, monkeypatch, "echo 'cannot load' >&2; exit 3")
    with pytest.raises(schematic.SchematicError, match="exit code 3.*cannot load"):
        schematic.netlist(path, tmp_path / "netlist")


def test_xschem_writing_no_netlist_fails(tmp_path, monkeypatch):
    path = schematic.write(records.load(RECORD), tmp_path, COMMAND)
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "nemora_bump.spice").write_text("* left by an earlier run\n")
    fake_xschem(tmp_path, monkeypatch, "exit 0")
    with pytest.raises(schematic.SchematicError, match="wrote no netlist"):
        schematic.netlist(path, tmp_path / "netlist")


@pytest.mark.parametrize("cell", ["cosine", "sine"])
def test_committed_schematic_of_a_cell_netlists_to_the_committed_netlist(tmp_path, cell):
    out = schematic.netlist(ROOT / "xschem" / f"nemora_{cell}.sch", tmp_path)
    assert schematic.compare(out.read_text(), (ROOT / "cells" / f"nemora_{cell}.spice").read_text()) == []


@pytest.mark.parametrize("cell", ["cosine", "sine"])
def test_record_of_a_cell_and_its_schematic_hold_the_same_devices(tmp_path, cell):
    record = records.load(ROOT / "designs" / f"{cell}.json")
    out = schematic.netlist(schematic.write(record, tmp_path / "sch", "test"), tmp_path / "netlist")
    assert schematic.compare(out.read_text(), netlist.text(record, "test")) == []


# ------------------------------------------------------------------------------
# The cosine cell's testbench
# ------------------------------------------------------------------------------

TESTBENCH = ROOT / "xschem" / "nemora_cosine_tb.sch"


def _cell_block(text, cell):
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(f".subckt {cell} "))
    end = next(k for k in range(start, len(lines)) if lines[k].startswith(".ends"))
    return "\n".join(lines[start:end + 1]) + "\n"


@pytest.fixture(scope="module")
def testbench_netlist(tmp_path_factory):
    return schematic.netlist(TESTBENCH, tmp_path_factory.mktemp("tb"), subcircuit=False).read_text()


def test_the_testbench_is_the_one_written_from_the_record():
    from nemora import cosine

    record = records.load(ROOT / "designs" / "cosine.json")
    record.path = Path("designs") / "cosine.json"
    text = schematic.testbench_text(record, record.raw["sized_by"], *cosine.CELL_MODEL.TESTBENCH)
    assert TESTBENCH.read_text() == text


def test_the_testbench_netlists_its_cell_and_the_kit_models(testbench_netlist):
    lines = testbench_netlist.splitlines()
    assert "xdut vdd vss in_p in_n vc vdc ibias iout nemora_cosine" in lines
    assert not any(line.startswith(".subckt nemora_cosine_tb") for line in lines)
    models = [line for line in lines if line.startswith(".lib ")]
    assert len(models) == 1 and models[0].endswith("ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt")
    written = (ROOT / "cells" / "nemora_cosine.spice").read_text()
    assert schematic.compare(_cell_block(testbench_netlist, "nemora_cosine"), written) == []


@pytest.mark.sim
def test_the_testbench_runs_and_agrees_with_the_profile_bench(testbench_netlist, tmp_path):
    import numpy as np
    import subprocess

    from nemora import cosine, measure, sim, spec

    folder = tmp_path / "tb"
    folder.mkdir()
    (folder / "tb.sp").write_text("* nemora_cosine_tb\n" + testbench_netlist)
    sim.spiceinit(folder)
    done = subprocess.run(["ngspice", "-b", "tb.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env={**__import__("os").environ, "SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0 and not sim.errors(done.stdout), done.stdout[-2000:]
    bench = np.loadtxt(folder / "nemora_cosine_tb.dat", skiprows=1)

    # a second simulation: signoff's profile bench at the typical corner
    condition = spec.conditions(("typical",), limits=ROOT / spec.LIMITS)[0]
    corner, params = spec.levels(condition, ROOT / spec.LIMITS)
    run = sim.run(sim.body(ROOT / cosine.BENCH), [ROOT / "cells" / "nemora_cosine.spice"], corner, params,
                  folder=tmp_path / "profile")
    table = measure.read_table(run.folder / measure.PROFILE_FILE, measure.PROFILE_COLUMNS)
    reference = np.interp(bench[:, 1], np.array(table["dv"][1:]), np.array(table["iout"][1:]))
    ramp = bench[:, 0] > 2.1e-3
    assert np.max(np.abs(bench[ramp, 2] - reference[ramp])) < 0.04e-9
    # the DC level of about 28 nA and the centre peak of about 22 nA at typical
    assert 40e-9 < bench[np.argmin(np.abs(bench[:, 1])), 2] < 60e-9
