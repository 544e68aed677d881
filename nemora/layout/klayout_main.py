# ------------------------------------------------------------------------------
# klayout_main.py : writes a cell's GDS inside klayout -zz
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from nemora import record as records        # noqa: E402
from nemora.layout import plan as plans     # noqa: E402

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
}


def build(record_path, gds_path):
    record = records.load(record_path)
    laid = plans.plan(record)

    layout = db.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    if db.Library.library_by_name(LIBRARY, TECHNOLOGY) is None:
        raise SystemExit(f"Error: the PCell library {LIBRARY} is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
    top = layout.create_cell(laid.cell)

    # kit PCells
    for one in laid.cells:
        variant = layout.create_cell(one.pcell, LIBRARY, one.params)
        if variant is None:
            raise SystemExit(f"Error: {LIBRARY} has no PCell {one.pcell}")
        top.insert(db.CellInstArray(variant.cell_index(), db.Trans(one.turns, False, one.x, one.y)))

    # own shapes and labels
    for rect in laid.rects:
        top.shapes(layout.layer(*LAYERS[rect.layer])).insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    for label in laid.labels:
        top.shapes(layout.layer(*LAYERS[label.layer])).insert(db.Text(label.text, db.Trans(db.Point(label.x, label.y))))

    Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    # fixed time stamps, so that a rebuild of the same record gives the same bytes
    options.gds2_write_timestamps = False
    layout.write(str(gds_path), options)
    print(f"area_um2 = {laid.area_um2:.2f}")


try:
    build(record_path, gds_path)  # noqa: F821 (set by klayout -rd)
except (records.RecordError, plans.LayoutError) as error:
    print(f"Error: {error}")
    sys.exit(2)
