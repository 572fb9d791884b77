import subprocess
from pathlib import Path

import pytest

from saulen import build, design, gds, mos
from saulen.tcl import Rect
from saulen.cells import bias_mirror
from saulen.netlist import check_bias_mirror

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CASE_DESIGN = CASES / "bias_mirror_design.toml"


@pytest.fixture
def values():
    return design.load()


def rejected(values, name):
    with pytest.raises(design.ParameterError) as caught:
        design.bias_mirror(values)
    assert caught.value.name == f"bias_mirror.{name}"
    assert name in str(caught.value)
    return caught.value


# design file

def test_committed_design_passes(values):
    params = design.bias_mirror(values)
    assert params["output_units"] == 10
    assert params["unit_finger_um"] == pytest.approx(5.0)
    assert params["unit_current_ua"] == pytest.approx(50.0)
    assert params["iout_ua"] == pytest.approx(500.0)


@pytest.mark.parametrize("key, bad, good", [
    ("unit_length_um", 0.44, 0.45),         # kit's least sg13_hv_nmos length
    ("unit_length_um", 10.01, 10.0),
    ("unit_width_um", 0.58, 0.6),           # two fingers of 0.29 um, under the kit's 0.30
    ("unit_width_um", 20.02, 20.0),         # two fingers of 10.01 um
    ("unit_width_um", -0.6, 0.6),
    ("unit_fingers", 0, 1),
    ("unit_fingers", 21, 20),
    ("diode_units", 0, 1),
    ("diode_units", 9, 8),
    ("ratio", 0, 1),
    ("ratio", 21, 20),
    ("iref_ua", 0.99, 1.0),
    ("iref_ua", 1000.5, 1000.0),
])
def test_limits(values, key, bad, good):
    # an even ratio keeps one diode unit symmetric
    values["bias_mirror"]["ratio"] = 4
    values["bias_mirror"][key] = good
    design.bias_mirror(values)
    values["bias_mirror"][key] = bad
    error = rejected(values, key)
    assert error.value == bad


@pytest.mark.parametrize("key, value", [("unit_length_um", 2.005), ("unit_width_um", 10.01)])
def test_fingers_centred_on_the_grid(values, key, value):
    # 10.01 um in two fingers is 5.005 um each, whose half is off the 5 nm grid
    values["bias_mirror"][key] = value
    error = rejected(values, key)
    assert "multiple of 0.01 um" in error.allowed


@pytest.mark.parametrize("key, value", [("unit_fingers", 2.0), ("diode_units", "2"), ("ratio", True),
                                        ("iref_ua", float("nan"))])
def test_counts_must_be_integers(values, key, value):
    values["bias_mirror"][key] = value
    rejected(values, key)


@pytest.mark.parametrize("diode_units, ratio, ok", [(1, 3, False), (1, 4, True), (3, 5, False), (2, 3, True)])
def test_row_must_be_symmetric(values, diode_units, ratio, ok):
    values["bias_mirror"]["diode_units"] = diode_units
    values["bias_mirror"]["ratio"] = ratio
    if ok:
        params = design.bias_mirror(values)
        roles = bias_mirror.pattern(params["diode_units"], params["output_units"])
        assert roles == roles[::-1]
    else:
        error = rejected(values, "ratio")
        assert "symmetric" in error.allowed


@pytest.mark.parametrize("key", ["iref_ua", "unit_width_um", "unit_length_um", "unit_fingers",
                                 "diode_units", "ratio"])
def test_missing_key(values, key):
    del values["bias_mirror"][key]
    rejected(values, key)


def test_missing_table(values):
    del values["bias_mirror"]
    with pytest.raises(design.ParameterError, match="bias_mirror"):
        design.bias_mirror(values)


def test_generator_stops_before_magic(values, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: calls.append(args))
    text = design.DESIGN_FILE.read_text().replace("unit_length_um = 2.0", "unit_length_um = 0.44")
    assert text != design.DESIGN_FILE.read_text()
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(design.ParameterError, match="unit_length_um"):
        build.script_for("bias_mirror", path)
    assert calls == []


@pytest.mark.parametrize("clearance, ok", [(4.35, False), (4.4, True)])
def test_ring_too_far_is_refused(tmp_path, clearance, ok):
    # the farthest side of a unit's poly sits 4.40 um from the ring or the next unit
    text = design.DESIGN_FILE.read_text().replace("clearance_max_um = 8.0", f"clearance_max_um = {clearance}")
    path = tmp_path / "design.toml"
    path.write_text(text)
    if ok:
        assert build.script_for("bias_mirror", path).regions["clearance"] == pytest.approx(4.4)
    else:
        with pytest.raises(design.ParameterError, match="guard_ring.clearance_max_um"):
            build.script_for("bias_mirror", path)


# row pattern

def test_pattern_keeps_the_diodes_in_the_middle():
    assert "".join(bias_mirror.pattern(2, 10)) == "OOOOODDOOOOO"
    assert "".join(bias_mirror.pattern(1, 4)) == "OODOO"
    with pytest.raises(ValueError):
        bias_mirror.pattern(1, 3)


def test_row_has_a_dummy_at_each_end(values):
    units = bias_mirror.units(design.bias_mirror(values))
    assert len(units) == 14
    assert units[0] == units[-1] == bias_mirror.DUMMY
    assert units.count(bias_mirror.DIODE) == 2


# netlists

def test_built_netlist_matches_design():
    subprocess.run(["make", "--no-print-directory", "build/netlists/bias_mirror.spice"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    assert check_bias_mirror(ROOT / "build" / "netlists" / "bias_mirror.spice", design.DESIGN_FILE) == []


@pytest.mark.parametrize("case", ["good", "split_outputs"])
def test_cases_that_match(case):
    assert check_bias_mirror(CASES / f"bias_mirror_{case}.spice", CASE_DESIGN) == []


@pytest.mark.parametrize("case, words", [
    ("seven_outputs", ["7 output units found, bias_mirror.diode_units times ratio gives 8"]),
    ("long", ["XM2 (line 5) l = 1.51 um, bias_mirror.unit_length_um is 1.5"]),
    ("open_diode", ["XM1 (line 4) has d g s b on IREF nbias VSS VSS", "0 diode units found"]),
    ("port_order", ["ports are VSS IREF IOUT, design order is IREF IOUT VSS"]),
    ("one_finger", ["XM1 (line 4) ng is 1, bias_mirror.unit_fingers is 2"]),
    ("thin_oxide", ["XM2 (line 5) is a sg13_lv_nmos", "0 output units found"]),
    ("one_dummy", ["1 dummy units found, one at each end of the row gives 2"]),
])
def test_cases_that_fail(case, words):
    mismatches = check_bias_mirror(CASES / f"bias_mirror_{case}.spice", CASE_DESIGN)
    assert len(mismatches) == len(words), mismatches
    for mismatch, word in zip(mismatches, words):
        assert word in mismatch


def test_design_ratio_is_read_from_the_file(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(CASE_DESIGN.read_text().replace("ratio = 4", "ratio = 5"))
    assert check_bias_mirror(CASES / "bias_mirror_good.spice", path) == \
        ["8 output units found, bias_mirror.diode_units times ratio gives 10"]


def test_garbled_and_missing_netlists_raise():
    with pytest.raises(ValueError, match=r"bias_mirror_garbled\.spice:4: .*w=8,0e-6"):
        check_bias_mirror(CASES / "bias_mirror_garbled.spice", CASE_DESIGN)
    with pytest.raises(ValueError, match="netlist file not found"):
        check_bias_mirror(CASES / "bias_mirror_absent.spice", CASE_DESIGN)


# layout

@pytest.fixture(scope="module")
def layout(built_layout):
    return built_layout("bias_mirror")


def test_every_unit_is_placed_inside_the_ring(layout):
    regions = build.script_for("bias_mirror").regions
    top = layout.cell("bias_mirror")
    instances = list(top.each_inst())
    assert len(instances) == 14
    ring = regions["inner"]
    for instance in instances:
        box = instance.bbox().to_dtype(layout.dbu)
        assert ring.x0 < box.left and box.right < ring.x1
        assert ring.y0 < box.bottom and box.top < ring.y1
    assert regions["clearance"] <= design.guard_ring(design.load())["clearance_max_um"]


def test_ports_are_labelled_on_their_metal3_tracks(layout):
    regions = build.script_for("bias_mirror").regions
    top = layout.cell("bias_mirror")
    texts = {shape.text_string: shape.text_dpos for shape in top.shapes(layout.find_layer(30, 25)).each()
             if shape.is_text()}
    assert set(texts) == {"IREF", "IOUT"}
    for name, spot in texts.items():
        track = regions[name]
        assert track.x0 < spot.x < track.x1 and track.y0 < spot.y < track.y1, name
        assert track.width > 50 and track.height == pytest.approx(mos.TRACK_WIDTH)


def test_vss_reaches_the_ring_metal(layout):
    # four stacks tie the two VSS tracks to the ring, two cuts of each level or more
    regions = build.script_for("bias_mirror").regions
    top = layout.cell("bias_mirror")
    inner = regions["inner"]
    for side in (Rect(inner.x0, inner.y0, inner.x0 + mos.RING_MARGIN + mos.TIE_WIDTH, inner.y1),
                 Rect(inner.x1 - mos.RING_MARGIN - mos.TIE_WIDTH, inner.y0, inner.x1, inner.y1)):
        for level in ("Via1", "Via2"):
            assert gds.count_cuts(layout, top, level, side) >= 2
