"""The termination_ac bench's figures, and the termination figures of the sparam bench, on stand-in
networks whose reflection has a closed form."""

import math
import re
from pathlib import Path

import kit_ngspice
import numpy as np
import pytest

from saulen.studies import driver_sim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BENCHES = ROOT / "benches"

REFERENCE_OHM = 40.0
ROW_MAX = 0.2                 # max of the termination_reflection row
LEAD_OHM = 1e-3               # every stand-in ladder
SUPPLY_HENRY = 0.3e-9
STAND_IN_DECOUPLING = 1e-6    # termination_ac_network.spice

# ngspice prints meas results as "name = value at= x", or "name=  value" once the name is 20 characters long
MEASURED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def run_bench(work, bench, cells, deck=None):
    """Runs benches/BENCH.sp, or the given text in its place, at typical on the given cells; returns
    its figures and output."""
    title, body = (deck or (BENCHES / f"{bench}.sp").read_text()).split("\n", 1)
    header = driver_sim.header(driver_sim.corners()["typical"]) + ".include cells.spice\n"
    return kit_ngspice.run(work, title + "\n" + header + body, {"cells.spice": cells})


def run_termination(work, network, deck=None):
    """termination_ac on a stand-in termination with the given SPICE lines from T1 to VTERM."""
    cells = (CASES / "termination_ac_core.spice").read_text()
    if network is not None:
        cells += (CASES / "termination_ac_network.spice").read_text().replace("{network}", network)
    return run_bench(work, "termination_ac", cells, deck)


def ngspice_dec(start, stop, points):
    """Frequencies of an ngspice dec sweep. ngspice 45 spreads its steps evenly up to the stop
    frequency itself, so the points are not start * 10 ** (k / points)."""
    steps = math.floor(points * math.log10(stop / start) + 1e-9)
    return start * (stop / start) ** (np.arange(steps + 1) / steps)


def parallel(first, second):
    return first * second / (first + second)


def reflection(impedance):
    return np.abs((impedance - REFERENCE_OHM) / (impedance + REFERENCE_OHM))


def near_impedance(network, hertz):
    """Impedance at NEAR on the termination_ac bench: the stand-in lead, the network and VTERM's
    1 uF against 0.3 nH to the supply."""
    omega = 2 * np.pi * np.asarray(hertz, dtype=float)
    supply = parallel(1j * omega * SUPPLY_HENRY, 1 / (1j * omega * STAND_IN_DECOUPLING))
    return LEAD_OHM + network(omega) + supply


def r_parallel_c(ohm, farad, sign=1):
    """sign = -1 flips the sign of the capacitor's susceptance."""
    return lambda omega: 1 / (1 / ohm + sign * 1j * omega * farad)


def r_parallel_l(ohm, henry):
    return lambda omega: parallel(ohm, 1j * omega * henry)


def behind_inductor(henry, network):
    return lambda omega: 1j * omega * henry + network(omega)


# flat resistance

def test_45_ohm_gives_5_over_85(tmp_path):
    figures, output = run_termination(tmp_path, "RFINGER T1 VTERM 45")
    assert figures["reflection_max"] == pytest.approx(5 / 85, abs=5e-4), output[-2000:]
    for name in ("reflection_1g", "reflection_10g", "reflection_20g", "reflection_max_50g"):
        assert figures[name] == pytest.approx(5 / 85, abs=5e-4), name
    assert figures["resistance_1g_ohm"] == pytest.approx(45.0 + LEAD_OHM, abs=1e-3)


# a capacitor across the finger

NETWORKS_10G = {
    "r_parallel_c": ("RFINGER T1 VTERM 45\nCFINGER T1 VTERM 100f", lambda farad: r_parallel_c(45.0, farad)),
    "behind_0p2_nh": ("LWIRE T1 FINGER 0.2n\nRFINGER FINGER VTERM 45\nCFINGER FINGER VTERM 100f",
                      lambda farad: behind_inductor(0.2e-9, r_parallel_c(45.0, farad))),
}


@pytest.mark.parametrize("name", NETWORKS_10G)
def test_reflection_10g_of_a_capacitor_across_45_ohm(tmp_path, name):
    lines, network = NETWORKS_10G[name]
    figures, output = run_termination(tmp_path, lines)
    expected = reflection(near_impedance(network(100e-15), 10e9))
    assert figures["reflection_10g"] == pytest.approx(expected, rel=5e-3), output[-2000:]

    # a doubled or halved capacitor would be far outside 0.5 %
    for farad in (200e-15, 50e-15):
        wrong = reflection(near_impedance(network(farad), 10e9))
        assert abs(wrong / expected - 1) > 0.3, (farad, wrong, expected)


def test_wrong_sign_is_visible_only_in_an_asymmetric_reflection():
    # Against a real reference, |Gamma| of Z and of its conjugate are equal, so a flipped sign of the
    # whole imaginary part cannot be seen in R parallel C alone. Behind 0.2 nH it can.
    plain = reflection(near_impedance(r_parallel_c(45.0, 100e-15), 10e9))
    conjugate = reflection(np.conj(near_impedance(r_parallel_c(45.0, 100e-15), 10e9)))
    assert conjugate == pytest.approx(plain, rel=1e-9)
    assert plain == pytest.approx(0.1442, abs=1e-4)
    assert reflection(near_impedance(r_parallel_c(45.0, 200e-15), 10e9)) == pytest.approx(0.2634, abs=1e-4)
    assert reflection(near_impedance(r_parallel_c(45.0, 50e-15), 10e9)) == pytest.approx(0.0886, abs=1e-4)

    behind = reflection(near_impedance(behind_inductor(0.2e-9, r_parallel_c(45.0, 100e-15)), 10e9))
    flipped = reflection(near_impedance(behind_inductor(0.2e-9, r_parallel_c(45.0, 100e-15, sign=-1)), 10e9))
    assert behind == pytest.approx(0.0226, abs=1e-4)
    assert flipped == pytest.approx(0.2864, abs=1e-4)

    # and a probe of the wrong sense gives 1 / |Gamma|
    reversed_probe = reflection(-near_impedance(r_parallel_c(45.0, 100e-15), 10e9))
    assert reversed_probe == pytest.approx(1 / plain, rel=1e-3)
    assert reversed_probe > 6.9


# the supply connection's inductance

def test_supply_inductance_behind_a_small_decoupling(tmp_path):
    # The 1 uF of the other stand-ins hides the 0.3 nH. Behind 20 pF and 6.3 ohm it shows.
    cells = (CASES / "termination_ac_core.spice").read_text() + (CASES / "termination_ac_rc_decoupling.spice").read_text()
    figures, output = run_bench(tmp_path, "termination_ac", cells)
    omega = 2 * np.pi * ngspice_dec(100e6, 50e9, 100)

    def largest(henry):
        return reflection(LEAD_OHM + 45.0 + parallel(1j * omega * henry, 6.3 + 1 / (1j * omega * 20e-12))).max()

    assert figures["reflection_max_50g"] == pytest.approx(largest(SUPPLY_HENRY), rel=1e-3), output[-2000:]

    # no inductance, or twice as much, lies far from the 0.1237 of 0.3 nH
    assert largest(SUPPLY_HENRY) == pytest.approx(0.1237, abs=1e-4)
    assert largest(1e-15) == pytest.approx(0.0588, abs=1e-4)
    assert largest(2 * SUPPLY_HENRY) == pytest.approx(0.1350, abs=1e-4)


# either side of the row's limit

def resistor_for(gamma, side):
    """The resistor with |Gamma| = gamma against the reference, above or below it."""
    ratio = (1 + gamma) / (1 - gamma)
    return REFERENCE_OHM * ratio if side == "above" else REFERENCE_OHM / ratio


@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("step", [-0.002, 0.002])
def test_reflection_either_side_of_the_row_limit(tmp_path, side, step):
    ohm = resistor_for(ROW_MAX + step, side)
    past = ohm > 60.0 if side == "above" else ohm < 80 / 3
    assert past == (step > 0), ohm
    figures, output = run_termination(tmp_path, f"RFINGER T1 VTERM {ohm:.6f}")
    assert figures["reflection_max"] == pytest.approx(ROW_MAX + step, abs=2e-4), output[-2000:]
    assert (figures["reflection_max"] > ROW_MAX) == (step > 0)


# the largest over the band

BAND = ngspice_dec(100e6, 20e9, 100)

# The peak is at 20 GHz for R parallel C and at 0.1 GHz for R parallel L. The other end of the band is
# far below it, so a figure taken at the wrong end would fail.
EXTREMES = {
    "rising": ("RFINGER T1 VTERM 35\nCFINGER T1 VTERM 150f", r_parallel_c(35.0, 150e-15), -1, 0),
    "falling": ("RFINGER T1 VTERM 45\nLFINGER T1 VTERM 50n", r_parallel_l(45.0, 50e-9), 0, -1),
}


@pytest.mark.parametrize("name", EXTREMES)
def test_reflection_max_is_the_largest_over_the_band(tmp_path, name):
    lines, network, peak, other_end = EXTREMES[name]
    expected = reflection(near_impedance(network, BAND))
    assert BAND[-1] == pytest.approx(20e9, rel=1e-9)
    assert expected.max() == expected[peak]
    assert expected[other_end] < 0.5 * expected[peak]

    figures, output = run_termination(tmp_path, lines)
    assert figures["reflection_max"] == pytest.approx(expected.max(), rel=1e-3), output[-2000:]


# failed runs

def test_missing_termination_prints_no_figure(tmp_path):
    figures, output = run_termination(tmp_path, None)
    assert "unknown subckt" in output
    assert "reflection_max" not in figures and figures == {}, output[-2000:]


def test_garbled_termination_prints_no_figure(tmp_path):
    cells = (CASES / "termination_ac_core.spice").read_text() + (CASES / "termination_ac_garbled.spice").read_text()
    figures, output = run_bench(tmp_path, "termination_ac", cells)
    assert "unknown parameter" in output
    assert "reflection_max" not in figures and figures == {}, output[-2000:]


@pytest.mark.parametrize("sweep", ["ac dec 100 100e6 20e9", "ac dec 100 100e6 50e9", "ac lin 20 1e9 20e9"])
def test_a_sweep_that_does_not_run_prints_no_figure(tmp_path, sweep):
    # one of the three sweeps with a sweep type that ngspice refuses, the rest of the deck as it is
    deck = (BENCHES / "termination_ac.sp").read_text()
    assert deck.count(f"\n{sweep}\n") == 1
    broken = deck.replace(f"\n{sweep}\n", "\n" + sweep.replace("ac ", "ac none ", 1) + "\n")
    figures, output = run_termination(tmp_path, "RFINGER T1 VTERM 45", broken)
    assert "Missing DEC, OCT, or LIN" in output
    assert figures == {}, output[-2000:]


# termination figures of the sparam bench

SPARAM_GRID = ngspice_dec(100e6, 50e9, 100)
CORE_DECOUPLING_OHM = 6.3
CORE_DECOUPLING_FARAD = 20e-12


def core_termination(omega, henry=SUPPLY_HENRY, farad=CORE_DECOUPLING_FARAD, capacitor_sign=1):
    """45 ohm from T1 to VTERM behind the stand-in lead, VTERM to the supply through henry and to VSS
    through the stand-in core's decoupling. capacitor_sign = -1 flips the sign of its reactance."""
    decoupling = CORE_DECOUPLING_OHM + 1 / (capacitor_sign * 1j * omega * farad)
    return LEAD_OHM + 45.0 + parallel(1j * omega * henry, decoupling)


def sparam_figures(**change):
    """termination_reflection and supply_reflection_added in closed form. The bench's ideal supply is
    1e-15 H."""
    omega = 2 * np.pi * SPARAM_GRID
    with_inductance = reflection(core_termination(omega, **change))
    ideal = reflection(core_termination(omega, **dict(change, henry=1e-15)))
    return {"termination_reflection": with_inductance.max(),
            "supply_reflection_added": np.abs(with_inductance - ideal).max()}


@pytest.fixture(scope="module")
def sparam_run(tmp_path_factory):
    cells = (CASES / "termination_sparam_core.spice").read_text() + (CASES / "termination_sparam_lines.spice").read_text()

    # the stand-in core has no bias generator, so the deck's nodeset of its bias levels is left out
    deck = "\n".join(line for line in (BENCHES / "sparam.sp").read_text().splitlines()
                      if not line.startswith(".nodeset"))
    assert deck.count("\n") < (BENCHES / "sparam.sp").read_text().count("\n")
    _, output = run_bench(tmp_path_factory.mktemp("sparam"), "sparam", cells, deck)
    return {name: float(value) for name, value in MEASURED.findall(output)}, output


@pytest.mark.parametrize("name", ["termination_reflection", "supply_reflection_added"])
def test_sparam_termination_figures_of_a_known_core(sparam_run, name):
    measured, output = sparam_run
    assert name in measured, output[-2000:]
    expected = sparam_figures()[name]
    assert measured[name] == pytest.approx(expected, rel=1e-4)

    # a factor of 2 in the supply inductance or the decoupling, or the decoupling's reactance of the
    # wrong sign, moves the figure by more than five times the tolerance
    for change in (dict(henry=0.6e-9), dict(henry=0.15e-9), dict(farad=40e-12), dict(farad=10e-12),
                   dict(capacitor_sign=-1)):
        wrong = sparam_figures(**change)[name]
        assert abs(wrong / expected - 1) > 5e-4, (change, wrong, expected)


def test_sparam_termination_current_has_the_right_sense(sparam_run):
    # At 0.1 GHz the stand-in output line is its 40 ohm port in parallel with the eight 1 kohm cells.
    # Read with VSPLIT's current the wrong way round, the termination would seem to be 11.3 ohm there.
    measured, output = sparam_run
    line = parallel(REFERENCE_OHM, 1000.0 / 8)
    near = parallel(45.0 + LEAD_OHM, line)
    wrong = reflection(near / (1 + near / line))
    assert wrong == pytest.approx(0.559, abs=1e-3)
    assert measured["termination_reflection"] < wrong / 4, output[-2000:]
