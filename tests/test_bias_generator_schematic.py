import re
import subprocess
from pathlib import Path

import pytest

from saulen import design
from saulen.netlist import check_bias_generator, read_subcircuit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CASE_DESIGN = CASES / "bias_generator_design.toml"
BUILT = ROOT / "build" / "netlists" / "bias_generator.spice"


@pytest.fixture(scope="module")
def built():
    subprocess.run(["make", "--no-print-directory", "build/netlists/bias_generator.spice"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    return BUILT


def changed_design(tmp_path, source, key, value):
    # one line of a design file replaced, comments and all other keys kept
    text = source.read_text()
    line = re.compile(rf"^{key} = .*$", re.MULTILINE)
    assert len(line.findall(text)) == 1, key
    path = tmp_path / "design.toml"
    path.write_text(line.sub(f"{key} = {value}", text))
    return path


# built netlist

def test_built_netlist_matches_design(built):
    assert check_bias_generator(built, design.DESIGN_FILE) == []


def test_built_netlist_names_the_probed_nets(built):
    cell = read_subcircuit(built, "bias_generator")
    nets = {node for device in cell.devices for node in device.nodes}
    assert {"IOUT", "RC", "RM", "RB", "RE", "MB", "ME", "TAIL", "D1", "G", "CASTOP"} <= nets
    assert not [net for net in nets if net.startswith("net")]


def test_design_change_is_caught(built, tmp_path):
    lengths = design.bias_generator(design.load())["divider_lengths_um"]
    lengths[0] += 0.01
    path = changed_design(tmp_path, design.DESIGN_FILE, "divider_lengths_um", [round(value, 3) for value in lengths])
    mismatches = check_bias_generator(built, path)
    assert len(mismatches) == 1, mismatches
    assert "XS1" in mismatches[0] and "divider_lengths_um[0]" in mismatches[0]


# cases

def test_good_case_passes():
    assert check_bias_generator(CASES / "bias_generator_good.spice", CASE_DESIGN) == []


def test_divider_lengths_in_reverse_order():
    mismatches = check_bias_generator(CASES / "bias_generator_divider_reversed.spice", CASE_DESIGN)
    assert len(mismatches) == 8, mismatches
    assert "XS1 (line 32) l = 9.455 um, bias_generator.divider_lengths_um[0] is 1.42" in mismatches
    assert "XS8 (line 25) l = 1.42 um, bias_generator.divider_lengths_um[7] is 9.455" in mismatches


@pytest.mark.parametrize("case, words", [
    ("sink_19", ["divider sink on CAS1: 19 units found, bias_generator.divider_units is 20"]),
    ("follower_sink_11", ["follower sink on VBB: 11 units found, bias_generator.follower_units is 10"]),
    ("replica_nx2", ["replica Q1R (XQ1R, line 7) Nx is 2, bias_generator.replica_nx is 1"]),
    ("pass_wrong_net", ["XP5 (line 23) is a sg13_hv_pmos on CAS8 G VCC VCC, which is no bias_generator device",
                        "pass P5: 0 units found, bias_generator.pass_units is 7"]),
    ("missing_port", ["ports are IREF VCC VBB CAS1 CAS2 CAS3 CAS4 CAS5 CAS6 CAS7 VSS, design order is "
                      "IREF VCC VBB CAS1 CAS2 CAS3 CAS4 CAS5 CAS6 CAS7 CAS8 VSS"]),
    ("miller_short", ["XCM (line 24) l = 69.99 um, bias_generator.miller_cap_width_um is 70"]),
    ("rppd_divider", ["XS3 (line 30) is a rppd on CAS4 CAS3 VSS",
                      "divider CAS4 to CAS3: 0 devices found, the circuit has 1"]),
    ("pmos_fingers", ["XP1 (line 5) ng is 2, bias_generator.pmos_unit_fingers is 4"]),
    ("mirror_long", ["XM2 (line 38) l = 2.01 um, bias_mirror.unit_length_um is 2"]),
])
def test_cases_that_fail(case, words):
    mismatches = check_bias_generator(CASES / f"bias_generator_{case}.spice", CASE_DESIGN)
    assert len(mismatches) == len(words), mismatches
    for mismatch, word in zip(mismatches, words):
        assert word in mismatch


def test_tap_count_follows_the_design(tmp_path):
    path = changed_design(tmp_path, CASE_DESIGN, "cells", 7)
    path.write_text(path.read_text()
                    .replace("output_widths_um = [16.1, 15.4, 14.7, 13.95, 13.25, 13.95, 14.7, 15.4, 16.1]",
                             "output_widths_um = [16.1, 15.4, 14.7, 13.95, 13.95, 14.7, 15.4, 16.1]")
                    .replace("[1.42, 4.82, 8.48, 12.38, 14.795, 16.825, 18.63, 9.455]",
                             "[1.42, 4.82, 8.48, 12.38, 14.795, 16.825, 18.63]"))
    mismatches = check_bias_generator(CASES / "bias_generator_good.spice", path)
    assert mismatches[0].endswith("design order is IREF VCC VBB CAS1 CAS2 CAS3 CAS4 CAS5 CAS6 CAS7 VSS")
    assert any("XS8" in text and "no bias_generator device" in text for text in mismatches)
    assert "divider CASTOP to CAS7: 0 devices found, the circuit has 1" in mismatches


def test_garbled_netlist_raises():
    with pytest.raises(ValueError, match=r"bias_generator_garbled\.spice:9: .*w=0,5e-6"):
        check_bias_generator(CASES / "bias_generator_garbled.spice", CASE_DESIGN)


def test_missing_netlist_raises():
    with pytest.raises(ValueError, match="netlist file not found"):
        check_bias_generator(CASES / "bias_generator_absent.spice", CASE_DESIGN)


def test_netlist_without_the_mirror_raises(tmp_path):
    text = (CASES / "bias_generator_good.spice").read_text()
    path = tmp_path / "bias_generator.spice"
    path.write_text(text[:text.index(".subckt bias_mirror")])
    with pytest.raises(ValueError, match=r"no \.subckt bias_mirror"):
        check_bias_generator(path, CASE_DESIGN)


def test_bad_design_raises(tmp_path):
    path = changed_design(tmp_path, CASE_DESIGN, "divider_units", 0)
    with pytest.raises(design.ParameterError, match="bias_generator.divider_units"):
        check_bias_generator(CASES / "bias_generator_good.spice", path)
    with pytest.raises(design.ParameterError, match="design file"):
        check_bias_generator(CASES / "bias_generator_good.spice", tmp_path / "absent.toml")
