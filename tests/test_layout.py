import klayout.db as kdb
import pytest

from saulen import build, design, gds, pdk
from saulen.cells import finger_resistor


# per tap for 11.5 mA: 0.4 mA per Via1 to Via4, 1.4 mA per TopVia1, 10 mA per TopVia2
TAP_CUTS = {"Via1": 29, "Via2": 29, "Via3": 29, "Via4": 29, "TopVia1": 9, "TopVia2": 2}


@pytest.fixture(scope="module")
def layout(built_layout):
    return built_layout("gain_cell")


@pytest.fixture(scope="module")
def regions():
    return build.script_for("gain_cell").regions


def test_tap_cut_counts_from_ratings():
    # 11.5 mA over each cut's rating, rounded up, gives the table above
    assert -(-11.5 // pdk.VIA_MA) == TAP_CUTS["Via1"]
    assert -(-11.5 // pdk.TOPVIA1_MA) == TAP_CUTS["TopVia1"]
    assert -(-11.5 // pdk.TOPVIA2_MA) == TAP_CUTS["TopVia2"]


def test_out_stack_carries_a_tap_current(layout, regions):
    top = layout.cell("gain_cell")
    for name, least in TAP_CUTS.items():
        found = gds.count_cuts(layout, top, name, regions["OUT"])
        assert found >= least, f"OUT stack has {found} {name} cuts, needs {least}"


def test_in_and_cas_stacks_reach_their_top_metal(layout, regions):
    # IN and CAS carry base currents only, so one cut a level would do
    top = layout.cell("gain_cell")
    for port, names in (("IN", TAP_CUTS), ("CAS", list(TAP_CUTS)[:5])):
        for name in names:
            assert gds.count_cuts(layout, top, name, regions[port]) >= 1, f"{port} stack lacks {name}"


def test_rppd_heads_hold_the_contacts_the_generator_counted(layout):
    params = design.gain_cell(design.load())
    expected = pdk.rppd_contacts_per_head(params["re_width_um"])
    # hand count: (6.5 - 2 x 0.07 + 0.18) / (0.16 + 0.18) = 19.2, so 19 per head
    assert expected == 19
    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    assert len(resistors) == 1
    contacts = kdb.Region(resistors[0].shapes(layout.find_layer(*gds.CUTS["Cont"]))).count()
    assert contacts == 2 * expected
    assert expected * pdk.CONTACT_MA >= params["branch_current_ma"]


def test_every_rppd_carries_extblock_over_its_psd(layout):
    block = layout.find_layer(*gds.LAYERS["EXTBlock"])
    psd = layout.find_layer(*gds.LAYERS["pSD"])
    for cell in layout.each_cell():
        if cell.name.startswith("rppd"):
            covered = kdb.Region(cell.shapes(block))
            assert not covered.is_empty()
            assert (kdb.Region(cell.shapes(psd)) - covered).is_empty()


def test_guard_ring_encloses_every_device(layout, regions):
    top = layout.cell("gain_cell")
    ring = regions["ring"]
    for instance in top.each_inst():
        box = instance.bbox().to_dtype(layout.dbu)
        assert ring.x0 < box.left and box.right < ring.x1, instance.cell.name
        assert ring.y0 < box.bottom and box.top < ring.y1, instance.cell.name


def test_extblock_fixup_refuses_bad_input(tmp_path):
    with pytest.raises(RuntimeError):
        gds.add_extblock(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(RuntimeError):
        gds.add_extblock(garbled)

    layout = kdb.Layout()
    cell = layout.create_cell("rppd_bare")
    cell.shapes(layout.layer(5, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    bare = tmp_path / "bare.gds"
    layout.write(str(bare))
    with pytest.raises(ValueError):
        gds.add_extblock(bare)


# termination

@pytest.fixture(scope="module")
def termination_layout(built_layout):
    return built_layout("termination")


def test_taps_stay_apart_and_every_finger_reaches_the_bus(termination_layout):
    # TopMetal2 is one comb (bus, straps, SUPPLY plates) and one plate per tap
    layout = termination_layout
    params = design.termination(design.load())
    metal = kdb.Region(layout.cell("termination").begin_shapes_rec(layout.find_layer(*gds.LAYERS["TopMetal2"])))
    pieces = sorted(metal.merged().each(), key=lambda polygon: polygon.area())
    assert len(pieces) == params["fingers"] + 1
    comb = pieces[-1]
    regions = build.script_for("termination").regions
    for index in range(params["fingers"]):
        tap = regions[f"T{index + 1}"]
        centre = kdb.Point(round((tap.x0 + tap.x1) / 2 / layout.dbu), round((tap.y0 + tap.y1) / 2 / layout.dbu))
        assert not comb.inside(centre), f"T{index + 1} touches the VTERM comb"
    supply = build.script_for("finger_resistor").regions["SUPPLY"]
    for index in range(params["fingers"]):
        x = (supply.x0 + supply.x1) / 2 + index * params["finger_pitch_um"]
        y = (supply.y0 + supply.y1) / 2
        assert comb.inside(kdb.Point(round(x / layout.dbu), round(y / layout.dbu))), f"finger {index + 1} is open"


def test_finger_rppd_carries_extblock_once(termination_layout):
    layout = termination_layout
    block = layout.find_layer(*gds.LAYERS["EXTBlock"])
    psd = layout.find_layer(*gds.LAYERS["pSD"])
    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    assert len(resistors) == 1
    assert resistors[0].shapes(block).size() == 1
    assert (kdb.Region(resistors[0].shapes(psd)) - kdb.Region(resistors[0].shapes(block))).is_empty()


def test_finger_heads_carry_the_largest_finger_current(built_layout):
    layout = built_layout("finger_resistor")
    top = layout.cell("finger_resistor")
    params = design.termination(design.load())
    ratings = {"Cont": pdk.CONTACT_MA, "Via1": pdk.VIA_MA, "Via2": pdk.VIA_MA, "Via3": pdk.VIA_MA,
               "Via4": pdk.VIA_MA, "TopVia1": pdk.TOPVIA1_MA, "TopVia2": pdk.TOPVIA2_MA}
    for sign in (1, -1):
        stack = finger_resistor.stack_shapes(params, sign)
        head = stack["plate"].union(stack["topmetal1"]).union(stack["metal5"]).grow(0.0, 0.5)
        assert gds.count_cuts(layout, top, "Cont", head) == params["contacts_per_head"]
        for level, rating in ratings.items():
            cuts = gds.count_cuts(layout, top, level, head)
            assert cuts * rating >= params["finger_peak_ma"], f"{cuts} {level} cuts on the {sign:+d} head"
