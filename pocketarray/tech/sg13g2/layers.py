# GDS NUMBERS OF SG13G2
NUMBERS = {
    "Activ": 1,
    "GatPoly": 5,
    "Cont": 6,
    "nSD": 7,
    "Metal1": 8,
    "Metal2": 10,
    "pSD": 14,
    "Via1": 19,
    "Via2": 29,
    "Metal3": 30,
    "NWell": 31,
    "nBuLay": 32,
    "ThickGateOx": 44,
    "Via3": 49,
    "Metal4": 50,
    "TEXT": 63,
    "Via4": 66,
    "Metal5": 67,
    "MIM": 36,
    "TopVia1": 125,
    "TopMetal1": 126,
    "Vmim": 129,
}

PURPOSES = {"drawing": 0, "pin": 2}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def drawing(name):
    return [name, "drawing"]


def pin(name):
    return [name, "pin"]


def gds(layer):
    name, purpose = layer
    if name not in NUMBERS or purpose not in PURPOSES:
        raise KeyError(f"no GDS number for layer {name} {purpose}")
    return NUMBERS[name], PURPOSES[purpose]
