"""The guard-ring check (saulen.checks.guard_ring) on layouts of tests/cases/guard_ring_layouts.py."""

import importlib.util
import io

import klayout.db as kdb
import pytest

from saulen import build, design, gds
from saulen.checks import guard_ring

ROOT = build.ROOT
_spec = importlib.util.spec_from_file_location("guard_ring_layouts",
                                               ROOT / "tests" / "cases" / "guard_ring_layouts.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

LIMITS = design.guard_ring(design.load())
W, C = LIMITS["width_um"], LIMITS["clearance_max_um"]
NO_RING = "no guard ring encloses it"
MARGIN = cases.MARGIN


def write(layout_spec, path):
    layout = kdb.Layout()
    layout.dbu = 0.001

    def fill(cell, spec):
        for layer, x0, y0, x1, y1 in spec.get("shapes", []):
            cell.shapes(layout.layer(*gds.LAYERS[layer])).insert(kdb.DBox(x0, y0, x1, y1))
        for layer, string, x, y in spec.get("texts", []):
            cell.shapes(layout.layer(*gds.LAYERS[layer])).insert(kdb.DText(string, kdb.DTrans(x, y)))

    top = layout.create_cell("top")
    for name, spec in layout_spec.get("cells", {}).items():
        fill(layout.create_cell(name), spec)
    fill(top, layout_spec)
    for name, x, y in layout_spec.get("instances", []):
        top.insert(kdb.DCellInstArray(layout.cell(name).cell_index(), kdb.DTrans(x, y)))
    layout.write(str(path))
    return path


def check(tmp_path, **layouts):
    """Runs the check on the named layouts; returns its exit code and lines."""
    paths = [str(write(spec, tmp_path / f"{name}.gds")) for name, spec in layouts.items()]
    out = io.StringIO()
    code = guard_ring.run(paths, out=out)
    return code, out.getvalue().splitlines()


def test_one_grid_step_gap_fails_and_closed_ring_passes(tmp_path):
    code, lines = check(tmp_path, gap=cases.npn_in_ring(W, gap=0.005))
    assert code == 1 and NO_RING in lines[0] and lines[-1] == "guard rings: FAIL (1 device)"
    code, lines = check(tmp_path, closed=cases.npn_in_ring(W))
    assert code == 0 and "npn13G2 at (2.000, 1.000) um: PASS" in lines[0]
    assert lines[-1] == "guard rings: PASS"


def test_ring_width(tmp_path):
    code, lines = check(tmp_path, narrow=cases.npn_in_ring(W - 0.005))
    assert code == 1 and f"ring {W - 0.005:.3f} um wide, under width_um" in lines[0]
    code, lines = check(tmp_path, exact=cases.npn_in_ring(W))
    assert code == 0 and f"ptap ring {W:.3f} um wide" in lines[0]


def test_ring_clearance(tmp_path):
    code, lines = check(tmp_path, far=cases.npn_far(W, C, 0.005))
    assert code == 1
    for side in ("left", "right", "bottom", "top"):
        assert f"ring inner edge {C + 0.005:.3f} um from the device's {side} side" in lines[0]
    code, lines = check(tmp_path, exact=cases.npn_far(W, C, 0.0))
    assert code == 0 and f"inner edge {C:.3f} um away" in lines[0]


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_one_side_past_the_limit(tmp_path, side):
    code, lines = check(tmp_path, far=cases.npn_one_side(W, C, side, 0.005))
    assert code == 1 and lines[-1] == "guard rings: FAIL (1 device)"
    assert lines[0].endswith(f"FAIL: ring inner edge {C + 0.005:.3f} um from the device's {side} side, "
                             f"over clearance_max_um {C:g} um")
    code, lines = check(tmp_path, exact=cases.npn_one_side(W, C, side, 0.0))
    assert code == 0 and f"inner edge {C:.3f} um away" in lines[0]


@pytest.mark.parametrize("far_listed_first", [True, False])
@pytest.mark.parametrize("far_side", ["left", "right"])
def test_shared_ring_names_the_far_device(tmp_path, far_side, far_listed_first):
    code, lines = check(tmp_path, row=cases.shared_row(W, C, far_side, far_listed_first))
    far, near = ("2.000", "8.000") if far_side == "left" else ("8.000", "2.000")
    assert code == 1 and len(lines) == 3 and lines[-1] == "guard rings: FAIL (1 device)"
    assert any(f"npn13G2 at ({far}, 1.000) um: FAIL: ring inner edge {C + 0.005:.3f} um from the device's "
               f"{far_side} side" in line for line in lines)
    assert any(f"npn13G2 at ({near}, 1.000) um: PASS" in line for line in lines)


def test_gap_inside_a_row(tmp_path):
    code, lines = check(tmp_path, wide=cases.row_gaps(W, [C + 0.005]))
    assert code == 1 and lines[-1] == "guard rings: FAIL (2 devices)"
    assert f"next device {C + 0.005:.3f} um from the device's right side" in lines[0]
    assert f"next device {C + 0.005:.3f} um from the device's left side" in lines[1]
    code, lines = check(tmp_path, exact=cases.row_gaps(W, [C]))
    assert code == 0 and all(f"inner edge {C:.3f} um away" in line for line in lines[:2])


def test_row_of_three_judged_to_the_nearest_neighbour(tmp_path):
    # the first device's right side sees the second 3 um away, not the third 10 um away
    code, lines = check(tmp_path, three=cases.row_gaps(W, [3.0, 3.0]))
    assert code == 0 and len(lines) == 4
    assert all("inner edge 3.000 um away" in line for line in lines[:3])


@pytest.mark.parametrize("near_left", [True, False])
def test_notched_hole_judged_at_its_far_part(tmp_path, near_left):
    code, lines = check(tmp_path, notch=cases.notched(W, C, 0.005, near_left))
    assert code == 1 and f"ring inner edge {C + 0.005:.3f} um from the device's top side" in lines[0]
    code, lines = check(tmp_path, exact=cases.notched(W, C, 0.0, near_left))
    assert code == 0 and f"inner edge {C:.3f} um away" in lines[0]


def test_shelf_between_devices_bounds_both(tmp_path):
    # the ring's top and the other device lie beyond the shelf
    code, lines = check(tmp_path, shelf=cases.shelf(W, C))
    assert code == 0 and len(lines) == 3
    assert f"inner edge {MARGIN:.3f} um away" in lines[0]
    assert f"inner edge {C - 2.5:.3f} um away" in lines[1]


@pytest.mark.parametrize("neighbour_left", [True, False])
def test_neighbour_over_part_of_a_side(tmp_path, neighbour_left):
    code, lines = check(tmp_path, part=cases.partial_neighbour(W, C, neighbour_left))
    assert code == 1 and lines[-1] == "guard rings: FAIL (1 device)"
    assert lines[0].endswith(f"npn13G2 at (2.000, 1.000) um: FAIL: ring inner edge {C + 0.005:.3f} um from "
                             f"the device's top side, over clearance_max_um {C:g} um")
    assert ": PASS" in lines[1]


@pytest.mark.parametrize("bare_first", [False, True])
def test_two_devices_names_the_one_without_a_ring(tmp_path, bare_first):
    code, lines = check(tmp_path, two=cases.two_devices(W, C, bare_first))
    bare, ringed = ("2.000", "32.000") if bare_first else ("32.000", "2.000")
    assert code == 1 and len(lines) == 3 and lines[-1] == "guard rings: FAIL (1 device)"
    assert any(f"npn13G2 at ({bare}, 1.000) um: FAIL: {NO_RING}" in line for line in lines)
    assert any(f"npn13G2 at ({ringed}, 1.000) um: PASS" in line for line in lines)


def test_ring_not_tied_to_vss_fails(tmp_path):
    code, lines = check(tmp_path, vdd=cases.not_tied(W, C))
    assert code == 1 and "not tied to VSS" in lines[0]


def test_no_device_passes_and_is_reported(tmp_path):
    # an rppd and a cmim are not devices for this check
    code, lines = check(tmp_path, passives=cases.no_device(W, C))
    assert code == 0 and lines == ["passives.gds: no npn13G2 or MOS device", "guard rings: PASS"]


def test_mos_devices_each_in_a_ring(tmp_path):
    code, lines = check(tmp_path, mos=cases.mos_block(W, C))
    assert code == 0 and len(lines) == 3
    assert "sg13_lv_pmos at (1.000, 1.000) um: PASS" in lines[0]
    assert "sg13_hv_nmos at (21.000, 1.000) um: PASS" in lines[1]


def test_missing_garbled_and_absent_gds_fail(tmp_path):
    good = write(cases.npn_in_ring(W), tmp_path / "good.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(good.read_bytes()[:200])
    for paths, words in (([str(tmp_path / "missing.gds")], "no such GDS file"),
                         ([str(garbled)], "not a readable GDS"),
                         ([str(tmp_path / "empty")], "no GDS file in this folder")):
        (tmp_path / "empty").mkdir(exist_ok=True)
        out = io.StringIO()
        assert guard_ring.run(paths, out=out) == 1
        assert words in out.getvalue() and out.getvalue().splitlines()[-1].startswith("guard rings: FAIL")


def test_missing_design_section_fails(tmp_path):
    toml = tmp_path / "design.toml"
    toml.write_text('kit = "ihp-sg13g2"\n')
    out = io.StringIO()
    assert guard_ring.run([str(write(cases.npn_in_ring(W), tmp_path / "a.gds"))], toml, out=out) == 2
    assert "a [guard_ring] table" in out.getvalue() and "guard rings: FAIL" in out.getvalue()


def test_built_gain_cell_passes():
    # needs make layouts (make test runs make all first)
    path = ROOT / "build" / "gds" / "gain_cell.gds"
    assert path.is_file(), f"{path} is missing: run make layouts first"
    lines, failed = guard_ring.check_file(path, LIMITS)
    assert failed == 0 and len(lines) == 2
    assert all("npn13G2 at" in line and ": PASS" in line for line in lines)
