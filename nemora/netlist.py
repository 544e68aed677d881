# ------------------------------------------------------------------------------
# netlist.py : SPICE netlists written from design records
# ------------------------------------------------------------------------------

from pathlib import Path

from . import record as records

ORDER = ("bias", "dc_level", "bump", "replica", "comparator")


def text(record, command):
    """The subcircuit of the record's cell, as a SPICE file."""
    lines = [
        f"* written by `{command}` from {record.path.as_posix()}; do not edit",
        f"* {record.cell}: {len(record.devices)} devices, {sum(one.count for one in record.devices)} instances",
        f".subckt {record.cell} {' '.join(record.pins)}",
    ]
    blocks = [block for block in ORDER if any(one.block == block for one in record.devices)]
    blocks += sorted({one.block for one in record.devices} - set(blocks))
    for block in blocks:
        lines.append(f"* {block.replace('_', ' ') or 'devices'}")
        for one in (one for one in record.devices if one.block == block):
            for copy in range(one.count):
                # parallel copies are repeated instances, since ngspice can drop m= on a subcircuit
                name = f"X{one.name}" + (f"_{copy}" if one.count > 1 else "")
                nets = " ".join(one.nets[terminal] for terminal in records.TERMINALS)
                lines.append(f"{name} {nets} {one.model} w={_um(one.w)} l={_um(one.l)} ng={one.ng}")
    lines += [".ends", ""]
    return "\n".join(lines)


def _um(value):
    return f"{round(value, 4):g}u"


def write(record, folder, command):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{record.cell}.spice"
    path.write_text(text(record, command))
    return path
