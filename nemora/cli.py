# ------------------------------------------------------------------------------
# cli.py : the nemora command line
# ------------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

from . import kit, netlist, record as records
from .layout.plan import LayoutError

SIGNOFF_CONFIG = "signoff/{cell}.toml"


def _record(cell, folder):
    path = Path(folder) / f"{cell}.json"
    if path.is_absolute():
        try:
            path = path.relative_to(Path.cwd())
        except ValueError:
            pass
    return records.load(path)


# ------------------------------------------------------------------------------
# Subcommands
# ------------------------------------------------------------------------------

def cmd_netlist(args):
    record = _record(args.cell, args.designs)
    path = netlist.write(record, args.out, f"nemora netlist {args.cell}")
    print(f"wrote {path}")
    return 0


def cmd_layout(args):
    from .layout import draw

    record = _record(args.cell, args.designs)
    gds = draw.run_klayout(record, Path(args.out) / f"{record.cell}.gds")
    print(f"wrote {gds}")
    if args.no_check:
        return 0
    command = ["signoff", "run", SIGNOFF_CONFIG.format(cell=args.cell), "--only", "drc,lvs,pex"]
    print("$ " + " ".join(command), flush=True)
    try:
        return subprocess.run(command).returncode
    except FileNotFoundError:
        print("nemora: the signoff command is not on PATH", file=sys.stderr)
        return 1


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="nemora", description="Size, draw and sign off subthreshold receptive-field cells.")
    steps = top.add_subparsers(dest="step", required=True)

    one = steps.add_parser("netlist", help="write a cell's SPICE netlist from its design record")
    one.add_argument("cell")
    one.add_argument("--designs", default="designs")
    one.add_argument("--out", default="cells")
    one.set_defaults(run=cmd_netlist)

    one = steps.add_parser("layout", help="draw a cell's layout from its design record, then run signoff's drc, lvs and pex")
    one.add_argument("cell")
    one.add_argument("--designs", default="designs")
    one.add_argument("--out", default="build/gds")
    one.add_argument("--no-check", action="store_true", help="draw only; run no signoff check")
    one.set_defaults(run=cmd_layout)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except (records.RecordError, LayoutError, kit.KitError) as error:
        print(f"nemora: {error}", file=sys.stderr)
        return 2
    except RuntimeError as error:
        print(f"nemora: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
