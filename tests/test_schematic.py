import subprocess
from pathlib import Path

import pytest

from saulen.netlist import (check_finger_resistor, check_gain_cell, check_guard_ring, check_termination,
                            parse_value, read_subcircuit)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "designs" / "driver40.toml"
CASE_DESIGN = CASES / "design_nx6_re30.toml"
TERMINATION_DESIGN = CASES / "design_termination.toml"
NETLISTS = ROOT / "build" / "netlists"


@pytest.fixture(scope="module")
def netlists():
    # We call make every time, not only when a netlist is missing, because
    # it also rebuilds a netlist that is older than its schematic.
    subprocess.run(["make", "--no-print-directory", "netlists"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    return NETLISTS


# built netlists

def test_gain_cell_matches_design(netlists):
    assert check_gain_cell(netlists / "gain_cell.spice", DESIGN) == []


def test_guard_ring_matches_design(netlists):
    assert check_guard_ring(netlists / "guard_ring.spice", DESIGN) == []


def test_finger_resistor_matches_design(netlists):
    assert check_finger_resistor(netlists / "finger_resistor.spice", DESIGN) == []


def test_termination_matches_design(netlists):
    assert check_termination(netlists / "termination.spice", DESIGN) == []


def test_gain_cell_devices(netlists):
    cell = read_subcircuit(netlists / "gain_cell.spice", "gain_cell")

    assert cell.ports == ["IN", "OUT", "CAS", "VSS"]
    assert sorted(device.model for device in cell.devices) == \
        ["cap_cmim", "npn13G2", "npn13G2", "rppd", "rppd"]
    assert all(device.name.startswith("X") for device in cell.devices)

    for device in cell.of_model("rppd"):
        assert device.nodes == ["emit", "VSS", "VSS"]
        assert device.params["b"] == 0 and device.params["m"] == 1
    assert cell.of_model("cap_cmim")[0].nodes == ["CAS", "VSS"]


def test_netlists_hold_no_models(netlists):
    for path in netlists.glob("*.spice"):
        cards = [line.split()[0].lower() for line in path.read_text().splitlines() if line.strip()]
        assert not {".include", ".lib", ".param", ".control"} & set(cards), path


# reader

@pytest.mark.parametrize("text, value", [
    ("6", 6.0),
    ("6.5u", 6.5e-6),
    ("1.0e-6", 1e-6),
    ("44.7U", 44.7e-6),
    ("3p", 3e-12),
    ("2f", 2e-15),
    ("7n", 7e-9),
    ("5m", 5e-3),
    ("2meg", 2e6),
    ("1.5k", 1.5e3),
])
def test_parse_value(text, value):
    assert parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1,23u", "u", "6.5x", "", "{w}"])
def test_parse_value_refuses(text):
    with pytest.raises(ValueError):
        parse_value(text)


# cases

def test_rppd_length_off_by_10nm():
    mismatches = check_gain_cell(CASES / "netlist_rppd_long.spice", CASE_DESIGN)
    assert len(mismatches) == 1
    assert "XR2" in mismatches[0] and "l = 1.24 um" in mismatches[0]


@pytest.mark.parametrize("case, role, name", [
    ("netlist_q1_nx5.spice", "Q1", "XQ1"),
    ("netlist_q2_nx5.spice", "Q2", "XQ2"),
])
def test_nx_on_one_transistor(case, role, name):
    mismatches = check_gain_cell(CASES / case, CASE_DESIGN)
    assert len(mismatches) == 1
    assert mismatches[0].startswith(f"{role} ({name}") and "Nx is 5" in mismatches[0]


def test_scale_suffixes_match():
    assert check_gain_cell(CASES / "netlist_si_suffixes.spice", CASE_DESIGN) == []


def test_port_order():
    mismatches = check_gain_cell(CASES / "netlist_port_order.spice", CASE_DESIGN)
    assert mismatches == ["gain_cell ports are VSS IN OUT CAS, design order is IN OUT CAS VSS"]


def test_garbled_line_raises():
    with pytest.raises(ValueError, match=r"netlist_garbled\.spice:7: .*l=1,23e-6"):
        read_subcircuit(CASES / "netlist_garbled.spice", "gain_cell")


def test_missing_file_raises():
    with pytest.raises(ValueError, match=r"netlist_absent\.spice: netlist file not found"):
        check_gain_cell(CASES / "netlist_absent.spice", CASE_DESIGN)


def test_missing_subckt_raises():
    with pytest.raises(ValueError, match=r"netlist_no_subckt\.spice:2: device outside any \.subckt"):
        read_subcircuit(CASES / "netlist_no_subckt.spice", "gain_cell")


def test_file_without_subckt_raises(tmp_path):
    path = tmp_path / "netlist_comments.spice"
    path.write_text("* nothing but a comment\n.end\n")
    with pytest.raises(ValueError, match=r"netlist_comments\.spice: no \.subckt found"):
        read_subcircuit(path, "gain_cell")


def test_other_subckt_raises(tmp_path):
    path = tmp_path / "netlist_other.spice"
    path.write_text(".subckt guard_ring VSS\n.ends\n")
    with pytest.raises(ValueError, match=r"no \.subckt gain_cell \(found guard_ring\)"):
        read_subcircuit(path, "gain_cell")


def test_model_include_raises(tmp_path):
    path = tmp_path / "netlist_include.spice"
    path.write_text(".lib cornerHBT.lib hbt_typ\n.subckt guard_ring VSS\n.ends\n")
    with pytest.raises(ValueError, match=r"netlist_include\.spice:1: unexpected control card"):
        read_subcircuit(path, "guard_ring")


# termination cases

def test_termination_case_passes():
    assert check_termination(CASES / "termination_good.spice", TERMINATION_DESIGN) == []


@pytest.mark.parametrize("case, words", [
    ("termination_five_fingers.spice", ["5 finger_resistor", "hang off T1 T2 T4 T5 T6"]),
    ("termination_two_on_t2.spice", ["hang off T1 T2 T2 T4 T5 T6"]),
    ("termination_finger_to_vss.spice", ["XF5", "returns to VSS VSS"]),
    ("termination_finger_long.spice", ["XR1", "l = 19.975 um"]),
    ("termination_finger_reversed.spice", ["XR1", "runs SUPPLY LINE VSS"]),
])
def test_termination_cases_fail(case, words):
    mismatches = check_termination(CASES / case, TERMINATION_DESIGN)
    expected = 2 if case == "termination_five_fingers.spice" else 1
    assert len(mismatches) == expected, mismatches
    text = " | ".join(mismatches)
    for word in words:
        assert word in text


def test_termination_garbled_line_raises():
    with pytest.raises(ValueError, match=r"termination_garbled\.spice:6: .*w=19,2u"):
        check_termination(CASES / "termination_garbled.spice", TERMINATION_DESIGN)


def test_termination_finger_count_from_design(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text(TERMINATION_DESIGN.read_text().replace("fingers = 6", "fingers = 5"))
    mismatches = check_termination(CASES / "termination_good.spice", design)
    assert any("design order is T1 T2 T3 T4 T5 VTERM VSS" in text for text in mismatches)
    assert any("termination.fingers is 5" in text for text in mismatches)
