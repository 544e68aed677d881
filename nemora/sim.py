# ------------------------------------------------------------------------------
# sim.py : one ngspice run of a project deck
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import kit

PROCESSES = ("tt", "ss", "ff")
ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|.*\berror:)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|is not a valid .* line, ignored|^undefined parameter|"
                   r"unable to open input file|^too (few|many) parameters for subcircuit|no such vector|"
                   r"can't evaluate|could not find|unknown (subckt|model)|cannot open", re.I)


class SimError(Exception):
    """An ngspice run that gave no usable result."""


@dataclass(frozen=True)
class Corner:
    process: str   = "tt"
    vdd:     float = 3.3
    temp:    float = 27.0

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise SimError(f"process {self.process!r} is none of {', '.join(PROCESSES)}")


@dataclass
class Run:
    folder: Path
    deck:   Path
    log:    str


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def body(path):
    """A bench deck less its title line and .end, to be given to run."""
    lines = Path(path).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def _param(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise SimError(f"parameter {name} = {value!r} is neither a number nor a string")
    if not re.fullmatch(r"[A-Za-z]\w*", name):
        raise SimError(f"{name!r} cannot be a parameter name")
    return f".param {name}={value}"


def deck(text, cells, corner, params=None, seed=None):
    """The whole deck, with models, corner, cells and parameters around the body."""
    models = kit.ngspice_models().as_posix()
    section = f"mos_{corner.process}" + ("_mismatch" if seed is not None else "")
    lines = [f"* nemora run at {corner.process}, {corner.vdd} V, {corner.temp} C" + (f", seed {seed}" if seed is not None else ""),
             f".lib {models}/cornerMOShv.lib {section}"]
    if seed is not None:
        if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
            raise SimError(f"a mismatch seed is a whole number of 1 or more, not {seed!r}")
        lines.append(f".option seed={seed}")
    lines.append(f".temp {corner.temp}")
    lines += [f'.include "{Path(path).resolve().as_posix()}"' for path in ([cells] if isinstance(cells, (str, Path)) else cells)]
    lines.append(text)

    # the last .param wins, so the corner overrides a deck's own defaults
    lines += [_param("vdd", corner.vdd)] + [_param(name, value) for name, value in (params or {}).items()]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def spiceinit(folder, osdi=()):
    """The run's .spiceinit, loading the kit's compiled models and the extra ones given."""
    found = sorted((kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not found:
        raise SimError(f"the kit has no compiled models (*.osdi) under {kit.KIT}/libs.tech/ngspice/osdi")
    for path in osdi:
        if not Path(path).is_file():
            raise SimError(f"no compiled model {path}")
    found += [Path(path).resolve() for path in osdi]
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path.as_posix()}" for path in found]
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def errors(log):
    return [line.strip()[:200] for line in log.splitlines() if ERROR.search(line)]


def run(text, cells, corner=Corner(), params=None, seed=None, folder=None, seconds=900, osdi=()):
    """Run a deck body in a fresh folder, with extra compiled models osdi; returns the folder, deck and log."""
    if shutil.which("ngspice") is None:
        raise SimError("ngspice is not on PATH")
    try:
        kit.ngspice_models()
    except kit.KitError as error:
        raise SimError(str(error)) from None
    for path in [cells] if isinstance(cells, (str, Path)) else cells:
        if not Path(path).is_file():
            raise SimError(f"no cell netlist {path}")

    if folder is None:
        folder = Path(tempfile.mkdtemp(prefix="nemora-sim-"))
    folder = Path(folder)
    if folder.exists() and any(folder.iterdir()):
        raise SimError(f"{folder} is not empty; every run needs a folder of its own")
    folder.mkdir(parents=True, exist_ok=True)

    path = folder / "run.sp"
    path.write_text(deck(text, cells, corner, params, seed))
    spiceinit(folder, osdi)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")

    # The time-out is a last guard against a hung run, not a limit on a normal one.
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                              timeout=seconds)
    except subprocess.TimeoutExpired:
        raise SimError(f"ngspice ran for more than {seconds} s in {folder}") from None
    (folder / "run.log").write_text(done.stdout)

    if found := errors(done.stdout):
        raise SimError(f"ngspice failed in {folder}: {found[0]}")
    if done.returncode != 0:
        raise SimError(f"ngspice stopped with exit code {done.returncode} in {folder}")
    if "Doing analysis" not in done.stdout and "No. of Data Rows" not in done.stdout:
        raise SimError(f"ngspice ran no analysis in {folder}")
    return Run(folder, path, done.stdout)


def cores():
    """How many cores this process may run on: its affinity, which taskset or a container can narrow below the
    machine's count."""
    return len(os.sched_getaffinity(0))


def each(function, jobs, workers):
    """function over the jobs, in order, in a process pool of the given size."""
    if workers == 1:
        return [function(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, jobs))
