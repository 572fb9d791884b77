"""Read and validate designs/*.toml before any generator runs."""

import math
import tomllib
from pathlib import Path

from . import mos, pdk

DESIGN_FILE = Path(__file__).resolve().parent.parent / "designs" / "driver40.toml"


class ParameterError(ValueError):
    def __init__(self, name, value, allowed):
        self.name, self.value, self.allowed = name, value, allowed
        super().__init__(f"{name} = {value!r} is outside the allowed range: {allowed}")


def load(path=DESIGN_FILE):
    path = Path(path)
    if not path.is_file():
        raise ParameterError("design file", str(path), "an existing TOML file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ParameterError("design file", str(path), f"valid TOML ({error})") from None


def kit(design):
    name = design.get("kit")
    if not isinstance(name, str):
        raise ParameterError("kit", name, f"the string {pdk.KIT!r}")
    try:
        return pdk.check_kit(name)
    except pdk.KitError:
        raise ParameterError("kit", name, f"{pdk.KIT!r}, the only kit the generators draw for") from None


def _number(section, key, where, low=None, high=None, integer=False):
    name = f"{where}.{key}"
    if key not in section:
        raise ParameterError(name, None, "a value must be given")
    value = section[key]
    kind = int if integer else (int, float)
    if isinstance(value, bool) or not isinstance(value, kind) or \
            (isinstance(value, float) and not math.isfinite(value)):
        raise ParameterError(name, value, "an integer" if integer else "a number")
    if (low is not None and value < low) or (high is not None and value > high):
        raise ParameterError(name, value, f"{low} to {high}")
    return value


def _table(design, where):
    section = design.get(where)
    if not isinstance(section, dict):
        raise ParameterError(where, section, f"a [{where}] table")
    return section


def gain_cell(design):
    """Checked gain_cell parameters."""
    where = "gain_cell"
    section = _table(design, where)

    low, high = pdk.NPN_NX_RANGE
    params = {
        "nx": _number(section, "nx", where, low, high, integer=True),
        "cell_current_ma": _number(section, "cell_current_ma", where, 0.1, 30.0),
        "re_ohm": _number(section, "re_ohm", where, 1.0, 500.0),
        "re_branches": _number(section, "re_branches", where, 1, 8, integer=True),
        "re_width_um": _number(section, "re_width_um", where, pdk.RPPD_MIN_WIDTH, 50.0),
        "re_length_um": _number(section, "re_length_um", where, pdk.RPPD_MIN_LENGTH, 100.0),
        "branch_current_ma": _number(section, "branch_current_ma", where, 0.01, 50.0),
        "cas_cap_pf": _number(section, "cas_cap_pf", where, 0.01, 20.0),
        "cas_cap_width_um": _number(section, "cas_cap_width_um", where, pdk.MIM_MIN_SIDE, 75.0),
        "cas_cap_length_um": _number(section, "cas_cap_length_um", where, pdk.MIM_MIN_SIDE, 75.0),
    }

    # drawn sizes on the layout grid, so the schematic holds what Magic draws
    _on_grid(params, ("re_width_um", "re_length_um"), where)

    # branch currents and contacts
    shared = params["cell_current_ma"] / params["re_branches"]
    if params["branch_current_ma"] < shared - 1e-9:
        raise ParameterError(f"{where}.branch_current_ma", params["branch_current_ma"],
                             f"at least {shared:g} (cell current over {params['re_branches']} branches)")
    peak = pdk.NPN_EMITTER_MA * params["nx"]
    if params["cell_current_ma"] > peak:
        raise ParameterError(f"{where}.cell_current_ma", params["cell_current_ma"],
                             f"at most {peak:g} ({pdk.NPN_EMITTER_MA:g} mA per emitter)")
    needed = math.ceil(params["branch_current_ma"] / pdk.CONTACT_MA - 1e-9)
    contacts = pdk.rppd_contacts_per_head(params["re_width_um"])
    if contacts < needed:
        raise ParameterError(f"{where}.re_width_um", params["re_width_um"],
                             f"wide enough for {needed} contacts per head "
                             f"({params['branch_current_ma']:g} mA at {pdk.CONTACT_MA} mA each); "
                             f"it holds {contacts}")

    # drawn values against the intent
    branch = pdk.rppd_ohm(params["re_width_um"], params["re_length_um"])
    drawn = branch / params["re_branches"]
    if abs(drawn - params["re_ohm"]) > 0.02 * params["re_ohm"]:
        raise ParameterError(f"{where}.re_length_um", params["re_length_um"],
                             f"a length that gives re_ohm = {params['re_ohm']:g} within 2 % "
                             f"(it gives {drawn:.2f})")
    area = params["cas_cap_width_um"] * params["cas_cap_length_um"]
    if area > pdk.MIM_MAX_AREA_UM2:
        raise ParameterError(f"{where}.cas_cap_width_um", params["cas_cap_width_um"],
                             f"an area of at most {pdk.MIM_MAX_AREA_UM2:g} um2")
    cap_pf = area * pdk.MIM_FARAD_PER_UM2 * 1e12
    if abs(cap_pf - params["cas_cap_pf"]) > 0.05 * params["cas_cap_pf"]:
        raise ParameterError(f"{where}.cas_cap_width_um", params["cas_cap_width_um"],
                             f"a size that gives cas_cap_pf = {params['cas_cap_pf']:g} within 5 % "
                             f"(it gives {cap_pf:.2f})")
    params["re_branch_ohm"] = branch
    return params


def _on_grid(params, keys, where):
    for key in keys:
        steps = params[key] / pdk.LAYOUT_GRID_UM
        if abs(steps - round(steps)) > 1e-6:
            raise ParameterError(f"{where}.{key}", params[key],
                                 f"a multiple of the {pdk.LAYOUT_GRID_UM:g} um layout grid")


def termination(design):
    """Checked termination parameters: the fingers, their heads and the VTERM bus."""
    where = "termination"
    section = _table(design, where)
    params = {
        "fingers": _number(section, "fingers", where, 1, 20, integer=True),
        "finger_ohm": _number(section, "finger_ohm", where, 1.0, 10000.0),
        "finger_width_um": _number(section, "finger_width_um", where, pdk.RPPD_MIN_WIDTH, 50.0),
        "finger_length_um": _number(section, "finger_length_um", where, pdk.RPPD_MIN_LENGTH, 200.0),
        "finger_pitch_um": _number(section, "finger_pitch_um", where, 5.0, 200.0),
        "self_biased_ma": _number(section, "self_biased_ma", where, 1.0, 500.0),
        "finger_peak_ma": _number(section, "finger_peak_ma", where, 0.1, 500.0),
        "vterm_bus_width_um": _number(section, "vterm_bus_width_um", where, pdk.TOPMETAL2_MIN_WIDTH, 50.0),
    }
    _on_grid(params, ("finger_width_um", "finger_length_um"), where)

    # largest finger current, through its body and each head's contact row
    share = params["self_biased_ma"] / params["fingers"]
    peak = params["finger_peak_ma"]
    if peak < share - 1e-9:
        raise ParameterError(f"{where}.finger_peak_ma", peak,
                             f"at least the even share of {share:.2f} mA ({params['self_biased_ma']:g} mA "
                             f"over {params['fingers']} fingers)")
    body = pdk.rppd_body_floor_um(peak)
    if params["finger_width_um"] < body - 1e-9:
        raise ParameterError(f"{where}.finger_width_um", params["finger_width_um"],
                             f"at least {body:.3f} um for {peak:.2f} mA at {pdk.RPPD_MA_PER_UM} mA per um")
    needed = math.ceil(peak / pdk.CONTACT_MA - 1e-9)
    contacts = pdk.rppd_contacts_per_head(params["finger_width_um"])
    if contacts < needed:
        raise ParameterError(f"{where}.finger_width_um", params["finger_width_um"],
                             f"wide enough for {needed} contacts per head ({peak:.2f} mA at "
                             f"{pdk.CONTACT_MA} mA each), at least {pdk.rppd_head_width_um(needed):.3f} um; "
                             f"it holds {contacts}")

    drawn = pdk.rppd_ohm(params["finger_width_um"], params["finger_length_um"])
    if abs(drawn - params["finger_ohm"]) > 0.01 * params["finger_ohm"]:
        raise ParameterError(f"{where}.finger_length_um", params["finger_length_um"],
                             f"a length that gives finger_ohm = {params['finger_ohm']:g} within 1 % "
                             f"(it gives {drawn:.2f})")
    floor = pdk.topmetal2_floor_um(params["self_biased_ma"])
    if params["vterm_bus_width_um"] < floor - 1e-9:
        raise ParameterError(f"{where}.vterm_bus_width_um", params["vterm_bus_width_um"],
                             f"at least {floor:.3f} um for {params['self_biased_ma']:g} mA")

    # the lead, sections from the output line's near end to T1, carries the whole self-biased current
    lengths = section.get("lead_lengths_um")
    if not isinstance(lengths, list) or not 1 <= len(lengths) <= 4:
        raise ParameterError(f"{where}.lead_lengths_um", lengths, "a list of one to four lengths in um")
    for index, value in enumerate(lengths):
        _number({f"lead_lengths_um[{index}]": value}, f"lead_lengths_um[{index}]", where, 1.0, 2000.0)
    widths = _widths(section, "lead_widths_um", where, len(lengths))
    for index, width in enumerate(widths):
        if width < floor - 1e-9:
            raise ParameterError(f"{where}.lead_widths_um[{index}]", width,
                                 f"at least {floor:.3f} um for {params['self_biased_ma']:g} mA")
    params["lead_lengths_um"] = [float(value) for value in lengths]
    params["lead_widths_um"] = widths
    params["finger_share_ma"] = share
    params["contacts_per_head"] = contacts
    params["drawn_finger_ohm"] = drawn
    return params


def guard_ring(design):
    where = "guard_ring"
    section = _table(design, where)
    return {
        "width_um": _number(section, "width_um", where, 0.5, 10.0),
        "clearance_max_um": _number(section, "clearance_max_um", where, 0.5, 50.0),
    }


def _widths(section, key, where, count):
    name = f"{where}.{key}"
    values = section.get(key)
    if not isinstance(values, list) or len(values) != count:
        raise ParameterError(name, values, f"a list of {count} widths in um")
    for index, value in enumerate(values):
        _number({f"{key}[{index}]": value}, f"{key}[{index}]", where, 0.0, 100.0)
    return [float(value) for value in values]


def _carried(name, width, cells, cell_current_ma):
    rating = pdk.TOPMETAL2_MA_PER_UM
    if width < pdk.TOPMETAL2_MIN_WIDTH - 1e-9:
        raise ParameterError(name, width, f"at least the TopMetal2 minimum width of {pdk.TOPMETAL2_MIN_WIDTH:g} um")
    floor = pdk.topmetal2_floor_um(cells * cell_current_ma)
    if width < floor - 1e-9:
        raise ParameterError(name, width,
                             f"at least {floor:.3f} um, because it carries {cells} cell currents of "
                             f"{cell_current_ma:g} mA ({cells * cell_current_ma:g} mA at "
                             f"{rating:g} mA/um after a width loss of {pdk.TOPMETAL2_WIDTH_LOSS:g} um)")


def segment_cells(cells):
    """Cell currents that each output segment carries, the larger of rated and self-biased."""
    return [cells] + [max(index, cells - index) for index in range(1, cells)] + [cells]


def driver(design):
    """Checked line parameters of driver40: cell count, segment lengths and widths."""
    where = "driver"
    section = _table(design, where)
    fingers = termination(design)
    cells = _number(section, "cells", where, 1, 12, integer=True)
    params = {
        "cells": cells,
        "input_width_um": _number(section, "input_width_um", where, 0.0, 100.0),
        "input_segment_um": _number(section, "input_segment_um", where, 20.0, 2000.0),
        "output_segment_um": _number(section, "output_segment_um", where, 20.0, 2000.0),
        "extension_width_um": _number(section, "extension_width_um", where, 0.0, 100.0),
        "line_cell_current_ma": _number(section, "line_cell_current_ma", where, 0.1, 30.0),
        "output_widths_um": _widths(section, "output_widths_um", where, cells + 1),
        "fingers": fingers["fingers"],
        "finger_ohm": fingers["finger_ohm"],
        "finger_pitch_um": fingers["finger_pitch_um"],
        "lead_lengths_um": fingers["lead_lengths_um"],
        "lead_widths_um": fingers["lead_widths_um"],
    }

    current = params["line_cell_current_ma"]
    _carried(f"{where}.input_width_um", params["input_width_um"], 0, current)
    for index, (width, carried) in enumerate(zip(params["output_widths_um"], segment_cells(cells))):
        _carried(f"{where}.output_widths_um[{index}]", width, carried, current)
    _carried(f"{where}.extension_width_um", params["extension_width_um"], cells, current)
    return params


def bias(design):
    where = "bias"
    section = _table(design, where)
    return {"cas_drop_v": _number(section, "cas_drop_v", where, 0.2, 1.2)}


def _mos_group(section, where, prefix, device):
    """Width, length and fingers of a MOS group, checked per finger as the generator draws them."""
    limits = mos.LIMITS[device]
    width = _number(section, f"{prefix}_width_um", where)
    length = _number(section, f"{prefix}_length_um", where, *limits["length"])
    fingers = _number(section, f"{prefix}_fingers", where, 1, 20, integer=True)
    finger = width / fingers
    low, high = limits["finger_width"]
    if not low - 1e-9 <= finger <= high + 1e-9:
        raise ParameterError(f"{where}.{prefix}_width_um", width,
                             f"{low * fingers:g} to {high * fingers:g}, so that each of {fingers} fingers is "
                             f"{low:g} to {high:g} um wide ({device})")
    for key, value, shown in ((f"{prefix}_length_um", length, "a length"),
                              (f"{prefix}_width_um", finger, "a finger width")):
        steps = value / mos.SIZE_STEP
        if abs(steps - round(steps)) > 1e-6:
            raise ParameterError(f"{where}.{key}", section[key],
                                 f"{shown} that is a multiple of {mos.SIZE_STEP:g} um, because the generator "
                                 f"centres each finger on the {pdk.LAYOUT_GRID_UM:g} um layout grid")
    return {f"{prefix}_width_um": width, f"{prefix}_length_um": length, f"{prefix}_fingers": fingers,
            f"{prefix}_finger_um": round(finger / mos.SIZE_STEP) * mos.SIZE_STEP}


def bias_mirror(design):
    """Checked bias_mirror parameters: sg13_hv_nmos units, the diode and the output ratio."""
    where = "bias_mirror"
    section = _table(design, where)
    params = {
        "iref_ua": _number(section, "iref_ua", where, 1.0, 1000.0),
        "diode_units": _number(section, "diode_units", where, 1, 8, integer=True),
        "ratio": _number(section, "ratio", where, 1, 20, integer=True),
    }
    params.update(_mos_group(section, where, "unit", mos.NMOS))

    # one row, symmetric about its middle
    outputs = params["diode_units"] * params["ratio"]
    if params["diode_units"] % 2 and outputs % 2:
        raise ParameterError(f"{where}.ratio", params["ratio"],
                             f"an even ratio when diode_units ({params['diode_units']}) is odd, so that the "
                             f"row of diode and output units is symmetric")
    params["output_units"] = outputs
    params["unit_current_ua"] = params["iref_ua"] / params["diode_units"]
    params["iout_ua"] = params["iref_ua"] * params["ratio"]
    return params


# MOS groups of the bias generator, by key prefix
BIAS_GENERATOR_SIZES = {"pmos_unit": mos.PMOS, "pair": mos.NMOS, "load": mos.PMOS, "pass": mos.PMOS}


def bias_generator(design):
    """Checked bias generator parameters, with the mirror, the cell and the line they serve."""
    where = "bias_generator"
    section = _table(design, where)
    mirror = bias_mirror(design)
    cell = gain_cell(design)
    line = driver(design)
    params = {
        "input_termination_ohm": _number(section, "input_termination_ohm", where, 1.0, 1000.0),
        "replica_nx": _number(section, "replica_nx", where, *pdk.NPN_NX_RANGE, integer=True),
        "follower_nx": _number(section, "follower_nx", where, *pdk.NPN_NX_RANGE, integer=True),
        "replica_re_width_um": _number(section, "replica_re_width_um", where, pdk.RPPD_MIN_WIDTH, 50.0),
        "replica_re_length_um": _number(section, "replica_re_length_um", where, pdk.RPPD_MIN_LENGTH, 50.0),
        "replica_wiring_ohm": _number(section, "replica_wiring_ohm", where, 0.0, 10.0),
        "base_resistor_width_um": _number(section, "base_resistor_width_um", where, pdk.RPPD_MIN_WIDTH, 50.0),
        "base_resistor_length_um": _number(section, "base_resistor_length_um", where, pdk.RPPD_MIN_LENGTH, 200.0),
        "reference_top_width_um": _number(section, "reference_top_width_um", where, pdk.RPPD_MIN_WIDTH, 50.0),
        "reference_top_length_um": _number(section, "reference_top_length_um", where, pdk.RPPD_MIN_LENGTH, 200.0),
        "reference_bottom_width_um": _number(section, "reference_bottom_width_um", where, pdk.RPPD_MIN_WIDTH, 50.0),
        "reference_bottom_length_um": _number(section, "reference_bottom_length_um", where, pdk.RPPD_MIN_LENGTH,
                                              200.0),
        "divider_width_um": _number(section, "divider_width_um", where, pdk.RSIL_MIN_WIDTH, 50.0),
    }
    for key in ("pmos_diode_units", "pmos_replica_units", "follower_units", "reference_units", "pair_units",
                "load_units", "tail_units", "pass_units", "divider_units"):
        params[key] = _number(section, key, where, 1, 100, integer=True)
    for key in ("replica_cap_width_um", "vbb_cap_width_um", "miller_cap_width_um"):
        params[key] = _number(section, key, where, pdk.MIM_MIN_SIDE, math.sqrt(pdk.MIM_MAX_AREA_UM2))

    # MOS sizes, per finger as the generator draws them
    for prefix, device in BIAS_GENERATOR_SIZES.items():
        params.update(_mos_group(section, where, prefix, device))

    # resistors on the layout grid
    _on_grid(params, [key for key in params if key.endswith(("_width_um", "_length_um"))
                      and not key.startswith(tuple(BIAS_GENERATOR_SIZES))], where)

    lengths = section.get("divider_lengths_um")
    cells = line["cells"]
    if not isinstance(lengths, list) or len(lengths) != cells:
        raise ParameterError(f"{where}.divider_lengths_um", lengths, f"a list of {cells} lengths, one per cell")
    for index, value in enumerate(lengths):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not \
                pdk.RSIL_MIN_LENGTH <= value <= 200.0:
            raise ParameterError(f"{where}.divider_lengths_um[{index}]", value,
                                 f"a length of {pdk.RSIL_MIN_LENGTH} to 200.0 um")
        steps = value / pdk.LAYOUT_GRID_UM
        if abs(steps - round(steps)) > 1e-6:
            raise ParameterError(f"{where}.divider_lengths_um[{index}]", value,
                                 f"a multiple of {pdk.LAYOUT_GRID_UM} um (the layout grid)")
    params["divider_lengths_um"] = [float(value) for value in lengths]

    # the replica stands for one cell at the same current density
    if params["replica_nx"] > cell["nx"]:
        raise ParameterError(f"{where}.replica_nx", params["replica_nx"], f"1 to the cell's Nx ({cell['nx']})")
    params["replica_current_ma"] = (mirror["iout_ua"] * 1e-3 * params["pmos_replica_units"]
                                    / params["pmos_diode_units"])
    params["cell_current_ma"] = cell["cell_current_ma"]
    expected = cell["cell_current_ma"] * params["replica_nx"] / cell["nx"]
    if abs(params["replica_current_ma"] - expected) > 0.01 * expected:
        raise ParameterError(f"{where}.pmos_replica_units", params["pmos_replica_units"],
                             f"a count that gives the replica {expected:.3f} mA "
                             f"(it gives {params['replica_current_ma']:.3f} mA)")
    params["unit_current_ma"] = mirror["unit_current_ua"] * 1e-3

    # the replica's Re is the cell's, with the emitter wiring that the replica lacks, times Nx, and its
    # heads carry the replica current
    drawn = pdk.rppd_ohm(params["replica_re_width_um"], params["replica_re_length_um"])
    cell_drawn = pdk.rppd_ohm(cell["re_width_um"], cell["re_length_um"]) / cell["re_branches"]
    wanted = (cell_drawn + params["replica_wiring_ohm"]) * cell["nx"] / params["replica_nx"]
    if abs(drawn - wanted) > 0.01 * wanted:
        raise ParameterError(f"{where}.replica_re_length_um", params["replica_re_length_um"],
                             f"a length that gives {wanted:.1f} ohm at {params['replica_re_width_um']} um "
                             f"(it gives {drawn:.1f})")
    contacts = pdk.rppd_contacts_per_head(params["replica_re_width_um"])
    if contacts * pdk.CONTACT_MA < params["replica_current_ma"]:
        raise ParameterError(f"{where}.replica_re_width_um", params["replica_re_width_um"],
                             f"a width whose {contacts} contacts per head carry "
                             f"{params['replica_current_ma']:.2f} mA at {pdk.CONTACT_MA} mA each")
    params.update(cells=cells, nx=cell["nx"], re_ohm=cell["re_ohm"], mirror=mirror, line=line,
                  cas_drop_v=bias(design)["cas_drop_v"])
    return params


def driver40_core(design):
    """Checked core parameters, with the cells, the lines and the bias generator they place."""
    where = "driver40_core"
    section = _table(design, where)
    params = {
        "input_lane_um": _number(section, "input_lane_um", where, 10.0, 200.0),
        "output_lane_um": _number(section, "output_lane_um", where, 20.0, 400.0),
        "vbb_caps": _number(section, "vbb_caps", where, 1, 10, integer=True),
        "vterm_caps": _number(section, "vterm_caps", where, 1, 10, integer=True),
    }
    for prefix in ("input_termination", "vbb_load", "vbb_damping", "vterm_damping", "vterm_bleeder"):
        params[f"{prefix}_width_um"] = _number(section, f"{prefix}_width_um", where, pdk.RPPD_MIN_WIDTH, 100.0)
        params[f"{prefix}_length_um"] = _number(section, f"{prefix}_length_um", where, pdk.RPPD_MIN_LENGTH, 100.0)
    for key in ("vbb_cap_side_um", "vterm_cap_side_um"):
        params[key] = _number(section, key, where, pdk.MIM_MIN_SIDE, math.sqrt(pdk.MIM_MAX_AREA_UM2))
    _on_grid(params, [key for key in params if key.endswith(("_width_um", "_length_um", "_side_um"))], where)

    # the input line's end resistor is the one the bias generator's base resistor copies
    generator = bias_generator(design)
    drawn = pdk.rppd_ohm(params["input_termination_width_um"], params["input_termination_length_um"])
    wanted = generator["input_termination_ohm"]
    if abs(drawn - wanted) > 0.01 * wanted:
        raise ParameterError(f"{where}.input_termination_length_um", params["input_termination_length_um"],
                             f"a length that gives {wanted:g} ohm at {params['input_termination_width_um']} um "
                             f"(it gives {drawn:.1f})")

    # the VBB load's heads carry its current at the highest VBB
    load_ma = 1.3 / pdk.rppd_ohm(params["vbb_load_width_um"], params["vbb_load_length_um"]) * 1e3
    contacts = pdk.rppd_contacts_per_head(params["vbb_load_width_um"])
    if contacts * pdk.CONTACT_MA < load_ma:
        raise ParameterError(f"{where}.vbb_load_width_um", params["vbb_load_width_um"],
                             f"a width whose {contacts} contacts per head carry {load_ma:.2f} mA")
    params["vbb_load_ma"] = load_ma
    params.update(cells=generator["cells"], line=generator["line"], generator=generator,
                  cell=gain_cell(design), termination=termination(design))
    return params
