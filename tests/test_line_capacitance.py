from pathlib import Path

import pytest

from saulen import calibration, magic
from saulen.calibration import CalibrationError
from saulen.tcl import Rect, Script

CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("width", calibration.WIDTHS_UM)
def test_extracted_strip_against_model(tmp_path, width):
    result = calibration.measure(width, work=tmp_path)
    assert result.agrees, (f"Magic {result.magic:.1f} aF/um ({result.plane:.1f} to the plane), "
                           f"model {result.model:.1f} aF/um, "
                           f"ratio {result.ratio:.3f}")


@pytest.mark.parametrize("name", ["calibration_garbled.spice", "calibration_no_plane.spice",
                                  "calibration_absent.spice"])
def test_unusable_netlist_raises(name):
    with pytest.raises(CalibrationError):
        calibration.strip_capacitance(CASES / name)


def test_magic_error_raises(tmp_path):
    script = Script("broken")
    script.begin()
    script.paint("metalX", Rect(0, 0, 1, 1))
    with pytest.raises(CalibrationError, match="metalX"):
        calibration.run_magic(script, tmp_path / "broken")


def test_per_length_difference():
    # to the plane, 100 um: 5.1 fF + 1.2 fF = 6.3 fF, 300 um: 18.3 fF (written as 0.0183p)
    # (18.3 - 6.3) fF / (300 - 100) um = 12 fF / 200 um = 60 aF/um
    # with the substrate node, 6.3 + 4.4 = 10.7 fF and 18.3 + 13.1 = 31.4 fF, so 20.7 fF / 200 um
    short_plane, short = calibration.strip_capacitance(CASES / "calibration_100um.spice")
    long_plane, long = calibration.strip_capacitance(CASES / "calibration_300um.spice")
    assert short_plane == pytest.approx(6.3e-15, rel=1e-9)
    assert short == pytest.approx(10.7e-15, rel=1e-9)
    assert calibration.per_length((100, short_plane), (300, long_plane)) == pytest.approx(60.0, rel=1e-6)
    assert calibration.per_length((100, short), (300, long)) == pytest.approx(103.5, rel=1e-6)
    with pytest.raises(CalibrationError):
        calibration.per_length((300, long), (100, short))


def test_a_path_with_error_in_it_is_no_error(tmp_path):
    # Magic echoes the script's path, and a folder name such as test_error_case must not fail the run
    script = Script("fine")
    script.begin()
    script.paint("metal1", Rect(0, 0, 1, 1))
    script.lines.append('puts "extracted fine"')
    folder = tmp_path / "test_error_case"
    folder.mkdir()
    (folder / "script.tcl").write_text(script.text())
    assert "extracted fine" in magic.run(folder / "script.tcl", folder)


# tolerance edges

def strip(magic, model, width=4.0):
    return calibration.Result(width, magic, model, plane=0.8 * magic)


@pytest.mark.parametrize("magic, model, agrees", [
    (130.0, 100.0, True),
    (131.0, 100.0, False),
    (100.0 / calibration.TOLERANCE, 100.0, True),
    (100.0, 131.0, False),
])
def test_ratio_against_the_tolerance(magic, model, agrees):
    assert strip(magic, model).agrees == agrees


def test_edge_cases_sit_exactly_on_the_limits():
    # 100 / 130 rounds one ulp above 1 / 1.3 and would pass without touching the limit, so we build
    # the lower edge from TOLERANCE the way agrees does
    assert strip(130.0, 100.0).ratio == calibration.TOLERANCE
    assert strip(100.0 / calibration.TOLERANCE, 100.0).ratio == 1 / calibration.TOLERANCE
    assert strip(100.0, 130.0).ratio > 1 / calibration.TOLERANCE


@pytest.mark.parametrize("magic, code", [
    ((130.0, 100.0 / calibration.TOLERANCE, 100.0), 0),
    ((130.0, 131.0, 100.0), 1),
    ((100.0, 100.0, 100.0 / 1.31), 1),
])
def test_main_verdict(monkeypatch, capsys, magic, code):
    prepared = {width: strip(value, 100.0, width) for width, value in zip(calibration.WIDTHS_UM, magic)}
    monkeypatch.setattr(calibration, "measure", lambda width: prepared[width])
    assert calibration.main() == code

    rows = capsys.readouterr().out.splitlines()[1:]
    assert len(rows) == len(calibration.WIDTHS_UM)
    for width, row in zip(calibration.WIDTHS_UM, rows):
        assert row.split()[0] == f"{width:.1f}"
        assert ("outside" in row) == (not prepared[width].agrees)
    assert sum("outside" in row for row in rows) == code
