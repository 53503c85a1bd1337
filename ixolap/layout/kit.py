# SG13G2 layers and rules

import os
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MAGICRC = PDK_ROOT / "libs.tech/magic/ihp-sg13g2.magicrc"

# layer: (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# Layers that a device brings into the cell; its wells and implants are
# replaced by the cell's own bands.
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1")

RULES = {
    "Act.a": 0.15,   # Activ width
    "Act.b": 0.21,   # Activ space
    "Act.d": 0.122,  # Activ area
    "Gat.a": 0.13,   # GatPoly width
    "Gat.b": 0.18,   # GatPoly space
    "Gat.c": 0.18,   # GatPoly endcap over Activ
    "Gat.d": 0.07,   # GatPoly space to Activ
    "Gat.e": 0.09,   # GatPoly area
    "Cnt.a": 0.16,   # Cont size
    "Cnt.b": 0.18,   # Cont space
    "Cnt.c": 0.07,   # Activ enclosure of Cont
    "Cnt.d": 0.07,   # GatPoly enclosure of Cont
    "Cnt.e": 0.14,   # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,   # Cont on Activ space to GatPoly
    "M1.a": 0.16,    # Metal1 width
    "M1.b": 0.18,    # Metal1 space
    "M1.c1": 0.05,   # Metal1 endcap over Cont
    "M1.d": 0.09,    # Metal1 area
    "V1.a": 0.19,    # Via1 size
    "V1.b": 0.22,    # Via1 space
    "V1.c": 0.01,    # Metal1 enclosure of Via1
    "V1.c1": 0.05,   # Metal1 endcap over Via1
    "M2.a": 0.20,    # Metal2 width
    "M2.b": 0.21,    # Metal2 space
    "M2.c": 0.005,   # Metal2 enclosure of Via1
    "M2.c1": 0.05,   # Metal2 endcap over Via1
    "M2.d": 0.144,   # Metal2 area
    "NW.c": 0.31,    # NWell enclosure of P+Activ
    "NW.d": 0.31,    # NWell space to N+Activ
    "pSD.c": 0.18,   # pSD enclosure of P+Activ
    "pSD.d": 0.18,   # pSD space to N+Activ
    "pSD.i": 0.30,   # pSD enclosure of PFET gate
    "pSD.j": 0.30,   # pSD space to NFET gate
}

# Spacing between shapes of two devices that share nothing, by layer pair.
SPACINGS = {
    ("Activ", "Activ"): RULES["Act.b"],
    ("GatPoly", "GatPoly"): RULES["Gat.b"],
    ("GatPoly", "Activ"): RULES["Gat.d"],
    ("Activ", "GatPoly"): RULES["Gat.d"],
    ("Cont", "Cont"): RULES["Cnt.b"],
    ("Cont", "GatPoly"): RULES["Cnt.f"],
    ("GatPoly", "Cont"): RULES["Cnt.f"],
    ("Cont", "Activ"): RULES["Cnt.e"],
    ("Activ", "Cont"): RULES["Cnt.e"],
    ("Metal1", "Metal1"): RULES["M1.b"],
    ("Via1", "Via1"): RULES["V1.b"],
    ("Metal2", "Metal2"): RULES["M2.b"],
}

# Nearest approach of the kit's own cells to their sides, in um, measured
# over sg13g2_stdcell.gds; a cell that keeps the returned clearance abuts
# every kit cell and every flip of itself.
KIT_EDGE_MARGIN = {
    "Activ": 0.11,
    "GatPoly": 0.105,
    "Cont": 0.16,
    "Metal1": 0.105,
    "Metal2": 1.645,
}

# Row floorplan of the kit's CoreSite cells, in um.
RAIL_WIDTH = 0.44
TIE_WIDTH = 0.30
NWELL_BOTTOM = 1.75
NWELL_OVERHANG_TOP = 0.39
NWELL_OVERHANG_SIDE = 0.24
PSD_BOTTOM = 1.76
PSD_TOP = 3.60
PSD_TIE_HALF = 0.18
PSD_OVERHANG_SIDE = 0.07
TIE_CONTACT_OFFSET = 0.24
