# ------------------------------------------------------------------------------
# record.py : design records, read and checked
# ------------------------------------------------------------------------------

import json
import math
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

TERMINALS = ("d", "g", "s", "b")
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class RecordError(Exception):
    """A design record that cannot be used as it stands."""


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    w: float
    l: float
    ng: int = 1
    count: int = 1
    block: str = ""

    @property
    def kind(self):
        return kit.MODELS[self.model]["kind"]

    @property
    def finger_w(self):
        return self.w / self.ng


@dataclass
class Record:
    path: Path
    cell: str
    pins: list
    devices: list
    s_ratio: dict = field(default_factory=dict)
    probes: list = field(default_factory=list)
    layout: dict = field(default_factory=dict)
    raw: dict = field(default_factory=dict)

    def device(self, name):
        for one in self.devices:
            if one.name == name:
                return one
        raise RecordError(f"{self.path}: no device {name}")

    def nets(self):
        """{net: [(device, terminal)]} over every device terminal."""
        found = defaultdict(list)
        for one in self.devices:
            for terminal in TERMINALS:
                found[one.nets[terminal]].append((one.name, terminal))
        return dict(found)


def origin(record, command):
    """The first line of a view written from a record, without its comment mark: the same from every writer, so that
    a view written again from the record equals the one that the sizing wrote."""
    sized = f" (sized by `{command}`)" if command else ""
    return f"written by nemora from {record.path.as_posix()}{sized}; do not edit"


def instance_name(device, copy):
    """Name of one copy of a device: NAME alone, or NAME_0 to NAME_(count-1) when it repeats."""
    return device.name + (f"_{copy}" if device.count > 1 else "")


def instances(record):
    """{instance name: device} over every copy of every device, named as in the netlist."""
    return {instance_name(one, copy): one for one in record.devices for copy in range(one.count)}


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such design record")
    try:
        raw = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: not a JSON design record ({error})") from None
    return from_raw(raw, path)


def from_raw(raw, path):
    """A checked record from the parsed JSON of a design record; path names it in messages."""
    path = Path(path)
    if not isinstance(raw, dict):
        raise RecordError(f"{path}: a design record is a JSON object")
    for key in ("cell", "pins", "devices"):
        if key not in raw:
            raise RecordError(f"{path}: the record has no '{key}'")
    if raw.get("kit", kit.KIT) != kit.KIT:
        raise RecordError(f"{path}: the record is for the kit {raw['kit']!r}; nemora draws on {kit.KIT} only")
    if not isinstance(raw["cell"], str) or not NAME.fullmatch(raw["cell"]):
        raise RecordError(f"{path}: cell must be a plain name, not {raw['cell']!r}")

    pins = [_pin(path, entry) for entry in _list(path, raw, "pins")]
    devices = [_device(path, entry) for entry in _list(path, raw, "devices")]
    record = Record(path, raw["cell"], pins, devices, raw.get("s_ratio", {}), raw.get("probes", []), raw.get("layout", {}), raw)
    _check_names(record)
    _check_wiring(record)
    return record


def _list(path, raw, key):
    if not isinstance(raw[key], list) or not raw[key]:
        raise RecordError(f"{path}: '{key}' must be a list that is not empty")
    return raw[key]


def _pin(path, entry):
    name = entry.get("name") if isinstance(entry, dict) else None
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise RecordError(f"{path}: a pin needs a plain name, not {entry!r}")
    return name


def _number(path, name, entry, key):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{path}: device {name} needs a number for {key}, not {value!r}")
    return float(value)


def _count(path, name, entry, key):
    value = entry.get(key, 1)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise RecordError(f"{path}: device {name} needs a whole number of 1 or more for {key}, not {value!r}")
    return value


def _device(path, entry):
    if not isinstance(entry, dict):
        raise RecordError(f"{path}: a device is an object, not {entry!r}")
    name = entry.get("name")
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise RecordError(f"{path}: a device needs a plain name, not {name!r}")
    model = entry.get("model")
    if model not in kit.MODELS:
        raise RecordError(f"{path}: device {name} uses {model!r}, which is not a device of {kit.KIT} "
                          f"that nemora draws ({', '.join(kit.MODELS)})")
    nets = {}
    for terminal in TERMINALS:
        net = entry.get(terminal)
        if not isinstance(net, str) or not NAME.fullmatch(net):
            raise RecordError(f"{path}: device {name} needs a net name for terminal {terminal}, not {net!r}")
        nets[terminal] = net
    w, l = _number(path, name, entry, "w"), _number(path, name, entry, "l")
    ng, count = _count(path, name, entry, "ng"), _count(path, name, entry, "count")
    limits = kit.MODELS[model]
    if w / ng < limits["min_w"] - 1e-9 or not kit.on_grid(w / ng):
        raise RecordError(f"{path}: device {name} has fingers {w / ng:g} um wide; they must be {limits['min_w']} um "
                          f"or more, on the {kit.GRID_UM} um grid")
    if not limits["min_l"] - 1e-9 <= l <= limits["max_l"] + 1e-9 or not kit.on_grid(l):
        raise RecordError(f"{path}: device {name} has L = {l:g} um; it must lie from {limits['min_l']} to "
                          f"{limits['max_l']} um, on the {kit.GRID_UM} um grid")
    return Device(name, model, nets, w, l, ng, count, entry.get("block", ""))


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def _check_names(record):
    seen = set()
    for name in record.pins:
        if name.lower() in seen:
            raise RecordError(f"{record.path}: pin {name} is named twice")
        seen.add(name.lower())
    seen = set()
    for one in record.devices:
        if one.name.lower() in seen:
            raise RecordError(f"{record.path}: device {one.name} is named twice")
        seen.add(one.name.lower())
    placed = [name for row in record.layout.get("rows", []) for chain in row.get("chains", []) for name in chain]
    placed += [name for block in record.layout.get("blocks", []) for name in block.get("columns", [])]
    if missing := sorted(set(placed) - set(instances(record))):
        raise RecordError(f"{record.path}: the layout places {', '.join(missing)}, which the device list lacks")


def _check_wiring(record):
    nets = record.nets()
    if unused := [pin for pin in record.pins if pin not in nets]:
        raise RecordError(f"{record.path}: no device reaches the pin {', '.join(unused)}")
    for net, ends in sorted(nets.items()):
        if net in record.pins:
            continue
        if len(ends) < 2:
            device, terminal = ends[0]
            raise RecordError(f"{record.path}: net {net} reaches only {device}.{terminal}, so a device is missing")
        if all(terminal == "g" for _, terminal in ends):
            raise RecordError(f"{record.path}: net {net} reaches only gates ({', '.join(d for d, _ in ends)}), "
                              "so a device is missing")
    if absent := [net for net in record.probes if net not in nets]:
        raise RecordError(f"{record.path}: the probe {', '.join(absent)} is on no device")
