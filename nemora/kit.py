# ------------------------------------------------------------------------------
# kit.py : process kit facts used by nemora
# ------------------------------------------------------------------------------

import os
from pathlib import Path

KIT = "ihp-sg13g2"

# thick-oxide devices and their least drawn sizes (um)
MODELS = {
    "sg13_hv_nmos": {"kind": "n", "pcell": "nmosHV", "min_w": 0.3, "min_l": 0.45, "max_l": 10.0},
    "sg13_hv_pmos": {"kind": "p", "pcell": "pmosHV", "min_w": 0.3, "min_l": 0.45, "max_l": 10.0},
}

# the plan keeps every cell at L >= 0.45 um, under the kit model's 10 um
GRID_UM = 0.005


class KitError(Exception):
    """The kit or one of its files is not on this machine."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise KitError(f"PDK_ROOT does not hold {KIT}; set PDK_ROOT to the folder of the installed kits")
    return Path(root)


def klayout_path():
    folder = pdk_root() / KIT / "libs.tech" / "klayout"
    if not folder.is_dir():
        raise KitError(f"the kit has no KLayout folder at {folder}")
    return folder


def ngspice_models():
    folder = pdk_root() / KIT / "libs.tech" / "ngspice" / "models"
    if not (folder / "cornerMOShv.lib").is_file():
        raise KitError(f"the kit has no ngspice model library cornerMOShv.lib in {folder}")
    return folder


def on_grid(value_um):
    return abs(value_um / GRID_UM - round(value_um / GRID_UM)) < 1e-6
