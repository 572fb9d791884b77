"""Magic Tcl writer: the layout generators describe cells through this."""

from .pdk import LAYOUT_GRID_UM as GRID_UM

# Magic layer names of the SG13G2 metal stack, bottom up
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "metal6", "metal7"]
VIAS = ["via1", "via2", "via3", "via4", "via5", "via6"]


def snap(value):
    steps = round(value / GRID_UM)
    return steps * GRID_UM


def um(value):
    text = f"{snap(value):.3f}".rstrip("0").rstrip(".")
    if text in ("-0", ""):
        text = "0"
    return text + "um"


class Rect:
    __slots__ = ("x0", "y0", "x1", "y1")

    def __init__(self, x0, y0, x1, y1):
        if x1 < x0 or y1 < y0:
            raise ValueError(f"rectangle with negative size: {x0}, {y0}, {x1}, {y1}")
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def shift(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def __repr__(self):
        return f"Rect({self.x0:g}, {self.y0:g}, {self.x1:g}, {self.y1:g})"


class Script:
    def __init__(self, cell):
        if not cell.isidentifier():
            raise ValueError(f"cell name {cell!r} is not a plain identifier")
        self.cell = cell
        self.lines = ["drc off", "snap internal", "gds readonly true", "gds rescale false"]
        self.reads = []
        self.ports = []
        self.instances = set()
        self.regions = {}

    def read_gds(self, path):
        self.reads.append(str(path))
        self.lines.append(f"gds read {path}")

    def begin(self):
        self.lines.append(f"load {self.cell}")

    def box(self, rect):
        self.lines.append(f"box {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}")

    def paint(self, layer, rect):
        if rect.width <= 0 or rect.height <= 0:
            raise ValueError(f"empty {layer} rectangle {rect}")
        self.box(rect)
        self.lines.append(f"paint {layer}")

    def ring(self, layer, outer, width):
        """Closed rectangular ring of one layer, outer edge at outer."""
        inner = outer.grow(-width)
        if inner.width <= 0 or inner.height <= 0:
            raise ValueError(f"ring {outer} is too small for width {width}")
        self.paint(layer, Rect(outer.x0, outer.y0, outer.x1, inner.y0))
        self.paint(layer, Rect(outer.x0, inner.y1, outer.x1, outer.y1))
        self.paint(layer, Rect(outer.x0, inner.y0, inner.x0, inner.y1))
        self.paint(layer, Rect(inner.x1, inner.y0, outer.x1, inner.y1))

    def stack(self, rect, top, bottom=0):
        """Metal plates from METALS[bottom] up to METALS[top] over rect, joined by via arrays.

        Magic fills each via tile with as many cuts as its rules allow, so the tiles are
        inset from the plates by at least the top metal's enclosure.
        """
        if not 0 <= bottom < top < len(METALS):
            raise ValueError(f"stack from metal {bottom + 1} to metal {top + 1} is not a stack of metals")
        for level in range(bottom, top + 1):
            self.paint(METALS[level], rect)
        for level in range(bottom, top):
            inset = 0.1 if level < 4 else (0.6 if level == 4 else 0.8)
            self.paint(VIAS[level], rect.grow(-inset))

    def label(self, name, layer, rect, port=None, direction="inout"):
        self.box(rect)
        self.lines.append(f"label {name} FreeSans 0.5um 0 0 0 c {layer}")
        if port is not None:
            self.ports.append(name)
            self.lines.append(f"port make {port}")
            self.lines.append(f"port use {'ground' if name == 'VSS' else 'signal'}")
            self.lines.append(f"port class {direction}")

    def place(self, cell, name, x, y, orient=None):
        """Instance with its origin (not its bounding box) at x, y."""
        if name in self.instances:
            raise ValueError(f"instance name {name} is used twice")
        self.instances.add(name)
        self.box(Rect(x, y, x, y))
        turn = f" {orient}" if orient else ""
        self.lines.append(f"getcell {cell}{turn} child 0 0 parent {um(x)} {um(y)}")
        self.lines.append(f"identify {name}")

    def gencell(self, device, name, x, y, **params):
        """Magic's own device generator, with the device's origin at x, y."""
        if name in self.instances:
            raise ValueError(f"instance name {name} is used twice")
        self.instances.add(name)
        args = " ".join(f"{key} {value}" for key, value in params.items())
        self.box(Rect(0, 0, 0, 0))
        self.lines += [
            f"magic::gencell sg13g2::{device} {name}_gen {args}",
            f"select cell {name}_gen",
            f"set def_{name} [instance list celldef]",
            "delete",
            "box 0um 0um 0um 0um",
            f"getcell $def_{name} child 0 0 parent {um(x)} {um(y)}",
            f"identify {name}",
        ]

    def write_gds(self, path):
        self.lines += [f"load {self.cell}", "select top cell", "expand",
                       f"gds write {path}", f"puts \"wrote {path}\""]

    def text(self):
        return "\n".join(self.lines + ["quit -noprompt"]) + "\n"
