import copy
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from saulen import design, gds, pdk

ROOT = Path(__file__).resolve().parents[1]
PORTS = ([f"IN{index}" for index in range(1, 9)] + [f"OUT{index}" for index in range(1, 9)] +
         [f"T{index}" for index in range(1, 7)] + ["INEND", "VCC", "VTERM", "IREF", "VSS"])


@pytest.fixture
def values():
    return design.load()


def rejected(values, name):
    with pytest.raises(design.ParameterError) as caught:
        design.driver40_core(values)
    assert caught.value.name == f"driver40_core.{name}"
    return caught.value


# design file

def test_committed_design_passes(values):
    params = design.driver40_core(values)
    assert pdk.rppd_ohm(params["input_termination_width_um"], params["input_termination_length_um"]) == \
        pytest.approx(50.0, abs=0.05)
    assert params["vbb_load_ma"] == pytest.approx(1.3 / 400.4 * 1e3, rel=1e-3)
    assert params["cells"] == 8


def test_input_termination_one_step_off_is_refused(values):
    # 1.655 um gives 50.00 ohm, 1.635 um 49.48 ohm (just past the 1 % that the base resistor copies)
    # and 1.64 um 49.61 ohm
    values["driver40_core"]["input_termination_length_um"] = 1.635
    assert "50 ohm" in str(rejected(values, "input_termination_length_um"))
    values["driver40_core"]["input_termination_length_um"] = 1.64
    design.driver40_core(values)


def test_input_termination_too_long_is_refused(values):
    values["driver40_core"]["input_termination_length_um"] = 1.7
    rejected(values, "input_termination_length_um")


def test_vbb_load_contacts(values):
    # 2.3 um holds 6 contacts per head (1.8 mA) against about 2.9 mA at 1.3 V
    values["driver40_core"]["vbb_load_width_um"] = 2.3
    values["driver40_core"]["vbb_load_length_um"] = 3.4
    rejected(values, "vbb_load_width_um")


@pytest.mark.parametrize("key, bad", [
    ("vterm_cap_side_um", 75.5),          # one MIM above 5625 um2
    ("vbb_caps", 0),
    ("vterm_damping_length_um", 0.7025),  # off the 5 nm grid
    ("vterm_bleeder_width_um", 0.45),     # under the kit's least rppd width
])
def test_bad_values_are_refused(values, key, bad):
    values["driver40_core"][key] = bad
    rejected(values, key)


def test_missing_value_is_refused(values):
    del values["driver40_core"]["vterm_caps"]
    assert "must be given" in str(rejected(values, "vterm_caps"))


def test_missing_section_is_refused(values):
    del values["driver40_core"]
    with pytest.raises(design.ParameterError):
        design.driver40_core(values)


# ports of a GDS

def write_gds(path, labels):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    metal = layout.layer(134, 0)
    text = layout.layer(134, 25)
    top.shapes(metal).insert(kdb.DBox(0, 0, 10, 4))
    top.shapes(metal).insert(kdb.DBox(20, 0, 24, 30))
    for name, x, y in labels:
        top.shapes(text).insert(kdb.DText(name, x, y))
    layout.write(str(path))
    return path


def test_ports_give_the_shape_under_each_label(tmp_path):
    path = write_gds(tmp_path / "two.gds", [("A", 5, 2), ("B", 22, 29)])
    found = gds.ports(path)
    assert found["A"][0] == 134
    assert (found["A"][1].x0, found["A"][1].y1) == pytest.approx((0, 4))
    assert (found["B"][1].x0, found["B"][1].y1) == pytest.approx((20, 30))


def test_ports_by_name(tmp_path):
    path = write_gds(tmp_path / "two.gds", [("A", 5, 2), ("B", 15, 2)])
    # B lies on no metal, but only A is asked for
    assert list(gds.ports(path, ("A",))) == ["A"]
    with pytest.raises(gds.GdsError, match="no label C"):
        gds.ports(path, ("A", "C"))
    outline = gds.bounds(path)
    assert (outline.x0, outline.y0, outline.x1, outline.y1) == pytest.approx((0, 0, 24, 30))


def test_label_off_metal_fails(tmp_path):
    path = write_gds(tmp_path / "off.gds", [("A", 15, 2)])
    with pytest.raises(gds.GdsError, match="no single"):
        gds.ports(path)


def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(gds.GdsError):
        gds.ports(tmp_path / "none.gds")
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a layout")
    with pytest.raises(gds.GdsError):
        gds.labels(bad)


# built layout

@pytest.fixture(scope="module")
def core_gds():
    import subprocess
    subprocess.run(["make", "-s", "build/gds/driver40_core.gds"], cwd=ROOT, check=True)
    return ROOT / "build" / "gds" / "driver40_core.gds"


@pytest.fixture(scope="module")
def core_ports(core_gds):
    return gds.ports(core_gds)


def test_every_port_is_labelled_once_on_its_metal(core_ports):
    # the CAS nets are labelled at the cells, on Metal4, so that their extraction is rooted there
    cas = [f"CAS{index}" for index in range(1, 9)]
    assert sorted(core_ports) == sorted(PORTS + cas)
    for name, (layer, _) in core_ports.items():
        assert layer == (126 if name == "VSS" else 50 if name in cas else 134), name


def test_taps_sit_at_the_lines_pitches(core_gds, values):
    line = design.driver(values)
    pitch = line["input_segment_um"]
    labels = gds.labels(core_gds)
    inputs = [labels[f"IN{index}"][1] for index in range(1, 9)]
    outputs = [labels[f"OUT{index}"][1] for index in range(1, 9)]
    fingers = [labels[f"T{index}"][1] for index in range(1, 7)]
    assert [b - a for a, b in zip(inputs, inputs[1:])] == pytest.approx([pitch] * 7, abs=0.01)
    assert [b - a for a, b in zip(outputs, outputs[1:])] == pytest.approx([pitch] * 7, abs=0.01)
    # T1 faces the cells, and the extension runs away from them at the finger pitch
    assert [a - b for a, b in zip(fingers, fingers[1:])] == pytest.approx([line["finger_pitch_um"]] * 5, abs=0.01)
    assert outputs[0] - fingers[0] == pytest.approx(pitch / 2, abs=0.01)
    assert labels["INEND"][1] - inputs[-1] == pytest.approx(pitch / 2, abs=0.01)


def test_benches_load_vbb_as_the_core_does(values):
    params = design.driver40_core(values)
    wanted = f"w={params['vbb_load_width_um']:g}u l={params['vbb_load_length_um']:g}u"
    for bench in ("bias_point", "power_up"):
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        found = re.findall(r"^XRLOAD VBB VSS VSS rppd (w=\S+ l=\S+)", text, re.M)
        assert found == [wanted], bench


def test_power_up_divides_by_the_cells_nx(values):
    text = (ROOT / "benches" / "power_up.sp").read_text()
    assert re.findall(r"^\.param cell_nx = (\d+)$", text, re.M) == [str(design.gain_cell(values)["nx"])]
    assert re.findall(r"^let cell_peak_per_emitter_ma = (.*)$", text, re.M) == ["cell_peak_ma / cell_nx"]
