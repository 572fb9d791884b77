"""Schematic-level simulation of a whole driver40 for the cell-count study and its CI point.

Each run is one ngspice process in its own folder at one corner. It sets the input line's DC level
so that the mean cell current is 10 mA, sets each CAS tap the CAS drop under VCC less the output
line's DC drop at its tap, then runs either an AC sweep or a transient levelled to 2.0 Vpp of
fundamental at the load.
"""

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import lines, pdk
from ..measure import spectrum

ROOT = Path(__file__).resolve().parent.parent.parent
LIMITS = ROOT / "signoff" / "driver40.limits.toml"
CELL_NETLIST = ROOT / "build" / "netlists" / "gain_cell.spice"

SOURCE_OHM = 50.0
LOAD_OHM = 40.0
TONE_HZ = 2e9
SWING_VPP = 2.0
EMITTER_UM = 0.9                  # drawn npn13G2 emitter length

# Layout capacitance of one signed-off gain_cell at its taps: extracted less schematic Cin and
# Cout at typical, from signoff sim signoff/driver40.toml gain_cell --corner typical, with and
# without --schematic, at commit dc54462 (29.743 - 24.902 fF and 21.391 - 14.868 fF).
TAP_IN_FF = 4.84
TAP_OUT_FF = 6.52

BIAS_STEPS = 8
LEVEL_STEPS = 5
LEVEL_TOLERANCE = 0.003
SWING_TOLERANCE = 0.01            # as the rated_swing row, 1.98 to 2.02 Vpp
RUN_SECONDS = 900


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    cells: int
    nx: int
    re_ohm: float
    input_segment_um: float
    output_segment_um: float
    output_widths_um: tuple
    input_width_um: float = 2.0
    extension_width_um: float = 7.55
    fingers: int = 6               # the study takes the termination from the design file
    finger_ohm: float = 273.9
    finger_pitch_um: float = 25.0
    cell_current_ma: float = 10.0
    re_branches: int = 2
    re_width_um: float = 6.5
    cas_drop_v: float = 0.6
    cas_tracking: float = 1.0     # share of the output line's DC drop that each CAS tap follows

    def line_params(self):
        return {"cells": self.cells, "input_segment_um": self.input_segment_um,
                "input_width_um": self.input_width_um, "output_segment_um": self.output_segment_um,
                "output_widths_um": list(self.output_widths_um),
                "extension_width_um": self.extension_width_um, "finger_pitch_um": self.finger_pitch_um}

    @property
    def emitter_um(self):
        return self.nx * EMITTER_UM


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {corner["name"]: corner for corner in table.get("corner", [])}
    if not found:
        raise SimulationError(f"{path} names no corner")
    return found


def re_length_um(re_ohm, branches, width_um):
    """rppd length of one Re branch, inverted from the kit's closed form."""
    branch = re_ohm * branches
    heads = pdk.rppd_ohm(width_um, 0.0)
    if branch <= heads:
        raise SimulationError(f"Re of {re_ohm:g} ohm is below the heads of {branches} rppd branches")
    return (branch - heads) * (width_um + 0.006) / pdk.RPPD_SHEET_OHM


def cell_subckt(point, schematic=CELL_NETLIST):
    """The schematic's gain cell at this point's Nx and Re, with ammeters on both collectors."""
    path = Path(schematic)
    if not path.is_file():
        raise SimulationError(f"{path} is missing; make netlists builds it")
    text = path.read_text()
    length = re_length_um(point.re_ohm, point.re_branches, point.re_width_um)
    body = []
    for line in text.splitlines():
        if line.startswith(".subckt gain_cell"):
            body.append(".subckt study_cell IN OUT CAS VSS")
        elif line.startswith("XQ2 "):
            body.append(f"XQ2 c2 CAS mid VSS npn13G2 Nx={point.nx}")
            body.append("VQ2 OUT c2 0")
        elif line.startswith("XQ1 "):
            body.append(f"XQ1 c1 IN emit VSS npn13G2 Nx={point.nx}")
            body.append("VQ1 mid c1 0")
        elif line.startswith("XR"):
            name = line.split()[0]
            body.append(f"{name} emit VSS VSS rppd w={point.re_width_um}e-6 l={length:.4f}e-6 m=1 b=0")
        elif line.startswith((".subckt", "XC", ".ends")):
            body.append(line)
    if len(body) != 9 or sum(line.startswith("XR") for line in body) != point.re_branches:
        raise SimulationError(f"{path}: not the gain cell that the study expects")
    return "\n".join(body) + "\n"


def header(corner):
    models = pdk.pdk_root() / pdk.KIT / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    res, cap, hbt = (corner.get(key, "typ") for key in ("res", "cap", "hbt"))
    text = [f"* driver40 at {corner['name']}",
              f".lib {models}/cornerMOSlv.lib mos_{process}",
              f".lib {models}/cornerMOShv.lib mos_{process}",
              f".lib {models}/cornerRES.lib res_{res}",
              f".lib {models}/cornerCAP.lib cap_{cap}",
              f".lib {models}/cornerHBT.lib hbt_{hbt}",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    for name, value in corner.get("params", {}).items():
        text.append(f".param {name}={value}")
    return "\n".join(text) + "\n"


def circuit(point):
    n = point.cells
    out = []

    # source, DC block, input line and its 50 ohm end to VBB
    out += ["VCC vcc 0 {vdd}",
            f"VSRC src 0 dc 0 ac 1 sin(0 0 {TONE_HZ:g})",
            f"RSRC src blk {SOURCE_OHM:g}",
            "CBLK blk in 1m",
            "XIN0 in i1 0 driver40_in_end"]
    for index in range(1, n):
        out.append(f"XIN{index} i{index} i{index + 1} 0 driver40_in")
    out += [f"XIN{n} i{n} iend 0 driver40_in_end",
            f"RINEND iend vbbin {SOURCE_OHM:g}",
            "VBB vbbin 0 1.0"]

    # cells with their layout capacitance, ideal CAS taps
    for index in range(1, n + 1):
        out += [f"XC{index} i{index} o{index} cas{index} 0 study_cell",
                f"CTI{index} i{index} 0 {TAP_IN_FF:g}f",
                f"CTO{index} o{index} 0 {TAP_OUT_FF:g}f",
                f"VCAS{index} cas{index} 0 {{vdd - {point.cas_drop_v:g}}}"]

    # extension with its fingers, the output line, bias tee and load
    for index in range(1, point.fingers):
        out.append(f"XE{index} t{index + 1} t{index} 0 driver40_ext")
    for index in range(1, point.fingers + 1):
        out.append(f"RF{index} t{index} vterm {point.finger_ohm:g}")
    out += ["VTERM vterm 0 {vdd}",
            "XO0 t1 o1 0 driver40_out_0"]
    for index in range(1, n):
        out.append(f"XO{index} o{index} o{index + 1} 0 driver40_out_{index}")
    out += [f"XO{n} o{n} out 0 driver40_out_{n}",
            "VTEE vcc tee 0",
            "LTEE tee out 1m",
            "CLOAD out load 1m",
            f"RLOAD load 0 {LOAD_OHM:g}"]
    return "\n".join(out) + "\n"


def bias_control(point):
    n = point.cells
    supplies = " - ".join(["i(vtee)", "i(vterm)"] + [f"i(vcas{index})" for index in range(1, n + 1)])
    taps = "\n".join(f"  let tap = v(vcc) - {point.cas_drop_v:g} - {point.cas_tracking:g} * (v(vcc) - v(o{index}))\n"
                     f"  alter vcas{index} dc = $&tap" for index in range(1, n + 1))
    slope = 1.0 / (point.re_ohm + 3.0)
    vce = (f"let vce_q2 = vector({n})\nlet vce_q1 = vector({n})\n" +
           "".join(f"let vce_q2[{index - 1}] = v(o{index}) - v(xc{index}.mid)\n"
                   f"let vce_q1[{index - 1}] = v(xc{index}.mid) - v(xc{index}.emit)\n"
                   for index in range(1, n + 1)) +
           "let q2_least = vecmin(vce_q2)\nlet q2_most = vecmax(vce_q2)\nlet q1_least = vecmin(vce_q1)\n"
           "echo bias_vce_q2_least = $&q2_least\necho bias_vce_q2_most = $&q2_most\n"
           "echo bias_vce_q1_least = $&q1_least")
    return f"""let vb = 0.95
let icell = 0
let step = 0
while step < {BIAS_STEPS}
  alter vbb dc = $&vb
  op
  let icell = ({supplies}) / {n}
{taps}
  let vb = vb + ({point.cell_current_ma:g}m - icell) / {slope:.6g}
  let step = step + 1
end
alter vbb dc = $&vb
op
let icell = ({supplies}) / {n}
{vce}
echo bias_vbb = $&vb
echo bias_cell_ma = $&icell
"""


def write_run(point, corner, mode, folder, amplitude=None):
    """Write the deck, the ladders and the .spiceinit of one run into its own folder."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit_init = pdk.pdk_root() / pdk.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\nset ngbehavior=hsa\n")

    ladders = [lines.models()]
    for name, length, width in lines.segments(point.line_params()):
        ladders.append(lines.ladder(name, length, width))
    (folder / "lines.spice").write_text("\n".join(ladders))
    (folder / "cell.spice").write_text(cell_subckt(point))

    if mode == "ac":
        analysis = f"""ac dec 50 100e6 200e9
let s21 = 2 * v(load) / v(src) * {math.sqrt(SOURCE_OHM / LOAD_OHM):.9g}
let s11 = (v(in) - (v(src) - v(in))) / v(src)
wrdata ac.dat mag(s21) ph(s21) mag(s11)
"""
    elif mode == "thd":
        probes = " ".join(f"v.xc{index}.vq1#branch v.xc{index}.vq2#branch" for index in range(1, point.cells + 1))
        first = (f"ac lin 1 {TONE_HZ:g} {TONE_HZ:g}\nlet start = {SWING_VPP / 2:g} / mag(v(load) / v(src))"
                 if amplitude is None else f"let start = {amplitude:.6g}")
        analysis = f"""{first}
set amp = "$&start"
set last_amp = 0
set last_fundamental = 0
repeat {LEVEL_STEPS}
  alter @vsrc[sin] = [ 0 $amp {TONE_HZ:g} ]
  tran 2p 2.5n 1n 2p
  set tranplot = $curplot
  linearize v(load)
  let cosine = mean(v(load) * cos(2 * pi * {TONE_HZ:g} * time))
  let sine = mean(v(load) * sin(2 * pi * {TONE_HZ:g} * time))
  let fundamental = 2 * sqrt(cosine * cosine + sine * sine)
  echo level_fundamental = $&fundamental
  set fundamental = "$&fundamental"
  setplot $tranplot
  if abs($fundamental - {SWING_VPP / 2:g}) < {LEVEL_TOLERANCE:g}
    break
  end
  if $last_amp = 0
    let next = $amp * {SWING_VPP / 2:g} / $fundamental
  else
    let next = $amp + ({SWING_VPP / 2:g} - $fundamental) * ($amp - $last_amp) / ($fundamental - $last_fundamental)
  end
  set last_amp = "$amp"
  set last_fundamental = "$fundamental"
  set amp = "$&next"
end
wrdata thd.dat v(load) {probes}
echo source_amplitude = $amp
"""
    else:
        raise SimulationError(f"unknown run mode {mode!r}")

    deck = (header(corner) + ".include lines.spice\n.include cell.spice\n" + circuit(point) +
            ".control\nset wr_singlescale\nset wr_vecnames\n" + bias_control(point) + analysis +
            "quit\n.endc\n.end\n")
    (folder / "run.sp").write_text(deck)
    return folder / "run.sp"


def run(point, corner, mode, folder, amplitude=None):
    """Figures of one run; a THD run may start its levelling from a known source amplitude."""
    deck = write_run(point, corner, mode, folder, amplitude)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=env,
                                capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice did not finish in {RUN_SECONDS} s") from None
    log = result.stdout + result.stderr
    (deck.parent / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error|simulation\(s\) aborted|no such vector", log,
                                           re.IGNORECASE | re.MULTILINE):
        raise SimulationError(f"{deck}: ngspice failed (exit {result.returncode}); see run.log")

    figures = {}
    for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        figures[name] = float(value)
    if "bias_cell_ma" not in figures:
        raise SimulationError(f"{deck}: no bias figures in the log")
    current = figures["bias_cell_ma"] * 1e3
    if abs(current - point.cell_current_ma) > 0.01 * point.cell_current_ma:
        raise SimulationError(f"{deck}: bias settled at {current:.3f} mA per cell, "
                              f"not {point.cell_current_ma:g} mA")
    result = {"vbb_v": figures["bias_vbb"], "cell_ma": current,
              "vce_q2_least_v": figures["bias_vce_q2_least"], "vce_q2_most_v": figures["bias_vce_q2_most"],
              "vce_q1_least_v": figures["bias_vce_q1_least"]}
    if mode == "ac":
        result.update(ac_figures(deck.parent / "ac.dat"))
    else:
        result.update(thd_figures(deck.parent / "thd.dat", point))
        if "source_amplitude" not in figures:
            raise SimulationError(f"{deck}: no source amplitude in the log")
        result["source_amplitude"] = figures["source_amplitude"]
    return result


def ac_figures(path):
    data = spectrum.read_wrdata(path)
    try:
        frequency, s21, s11 = data["frequency"], data["mag(s21)"], data["mag(s11)"]
    except KeyError as missing:
        raise SimulationError(f"{path}: no column {missing}") from None
    return band(frequency, s21, s11)


def band(frequency, s21, s11):
    """Gain at 1 GHz, 3 dB bandwidth from it, and the worst S11 from 0.1 to 50 GHz."""
    frequency = np.asarray(frequency, dtype=float)
    gain = 20 * np.log10(np.asarray(s21, dtype=float))
    if frequency[0] > 1e9 or frequency[-1] < 1e9:
        raise SimulationError("the sweep does not reach 1 GHz")
    reference = float(np.interp(math.log10(1e9), np.log10(frequency), gain))
    above = frequency >= 1e9
    low = np.nonzero(above & (gain < reference - 3.0))[0]
    if low.size == 0:
        raise SimulationError("S21 does not fall 3 dB within the sweep")
    index = low[0]
    f0, f1 = math.log10(frequency[index - 1]), math.log10(frequency[index])
    g0, g1 = gain[index - 1], gain[index]
    crossing = 10 ** (f0 + (reference - 3.0 - g0) * (f1 - f0) / (g1 - g0))
    inband = (frequency >= 1e8) & (frequency <= 50e9)
    return {"gain_db": reference, "bandwidth_ghz": crossing / 1e9,
            "s11_db": float(20 * np.log10(np.max(np.asarray(s11)[inband]))),
            "peaking_db": float(np.max(gain[above & (frequency <= crossing)]) - reference)}


def thd_figures(path, point):
    data = spectrum.read_wrdata(path)
    if "time" not in data or "v(load)" not in data:
        raise SimulationError(f"{path}: no load waveform")
    amplitudes = spectrum.harmonics(data["time"], data["v(load)"], TONE_HZ, count=10)
    if abs(2 * amplitudes[0] - SWING_VPP) > SWING_TOLERANCE * SWING_VPP:
        raise SimulationError(f"{path}: levelling stopped at {2 * amplitudes[0]:.3f} Vpp of fundamental, "
                              f"not {SWING_VPP:g} Vpp")
    currents = [values for name, values in data.items() if name.endswith("#branch")]
    if len(currents) != 2 * point.cells:
        raise SimulationError(f"{path}: {len(currents)} collector currents for {point.cells} cells")
    peak = max(float(np.max(np.abs(values))) for values in currents)
    return {"swing_vpp": 2 * amplitudes[0], "thd_pct": 100 * spectrum.thd(amplitudes),
            "peak_emitter_ma": 1e3 * peak / point.nx}
