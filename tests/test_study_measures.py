import math
import re
import subprocess

import numpy as np
import pytest

from saulen.measure import spectrum
from saulen.measure.spectrum import MeasureError
from saulen.studies import cell_count, driver_sim
from saulen.studies.cell_count import StudyError


# THD from a waveform

def tone(time, parts):
    return sum(amplitude * np.sin(2 * np.pi * order * 2e9 * time + phase) for order, amplitude, phase in parts)


def test_thd_hand_calculation():
    # 3 % second and 4 % third harmonic: sqrt(0.03^2 + 0.04^2) = 5 %
    time = np.sort(np.random.default_rng(1).uniform(0, 2e-9, 3000))
    values = 0.2 + tone(time, [(1, 1.0, 0.0), (2, 0.03, 0.4), (3, 0.04, 1.1)])
    amplitudes = spectrum.harmonics(time, values, 2e9)
    assert amplitudes[0] == pytest.approx(1.0, rel=1e-3)
    assert spectrum.thd(amplitudes) == pytest.approx(0.05, rel=1e-2)


def test_thd_tenth_harmonic_counts_and_eleventh_does_not():
    time = np.linspace(0, 2e-9, 8001)
    tenth = tone(time, [(1, 1.0, 0.0), (10, 0.02, 0.0)])
    eleventh = tone(time, [(1, 1.0, 0.0), (11, 0.02, 0.0)])
    assert spectrum.thd(spectrum.harmonics(time, tenth, 2e9)) == pytest.approx(0.02, rel=1e-2)
    assert spectrum.thd(spectrum.harmonics(time, eleventh, 2e9)) < 1e-3


def test_thd_against_ngspice_fourier(tmp_path):
    # second calculation: ngspice's own fourier of a clipped tone (harmonics 2 to 9)
    (tmp_path / "clip.sp").write_text("""* clipped tone
V1 a 0 sin(0 1 2e9)
R1 a b 100
D1 b 0 dclip
.model dclip d is=1e-14
R2 b 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 1p 2n 0 1p
linearize v(b)
wrdata clip.dat v(b)
fourier 2e9 v(b)
.endc
.end
""")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "clip.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.search(r"No\. Harmonics: 10, THD: ([0-9.]+) %", result.stdout)
    assert result.returncode == 0 and found, result.stdout + result.stderr
    theirs = float(found.group(1))
    data = spectrum.read_wrdata(tmp_path / "clip.dat")
    ours = 100 * spectrum.thd(spectrum.harmonics(data["time"], data["v(b)"], 2e9, count=9))
    assert theirs > 5
    assert ours == pytest.approx(theirs, rel=0.03)


def test_harmonics_needs_a_whole_period():
    time = np.linspace(0, 0.4e-9, 200)
    with pytest.raises(MeasureError):
        spectrum.harmonics(time, np.sin(2 * np.pi * 2e9 * time), 2e9)


def test_thd_without_fundamental_fails():
    with pytest.raises(MeasureError):
        spectrum.thd([0.0, 0.1])


def test_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        spectrum.read_wrdata(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(load)\n 0 1\n 1e-12 nan-ish\n 2e-12 1\n")
    with pytest.raises(MeasureError):
        spectrum.read_wrdata(garbled)
    short = tmp_path / "short.dat"
    short.write_text(" time v(load)\n 0 1\n 1e-12\n 2e-12 1\n")
    with pytest.raises(MeasureError):
        spectrum.read_wrdata(short)


# gain and bandwidth from a sweep

def single_pole(corner_hz, gain_db=15.0):
    frequency = np.logspace(8, math.log10(200e9), 200)
    s21 = 10 ** (gain_db / 20) / np.abs(1 + 1j * frequency / corner_hz)
    return frequency, s21, np.full_like(frequency, 0.1)


def test_bandwidth_of_a_single_pole():
    frequency, s21, s11 = single_pole(50e9)
    figures = driver_sim.band(frequency, s21, s11)
    # 1 GHz sits 0.0017 dB under the plateau, so the 3 dB point is a hair above 50 GHz
    assert figures["gain_db"] == pytest.approx(15.0, abs=0.01)
    assert figures["bandwidth_ghz"] == pytest.approx(50.0, rel=0.01)
    assert figures["s11_db"] == pytest.approx(-20.0, abs=0.01)


def test_bandwidth_after_peaking():
    frequency, s21, s11 = single_pole(40e9)
    s21 = s21 * (1 + 0.3 * np.exp(-((frequency - 30e9) / 10e9) ** 2))
    figures = driver_sim.band(frequency, s21, s11)
    assert figures["peaking_db"] > 0.3
    assert figures["bandwidth_ghz"] > 40.0


def test_bandwidth_beyond_the_sweep_fails():
    frequency, s21, s11 = single_pole(1e15)
    with pytest.raises(driver_sim.SimulationError):
        driver_sim.band(frequency, s21, s11)


def test_gain_hand_calculation(tmp_path):
    # every cell adds gm Vs/2 of current and half of it reaches the 40 ohm load, so
    # S21 = 2 sqrt(50/40) x 10 N gm = 22.36 N gm; for N = 10, Re 30 ohm and re 2.6 ohm,
    # gm = 1/32.6 ohm gives 6.86, or 16.7 dB, before line loss and device capacitance
    point = driver_sim.Point(cells=10, nx=6, re_ohm=30.0, input_segment_um=160.0, output_segment_um=200.0,
                             output_widths_um=cell_count.widths(10, 0.0, 11.5))
    figures = driver_sim.run(point, driver_sim.corners()["typical"], "ac", tmp_path / "gain")
    assert 14.7 <= figures["gain_db"] <= 16.7
    assert figures["cell_ma"] == pytest.approx(10.0, rel=0.01)


# CI point against the committed table

COMMITTED = {"gain_db": "15.000", "bandwidth_ghz": "50.00"}


@pytest.mark.parametrize("gain, band, problems", [
    (15.19, 50.0, 0), (14.81, 50.0, 0), (15.21, 50.0, 1), (14.79, 50.0, 1),
    (15.0, 50.99, 0), (15.0, 49.01, 0), (15.0, 51.01, 1), (15.0, 48.99, 1), (15.3, 48.0, 2),
])
def test_compare_tolerances(gain, band, problems):
    found = cell_count.compare(COMMITTED, {"gain_db": gain, "bandwidth_ghz": band})
    assert len(found) == problems


def table_text(rows):
    header = ",".join(cell_count.COLUMNS)
    return "# generated\n" + header + "\n" + "\n".join(rows) + "\n"


def good_row(cells, **changed):
    values = {column: "1" for column in cell_count.COLUMNS}
    values.update(cells=str(cells), meets="yes", output_widths_um="7.55 7.55", **changed)
    return ",".join(values[column] for column in cell_count.COLUMNS)


def test_table_missing_and_garbled(tmp_path):
    with pytest.raises(StudyError):
        cell_count.read_table(tmp_path / "absent.csv")
    wrong = tmp_path / "columns.csv"
    wrong.write_text("# generated\ncells,gain_db\n10,15\n")
    with pytest.raises(StudyError):
        cell_count.read_table(wrong)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(table_text([good_row(10, gain_db="fifteen")]))
    with pytest.raises(StudyError):
        cell_count.read_table(garbled)
    empty = tmp_path / "empty.csv"
    empty.write_text(table_text([]))
    with pytest.raises(StudyError):
        cell_count.read_table(empty)


def test_table_reads_rows(tmp_path):
    table = tmp_path / "table.csv"
    table.write_text(table_text([good_row(9), good_row(10)]))
    assert sorted(cell_count.read_table(table)) == [9, 10]


# search helpers

def test_first_emitter_count():
    # 10 mA plus 50 mA / N at 3 mA per emitter, never under 6 or over 10
    assert cell_count.first_nx(10) == 6
    assert cell_count.first_nx(4) == 8
    assert cell_count.first_nx(3) == 9
    assert cell_count.first_nx(2) == 10


def test_widths_sit_on_the_floors():
    # 115 mA / 16 mA/um + 0.34 um = 7.5275 um, rounded up to 7.55; 57.5 mA gives 3.934, so 3.95
    found = cell_count.widths(10, 0.0, 11.5)
    assert found[0] == found[-1] == 7.55
    assert found[5] == 3.95
    assert cell_count.widths(10, 2.0, 11.5)[5] == 5.95


# THD run that did not level

def write_thd(path, amplitude, cells=1):
    time = np.linspace(0, 1.5e-9, 1501)
    columns = {"time": time, "v(load)": 2.5 + amplitude * np.sin(2 * np.pi * 2e9 * time)}
    for index in range(1, cells + 1):
        for device in ("vq1", "vq2"):
            columns[f"v.xc{index}.{device}#branch"] = 0.01 + 0.005 * np.sin(2 * np.pi * 2e9 * time)
    rows = [" ".join(columns)] + [" ".join(f"{values[row]:.9e}" for values in columns.values())
                                  for row in range(time.size)]
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("amplitude, ok", [(0.995, True), (1.005, True), (0.985, False), (1.015, False)])
def test_thd_run_must_reach_the_rated_swing(tmp_path, amplitude, ok):
    point = driver_sim.Point(cells=1, nx=6, re_ohm=30.0, input_segment_um=100.0, output_segment_um=100.0,
                             output_widths_um=(7.55, 7.55))
    path = write_thd(tmp_path / "thd.dat", amplitude)
    if ok:
        figures = driver_sim.thd_figures(path, point)
        assert figures["swing_vpp"] == pytest.approx(2 * amplitude, rel=1e-3)
        assert figures["peak_emitter_ma"] == pytest.approx(15.0 / 6, rel=1e-3)
    else:
        with pytest.raises(driver_sim.SimulationError, match="levelling stopped"):
            driver_sim.thd_figures(path, point)


# picking the worst, the least and the best

def record(bandwidth, high, low, peak=2.0, error=None, cells=8):
    point = driver_sim.Point(cells=cells, nx=8, re_ohm=24.5, input_segment_um=160.0, output_segment_um=215.0,
                             output_widths_um=cell_count.widths(cells, 4.0, 11.5))
    return {"point": point, "tag": "t", "error": error, "ac": {"gain_db": 15.0, "bandwidth_ghz": bandwidth},
            "slow_hot_res_high": {"thd_pct": high, "peak_emitter_ma": peak},
            "slow_hot_res_low": {"thd_pct": low, "peak_emitter_ma": peak / 2}}


@pytest.mark.parametrize("high, low", [(2.9, 2.1), (2.1, 2.9)])
def test_worst_corner_in_either_order(high, low):
    assert cell_count.thd_worst(record(50.0, high, low)) == 2.9
    committed = {"thd_slow_hot_res_high_pct": str(high), "thd_slow_hot_res_low_pct": str(low)}
    assert cell_count.worse_corner(committed) == ("slow_hot_res_high" if high > low else "slow_hot_res_low")


def test_peak_is_the_larger_corner():
    assert cell_count.peak_worst(record(50.0, 2.0, 2.0, peak=2.8)) == 2.8


@pytest.mark.parametrize("order", [0, 1])
def test_best_takes_the_widest_band_that_meets_the_limits(order):
    narrow, wide = record(60.0, 2.9, 2.8), record(70.0, 2.8, 2.9)
    too_hot = record(90.0, 3.1, 2.0)                 # just past the 3.0 % limit
    too_fast = record(95.0, 2.0, 2.0, peak=3.01)     # just past 3.0 mA per emitter
    failed = record(99.0, 1.0, 1.0, error="ngspice failed")
    records = [narrow, wide, too_hot, too_fast, failed]
    assert cell_count.best(records if order else records[::-1]) is wide


@pytest.mark.parametrize("order", [0, 1])
def test_best_without_a_feasible_record_takes_the_least_thd(order):
    low, high = record(40.0, 3.2, 3.1), record(80.0, 3.5, 3.0)
    assert cell_count.best([low, high] if order else [high, low]) is low
    assert cell_count.best([record(80.0, 1.0, 1.0, error="x")]) is None


@pytest.mark.parametrize("order", [0, 1])
def test_least_thd_drop_in_either_order(order):
    trials = [(2.95, 0.46, "a"), (3.10, 0.52, "b"), (2.96, 0.40, "c")]
    assert cell_count.least_thd(trials if order else trials[::-1]) == (0.46, "a")


def test_bandwidth_is_the_first_3db_crossing():
    # dips 3.5 dB near 20 GHz, recovers, and falls for good past 60 GHz
    frequency, s21, s11 = single_pole(60e9)
    s21 = s21 * (1 - 0.35 * np.exp(-((frequency - 20e9) / 3e9) ** 2))
    assert driver_sim.band(frequency, s21, s11)["bandwidth_ghz"] < 20.0


def test_study_floors_use_the_design_file_current():
    import tomllib
    from pathlib import Path
    text = (Path(__file__).resolve().parent.parent / "designs" / "driver40.toml").read_text()
    assert tomllib.loads(text)["driver"]["line_cell_current_ma"] == cell_count.LINE_CELL_CURRENT_MA


# the design file against the committed optimum

def committed_row():
    return {"nx": "8", "re_ohm": "24.51", "input_segment_um": "159.6", "output_segment_um": "215.2",
            "extension_width_um": "10.1", "cas_drop_v": "0.46", "finger_ohm": "273.9",
            "output_widths_um": "10.1 9.4 8.7 7.95 7.25 7.95 8.7 9.4 10.1"}


def design_like(**changed):
    values = dict(cells=8, nx=8, re_ohm=24.51, input_segment_um=159.6, output_segment_um=215.2,
                  output_widths_um=(10.1, 9.4, 8.7, 7.95, 7.25, 7.95, 8.7, 9.4, 10.1),
                  extension_width_um=10.1, cas_drop_v=0.46, finger_ohm=273.9)
    values.update(changed)
    return driver_sim.Point(**values)


@pytest.mark.parametrize("changed, problems", [
    ({}, 0), ({"re_ohm": 24.52}, 1), ({"nx": 6}, 1), ({"cas_drop_v": 0.5}, 1),
    ({"output_widths_um": (10.1, 9.4, 8.7, 7.95, 7.3, 7.95, 8.7, 9.4, 10.1)}, 1),
    ({"output_widths_um": (10.1,) * 8}, 1), ({"input_segment_um": 160.0, "output_segment_um": 215.0}, 2),
    ({"finger_ohm": 248.4}, 1),
])
def test_design_must_be_the_committed_optimum(changed, problems):
    assert len(cell_count.mismatches(committed_row(), design_like(**changed))) == problems


@pytest.mark.parametrize("changed, problems", [
    ({"finger_ohm": 268.4}, 0), ({"finger_ohm": 268.4, "re_ohm": 24.52}, 1), ({"re_ohm": 24.52}, 1),
])
def test_listed_study_miss_is_left_out(changed, problems):
    assert len(cell_count.mismatches(committed_row(), design_like(**changed), {"finger_ohm"})) == problems


def test_listed_misses_are_read_from_pending(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\nsaulen:miss:study_finger_ohm  the fingers were redrawn\n"
                       "saulen:miss:other  not a study column\ndriver40:spec:thd  open\n")
    assert cell_count.listed_misses(pending) == {"finger_ohm"}
    with pytest.raises(cell_count.StudyError, match="missing"):
        cell_count.listed_misses(tmp_path / "nothing")


def test_committed_design_is_the_table_row():
    from saulen import design
    point = cell_count.design_point(design.load())
    assert cell_count.mismatches(cell_count.read_table()[point.cells], point, cell_count.listed_misses()) == []
