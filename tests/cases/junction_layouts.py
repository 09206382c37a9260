# Junction test layouts

import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from bierail import layers  # noqa: E402

DBU = 0.001

# GDS layers
NWELL = layers.gds("NWell")
NBULAY = layers.gds("nBuLay")
BLOCK = layers.gds("PWell.block")
METAL1 = layers.gds("Metal1")
METAL1_TEXT = layers.gds("Metal1.text")
METAL2_TEXT = layers.gds("Metal2.text")

# Islands in nm: 20 um by 10 um, and 10 um by 10 um
WIDE = (0, 0, 20000, 10000)
SQUARE = (30000, 0, 40000, 10000)


class Drawing:
    def __init__(self, cell):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(cell)

    def box(self, layer, left, bottom, right, top, grow=0):
        shape = kdb.Box(left - grow, bottom - grow, right + grow, top + grow)
        self.top.shapes(self.layout.layer(*layer)).insert(shape)

    def label(self, layer, text, box):
        x, y = (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
        self.top.shapes(self.layout.layer(*layer)).insert(kdb.Text(text, kdb.Trans(x, y)))

    def write(self, path):
        self.layout.write(str(path))


def island(drawing, box, label, enclosure_nm, text_layer=METAL1_TEXT):
    drawing.box(NWELL, *box)
    if enclosure_nm is not None:
        drawing.box(BLOCK, *box, grow=enclosure_nm)
    if label:
        drawing.label(text_layer, label, box)


def cases(cell):
    """{case name: function drawing it}."""
    def two_islands(drawing):
        island(drawing, WIDE, "isl1", 1000)
        island(drawing, SQUARE, "isl2", 500, METAL2_TEXT)

    def unlabelled(drawing):
        island(drawing, WIDE, "isl1", 1000)
        island(drawing, SQUARE, None, 1000)

    def no_block(drawing):
        island(drawing, WIDE, "isl1", None)

    def unknown_label(drawing):
        island(drawing, WIDE, "isl9", 1000)

    def same_label(drawing):
        island(drawing, WIDE, "isl1", 1000)
        island(drawing, SQUARE, "isl1", 1000)

    def two_labels(drawing):
        island(drawing, WIDE, "isl1", 1000)
        drawing.label(METAL2_TEXT, "isl2", (0, 0, 2000, 2000))

    def tub(drawing):
        # an NWell ring over nBuLay around an isolated p-well
        island(drawing, WIDE, "isl1", 1000)
        drawing.box(NBULAY, *SQUARE)
        left, bottom, right, top = SQUARE
        for box in ((left, bottom, right, bottom + 2000), (left, top - 2000, right, top),
                    (left, bottom + 2000, left + 2000, top - 2000), (right - 2000, bottom + 2000, right, top - 2000)):
            drawing.box(NWELL, *box)

    def ring_block(drawing):
        # the block drawn as a 1 um ring outside the NWell, as the divider layout draws it
        drawing.box(NWELL, *WIDE)
        left, bottom, right, top = WIDE
        for box in ((left - 1000, bottom - 1000, right + 1000, bottom), (left - 1000, top, right + 1000, top + 1000),
                    (left - 1000, bottom, left, top), (right, bottom, right + 1000, top)):
            drawing.box(BLOCK, *box)
        drawing.label(METAL1_TEXT, "isl1", WIDE)

    def port_over_island(drawing):
        # a port's wire and text cross the island
        island(drawing, WIDE, "isl1", 1000)
        drawing.label(METAL1_TEXT, "CANL", (5000, 2000, 6000, 3000))

    def tie_buried_layer(drawing):
        # the kit's ntap1 draws nBuLay under its own NWell, which is no tub
        island(drawing, WIDE, "isl1", 1000)
        drawing.box(NBULAY, 1000, 1000, 2480, 3480)

    def shifted_block(drawing):
        # the block reaches 1 um past three edges and 0.7 um past the left one
        drawing.box(NWELL, *WIDE)
        drawing.box(BLOCK, WIDE[0] - 700, WIDE[1] - 1000, WIDE[2] + 1000, WIDE[3] + 1000)
        drawing.label(METAL1_TEXT, "isl1", WIDE)

    def hand_islands(drawing):
        island(drawing, WIDE, "isl1", 1000)
        island(drawing, SQUARE, "isl2", 1000)

    return {name: function for name, function in locals().items() if callable(function)}


def write(folder, cell="stress_islands"):
    """Draw every case into folder as NAME.gds, plus a garbled file, and return the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in cases(cell).items():
        drawing = Drawing(cell)
        draw(drawing)
        drawing.write(folder / f"{name}.gds")
    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
    return folder


if __name__ == "__main__":
    print(f"wrote the junction layouts into {write(sys.argv[1])}")
