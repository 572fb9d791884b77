import copy
import subprocess
import tomllib

import pytest

from saulen import build, design, pdk

ROOT = design.DESIGN_FILE.parent.parent


@pytest.fixture
def values():
    return design.load()


def write(tmp_path, values):
    lines = []
    for key, value in values.items():
        if not isinstance(value, dict):
            lines.append(f"{key} = {value!r}".replace("'", '"'))
    for section, table in values.items():
        if isinstance(table, dict):
            lines.append(f"[{section}]")
            for key, value in table.items():
                text = "true" if value is True else "false" if value is False else repr(value)
                lines.append(f"{key} = {text}".replace("'", '"'))
    path = tmp_path / "design.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def rejected(values, name):
    with pytest.raises(design.ParameterError) as caught:
        design.gain_cell(values)
    assert caught.value.name == f"gain_cell.{name}"
    assert name in str(caught.value)
    return caught.value


def with_width(values, width):
    """Width and a length that keeps Re on target."""
    changed = copy.deepcopy(values)
    cell = changed["gain_cell"]
    cell["re_width_um"] = width
    target = cell["re_ohm"] * cell["re_branches"] - 2 * pdk.RPPD_HEAD_OHM_M / (width * 1e-6)
    cell["re_length_um"] = round(target * (width + 0.006) / pdk.RPPD_SHEET_OHM / 0.005) * 0.005
    return changed


def test_committed_design_passes(values):
    params = design.gain_cell(values)
    assert params["nx"] >= 6
    assert params["re_branch_ohm"] / params["re_branches"] == pytest.approx(params["re_ohm"], rel=0.02)
    assert design.guard_ring(values)["width_um"] >= 0.5
    assert design.kit(values) == "ihp-sg13g2"


@pytest.mark.parametrize("nx, ok", [(0, False), (1, True), (10, True), (11, False)])
def test_nx_range(values, nx, ok):
    values["gain_cell"]["nx"] = nx
    values["gain_cell"]["cell_current_ma"] = 2.9
    values["gain_cell"]["branch_current_ma"] = 2.9
    if ok:
        assert design.gain_cell(values)["nx"] == nx
    else:
        error = rejected(values, "nx")
        assert "1 to 10" in error.allowed


def test_cell_current_per_emitter(values):
    values["gain_cell"]["nx"] = 3
    values["gain_cell"]["cell_current_ma"] = 9.0
    values["gain_cell"]["branch_current_ma"] = 5.0
    design.gain_cell(values)
    values["gain_cell"]["cell_current_ma"] = 9.01
    rejected(values, "cell_current_ma")


def test_rppd_narrower_than_the_kit_allows(values):
    values["gain_cell"]["re_width_um"] = 0.495
    error = rejected(values, "re_width_um")
    assert error.value == 0.495


def test_rppd_shorter_than_the_kit_allows(values):
    values["gain_cell"]["re_length_um"] = 0.495
    rejected(values, "re_length_um")


def test_contacts_for_the_branch_current(values):
    # 17 contacts carry 5 mA at 0.3 mA each; 16 do not
    assert pdk.rppd_contacts_per_head(5.74) == 17
    assert pdk.rppd_contacts_per_head(5.73) == 16
    design.gain_cell(with_width(values, 5.74))
    error = rejected(with_width(values, 5.73), "re_width_um")
    assert "17 contacts" in error.allowed and "holds 16" in error.allowed


def test_branch_current_must_cover_its_share(values):
    values["gain_cell"]["branch_current_ma"] = 4.99
    rejected(values, "branch_current_ma")


def test_drawn_re_must_match_its_target(values):
    values["gain_cell"]["re_length_um"] = 1.30
    rejected(values, "re_length_um")


def test_cap_area_limit(values):
    values["gain_cell"]["cas_cap_width_um"] = 75.0
    values["gain_cell"]["cas_cap_length_um"] = 75.01
    rejected(values, "cas_cap_length_um")


@pytest.mark.parametrize("value", ["6", 6.5, True, float("nan")])
def test_nx_must_be_an_integer(values, value):
    values["gain_cell"]["nx"] = value
    rejected(values, "nx")


def test_missing_key(values):
    del values["gain_cell"]["re_ohm"]
    rejected(values, "re_ohm")


def test_missing_table(values):
    del values["gain_cell"]
    with pytest.raises(design.ParameterError):
        design.gain_cell(values)


def test_missing_and_garbled_file(tmp_path):
    with pytest.raises(design.ParameterError):
        design.load(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[gain_cell\nnx = 6\n")
    with pytest.raises(design.ParameterError) as caught:
        design.load(garbled)
    assert "valid TOML" in str(caught.value)


def test_wrong_kit_is_refused(values, tmp_path):
    values["kit"] = "nokit"
    with pytest.raises(design.ParameterError) as caught:
        build.script_for("gain_cell", write(tmp_path, values))
    assert "nokit" in str(caught.value)


def test_generator_stops_before_magic(values, tmp_path, monkeypatch):
    values["gain_cell"]["nx"] = 11
    calls = []
    # Magic and KLayout are both started through subprocess.run
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: calls.append(args))
    with pytest.raises(design.ParameterError):
        build.script_for("gain_cell", write(tmp_path, values))
    assert calls == []


def test_missing_pdk_root(values, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.KitError) as caught:
        build.script_for("gain_cell", write(tmp_path, values))
    assert "PDK_ROOT" in str(caught.value)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.KitError):
        build.script_for("gain_cell", write(tmp_path, values))


def test_unknown_cell():
    with pytest.raises(design.ParameterError):
        build.script_for("nocell")


def test_main_reports_bad_input(values, tmp_path, monkeypatch, capsys):
    values["gain_cell"]["re_width_um"] = 0.4
    path = write(tmp_path, values)
    monkeypatch.setattr(design, "DESIGN_FILE", path)
    monkeypatch.setattr(build.script_for, "__defaults__", (path,))
    assert build.main(["gain_cell"]) == 2
    message = capsys.readouterr().err
    assert "gain_cell.re_width_um = 0.4" in message and "0.5" in message


def test_writer_round_trip(values, tmp_path):
    path = write(tmp_path, values)
    with open(path, "rb") as handle:
        assert tomllib.load(handle) == values


@pytest.mark.parametrize("drop, ok", [(0.19, False), (0.2, True), (1.2, True), (1.21, False), ("0.46", False)])
def test_cas_drop_range(values, drop, ok):
    values["bias"]["cas_drop_v"] = drop
    if ok:
        assert design.bias(values)["cas_drop_v"] == drop
    else:
        with pytest.raises(design.ParameterError, match="bias.cas_drop_v"):
            design.bias(values)


def test_missing_bias_table(values):
    del values["bias"]
    with pytest.raises(design.ParameterError, match="bias"):
        design.bias(values)


@pytest.mark.parametrize("key, value, ok", [("re_length_um", 1.027, False), ("re_length_um", 1.025, True),
                                            ("re_width_um", 6.502, False)])
def test_rppd_sizes_on_the_layout_grid(values, key, value, ok):
    values["gain_cell"][key] = value
    if ok:
        design.gain_cell(values)
    else:
        rejected(values, key)


# termination

def finger(values, width):
    """Finger width with the length that keeps finger_ohm on target."""
    changed = copy.deepcopy(values)
    section = changed["termination"]
    section["finger_width_um"] = width
    body = section["finger_ohm"] - 2 * pdk.RPPD_HEAD_OHM_M / (width * 1e-6)
    section["finger_length_um"] = round(body * (width + 0.006) / pdk.RPPD_SHEET_OHM / 0.005) * 0.005
    return changed


def test_committed_termination_passes(values):
    params = design.termination(values)
    # the largest finger carries 16.7 mA, which needs 56 contacts at 0.3 mA
    assert params["contacts_per_head"] == 56
    assert params["finger_share_ma"] == pytest.approx(100 / 6)
    assert params["drawn_finger_ohm"] == pytest.approx(262.5, abs=0.05)


@pytest.mark.parametrize("width, ok", [(18.995, False), (19.0, True)])
def test_finger_contacts_for_the_largest_finger_current(values, width, ok):
    # (19.0 - 2 x 0.07 + 0.18) / 0.34 = 56.0 contacts, and 5 nm less holds 55
    changed = finger(values, width)
    if ok:
        assert design.termination(changed)["contacts_per_head"] == 56
    else:
        with pytest.raises(design.ParameterError, match="termination.finger_width_um.*56 contacts.*19.000 um.*holds 55"):
            design.termination(changed)


def test_head_width_for_a_contact_count():
    assert pdk.rppd_head_width_um(58) == pytest.approx(19.68)
    assert pdk.rppd_contacts_per_head(pdk.rppd_head_width_um(56)) == 56
    assert pdk.rppd_contacts_per_head(pdk.rppd_head_width_um(56) - 0.005) == 55


@pytest.mark.parametrize("width, refused", [(13.915, "at least 13.920 um for 16.70 mA"), (13.92, "56 contacts")])
def test_finger_body_for_the_largest_finger_current(values, width, refused):
    # 16.7 mA at 1.2 mA per um needs 13.92 um of body, and the head's contacts need more
    with pytest.raises(design.ParameterError, match=f"termination.finger_width_um.*{refused}"):
        design.termination(finger(values, width))


def test_finger_peak_below_the_even_share(values):
    values["termination"]["finger_peak_ma"] = 16.6
    with pytest.raises(design.ParameterError, match="termination.finger_peak_ma.*16.67 mA"):
        design.termination(values)


def test_seven_fingers_need_fewer_contacts(values):
    changed = finger(values, 17.0)
    changed["termination"]["fingers"] = 7
    changed["termination"]["finger_peak_ma"] = 14.7
    assert design.termination(changed)["contacts_per_head"] >= 49


# finger_ohm is drawn times scale, so the error against it is (scale - 1) / scale
@pytest.mark.parametrize("scale, ok", [(1.0100, True), (1.0103, False), (0.9901, True), (0.9899, False)])
def test_drawn_finger_must_match_its_target(values, scale, ok):
    drawn = pdk.rppd_ohm(values["termination"]["finger_width_um"], values["termination"]["finger_length_um"])
    values["termination"]["finger_ohm"] = drawn * scale
    if ok:
        design.termination(values)
    else:
        with pytest.raises(design.ParameterError, match="termination.finger_length_um"):
            design.termination(values)


@pytest.mark.parametrize("width, ok", [(6.585, False), (6.59, True)])
def test_vterm_bus_carries_the_self_biased_current(values, width, ok):
    # 100 mA at 16 mA/um plus 0.34 um of width loss is 6.59 um
    values["termination"]["vterm_bus_width_um"] = width
    if ok:
        design.termination(values)
    else:
        with pytest.raises(design.ParameterError, match="vterm_bus_width_um.*6.590"):
            design.termination(values)


@pytest.mark.parametrize("key, value", [("finger_length_um", 18.922), ("finger_width_um", 19.002)])
def test_finger_sizes_on_the_layout_grid(values, key, value):
    values["termination"][key] = value
    with pytest.raises(design.ParameterError, match=f"termination.{key}.*grid"):
        design.termination(values)


@pytest.mark.parametrize("key", ["fingers", "finger_width_um", "self_biased_ma", "finger_peak_ma",
                                 "vterm_bus_width_um"])
def test_termination_missing_key(values, key):
    del values["termination"][key]
    with pytest.raises(design.ParameterError, match=f"termination.{key}"):
        design.termination(values)


def test_finger_rings_must_fit_the_pitch(values, tmp_path, monkeypatch):
    # the finger's ring is 22.96 um wide, and rings must stay 0.5 um apart
    calls = []
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: calls.append(args))
    values["termination"]["finger_pitch_um"] = 23.455
    with pytest.raises(design.ParameterError, match="termination.finger_pitch_um"):
        build.script_for("termination", write(tmp_path, values))
    values["termination"]["finger_pitch_um"] = 23.46
    build.script_for("termination", write(tmp_path, values))
    assert calls == []


# bias generator

def test_bias_generator_replica_heads_carry_its_current(values):
    section = values["bias_generator"]
    section.update(replica_re_width_um=1.65, replica_re_length_um=1.13)
    with pytest.raises(design.ParameterError, match="contacts per head"):
        design.bias_generator(values)


def test_bias_generator_replica_re_tracks_the_cell(values):
    # 1.09 um is the cell's Re alone, without the emitter wiring that the replica copies
    values["bias_generator"]["replica_re_length_um"] = 1.09
    with pytest.raises(design.ParameterError, match="replica_re_length_um"):
        design.bias_generator(values)


def test_bias_generator_replica_copies_the_wiring(values):
    values["bias_generator"]["replica_wiring_ohm"] = 0.0
    with pytest.raises(design.ParameterError, match="replica_re_length_um"):
        design.bias_generator(values)


def test_bias_generator_replica_current_from_the_mirrors(values):
    values["bias_generator"]["pmos_replica_units"] = 19
    with pytest.raises(design.ParameterError, match="pmos_replica_units"):
        design.bias_generator(values)


def test_bias_generator_divider_count(values):
    values["bias_generator"]["divider_lengths_um"] = values["bias_generator"]["divider_lengths_um"][:-1]
    with pytest.raises(design.ParameterError, match="divider_lengths_um"):
        design.bias_generator(values)


def test_bias_generator_divider_on_grid(values):
    values["bias_generator"]["divider_lengths_um"][3] = 12.383
    with pytest.raises(design.ParameterError, match="layout grid"):
        design.bias_generator(values)


# the lead from the output line's near end to T1

@pytest.mark.parametrize("width, ok", [(6.585, False), (6.59, True)])
def test_lead_carries_the_self_biased_current(values, width, ok):
    values["termination"]["lead_lengths_um"] = [200.0, 550.0]
    values["termination"]["lead_widths_um"] = [51.0, width]
    if ok:
        assert design.termination(values)["lead_widths_um"] == [51.0, width]
    else:
        with pytest.raises(design.ParameterError, match=r"lead_widths_um\[1\].*6.590"):
            design.termination(values)


@pytest.mark.parametrize("lengths, widths, key", [
    ([200.0, 550.0], [51.0], "lead_widths_um"), ([], [], "lead_lengths_um"),
    ([200.0, 0.5], [51.0, 6.6], r"lead_lengths_um\[1\]"), ("550", [6.6], "lead_lengths_um"),
])
def test_lead_sections_must_pair_up(values, lengths, widths, key):
    values["termination"]["lead_lengths_um"] = lengths
    values["termination"]["lead_widths_um"] = widths
    with pytest.raises(design.ParameterError, match=f"termination.{key}"):
        design.termination(values)


def test_lead_missing(values):
    del values["termination"]["lead_lengths_um"]
    with pytest.raises(design.ParameterError, match="termination.lead_lengths_um"):
        design.termination(values)
