import os
import re
import subprocess
from pathlib import Path

import pytest

from saulen import design
from saulen.netlist import check_driver40_core, read_subcircuit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CASE_DESIGN = CASES / "driver40_core_design.toml"
PORTS = ("IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 T1 T2 T3 T4 T5 T6 "
         "INEND VCC VTERM IREF VSS").split()
HIERARCHY = ["driver40_core", "gain_cell", "termination", "finger_resistor", "bias_generator", "bias_mirror"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)

    # The kit's xschemrc sources files under $PDK, and a shell may name another kit there, so we
    # set PDK as the Makefile exports it.
    environment = {**os.environ, "HOME": str(home), "PDK": "ihp-sg13g2",
                   "PDK_ROOT": os.environ.get("PDK_ROOT") or "/opt/pdk"}
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschemrc", "--tcl", "set undo_type memory",
                    "-o", str(folder), "-N", "driver40_core.spice", "driver40_core.sch"],
                   cwd=ROOT / "xschem", env=environment, check=True, stdout=subprocess.DEVNULL, timeout=300)
    path = folder / "driver40_core.spice"
    assert path.is_file() and path.stat().st_size > 0
    return path


def changed_design(tmp_path, key, value):
    text = CASE_DESIGN.read_text()
    line = re.compile(rf"^{key} = .*$", re.MULTILINE)
    assert len(line.findall(text)) == 1, key
    path = tmp_path / "design.toml"
    path.write_text(line.sub(f"{key} = {value}", text))
    return path


def cut_netlist(tmp_path, start, end=".ends\n"):
    # the good case without the lines from start up to and including the next end
    text = (CASES / "driver40_core_good.spice").read_text()
    first = text.index(start)
    path = tmp_path / "driver40_core.spice"
    path.write_text(text[:first] + text[text.index(end, first) + len(end):])
    return path


# built netlist

def test_built_netlist_matches_design(built):
    assert check_driver40_core(built, design.DESIGN_FILE) == []


def test_built_netlist_holds_the_hierarchy_once(built):
    text = built.read_text()
    assert "IS MISSING" not in text
    names = re.findall(r"^\.subckt (\S+)", text, re.MULTILINE | re.IGNORECASE)
    assert sorted(names) == sorted(HIERARCHY)


def test_built_netlist_port_order(built):
    assert read_subcircuit(built, "driver40_core").ports == PORTS


# cases

def test_good_case_passes():
    assert check_driver40_core(CASES / "driver40_core_good.spice", CASE_DESIGN) == []


@pytest.mark.parametrize("case, expected", [
    ("seven_cells", ["gain cell on tap 8: 0 devices found, driver.cells is 8, so the circuit has 1"]),
    ("out_swapped", ["XC3 (line 5) is a gain_cell on IN3 OUT4 CAS3 VSS, which is no driver40_core device",
                     "XC4 (line 6) is a gain_cell on IN4 OUT3 CAS4 VSS, which is no driver40_core device",
                     "gain cell on tap 3: 0 devices found, driver.cells is 8, so the circuit has 1",
                     "gain cell on tap 4: 0 devices found, driver.cells is 8, so the circuit has 1"]),
    ("in_swapped", ["XC3 (line 5) is a gain_cell on IN4 OUT3 CAS3 VSS, which is no driver40_core device",
                    "XC4 (line 6) is a gain_cell on IN3 OUT4 CAS4 VSS, which is no driver40_core device",
                    "gain cell on tap 3: 0 devices found, driver.cells is 8, so the circuit has 1",
                    "gain cell on tap 4: 0 devices found, driver.cells is 8, so the circuit has 1"]),
    ("rin_on_vss", ["XRIN (line 13) is a rppd on INEND VSS VSS, which is no driver40_core device",
                    "input termination: 0 devices found, the circuit has 1"]),
    ("cta_m4", ["VTERM upper caps: 4 devices found, driver40_core.vterm_caps is 5"]),
    ("levels_swapped", ["XCTA (line 17) is a cap_cmim on VTM VTB, which is no driver40_core device",
                        "XCTB (line 19) is a cap_cmim on VTERM VSS, which is no driver40_core device",
                        "VTERM upper caps: 0 devices found, driver40_core.vterm_caps is 5",
                        "VTERM lower caps: 0 devices found, driver40_core.vterm_caps is 5"]),
    ("rvt_short", ["XRVT (line 18) l = 0.65 um, driver40_core.vterm_damping_length_um is 0.7"]),
    ("extra_cap", ["XCX (line 20) is a cap_cmim on VBB VSS, which is no driver40_core device"]),
    ("bleeder_missing", ["VTERM lower bleeder: 0 devices found, the circuit has 1"]),
])
def test_cases_that_fail(case, expected):
    assert check_driver40_core(CASES / f"driver40_core_{case}.spice", CASE_DESIGN) == expected


def test_cell_count_follows_the_design(tmp_path):
    path = changed_design(tmp_path, "cells", 7)
    path.write_text(path.read_text()
                    .replace("output_widths_um = [16.1, 15.4, 14.7, 13.95, 13.25, 13.95, 14.7, 15.4, 16.1]",
                             "output_widths_um = [16.1, 15.4, 14.7, 13.95, 13.95, 14.7, 15.4, 16.1]")
                    .replace("[1.42, 4.82, 8.48, 12.38, 14.795, 16.825, 18.63, 9.455]",
                             "[1.42, 4.82, 8.48, 12.38, 14.795, 16.825, 18.63]"))
    mismatches = check_driver40_core(CASES / "driver40_core_good.spice", path)
    assert mismatches[0].endswith("design order is IN1 IN2 IN3 IN4 IN5 IN6 IN7 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 "
                                  "OUT7 T1 T2 T3 T4 T5 T6 INEND VCC VTERM IREF VSS")
    assert "XC8 (line 10) is a gain_cell on IN8 OUT8 CAS8 VSS, which is no driver40_core device" in mismatches
    assert not [text for text in mismatches if text.startswith("gain cell on tap")]


def test_garbled_netlist_raises():
    with pytest.raises(ValueError, match=r"driver40_core_garbled\.spice:19: .*'l='"):
        check_driver40_core(CASES / "driver40_core_garbled.spice", CASE_DESIGN)


def test_missing_netlist_raises():
    with pytest.raises(ValueError, match="netlist file not found"):
        check_driver40_core(CASES / "driver40_core_absent.spice", CASE_DESIGN)


@pytest.mark.parametrize("cell", ["driver40_core", "gain_cell", "termination", "finger_resistor", "bias_generator",
                                  "bias_mirror"])
def test_netlist_without_a_subcircuit_raises(tmp_path, cell):
    path = cut_netlist(tmp_path, f".subckt {cell} ")
    with pytest.raises(ValueError, match=rf"no \.subckt {cell}"):
        check_driver40_core(path, CASE_DESIGN)


def test_subcircuit_given_twice_raises(tmp_path):
    text = (CASES / "driver40_core_good.spice").read_text()
    start = text.index(".subckt gain_cell ")
    path = tmp_path / "driver40_core.spice"
    path.write_text(text + "\n" + text[start:text.index(".ends\n", start) + 6])
    with pytest.raises(ValueError, match=r"\.subckt gain_cell again, first at line 24"):
        check_driver40_core(path, CASE_DESIGN)


def test_bad_design_raises(tmp_path):
    path = changed_design(tmp_path, "vterm_caps", 0)
    with pytest.raises(design.ParameterError, match="driver40_core.vterm_caps"):
        check_driver40_core(CASES / "driver40_core_good.spice", path)
    with pytest.raises(design.ParameterError, match="design file"):
        check_driver40_core(CASES / "driver40_core_good.spice", tmp_path / "absent.toml")
