"""One rppd termination finger with a via stack on each head up to a TopMetal2 plate, in a ptap ring."""

from ..tcl import Rect, Script
from . import guard_ring

# generator's head, measured from the body's end
HEAD_METAL2 = (0.055, 0.425)
HEAD_METAL2_INSET = 0.07       # from the body's sides
PSD_BEYOND_BODY = 0.61
PSD_BEYOND_SIDE = 0.18

# stack over the head, measured from the body's end
LOWER_TOP = 0.475              # Metal2 to Metal4, one row of Via2 to Via4
METAL5_TOP = 0.675             # one row of TopVia1
TOPVIA1_INSET = 0.32           # keeps TopMetal1 within the head's width
TOPMETAL1 = (-0.4, 1.5)
TOPVIA2_CUTS = 2
PLATE_HALF_WIDTH = 3.5
PLATE_TOP = 2.6
RING_MARGIN = 0.8


def _head(half_width, end, sign, low, high, inset=0.0):
    """A band across the head from low to high beyond the body's end, mirrored for the bottom head."""
    near, far = end + low, end + high
    y0, y1 = (near, far) if sign > 0 else (-far, -near)
    return Rect(-half_width + inset, y0, half_width - inset, y1)


def stack_shapes(params, sign):
    """Layers of one head's stack: the top head for sign 1, the bottom one for -1."""
    half = params["finger_width_um"] / 2 - HEAD_METAL2_INSET
    end = params["finger_length_um"] / 2
    topvia2 = TOPVIA2_CUTS * 0.9 + (TOPVIA2_CUTS - 1) * 1.06 + 2 * 0.5
    return {
        "lower": _head(half, end, sign, HEAD_METAL2[0], LOWER_TOP),
        "metal5": _head(half, end, sign, HEAD_METAL2[0], METAL5_TOP),
        "topvia1": _head(half, end, sign, HEAD_METAL2[0], METAL5_TOP, TOPVIA1_INSET),
        "topmetal1": _head(half, end, sign, *TOPMETAL1),
        "topvia2": _head(topvia2 / 2, end, sign, *TOPMETAL1),
        "plate": _head(PLATE_HALF_WIDTH, end, sign, TOPMETAL1[0], PLATE_TOP),
    }


def geometry(params, ring_width):
    """Stack plates and ring of a finger centred on its body, from the design values alone."""
    half_width = params["finger_width_um"] / 2
    half_length = params["finger_length_um"] / 2
    line = stack_shapes(params, 1)
    supply = stack_shapes(params, -1)
    psd = Rect(-half_width - PSD_BEYOND_SIDE, -half_length - PSD_BEYOND_BODY,
               half_width + PSD_BEYOND_SIDE, half_length + PSD_BEYOND_BODY)
    inner = psd
    for shapes in (line, supply):
        for rect in shapes.values():
            inner = inner.union(rect)
    inner = inner.grow(RING_MARGIN)
    return {"LINE": line["plate"], "SUPPLY": supply["plate"], "inner": inner, "ring": inner.grow(ring_width)}


def build(params, ring):
    """Returns the Magic script for finger_resistor."""
    shapes = geometry(params, ring["width_um"])
    script = Script("finger_resistor")
    script.begin()

    script.gencell("rppd", "R1", 0, 0, w=params["finger_width_um"], l=params["finger_length_um"],
                   m=1, nx=1, bar=0, guard=0)

    # head stacks
    # Every level spans the head's width, so no metal below TopMetal1 carries the finger's
    # current along the head. The generator draws the Via1 row.
    for sign in (1, -1):
        stack = stack_shapes(params, sign)
        for layer in ("metal2", "metal3", "metal4"):
            script.paint(layer, stack["lower"])
        script.paint("metal5", stack["metal5"])
        for layer in ("via2", "via3", "via4"):
            script.paint(layer, stack["lower"].grow(-0.1))
        script.paint("metal6", stack["topmetal1"])
        script.paint("via5", stack["topvia1"])
        script.paint("metal7", stack["plate"])
        script.paint("via6", stack["topvia2"])

    outer = guard_ring.draw(script, shapes["inner"], ring["width_um"])
    script.regions.update(LINE=shapes["LINE"], SUPPLY=shapes["SUPPLY"], ring=outer)

    script.label("LINE", "metal7", shapes["LINE"].grow(-1.0), port=1)
    script.label("SUPPLY", "metal7", shapes["SUPPLY"].grow(-1.0), port=2)
    script.label("VSS", "metal1", guard_ring.label_rect(outer, ring["width_um"]), port=3)
    return script
