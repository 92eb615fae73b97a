# ============================================================================
# component.py    Cells with named ports on metal
# ============================================================================

import dataclasses

import klayout.db as db

from . import kit


@dataclasses.dataclass
class Port:
    net: str
    layer: str
    box: db.DBox

    @property
    def center(self):
        return self.box.center()

    def moved(self, transform):
        return Port(self.net, self.layer, self.box.transformed(transform))


class Component:
    """A klayout.db cell and the ports drawn in it."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.ports = {}
        self.info = {}

    @property
    def name(self):
        return self.cell.name

    def shapes(self, layer_name):
        return self.cell.shapes(kit.layer(self.layout, layer_name))

    def box(self, layer_name, x0, y0, x1, y1):
        """Draw a box in um, corners in any order."""
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.shapes(layer_name).insert(box)
        return box

    def add_port(self, name, net, layer_name, box):
        if name in self.ports:
            raise ValueError(f"port = {name!r}: {self.name} has it already")
        self.ports[name] = Port(net, layer_name, box)
        return self.ports[name]

    def place(self, child, x=0.0, y=0.0, mirror_x=False, prefix=None):
        """Place a component or kit cell; returns the transform and, for a component, its moved ports."""
        transform = db.DCplxTrans(1.0, 0.0, mirror_x, x, y)
        target = child.cell if isinstance(child, Component) else child
        self.cell.insert(db.DCellInstArray(target.cell_index(), transform))
        if not isinstance(child, Component):
            return transform, {}
        moved = {key: port.moved(transform) for key, port in child.ports.items()}
        if prefix is not None:
            for key, port in moved.items():
                self.ports[prefix + key] = port
        return transform, moved

    def bbox(self):
        return self.cell.dbbox()

    def label(self, name, layer_name, box):
        """A top-level port: pin shape and its text, on the metal's pin purpose."""
        pin = kit.layer(self.layout, layer_name + "_pin")
        self.cell.shapes(pin).insert(box)
        self.cell.shapes(pin).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))

    def label_ports(self, names=None):
        for key, port in self.ports.items():
            if names is None or key in names:
                self.label(port.net, port.layer, port.box)

    def write(self, path):
        self.layout.write(str(path))
