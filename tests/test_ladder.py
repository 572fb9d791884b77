import math

import pytest

from saulen.studies.ladder import LadderError, currents, read_ladder, resistance


def parallel(a, b):
    return a * b / (a + b)


def test_two_fingers_by_hand():
    expected = parallel(100.0, 10.0 + 200.0)
    assert expected == pytest.approx(67.742, abs=1e-3)
    assert resistance([100.0, 200.0], [10.0]) == pytest.approx(expected, rel=1e-9)


def test_finger_order_matters():
    near_small = resistance([100.0, 200.0], [10.0])
    near_large = resistance([200.0, 100.0], [10.0])
    assert near_small == pytest.approx(parallel(100.0, 210.0), rel=1e-9)
    assert near_large == pytest.approx(parallel(200.0, 110.0), rel=1e-9)
    assert near_large == pytest.approx(70.968, abs=1e-3)
    assert near_large - near_small > 3.0


@pytest.mark.parametrize("metal_ohm", [0.0, 0.75, 27.0])
def test_metal_in_every_finger(metal_ohm):
    fingers = [248.4 + metal_ohm] * 6
    assert resistance(fingers, [0.0] * 5) == pytest.approx((248.4 + metal_ohm) / 6, rel=1e-9)


def test_paper_values():
    assert resistance([248.4] * 6, [0.0] * 5) == pytest.approx(41.4, rel=1e-9)
    assert resistance([248.4 + 27.0] * 6, [0.0] * 5) == pytest.approx(45.9, rel=1e-9)


def test_metal_along_extension():
    fingers, line = [248.4] * 6, [0.9] * 5

    # reduce from the far end
    expected = fingers[-1]
    for finger, segment in zip(reversed(fingers[:-1]), reversed(line)):
        expected = parallel(finger, segment + expected)

    value = resistance(fingers, line)
    assert value == pytest.approx(expected, rel=1e-9)
    assert 41.4 < value < 45.9


@pytest.mark.parametrize("line, port, expected", [
    (0.0, 0, parallel(100.0, 110.0)),
    (0.0, 1, parallel(110.0, 100.0)),
    (10.0, 0, parallel(100.0, 10.0 + 100.0 + 10.0)),
    (10.0, 1, parallel(100.0 + 10.0, 10.0 + 100.0)),
])
def test_resistive_bus(line, port, expected):
    assert resistance([100.0, 100.0], [line], [10.0], port) == pytest.approx(expected, rel=1e-9)


def test_hand_values_of_bus():
    assert parallel(100.0, 110.0) == pytest.approx(52.381, abs=1e-3)
    assert parallel(100.0, 120.0) == pytest.approx(54.545, abs=1e-3)
    assert parallel(110.0, 110.0) == 55.0


def test_shares():
    shares = currents([100.0, 200.0], [10.0])
    assert shares == pytest.approx([210 / 310, 100 / 310], rel=1e-9)
    assert math.fsum(currents([248.4] * 6, [0.9] * 5, [0.5] * 5, 3)) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("fingers, line, bus, port", [
    ([], [], None, 0),
    ([100.0, 200.0], [], None, 0),
    ([100.0, 200.0], [10.0], [1.0, 1.0], 0),
    ([100.0, 200.0], [10.0], [1.0], 2),
    ([100.0, 200.0], [10.0], [1.0], 1.0),
    ([100.0, math.nan], [10.0], None, 0),
    ([100.0, 200.0], [math.inf], None, 0),
    ([100.0, "200"], [10.0], None, 0),
    ([100.0, 200.0], [None], None, 0),
    ([100.0, True], [10.0], None, 0),
    ([100.0, 200.0], [-1.0], None, 0),
    ([100.0, 0.0], [10.0], None, 0),
])
def test_refusals(fingers, line, bus, port):
    with pytest.raises(LadderError):
        resistance(fingers, line, bus, port)


def test_read_ladder(tmp_path):
    path = tmp_path / "ladder.toml"
    path.write_text("fingers = [100.0, 200.0]\nline_ohm = [10.0]\n")
    assert resistance(**read_ladder(path)) == pytest.approx(parallel(100.0, 210.0), rel=1e-9)


@pytest.mark.parametrize("text", [
    None,
    "fingers = [100.0, 200.0\n",
    "fingers = [100.0, 200.0]\n",
    "fingers = [100.0, 200.0]\nline_ohm = [10.0]\nwidth_um = 2.0\n",
])
def test_read_ladder_refusals(tmp_path, text):
    path = tmp_path / "ladder.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LadderError):
        read_ladder(path)
