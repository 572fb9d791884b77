import csv
import subprocess

import pytest

from saulen import design, pdk
from saulen.studies import driver_sim, termination

ROOT = termination.ROOT
COUNTS = {"Cont": 56, "Via1": 47, "Via2": 312, "Via3": 312, "Via4": 312, "TopVia1": 63, "TopVia2": 8}


@pytest.fixture(scope="module")
def built():
    subprocess.run(["make", "-s", "build/gds/finger_resistor.gds"], cwd=ROOT, check=True)
    return termination.FINGER_GDS


@pytest.fixture
def values():
    return design.load()


# stacks

def test_stack_ohm_by_hand():
    # 15/56 + 9/47 + 3 x 9/312 + 2.2/63 + 1.1/8
    hand = 0.267857 + 0.191489 + 0.086538 + 0.034921 + 0.1375
    assert termination.stack_ohm(COUNTS) == pytest.approx(hand, abs=1e-5)


def test_stack_without_a_level_fails():
    counts = dict(COUNTS, TopVia1=0)
    with pytest.raises(termination.StudyError, match="TopVia1"):
        termination.stack_ohm(counts)


@pytest.mark.parametrize("changes, level", [({"TopVia2": 1}, "TopVia2"), ({"Cont": 50, "TopVia2": 9}, "Cont"),
                                            ({"Cont": 60, "Via3": 40}, "Via3")])
def test_least_margin_picks_the_weakest_level(changes, level):
    margin, found = termination.least_margin(dict(COUNTS, **changes), 16.0)
    assert found == level
    assert margin == pytest.approx(dict(COUNTS, **changes)[level] * termination.CUT_MA[level] / 16.0)


def test_built_finger_stacks_carry_the_self_biased_share(built, values):
    # finding 6: each head's contacts and vias hold one finger's share of 100 mA
    params = design.termination(values)
    cuts = termination.stack_cuts(params, built)
    for side in ("LINE", "SUPPLY"):
        margin, level = termination.least_margin(cuts[side], params["finger_share_ma"])
        assert margin >= 1.0, f"{side} {level}"
        assert cuts[side]["Cont"] == params["contacts_per_head"] == 56


def test_stack_cuts_refuse_missing_and_garbled_gds(tmp_path, values):
    params = design.termination(values)
    with pytest.raises(termination.StudyError, match="missing"):
        termination.stack_cuts(params, tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(termination.StudyError):
        termination.stack_cuts(params, garbled)


# parts

def test_finger_at_typical_is_the_kit_closed_form(values):
    params = design.termination(values)
    assert termination.finger_ohm(params, 260.0, 27.0) == pytest.approx(
        pdk.rppd_ohm(params["finger_width_um"], params["finger_length_um"]), rel=1e-9)


def test_finger_moves_the_right_way(values):
    params = design.termination(values)
    typical = termination.finger_ohm(params, 260.0, 27.0)
    # body 170 ppm/K over 58 K, about +1 %; the heads' -950 ppm/K is on 3.6 ohm only
    assert termination.finger_ohm(params, 260.0, 85.0) == pytest.approx(typical * 1.0094, rel=2e-3)
    assert termination.finger_ohm(params, 286.0, 27.0) > typical > termination.finger_ohm(params, 234.0, 27.0)


def test_paper_numbers():
    found = termination.paper()
    assert found["resistors_ohm"] == pytest.approx(41.4)
    assert found["series_sum_ohm"] == pytest.approx(45.9)
    assert found["metal_in_fingers_ohm"] == pytest.approx(45.9)
    assert 41.4 < found["metal_along_extension_ohm"] < 45.9


# simulated figures

def write_values(tmp_path, rows, header="row,where,value,unit,netlist"):
    path = tmp_path / "values.csv"
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def test_simulated_reads_its_row(tmp_path):
    path = write_values(tmp_path, ["termination_resistance,typical,46.04,ohm,layout",
                                   "gain_cell_gm,typical,30.0,mS,layout"])
    assert termination.simulated(path) == {"typical": 46.04}


@pytest.mark.parametrize("rows, header, words", [
    (["termination_resistance,typical,4x.0,ohm,layout"], "row,where,value,unit,netlist", "not a number"),
    (["gain_cell_gm,typical,30.0,mS,layout"], "row,where,value,unit,netlist", "holds no"),
    (["termination_resistance,typical,46.0"], "row,corner,figure", "no row, where and value"),
])
def test_simulated_refuses_bad_files(tmp_path, rows, header, words):
    with pytest.raises(termination.StudyError, match=words):
        termination.simulated(write_values(tmp_path, rows, header))


def test_simulated_refuses_a_missing_file(tmp_path):
    with pytest.raises(termination.StudyError, match="missing"):
        termination.simulated(tmp_path / "values.csv")


def test_study_needs_every_corner(built, values):
    with pytest.raises(termination.StudyError, match="slow_hot_res_high"):
        termination.study(values, driver_sim.corners(), {"typical": 46.0}, built)


# committed table against a fresh solve and the extracted simulation

def test_committed_table_is_current_and_close_to_the_extraction(built, values):
    with open(termination.TABLE) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    committed = {row["corner"]: row for row in rows}
    figures = {name: float(row["simulated_ohm"]) for name, row in committed.items()}
    fresh, _ = termination.study(values, driver_sim.corners(), figures, built)
    assert len(fresh) == 5
    for entry in fresh:
        row = committed[entry["corner"]]
        assert entry["ladder_ohm"] == pytest.approx(float(row["ladder_ohm"]), abs=1e-3)
        # the hand ladder and the extracted termination_dc agree within 1 %
        assert abs(entry["difference_pct"]) < 1.0
