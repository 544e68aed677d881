# ------------------------------------------------------------------------------
# draw.py : runs the layout generator in KLayout
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from .. import kit
from . import plan as plans

SCRIPT = Path(__file__).with_name("klayout_main.py")


def run_klayout(record, gds):
    """Plan the record here, so that an undrawable one stops before KLayout starts, then draw it."""
    plans.plan(record)
    if not shutil.which("klayout"):
        raise RuntimeError("klayout is not on PATH")
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    # The kit's PCell library writes its preprocessed modules under fixed names in
    # the temporary folder, so runs that start together need a folder each.
    with tempfile.TemporaryDirectory(prefix="nemora-klayout-") as scratch:
        env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()), TMPDIR=scratch)
        done = subprocess.run(["klayout", "-zz", "-rd", f"record_path={record.path}", "-rd", f"gds_path={gds}", "-r", str(SCRIPT)],
                              env=env, capture_output=True, text=True)
    text = done.stdout + done.stderr
    trouble = re.search(r"(?m)^.*(Error|ERROR|Traceback).*$", text)
    if done.returncode or trouble or not gds.is_file():
        raise RuntimeError("the layout generator failed: " + (trouble[0] if trouble else f"exit code {done.returncode}") + "\n" + text[-2000:])
    return gds
