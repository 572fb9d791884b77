"""Distributed termination: the fingers at their pitch, tapped on TopMetal2, returned to a VTERM bus."""

from .. import design
from ..tcl import Rect, Script
from . import finger_resistor, guard_ring

BUS_GAP = 3.0         # SUPPLY plates to the VTERM bus, bridged by one strap per finger
BRIDGE_HEIGHT = 2.0   # Metal1 between neighbouring rings, so VSS is one net in the cell
LEAST_RING_GAP = 0.5


def port_finger(fingers):
    """The finger whose return is the VTERM port, counted from T1 at zero."""
    return (fingers - 1) // 2


def build(params, ring, finger_gds):
    """Returns the Magic script for termination; finger_gds is the built finger_resistor."""
    shapes = finger_resistor.geometry(params, ring["width_um"])
    pitch = params["finger_pitch_um"]
    gap = pitch - shapes["ring"].width
    if gap < LEAST_RING_GAP:
        raise design.ParameterError("termination.finger_pitch_um", pitch,
                                    f"at least {shapes['ring'].width + LEAST_RING_GAP:.2f} um, so that the "
                                    f"finger rings ({shapes['ring'].width:.2f} um wide) do not overlap")

    if not finger_gds.is_file():
        raise design.ParameterError("finger_resistor layout", str(finger_gds), "a built GDS (make layouts)")

    script = Script("termination")
    script.read_gds(finger_gds)
    script.begin()

    fingers = params["fingers"]
    for index in range(fingers):
        script.place("finger_resistor", f"F{index + 1}", index * pitch, 0)

    # VTERM bus under the SUPPLY plates
    supply = shapes["SUPPLY"]
    last = supply.shift((fingers - 1) * pitch, 0)
    bus = Rect(supply.x0, supply.y0 - BUS_GAP - params["vterm_bus_width_um"], last.x1, supply.y0 - BUS_GAP)
    script.paint("metal7", bus)
    for index in range(fingers):
        plate = supply.shift(index * pitch, 0)
        script.paint("metal7", Rect(plate.x0, bus.y1 - 0.5, plate.x1, plate.y0 + 0.5))

    # ring to ring
    rings = shapes["ring"]
    middle = (rings.y0 + rings.y1) / 2
    for index in range(fingers - 1):
        left = rings.x1 + index * pitch
        script.paint("metal1", Rect(left - 0.5, middle - BRIDGE_HEIGHT / 2, left + gap + 0.5,
                                    middle + BRIDGE_HEIGHT / 2))

    # VTERM is taken under a middle finger, so the bus splits the current both ways
    taps = [shapes["LINE"].shift(index * pitch, 0) for index in range(fingers)]
    centre = port_finger(fingers) * pitch
    script.regions.update({f"T{index + 1}": tap for index, tap in enumerate(taps)}, VTERM=bus)

    for index, tap in enumerate(taps):
        script.label(f"T{index + 1}", "metal7", tap.grow(-1.0), port=index + 1)
    script.label("VTERM", "metal7", Rect(centre - 1.0, bus.y0 + 1.0, centre + 1.0, bus.y1 - 1.0), port=fingers + 1)
    script.label("VSS", "metal1", guard_ring.label_rect(rings, ring["width_um"]), port=fingers + 2)
    return script
