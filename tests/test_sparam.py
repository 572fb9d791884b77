import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from saulen.measure import sparam
from saulen.measure.spectrum import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GHZ = 1e9


def header(names):
    return " " + " ".join(f"{name:<15}" for name in ["frequency"] + [name for name in names for _ in range(2)])


# header as ngspice-45 writes it for wrdata S_1_1 S_2_1 S_1_2 S_2_2 (see sparam_attenuator.dat)
HEADER = header(("S_1_1", "S_2_1", "S_1_2", "S_2_2"))
FIGURES = {"gain_db", "bandwidth_ghz", "bandwidth_beyond_sweep", "peaking_db", "s11_max_db", "s11_max_67g_db", "s22_max_db",
           "group_delay_ps", "group_delay_ripple_ps", "mu_min"}


def wrdata(path, frequency, parameters):
    table = np.column_stack([frequency] + [part for values in parameters for part in (values.real, values.imag)])
    path.write_text(HEADER + "\n" + "".join(" ".join(f"{value: .8e}" for value in row) + " \n" for row in table))


def sweep(*extra):
    """100 points a decade from 0.1 to 112 GHz, with any extra points."""
    return np.unique(np.concatenate([1e8 * 10 ** (np.arange(306) / 100), extra]))


def one_pole(frequency, pole=40 * GHZ, gain=5.0, s11=0.1, s12=0.0, s22=-0.15, delay=0.0):
    s21 = gain / (1 + 1j * frequency / pole) * np.exp(-2j * math.pi * frequency * delay)
    return [np.full(frequency.size, s11, dtype=complex), s21,
            np.full(frequency.size, s12, dtype=complex), np.full(frequency.size, s22, dtype=complex)]


def pole_phase(frequency, pole=40 * GHZ, delay=0.0):
    return -np.arctan(frequency / pole) - 2 * math.pi * frequency * delay


def ngspice_dec(start, stop, points):
    """Frequencies of an ngspice sweep with the given points a decade."""
    count = math.floor(points * math.log10(stop / start) + 1e-9) + 1
    return start * 10 ** (np.arange(count) / points)


# one fault each: file line, field (0 is the frequency) and what replaces it, None to drop it
FAULTS = {"garbled": (13, 2, "0.00000000e+0x"), "nan": (21, 4, "nan"), "short_row": (33, 8, None)}


def one_pole_table(path, fault=None):
    """The 40 GHz one-pole two-port on the sweep of sparam_attenuator.sp, whole or with one fault."""
    frequency = ngspice_dec(100e6, 130e9, 10)
    wrdata(path, frequency, one_pole(frequency, s12=0.01))
    lines = path.read_text().splitlines(keepends=True)

    # faults
    if fault == "wrong_header":
        lines[0] = header(("S_1_1", "S_1_2", "S_2_1", "S_2_2")) + "\n"
    elif fault is not None:
        number, index, token = FAULTS[fault]
        fields = lines[number - 1].split()
        if token is None:
            del fields[index]
        else:
            fields[index] = token

        # wrdata right-aligns every field in 15 characters, so the row is rebuilt the same way
        lines[number - 1] = " ".join(f"{field:>15}" for field in fields) + " \n"

    path.write_text("".join(lines))
    return path


def run_script(tmp_path, data=None, corner="typical", environment=None):
    project, run = tmp_path / "project", tmp_path / "run"
    project.mkdir(exist_ok=True)
    run.mkdir(exist_ok=True)
    if data is not None:
        shutil.copy(data, run / "sparam.dat")
    env = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(run), SIGNOFF_CORNER=corner)
    env.update(environment or {})
    env = {name: value for name, value in env.items() if value is not None}
    return subprocess.run([sys.executable, "-m", "saulen.measure.sparam"], cwd=project, env=env,
                          capture_output=True, text=True, timeout=60)


def printed(result):
    values = {}
    for line in result.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line)
        assert found, line
        values[found.group(1)] = float(found.group(2))
    return values


# matched attenuator

def pi_network(shunt_ohm, series_ohm, reference_ohm=50.0):
    a, b = 1 + series_ohm / shunt_ohm, series_ohm
    c, d = 2 / shunt_ohm + series_ohm / shunt_ohm ** 2, 1 + series_ohm / shunt_ohm
    total = a + b / reference_ohm + c * reference_ohm + d
    return (a + b / reference_ohm - c * reference_ohm - d) / total, 2 / total


def test_attenuator_closed_form():
    # R1 = R3 = 150.48 ohm and R2 = 37.35 ohm, as in sparam_attenuator.sp
    s11, s21 = pi_network(150.48, 37.35)
    frequency, measured = sparam.read(CASES / "sparam_attenuator.dat")
    assert frequency.size == 32 and frequency[0] == 1e8
    for values, expected in zip(measured, (s11, s21, s21, s11)):
        assert np.allclose(values, expected, rtol=1e-8, atol=1e-14)
    assert sparam.gain_at(frequency, measured[1]) == pytest.approx(20 * math.log10(s21), abs=1e-7)
    assert sparam.gain_at(frequency, measured[1]) == pytest.approx(-6.0, abs=0.01)

    # with S11 = S22 = 0, mu is 1 / |S12 S21|, so 1 / |S21|^2 for a reciprocal attenuator
    mu = sparam.edwards_sinsky(*measured)
    assert np.allclose(mu, 1 / s21 ** 2, rtol=1e-4)
    assert np.min(mu) == pytest.approx(3.98, abs=0.01)


def test_flat_s21_gives_the_sweep_end_as_its_bandwidth(tmp_path):
    # the attenuator's S21 never falls, so its bandwidth is at least the sweep's 126 GHz, and says so
    result = run_script(tmp_path, CASES / "sparam_attenuator.dat")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    frequency, _ = sparam.read(CASES / "sparam_attenuator.dat")
    assert float(printed["bandwidth_ghz"]) == pytest.approx(frequency[-1] / GHZ)
    assert float(printed["bandwidth_beyond_sweep"]) == 1.0


def test_falling_s21_is_not_beyond_the_sweep():
    frequency = np.logspace(8, math.log10(115e9), 200)
    s21 = 4.0 / (1 + 1j * frequency / 40e9)
    constant = np.full(frequency.size, 0.1 + 0j)
    result = sparam.figures(frequency, constant, s21, constant * 0.1, constant)
    assert result["bandwidth_beyond_sweep"] == 0.0
    assert result["bandwidth_ghz"] < 40.0


def test_attenuator_deck_writes_what_the_reader_expects(tmp_path):
    shutil.copy(CASES / "sparam_attenuator.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "sparam_attenuator.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "sparam_attenuator.dat").read_text().splitlines()[0] == HEADER
    frequency, parameters = sparam.read(tmp_path / "sparam_attenuator.dat")
    committed_frequency, committed = sparam.read(CASES / "sparam_attenuator.dat")
    assert np.array_equal(frequency, committed_frequency)
    for fresh, old in zip(parameters, committed):
        assert np.allclose(fresh, old, rtol=1e-8, atol=1e-14)


# one-pole low-pass

def test_one_pole_table_is_on_the_ngspice_sweep(tmp_path):
    path = one_pole_table(tmp_path / "sparam_one_pole.dat")
    assert path.read_text().splitlines()[0] == HEADER
    frequency, parameters = sparam.read(path)
    attenuator, _ = sparam.read(CASES / "sparam_attenuator.dat")
    assert np.allclose(frequency, attenuator, rtol=1e-8, atol=0)
    assert np.allclose(parameters[1], 5.0 / (1 + 1j * frequency / (40 * GHZ)), rtol=1e-8, atol=0)


def test_one_pole_figures():
    pole = 40 * GHZ
    frequency = sweep(50 * GHZ)
    figures = sparam.figures(frequency, *one_pole(frequency, pole=pole))
    assert set(figures) == FIGURES
    assert figures["gain_db"] == pytest.approx(20 * math.log10(5 / math.hypot(1, GHZ / pole)), abs=1e-9)
    assert figures["peaking_db"] == 0.0
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-9)
    assert figures["s11_max_67g_db"] == pytest.approx(-20.0, abs=1e-9)
    assert figures["s22_max_db"] == pytest.approx(20 * math.log10(0.15), abs=1e-9)

    # 3 dB under the 1 GHz value, not under DC, so a hair below the pole
    crossing = pole * math.sqrt(10 ** 0.3 * (1 + (GHZ / pole) ** 2) - 1)
    assert figures["bandwidth_ghz"] == pytest.approx(crossing / GHZ, rel=1e-4)
    assert abs(figures["bandwidth_ghz"] - pole / GHZ) > 0.05

    # unilateral, so mu is 1 / |S22|
    assert figures["mu_min"] == pytest.approx(1 / 0.15, rel=1e-12)


def test_one_pole_group_delay():
    pole = 40 * GHZ
    frequency = sweep(50 * GHZ)
    figures = sparam.figures(frequency, *one_pole(frequency, pole=pole))

    # each pair of points gives the slope of the phase between them, exactly
    inside = frequency[(frequency >= GHZ) & (frequency <= 50 * GHZ)]
    pairs = -np.diff(pole_phase(inside, pole)) / (2 * math.pi * np.diff(inside))
    assert figures["group_delay_ripple_ps"] == pytest.approx(1e12 * (pairs[0] - pairs[-1]), rel=1e-9)
    mean = (math.atan(50 * GHZ / pole) - math.atan(GHZ / pole)) / (2 * math.pi * 49 * GHZ)
    assert figures["group_delay_ps"] == pytest.approx(1e12 * mean, rel=1e-9)

    # and against tau = (1 / 2 pi fp) / (1 + (f / fp)^2) at the band's edges
    def tau(f):
        return 1 / (2 * math.pi * pole) / (1 + (f / pole) ** 2)
    assert figures["group_delay_ripple_ps"] == pytest.approx(1e12 * (tau(GHZ) - tau(50 * GHZ)), abs=0.03)


def test_group_delay_against_the_phase_by_finite_difference():
    pole, delay = 40 * GHZ, 8e-12
    frequency = sweep()
    s21 = one_pole(frequency, pole=pole, delay=delay)[1]
    values, spans = sparam.group_delay(frequency, s21)
    inside = frequency[(frequency >= GHZ) & (frequency <= 50 * GHZ)]
    index = np.searchsorted(inside, 20 * GHZ)
    centre = math.sqrt(inside[index] * inside[index + 1])
    step = 1e6
    expected = -(pole_phase(centre + step, pole, delay) - pole_phase(centre - step, pole, delay)) / (4 * math.pi * step)
    assert expected > 10e-12
    assert values[index] == pytest.approx(expected, abs=0.01e-12)


# band edges

@pytest.mark.parametrize("where, counts_to_50, counts_to_67", [
    (50 * GHZ, True, True),
    (50 * GHZ * (1 + 0.5e-6), True, True),
    (50 * GHZ * (1 + 2e-6), False, True),
    (67 * GHZ, False, True),
    (67 * GHZ * (1 + 2e-6), False, False),
    (0.1 * GHZ, True, True),
])
def test_s11_peak_at_band_edges(where, counts_to_50, counts_to_67):
    frequency = sweep(where)
    s11, s21, s12, s22 = one_pole(frequency)
    s11[frequency == where] = 0.5
    figures = sparam.figures(frequency, s11, s21, s12, s22)
    peak = 20 * math.log10(0.5)
    assert figures["s11_max_db"] == pytest.approx(peak if counts_to_50 else -20.0)
    assert figures["s11_max_67g_db"] == pytest.approx(peak if counts_to_67 else -20.0)


@pytest.mark.parametrize("where, counts", [(50 * GHZ, True), (50 * GHZ * (1 + 2e-6), False)])
def test_s22_peak_at_band_edge(where, counts):
    frequency = sweep(where)
    s11, s21, s12, s22 = one_pole(frequency)
    s22[frequency == where] = 0.5
    expected = 0.5 if counts else 0.15
    assert sparam.figures(frequency, s11, s21, s12, s22)["s22_max_db"] == pytest.approx(20 * math.log10(expected))


@pytest.mark.parametrize("where, counts", [(110 * GHZ, True), (110 * GHZ * (1 + 2e-6), False), (0.1 * GHZ, True)])
def test_mu_dip_at_band_edge(where, counts):
    frequency = sweep(where)
    s11, s21, s12, s22 = one_pole(frequency)
    s12[frequency == where] = 0.5
    figures = sparam.figures(frequency, s11, s21, s12, s22)
    assert (figures["mu_min"] < 1 / 0.15 - 0.1) == counts


@pytest.mark.parametrize("start, stop, fails", [
    (0.1 * GHZ, 110 * GHZ * (1 - 2e-6), True),
    (0.1 * GHZ, 110 * GHZ * (1 - 0.5e-6), False),
    (0.1 * GHZ * (1 + 2e-6), 110 * GHZ, True),
    (0.1 * GHZ * (1 + 0.5e-6), 110 * GHZ, False),
])
def test_sweep_must_cover_0p1_to_110_ghz(start, stop, fails):
    frequency = np.geomspace(start, stop, 301)
    parameters = one_pole(frequency)
    if fails:
        with pytest.raises(MeasureError, match="does not cover"):
            sparam.figures(frequency, *parameters)
    else:
        sparam.figures(frequency, *parameters)


@pytest.mark.parametrize("stop, fails", [(GHZ * (1 - 2e-6), True), (GHZ * (1 - 0.5e-6), False)])
def test_sweep_must_reach_1_ghz_for_the_gain(stop, fails):
    frequency = np.geomspace(0.1 * GHZ, stop, 101)
    s21 = one_pole(frequency)[1]
    if fails:
        with pytest.raises(MeasureError, match="does not cover"):
            sparam.gain_at(frequency, s21)
    else:
        assert sparam.gain_at(frequency, s21) == pytest.approx(20 * math.log10(5), abs=0.01)


@pytest.mark.parametrize("start, stop, fails", [
    (GHZ * (1 + 2e-6), 60 * GHZ, True),
    (GHZ * (1 + 0.5e-6), 60 * GHZ, False),
    (0.5 * GHZ, 50 * GHZ * (1 - 2e-6), True),
    (0.5 * GHZ, 50 * GHZ * (1 - 0.5e-6), False),
])
def test_group_delay_band_must_be_covered(start, stop, fails):
    frequency = np.geomspace(start, stop, 201)
    s21 = one_pole(frequency)[1]
    if fails:
        with pytest.raises(MeasureError, match="does not cover"):
            sparam.group_delay(frequency, s21)
    else:
        sparam.group_delay(frequency, s21)


def kinked(frequency, after, turn):
    """One-pole S21 that turns by an extra angle between the point at after and the next one."""
    s11, s21, s12, s22 = one_pole(frequency)
    s21 = s21 * np.exp(-1j * turn * (frequency > after))
    return s11, s21, s12, s22


@pytest.mark.parametrize("after, counts", [
    (sweep()[99], False),          # 0.977 to 1 GHz
    (GHZ, True),                   # 1 to 1.023 GHz
    (sweep()[269], False),         # 48.98 to 50.12 GHz
])
def test_group_delay_pair_across_a_band_edge(after, counts):
    # a pair of points counts only when both lie in the band (edges included)
    frequency = sweep()
    plain = sparam.figures(frequency, *one_pole(frequency))
    figures = sparam.figures(frequency, *kinked(frequency, after, 0.5))
    changed = figures["group_delay_ripple_ps"] > plain["group_delay_ripple_ps"] + 1
    assert changed == counts


def test_group_delay_pair_ending_on_50_ghz_counts():
    frequency = sweep(50 * GHZ)
    after = frequency[frequency < 50 * GHZ][-1]
    plain = sparam.figures(frequency, *one_pole(frequency))
    figures = sparam.figures(frequency, *kinked(frequency, after, 0.5))
    added = 0.5 / (2 * math.pi * (50 * GHZ - after))
    assert plain["group_delay_ripple_ps"] < 3
    assert figures["group_delay_ripple_ps"] == pytest.approx(1e12 * added, abs=1.0)


@pytest.mark.parametrize("turn, fails", [(0.49 * math.pi, False), (0.51 * math.pi, True)])
def test_group_delay_refuses_a_turn_past_90_degrees(turn, fails):
    frequency = sweep()
    parameters = kinked(frequency, 10 * GHZ, turn)
    if fails:
        with pytest.raises(MeasureError, match="90 degrees"):
            sparam.figures(frequency, *parameters)
    else:
        sparam.figures(frequency, *parameters)


# largest and least, in both orders

@pytest.mark.parametrize("first, second", [(0.4, 0.3), (0.3, 0.4)])
def test_two_s11_peaks(first, second):
    frequency = sweep()
    s11, s21, s12, s22 = one_pole(frequency)
    s11[np.argmin(abs(frequency - 10 * GHZ))] = first
    s11[np.argmin(abs(frequency - 30 * GHZ))] = second
    assert sparam.figures(frequency, s11, s21, s12, s22)["s11_max_db"] == pytest.approx(20 * math.log10(0.4))


def mu_by_hand(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + abs(s12 * s21))


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_two_mu_dips(first, second):
    frequency = sweep()
    s11, s21, s12, s22 = one_pole(frequency)
    low, high = np.argmin(abs(frequency - 5 * GHZ)), np.argmin(abs(frequency - 80 * GHZ))
    s12[low], s12[high] = first, second
    expected = min(mu_by_hand(s11[index], s21[index], s12[index], s22[index]) for index in (low, high))
    assert sparam.figures(frequency, s11, s21, s12, s22)["mu_min"] == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("up, down", [(5 * GHZ, 30 * GHZ), (30 * GHZ, 5 * GHZ)])
def test_group_delay_peak_and_dip(up, down):
    frequency = sweep()
    s11, s21, s12, s22 = one_pole(frequency)
    up, down = frequency[np.argmin(abs(frequency - up))], frequency[np.argmin(abs(frequency - down))]
    s21 = s21 * np.exp(-0.3j * (frequency > up) + 0.2j * (frequency > down))
    inside = frequency[(frequency >= GHZ) & (frequency <= 50 * GHZ)]
    phase = pole_phase(inside) - 0.3 * (inside > up) + 0.2 * (inside > down)
    pairs = -np.diff(phase) / (2 * math.pi * np.diff(inside))
    assert pairs.argmax() != pairs.argmin()
    figures = sparam.figures(frequency, s11, s21, s12, s22)
    assert figures["group_delay_ripple_ps"] == pytest.approx(1e12 * (pairs.max() - pairs.min()), rel=1e-9)


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_peaking_is_the_larger_peak_up_to_the_bandwidth(first, second):
    frequency = sweep()
    s11, s21, s12, s22 = one_pole(frequency)
    reference = abs(s21[frequency == GHZ][0])

    # the 2 dB peak at 80 GHz lies past the bandwidth
    for where, height in ((10 * GHZ, first), (25 * GHZ, second), (80 * GHZ, 2.0)):
        index = np.argmin(abs(frequency - where))
        s21[index] *= reference * 10 ** (height / 20) / abs(s21[index])
    figures = sparam.figures(frequency, s11, s21, s12, s22)
    assert figures["peaking_db"] == pytest.approx(1.0, abs=1e-9)
    assert figures["bandwidth_ghz"] == pytest.approx(39.93, abs=0.01)


def test_bandwidth_is_the_first_fall_of_3_db():
    frequency = sweep()
    s11, s21, s12, s22 = one_pole(frequency)
    notch = np.argmin(abs(frequency - 20 * GHZ))
    s21[notch] *= 10 ** (-4 / 20)
    bandwidth = sparam.figures(frequency, s11, s21, s12, s22)["bandwidth_ghz"]
    assert frequency[notch - 1] < bandwidth * GHZ < frequency[notch]


# mu by a second method

def mu_by_sampling(s11, s21, s12, s22):
    """Least |Gamma_L| for which |Gamma_in| reaches 1, on a polar grid of the load plane."""
    radius = np.linspace(0, 3, 3001)[:, None]
    angle = np.linspace(0, 2 * math.pi, 1440, endpoint=False)[None, :]
    load = radius * np.exp(1j * angle)
    gamma_in = s11 + s12 * s21 * load / (1 - s22 * load)
    return float(np.min(np.broadcast_to(radius, load.shape)[np.abs(gamma_in) >= 1]))


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * math.radians(degrees))


def test_mu_is_the_distance_to_the_unstable_loads():
    # non-reciprocal and unequal at the two ports, so a port mix-up moves mu
    s11, s21, s12, s22 = polar(0.3, 40), polar(2.5, 150), polar(0.12, -20), polar(0.55, -70)
    sampled = mu_by_sampling(s11, s21, s12, s22)
    assert float(sparam.edwards_sinsky(s11, s21, s12, s22)) == pytest.approx(sampled, abs=2e-3)
    assert sampled == pytest.approx(1.269, abs=2e-3)
    assert abs(float(sparam.edwards_sinsky(s22, s21, s12, s11)) - sampled) > 0.5


def test_swapping_the_ports_changes_mu(tmp_path):
    s11, s21, s12, s22 = polar(0.3, 40), polar(2.5, 150), polar(0.12, -20), polar(0.55, -70)
    frequency = sweep()
    straight = [np.full(frequency.size, value) for value in (s11, s21, s12, s22)]
    wrdata(tmp_path / "straight.dat", frequency, straight)
    wrdata(tmp_path / "swapped.dat", frequency, straight[::-1])
    mu = {}
    for name in ("straight", "swapped"):
        mu[name] = float(np.min(sparam.edwards_sinsky(*sparam.read(tmp_path / f"{name}.dat")[1])))
    assert mu["straight"] == pytest.approx(mu_by_sampling(s11, s21, s12, s22), abs=2e-3)
    assert mu["swapped"] == pytest.approx(mu_by_sampling(s22, s12, s21, s11), abs=2e-3)
    assert abs(mu["straight"] - mu["swapped"]) > 0.5


# inputs that must fail

@pytest.mark.parametrize("case, message", [
    ("empty", "empty"), ("header_only", "fewer than two frequencies"), ("wrong_header", "header is not"),
    ("garbled", ":13: not a number"), ("nan", ":21: holds a value that is not finite"),
    ("short_row", ":33: 8 fields"),
])
def test_bad_file_fails(tmp_path, case, message):
    if case in ("empty", "header_only"):
        path = CASES / f"sparam_{case}.dat"
    else:
        path = one_pole_table(tmp_path / f"sparam_{case}.dat", case)
    result = run_script(tmp_path, path)
    assert result.returncode != 0
    assert result.stderr.startswith("sparam: ") and message in result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "project" / "build").exists()


def test_one_frequency_fails(tmp_path):
    frequency = np.array([GHZ])
    wrdata(tmp_path / "one.dat", frequency, one_pole(frequency))
    with pytest.raises(MeasureError, match="fewer than two frequencies"):
        sparam.read(tmp_path / "one.dat")


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "no S-parameter file" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("environment", [{"SIGNOFF_DIR": None}, {"SIGNOFF_CORNER": None},
                                         {"SIGNOFF_CORNER": "../typical"}])
def test_missing_environment_fails(tmp_path, environment):
    result = run_script(tmp_path, one_pole_table(tmp_path / "sparam_one_pole.dat"), environment=environment)
    assert result.returncode != 0
    assert result.stderr.startswith("sparam: ")
    assert result.stdout == ""


def test_s11_of_exactly_zero_fails():
    frequency = sweep()
    parameters = one_pole(frequency, s11=0.0)
    with pytest.raises(MeasureError, match="no finite value for s11_max_db, s11_max_67g_db"):
        sparam.figures(frequency, *parameters)


def test_frequencies_must_rise():
    frequency = sweep()
    frequency[150] = frequency[149]
    with pytest.raises(MeasureError, match="rising"):
        sparam.figures(frequency, *one_pole(frequency))


# the script as signoff runs it

def test_script_prints_the_figures(tmp_path):
    path = one_pole_table(tmp_path / "sparam_one_pole.dat")
    result = run_script(tmp_path, path, corner="slow_hot_res_high")
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert set(values) == FIGURES
    frequency, parameters = sparam.read(path)
    assert values == sparam.figures(frequency, *parameters)
    assert values["gain_db"] == pytest.approx(20 * math.log10(5 / math.hypot(1, 1 / 40)), abs=1e-6)
    assert (tmp_path / "project" / "build" / "sparam" / "driver40_slow_hot_res_high.s2p").is_file()


def read_touchstone(path):
    """S11, S21, S12, S22 of a Touchstone 2.0 two-port with the 12_21 order and its keywords."""
    lines = [line.split("!")[0].strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line]
    assert lines[:7] == ["[Version] 2.0", "# Hz S RI R 50", "[Number of Ports] 2", "[Two-Port Data Order] 12_21",
                         lines[4], "[Reference] 50 40", "[Network Data]"]
    assert lines[-1] == "[End]"
    count = int(re.fullmatch(r"\[Number of Frequencies\] (\d+)", lines[4]).group(1))
    table = np.array([[float(field) for field in line.split()] for line in lines[7:-1]])
    assert table.shape == (count, 9)
    s11, s12, s21, s22 = (table[:, column] + 1j * table[:, column + 1] for column in (1, 3, 5, 7))
    return table[:, 0], [s11, s21, s12, s22]


def test_touchstone_reads_back(tmp_path):
    frequency = sweep()
    parameters = one_pole(frequency, s11=polar(0.3, 40), s12=polar(0.02, -20), s22=polar(0.2, -70))
    wrdata(tmp_path / "written.dat", frequency, parameters)
    result = run_script(tmp_path, tmp_path / "written.dat", corner="typical")
    assert result.returncode == 0, result.stderr
    back_frequency, back = read_touchstone(tmp_path / "project" / "build" / "sparam" / "driver40_typical.s2p")
    written_frequency, written = sparam.read(tmp_path / "written.dat")
    assert np.array_equal(back_frequency, written_frequency)
    for ours, theirs in zip(back, written):
        assert np.array_equal(ours, theirs)
    assert np.allclose(back[2], polar(0.02, -20), atol=1e-9)
