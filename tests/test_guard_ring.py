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
    assert f"ring inner edge {C + 0.005:.3f} um from the device, over clearance_max_um" in lines[0]
    code, lines = check(tmp_path, exact=cases.npn_far(W, C, 0.0))
    assert code == 0 and f"inner edge {C:.3f} um away" in lines[0]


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
