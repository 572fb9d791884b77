"""Layout of driver40_core."""

import math

from .. import design, devices, gds
from . import bias_generator
from ..tcl import Rect, Script, snap

# rows, from the input lane up (um; cell origins at y = 0)
INPUT_LINE_Y = -22.0      # centre of the input line, just under the cells
TRACK_TOP = -52.0         # centre of the CAS1 track, under the input plane; the others step down
TRACK_PITCH = 6.0
TRACK_WIDTH = 2.0
OUTPUT_PLANE_Y = 40.1     # bottom of the output lane's plane, on the cells' rings
OUTPUT_TAP_Y = 54.0       # OUT and T stubs reach this far into the output lane
STUB = 4.0                # width of the OUT and T stubs; every fF at a tap costs bandwidth
TAP_LABEL = 4.0
PLANE_MARGIN = 20.0
JUNCTION = 4.0            # side of a Metal3 to Metal4 junction; Magic cuts no via into a smaller one
BRIDGE_X = (35.0, 55.0)   # Metal1 from the cell's ring to both planes
GENERATOR_GAP = 110.0     # INEND to the bias generator's pads
GENERATOR_Y = -157.0      # bias generator origin, so that its top stays under the output plane
RISER_PITCH = 7.0         # CAS risers beside the bias generator
TERMINATION_Y = 24.2      # termination origin, its ring top level with the cells'

PLANE_STRIP = 28.0        # Metal1 wider than 30 um needs slits, so the planes are strips along the lines
PLANE_SLIT = 2.0
GROUND_BUS = 58.0         # Metal1 and TopMetal1 beyond the output lane; the cells' 80 mA return along it

# VBB parts, from the input line down
DAMPING_DROP = 90.0       # input line to the VBB damping resistor's centre
LOAD_OFFSET = 15.0        # VBB trunk to the load resistor, under the TopMetal2 from the generator's VBB pad
LOAD_DROP = 20.0          # generator's VBB pad to the load resistor's centre
FEED = 3.0                # Metal5 from the pad to the load
RETURN = 6.0              # extra width of the load's Metal1 return

# decoupling banks
CAP_PITCH_GAP = 6.0
BAR = 6.0
TAB_INSET = 10.0
RPPD_HEAD_INSET = 0.07
HEAD_START = 0.1          # head Metal1 and Metal2 start this far past the body's end


def _resistor(script, name, x, y, width, length):
    """rppd with its length along y; returns the top and bottom head strips (Metal1 and Metal2)."""
    script.gencell("rppd", name, x, y, w=width, l=length, m=1, nx=1, bar=0, guard=0)
    half = width / 2 - RPPD_HEAD_INSET
    top = Rect(x - half, y + length / 2 + HEAD_START, x + half, y + length / 2 + HEAD_START + 0.3)
    bottom = Rect(x - half, y - length / 2 - HEAD_START - 0.3, x + half, y - length / 2 - HEAD_START)
    return top, bottom


def _plane(script, rect, joints, layer="metal1"):
    """Strips along x filling rect, with slits between them, joined at each x in joints."""
    count = math.ceil((rect.height + PLANE_SLIT) / (PLANE_STRIP + PLANE_SLIT) - 1e-9)
    strip = (rect.height - (count - 1) * PLANE_SLIT) / count
    strips = []
    for index in range(count):
        y0 = snap(rect.y0 + index * (strip + PLANE_SLIT))
        y1 = rect.y1 if index == count - 1 else snap(y0 + strip)
        strips.append(Rect(rect.x0, y0, rect.x1, y1))
        script.paint(layer, strips[-1])
    for x0, x1 in joints:
        script.paint(layer, Rect(x0, rect.y0, x1, rect.y1))
    return strips


def _bank(script, name, cap_cell, side, count, x0, y0):
    """A row of cmim at one pitch, each PCell's MIM starting at its origin: top plates joined by a
    TopMetal1 bar above, bottom plates by a Metal5 bar below. Returns both bars."""
    pitch = side + CAP_PITCH_GAP
    for index in range(count):
        script.place(cap_cell, f"{name}{index + 1}", x0 + index * pitch, y0)
        left = x0 + index * pitch
        script.paint("metal6", Rect(left + TAB_INSET, y0 + side - 1.0, left + side - TAB_INSET, y0 + side + 2.5))
    right = x0 + (count - 1) * pitch + side
    top = Rect(x0, y0 + side + 2.0, right, y0 + side + 2.0 + BAR)
    bottom = Rect(x0 - 0.6, y0 - 0.6 - BAR, right + 0.6, y0)
    script.paint("metal6", top)
    script.paint("metal5", bottom)
    return top, bottom


def build(params, cell_gds, termination_gds, generator_gds, folder):
    """Returns the Magic script for driver40_core; the three GDS are the built cells it places."""
    for name, path in (("gain_cell", cell_gds), ("termination", termination_gds),
                       ("bias_generator", generator_gds)):
        if not path.is_file():
            raise design.ParameterError(f"{name} layout", str(path), "a built GDS (make layouts)")
    # the cell's outline rather than its ring, so that a cell drawn without its ring still places
    cell = gds.ports(cell_gds, ("IN", "OUT"))
    outline = gds.bounds(cell_gds)
    term = gds.ports(termination_gds)
    generator = gds.ports(generator_gds)
    line = params["line"]
    cells = params["cells"]
    pitch = line["input_segment_um"]

    vbb_cap, vbb_path = devices.pcell_gds("cmim", {"w": f"{params['vbb_cap_side_um']}u",
                                                   "l": f"{params['vbb_cap_side_um']}u"}, folder)
    vterm_cap, vterm_path = devices.pcell_gds("cmim", {"w": f"{params['vterm_cap_side_um']}u",
                                                       "l": f"{params['vterm_cap_side_um']}u"}, folder)

    script = Script("driver40_core")
    for path in (cell_gds, termination_gds, generator_gds, vbb_path, vterm_path):
        script.read_gds(path)
    script.begin()
    order = ([f"IN{index + 1}" for index in range(cells)] + [f"OUT{index + 1}" for index in range(cells)] +
             [f"T{index + 1}" for index in range(line["fingers"])] +
             ["INEND", "VCC", "VTERM", "IREF", "VSS"])

    def port(name, layer, rect):
        script.label(name, layer, rect, port=order.index(name) + 1)

    # gain cells
    origins = [snap(index * pitch) for index in range(cells)]
    in_tap, out_tap = cell["IN"][1], cell["OUT"][1]
    # the CAS stack's Metal4 under its label; its TopMetal1 is one shape with the cap
    _, cas_x, cas_y = gds.labels(cell_gds)["CAS"]
    cas_tap = gds.shape_at(cell_gds, gds.LAYERS["Metal4"][0], cas_x, cas_y)
    for index, x in enumerate(origins):
        script.place("gain_cell", f"XC{index + 1}", x, 0.0)

    # input taps: TopMetal2 stubs down to the input line
    line_low = INPUT_LINE_Y - TAP_LABEL / 2
    for index, x in enumerate(origins):
        stub = Rect(x + in_tap.x0, line_low, x + in_tap.x1, in_tap.y1)
        script.paint("metal7", stub)
        port(f"IN{index + 1}", "metal7", Rect(stub.x0, line_low, stub.x1, line_low + TAP_LABEL).grow(-0.5))

    # output taps: TopMetal2 stubs up into the output lane
    out_centre = (out_tap.x0 + out_tap.x1) / 2
    for index, x in enumerate(origins):
        stub = Rect(x + out_centre - STUB / 2, out_tap.y0, x + out_centre + STUB / 2, OUTPUT_TAP_Y)
        script.paint("metal7", stub)
        port(f"OUT{index + 1}", "metal7", Rect(stub.x0, OUTPUT_TAP_Y - TAP_LABEL, stub.x1, OUTPUT_TAP_Y).grow(-0.5))

    # termination, mirrored so that T1 faces the first cell, half an output pitch before OUT1
    term_x = snap(origins[0] + out_centre - pitch / 2)
    script.place("termination", "XT", term_x, TERMINATION_Y, orient="h")

    def mirrored(rect):
        return Rect(term_x - rect.x1, TERMINATION_Y + rect.y0, term_x - rect.x0, TERMINATION_Y + rect.y1)

    for index in range(line["fingers"]):
        plate = mirrored(term[f"T{index + 1}"][1])
        middle = (plate.x0 + plate.x1) / 2
        stub = Rect(middle - STUB / 2, plate.y0, middle + STUB / 2, OUTPUT_TAP_Y)
        script.paint("metal7", stub)
        port(f"T{index + 1}", "metal7", Rect(stub.x0, OUTPUT_TAP_Y - TAP_LABEL, stub.x1, OUTPUT_TAP_Y).grow(-0.5))
    term_ring = mirrored(term["VSS"][1])
    bus = mirrored(term["VTERM"][1])

    # input line's end, its resistor to VBB, and the bias generator beyond
    in_centre = (in_tap.x0 + in_tap.x1) / 2
    inend_x = origins[-1] + in_centre + pitch / 2
    inend = Rect(inend_x - 4.0, INPUT_LINE_Y - 3.0, inend_x + 4.0, INPUT_LINE_Y + 3.0)
    script.paint("metal7", inend)
    port("INEND", "metal7", inend.grow(-1.0))

    rin_x = snap(inend.x1 + 16.0)
    rin_top, rin_bottom = _resistor(script, "RIN", rin_x, INPUT_LINE_Y, params["input_termination_width_um"],
                                    params["input_termination_length_um"])
    join = Rect(rin_top.x0, INPUT_LINE_Y + 3.0, rin_top.x1, INPUT_LINE_Y + 9.0)
    script.paint("metal2", Rect(rin_top.x0, rin_top.y0, rin_top.x1, join.y1))
    script.stack(join, 6, bottom=1)
    script.paint("metal7", Rect(inend.x0, inend.y1 - 0.5, join.x1, join.y1))

    # bias generator, mirrored, its pads facing the cells
    generator_left = snap(inend.x1 + GENERATOR_GAP)
    generator_x = snap(generator_left + generator["VBB"][1].x1)

    def placed(rect):
        return Rect(generator_x - rect.x1, GENERATOR_Y + rect.y0, generator_x - rect.x0, GENERATOR_Y + rect.y1)

    script.place("bias_generator", "XB", generator_x, GENERATOR_Y, orient="h")

    # VBB trunk on Metal2 beside the resistors, from the top of the generator's pad
    trunk_x = snap(rin_top.x1 + 10.0)
    vbb_port = placed(generator["VBB"][1])
    vbb_pad = Rect(vbb_port.x0, vbb_port.y1 - bias_generator.PAD, vbb_port.x1, vbb_port.y1)
    vbb_stack = Rect(trunk_x, vbb_pad.y0, trunk_x + 10.0, vbb_pad.y1)
    script.paint("metal7", Rect(vbb_stack.x0, vbb_pad.y0, vbb_pad.x1, vbb_pad.y1))
    script.stack(vbb_stack, 6, bottom=1)
    script.paint("metal2", Rect(rin_bottom.x0, INPUT_LINE_Y - 9.0, rin_bottom.x1, rin_bottom.y1))
    script.paint("metal2", Rect(rin_bottom.x0, INPUT_LINE_Y - 9.0, trunk_x + 10.0, INPUT_LINE_Y - 5.0))

    # input plane, with a Metal1 return from the VBB bank
    lane = params["input_lane_um"]
    plane_in = Rect(origins[0] + in_tap.x0 - pitch / 2 - PLANE_MARGIN, outline.y0 + 0.4 - lane,
                    inend.x1 + 4.0, outline.y0 + 0.4)
    joints = [(x + BRIDGE_X[0], x + BRIDGE_X[1]) for x in origins]
    _plane(script, plane_in, joints)

    # VBB decoupling: damping resistor, then a row of caps to VSS
    side = params["vbb_cap_side_um"]
    count = params["vbb_caps"]
    width = count * side + (count - 1) * CAP_PITCH_GAP
    damping_y = snap(INPUT_LINE_Y - DAMPING_DROP)
    damping_x = snap(trunk_x - params["vbb_damping_width_um"] / 2 - 12.0)
    damp_top, damp_bottom = _resistor(script, "RVB", damping_x, damping_y, params["vbb_damping_width_um"],
                                      params["vbb_damping_length_um"])
    script.paint("metal2", Rect(trunk_x, min(damping_y, vbb_pad.y0), trunk_x + 10.0, INPUT_LINE_Y - 5.0))
    script.paint("metal2", Rect(damp_top.x0, damp_top.y0, damp_top.x1, damp_top.y1 + 3.0))
    script.paint("metal2", Rect(damp_top.x0, damp_top.y1 + 1.0, trunk_x + 10.0, damp_top.y1 + 3.0))
    bank_x = snap(damping_x + params["vbb_damping_width_um"] / 2 - width)
    bank_y = snap(damp_bottom.y0 - 12.0 - BAR - 2.0 - side)
    top_bar, bottom_bar = _bank(script, "CVB", vbb_cap, side, count, bank_x, bank_y)
    drop = Rect(damp_bottom.x0, top_bar.y0, damp_bottom.x1, top_bar.y1)
    script.paint("metal2", Rect(damp_bottom.x0, top_bar.y1 - 1.0, damp_bottom.x1, damp_bottom.y1))
    script.stack(drop, 5, bottom=1)
    script.stack(Rect(bottom_bar.x0 + 0.6, bottom_bar.y0, bottom_bar.x1 - 0.6, bottom_bar.y1 - 1.0), 4)
    spine = Rect(bottom_bar.x0 + 0.6, bottom_bar.y0, bottom_bar.x0 + 10.6, plane_in.y0 + 1.0)
    script.paint("metal1", spine)

    # The VBB load hangs from the pad's Metal5, below the TopMetal2 that the replica senses and RIN's
    # trunk leaves from, so that its 2.9 mA flows in neither. It returns to VSS at the bank's bottom bar.
    load_x = snap(trunk_x + LOAD_OFFSET)
    load_y = snap(vbb_pad.y0 - LOAD_DROP)
    load_top, load_bottom = _resistor(script, "RLOAD", load_x, load_y, params["vbb_load_width_um"],
                                      params["vbb_load_length_um"])
    feed = Rect(load_x - JUNCTION / 2, vbb_pad.y0, vbb_pad.x0 + 1.0, vbb_pad.y0 + FEED)
    script.paint("metal5", feed)
    landing = Rect(load_x - JUNCTION / 2, load_top.y1 + 1.0, load_x + JUNCTION / 2, load_top.y1 + 1.0 + JUNCTION)
    script.paint("metal5", Rect(landing.x0, landing.y0, landing.x1, feed.y1))
    script.stack(landing, 4, bottom=1)
    script.paint("metal2", Rect(load_top.x0, load_top.y0, load_top.x1, landing.y1))
    script.paint("metal1", Rect(load_bottom.x0 - RETURN, bottom_bar.y0, load_bottom.x1, load_bottom.y1))
    script.paint("metal1", Rect(bottom_bar.x1 - 10.0, bottom_bar.y0, load_bottom.x1, bottom_bar.y1 - 1.0))

    # CAS: Metal3 tracks under the cells, Metal4 risers into each cell and up to the generator's pads
    cas_pads = [placed(generator[f"CAS{index + 1}"][1]) for index in range(cells)]
    riser_right = snap(cas_pads[0].x0 - 4.0)
    for index in range(cells):
        track_y = TRACK_TOP - index * TRACK_PITCH
        riser_x = riser_right - JUNCTION - index * RISER_PITCH
        track = Rect(origins[index] + cas_tap.x0, track_y - TRACK_WIDTH / 2, riser_x + JUNCTION,
                     track_y + TRACK_WIDTH / 2)
        script.paint("metal3", track)

        # into the cell's CAS stack, labelled there so that the extracted net is rooted at the cell
        script.paint("metal4", Rect(track.x0, track_y, track.x0 + JUNCTION, cas_tap.y1))
        script.label(f"CAS{index + 1}", "metal4", Rect(track.x0 + 1.0, cas_tap.y0 + 1.0, track.x0 + JUNCTION - 1.0,
                                                          cas_tap.y1 - 1.0))
        script.stack(Rect(track.x0, track_y - JUNCTION / 2, track.x0 + JUNCTION, track_y + JUNCTION / 2), 3, bottom=2)

        # up or down to the pad, then TopMetal2 across
        pad = cas_pads[index]
        script.paint("metal4", Rect(riser_x, min(pad.y0, track_y), riser_x + JUNCTION, max(pad.y1, track_y)))
        script.stack(Rect(riser_x, track_y - JUNCTION / 2, riser_x + JUNCTION, track_y + JUNCTION / 2), 3, bottom=2)
        script.stack(Rect(riser_x, pad.y0, riser_x + JUNCTION, pad.y1), 6, bottom=3)
        script.paint("metal7", Rect(riser_x, pad.y0, pad.x1, pad.y1))

    # supply and reference ports below the generator
    for name in ("VCC", "IREF"):
        pad = placed(generator[name][1])
        stub = Rect(pad.x0, pad.y0 - 14.0, pad.x1, pad.y1)
        script.paint("metal7", stub)
        port(name, "metal7", Rect(stub.x0, stub.y0, stub.x1, stub.y0 + TAP_LABEL).grow(-0.5))

    # output plane over the termination, the cells and the generator
    output_lane = Rect(term_x - term["T6"][1].x1 - PLANE_MARGIN - 2.0, OUTPUT_PLANE_Y,
                       max(origins[-1] + out_centre + pitch / 2 + PLANE_MARGIN, generator_x + 4.0),
                       OUTPUT_PLANE_Y + params["output_lane_um"])
    generator_ring = placed(generator["VSS"][1])
    joints.append((generator_ring.x0, generator_ring.x0 + BRIDGE_X[1] - BRIDGE_X[0]))
    ground = Rect(output_lane.x0, output_lane.y0, output_lane.x1, output_lane.y1 + PLANE_SLIT + GROUND_BUS)
    _plane(script, ground, joints)

    # ground bus beyond the lane: TopMetal1 strips over the Metal1 ones, stacked at every joint
    ground_bus = Rect(output_lane.x0, output_lane.y1 + PLANE_SLIT, output_lane.x1, ground.y1)
    for strip in _plane(script, ground_bus, joints, "metal6"):
        for x0, x1 in joints:
            script.stack(Rect(x0, strip.y0, x1, strip.y1), 5)
    middle = joints[len(origins) // 2 - 1]
    port("VSS", "metal6", Rect(middle[0] + 2.0, ground_bus.y1 - 12.0, middle[1] - 2.0, ground_bus.y1 - 2.0))

    # rings to the planes
    for x in origins:
        script.paint("metal1", Rect(x + BRIDGE_X[0], plane_in.y1 - 1.0, x + BRIDGE_X[1], outline.y0 + 0.5))
        script.paint("metal1", Rect(x + BRIDGE_X[0], outline.y1 - 0.5, x + BRIDGE_X[1], OUTPUT_PLANE_Y + 1.0))
    script.paint("metal1", Rect(term_ring.x0 + 40.0, term_ring.y1 - 0.5, term_ring.x0 + 70.0,
                                OUTPUT_PLANE_Y + 1.0))
    script.paint("metal1", Rect(generator_ring.x0, generator_ring.y1 - 0.5, generator_ring.x1,
                                OUTPUT_PLANE_Y + 1.0))

    # VTERM decoupling left of the termination: two rows in series with the damping resistor between
    side = params["vterm_cap_side_um"]
    count = params["vterm_caps"]
    width = count * side + (count - 1) * CAP_PITCH_GAP
    bank_right = snap(output_lane.x0 + 8.0)
    bank_x = snap(bank_right - width)
    upper_y = snap(bus.y1 + 18.0 - side - BAR)
    upper_top, upper_bottom = _bank(script, "CTA", vterm_cap, side, count, bank_x, upper_y)
    damping_x = snap(bank_x + width / 2)
    damping_y = snap(upper_bottom.y0 - 12.0)
    damp_top, damp_bottom = _resistor(script, "RVT", damping_x, damping_y, params["vterm_damping_width_um"],
                                      params["vterm_damping_length_um"])
    lower_y = snap(damping_y - 12.0 - BAR - 2.0 - side)
    lower_top, lower_bottom = _bank(script, "CTB", vterm_cap, side, count, bank_x, lower_y)
    script.paint("metal2", Rect(damp_top.x0, damp_top.y0, damp_top.x1, upper_bottom.y0 + 1.0))
    script.stack(Rect(damp_top.x0, upper_bottom.y0 - 3.0, damp_top.x1, upper_bottom.y0 + 1.0), 4, bottom=1)
    script.paint("metal2", Rect(damp_bottom.x0, lower_top.y1 - 1.0, damp_bottom.x1, damp_bottom.y1))
    script.stack(Rect(damp_bottom.x0, lower_top.y0, damp_bottom.x1, lower_top.y1), 5, bottom=1)

    # bleeders left of the bank, one across each level
    bleeder_x = snap(bank_x - 8.0)
    for name, top, bottom in (("RBA", upper_top, upper_bottom), ("RBB", lower_top, lower_bottom)):
        centre = snap((top.y0 + bottom.y1) / 2)
        head_top, head_bottom = _resistor(script, name, bleeder_x, centre, params["vterm_bleeder_width_um"],
                                          params["vterm_bleeder_length_um"])
        upper = Rect(bleeder_x - 4.0, top.y0, bleeder_x + 4.0, top.y1)
        lower = Rect(bleeder_x - 4.0, bottom.y0, bleeder_x + 4.0, bottom.y0 + BAR)
        script.paint("metal2", Rect(head_top.x0, head_top.y0, head_top.x1, upper.y0 + 1.0))
        script.paint("metal2", Rect(head_bottom.x0, lower.y1 - 1.0, head_bottom.x1, head_bottom.y1))
        script.stack(upper, 5, bottom=1)
        script.stack(lower, 4, bottom=1)
        script.paint("metal6", Rect(upper.x1 - 1.0, top.y0, top.x0 + 1.0, top.y1))
        script.paint("metal5", Rect(lower.x1 - 1.0, lower.y0, bottom.x0 + 1.0, lower.y1))

    # upper row's top plates to the termination's bus on TopMetal2
    script.stack(upper_top, 6, bottom=5)
    riser = Rect(bank_right - 2.0, bus.y0, bank_right + 11.0, upper_top.y1)
    script.paint("metal7", riser)
    script.paint("metal7", Rect(riser.x0, bus.y0, bus.x0 + 1.0, bus.y1))
    port("VTERM", "metal7", Rect(riser.x0 + 1.0, bus.y0 + 1.0, riser.x1 - 1.0, bus.y1 - 1.0))

    # lower row's bottom plates to VSS, and a Metal1 spine up to the output plane
    script.stack(Rect(lower_bottom.x0 + 0.6, lower_bottom.y0, lower_bottom.x1 - 0.6, lower_bottom.y1 - 1.0), 4)
    script.paint("metal1", Rect(lower_bottom.x1 - 10.0, lower_bottom.y0, lower_bottom.x1, OUTPUT_PLANE_Y + 1.0))

    script.regions.update(plane_in=plane_in, output_lane=output_lane, inend=inend)
    return script
