import numpy as np
import pytest

from saulen.measure import plot, sparam
from saulen.measure.spectrum import MeasureError


def one_pole(count=40):
    frequency = np.logspace(8, 11, count)
    s21 = 5.0 / (1 + 1j * frequency / 40e9)
    s11 = np.full(count, 0.1 + 0.05j)
    s12 = np.full(count, 0.01 - 0.02j)
    s22 = np.full(count, -0.2 + 0.1j)
    return frequency, s11, s21, s12, s22


def test_touchstone_reads_back_in_port_order(tmp_path):
    frequency, s11, s21, s12, s22 = one_pole()
    path = tmp_path / "driver40_typical.s2p"
    sparam.write_touchstone(path, frequency, s11, s21, s12, s22)
    back = plot.read_touchstone(path)
    for written, read in zip((frequency, s11, s21, s12, s22), back):
        assert np.allclose(written, read, rtol=1e-12)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("[Two-Port Data Order] 12_21", "[Two-Port Data Order] 21_12"),
    lambda text: text.replace("[Number of Frequencies] 40", "[Number of Frequencies] 41"),
    lambda text: text.replace("[End]\n", ""),
    lambda text: text.replace("0.1 0.05", "0.1 garbled", 1),
    lambda text: "",
])
def test_bad_touchstone_fails(tmp_path, change):
    path = tmp_path / "driver40_typical.s2p"
    sparam.write_touchstone(path, *one_pole())
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasureError):
        plot.read_touchstone(path)


def test_plot_needs_every_corner(tmp_path):
    sparam.write_touchstone(tmp_path / "driver40_typical.s2p", *one_pole())
    assert plot.main([str(tmp_path), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()


def test_plot_of_five_corners(tmp_path):
    for corner in plot.CORNERS:
        sparam.write_touchstone(tmp_path / f"driver40_{corner}.s2p", *one_pole())
    assert plot.main([str(tmp_path), str(tmp_path / "out.png")]) == 0
    assert (tmp_path / "out.png").stat().st_size > 10000
