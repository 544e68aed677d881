# ------------------------------------------------------------------------------
# schematic.py : xschem schematics of design records, checked by netlist
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from . import netlist as netlists
from . import record as records

FOLDER  = Path("xschem")
VERSION = "xschem version=3.4.7 file_version=1.2"

SYMBOLS = {
    "sg13_hv_nmos": "sg13g2_pr/sg13_hv_nmos.sym",
    "sg13_hv_pmos": "sg13g2_pr/sg13_hv_pmos.sym",
}

# terminal points of the kit's symbols, from their pin boxes
TERMINAL_POINTS = {
    "n": {"d": (20, -30), "g": (-20, 0), "s": (20, 30),  "b": (20, 0)},
    "p": {"d": (20, 30),  "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
}

# pin symbols of xschem's devices library and the symbol pin direction, by pin kind
PIN_KINDS = {
    "input":  ("ipin.sym",  "in"),
    "output": ("opin.sym",  "out"),
    "supply": ("iopin.sym", "inout"),
}

COLUMNS     = 6
COLUMN_STEP = 240
ROW_STEP    = 200
PIN_X       = -360
PIN_STEP    = 40
SYMBOL_HALF = 100
SECONDS     = 120


class SchematicError(Exception):
    """A schematic or netlist that cannot be written, netlisted or compared."""


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def _header(record, command, properties="K {}"):
    return [f"v {{{VERSION}", f"* {records.origin(record, command)}", "}",
            "G {}", properties, "V {}", "S {}", "E {}"]


def _pin_kinds(record):
    kinds = {}
    for entry in record.raw.get("pins", []):
        kind = entry.get("kind", "supply")
        if kind not in PIN_KINDS:
            raise SchematicError(f"{record.path}: pin {entry['name']} is of kind {kind!r}, none of "
                                 f"{', '.join(PIN_KINDS)}")
        kinds[entry["name"]] = kind
    return kinds


def _label(x, y, net, number, flip):
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{number} lab={net}}}"


def text(record, command):
    """The xschem schematic of the record's cell."""
    kinds = _pin_kinds(record)
    lines = _header(record, command)

    # pins, in the record's order
    for number, pin in enumerate(record.pins):
        symbol = PIN_KINDS[kinds[pin]][0]
        lines.append(f"C {{{symbol}}} {PIN_X} {number * PIN_STEP} 0 0 {{name=p{number} lab={pin}}}")

    # devices by block, six to a row, each terminal on a label of its net
    blocks = [block for block in netlists.ORDER if any(one.block == block for one in record.devices)]
    blocks += sorted({one.block for one in record.devices} - set(blocks))
    labels, row = 0, 0
    for block in blocks:
        copies = [(one, copy) for one in record.devices if one.block == block for copy in range(one.count)]
        for number, (one, copy) in enumerate(copies):
            x, y = (number % COLUMNS) * COLUMN_STEP, (row + number // COLUMNS) * ROW_STEP
            name = one.name + (f"_{copy}" if one.count > 1 else "")
            lines.append(f"C {{{SYMBOLS[one.model]}}} {x} {y} 0 0 {{name={name} w={netlists._um(one.w)} "
                         f"l={netlists._um(one.l)} ng={one.ng} m=1 model={one.model} spiceprefix=X}}")
            for terminal, (dx, dy) in TERMINAL_POINTS[one.kind].items():
                lines.append(_label(x + dx, y + dy, one.nets[terminal], labels, 0 if terminal == "g" else 1))
                labels += 1
        row += math.ceil(len(copies) / COLUMNS)
    return "\n".join(lines) + "\n"


def _pin_places(record):
    """[(pin, side, y)] of the symbol's pins in the record's order, inputs and supplies on the left (side -1) and
    outputs on the right (side 1), with the symbol's height."""
    kinds = _pin_kinds(record)
    left = [pin for pin in record.pins if kinds[pin] != "output"]
    right = [pin for pin in record.pins if kinds[pin] == "output"]
    places = [(pin, -1 if pin in left else 1, (left if pin in left else right).index(pin) * 20 + 10)
              for pin in record.pins]
    return places, max(len(left), len(right)) * 20 + 20


def symbol_text(record, command):
    """The xschem symbol of the record's cell, its pins in the record's order."""
    kinds = _pin_kinds(record)
    places, height = _pin_places(record)
    lines = _header(record, command, 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}')
    lines += [f"L 4 {-SYMBOL_HALF + 20} -10 {SYMBOL_HALF - 20} -10 {{}}",
              f"L 4 {-SYMBOL_HALF + 20} {height} {SYMBOL_HALF - 20} {height} {{}}",
              f"L 4 {-SYMBOL_HALF + 20} -10 {-SYMBOL_HALF + 20} {height} {{}}",
              f"L 4 {SYMBOL_HALF - 20} -10 {SYMBOL_HALF - 20} {height} {{}}",
              "T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}",
              f"T {{@name}} 0 {height + 5} 0 0 0.2 0.2 {{hcenter=true}}"]

    # xschem orders the subcircuit's pins as the boxes come in the file
    for pin, side, y in places:
        x = side * SYMBOL_HALF
        lines += [f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={PIN_KINDS[kinds[pin]][1]}}}",
                  f"L 4 {x} {y} {x - side * 20} {y} {{}}",
                  f"T {{{pin}}} {x - side * 25} {y - 4} 0 {1 if side > 0 else 0} 0.15 0.15 {{}}"]
    return "\n".join(lines) + "\n"


def write(record, folder=FOLDER, command=None):
    """folder/<cell>.sch and the cell's symbol folder/<cell>.sym; returns the schematic's path."""
    command = command or record.raw.get("sized_by")
    if not command:
        raise SchematicError(f"{record.path} names no command that sized it, so the schematic needs one")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{record.cell}.sch"
    path.write_text(text(record, command))
    (folder / f"{record.cell}.sym").write_text(symbol_text(record, command))
    return path


@dataclass(frozen=True)
class Source:
    """One source of a testbench: a symbol of xschem's devices library between two nets."""
    symbol:   str             # vsource, isource, vcvs or ammeter
    name:     str
    value:    str | None      # with xschem's escapes, such as \{vdd\}
    top:      str
    bottom:   str
    controls: tuple = ()      # the controlling nets of a vcvs


def testbench_text(record, command, sources, models, code):
    """An xschem testbench that instantiates the record's symbol, drives it from the sources and runs the code,
    with the kit's models named through the kit's own xschem variables."""
    lines = _header(record, command)
    lines.append(f"C {{{record.cell}.sym}} 0 0 0 0 {{name=xdut}}")
    labels = 0
    for pin, side, y in _pin_places(record)[0]:
        lines.append(_label(side * SYMBOL_HALF, y, pin, labels, 0 if side < 0 else 1))
        labels += 1

    # sources in rows under the cell, each with its nets labelled at its pins
    for k, source in enumerate(sources):
        x, y = PIN_X + (k % COLUMNS) * COLUMN_STEP // 2, 300 + (k // COLUMNS) * ROW_STEP
        # an ammeter's .save line would keep its current only, and drop every node voltage
        extra = " savecurrent=false" if source.symbol == "ammeter" else ""
        value = f" value={source.value}" if source.value is not None else ""
        lines.append(f"C {{{source.symbol}.sym}} {x} {y} 0 0 {{name={source.name}{value}{extra}}}")
        for net, dy in ((source.top, -30), (source.bottom, 30)):
            lines.append(_label(x, y + dy, net, labels, 0))
            labels += 1
        for net, dy in zip(source.controls, (-20, 20)):
            lines.append(_label(x - 40, y + dy, net, labels, 0))
            labels += 1
    lines.append(f'C {{code_shown.sym}} {PIN_X} -900 0 0 {{name=models only_toplevel=true\nformat="tcleval( @value )"\n'
                 f'value="{models}"}}')
    lines.append(f'C {{code_shown.sym}} {PIN_X} -700 0 0 {{name=bench only_toplevel=false value="{code}"}}')
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Netlisting
# ------------------------------------------------------------------------------

def netlist(sch_path, out_folder, subcircuit=True):
    """The SPICE netlist that xschem writes of a schematic, as a subcircuit or, for a testbench, as a top level;
    returns its path."""
    sch_path, out_folder = Path(sch_path), Path(out_folder)
    if shutil.which("xschem") is None:
        raise SchematicError("xschem is not on PATH")
    if not sch_path.is_file():
        raise SchematicError(f"no schematic {sch_path}")
    try:
        rcfile = kit.pdk_root() / kit.KIT / "libs.tech" / "xschem" / "xschemrc"
    except kit.KitError as error:
        raise SchematicError(str(error)) from None
    if not rcfile.is_file():
        raise SchematicError(f"the kit has no xschemrc at {rcfile}")

    out_folder.mkdir(parents=True, exist_ok=True)
    out = out_folder / f"{sch_path.stem}.spice"
    out.unlink(missing_ok=True)

    # xschem exits 1 without a netlist when HOME has no .xschem folder, so every run gets a home of its own.
    with tempfile.TemporaryDirectory(prefix="nemora-xschem-") as home:
        (Path(home) / ".xschem").mkdir()
        command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile),
                   "--tcl", f"set top_is_subckt {int(subcircuit)}; set undo_type memory",
                   "-o", str(out_folder.resolve()), "-N", out.name, str(sch_path.resolve())]
        # the kit's xschemrc finds its model folder through PDK, which may name another kit here
        environment = dict(os.environ, HOME=home, PDK=kit.KIT)
        try:
            done = subprocess.run(command, cwd=sch_path.resolve().parent, env=environment,
                                  stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True, errors="replace", timeout=SECONDS)
        except subprocess.TimeoutExpired:
            raise SchematicError(f"xschem ran for more than {SECONDS} s on {sch_path}") from None

    text = out.read_text() if out.is_file() else ""
    if missing := re.findall(r"^\*\s*(\S+)\s+-\s+(\S+)\s+IS MISSING", text, re.M):
        name, symbol = missing[0]
        raise SchematicError(f"xschem found no symbol {symbol} for {name} in {sch_path}")
    if done.returncode != 0:
        errors = [line.strip() for line in done.stdout.splitlines() if line.lower().startswith("error")]
        raise SchematicError(f"xschem stopped with exit code {done.returncode} on {sch_path}: "
                             f"{'; '.join(errors[:3]) or done.stdout.strip()[-300:] or 'no output'}")
    if not out.is_file():
        raise SchematicError(f"xschem wrote no netlist of {sch_path} in {out_folder}")
    return out


# ------------------------------------------------------------------------------
# Comparing
# ------------------------------------------------------------------------------

NUMBER   = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?", re.I)
SCALE    = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9, "t": 1e12}
DEFAULTS = {"ng": 1.0, "m": 1.0}


@dataclass
class Instance:
    name:   str
    nets:   tuple
    model:  str
    params: dict


@dataclass
class Subcircuit:
    name:      str
    ports:     list
    instances: dict = field(default_factory=dict)


def _value(word, where):
    match = NUMBER.fullmatch(word)
    if not match:
        raise SchematicError(f"{where}: '{word}' is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parse(text, label="netlist"):
    """The one subcircuit of a SPICE netlist of four-terminal devices."""
    found, closed = None, False
    for number, line in enumerate(re.sub(r"\n\+", " ", text).splitlines(), start=1):
        where = f"{label} line {number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()

        if head == ".subckt":
            if found is not None:
                raise SchematicError(f"{where}: a second .subckt")
            if len(words) < 2:
                raise SchematicError(f"{where}: a .subckt without a name")
            found = Subcircuit(words[1], words[2:])
        elif head == ".ends":
            if found is None or closed:
                raise SchematicError(f"{where}: .ends without its .subckt")
            closed = True
        elif head == ".end":
            if not closed:
                raise SchematicError(f"{where}: .end inside the subcircuit")
        elif head[0] in "xm" and found is not None and not closed:
            positional = [word for word in words if "=" not in word]
            settings = words[len(positional):]
            if len(positional) != 2 + len(records.TERMINALS) or any("=" not in word for word in settings):
                raise SchematicError(f"{where}: not a device of four terminals and a model: {line.strip()}")
            params = {}
            for word in settings:
                key, _, value = word.partition("=")
                if not key or key.lower() in params:
                    raise SchematicError(f"{where}: '{word}' is not a parameter of its own")
                params[key.lower()] = _value(value, where)
            if head in found.instances:
                raise SchematicError(f"{where}: instance {words[0]} is named twice")
            found.instances[head] = Instance(words[0], tuple(net.lower() for net in positional[1:-1]),
                                             positional[-1].lower(), params)
        else:
            raise SchematicError(f"{where}: cannot read '{line.strip()[:80]}'")

    if found is None:
        raise SchematicError(f"{label}: no .subckt")
    if not closed:
        raise SchematicError(f"{label}: the subcircuit {found.name} has no .ends")
    return found


def _same(a, b):
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-18)


def compare(xschem_netlist_text, written_netlist_text):
    """Differences between the netlist of a schematic and a written netlist; empty when they agree."""
    ours, theirs = parse(xschem_netlist_text, "schematic netlist"), parse(written_netlist_text, "written netlist")
    differences = []
    if ours.name.lower() != theirs.name.lower():
        differences.append(f"subcircuit {ours.name} in the schematic, {theirs.name} in the written netlist")
    if [port.lower() for port in ours.ports] != [port.lower() for port in theirs.ports]:
        differences.append(f"ports ({' '.join(ours.ports)}) in the schematic, ({' '.join(theirs.ports)}) "
                           "in the written netlist")

    for key in sorted(set(ours.instances) - set(theirs.instances)):
        differences.append(f"{ours.instances[key].name} is in the schematic only")
    for key in sorted(set(theirs.instances) - set(ours.instances)):
        differences.append(f"{theirs.instances[key].name} is in the written netlist only")

    for key in sorted(set(ours.instances) & set(theirs.instances)):
        one, other = ours.instances[key], theirs.instances[key]
        if one.model != other.model:
            differences.append(f"{one.name}: model {one.model} in the schematic, {other.model} in the written netlist")
        if one.nets != other.nets:
            differences.append(f"{one.name}: nets d g s b ({' '.join(one.nets)}) in the schematic, "
                               f"({' '.join(other.nets)}) in the written netlist")
        for name in sorted(set(one.params) | set(other.params)):
            mine, yours = one.params.get(name, DEFAULTS.get(name)), other.params.get(name, DEFAULTS.get(name))
            if yours is None:
                differences.append(f"{one.name}: {name} is set in the schematic only")
            elif mine is None:
                differences.append(f"{one.name}: {name} is set in the written netlist only")
            elif not _same(mine, yours):
                differences.append(f"{one.name}: {name} = {mine:g} in the schematic, {yours:g} in the written netlist")
    return differences
