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
    "NWell": {"drawing": (31, 0)},
    "PolyRes": {"drawing": (128, 0)},
}


def gds(name):
    """Layer and datatype of a name such as 'Activ' or 'Metal2.pin'."""
    layer, _, purpose = name.partition(".")
    return LAYERS[layer][purpose or "drawing"]
