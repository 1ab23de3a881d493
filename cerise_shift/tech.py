"""SG13G2 layers and rules"""

# layer and datatype pairs
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}

# rule values in um, named as in the kit's design rule deck
RULES = {
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Gat.a3": 0.45,
    "Gat.a4": 0.40,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.e": 0.22,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c1": 0.05,
    "M2.a": 0.20,
    "M2.b": 0.21,
    "M2.e": 0.24,
    "M2.c1": 0.05,
    "M2.d": 0.144,
    "pSD.b": 0.31,
    "pSD.c": 0.18,
    "pSD.d": 0.18,
    "pSD.i1": 0.40,
    "pSD.j1": 0.40,
    "pSD.l": 0.25,
    "NW.c1": 0.62,
    "NW.d1": 0.62,
    "NW.e1": 0.62,
    "TGO.a": 0.27,
    "TGO.c": 0.34,
    "TGO.e": 0.86,
}

GRID_UM = 0.005
DBU_UM = 0.001

# minimum gate length of each hv device
MIN_LENGTH = {"nmos": ("Gat.a3", RULES["Gat.a3"]), "pmos": ("Gat.a4", RULES["Gat.a4"])}
