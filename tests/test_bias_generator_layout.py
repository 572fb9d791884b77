from collections import Counter

import pytest

from saulen import build, design
from saulen.cells import bias_generator

ROOT = build.ROOT
MIRROR_GDS = ROOT / "build" / "gds" / "bias_mirror.gds"
SIDE_MAX_UM = 300.0


@pytest.fixture(scope="module")
def layout(built_layout):
    return built_layout("bias_generator")


@pytest.fixture(scope="module")
def values():
    return design.load()


@pytest.fixture(scope="module")
def params(values):
    return design.bias_generator(values)


@pytest.fixture(scope="module")
def regions(layout, values, params, tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    return bias_generator.build(params, design.guard_ring(values), MIRROR_GDS, folder).regions


def labels(layout, layer):
    index = layout.find_layer(layer, 25)
    if index is None:
        return {}
    return {shape.text_string: shape.text_dpos for shape in layout.top_cell().shapes(index).each() if shape.is_text()}


# built layout

def test_ports_sit_on_their_edges_in_order(layout, params):
    box = layout.top_cell().dbbox()
    pads = labels(layout, 134)
    taps = [f"CAS{index + 1}" for index in range(params["cells"])]
    assert set(pads) == {"IREF", "VCC", "VBB", *taps}
    assert "VSS" in labels(layout, 8)

    # VBB and the taps up the right edge, IREF and VCC along the bottom
    right = ["VBB"] + taps
    assert all(box.right - pads[name].x < bias_generator.PAD for name in right)
    assert [pads[name].y for name in right] == sorted(pads[name].y for name in right)
    assert all(pads[name].y - box.bottom < bias_generator.PAD for name in ("IREF", "VCC"))


def test_device_counts_follow_the_design(layout, params):
    found = Counter()
    for instance in layout.top_cell().each_inst():
        name = instance.cell.name
        kind = next((kind for kind in ("sg13_hv_nmos", "sg13_hv_pmos", "npn13G2", "rppd", "rsil", "cmim",
                                       "bias_mirror") if name.startswith(kind)), name)
        found[kind] += 1
    expected = {
        "sg13_hv_nmos": params["follower_units"] + params["reference_units"] + params["tail_units"]
        + params["divider_units"] + 2 * params["pair_units"],
        "sg13_hv_pmos": params["pmos_diode_units"] + params["pmos_replica_units"] + 2 * params["load_units"]
        + params["pass_units"],
        "npn13G2": 4, "rppd": 4, "rsil": params["cells"], "cmim": 3, "bias_mirror": 1,
    }
    assert found == expected


def test_block_fits(layout):
    box = layout.top_cell().dbbox()
    assert box.width() < SIDE_MAX_UM and box.height() < SIDE_MAX_UM


def test_replica_resistor_sits_under_q1r(regions):
    q1r, resistor = regions["replica"], regions["replica_resistor"]
    assert (resistor.x0 + resistor.x1) / 2 == pytest.approx((q1r.x0 + q1r.x1) / 2)
    assert 0 < q1r.y0 - resistor.y1 < 2.0


def test_castop_label_marks_the_sense_point(layout, regions):
    where = labels(layout, 10)["CASTOP"]
    force, sense = regions["castop"], regions["sense"]
    assert force.x0 < where.x < force.x1
    assert force.y1 < where.y < sense.y0


def test_vcc_sense_foot_clears_the_vcc_pad(regions):
    foot, pad = regions["vcc_sense_foot"], regions["pads"]["VCC"]
    assert foot.x0 - pad.x1 >= bias_generator.SPACE["metal6"] - 1e-6
    assert pad.y0 <= foot.y0 and foot.y1 <= pad.y1


# generator

def test_rows_keep_every_unit():
    counts = {"VBB": 10, "ME": 4, "TAIL": 2, "CAS1": 20}
    rows = bias_generator.split(bias_generator.spread(counts), 19)
    assert [len(row) for row in rows] == [18, 18]
    assert Counter(role for row in rows for role in row) == counts
    assert bias_generator.split(bias_generator.spread(counts), 36) == [bias_generator.spread(counts)]


def test_ring_clearance_is_held(layout, values, params, tmp_path):
    ring = design.guard_ring(values)
    farthest = bias_generator.build(params, ring, MIRROR_GDS, tmp_path).regions["clearance"]
    assert farthest <= ring["clearance_max_um"]
    bias_generator.build(params, dict(ring, clearance_max_um=farthest), MIRROR_GDS, tmp_path)
    with pytest.raises(design.ParameterError, match="clearance_max_um"):
        bias_generator.build(params, dict(ring, clearance_max_um=farthest - 0.01), MIRROR_GDS, tmp_path)


def test_mirror_must_be_built_first(values, params, tmp_path):
    with pytest.raises(design.ParameterError, match="bias_mirror layout"):
        bias_generator.build(params, design.guard_ring(values), tmp_path / "bias_mirror.gds", tmp_path)
