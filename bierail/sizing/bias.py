# Bias cell netlist

from . import SizingError, devices, field

CELL = "canrx_bias"

# The layout generator draws each transistor ring's devices in a sub-cell named after the ring. The start-up PMOS
# on ss1 to ss3 sit in n-wells on their own sources, so their rings are tied to those inner nets.
GUARD_RINGS = (
    {"name": "NMOS mirror", "layers": ("GatPoly", "Activ"), "ring": "p+", "net": "VSS",
     "cell": "canrx_bias_nmos_mirror"},
    {"name": "PMOS mirror", "layers": ("GatPoly", "Activ"), "ring": "n+", "net": "VDD",
     "cell": "canrx_bias_pmos_mirror"},
    {"name": "start-up NMOS", "layers": ("GatPoly", "Activ"), "ring": "p+", "net": "VSS",
     "cell": "canrx_bias_startup_nmos_on_vss"},
    {"name": "start-up PMOS on VDD", "layers": ("GatPoly", "Activ"), "ring": "n+", "net": "VDD",
     "cell": "canrx_bias_startup_pmos_on_vdd"},
    {"name": "start-up PMOS on ss1", "layers": ("GatPoly", "Activ"), "ring": "n+", "net": "ss1", "port": False,
     "cell": "canrx_bias_startup_pmos_on_ss1"},
    {"name": "start-up PMOS on ss2", "layers": ("GatPoly", "Activ"), "ring": "n+", "net": "ss2", "port": False,
     "cell": "canrx_bias_startup_pmos_on_ss2"},
    {"name": "start-up PMOS on ss3", "layers": ("GatPoly", "Activ"), "ring": "n+", "net": "ss3", "port": False,
     "cell": "canrx_bias_startup_pmos_on_ss3"},
    {"name": "beta multiplier resistor", "layers": ("PolyRes",), "excluding": ("nSD",), "ring": "p+", "net": "VSS"},
    {"name": "switch reference", "layers": ("PolyRes", "nSD"), "ring": "p+", "net": "VSS"},
)

# The beta multiplier's mirrors as the layout draws them, each half a device with its drain, gate and source nets.
# XMB1:XMB2 is 1:4, so its halves differ in units but must still share a centroid.
MATCHED_GROUPS = (
    {"name": "NMOS mirror", "halves": ("XMB1 VBN VBN VSS", "XMB2 VBP VBN nr"), "dummies": "VSS"},
    {"name": "PMOS mirror", "halves": ("XMB3 VBN VBP VDD", "XMB4 VBP VBP VDD"), "dummies": "VDD"},
)


def check_inputs(spec, design):
    raise SizingError("the bias is sized with the input stage: run bierail size input-stage")


def size(spec, design):
    check_inputs(spec, design)


def netlist_context(record):
    """What templates/canrx_bias.spice.j2 needs from the input stage's record, each value checked."""
    return {"devices": devices(record, "input_stage"),
            "startup_stack": field(record, "input_stage.startup_stack", "count"),
            "resistor": {"w": f"{field(record, 'input_stage.resistor.w_um'):g}u",
                         "l": f"{field(record, 'input_stage.resistor.l_um'):g}u",
                         "m": field(record, "input_stage.resistor.m", "count")},
            "reference": {"w": f"{field(record, 'input_stage.reference.w_um'):g}u",
                          "top_l": f"{field(record, 'input_stage.reference.top_l_um'):g}u",
                          "bottom_l": f"{field(record, 'input_stage.reference.bottom_l_um'):g}u"}}
