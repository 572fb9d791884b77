"""Cascode gain cell: Q1 common emitter over Re, Q2 common base, CAS decoupling, guard ring."""

from .. import devices, gds
from ..tcl import Rect, Script
from . import guard_ring

DEVICE_GAP = 1.5          # pSD to pSD between Q1 and Q2
EXTBLOCK_GAP = 0.5        # rppd EXTBlock to any other pSD (EXTB.c is 0.31)
PLATE_MAX_WIDTH = 9.8     # keeps Metal2 plates out of the wide-line spacing rule
STACK = 4.0               # side of the IN and CAS via stacks
STACK_GAP = 0.6
OUT_LIFT = 1.5            # Q2's collector bar to the OUT stack
RING_MARGIN = 0.8
RING_OVERLAP = 0.5        # Metal1 reaches into the ring's contact row
CAP_GAP = 1.0             # the transistors' ring to the cap's Metal5


def build(params, ring, folder):
    """Returns the Magic script for gain_cell."""
    npn_name, npn_path = devices.pcell_gds("npn13G2", {"Nx": params["nx"]}, folder)
    cap_params = {"w": f"{params['cas_cap_width_um']}u", "l": f"{params['cas_cap_length_um']}u"}
    cap_name, cap_path = devices.pcell_gds("cmim", cap_params, folder)
    npn = gds.npn_geometry(npn_path)
    mim = gds.mim_geometry(cap_path)

    script = Script("gain_cell")
    script.read_gds(npn_path)
    script.read_gds(cap_path)
    script.begin()

    # devices
    extent = npn["extent"]
    q2_y = extent.height + DEVICE_GAP
    script.place(npn_name, "Q1", 0, 0)
    script.place(npn_name, "Q2", 0, q2_y)
    middle = (npn["E"].x0 + npn["E"].x1) / 2
    half = min(npn["E"].width, PLATE_MAX_WIDTH) / 2
    plate_x0, plate_x1 = middle - half, middle + half

    # Re branches under Q1
    re_width = params["re_width_um"]
    re_y = extent.y0 - EXTBLOCK_GAP - (params["re_length_um"] / 2 + 0.615 + 0.18) - 0.4
    pitch = re_width + 1.0
    branches = params["re_branches"]
    first = middle - pitch * (branches - 1) / 2
    head_top = re_y + params["re_length_um"] / 2
    head = 0.43                # head length beyond the salicide block
    re_extent = Rect(first - re_width / 2 - 0.2, re_y - params["re_length_um"] / 2 - head - 0.18,
                     first + pitch * (branches - 1) + re_width / 2 + 0.2,
                     re_y + params["re_length_um"] / 2 + head + 0.18)
    for index in range(branches):
        x = first + index * pitch
        script.gencell("rppd", f"R{index + 1}", x, re_y, w=re_width, l=params["re_length_um"],
                       m=1, nx=1, bar=0, guard=0)

    # emitter to the top heads
    script.paint("metal2", Rect(plate_x0, head_top + 0.1, plate_x1, (npn["E"].y0 + npn["E"].y1) / 2))

    # Q1 collector to Q2 emitter
    collector = npn["C"]
    script.paint("via1", Rect(plate_x0, collector.y0 + 0.075, plate_x1, collector.y1 - 0.075))
    script.paint("metal2", Rect(plate_x0, collector.y0 + 0.04, plate_x1,
                                q2_y + (npn["E"].y0 + npn["E"].y1) / 2))

    # OUT stack on a Metal1 strap above Q2's collector. Right on the collector its plates faced Q2's
    # emitter strip across 0.3 um and added 3.8 fF from OUT to the emitter, which cost mu its margin.
    lift = q2_y + collector.y1 + OUT_LIFT
    script.paint("metal1", Rect(plate_x0, q2_y + collector.y0 + 0.04, plate_x1, lift + 1.0))
    out_rect = Rect(plate_x0, lift, plate_x1, lift + STACK)
    script.stack(out_rect, 6)

    # IN stack left of Q1
    base = npn["B"]
    in_rect = Rect(extent.x0 - STACK_GAP - STACK, base.y0 - STACK / 2, extent.x0 - STACK_GAP,
                   base.y0 + STACK / 2)
    script.paint("metal1", Rect(in_rect.x1 - 0.1, base.y0, base.x0 + 0.1, base.y1))
    script.stack(in_rect, 6)

    # CAS stack right of Q2, then the cap beside it
    cas_rect = Rect(extent.x1 + STACK_GAP, q2_y + base.y0 - STACK / 2, extent.x1 + STACK_GAP + STACK,
                    q2_y + base.y0 + STACK / 2)
    script.paint("metal1", Rect(base.x1 - 0.1, q2_y + base.y0, cas_rect.x0 + 0.1, q2_y + base.y1))
    script.stack(cas_rect, 5)

    # The transistors get a ring of their own inside the cell's ring, so that every side of Q1 and Q2
    # has a substrate tie within the clearance. It shares the outer ring's left and bottom sides.
    inner_bottom = min(re_extent.y0, extent.y0) - RING_MARGIN
    devices_box = extent.union(extent.shift(0, q2_y)).union(re_extent).union(in_rect).union(out_rect)
    devices_box = devices_box.union(cas_rect)
    device_inner = Rect(devices_box.x0 - RING_MARGIN, inner_bottom, devices_box.x1 + RING_MARGIN,
                        devices_box.y1 + RING_MARGIN)
    cap_x = device_inner.x1 + ring["width_um"] + CAP_GAP - mim["Metal5"].x0
    cap_y = inner_bottom + 0.5 - mim["Metal5"].y0
    script.place(cap_name, "C1", cap_x, cap_y)
    cap_top = mim["TopMetal1"].shift(cap_x, cap_y)
    script.paint("metal6", Rect(cas_rect.x0, cas_rect.y0, cap_top.x0 + 1.0, cas_rect.y1))

    # VSS: cap bottom plate down to the ring, Re bottom heads to the ring
    cap_m5 = mim["Metal5"].shift(cap_x, cap_y)
    vss_rect = Rect(cap_m5.x0 + 1.0, inner_bottom - RING_OVERLAP, cap_m5.x0 + 1.0 + STACK,
                    inner_bottom + STACK)
    script.stack(vss_rect, 4)
    head_bottom = re_y - params["re_length_um"] / 2
    for index in range(branches):
        x = first + index * pitch
        script.paint("metal1", Rect(x - re_width / 2 + 0.1, inner_bottom - RING_OVERLAP, x + re_width / 2 - 0.1,
                                    head_bottom - 0.2))

    # guard rings
    content = devices_box.union(cap_m5)
    inner = Rect(content.x0 - RING_MARGIN, inner_bottom, content.x1 + RING_MARGIN,
                 content.y1 + RING_MARGIN)
    width = ring["width_um"]
    outer = guard_ring.draw(script, inner, width)
    top = device_inner.y1 if device_inner.y1 + 2 * width < inner.y1 else inner.y1
    guard_ring.draw(script, Rect(device_inner.x0, device_inner.y0, device_inner.x1, top), width)

    script.regions.update(IN=in_rect, OUT=out_rect, CAS=cas_rect, VSS=vss_rect, ring=outer)

    # ports
    script.label("IN", "metal7", in_rect.grow(-1.0), port=1, direction="input")
    script.label("OUT", "metal7", out_rect.grow(-1.0), port=2, direction="output")
    script.label("CAS", "metal6", cas_rect.grow(-1.0), port=3, direction="input")
    script.label("VSS", "metal1", guard_ring.label_rect(outer, width), port=4)
    return script
