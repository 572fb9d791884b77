"""NMOS current mirror, 1:K, in one interdigitated row with end dummies, in a ptap ring."""

from .. import design, mos
from ..tcl import Rect, Script
from . import guard_ring

DIODE = mos.Unit("IREF", "IREF", "VSS")
OUTPUT = mos.Unit("IREF", "IOUT", "VSS")
DUMMY = mos.Unit("VSS", "VSS", "VSS")
TRACK_ORDER = ("VSS", "IOUT", "IREF")
LABEL_LENGTH = 2.0


def pattern(diode_units, output_units):
    """Diode (D) and output (O) units along the row, symmetric, the diodes in the middle."""
    if output_units % 2:
        raise ValueError(f"{output_units} output units cannot sit evenly on both sides of the diode")
    side = ["O"] * (output_units // 2)
    return side + ["D"] * diode_units + side


def units(params):
    roles = pattern(params["diode_units"], params["output_units"])
    return [DUMMY] + [DIODE if role == "D" else OUTPUT for role in roles] + [DUMMY]


def build(params, ring):
    """Returns the Magic script for bias_mirror."""
    script = Script("bias_mirror")
    script.begin()

    row = mos.draw_row(script, mos.NMOS, units(params), params["unit_width_um"], params["unit_length_um"],
                       params["unit_fingers"], name="M", order=TRACK_ORDER)

    # ring, with the VSS tracks tied to it at both ends
    inner = mos.ring_inner(row)
    clearance = guard_ring.clearance(row.devices, inner)
    if clearance > ring["clearance_max_um"]:
        raise design.ParameterError("guard_ring.clearance_max_um", ring["clearance_max_um"],
                                    f"at least {clearance:.2f} um, how far a side of a bias_mirror unit sits "
                                    f"from the ring or the next unit")
    mos.tie_to_ring(script, row, "VSS", inner)
    outer = guard_ring.draw(script, inner, ring["width_um"])

    # ports on the source and drain tracks, over the diodes
    middle = (row.devices[0].x0 + row.devices[-1].x1) / 2
    labels = {net: Rect(middle - LABEL_LENGTH / 2, row.below[net].y0, middle + LABEL_LENGTH / 2, row.below[net].y1)
              for net in ("IREF", "IOUT")}
    script.regions.update(IREF=row.below["IREF"], IOUT=row.below["IOUT"], ring=outer, inner=inner,
                          units=row.devices, clearance=clearance)
    script.label("IREF", "metal3", labels["IREF"], port=1, direction="input")
    script.label("IOUT", "metal3", labels["IOUT"], port=2, direction="output")
    script.label("VSS", "metal1", guard_ring.label_rect(outer, ring["width_um"]), port=3)
    return script
