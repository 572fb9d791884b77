"""The operating_point bench's cell currents, on a stand-in core whose taps draw known currents."""

import re

import kit_ngspice
import numpy as np
import pytest
from test_termination_ac import BENCHES, CASES, run_bench

from saulen.studies import driver_sim

ROW_MIN = 8.5     # cell_current row, mA
ROW_MAX = 11.5
TOLERANCE_MA = 1e-4

# stand-in line and cells
VDD = driver_sim.corners()["typical"]["vdd"]
SECTION_OHM = 1.0
TEE_OHM = 1e-3              # the bench's bias tee at DC
NEAR_OHM = 1e-3 + 45.0      # lead and finger from NEAR to VTERM
CELL_OHM = 250.0

ASCENDING = [8.7, 9.1, 9.4, 9.8, 10.05, 10.4, 10.9, 11.3]
ORDERS = {"ascending": ASCENDING, "descending": ASCENDING[::-1]}

CELL_LINE = re.compile(r"^cell_current_ma =(.*)$", re.MULTILINE)
EXTREME_LINE = re.compile(r"^cell_current_m(?:in|ax)_ma\b", re.MULTILINE)


def bench_deck():
    return (BENCHES / "operating_point.sp").read_text()


def stand_in(loads, currents_ma=(), core=True):
    """The stand-in core with the cell loads of tests/cases/operating_point_cells_LOADS.spice, and the
    stand-in lines. currents_ma sets the current sources' parameters."""
    parameters = " ".join(f"cell{tap}_ma={current}" for tap, current in enumerate(currents_ma, 1))
    parts = [f".param {parameters}"] if parameters else []
    if core:
        parts.append((CASES / "operating_point_core.spice").read_text())
    parts += [(CASES / f"operating_point_cells_{loads}.spice").read_text(),
              (CASES / "operating_point_lines.spice").read_text()]
    return "\n".join(parts)


def resistor_currents():
    """Tap currents in mA of the 250 ohm cells on the stand-in output line, which the supply feeds at
    OUT through the bias tee and at NEAR through the lead and the finger from VTERM."""
    nodes = 9                   # NEAR, OUT1..OUT8
    conductance = np.zeros((nodes, nodes))
    feed = np.zeros(nodes)
    for node in range(nodes - 1):
        conductance[node:node + 2, node:node + 2] += np.array([[1, -1], [-1, 1]]) / SECTION_OHM
    conductance[-1, -1] += 1 / (SECTION_OHM + TEE_OHM)
    feed[-1] += VDD / (SECTION_OHM + TEE_OHM)
    conductance[0, 0] += 1 / NEAR_OHM
    feed[0] += VDD / NEAR_OHM
    conductance[1:, 1:] += np.eye(nodes - 1) / CELL_OHM
    volts = np.linalg.solve(conductance, feed)
    return 1e3 * volts[1:] / CELL_OHM


def run_operating_point(work, cells, deck=None):
    """Returns the numbers printed as cell_current_ma in tap order, the text after each of those
    '=' signs, the other figures and the whole output."""
    figures, output = run_bench(work, "operating_point", cells, deck or bench_deck())
    currents = [float(value) for name, value in kit_ngspice.FIGURE.findall(output) if name == "cell_current_ma"]
    printed = [text.strip() for text in CELL_LINE.findall(output)]
    return currents, printed, figures, output


# known currents, tap by tap

@pytest.fixture(scope="module", params=list(ORDERS))
def known_run(request, tmp_path_factory):
    currents = ORDERS[request.param]
    work = tmp_path_factory.mktemp(f"operating_point_{request.param}")
    return currents, run_operating_point(work, stand_in("sources", currents))


def test_cell_currents_in_tap_order(known_run):
    expected, (currents, printed, _, output) = known_run
    assert len(printed) == 8, output[-2000:]
    assert currents == pytest.approx(expected, abs=TOLERANCE_MA), output[-2000:]

    # a doubled or halved current, one read the wrong way round, or two taps swapped lies far outside
    # the tolerance
    expected = np.array(expected)
    for wrong in (2 * expected, expected / 2, -expected):
        assert np.abs(wrong - expected).min() > 100 * TOLERANCE_MA
    assert np.diff(np.sort(expected)).min() > 100 * TOLERANCE_MA


def test_least_and_largest(known_run):
    expected, (_, _, figures, output) = known_run
    assert {expected.index(min(expected)), expected.index(max(expected))} == {0, 7}
    assert figures["cell_current_min_ma"] == pytest.approx(min(expected), abs=TOLERANCE_MA), output[-2000:]
    assert figures["cell_current_max_ma"] == pytest.approx(max(expected), abs=TOLERANCE_MA), output[-2000:]


def test_resistor_cells_read_at_their_own_taps(tmp_path):
    # Ideal sources draw the same wherever they hang. 250 ohm cells on the 1 ohm sections see the
    # line's drop, so an ammeter on another cell's tap reads another current.
    expected = resistor_currents()
    assert expected[0] == pytest.approx(8.8905, abs=1e-4) and expected[-1] == pytest.approx(9.7300, abs=1e-4)
    assert np.diff(expected).min() > 100 * TOLERANCE_MA

    currents, _, _, output = run_operating_point(tmp_path, stand_in("resistors"))
    assert currents == pytest.approx(expected, abs=TOLERANCE_MA), output[-2000:]


# either side of the row's ends

EDGES = [ROW_MIN - 0.001, ROW_MIN + 0.001, 10.0, 10.0, 10.0, 10.0, ROW_MAX - 0.001, ROW_MAX + 0.001]


@pytest.fixture(scope="module")
def edge_run(tmp_path_factory):
    return run_operating_point(tmp_path_factory.mktemp("operating_point_edges"), stand_in("sources", EDGES))


@pytest.mark.parametrize("tap", [0, 1, 6, 7])
def test_either_side_of_the_row_ends(edge_run, tap):
    currents, _, _, output = edge_run
    assert len(currents) == 8, output[-2000:]
    assert currents[tap] == pytest.approx(EDGES[tap], abs=TOLERANCE_MA)
    assert (ROW_MIN <= currents[tap] <= ROW_MAX) == (ROW_MIN <= EDGES[tap] <= ROW_MAX)


# missing and garbled inputs

def test_missing_core_prints_no_current(tmp_path):
    currents, printed, figures, output = run_operating_point(tmp_path, stand_in("resistors", core=False))
    assert "unknown subckt" in output
    assert currents == [] and figures == {}, output[-2000:]
    assert printed == [] and not EXTREME_LINE.search(output)


def test_tap_without_ammeter_prints_no_number_for_it(tmp_path):
    # VC3 becomes a 1 mohm resistor, so the circuit still solves and i(vc3) does not exist
    deck = bench_deck()
    assert deck.count("\nVC3 OUT3 C3 0\n") == 1
    deck = deck.replace("\nVC3 OUT3 C3 0\n", "\nRC3 OUT3 C3 1m\n")
    currents, printed, figures, output = run_operating_point(tmp_path, stand_in("sources", ASCENDING), deck)
    assert "i(vc3) is not available" in output
    assert len(printed) == 8 and printed[2] == "", output[-2000:]
    assert currents == pytest.approx(ASCENDING[:2] + ASCENDING[3:], abs=TOLERANCE_MA)
    assert "cell_current_min_ma" not in figures and "cell_current_max_ma" not in figures
    assert not EXTREME_LINE.search(output)


def test_tap_drawing_nothing_reads_below_the_row(tmp_path):
    # An open tap still prints a number: its ammeter carries what rshunt's 1 Gohm draws at the tap,
    # a little below VDD.
    currents_ma = ASCENDING[:2] + [0] + ASCENDING[3:]
    currents, _, figures, output = run_operating_point(tmp_path, stand_in("sources", currents_ma))
    assert len(currents) == 8, output[-2000:]
    assert 0.8 * 1e3 * VDD / 1e9 < currents[2] < 1e3 * VDD / 1e9
    assert currents[2] < ROW_MIN and figures["cell_current_min_ma"] < ROW_MIN


def test_garbled_cells_print_no_current(tmp_path):
    currents, printed, figures, output = run_operating_point(tmp_path, stand_in("garbled"))
    assert "unknown parameter" in output
    assert currents == [] and figures == {}, output[-2000:]
    assert printed == [] and not EXTREME_LINE.search(output)


# no operating point

def test_failed_operating_point_prints_no_number(tmp_path):
    currents, printed, figures, output = run_operating_point(tmp_path, stand_in("parallel"))
    assert "tran simulation(s) aborted" in output
    assert currents == [] and figures == {}, output[-2000:]
    assert printed == [""] * 8 and not EXTREME_LINE.search(output)
