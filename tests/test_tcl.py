import pytest

from saulen.tcl import Rect, Script, snap, um


def test_coordinates_snap_to_the_grid():
    assert um(1.0) == "1um"
    assert um(1.2345) == "1.235um"
    assert um(-0.0001) == "0um"
    assert snap(0.0026) == pytest.approx(0.005)
    assert snap(0.0024) == pytest.approx(0.0)


def test_rect_rejects_negative_size():
    with pytest.raises(ValueError):
        Rect(1, 0, 0, 1)
    with pytest.raises(ValueError):
        Rect(0, 1, 1, 0)
    assert Rect(0, 0, 2, 1).grow(0.5).width == pytest.approx(3)


def test_paint_writes_box_then_layer():
    script = Script("cell")
    script.paint("metal1", Rect(0, 0, 1, 2))
    assert script.lines[-2:] == ["box 0um 0um 1um 2um", "paint metal1"]
    with pytest.raises(ValueError):
        script.paint("metal1", Rect(0, 0, 0, 2))


def test_ring_is_four_closed_sides():
    script = Script("cell")
    script.ring("psd", Rect(0, 0, 10, 6), 1)
    boxes = [line for line in script.lines if line.startswith("box")]
    assert boxes == ["box 0um 0um 10um 1um", "box 0um 5um 10um 6um",
                     "box 0um 1um 1um 5um", "box 9um 1um 10um 5um"]
    with pytest.raises(ValueError):
        script.ring("psd", Rect(0, 0, 2, 2), 1)


def test_stack_paints_every_metal_and_via_up_to_the_top():
    script = Script("cell")
    script.stack(Rect(0, 0, 4, 4), 6)
    painted = [line.split()[1] for line in script.lines if line.startswith("paint")]
    assert painted == [f"metal{n}" for n in range(1, 8)] + [f"via{n}" for n in range(1, 7)]
    assert "box 0.8um 0.8um 3.2um 3.2um" in script.lines
    with pytest.raises(ValueError):
        script.stack(Rect(0, 0, 4, 4), 7)
    with pytest.raises(ValueError):
        script.stack(Rect(0, 0, 4, 4), 0)


def test_stack_from_metal2_skips_metal1_and_via1():
    script = Script("cell")
    script.stack(Rect(0, 0, 4, 4), 6, bottom=1)
    painted = [line.split()[1] for line in script.lines if line.startswith("paint")]
    assert painted == [f"metal{n}" for n in range(2, 8)] + [f"via{n}" for n in range(2, 7)]
    for bottom in (6, 7, -1):
        with pytest.raises(ValueError):
            script.stack(Rect(0, 0, 4, 4), 6, bottom=bottom)


def test_place_puts_the_origin_not_the_corner():
    script = Script("cell")
    script.place("npn", "Q1", 1.5, -2)
    assert "getcell npn child 0 0 parent 1.5um -2um" in script.lines
    assert script.lines[-1] == "identify Q1"
    with pytest.raises(ValueError):
        script.place("npn", "Q1", 0, 0)


def test_port_label_and_file_end():
    script = Script("cell")
    script.label("VSS", "metal1", Rect(0, 0, 1, 1), port=4)
    assert "label VSS FreeSans 0.5um 0 0 0 c metal1" in script.lines
    assert "port make 4" in script.lines
    assert "port use ground" in script.lines
    script.write_gds("out.gds")
    text = script.text()
    assert "gds write out.gds" in text
    assert text.rstrip().endswith("quit -noprompt")
    assert script.ports == ["VSS"]


def test_cell_name_must_be_plain():
    with pytest.raises(ValueError):
        Script("gain cell")
