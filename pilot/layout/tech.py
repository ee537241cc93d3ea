"""Layers and layout rules of IHP SG13G2 as the generators use them.

Layer numbers are read from the kit's KLayout layer properties under
PDK_ROOT, so a kit that renumbers a layer is followed without an edit here.
Rule values are from "SG13G2 Layout Rules" (Rev. 0.4) and are named by rule.
"""

import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"

# layer names as the kit spells them, with the purpose used for drawing
LAYERS = {
    "Activ": "drawing",
    "GatPoly": "drawing",
    "Cont": "drawing",
    "Metal1": "drawing",
    "Metal1.pin": "pin",
    "Metal1.text": "text",
    "Via1": "drawing",
    "Metal2": "drawing",
    "Metal2.pin": "pin",
    "Metal2.text": "text",
    "Via2": "drawing",
    "Metal3": "drawing",
    "pSD": "drawing",
    "nSD": "drawing",
    "nSD.block": "block",
    "NWell": "drawing",
    "TRANS": "drawing",
    "EmWind": "drawing",
    "HeatTrans": "drawing",
    "Activ.mask": "mask",
    "TEXT": "drawing",
    "prBoundary": "boundary",
}

GRID = 0.005  # 3.1, drawing grid

# 5.1 NWell
NW_a = 0.62
NW_b = 0.62
NW_c = 0.31   # enclosure of P+Activ
NW_d = 0.31   # space to external N+Activ
NW_e = 0.24   # enclosure of an NWell tie
NW_f = 0.24   # space to a substrate tie

# 5.5 Activ
Act_a = 0.15
Act_b = 0.21
Act_c = 0.23  # drain/source extension past GatPoly
Act_d = 0.122

# 5.8 GatPoly
Gat_a = 0.13
Gat_b = 0.18
Gat_c = 0.18  # end cap over Activ
Gat_d = 0.07  # space to Activ
Gat_e = 0.09

# 5.10 pSD
pSD_a = 0.31
pSD_b = 0.31
pSD_c = 0.18   # enclosure of P+Activ in NWell
pSD_c1 = 0.03  # enclosure of P+Activ in PWell
pSD_d = 0.18   # space to unrelated N+Activ in PWell
pSD_d1 = 0.03  # space to N+Activ in NWell
pSD_i = 0.30   # enclosure of a PFET gate
pSD_j = 0.30   # space to an NFET gate
pSD_k = 0.25

# 5.14 Cont
Cnt_a = 0.16
Cnt_b = 0.18
Cnt_c = 0.07   # Activ enclosure
Cnt_d = 0.07   # GatPoly enclosure
Cnt_e = 0.14   # Cont on GatPoly to Activ
Cnt_f = 0.11   # Cont on Activ to GatPoly
Cnt_g1 = 0.09  # pSD space to Cont on nSD-Activ
Cnt_g2 = 0.09  # pSD overlap of Cont on pSD-Activ

# 5.16 Metal1
M1_a = 0.16
M1_b = 0.18
M1_c1 = 0.05   # endcap enclosure of Cont
M1_d = 0.09
M1_e = 0.22    # space beside a line wider than 0.3 um over 1 um of run

# 5.17 Metal2 to Metal5
Mn_a = 0.20
Mn_b = 0.21
Mn_c = 0.005
Mn_c1 = 0.05
Mn_d = 0.144

# 5.19 Via1
V1_a = 0.19
V1_b = 0.22
V1_c = 0.01
V1_c1 = 0.05

# 6.1.3 bipolar
npnG2_c = 0.20   # pSD enclosure of Activ inside the NPN substrate tie
npnG2_d = 1.21   # unrelated N+Activ, NWell, nSD:block space to TRANS
npnG2_d1 = 0.90  # unrelated GatPoly space to TRANS
npnG2_e = 0.27   # unrelated Cont space to TRANS

# 7.2 latch-up
LU_a = 20.0  # P+Activ to an NWell tie
LU_b = 20.0  # N+Activ in PWell to a substrate tie
LU_d = 6.0   # extension of an NWell tie's Activ past its Cont


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = Path(root) / KIT
    if not path.is_dir():
        raise RuntimeError(f"{path} does not exist; PDK_ROOT must hold the {KIT} kit")
    return path


def layer_properties_file():
    return pdk_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


@lru_cache(maxsize=None)
def kit_layers():
    """Return {"Activ.drawing": (1, 0), ...} from the kit's layer properties."""
    path = layer_properties_file()
    if not path.is_file():
        raise RuntimeError(f"the kit's layer properties {path} are missing")
    text = path.read_text()
    table = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]+)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)(?:@\d+)?</source>", block)
        if name and source:
            table[name.group(1).strip()] = (int(source.group(1)), int(source.group(2)))
    if not table:
        raise RuntimeError(f"no layer was read from {path}")
    return table


def layer(name):
    """GDS (layer, datatype) of a layer by the kit's name, such as 'Metal1' or 'Metal1.pin'."""
    if name not in LAYERS:
        raise KeyError(f"layer {name!r} is not one that the generators draw")
    base = name.split(".")[0]
    key = f"{base}.{LAYERS[name]}"
    table = kit_layers()
    if key not in table:
        raise RuntimeError(f"the kit's layer properties have no {key}")
    return table[key]


def snap(value):
    """Round a coordinate to the drawing grid."""
    return round(round(value / GRID) * GRID, 6)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6
