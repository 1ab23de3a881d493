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
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
}

# rule values in um, named as in the kit's design rule deck
RULES = {
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Gat.a1": 0.13,
    "Gat.a2": 0.13,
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
    "Mn.a": 0.20,
    "Mn.b": 0.21,
    "M3.d": 0.144,
    "M4.d": 0.144,
    "Vn.a": 0.19,
    "Vn.b": 0.22,
    "Vn.c1": 0.05,
    "pSD.b": 0.31,
    "pSD.c": 0.18,
    "pSD.d": 0.18,
    "pSD.i": 0.30,
    "pSD.i1": 0.40,
    "pSD.j": 0.30,
    "pSD.j1": 0.40,
    "pSD.l": 0.25,
    "NW.b1": 1.80,
    "NW.c": 0.31,
    "NW.c1": 0.62,
    "NW.d1": 0.62,
    "NW.e": 0.24,
    "NW.e1": 0.62,
    "TGO.a": 0.27,
    "TGO.b": 0.27,
    "TGO.c": 0.34,
    "TGO.e": 0.86,
}

GRID_UM = 0.005
DBU_UM = 0.001

# kit models by kind and oxide
MODELS = {
    "sg13_hv_nmos": ("nmos", "hv"),
    "sg13_hv_pmos": ("pmos", "hv"),
    "sg13_lv_nmos": ("nmos", "lv"),
    "sg13_lv_pmos": ("pmos", "lv"),
}

# minimum gate length of each model
MIN_LENGTH = {
    "sg13_hv_nmos": ("Gat.a3", RULES["Gat.a3"]),
    "sg13_hv_pmos": ("Gat.a4", RULES["Gat.a4"]),
    "sg13_lv_nmos": ("Gat.a1", RULES["Gat.a1"]),
    "sg13_lv_pmos": ("Gat.a2", RULES["Gat.a2"]),
}

# well, implant and tie rules that differ between thick and thin gate oxide
OXIDE_RULES = {
    "hv": {"well": "NW.c1", "gate_implant": "pSD.i1", "tie_well": "NW.e1"},
    "lv": {"well": "NW.c", "gate_implant": "pSD.i", "tie_well": "NW.e"},
}
