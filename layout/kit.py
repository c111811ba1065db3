"""The kit's PCell library and the layer numbers that the cell scripts draw on."""

import os
import sys
from pathlib import Path

import klayout.db as db

KLAYOUT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"

# the kit's library registers itself as SG13_dev on import; KLAYOUT_PATH alone does not load it
# in batch mode
for folder in (KLAYOUT_PYTHON, KLAYOUT_PYTHON / "pycell4klayout-api/source/python"):
    if str(folder) not in sys.path:
        sys.path.append(str(folder))
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
}


def new_layout(cell_name):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell(cell_name)


def pcell(layout, name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise SystemExit(f"the kit's library has no PCell {name}")
    return cell


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def write(layout, top, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
