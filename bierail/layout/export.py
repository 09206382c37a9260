# laygo2 design to KLayout layout

import klayout.db as kdb
import numpy as np
from laygo2.object.physical import Instance, Pin, Rect, Text

from bierail.layout import tech

# laygo2 transform names as KLayout rotations and mirrors
TRANSFORMS = {
    "R0": kdb.Trans.R0, "R90": kdb.Trans.R90, "R180": kdb.Trans.R180, "R270": kdb.Trans.R270,
    "MX": kdb.Trans.M0, "MY": kdb.Trans.M90, "MXY": kdb.Trans.M45,
}
LABEL_SIZE = 500


def _box(xy):
    low, high = np.min(xy, axis=0), np.max(xy, axis=0)
    return kdb.Box(int(low[0]), int(low[1]), int(high[0]), int(high[1]))


def _layer(layout, layer):
    name, purpose = layer
    return layout.layer(*tech.LAYERS[name][purpose])


# laygo2's own GDS writer needs gdspy and drops instance transforms and PCell parameters.
class Exporter:
    def __init__(self, design, layout=None, variants=None):
        self.design = design
        if layout is None:
            layout = kdb.Layout()
            layout.dbu = tech.DBU
            layout.technology_name = tech.TECHNOLOGY
        self.layout = layout
        self.top = self.layout.create_cell(design.cellname)
        self.variants = {} if variants is None else variants
        self.children = {}

    def variant(self, instance):
        params = tech.parameters(instance.cellname, instance.params)
        key = (instance.libname, instance.cellname, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(instance.cellname, instance.libname, params)
            if cell is None:
                raise RuntimeError(f"{instance.libname} has no PCell {instance.cellname}")
            self.variants[key] = cell
        return self.variants[key]

    def instance(self, instance):
        if instance.shape is not None:
            raise TypeError(f"{self.design.cellname}: instance array {instance.name} is not exported")
        rotation = TRANSFORMS[instance.transform]
        child = self.children.get(instance.cellname) if instance.libname == self.design.libname else None
        if child is not None:
            shift = kdb.Vector(int(instance.xy[0]), int(instance.xy[1]))
            self.top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(shift) * rotation))
            return
        origin = rotation * kdb.Point(*map(int, tech.anchor(instance.cellname, instance.params)))
        shift = kdb.Vector(int(instance.xy[0]) - origin.x, int(instance.xy[1]) - origin.y)
        self.top.insert(kdb.CellInstArray(self.variant(instance).cell_index(), kdb.Trans(shift) * rotation))

    def rect(self, rect):
        low, high = np.min(rect.xy, axis=0), np.max(rect.xy, axis=0)
        xy = np.array([low - [rect.hextension, rect.vextension], high + [rect.hextension, rect.vextension]])
        self.top.shapes(_layer(self.layout, rect.layer)).insert(_box(xy))

    def pin(self, pin):
        name = pin.layer[0]
        box = _box(pin.xy)
        self.top.shapes(_layer(self.layout, pin.layer)).insert(box)
        purpose = "text" if "text" in tech.LAYERS[name] else pin.layer[1]
        text = kdb.Text(pin.netname, kdb.Trans(box.center().x, box.center().y))
        text.size = LABEL_SIZE
        self.top.shapes(_layer(self.layout, (name, purpose))).insert(text)

    def text(self, text):
        """A label with no pin shape, such as the name of an inner net on a metal text layer."""
        x, y = (int(value) for value in np.asarray(text.xy).reshape(-1, 2)[0])
        label = kdb.Text(text.text, kdb.Trans(x, y))
        label.size = LABEL_SIZE
        self.top.shapes(_layer(self.layout, text.layer)).insert(label)

    def run(self):
        for _, item in self.design.items():
            if isinstance(item, Pin):
                self.pin(item)
            elif isinstance(item, Text):
                self.text(item)
            elif isinstance(item, Rect):
                self.rect(item)
            elif type(item) is Instance:
                self.instance(item)
            else:
                raise TypeError(f"{self.design.cellname}: cannot export {type(item).__name__} {item.name}")
        return self.layout


def layout(design, children=()):
    """The design as a KLayout layout with SG13_dev PCell instances in its top cell.

    Each of children is a design of the same library that the top cell places as an Instance of its cellname.
    """
    exporter = Exporter(design)
    for child in children:
        below = Exporter(child, exporter.layout, exporter.variants)
        below.run()
        exporter.children[child.cellname] = below.top
    return exporter.run()


def write(design, path, children=()):
    result = layout(design, children)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    result.write(str(path), options)
    return result
