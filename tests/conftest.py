# ------------------------------------------------------------------------------
# conftest.py : the package importable, and listed misses
# ------------------------------------------------------------------------------

import contextlib
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def listed(miss):
    """An expected failure while signoff/pending lists the miss, and a failure once it passes."""
    rows = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    return pytest.mark.xfail(f"nemora:miss:{miss}" in rows, reason=f"listed miss nemora:miss:{miss}", strict=True)


# ------------------------------------------------------------------------------
# Runs shared by the session
# ------------------------------------------------------------------------------

@pytest.fixture(scope="session")
def schematic_benches(tmp_path_factory):
    """(folder, {corner: (sweep table, settling in us)}) of the sweep and step benches on the cosine cell's schematic
    at every corner, run once for the session. The step runs lie in folder/step_CORNER."""
    from nemora import sim, veriloga

    folder = tmp_path_factory.mktemp("schematic_benches")
    with contextlib.chdir(ROOT):
        return folder, veriloga.schematic_runs(folder, sim.cores())
