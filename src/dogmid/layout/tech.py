import os
from pathlib import Path

# LAYERS
# GDS (layer, datatype) pairs of sky130A, as in libs.tech/klayout/tech/sky130A.map.
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "pwell_label": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "boundary": (235, 4),
}

GRID = 0.005


def layer(name):
    return LAYERS[name]


def snap(value):
    """Round to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root)


def kit_path(kit="sky130A"):
    path = pdk_root() / kit
    if not (path / "libs.tech").is_dir():
        raise RuntimeError(f"process kit {kit} is not under {pdk_root()}")
    return path
