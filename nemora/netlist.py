# ------------------------------------------------------------------------------
# netlist.py : SPICE netlists written from design records
# ------------------------------------------------------------------------------

from pathlib import Path

from . import record as records

ORDER = ("bias", "dc_level", "bump", "replica", "comparator")


def text(record, command):
    """The subcircuit of the record's cell, as a SPICE file."""
    lines = [
        f"* {records.origin(record, command)}",
        f"* {record.cell}: {len(record.devices)} devices, {sum(one.count for one in record.devices)} instances",
        f".subckt {record.cell} {' '.join(record.pins)}",
    ]
    blocks = [block for block in ORDER if any(one.block == block for one in record.devices)]
    blocks += sorted({one.block for one in record.devices} - set(blocks))
    for block in blocks:
        lines.append(f"* {block.replace('_', ' ') or 'devices'}")
        for one in (one for one in record.devices if one.block == block):
            lines += instances(one)
    lines += [".ends", ""]
    return "\n".join(lines)


def instances(device, nets=None):
    """The instance lines of one device, on its own nets or on the nets given."""
    nets = " ".join((nets or device.nets)[terminal] for terminal in records.TERMINALS)
    # parallel copies are repeated instances, since ngspice can drop m= on a subcircuit
    return [f"X{records.instance_name(device, copy)} {nets} {device.model} w={_um(device.w)} l={_um(device.l)} ng={device.ng}"
            for copy in range(device.count)]


def _um(value):
    return f"{round(value, 4):g}u"


def write(record, folder, command):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{record.cell}.spice"
    path.write_text(text(record, command))
    return path
