"""One rppd termination finger with via stacks from both heads up to TopMetal2, in a ptap ring."""

from ..tcl import Rect, Script
from . import guard_ring

HEAD_METAL2 = 0.4275       # head Metal2 reaches this far beyond the body
HEAD_METAL2_INSET = 0.07   # and stops this far inside the finger's width
PSD_BEYOND_BODY = 0.61     # the generator's pSD beyond the body's end
PSD_BEYOND_SIDE = 0.18
PLATE_GAP = 0.6            # body end to stack plate, clear of the poly head and pSD
STACK_HEIGHT = 4.0
RING_MARGIN = 0.8


def geometry(params, ring_width):
    """Stack plates and ring of a finger centred on its body, from the design values alone."""
    half_width = params["finger_width_um"] / 2
    half_length = params["finger_length_um"] / 2
    plate_x0, plate_x1 = -half_width + HEAD_METAL2_INSET, half_width - HEAD_METAL2_INSET
    line = Rect(plate_x0, half_length + PLATE_GAP, plate_x1, half_length + PLATE_GAP + STACK_HEIGHT)
    supply = Rect(plate_x0, -half_length - PLATE_GAP - STACK_HEIGHT, plate_x1, -half_length - PLATE_GAP)
    psd = Rect(-half_width - PSD_BEYOND_SIDE, -half_length - PSD_BEYOND_BODY,
               half_width + PSD_BEYOND_SIDE, half_length + PSD_BEYOND_BODY)
    inner = psd.union(line).union(supply).grow(RING_MARGIN)
    return {"LINE": line, "SUPPLY": supply, "inner": inner, "ring": inner.grow(ring_width)}


def build(params, ring):
    """Returns the Magic script for finger_resistor."""
    shapes = geometry(params, ring["width_um"])
    half_length = params["finger_length_um"] / 2
    script = Script("finger_resistor")
    script.begin()

    script.gencell("rppd", "R1", 0, 0, w=params["finger_width_um"], l=params["finger_length_um"],
                   m=1, nx=1, bar=0, guard=0)

    # heads out to their plates on Metal2, then up to TopMetal2
    for name, head_edge in (("LINE", half_length + HEAD_METAL2 - 0.1), ("SUPPLY", -half_length - HEAD_METAL2 + 0.1)):
        plate = shapes[name]
        reach = Rect(plate.x0, min(head_edge, plate.y0), plate.x1, max(head_edge, plate.y1))
        script.paint("metal2", reach)
        script.stack(plate, 6, bottom=1)

    outer = guard_ring.draw(script, shapes["inner"], ring["width_um"])
    script.regions.update(LINE=shapes["LINE"], SUPPLY=shapes["SUPPLY"], ring=outer)

    script.label("LINE", "metal7", shapes["LINE"].grow(-1.0), port=1)
    script.label("SUPPLY", "metal7", shapes["SUPPLY"].grow(-1.0), port=2)
    script.label("VSS", "metal1", guard_ring.label_rect(outer, ring["width_um"]), port=3)
    return script
