"""Expected DC levels of the bias generator: VBB, the CAS drop and the CAS tap offsets."""

import math

import numpy as np

from . import lines, pdk

# npn13G2 base-emitter voltage, from the kit's model at typical (one emitter, VCE 0.9 V)
VBE_1MA_V = 0.8775
VBE_PER_DECADE_V = 0.0873
VBE_TC_V_PER_K = -1.4e-3

# npn13G2 current gain at typical, from the gain cell's Q2 at 10 mA and 1.37 V; used for every
# base current here
NPN_BETA = 540.0


class BiasError(ValueError):
    pass


def vbe(current_ma, temp_c=27.0):
    """VBE of one npn13G2 emitter at a collector current."""
    if not current_ma > 0:
        raise BiasError(f"collector current {current_ma!r} mA must be above zero")
    return VBE_1MA_V + VBE_PER_DECADE_V * math.log10(current_ma) + VBE_TC_V_PER_K * (temp_c - 27.0)


def _rppd(width_um, length_um, res):
    if res not in pdk.RPPD_SHEET_CORNERS:
        raise BiasError(f"res corner {res!r} is not one of {', '.join(pdk.RPPD_SHEET_CORNERS)}")
    return pdk.rppd_ohm(width_um, length_um, pdk.RPPD_SHEET_CORNERS[res])


def vbb(params, res="typ", temp_c=27.0):
    """VBB: the replica's VBE and emitter drop, plus its base current in the base resistor."""
    current = params["replica_current_ma"]
    emitter = _rppd(params["replica_re_width_um"], params["replica_re_length_um"], res)
    base = _rppd(params["base_resistor_width_um"], params["base_resistor_length_um"], res)
    return (vbe(current / params["replica_nx"], temp_c) + current * 1e-3 * emitter
            + current * 1e-3 / NPN_BETA * base)


def cas_drop(params, res="typ", temp_c=27.0):
    """VCC to CASTOP: the multiplier's VBE times the ratio of its two resistors."""
    top = _rppd(params["reference_top_width_um"], params["reference_top_length_um"], res)
    bottom = _rppd(params["reference_bottom_width_um"], params["reference_bottom_length_um"], res)
    sink = params["reference_units"] * params["unit_current_ma"]
    divider = vbe(sink, temp_c) / bottom * 1e3
    if divider >= sink:
        raise BiasError(f"the reference divider takes {divider:.3f} mA of the {sink:.3f} mA sink")
    return vbe(sink - divider, temp_c) * top / bottom


def line_drops(params, sheet_ohm=lines.TYPICAL_SHEET, temp_c=27.0, cell_current_ma=None):
    """DC drop from OUT to each tap, cell 1 (near end) first, in rated operation.

    OUT and VTERM both sit at VCC. Each tap sinks one cell current, and the termination feeds the
    near end through the lead and the near-end half segment.
    """
    line = params["line"]
    cells = line["cells"]
    current = (params["cell_current_ma"] if cell_current_ma is None else cell_current_ma) * 1e-3
    scale = sheet_ohm * (1 + lines.STACK.tc1 * (temp_c - lines.STACK.tnom))
    widths = line["output_widths_um"]
    lengths = [line["output_segment_um"] / 2] + [line["output_segment_um"]] * (cells - 1) + \
              [line["output_segment_um"] / 2]
    segment = [scale * length / width for length, width in zip(lengths, widths)]
    lead = sum(scale * length / width for length, width in zip(line["lead_lengths_um"], line["lead_widths_um"]))
    termination = line["finger_ohm"] / line["fingers"] + lead + segment[0]

    # nodes are the taps; OUT and VTERM are the reference
    matrix = np.zeros((cells, cells))
    load = np.full(cells, -current)
    for index in range(cells - 1):
        conductance = 1 / segment[index + 1]
        matrix[index, index] += conductance
        matrix[index + 1, index + 1] += conductance
        matrix[index, index + 1] -= conductance
        matrix[index + 1, index] -= conductance
    matrix[0, 0] += 1 / termination
    matrix[-1, -1] += 1 / segment[-1]
    rise = np.linalg.solve(matrix, load)
    return [-value for value in rise]


def divider_currents(params, base_ma=None):
    """Current in each divider resistor, below CAS2 first: the sink plus the Q2 base currents above it."""
    cells = params["cells"]
    sink = params["divider_units"] * params["unit_current_ma"]
    base = params["cell_current_ma"] / NPN_BETA if base_ma is None else base_ma
    return [sink + base * (index + 1) for index in range(cells)]


def divider_steps_ohm(params, res="typ", temp_c=27.0):
    """The rsil string's steps, CAS2 to CAS1 first and CASTOP to CAS8 last, heads included."""
    if res not in pdk.RSIL_SHEET_CORNERS:
        raise BiasError(f"res corner {res!r} is not one of {', '.join(pdk.RSIL_SHEET_CORNERS)}")
    sheet = pdk.RSIL_SHEET_CORNERS[res]
    return [pdk.rsil_ohm(params["divider_width_um"], length, sheet, temp_c) for length in params["divider_lengths_um"]]


def tap_offsets(params, res="typ", temp_c=27.0, base_ma=None):
    """CASTOP to each CAS tap, cell 1 first, from the rsil divider."""
    drops = [ohm * current * 1e-3 for ohm, current in
             zip(divider_steps_ohm(params, res, temp_c), divider_currents(params, base_ma))]
    return [sum(drops[index:]) for index in range(len(drops))]


def cas1_string_ohm(params, res="typ", temp_c=27.0):
    """The rsil string from CASTOP down to CAS1: the near-end tap's source resistance above the
    CAS buffer's output, since the string's sink below CAS1 is a current source."""
    return sum(divider_steps_ohm(params, res, temp_c))


def divider_lengths(params, sheet_ohm=lines.TYPICAL_SHEET, temp_c=27.0):
    """rsil lengths whose offsets equal the line drops at one condition, on the layout grid."""
    drops = line_drops(params, sheet_ohm, temp_c)
    steps = [drops[index] - (drops[index + 1] if index + 1 < len(drops) else 0.0) for index in range(len(drops))]
    width = params["divider_width_um"]
    heads = pdk.rsil_ohm(width, 0.0)
    lengths = []
    for step, current in zip(steps, divider_currents(params)):
        ohm = step / (current * 1e-3)
        length = (ohm - heads) * (width + pdk.RSIL_WIDTH_DELTA) / pdk.RSIL_SHEET_OHM
        if length < pdk.RSIL_MIN_LENGTH:
            raise BiasError(f"a divider step of {ohm:.2f} ohm is below the {heads:.2f} ohm of the heads alone, "
                            f"so it needs a wider rsil than {width} um")
        lengths.append(round(length / pdk.LAYOUT_GRID_UM) * pdk.LAYOUT_GRID_UM)
    return lengths


def summary(params, res="typ", temp_c=27.0, sheet_ohm=lines.TYPICAL_SHEET):
    drop = cas_drop(params, res, temp_c)
    return {"vbb_v": vbb(params, res, temp_c), "cas_drop_v": drop,
            "tap_offsets_v": tap_offsets(params, res, temp_c),
            "line_drops_v": line_drops(params, sheet_ohm, temp_c)}


if __name__ == "__main__":
    from . import design
    values = design.bias_generator(design.load())
    print("divider lengths at typical:", divider_lengths(values))
    for res in ("typ", "bcs", "wcs"):
        print(res, summary(values, res))
