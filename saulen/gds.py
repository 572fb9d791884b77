"""Reading device geometry from GDS, and the layers Magic leaves out."""

from pathlib import Path

import klayout.db as kdb

from .tcl import Rect

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "pSD": (14, 0), "Via1": (19, 0), "MIM": (36, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "EXTBlock": (111, 0), "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
    # for the guard-ring check (saulen.checks.guard_ring): wells, device markers, labels
    "NWell": (31, 0), "ThickGateOx": (44, 0), "TRANS": (26, 0), "EmWind": (33, 0),
    "PolyRes": (128, 0), "RES": (24, 0), "SalBlock": (28, 0), "TEXT": (63, 0),
    "Metal1.label": (8, 25), "Vmim": (129, 0),
}
CUTS = {"Cont": (6, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
        "TopVia1": (125, 0), "TopVia2": (133, 0)}


class GdsError(ValueError):
    pass


def read(path):
    """Layout and top cell of a GDS with exactly one top cell."""
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"{path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GdsError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def _boxes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    region = kdb.Region(cell.begin_shapes_rec(index)).merged()
    return [Rect(b.left * layout.dbu, b.bottom * layout.dbu, b.right * layout.dbu, b.top * layout.dbu)
            for b in (polygon.bbox() for polygon in region.each())]


def _extent(layout, cell, name):
    boxes = _boxes(layout, cell, name)
    if not boxes:
        raise ValueError(f"no {name} shapes in {cell.name}")
    total = boxes[0]
    for box in boxes[1:]:
        total = total.union(box)
    return total


def count_cuts(layout, cell, name, rect=None):
    """Cuts of one level in cell and below it, inside rect when one is given."""
    index = layout.find_layer(*CUTS[name])
    if index is None:
        return 0
    region = kdb.Region(cell.begin_shapes_rec(index))
    if rect is not None:
        box = kdb.Box(round(rect.x0 / layout.dbu), round(rect.y0 / layout.dbu),
                      round(rect.x1 / layout.dbu), round(rect.y1 / layout.dbu))
        region = region & kdb.Region(box)
    return region.count()


def npn_geometry(path):
    """Collector and base bars (Metal1 pins), emitter strip (Metal2 pin) and pSD extent."""
    layout, cell = read(path)
    bars = sorted(_boxes(layout, cell, "Metal1.pin"), key=lambda rect: rect.y0)
    strips = _boxes(layout, cell, "Metal2.pin")
    if len(bars) != 2 or len(strips) != 1:
        raise ValueError(f"{path}: npn13G2 pins are not one base bar, one collector bar and one emitter strip")
    return {"B": bars[0], "C": bars[1], "E": strips[0], "extent": _extent(layout, cell, "pSD")}


def mim_geometry(path):
    layout, cell = read(path)
    return {"MIM": _extent(layout, cell, "MIM"), "Metal5": _extent(layout, cell, "Metal5"),
            "TopMetal1": _extent(layout, cell, "TopMetal1")}


def add_extblock(path, prefix="rppd"):
    """Cover every Magic-drawn rppd with EXTBlock over its pSD, as the kit's PCell does."""
    layout = kdb.Layout()
    layout.read(str(path))
    psd = layout.find_layer(*LAYERS["pSD"])
    block = layout.layer(*LAYERS["EXTBlock"])
    touched = 0
    for cell in layout.each_cell():
        if not cell.name.startswith(prefix):
            continue
        region = kdb.Region(cell.shapes(psd)) if psd is not None else kdb.Region()
        if region.is_empty():
            raise ValueError(f"{path}: {cell.name} has no pSD to cover")
        # a cell read back from a built GDS has its cover already
        if not (region - kdb.Region(cell.shapes(block))).is_empty():
            cell.shapes(block).insert(region)
        touched += 1
    layout.write(str(path))
    return touched


def _labels(layout, cell):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                found[shape.text.string] = (info.layer, point.x * layout.dbu, point.y * layout.dbu)
    return found


def _shape_at(layout, cell, layer, x, y, path):
    metal = layout.find_layer(layer, 0)
    if metal is None:
        raise GdsError(f"{path}: no layer {layer}/0")
    point = kdb.Point(round(x / layout.dbu), round(y / layout.dbu))
    under = [polygon for polygon in kdb.Region(cell.begin_shapes_rec(metal)).merged().each() if polygon.inside(point)]
    if len(under) != 1:
        raise GdsError(f"{path}: no single {layer}/0 shape at ({x:g}, {y:g})")
    box = under[0].bbox()
    return Rect(box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)


def labels(path):
    """Each label of the top cell: its drawn layer number and point, in um."""
    return _labels(*read(path))


def shape_at(path, layer, x, y):
    """Bounding box of the merged shape of one drawn layer (number) that holds a point, in um."""
    return _shape_at(*read(path), layer, x, y, path)


def ports(path, names=None):
    """Each label of the top cell, or those named: its drawn layer number and the bounding box of the
    shape under it."""
    layout, cell = read(path)
    found = _labels(layout, cell)
    missing = sorted(set(names or ()) - set(found))
    if missing:
        raise GdsError(f"{path}: no label {', '.join(missing)}")
    return {name: (layer, _shape_at(layout, cell, layer, x, y, path)) for name, (layer, x, y) in found.items()
            if names is None or name in names}


def bounds(path):
    """Bounding box of the top cell, in um."""
    layout, cell = read(path)
    box = cell.dbbox()
    return Rect(box.left, box.bottom, box.right, box.top)
