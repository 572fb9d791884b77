"""The gain_cell and gain_cell_cas benches' own measurements, on stand-in cells of known figures and
on the schematic at typical."""

import math
import tomllib
from pathlib import Path

import kit_ngspice
import pytest

from saulen import bias, design
from saulen.studies import driver_sim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "netlists"
VT = 0.025                # the stand-in transistors' volts per e-fold


def run_bench(work, bench, cells):
    """Runs benches/BENCH.sp at typical, 2.5 V and 27 C on the given cells; returns its figures and output."""
    title, body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    header = driver_sim.header(driver_sim.corners()["typical"]) + ".include cells.spice\n"
    return kit_ngspice.run(work, title + "\n" + header + body, {"cells.spice": cells})


def row(name):
    """The limits of one of our own rows in the sign-off configuration."""
    with open(ROOT / "signoff" / "driver40.toml", "rb") as handle:
        rows = [spec for spec in tomllib.load(handle)["spec"] if spec["name"] == name]
    assert len(rows) == 1, f"no single row {name} in signoff/driver40.toml"
    return rows[0]


def stand_in_cell(nx1=8, nx2=8, re_ohm=26.0, ccas="3p"):
    text = (CASES / "gain_cell_exponential.spice").read_text()
    return (text.replace("{nx1}", str(nx1)).replace("{nx2}", str(nx2)).replace("{re}", str(re_ohm))
            .replace("{ccas}", ccas))


def stand_in_generator(top_ohm=6.0, string_ohm=70.0):
    text = (CASES / "bias_generator_resistive.spice").read_text()
    return text.replace("{top}", str(top_ohm)).replace("{string}", str(string_ohm))


# gain_cell: the emitter balance

@pytest.mark.parametrize("nx1, nx2", [(7, 8), (8, 7)])
def test_emitter_balance_of_a_lost_emitter_in_either_transistor(tmp_path, nx1, nx2):
    figures, output = run_bench(tmp_path, "gain_cell", stand_in_cell(nx1, nx2))
    expected = 1e3 * VT * math.log(nx2 / nx1)
    assert figures["emitter_balance_mv"] == pytest.approx(expected, abs=0.02), output[-2000:]
    assert abs(figures["emitter_balance_mv"]) > 3.3


def test_emitter_balance_of_matched_transistors(tmp_path):
    figures, output = run_bench(tmp_path, "gain_cell", stand_in_cell())
    assert figures["emitter_balance_mv"] == pytest.approx(0.0, abs=0.02), output[-2000:]
    # the same stand-in gives the bench's gm by hand: 1 / (Re + Vt / 10 mA)
    assert figures["gm_ms"] == pytest.approx(1e3 / (26.0 + VT / 10e-3), rel=1e-3)


def test_gain_cell_prints_nothing_without_0p1_ma(tmp_path):
    figures, output = run_bench(tmp_path, "gain_cell", stand_in_cell(re_ohm=1e7))
    assert "gives 0.1 mA in Q1, so nothing is measured" in output
    assert figures == {}


# gain_cell_cas: impedance at CAS, the generator's source impedance, gm at 50 GHz

def parallel_rc(ohm, farad, hertz):
    return abs(1 / (1 / ohm + 2j * math.pi * hertz * farad))


@pytest.fixture(scope="module")
def resistive(tmp_path_factory):
    cells = stand_in_cell() + stand_in_generator(6.0, 70.0)
    return run_bench(tmp_path_factory.mktemp("cas"), "gain_cell_cas", cells)


def test_source_impedance_of_a_known_generator(resistive):
    figures, output = resistive
    assert figures["cas_source_ohm"] == pytest.approx(76.0, rel=1e-4), output[-2000:]
    assert figures["cas_top_ohm"] == pytest.approx(6.0, rel=1e-4)


@pytest.mark.parametrize("name, hertz", [("cas_z_1g_ohm", 1e9), ("cas_z_20g_ohm", 20e9)])
def test_cas_impedance_of_a_known_cap(resistive, name, hertz):
    figures, output = resistive
    assert figures[name] == pytest.approx(parallel_rc(76.0, 3e-12, hertz), rel=1e-3), output[-2000:]


def test_cas_impedance_follows_the_cap(tmp_path):
    figures, output = run_bench(tmp_path, "gain_cell_cas", stand_in_cell(ccas="1.5p") + stand_in_generator())
    assert figures["cas_z_20g_ohm"] == pytest.approx(parallel_rc(76.0, 1.5e-12, 20e9), rel=1e-3), output[-2000:]
    assert figures["cas_z_20g_ohm"] > 1.9 * parallel_rc(76.0, 3e-12, 20e9)


def test_gm_50g_on_the_generator(resistive):
    figures, output = resistive
    assert figures["gm_50g_cas_ms"] == pytest.approx(1e3 / (26.0 + VT / 10e-3), rel=1e-3), output[-2000:]


def test_gain_cell_cas_prints_nothing_without_10_ma(tmp_path):
    figures, output = run_bench(tmp_path, "gain_cell_cas", stand_in_cell(re_ohm=1e7) + stand_in_generator())
    assert "did not reach 10 mA in Q1, so nothing is measured" in output
    assert figures == {}


@pytest.mark.parametrize("bench", ["gain_cell", "gain_cell_cas"])
def test_garbled_cells_print_nothing(tmp_path, bench):
    garbled = stand_in_cell().replace("BQ1 mid emit I =", "BQ1 mid emit I").replace(".ends", "")
    figures, output = run_bench(tmp_path, bench, garbled + stand_in_generator())
    assert figures == {}, output[-2000:]


def test_gain_cell_cas_prints_nothing_without_a_generator(tmp_path):
    figures, output = run_bench(tmp_path, "gain_cell_cas", stand_in_cell())
    assert figures == {}, output[-2000:]


# on the schematic at typical: the source impedance against the rsil string by hand

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    for name in ("gain_cell", "bias_generator"):
        assert (NETLISTS / f"{name}.spice").is_file(), f"build/netlists/{name}.spice is missing: run make netlists"
    cells = (NETLISTS / "gain_cell.spice").read_text() + (NETLISTS / "bias_generator.spice").read_text()
    return run_bench(tmp_path_factory.mktemp("cas_schematic"), "gain_cell_cas", cells)


def test_cas_source_is_the_string_over_the_buffer(schematic):
    figures, output = schematic
    string = bias.cas1_string_ohm(design.bias_generator(design.load()))
    assert figures["cas_source_ohm"] - figures["cas_top_ohm"] == pytest.approx(string, rel=0.02), output[-2000:]
    # the buffer's closed-loop output at 10 kHz is a few ohms, well under the string
    assert 0.0 < figures["cas_top_ohm"] < 0.2 * string


# Stand-ins just inside and just past each new row's limits give figures on the same sides. The row
# itself is judged by sign-off; this holds the bench's figure to the design it stands for.

def cap_for(impedance, hertz, source_ohm=76.0):
    """The CAS cap that gives |source_ohm in parallel with it| = impedance at hertz."""
    return math.sqrt(1 / impedance ** 2 - 1 / source_ohm ** 2) / (2 * math.pi * hertz)


@pytest.mark.parametrize("name, figure, hertz", [("gain_cell_cas_z_1g", "cas_z_1g_ohm", 1e9),
                                                  ("gain_cell_cas_z_20g", "cas_z_20g_ohm", 20e9)])
@pytest.mark.parametrize("scale", [0.98, 1.02])
def test_cas_impedance_either_side_of_its_limit(tmp_path, name, figure, hertz, scale):
    limit = row(name)["max"]
    farad = cap_for(limit * scale, hertz)
    figures, output = run_bench(tmp_path, "gain_cell_cas", stand_in_cell(ccas=f"{farad:.6e}") + stand_in_generator())
    assert figures[figure] == pytest.approx(limit * scale, rel=2e-3), output[-2000:]
    assert (figures[figure] > limit) == (scale > 1)


@pytest.mark.parametrize("side, scale", [("max", 0.95), ("max", 1.05), ("min", 0.95), ("min", 1.05)])
def test_emitter_balance_either_side_of_its_limits(tmp_path, side, scale):
    limit = row("gain_cell_emitter_balance")[side]
    # Q2's units over Q1's set the balance to Vt ln(nx2 / nx1)
    nx2 = 8 * math.exp(limit * scale * 1e-3 / VT)
    figures, output = run_bench(tmp_path, "gain_cell", stand_in_cell(8, f"{nx2:.8f}"))
    assert figures["emitter_balance_mv"] == pytest.approx(limit * scale, abs=0.02), output[-2000:]
    outside = figures["emitter_balance_mv"] > limit if side == "max" else figures["emitter_balance_mv"] < limit
    assert outside == (scale > 1)


@pytest.mark.parametrize("side, scale", [("max", 0.99), ("max", 1.01), ("min", 0.99), ("min", 1.01)])
def test_gm_50g_cas_either_side_of_its_limits(tmp_path, side, scale):
    limit = row("gain_cell_gm_50g_cas")[side]
    target_ms = limit * scale if side == "max" else limit / scale
    re_ohm = 1e3 / target_ms - VT / 10e-3
    figures, output = run_bench(tmp_path, "gain_cell_cas", stand_in_cell(re_ohm=f"{re_ohm:.6f}") + stand_in_generator())
    assert figures["gm_50g_cas_ms"] == pytest.approx(target_ms, rel=2e-3), output[-2000:]
    outside = figures["gm_50g_cas_ms"] > limit if side == "max" else figures["gm_50g_cas_ms"] < limit
    assert outside == (scale > 1)
