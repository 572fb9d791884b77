import klayout.db as kdb
import pytest

from saulen import design, mos
from saulen.cells import guard_ring
from saulen.tcl import Rect, Script


A = mos.Unit("A", "X", "S")
B = mos.Unit("B", "Y", "S")
DIODE = mos.Unit("X", "X", "S")


def painted(script, layer):
    """Rectangles painted on one layer, as (x0, y0, x1, y1) in um."""
    found = []
    for index, line in enumerate(script.lines):
        if line == f"paint {layer}":
            found.append(tuple(float(value[:-2]) for value in script.lines[index - 1].split()[1:]))
    return found


# sizes

@pytest.mark.parametrize("device, width, length, fingers, ok", [
    (mos.NMOS, 10.0, 0.45, 2, True),
    (mos.NMOS, 10.0, 0.44, 2, False),       # under the kit's least hv NMOS length
    (mos.PMOS, 10.0, 0.40, 2, True),
    (mos.PMOS, 10.0, 0.39, 2, False),
    (mos.NMOS, 0.60, 1.0, 2, True),
    (mos.NMOS, 0.58, 1.0, 2, False),        # 0.29 um fingers
    (mos.NMOS, 20.0, 1.0, 2, True),
    (mos.NMOS, 20.02, 1.0, 2, False),       # 10.01 um fingers
    (mos.NMOS, 10.0, 10.01, 2, False),
    (mos.NMOS, 10.0, 2.005, 2, False),      # half of it off the 5 nm grid
    (mos.NMOS, 10.01, 2.0, 2, False),
    (mos.NMOS, 10.0, 2.0, 0, False),
    (mos.NMOS, 101.0, 2.0, 101, False),
    (mos.NMOS, 10.0, 2.0, 2.0, False),
    ("nokit_nmos", 10.0, 2.0, 2, False),
])
def test_sizes(device, width, length, fingers, ok):
    if ok:
        assert mos.check_size(device, width, length, fingers) == pytest.approx(width / fingers)
    else:
        with pytest.raises(ValueError):
            mos.check_size(device, width, length, fingers)


# rows drawn without Magic

def test_tracks_by_role_and_order():
    script = Script("cell")
    row = mos.draw_row(script, mos.NMOS, [A, B, DIODE, B, A], 4.0, 1.0, 2, order=("S",))
    assert list(row.above) == ["A", "B", "X"]
    assert list(row.below) == ["S", "X", "Y"]
    assert all(track.y0 > unit.y1 for track in row.above.values() for unit in row.devices)
    assert all(track.y1 < unit.y0 for track in row.below.values() for unit in row.devices)
    assert row.track("X") is row.below["X"] and row.track("A") is row.above["A"]
    with pytest.raises(KeyError):
        row.track("Z")

    # one link, for the diode's net, left of the first unit
    links = [rect for rect in painted(script, "metal2") if rect[2] <= 0]
    assert len(links) == 1
    assert links[0][1] == pytest.approx(row.below["X"].y0) and links[0][3] == pytest.approx(row.above["X"].y1)

    # one generator cell per unit, units apart by the gap
    assert row.instances == ["M1", "M2", "M3", "M4", "M5"]
    assert row.devices[1].x0 - row.devices[0].x1 == pytest.approx(mos.UNIT_GAP)


def test_strips_alternate_source_and_drain():
    script = Script("cell")
    row = mos.draw_row(script, mos.NMOS, [A], 3.0, 1.0, 3)
    offsets = mos.strip_offsets(1.0, 3)
    assert offsets == pytest.approx([0.15, 1.53, 2.91, 4.29])
    assert row.devices[0].width == pytest.approx(mos.unit_width(1.0, 3)) == pytest.approx(4.44)
    strips = sorted(rect for rect in painted(script, "via2") if rect[3] <= row.below["S"].y1 + 1e-9)
    on_source = [rect for rect in strips if rect[1] == pytest.approx(row.below["S"].y0)]
    on_drain = [rect for rect in strips if rect[1] == pytest.approx(row.below["X"].y0)]
    assert [(x0 + x1) / 2 for x0, _, x1, _ in on_source] == pytest.approx([offsets[0], offsets[2]])
    assert [(x0 + x1) / 2 for x0, _, x1, _ in on_drain] == pytest.approx([offsets[1], offsets[3]])


def test_pmos_row_in_its_well():
    script = Script("cell")
    row = mos.draw_row(script, mos.PMOS, [A, B], 4.0, 1.0, 2, well_net="VDD")
    assert "VDD" in row.below
    for unit in row.devices + [row.ntap]:
        assert unit.x0 - row.well.x0 >= 0.62 and row.well.x1 - unit.x1 >= 0.62
        assert unit.y0 - row.well.y0 >= 0.62 and row.well.y1 - unit.y1 >= 0.62
    assert row.ntap.y1 < min(track.y0 for track in row.below.values())
    assert painted(script, "nwell") == [pytest.approx((row.well.x0, row.well.y0, row.well.x1, row.well.y1))]


@pytest.mark.parametrize("device, well_net, units", [
    (mos.PMOS, None, [A]), (mos.NMOS, "VDD", [A]), (mos.NMOS, None, [])])
def test_row_refuses(device, well_net, units):
    with pytest.raises(ValueError):
        mos.draw_row(Script("cell"), device, units, 4.0, 1.0, 2, well_net=well_net)


def test_ring_ties_and_clearance():
    script = Script("cell")
    row = mos.draw_row(script, mos.NMOS, [A, A], 4.0, 1.0, 2)
    inner = mos.ring_inner(row)
    assert inner.x0 < row.extent.x0 and row.extent.y1 < inner.y1
    mos.tie_to_ring(script, row, "S", inner)
    reaches = [rect for rect in painted(script, "metal1") if rect[0] < inner.x0 or rect[2] > inner.x1]
    assert len(reaches) == 2
    with pytest.raises(KeyError):
        mos.tie_to_ring(script, row, "Z", inner)
    # the ends of the row face the ring across the tie room, the rest face the next unit or the sides
    first, last = row.devices[0], row.devices[-1]
    farthest = max(first.x0 - inner.x0, inner.x1 - last.x1, last.x0 - first.x1, first.y0 - inner.y0,
                   inner.y1 - first.y1)
    assert guard_ring.clearance(row.devices, inner) == pytest.approx(farthest)


# ring clearance of the generators

@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_clearance_names_the_far_side(side):
    inner = Rect(0, 0, 20, 10)
    near = {"left": 1.0, "right": 1.0, "bottom": 1.0, "top": 1.0}
    near[side] = 8.005
    box = Rect(near["left"], near["bottom"], 20 - near["right"], 10 - near["top"])
    assert guard_ring.clearance([box], inner) == pytest.approx(8.005)


@pytest.mark.parametrize("far_first", [True, False])
def test_clearance_of_two_devices_in_either_order(far_first):
    # the second device leaves 8.005 um to the ring on its right; the first faces it across 0.6 um
    inner = Rect(0, 0, 30, 10)
    near, far = Rect(1, 1, 10, 9), Rect(10.6, 1, 21.995, 9)
    devices = [far, near] if far_first else [near, far]
    assert guard_ring.clearance(devices, inner) == pytest.approx(8.005)


def test_clearance_takes_the_farthest_stretch_of_a_side():
    # the neighbour covers the lower half of the right side only, so the upper half sees the ring
    inner = Rect(0, 0, 30, 10)
    assert guard_ring.clearance([Rect(1, 1, 10, 9), Rect(11, 1, 29, 5)], inner) == pytest.approx(20.0)


# what Magic's generator drew

def test_generator_geometry_matches_the_model(built_layout):
    layout = built_layout("bias_mirror")
    top = layout.cell("bias_mirror")
    first = min(top.each_inst(), key=lambda instance: instance.dcplx_trans.disp.x)
    cell = first.cell
    origin = first.dcplx_trans.disp

    contacts = kdb.Region(cell.shapes(layout.find_layer(6, 0))) & kdb.Region(cell.shapes(layout.find_layer(1, 0)))
    columns = sorted({round(polygon.bbox().center().x * layout.dbu + origin.x, 3) for polygon in contacts.each()})
    values = design.bias_mirror(design.load())
    offsets = mos.strip_offsets(values["unit_length_um"], values["unit_fingers"])
    assert columns == pytest.approx(offsets)

    gates = kdb.Region(cell.shapes(layout.find_layer(5, 0))) & kdb.Region(cell.shapes(layout.find_layer(1, 0)))
    for polygon in gates.each():
        box = polygon.bbox()
        assert (box.bottom + box.top) / 2 * layout.dbu + origin.y == pytest.approx(0.0, abs=1e-6)
        assert box.height() * layout.dbu == pytest.approx(values["unit_finger_um"])
