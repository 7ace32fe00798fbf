"""IHP SG13G2 layers and the layout rules the primitives draw to."""

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "prBoundary": (189, 4),
}

GRID = 0.005

# "SG13G2 Open Source Layout Rules", values in um
RULES = {
    "Act.a": 0.15,   # Activ width
    "Act.b": 0.21,   # Activ space
    "Act.c": 0.23,   # Activ extension past a gate, drain or source side
    "Gat.a": 0.13,   # GatPoly width
    "Gat.b": 0.18,   # GatPoly space
    "Gat.c": 0.18,   # GatPoly extension over Activ
    "Gat.d": 0.07,   # GatPoly space to Activ
    "Cnt.a": 0.16,   # Cont size
    "Cnt.b": 0.18,   # Cont space
    "Cnt.c": 0.07,   # Activ enclosure of Cont
    "Cnt.d": 0.07,   # GatPoly enclosure of Cont
    "Cnt.e": 0.14,   # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,   # Cont on Activ space to GatPoly
    "Cnt.g1": 0.09,  # pSD space to Cont on nSD-Activ
    "Cnt.g2": 0.09,  # pSD overlap of Cont on pSD-Activ
    "pSD.c": 0.18,   # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,  # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,   # pSD space to unrelated N+Activ in PWell
    "pSD.d1": 0.03,  # pSD space to N+Activ in NWell
    "pSD.i": 0.30,   # pSD enclosure of PFET gate
    "pSD.j": 0.30,   # pSD space to NFET gate
    "NW.c": 0.31,    # NWell enclosure of P+Activ
    "NW.d": 0.31,    # NWell space to N+Activ
    "NW.e": 0.24,    # NWell enclosure of N+Activ tie
    "M1.a": 0.16,    # Metal1 width
    "M1.b": 0.18,    # Metal1 space
    "M1.c1": 0.05,   # Metal1 endcap over Cont
    "M1.d": 0.09,    # Metal1 area, um2
    "V1.a": 0.19,    # Via1 size
    "V1.c1": 0.05,   # Metal1 endcap over Via1
    "Mn.a": 0.20,    # Metal2..5 width
    "Mn.b": 0.21,    # Metal2..5 space
    "Vn.a": 0.19,    # Via2..4 size
    "Vn.c1": 0.05,   # Metal2..5 endcap over Via2..4
    "CntB.a": 0.16,  # ContBar width
    "CntB.a1": 0.34, # ContBar length
    "CntB.d": 0.07,  # GatPoly enclosure of ContBar
    "Rppd.a": 0.50,  # rppd width
    "Rppd.b": 0.18,  # pSD enclosure of rppd GatPoly
    "Rppd.c": 0.20,  # SalBlock space to Cont on rppd heads
    "Rppd.e": 0.50,  # rppd length
    "Sal.c": 0.20,   # SalBlock enclosure of rppd GatPoly
}

# rppd: sheet resistance, head resistance times width and width bias of the kit's model at typ
RPPD_SHEET = 260.0
RPPD_HEAD = 35.0
RPPD_WIDTH_BIAS = 0.006

# row of the kit's sg13g2_stdcell library
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
RAIL_WIDTH = 0.44
TIE_HEIGHT = 0.30
TIE_PSD = 0.18
PSD_BOTTOM = 1.76
PSD_TOP = ROW_HEIGHT - TIE_HEIGHT / 2 - RULES["pSD.d1"]
NWELL_BOTTOM = 1.75
NWELL_SIDE = 0.24
NWELL_TOP = 0.39

# double-height site lo_site_dh: VSS at the bottom and top edges, VDD in the middle, VBN on Metal3
DH_SITE = "lo_site_dh"
DH_HEIGHT = 2 * ROW_HEIGHT
VBN_Y = 1.92


def um(value):
    """Database units (1 nm) from um, snapped to the nearest nanometre."""
    return int(round(value * 1000))
