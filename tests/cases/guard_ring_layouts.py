# Guard-ring test layouts

import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from bierail import layers  # noqa: E402

CELL = "canrx_divider"
DBU = 0.001

# GDS layers
ACTIV = layers.gds("Activ")
CONT = layers.gds("Cont")
METAL1 = layers.gds("Metal1")
METAL1_PIN = layers.gds("Metal1.pin")
METAL1_TEXT = layers.gds("Metal1.text")
METAL2 = layers.gds("Metal2")
METAL2_PIN = layers.gds("Metal2.pin")
METAL2_TEXT = layers.gds("Metal2.text")
NSD = layers.gds("nSD")
PSD = layers.gds("pSD")
VIA1 = layers.gds("Via1")
NWELL = layers.gds("NWell")
POLYRES = layers.gds("PolyRes")

# Sizes in nm, as ptap1 draws a 0.78 um wide side
WIDTH, HEIGHT = 24000, 20000
BAND = 780
CONTACT = 160
CONTACT_PITCH = 340
CONTACT_END = 110
METAL1_INSET = 130
PSD_OVER = 30
NWELL_OVER = 310
VIA = 190

# Contact gaps either side of the check's 5 um limit, and where the gap starts on the bottom side
GAP_UNDER = 4990
GAP_OVER = 5010
GAP_START = 8000

# Stretch of the bottom side that the other implant covers or abuts
OTHER_IMPLANT = (11000, 13000)

# Space between the inner ring and a second ring drawn around it
RING_SPACE = 3000


class Drawing:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(CELL)

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(kdb.Box(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(kdb.Text(text, kdb.Trans(x, y)))

    def write(self, path):
        self.layout.write(str(path))


def sides(inset=0, grow=0):
    """The ring's bottom, top, left and right sides as boxes, each inset from the band's edges, with the ring
    grown outward by grow nm on every side."""
    left, bottom, right, top = -grow, -grow, WIDTH + grow, HEIGHT + grow
    low, high = inset, BAND - inset
    return {
        "bottom": (left + low, bottom + low, right - low, bottom + high),
        "top": (left + low, top - high, right - low, top - low),
        "left": (left + low, bottom + low, left + high, top - low),
        "right": (right - high, bottom + low, right - low, top - low),
    }


def spread(start, stop, gap=None):
    """Contact positions from start to stop at the contact pitch, with one gap of gap nm from GAP_START on."""
    positions, position = [], start
    while position + CONTACT <= stop:
        positions.append(position)
        if gap is not None and position + CONTACT >= GAP_START:
            position += CONTACT + gap
            gap = None
        else:
            position += CONTACT_PITCH
    return positions


def band(drawing, grow=0, implant="p+", cut_ring=False, psd_sides=4, contacts=True, gap=None, metal_loop=True):
    """A ptap1-like ring grown outward by grow nm: its Activ, implant, contacts and Metal1 loop."""
    # Draw the ring's Activ and implant
    for index, (name, (left, bottom, right, top)) in enumerate(sides(grow=grow).items()):
        if cut_ring and name == "right":
            drawing.box(ACTIV, left, bottom, right, 9000)
            drawing.box(ACTIV, left, 10000, right, top)
        elif implant is not None:
            drawing.box(ACTIV, left, bottom, right, top)
        if implant == "p+" and index < psd_sides:
            drawing.box(PSD, left - PSD_OVER, bottom - PSD_OVER, right + PSD_OVER, top + PSD_OVER)
        if implant == "n+":
            drawing.box(NWELL, left - NWELL_OVER, bottom - NWELL_OVER, right + NWELL_OVER, top + NWELL_OVER)

    # Place contacts along the middle of each side
    middle = (BAND - CONTACT) // 2
    left, bottom, right, top = -grow, -grow, WIDTH + grow, HEIGHT + grow
    if contacts and implant is not None:
        for x in spread(left + CONTACT_END, right - CONTACT_END, gap):
            drawing.box(CONT, x, bottom + middle, x + CONTACT, bottom + middle + CONTACT)
        for x in spread(left + CONTACT_END, right - CONTACT_END):
            drawing.box(CONT, x, top - middle - CONTACT, x + CONTACT, top - middle)
        for y in spread(bottom + BAND + CONTACT_END, top - BAND - CONTACT_END):
            drawing.box(CONT, left + middle, y, left + middle + CONTACT, y + CONTACT)
            drawing.box(CONT, right - middle - CONTACT, y, right - middle, y + CONTACT)

    # Cover the contacts with Metal1, cut on the left side when the loop must be open
    for name, (left, bottom, right, top) in sides(METAL1_INSET, grow).items():
        if not metal_loop and name == "left":
            drawing.box(METAL1, left, bottom, right, 6000)
            drawing.box(METAL1, left, 6500, right, top)
        else:
            drawing.box(METAL1, left, bottom, right, top)


def ringed(implant="p+", cut_ring=False, psd_sides=4, contacts=True, gap=None, metal_loop=True, via=True,
           net="VSS", stray=False, resistors=4, other_implant=None, port="Metal2", pin=True, ring_label=False):
    """Resistors in a ptap1-like ring with its Metal1 tied by Via1 and Metal2 to a net's port.

    other_implant draws nSD (pSD round an n+ ring) 'over' the bottom side or 'beside' it. port 'Metal1' ties
    the ring by a Metal1 wire to a Metal1 port instead, and 'ring' puts a Metal1 port on the ring itself.
    ring_label adds a net text on the ring's Metal1 with no pin under it.
    """
    drawing = Drawing()

    # Draw resistor bodies
    for index in range(resistors):
        left = 5000 + 4000 * index
        drawing.box(POLYRES, left, 4000, left + 1000, 16000)
    if stray:
        drawing.box(POLYRES, WIDTH + 2000, 4000, WIDTH + 3000, 16000)

    # Draw the ring
    band(drawing, 0, implant, cut_ring, psd_sides, contacts, gap, metal_loop)

    # Draw the other implant over or beside the bottom side
    if other_implant is not None:
        layer = PSD if implant == "n+" else NSD
        left, right = OTHER_IMPLANT
        bottom, top = (-200, BAND + 200) if other_implant == "over" else (-2000, 0)
        drawing.box(layer, left, bottom, right, top)

    # Tie the left side to the port
    if port == "Metal1":
        drawing.box(METAL1, -6000, 9850, BAND - METAL1_INSET, 10150)
        if pin:
            drawing.box(METAL1_PIN, -6000, 9850, -4000, 10150)
        drawing.label(METAL1_TEXT, net, -5000, 10000)
    elif port == "ring":
        if pin:
            drawing.box(METAL1_PIN, METAL1_INSET, 9000, BAND - METAL1_INSET, 11000)
        drawing.label(METAL1_TEXT, net, BAND // 2, 10000)
    else:
        if via:
            drawing.box(VIA1, (BAND - VIA) // 2, 10000 - VIA // 2, (BAND + VIA) // 2, 10000 + VIA // 2)
        drawing.box(METAL2, -6000, 9850, BAND - METAL1_INSET, 10150)
        if pin:
            drawing.box(METAL2_PIN, -6000, 9850, -4000, 10150)
        drawing.label(METAL2_TEXT, net, -5000, 10000)

    # Label the ring's own Metal1
    if ring_label:
        drawing.label(METAL1_TEXT, net, BAND // 2, 12000)
    return drawing


def two_rings(inner, outer):
    """Resistors in a ring and a second ring around it, each drawn by band with its own arguments, both tied by
    Via1 to one Metal2 wire to the VSS port."""
    drawing = Drawing()
    for index in range(4):
        left = 5000 + 4000 * index
        drawing.box(POLYRES, left, 4000, left + 1000, 16000)

    # Draw both rings
    grow = BAND + RING_SPACE
    band(drawing, 0, **inner)
    band(drawing, grow, **outer)

    # Tie both left sides to the port
    for left in (0, -grow):
        drawing.box(VIA1, left + (BAND - VIA) // 2, 10000 - VIA // 2, left + (BAND + VIA) // 2, 10000 + VIA // 2)
    drawing.box(METAL2, -grow - 6000, 9850, BAND - METAL1_INSET, 10150)
    drawing.box(METAL2_PIN, -grow - 6000, 9850, -grow - 4000, 10150)
    drawing.label(METAL2_TEXT, "VSS", -grow - 5000, 10000)
    return drawing


def closed():
    return ringed()


def no_ring():
    return ringed(implant=None)


def open_ring():
    return ringed(cut_ring=True)


def stray_resistor():
    return ringed(stray=True)


def no_resistors():
    return ringed(resistors=0)


def n_ring():
    return ringed(implant="n+")


def half_implant():
    return ringed(psd_sides=2)


def no_contacts():
    return ringed(contacts=False)


def contact_gap_under():
    return ringed(gap=GAP_UNDER)


def contact_gap_over():
    return ringed(gap=GAP_OVER)


def open_metal1():
    return ringed(metal_loop=False)


def tied_to_vdd():
    return ringed(net="VDD")


def untied():
    return ringed(via=False)


def nsd_over():
    return ringed(other_implant="over")


def nsd_beside():
    return ringed(other_implant="beside")


def n_ring_psd_over():
    return ringed(implant="n+", other_implant="over")


def n_ring_psd_beside():
    return ringed(implant="n+", other_implant="beside")


def label_only():
    return ringed(via=False, ring_label=True)


def label_and_wire():
    return ringed(ring_label=True)


def unpinned_port():
    return ringed(pin=False)


def metal1_port():
    return ringed(port="Metal1")


def pin_on_ring():
    return ringed(port="ring")


def good_ring_inside():
    return two_rings({"gap": GAP_UNDER}, {"gap": GAP_OVER})


def good_ring_outside():
    return two_rings({"gap": GAP_OVER}, {"gap": GAP_UNDER})


def bad_rings_n_inside():
    return two_rings({"implant": "n+"}, {"gap": GAP_OVER})


def bad_rings_n_outside():
    return two_rings({"gap": GAP_OVER}, {"implant": "n+"})


CASES = {case.__name__: case for case in (closed, no_ring, open_ring, stray_resistor, no_resistors, n_ring,
                                           half_implant, no_contacts, contact_gap_under, contact_gap_over,
                                           open_metal1, tied_to_vdd, untied, nsd_over, nsd_beside,
                                           n_ring_psd_over, n_ring_psd_beside, label_only, label_and_wire,
                                           unpinned_port, metal1_port, pin_on_ring, good_ring_inside,
                                           good_ring_outside, bad_rings_n_inside, bad_rings_n_outside)}


def write(folder):
    """Draw every case into folder as CASE.gds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, case in CASES.items():
        paths[name] = folder / f"{name}.gds"
        case().write(paths[name])
        print(f"wrote {paths[name]}", flush=True)
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} FOLDER")
    write(sys.argv[1])
