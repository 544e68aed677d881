# ------------------------------------------------------------------------------
# views.py : a sized cell's record, netlist, schematic and datasheet
# ------------------------------------------------------------------------------

import json
import os
import tempfile
from pathlib import Path

from . import datasheet, netlist, record as records, schematic


def write_record(raw, path):
    """The record, one device a line, written beside its final name and renamed."""
    lines = ["{"]
    items = [(key, value) for key, value in raw.items() if key not in ("pins", "devices")]
    for key, value in items:
        lines.append(f"  {json.dumps(key)}: {json.dumps(value, indent=None)},")
    for key in ("pins", "devices"):
        rows = [f"    {json.dumps(entry)}" for entry in raw[key]]
        lines.append(f"  {json.dumps(key)}: [\n" + ",\n".join(rows) + "\n  ]" + ("," if key == "pins" else ""))
    lines.append("}")
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text("\n".join(lines) + "\n")
    os.replace(temporary, path)
    return path


def paths(cell, root):
    """{view: path} of a cell's written views under root."""
    found = {"record":    root / cell.RECORD,
             "netlist":   root / "cells" / f"{cell.CELL}.spice",
             "schematic": root / schematic.FOLDER / f"{cell.CELL}.sch",
             "symbol":    root / schematic.FOLDER / f"{cell.CELL}.sym",
             "datasheet": root / datasheet.FOLDER / f"{cell.CELL}.yaml"}
    if getattr(cell, "TESTBENCH", None):
        found["testbench"] = root / schematic.FOLDER / f"{cell.CELL}_tb.sch"
    return found


def write(cell, raw, command, sheet, root):
    """The record, netlist, schematic, symbol and datasheet of a cell under root; sheet(design, folder, command,
    root) gives the datasheet's text. Every text is made before any is written."""
    root = Path(root)
    found = paths(cell, root)
    with tempfile.TemporaryDirectory(prefix="nemora-size-") as folder:
        staged = write_record(raw, Path(folder) / cell.RECORD.name)
        design = records.load(staged)
        design.path = cell.RECORD
        texts = {"record":    staged.read_text(),
                 "netlist":   netlist.text(design, command),
                 "schematic": schematic.text(design, command),
                 "symbol":    schematic.symbol_text(design, command),
                 "datasheet": sheet(design, found["datasheet"].parent, command, root)}
        if "testbench" in found:
            texts["testbench"] = schematic.testbench_text(design, command, *cell.TESTBENCH)
    for name, path in found.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(texts[name])
    return list(found.values())
