# ------------------------------------------------------------------------------
# test_faults.py : the planted faults still apply to the sources
# ------------------------------------------------------------------------------

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = tomllib.loads((ROOT / "signoff" / "cosine.toml").read_text())["fault"]
PATCHES = sorted({entry["patch"] for entry in FAULTS})


def test_every_fault_names_a_patch_and_a_check():
    assert FAULTS
    for entry in FAULTS:
        assert (ROOT / entry["patch"]).is_file(), entry["patch"]
        if "command" in entry:
            # the clean run of a command has no build step, so the command makes all that it reads
            assert entry["says"] and "fails" not in entry and "build" not in entry
        else:
            assert entry["build"] == "make build"
            assert entry["fails"].split(":")[0] in ("spec", "lvs", "drc")


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_says_what_it_is_and_applies(tmp_path, patch):
    text = (ROOT / patch).read_text()
    assert text.splitlines()[0].startswith("deliberate test bug:")
    for folder in ("designs", "nemora", "veriloga"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(ROOT / patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
