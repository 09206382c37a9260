# SG13G2 GDS layers

# Layer and datatype of each layer and purpose, as the kit's sg13g2.lyp gives them
LAYERS = {
    "Activ": {"drawing": (1, 0)},
    "GatPoly": {"drawing": (5, 0)},
    "Cont": {"drawing": (6, 0)},
    "nSD": {"drawing": (7, 0)},
    "Metal1": {"drawing": (8, 0), "pin": (8, 2), "text": (8, 25)},
    "Metal2": {"drawing": (10, 0), "pin": (10, 2), "text": (10, 25)},
    "pSD": {"drawing": (14, 0)},
    "Via1": {"drawing": (19, 0)},
    "Via2": {"drawing": (29, 0)},
    "Metal3": {"drawing": (30, 0), "pin": (30, 2), "text": (30, 25)},
    "NWell": {"drawing": (31, 0)},
    "ThickGateOx": {"drawing": (44, 0)},
    "nBuLay": {"drawing": (32, 0)},
    "PWell": {"drawing": (46, 0), "block": (46, 21)},
    "Via3": {"drawing": (49, 0)},
    "Metal4": {"drawing": (50, 0), "pin": (50, 2), "text": (50, 25)},
    "Via4": {"drawing": (66, 0)},
    "Metal5": {"drawing": (67, 0), "pin": (67, 2), "text": (67, 25)},
    "TopVia1": {"drawing": (125, 0)},
    "TopMetal1": {"drawing": (126, 0), "pin": (126, 2), "text": (126, 25)},
    "PolyRes": {"drawing": (128, 0)},
    "TopVia2": {"drawing": (133, 0)},
    "TopMetal2": {"drawing": (134, 0), "pin": (134, 2), "text": (134, 25)},
}


def gds(name):
    """Layer and datatype of a name such as 'Activ' or 'Metal2.pin'."""
    layer, _, purpose = name.partition(".")
    return LAYERS[layer][purpose or "drawing"]
