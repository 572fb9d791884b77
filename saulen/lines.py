"""Closed-form model of the driver's TopMetal2 microstrip lines, and the SPICE ladders written from it.

The strip is TopMetal2 over a Metal1 ground plane. Z0 and the effective permittivity come from
Hammerstad and Jensen with their form of Wheeler's thickness correction, and the passivation over
the strip is added as a cover that takes a share of the field above the substrate. The ladders
are pi sections of at most 25 um whose resistors follow the corner parameter tm2_sheet_ohm.
"""

import argparse
import cmath
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design, pdk

MU0 = 4e-7 * math.pi
C0 = 299_792_458.0
ETA0 = MU0 * C0

SECTION_MAX_UM = 25.0
SHEET_PARAMETER = "tm2_sheet_ohm"
RESISTOR_MODEL = "saulen_tm2"
LADDER_FIT_HZ = (1e9, 150e9)
LADDER_CORNERS_HZ = (5e9, 30e9, 150e9)
GROUND_FIT_HZ = 20e9
GROUND_CORNER_HZ = 0.1e9


@dataclass(frozen=True)
class Stack:
    # SG13G2 stack under and over TopMetal2
    height_um: float = 9.75            # Metal1 top to TopMetal2 bottom
    permittivity: float = 4.1
    thickness_um: float = 3.0          # TopMetal2
    cover: tuple = ((1.5, 4.1), (0.4, 6.6))
    sheet_ohm: tuple = (0.0075, 0.011, 0.0145)
    tc1: float = 3.8e-3
    tnom: float = 27.0
    min_width_um: float = pdk.TOPMETAL2_MIN_WIDTH
    ground_sheet_ohm: float = 0.110    # Metal1
    ground_thickness_um: float = 0.42

    @property
    def cover_um(self):
        return sum(thickness for thickness, _ in self.cover)

    @property
    def cover_permittivity(self):
        return sum(thickness * value for thickness, value in self.cover) / self.cover_um


# Sources, all SG13G2 Process Specification unless named otherwise:
#   height 9.75 um: the parasitic stack description of the kit (libs.tech/parasitics) gives 9.73,
#     the isolator and metal thicknesses of section 2.16 add up to 9.77
#   permittivity 4.1 and the nitride's 6.6: the kit's parasitic stack description
#   TopMetal2 3.0 um, oxide 1.5 um and nitride 0.4 um over it: section 2.16
#   sheet 7.5, 11 and 14.5 mohm/sq and 3800 ppm/K: section 2.13
#   minimum width and current rating: see pdk.py
#   Metal1 110 mohm/sq: section 2.13; 0.42 um: section 2.16
STACK = Stack()
TYPICAL_SHEET = STACK.sheet_ohm[1]


class LineError(ValueError):
    pass


@dataclass(frozen=True)
class Microstrip:
    width_um: float
    z0: float                  # ohm, covered
    eps_eff: float             # covered
    z0_bare: float             # air above the strip
    eps_bare: float
    inductance: float          # H/m, external
    capacitance: float         # F/m

    @property
    def delay_per_m(self):
        return math.sqrt(self.inductance * self.capacitance)


def _z0_air(u):
    f = 6 + (2 * math.pi - 6) * math.exp(-(30.666 / u) ** 0.7528)
    return ETA0 / (2 * math.pi) * math.log(f / u + math.sqrt(1 + (2 / u) ** 2))


def _eps_thin(u, permittivity):
    a = 1 + math.log((u ** 4 + (u / 52) ** 2) / (u ** 4 + 0.432)) / 49 + math.log(1 + (u / 18.1) ** 3) / 18.7
    b = 0.564 * ((permittivity - 0.9) / (permittivity + 3)) ** 0.053
    return (permittivity + 1) / 2 + (permittivity - 1) / 2 * (1 + 10 / u) ** (-a * b)


def _widened(width_um, thickness_um, height_um, permittivity):
    u = width_um / height_um
    t = thickness_um / height_um
    air = t / math.pi * math.log(1 + 4 * math.e / (t / math.tanh(math.sqrt(6.517 * u)) ** 2))
    dielectric = 0.5 * (1 + 1 / math.cosh(math.sqrt(permittivity - 1))) * air
    return u + air, u + dielectric


def _check_width(width_um, stack):
    if not isinstance(width_um, (int, float)) or isinstance(width_um, bool) or not math.isfinite(width_um):
        raise LineError(f"line width {width_um!r} is not a number")
    if width_um < stack.min_width_um - 1e-9:
        raise LineError(f"line width {width_um:g} um is below the TopMetal2 minimum of "
                        f"{stack.min_width_um:g} um")


def _air_impedance(width_um, thickness_um, height_um, permittivity):
    u_air, _ = _widened(width_um, thickness_um, height_um, permittivity)
    return _z0_air(u_air)


def microstrip(width_um, stack=STACK):
    """Z0, effective permittivity and per-unit-length L and C of one covered strip."""
    _check_width(width_um, stack)
    h, er = stack.height_um, stack.permittivity
    u_air, u_dielectric = _widened(width_um, stack.thickness_um, h, er)
    z_air = _z0_air(u_air)
    eps_bare = _eps_thin(u_dielectric, er) * (z_air / _z0_air(u_dielectric)) ** 2

    # cover: the share 1 - exp(-2c/h) of the field above the substrate sees the cover
    filling = (eps_bare - 1) / (er - 1)
    reach = 1 - math.exp(-2 * stack.cover_um / h)
    eps_cover = eps_bare + reach * (1 - filling) * (stack.cover_permittivity - 1)

    return Microstrip(width_um=width_um, z0=z_air / math.sqrt(eps_cover), eps_eff=eps_cover,
                      z0_bare=z_air / math.sqrt(eps_bare), eps_bare=eps_bare,
                      inductance=z_air / C0, capacitance=eps_cover / (C0 * z_air))


def _surface_impedance(sheet_ohm, thickness_um, frequency):
    # one-sided slab: sheet resistance when thin, (1 + j) sqrt(pi f mu0 rho) when thick
    rho = sheet_ohm * thickness_um * 1e-6
    if frequency <= 0:
        return complex(sheet_ohm, 0.0)
    depth = math.sqrt(rho / (math.pi * frequency * MU0))
    k = (1 + 1j) / depth
    return rho * k / cmath.tanh(k * thickness_um * 1e-6)


def _wall_factors(width_um, stack):
    # Wheeler's incremental inductance: d Z0(air) / dn over eta0, for strip and ground walls
    h, t, er = stack.height_um, stack.thickness_um, stack.permittivity
    step = 1e-3
    base = _air_impedance(width_um, t, h, er)
    strip = (_air_impedance(width_um - 2 * step, t - 2 * step, h + step, er) - base) / (step * 1e-6)
    ground = (_air_impedance(width_um, t, h + step, er) - base) / (step * 1e-6)
    return strip / ETA0, ground / ETA0


def _loss_parts(width_um, frequency, sheet_ohm, stack):
    """DC resistance, the strip's excess over it and the ground plane's impedance, in ohm/m."""
    _check_width(width_um, stack)
    if not (isinstance(sheet_ohm, (int, float)) and sheet_ohm > 0):
        raise LineError(f"sheet resistance {sheet_ohm!r} is not a positive number")
    direct = sheet_ohm / (width_um * 1e-6)
    if frequency <= 0:
        return direct, 0.0, 0j
    strip, ground = _wall_factors(width_um, stack)
    rho = sheet_ohm * stack.thickness_um * 1e-6
    skin = math.sqrt(math.pi * frequency * MU0 * rho) * strip
    plane = _surface_impedance(stack.ground_sheet_ohm, stack.ground_thickness_um, frequency) * ground
    return direct, math.sqrt(direct ** 2 + skin ** 2) - direct, plane


def resistance(width_um, frequency, sheet_ohm=TYPICAL_SHEET, stack=STACK):
    """Series resistance in ohm/m: the strip's sheet and skin effect, plus the ground plane."""
    direct, excess, plane = _loss_parts(width_um, frequency, sheet_ohm, stack)
    return direct + excess + plane.real


def series_impedance(width_um, frequency, sheet_ohm=TYPICAL_SHEET, stack=STACK):
    """Series impedance in ohm/m. The strip's skin loss comes with an equal internal reactance,
    and the thin ground plane with the reactance of its own surface impedance."""
    direct, excess, plane = _loss_parts(width_um, frequency, sheet_ohm, stack)
    line = microstrip(width_um, stack)
    return direct + excess * (1 + 1j) + plane + 2j * math.pi * frequency * line.inductance


def _fit_excess(width_um, stack):
    """R parallel L branches standing in for the loss above DC: one with a low corner for the
    ground plane, whose loss is nearly flat, and one per corner for the strip's skin effect,
    fitted by least squares to its excess resistance and the equal internal reactance."""
    frequencies = np.logspace(math.log10(LADDER_FIT_HZ[0]), math.log10(LADDER_FIT_HZ[1]), 40)
    parts = [_loss_parts(width_um, frequency, TYPICAL_SHEET, stack) for frequency in frequencies]
    target = np.array([excess for _, excess, _ in parts])
    active = list(LADDER_CORNERS_HZ)
    while True:
        real = [[(f / corner) ** 2 / (1 + (f / corner) ** 2) for corner in active] for f in frequencies]
        imaginary = [[(f / corner) / (1 + (f / corner) ** 2) for corner in active] for f in frequencies]
        ratio = np.vstack([real, imaginary]) / np.concatenate([target, target])[:, None]
        values, *_ = np.linalg.lstsq(ratio, np.ones(2 * len(target)), rcond=None)
        if np.all(values > 0) or len(active) == 1:
            break
        active = [corner for corner, value in zip(active, values) if value > 0]
    if np.any(values <= 0):
        raise LineError(f"no R parallel L network fits the loss of a {width_um:g} um line")
    branches = [(value, value / (2 * math.pi * corner)) for value, corner in zip(values, active)]

    plane = _loss_parts(width_um, GROUND_FIT_HZ, TYPICAL_SHEET, stack)[2].real
    branches.append((plane, plane / (2 * math.pi * GROUND_CORNER_HZ)))
    return branches


def ladder(name, length_um, width_um, stack=STACK):
    """A subcircuit NAME A B VSS of pi sections, each at most 25 um long."""
    if not (isinstance(length_um, (int, float)) and math.isfinite(length_um) and length_um > 0):
        raise LineError(f"line {name}: length {length_um!r} is not a positive number")
    line = microstrip(width_um, stack)
    sections = max(1, math.ceil(length_um / SECTION_MAX_UM - 1e-9))
    piece = length_um / sections * 1e-6
    squares = length_um / width_um / sections
    branches = _fit_excess(width_um, stack)
    shunt = line.capacitance * piece
    nominal = stack.sheet_ohm[1]
    scale = f"sqrt({SHEET_PARAMETER}/{nominal:g})"

    text = [f"* {name}: {length_um:g} um of {width_um:g} um TopMetal2, Z0 {line.z0:.1f} ohm, "
             f"eps_eff {line.eps_eff:.3f}, {sections} sections",
             f".subckt {name} a b vss",
             f"C0 a vss {shunt / 2:.6e}"]
    for index in range(1, sections + 1):
        start = "a" if index == 1 else f"n{index - 1}"
        end = "b" if index == sections else f"n{index}"
        text += [f"R{index} {start} r{index} {RESISTOR_MODEL} r={{{SHEET_PARAMETER}*{squares:.6g}}}",
                  f"L{index} r{index} x{index}_0 {line.inductance * piece:.6e}"]
        for branch, (resistor, inductor) in enumerate(branches):
            here = f"x{index}_{branch}"
            there = end if branch == len(branches) - 1 else f"x{index}_{branch + 1}"
            text += [f"RX{index}_{branch} {here} {there} {RESISTOR_MODEL}_skin r={{{resistor * piece:.6e}*{scale}}}",
                      f"LX{index}_{branch} {here} {there} {{{inductor * piece:.6e}*{scale}}}"]
        text.append(f"C{index} {end} vss {shunt if index < sections else shunt / 2:.6e}")
    text.append(f".ends {name}")
    return "\n".join(text) + "\n"


def models(stack=STACK):
    return (f".model {RESISTOR_MODEL} r tc1={stack.tc1:g} tnom={stack.tnom:g}\n"
            f".model {RESISTOR_MODEL}_skin r tc1={stack.tc1 / 2:g} tnom={stack.tnom:g}\n")


def segments(params):
    """Every line segment of the driver: (subcircuit name, length um, width um)."""
    cells = params["cells"]
    pieces = [("driver40_in_end", params["input_segment_um"] / 2, params["input_width_um"])]
    if cells > 1:
        pieces.append(("driver40_in", params["input_segment_um"], params["input_width_um"]))
    widths = params["output_widths_um"]
    pieces.append(("driver40_out_0", params["output_segment_um"] / 2, widths[0]))
    for index in range(1, cells):
        pieces.append((f"driver40_out_{index}", params["output_segment_um"], widths[index]))
    pieces.append((f"driver40_out_{cells}", params["output_segment_um"] / 2, widths[cells]))
    pieces.append(("driver40_ext", params["finger_pitch_um"], params["extension_width_um"]))
    for index, (length, width) in enumerate(zip(params.get("lead_lengths_um", []), params.get("lead_widths_um", []))):
        pieces.append((f"driver40_lead_{index + 1}", length, width))
    return pieces


def lead(sections):
    """driver40_lead A B VSS: the lead's sections in series, A at the output line's near end."""
    nodes = ["a"] + [f"m{index}" for index in range(1, sections)] + ["b"]
    text = ["* driver40_lead: the lead's sections from the output line's near end to T1", ".subckt driver40_lead a b vss"]
    text += [f"X{index + 1} {nodes[index]} {nodes[index + 1]} vss driver40_lead_{index + 1}" for index in range(sections)]
    text.append(".ends driver40_lead")
    return "\n".join(text) + "\n"


def write_driver_lines(params, path, stack=STACK):
    text = ["* driver40 line ladders, generated by python -m saulen.lines from designs/driver40.toml",
            f"* sheet resistance from .param {SHEET_PARAMETER}; do not edit", models(stack)]
    for name, length, width in segments(params):
        text.append(ladder(name, length, width, stack))
    if params.get("lead_lengths_um"):
        text.append(lead(len(params["lead_lengths_um"])))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m saulen.lines")
    parser.add_argument("output")
    parser.add_argument("--design", default=str(design.DESIGN_FILE))
    args = parser.parse_args(argv)
    try:
        values = design.load(args.design)
        design.kit(values)
        params = design.driver(values)
        write_driver_lines(params, args.output)
    except (design.ParameterError, LineError) as error:
        print(f"lines: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
