"""Generated cell"""

from dataclasses import dataclass, field

import gdstk

from grismo.layout import rules


@dataclass(frozen=True)
class Port:
    """A labelled port: name, metal layer name and label box in nm."""

    name: str
    metal: str
    box: tuple


@dataclass(frozen=True)
class Device:
    """One kit device instance of a cell's schematic."""

    name: str
    model: str
    terminals: tuple
    params: tuple

    def line(self):
        nets = " ".join(self.terminals)
        values = " ".join(f"{key}={value}" for key, value in self.params)
        return f"X{self.name} {nets} {self.model} {values}"


@dataclass
class Cell:
    """The GDS, ports and devices of one generated cell, from one parameter object."""

    name: str
    library: gdstk.Library
    top: gdstk.Cell
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    about: str = ""

    def rect(self, layer, box):
        """Draw a rectangle given in nm on a (layer, datatype)."""
        x0, y0, x1, y1 = box
        for value in box:
            if value % rules.GRID:
                raise ValueError(f"{self.name}: coordinate {value} nm is off the {rules.GRID} nm grid")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty rectangle {box}")
        self.top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                     layer=layer[0], datatype=layer[1]))

    def place(self, device_cell, x, y, x_reflection=False):
        """Place a device cell with its origin at (x, y) in nm."""
        for value in (x, y):
            if value % rules.GRID:
                raise ValueError(f"{self.name}: placement {value} nm is off the {rules.GRID} nm grid")
        self.top.add(gdstk.Reference(device_cell, (x / 1000, y / 1000), x_reflection=x_reflection))

    def port(self, name, metal, box):
        """Label a port on metal: a pin shape and a text at its centre."""
        drawing, pin, text = rules.METALS[metal]
        self.rect(drawing, box)
        self.rect(pin, box)
        x = (box[0] + box[2]) / 2000
        y = (box[1] + box[3]) / 2000
        self.top.add(gdstk.Label(name, (x, y), layer=text[0], texttype=text[1]))
        self.ports.append(Port(name, metal, tuple(box)))

    def bbox(self):
        """Return the bounding box of the top cell in nm."""
        (x0, y0), (x1, y1) = self.top.bounding_box()
        return tuple(round(v * 1000) for v in (x0, y0, x1, y1))

    def finish(self):
        """Move the cell so that its bounding box starts at the origin."""
        x0, y0, _, _ = self.bbox()
        dx, dy = -x0, -y0
        for polygon in self.top.polygons:
            polygon.translate(dx / 1000, dy / 1000)
        for reference in self.top.references:
            x, y = reference.origin
            reference.origin = (round(x * 1000 + dx) / 1000, round(y * 1000 + dy) / 1000)
        for label in self.top.labels:
            x, y = label.origin
            label.origin = ((x * 1000 + dx) / 1000, (y * 1000 + dy) / 1000)
        self.ports = [Port(port.name, port.metal, (port.box[0] + dx, port.box[1] + dy,
                                                   port.box[2] + dx, port.box[3] + dy))
                      for port in self.ports]
        return self

    def write_gds(self, path):
        self.library.write_gds(str(path))


def new_cell(name, about=""):
    """Return an empty cell in a library of its own (unit 1 um, precision 1 nm)."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(name)
    return Cell(name=name, library=library, top=top, about=about)
