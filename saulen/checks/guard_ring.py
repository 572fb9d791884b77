"""Guard-ring check of built layouts."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import design, gds

VSS = "VSS"
LABEL_LAYERS = ("Metal1", "Metal1.pin", "Metal1.label")
NO_RING = "no guard ring encloses it"


@dataclass
class Device:
    kind: str
    outline: kdb.Region
    box: kdb.Box


@dataclass
class Verdict:
    ok: bool
    text: str


class Flat:
    """The flattened layers of one top cell."""

    def __init__(self, layout, top):
        self.layout, self.top, self.dbu = layout, top, layout.dbu

    def region(self, name):
        index = self.layout.find_layer(*gds.LAYERS[name])
        if index is None:
            return kdb.Region()
        return kdb.Region(self.top.begin_shapes_rec(index)).merged()

    def texts(self, names):
        result = kdb.Texts()
        for name in names:
            index = self.layout.find_layer(*gds.LAYERS[name])
            if index is not None:
                result += kdb.Texts(self.top.begin_shapes_rec(index))
        return result


def find_devices(flat):
    trans = flat.region("TRANS")
    labels = flat.texts(["TEXT"])
    found = []
    for polygon in trans.each():
        outline = kdb.Region(polygon)
        names = sorted({text.string for text in labels.interacting(outline).each()
                        if text.string.lower().startswith("npn")})
        found.append(Device(names[0] if names else "npn", outline, polygon.bbox()))

    activ, psd = flat.region("Activ"), flat.region("pSD")
    resistor = flat.region("PolyRes") + flat.region("RES")
    gate = (flat.region("GatPoly") & activ) - resistor - flat.region("TRANS")
    thick = flat.region("ThickGateOx")
    for polygon in activ.interacting(gate).each():
        outline = kdb.Region(polygon)
        gates = gate & outline
        channel = "pmos" if (gates & psd).area() * 2 > gates.area() else "nmos"
        oxide = "hv" if not (gates & thick).is_empty() else "lv"
        found.append(Device(f"sg13_{oxide}_{channel}", outline, polygon.bbox()))
    return sorted(found, key=lambda device: (device.box.center().y, device.box.center().x, device.kind))


# each side turned to the top
SIDES = (("left", kdb.Trans.R270), ("right", kdb.Trans.R90), ("bottom", kdb.Trans.R180),
         ("top", kdb.Trans.R0))


def _reach(box, hole_edges, others):
    """(gap, what) for the top side of box: the largest gap from a point of the side straight up to
    the first hole edge or other box, and whether that one is the "ring" or a "device"."""
    left, right, top = box.left, box.right, box.top
    stops = {left, right}
    for edge in hole_edges:
        stops.update(x for x in (edge.p1.x, edge.p2.x) if left < x < right)
    for other in others:
        stops.update(x for x in (other.left, other.right) if left < x < right)
    stops = sorted(stops)

    worst = (0.0, "ring")
    for start, end in zip(stops, stops[1:]):
        middle = (start + end) / 2

        # Hole edges never cross, so the one nearest above the middle of a stretch is the nearest
        # over all of it. A slanted edge is then judged at both ends of the stretch.
        nearest, height = None, None
        for edge in hole_edges:
            (x0, y0), (x1, y1) = (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)
            if min(x0, x1) < middle < max(x0, x1):
                y = y0 + (middle - x0) * (y1 - y0) / (x1 - x0)
                if y >= top and (height is None or y < height):
                    nearest, height = (x0, y0, x1, y1), y
        x0, y0, x1, y1 = nearest

        # devices above
        blocked = [max(other.bottom - top, 0) for other in others
                   if other.left < middle < other.right and other.top > top]
        device_gap = min(blocked) if blocked else None

        for x in (start, end):
            gap, what = y0 + (x - x0) * (y1 - y0) / (x1 - x0) - top, "ring"
            if device_gap is not None and device_gap < gap:
                gap, what = device_gap, "device"
            if gap > worst[0]:
                worst = (gap, what)
    return worst


def _side_gaps(box, hole, others):
    """(side, gap, what) for the four sides of box inside hole, others being the boxes of the other
    devices in the same hole."""
    result = []
    for side, trans in SIDES:
        edges = [edge.transformed(trans) for edge in hole.each_edge()]
        gap, what = _reach(box.transformed(trans), edges, [other.transformed(trans) for other in others])
        result.append((side, gap, what))
    return result


def _min_width(ring):
    box = ring.bbox()
    pairs = ring.width_check(max(box.width(), box.height()))
    widths = [pair.distance() for pair in pairs.each()]
    return min(widths) if widths else None


class Rings:
    """Closed ptap rings of one layout and what hangs on them."""

    def __init__(self, flat, devices):
        self.flat, self.devices = flat, devices
        ptap = (flat.region("Activ") & flat.region("pSD")) - flat.region("NWell") - flat.region("GatPoly")
        self.polygons = [polygon for polygon in ptap.merged().each() if polygon.holes() > 0]
        self.contacts = flat.region("Cont")
        self.metal1 = flat.region("Metal1")
        self.vss = flat.texts(LABEL_LAYERS).with_text(VSS, False)

    def around(self, device):
        """(hole area, ring polygon, hole) of every ring whose hole holds the device, innermost first."""
        result = []
        for polygon in self.polygons:
            for index in range(polygon.holes()):
                hole = kdb.SimplePolygon(list(polygon.each_point_hole(index)), True)
                if (device.outline - kdb.Region(kdb.Polygon(hole))).is_empty():
                    result.append((hole.area(), polygon, hole))
        return sorted(result, key=lambda item: item[0])

    def sharing(self, device, hole):
        """Boxes of the other devices inside the same hole."""
        inside = kdb.Region(kdb.Polygon(hole))
        return [other.box for other in self.devices if other is not device
                and other.box.inside(hole.bbox()) and (other.outline - inside).is_empty()]

    def problems(self, device, polygon, hole, limits):
        dbu = self.flat.dbu
        ring = kdb.Region(polygon)
        found = []
        cuts = self.contacts.inside(ring)
        metal = self.metal1.interacting(cuts)
        if cuts.is_empty():
            found.append("its ptap ring has no contacts")
        elif metal.is_empty():
            found.append("its ptap ring has no Metal1 over its contacts")
        elif metal.interacting(self.vss).is_empty():
            found.append(f"its ptap ring is not tied to {VSS} on Metal1")
        width = _min_width(ring)
        width_um = (width or 0) * dbu
        if width is not None and width < round(limits["width_um"] / dbu):
            found.append(f"ring {width_um:.3f} um wide, under width_um {limits['width_um']:g} um")
        limit = round(limits["clearance_max_um"] / dbu)
        gaps = _side_gaps(device.box, hole, self.sharing(device, hole))
        for side, gap, what in gaps:
            if gap > limit + 1e-6:
                bound = "ring inner edge" if what == "ring" else "next device"
                found.append(f"{bound} {gap * dbu:.3f} um from the device's {side} side, "
                             f"over clearance_max_um {limits['clearance_max_um']:g} um")
        gap_um = max(gap for _, gap, _ in gaps) * dbu
        return found, width_um, gap_um


def judge(device, rings, limits):
    around = rings.around(device)
    if not around:
        return Verdict(False, f"FAIL: {NO_RING} (no closed ptap ring around it)")
    judged = []
    for _, polygon, hole in around:
        found, width_um, gap_um = rings.problems(device, polygon, hole, limits)
        if not found:
            return Verdict(True, f"PASS: ptap ring {width_um:.3f} um wide, inner edge {gap_um:.3f} um away, "
                                 f"tied to {VSS}")
        judged.append(found)
    contacted = [found for found in judged if "its ptap ring has no contacts" not in found]
    if not contacted:
        return Verdict(False, f"FAIL: {NO_RING} (the closed ptap ring around it has no contacts)")
    return Verdict(False, "FAIL: " + "; ".join(contacted[0]))


def check_file(path, limits):
    """Lines for one GDS and its count of failed devices; raises gds.GdsError."""
    layout, top = gds.read(path)
    flat = Flat(layout, top)
    devices = find_devices(flat)
    name = Path(path).name
    if not devices:
        return [f"{name}: no npn13G2 or MOS device"], 0
    rings = Rings(flat, devices)
    lines, failed = [], 0
    for device in devices:
        verdict = judge(device, rings, limits)
        center = device.box.center()
        lines.append(f"{name}: {device.kind} at ({center.x * flat.dbu:.3f}, {center.y * flat.dbu:.3f}) um: "
                     f"{verdict.text}")
        failed += not verdict.ok
    return lines, failed


def gds_files(paths):
    """The GDS files named or held by the paths, and the errors for those that are missing or empty."""
    files, errors = [], []
    for path in map(Path, paths):
        if path.is_dir():
            held = sorted(path.glob("*.gds"))
            if not held:
                errors.append(f"{path}: no GDS file in this folder")
            files += held
        elif path.exists():
            files.append(path)
        else:
            errors.append(f"{path}: no such GDS file")
    return files, errors


def run(paths, design_path=design.DESIGN_FILE, out=sys.stdout):
    """Prints the report; returns the exit code."""
    try:
        limits = design.guard_ring(design.load(design_path))
    except design.ParameterError as error:
        print(f"{design_path}: {error}", file=out)
        print("guard rings: FAIL (no limits)", file=out)
        return 2
    if not paths:
        print("no GDS file or folder given", file=out)
        print("guard rings: FAIL (no GDS)", file=out)
        return 2
    files, errors = gds_files(paths)
    failed = 0
    for path in files:
        try:
            lines, count = check_file(path, limits)
        except gds.GdsError as error:
            errors.append(str(error))
            continue
        failed += count
        for line in lines:
            print(line, file=out)
    for error in errors:
        print(error, file=out)
    if failed or errors:
        unread = f", {len(errors)} GDS not read" if errors else ""
        print(f"guard rings: FAIL ({failed} device{'s' if failed != 1 else ''}{unread})", file=out)
        return 1
    print("guard rings: PASS", file=out)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m saulen.checks.guard_ring",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("paths", nargs="*", help="GDS files, or folders whose *.gds are all read")
    parser.add_argument("--design", default=str(design.DESIGN_FILE), help="design file with [guard_ring]")
    args = parser.parse_args(argv)
    return run(args.paths, args.design)


if __name__ == "__main__":
    sys.exit(main())
