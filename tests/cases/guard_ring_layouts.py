"""Test layouts for the guard-ring check (tests/test_guard_ring.py writes each as a GDS).

A layout is a dict: "shapes" (layer name of saulen.gds.LAYERS, x0, y0, x1, y1), "texts" (layer
name, string, x, y), "cells" (name: a dict of the same kind) and "instances" (cell name, x, y),
all in um on the 0.005 um grid. The functions take [guard_ring] width_um and clearance_max_um.
"""

TRANS = (0.0, 0.0, 4.0, 2.0)      # npn13G2 marker, as the kit's PCell draws it
OWN_RING = 0.5                     # the PCell's own ptap ring: no contacts, no Metal1
MARGIN = 2.0                       # a ring's inner edge from the device, unless a case says


def _ring(x0, y0, x1, y1, width, gap=0.0, label="VSS"):
    """A ptap ring whose hole is (x0, y0, x1, y1): Activ, pSD, Metal1, a contact row, a label.
    A gap cuts Activ, pSD and Metal1 in the middle of the top side."""
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
    middle = (x0 + x1) / 2
    if gap:
        sides += [(outer[0], y1, middle - gap / 2, outer[3]), (middle + gap / 2, y1, outer[2], outer[3])]
    else:
        sides.append((outer[0], y1, outer[2], outer[3]))
    shapes = []
    for a, b, c, d in sides:
        shapes.append(("Activ", a, b, c, d))
        shapes.append(("pSD", a, b, c, d))
        if d - b > 0.2 and c - a > 0.2:
            shapes.append(("Metal1", a + 0.1 if a == outer[0] else a, b + 0.1 if b == outer[1] else b,
                           c - 0.1 if c == outer[2] else c, d - 0.1 if d == outer[3] else d))
    row = outer[1] + width / 2 - 0.08
    for index in range(5):
        x = middle - 1.0 + index * 0.5
        shapes.append(("Cont", x - 0.08, row, x + 0.08, row + 0.16))
    texts = [("Metal1.label", label, middle, outer[1] + width / 2)] if label else []
    return shapes, texts


def _npn(x=0.0, y=0.0):
    """npn13G2 as the kit marks it: TRANS, an emitter window, the TEXT label and its own ring."""
    a, b, c, d = TRANS
    shapes = [("TRANS", x + a, y + b, x + c, y + d), ("EmWind", x + 1.0, y + 0.955, x + 3.0, y + 1.045)]
    own, _ = _ring(x + a - 0.2, y + b - 0.2, x + c + 0.2, y + d + 0.2, OWN_RING, label=None)
    shapes += [shape for shape in own if shape[0] in ("Activ", "pSD")]
    return shapes, [("TEXT", "npn13G2", x + 0.1, y + 0.1)]


def npn_in_ring(width, clearance=None, margin=MARGIN, gap=0.0, label="VSS"):
    shapes, texts = _npn()
    a, b, c, d = TRANS
    ring_shapes, ring_texts = _ring(a - margin, b - margin, c + margin, d + margin, width, gap, label)
    return {"shapes": shapes + ring_shapes, "texts": texts + ring_texts}


def npn_far(width, clearance, extra):
    """Ring inner edge clearance + extra from the device on every side."""
    return npn_in_ring(width, margin=clearance + extra)


def not_tied(width, clearance):
    """The ring's Metal1 carries VDD; a VSS label sits on Metal1 of its own outside the ring."""
    layout = npn_in_ring(width, label="VDD")
    layout["shapes"].append(("Metal1", 20.0, 0.0, 22.0, 2.0))
    layout["texts"].append(("Metal1.label", "VSS", 21.0, 1.0))
    return layout


def two_devices(width, clearance, bare_first):
    """Two npn13G2 subcells 30 um apart; only one has a ring, the one listed second unless bare_first."""
    shapes, texts = _npn()
    cell = {"shapes": shapes, "texts": texts}
    ringed, bare = (30.0, 0.0) if bare_first else (0.0, 30.0)
    a, b, c, d = TRANS
    ring_shapes, ring_texts = _ring(ringed + a - MARGIN, b - MARGIN, ringed + c + MARGIN, d + MARGIN, width)
    order = [bare, ringed] if bare_first else [ringed, bare]
    return {"cells": {"npn13G2_dev": cell}, "instances": [("npn13G2_dev", x, 0.0) for x in order],
            "shapes": ring_shapes, "texts": ring_texts}


def no_device(width, clearance):
    """An rppd (GatPoly under PolyRes, pSD, SalBlock, EXTBlock) and a cmim inside a ring: no device."""
    shapes = [("GatPoly", 0.0, 0.0, 2.0, 4.0), ("PolyRes", 0.0, 1.0, 2.0, 3.0),
              ("SalBlock", -0.2, 1.0, 2.2, 3.0),
              ("pSD", -0.2, -0.2, 2.2, 4.2), ("EXTBlock", -0.4, -0.4, 2.4, 4.4),
              ("Cont", 0.5, 0.3, 0.66, 0.46), ("Metal1", 0.4, 0.2, 1.6, 0.6),
              ("Metal5", 4.0, 0.0, 9.0, 5.0), ("MIM", 4.5, 0.5, 8.5, 4.5), ("Vmim", 6.0, 2.0, 6.42, 2.42),
              ("TopMetal1", 5.0, 1.0, 8.0, 4.0)]
    ring_shapes, ring_texts = _ring(-2.0, -2.0, 11.0, 7.0, width)
    return {"shapes": shapes + ring_shapes, "texts": ring_texts}


def mos_block(width, clearance):
    """A 1.8 V pmos in NWell and a 3.3 V nmos under ThickGateOx, each in its own ring."""
    pmos = [("NWell", -1.0, -1.0, 3.0, 3.0), ("Activ", 0.0, 0.0, 2.0, 2.0), ("pSD", -0.2, -0.2, 2.2, 2.2),
            ("GatPoly", 0.9, -0.2, 1.1, 2.2)]
    nmos = [("Activ", 20.0, 0.0, 22.0, 2.0), ("GatPoly", 20.8, -0.2, 21.2, 2.2),
            ("ThickGateOx", 19.5, -0.5, 22.5, 2.5)]
    shapes, texts = pmos + nmos, []
    for x0, y0, x1, y1 in ((-2.0, -2.0, 4.0, 4.0), (18.0, -2.0, 24.0, 4.0)):
        ring_shapes, ring_texts = _ring(x0, y0, x1, y1, width)
        shapes += ring_shapes
        texts += ring_texts
    return {"shapes": shapes, "texts": texts}


def _row(width, xs, hole, listed=None):
    """npn13G2 subcells at (x, 0) for x in xs, instanced in the order listed, in one ring around hole."""
    shapes, texts = _npn()
    ring_shapes, ring_texts = _ring(*hole, width)
    return {"cells": {"npn13G2_dev": {"shapes": shapes, "texts": texts}},
            "instances": [("npn13G2_dev", x, 0.0) for x in (listed or xs)],
            "shapes": ring_shapes, "texts": ring_texts}


def npn_one_side(width, clearance, side, extra):
    """Ring inner edge clearance + extra from one side of the device, MARGIN from the other three."""
    far = dict.fromkeys(("left", "right", "bottom", "top"), MARGIN)
    far[side] = clearance + extra
    a, b, c, d = TRANS
    return _row(width, [0.0], (a - far["left"], b - far["bottom"], c + far["right"], d + far["top"]))


def shared_row(width, clearance, far_side, far_listed_first):
    """Two npn13G2 MARGIN apart in one ring, MARGIN from it except beyond the device on far_side,
    whose outer side sits clearance + 0.005 from it."""
    a, b, c, d = TRANS
    xs = [0.0, c - a + MARGIN]
    left = clearance + 0.005 if far_side == "left" else MARGIN
    right = clearance + 0.005 if far_side == "right" else MARGIN
    far = xs[0] if far_side == "left" else xs[1]
    listed = [far] + [x for x in xs if x != far]
    if not far_listed_first:
        listed.reverse()
    return _row(width, xs, (a - left, b - MARGIN, xs[-1] + c + right, d + MARGIN), listed)


def row_gaps(width, gaps):
    """npn13G2 in a row with the given gaps between them, MARGIN from one ring around the row."""
    a, b, c, d = TRANS
    xs = [0.0]
    for gap in gaps:
        xs.append(xs[-1] + c - a + gap)
    return _row(width, xs, (a - MARGIN, b - MARGIN, xs[-1] + c + MARGIN, d + MARGIN))


def notched(width, clearance, extra, near_left):
    """One device whose top side sees the ring clearance + extra away over half its length and MARGIN
    away over the other half, under a ptap block hung from the ring (the left half if near_left)."""
    a, b, c, d = TRANS
    hole = (a - MARGIN, b - MARGIN, c + MARGIN, d + clearance + extra)
    layout = _row(width, [0.0], hole)
    middle = (a + c) / 2
    x0, x1 = (hole[0], middle) if near_left else (middle, hole[2])
    for layer in ("Activ", "pSD"):
        layout["shapes"].append((layer, x0, d + MARGIN, x1, hole[3]))
    return layout


def partial_neighbour(width, clearance, neighbour_left):
    """A device at the origin and a second one MARGIN above it that covers only 1 um of its top side
    (the left end if neighbour_left); the rest of that side sees the ring clearance + 0.005 away."""
    a, b, c, d = TRANS
    above = a - 3.0 if neighbour_left else c - 1.0
    shapes, texts = _npn()
    cell = {"shapes": shapes, "texts": texts}
    hole = (min(a, above) - MARGIN, b - MARGIN, max(c, above + c - a) + MARGIN, d + clearance + 0.005)
    ring_shapes, ring_texts = _ring(*hole, width)
    return {"cells": {"npn13G2_dev": cell},
            "instances": [("npn13G2_dev", 0.0, 0.0), ("npn13G2_dev", above, d - b + MARGIN)],
            "shapes": ring_shapes, "texts": ring_texts}


def shelf(width, clearance):
    """A ptap shelf 1 um thick from the ring's left side, MARGIN above one device and clearance - 2.5 um
    below a second one, which is clearance + 0.5 above the first, so the shelf bounds both."""
    a, b, c, d = TRANS
    above = d - b + clearance + 0.5
    hole = (a - MARGIN, b - MARGIN, c + MARGIN, above + d + MARGIN)
    layout = _row(width, [0.0], hole)
    layout["instances"].append(("npn13G2_dev", 0.0, above))
    for layer in ("Activ", "pSD"):
        layout["shapes"].append((layer, hole[0], d + MARGIN, c + 1.0, d + MARGIN + 1.0))
    return layout
