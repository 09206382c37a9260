# SG13G2 technology for laygo2

import klayout.db as kdb
import numpy as np
from laygo2.object.database import TemplateLibrary
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin
from laygo2.object.template import ParameterizedInstanceTemplate

from ..layers import LAYERS

TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"
DBU = 0.001

# Rules and wire sizes in nm
GRID = 5
METAL1_WIDTH = 300
METAL2_WIDTH = 300
METAL2_SPACE = 210
TRACK_PITCH = 600
STRAP_PITCH = 600
VIA_ENDCAP = 150
TRACK_ENDCAP = 300
RING_WIDTH = 780

# Keep 0.3 um between resistor bodies: below 0.36 um the SalBlock, pSD and EXTBlock
# of neighbours merge, and any gap from there up to 0.82 um breaks Sal.b, pSD.b or EXTB.b.
POLY_SPACE = 300

# PCell pins, bottom up; the generators place ntap1 and dpantenna by their drawn Metal1 and read no pins from them
PIN_NAMES = {"rppd": ("PLUS", "MINUS"), "rhigh": ("PLUS", "MINUS"), "ptap1": ("TIE",), "nmosHV": ("S", "D"),
             "pmosHV": ("S", "D")}
DEFAULTS = {
    "nmosHV": {"ng": 1},
    "pmosHV": {"ng": 1},
    "rppd": {"b": 0},
    "rhigh": {"b": 0},
    "dpantenna": {},
    "ptap1": {},
    "ntap1": {},
    "via_stack": {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1},
}
CENTRED = {"via_stack"}

_scratch = None
_variants = {}


def microns(nm):
    """Write a length in nm as a PCell parameter string such as '1.5u'."""
    return f"{nm / 1000:g}u"


def nanometres(metres):
    return int(round(metres * 1e9))


def parameters(cellname, params=None):
    return {**DEFAULTS[cellname], **(params or {})}


# laygo2 cannot evaluate a PCell, so KLayout draws each variant once for its box and pins.
def pcell(cellname, params=None):
    """The PCell variant, made once in a scratch layout."""
    global _scratch
    params = parameters(cellname, params)
    key = (cellname, tuple(sorted(params.items())))
    if key not in _variants:
        if _scratch is None:
            _scratch = kdb.Layout()
            _scratch.dbu = DBU
            _scratch.technology_name = TECHNOLOGY
        if kdb.Library.library_by_name(LIBRARY) is None:
            raise RuntimeError(f"no PCell library {LIBRARY}: run in KLayout with the kit on KLAYOUT_PATH")
        cell = _scratch.create_cell(cellname, LIBRARY, params)
        if cell is None:
            raise RuntimeError(f"{LIBRARY} has no PCell {cellname}")
        _variants[key] = cell
    return _variants[key]


def anchor(cellname, params=None):
    """The PCell point that a laygo2 instance's xy stands for: the lower left of its box, or the centre of a via."""
    if cellname in CENTRED:
        return np.array([0, 0])
    box = pcell(cellname, params).bbox()
    return np.array([box.left, box.bottom])


def metal1_box(cellname, params=None):
    """The box of a PCell's drawn Metal1 in its own coordinates, as (left, bottom, right, top)."""
    cell = pcell(cellname, params)
    box = cell.bbox_per_layer(cell.layout().layer(*LAYERS["Metal1"]["drawing"]))
    return box.left, box.bottom, box.right, box.top


def layer_boxes(cellname, params, layer):
    """The boxes that a PCell draws on a layer such as 'Activ' or 'Metal1.pin', as (left, bottom, right, top)."""
    cell = pcell(cellname, params)
    name, _, purpose = layer.partition(".")
    index = cell.layout().find_layer(*LAYERS[name][purpose or "drawing"])
    if index is None:
        return []
    return sorted((box.left, box.bottom, box.right, box.top)
                  for box in (shape.bbox() for shape in cell.shapes(index).each() if not shape.is_text()))


def _bbox(cellname, params):
    box = pcell(cellname, params).bbox()
    return np.array([[box.left, box.bottom], [box.right, box.top]]) - anchor(cellname, params)


def _pins(cellname, params):
    cell = pcell(cellname, params)
    layer = cell.layout().find_layer(*LAYERS["Metal1"]["pin"])
    if layer is None or cellname not in PIN_NAMES:
        return {}
    boxes = sorted((shape.bbox() for shape in cell.shapes(layer).each()), key=lambda box: (box.bottom, box.left))
    names = PIN_NAMES.get(cellname, ())
    if len(boxes) != len(names):
        raise RuntimeError(f"{cellname} has {len(boxes)} Metal1 pins, expected {len(names)}")
    origin = anchor(cellname, params)
    return {name: Pin(xy=np.array([[box.left, box.bottom], [box.right, box.top]]) - origin,
                      layer=["Metal1", "pin"], netname=name)
            for name, box in zip(names, boxes)}


def template(cellname):
    return ParameterizedInstanceTemplate(
        libname=LIBRARY, cellname=cellname,
        bbox_func=lambda params: _bbox(cellname, params),
        pins_func=lambda params: _pins(cellname, params))


def templates():
    library = TemplateLibrary(name=LIBRARY)
    for cellname in DEFAULTS:
        library.append(template(cellname))
    return library


def placement_grid(name, pitch_x, pitch_y):
    """Instances at multiples of pitch_x and pitch_y."""
    return PlacementGrid(name=name,
                         vgrid=OneDimGrid(name=name + "_x", scope=[0, pitch_x], elements=[0]),
                         hgrid=OneDimGrid(name=name + "_y", scope=[0, pitch_y], elements=[0]))


def routing_grid(name, xs, ys, library):
    """Metal1 on the vertical lines xs, Metal2 on the horizontal lines ys, via_stack at each crossing."""
    xs, ys = sorted(set(xs)), sorted(set(ys))
    if xs[0] < 0 or ys[0] < 0:
        raise ValueError("routing grid lines must not be negative")
    via = library["via_stack"]
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=name + "_x", scope=[0, xs[-1] + GRID], elements=xs),
        hgrid=OneDimGrid(name=name + "_y", scope=[0, ys[-1] + GRID], elements=ys),
        vwidth=CircularMapping([METAL1_WIDTH]),
        hwidth=CircularMapping([METAL2_WIDTH]),
        vextension=CircularMapping([VIA_ENDCAP]),
        hextension=CircularMapping([TRACK_ENDCAP]),
        vlayer=CircularMapping([["Metal1", "drawing"]], dtype=object),
        hlayer=CircularMapping([["Metal2", "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([["Metal1", "pin"]], dtype=object),
        pin_hlayer=CircularMapping([["Metal2", "pin"]], dtype=object),
        viamap=CircularMappingArray(elements=np.array([[via]], dtype=object), dtype=object),
        primary_grid="vertical",
    )
