# =============================================================================
# kit.py
# Drawing helpers on SG13G2 shared by the core blocks: layers, rules, shapes,
# substrate ties and the kit's PCells
# =============================================================================

import hashlib
import json
import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

ROOT    = Path(__file__).resolve().parent.parent
SCRATCH = ROOT / "build" / "layout_work"

# =============================================================================
# Layers and rules
# =============================================================================

LAYER = {
    "activ":     (1, 0),
    "gatpoly":   (5, 0),
    "cont":      (6, 0),
    "nsd":       (7, 0),
    "metal1":    (8, 0),
    "psd":       (14, 0),
    "via1":      (19, 0),
    "metal2":    (10, 0),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "mim":       (36, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
    "topvia2":   (133, 0),
    "topmetal2": (134, 0),
    "nwell":     (31, 0),
    "substrate": (40, 0),
    "boundary":  (189, 4),
}

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS   = ["via1", "via2", "via3", "via4"]

# Via arrays of three by three or more need the wider pitch (V1.b1, Vn.b1),
# so every array is drawn at it.
VIA_SIZE     = 0.19
VIA_SPACE    = 0.29
VIA_ENCLOSE  = 0.05
CONT_SIZE    = 0.16
CONT_SPACE   = 0.20
CONT_ACTIV   = 0.07
PSD_ENCLOSE  = 0.03
GRID         = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    layer_number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer_number, datatype=datatype))


# =============================================================================
# Shared helpers
# =============================================================================

def cut_array(cell, layer, x0, y0, x1, y1, size, space, margin):
    """Fill a box with square cuts, centred, keeping margin from its edges."""
    pitch = size + space
    columns = max(1, int((x1 - x0 - 2 * margin + space) / pitch + 1e-6))
    rows = max(1, int((y1 - y0 - 2 * margin + space) / pitch + 1e-6))
    left = (x0 + x1 - columns * pitch + space) / 2
    bottom = (y0 + y1 - rows * pitch + space) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(cell, layer, x, y, x + size, y + size)


def via_stack(cell, x0, y0, x1, y1, bottom="metal1", top="metal3"):
    """Metal on every level from bottom to top over the box, with via arrays between."""
    first, last = METALS.index(bottom), METALS.index(top)
    for level in range(first, last + 1):
        rect(cell, METALS[level], x0, y0, x1, y1)
    for level in range(first, last):
        cut_array(cell, VIAS[level], x0, y0, x1, y1, VIA_SIZE, VIA_SPACE, VIA_ENCLOSE)


def pin(cell, layer, name, x0, y0, x1, y1):
    """Metal shape with its pin shape and net label, for a port of the top cell."""
    layer_number, _ = LAYER[layer]
    rect(cell, layer, x0, y0, x1, y1)
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer_number, datatype=2))
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2),
                         layer=layer_number, texttype=25))


def tie_row(cell, x0, y0, x1, y1, inset=0.0):
    """Substrate tie (p+ active, contacts and Metal1) filling the box.

    Contacts keep inset from the row's ends, where another row may abut.
    """
    rect(cell, "activ", x0, y0, x1, y1)
    rect(cell, "psd", x0 - PSD_ENCLOSE, y0 - PSD_ENCLOSE, x1 + PSD_ENCLOSE, y1 + PSD_ENCLOSE)
    rect(cell, "substrate", x0, y0, x1, y1)
    rect(cell, "metal1", x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        cut_array(cell, "cont", x0 + inset, y0, x1 - inset, y1, CONT_SIZE, CONT_SPACE, CONT_ACTIV)
    else:
        cut_array(cell, "cont", x0, y0 + inset, x1, y1 - inset, CONT_SIZE, CONT_SPACE, CONT_ACTIV)


def tie_ring(cell, x0, y0, x1, y1, width=0.6):
    """Closed substrate tie ring whose inner edge is the box."""
    tie_row(cell, x0 - width, y0 - width, x1 + width, y0)
    tie_row(cell, x0 - width, y1, x1 + width, y1 + width)
    tie_row(cell, x0 - width, y0, x0, y1, inset=0.2)
    tie_row(cell, x1, y0, x1 + width, y1, inset=0.2)


PCELL_SCRIPT = """
import sys, json
sys.path[:0] = sys.argv[1:3]
import pya
import sg13g2_pycell_lib
layout = pya.Layout()
device = layout.create_cell(sys.argv[4], "SG13_dev", json.loads(sys.argv[5]))
if device is None:
    sys.exit("no PCell " + sys.argv[4])
layout.write(sys.argv[3])
"""


def pcell(name, **params):
    """Make one device with the kit's KLayout PCell and return it as a gdstk cell.

    Each device runs in its own KLayout process, because the kit's PCells are
    made one at a time. Each process gets its own temporary folder: the kit's
    library writes a preprocessed module under a fixed name in the temporary
    folder and deletes it, so two layout builds at once would race on it.
    """
    text = json.dumps(params, sort_keys=True)
    key = hashlib.sha1((name + text).encode()).hexdigest()[:10]
    path = SCRATCH / "pcells" / f"{name}_{key}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    with tempfile.TemporaryDirectory(dir=path.parent) as scratch:
        subprocess.run([python, "-c", PCELL_SCRIPT, str(library),
                        str(library / "pycell4klayout-api/source/python"),
                        str(path), name, text], check=True,
                       env=dict(os.environ, TMPDIR=scratch))
    # KLayout's context cell holds the PCell's parameters and is left out.
    cells = [cell for cell in gdstk.read_gds(str(path)).cells
             if not cell.name.startswith("$$$")]
    device = cells[-1].flatten()
    device.name = f"{name}_{key}"
    return device


def place(parent, device, x, y, rotation=0.0, x_reflection=False):
    """Place a device cell at (x, y) in the parent."""
    parent.add(gdstk.Reference(device, (snap(x), snap(y)), rotation=rotation,
                               x_reflection=x_reflection))
