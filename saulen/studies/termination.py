"""Termination study: our resistor and metal parts with the lead, their ladder solve, and the paper's 45.9 ohm check.

Run by make termination-study, after make layouts and a signoff run that measured termination_dc.
"""

import argparse
import csv
import sys
from pathlib import Path

import klayout.db as kdb

from .. import design, gds, lines, pdk
from ..cells import finger_resistor, termination
from . import driver_sim, ladder

ROOT = driver_sim.ROOT
FINGER_GDS = ROOT / "build" / "gds" / "finger_resistor.gds"
VALUES = ROOT / "build" / "signoff" / "driver40" / "spec" / "values.csv"
TABLE = ROOT / "doc" / "studies" / "termination.csv"
ROW = "termination_resistance"
TNOM = 27.0

CUT_OHM = {"Cont": pdk.CONTACT_PPLY_OHM, "Via1": pdk.VIA_OHM, "Via2": pdk.VIA_OHM, "Via3": pdk.VIA_OHM,
           "Via4": pdk.VIA_OHM, "TopVia1": pdk.TOPVIA1_OHM, "TopVia2": pdk.TOPVIA2_OHM}
CUT_MA = {"Cont": pdk.CONTACT_MA, "Via1": pdk.VIA_MA, "Via2": pdk.VIA_MA, "Via3": pdk.VIA_MA,
          "Via4": pdk.VIA_MA, "TopVia1": pdk.TOPVIA1_MA, "TopVia2": pdk.TOPVIA2_MA}

# the paper's termination: six fingers, and 4.5 ohm of line and vias
PAPER_FINGER_OHM = 248.4
PAPER_METAL_OHM = 4.5


class StudyError(RuntimeError):
    pass


# cuts of the built finger

def stack_cuts(params, path=FINGER_GDS):
    """Cuts in series between each head and its TopMetal2 plate: {"LINE": {...}, "SUPPLY": {...}}."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing; make layouts builds it")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise StudyError(f"{path}: {error}") from None
    top = layout.cell("finger_resistor")
    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    if top is None or len(resistors) != 1:
        raise StudyError(f"{path} is not a finger_resistor with one rppd")

    # the generator's heads hold the contacts and the first vias, half at each end
    head = {name: gds.count_cuts(layout, resistors[0], name) for name in ("Cont", "Via1")}
    found = {}
    for side, sign in (("LINE", 1), ("SUPPLY", -1)):
        region = None
        for rect in finger_resistor.stack_shapes(params, sign).values():
            region = rect if region is None else region.union(rect)
        counts = {name: head[name] // 2 for name in head}
        for name in ("Via2", "Via3", "Via4", "TopVia1", "TopVia2"):
            counts[name] = gds.count_cuts(layout, top, name, region)
        found[side] = counts
    return found


def stack_ohm(counts):
    """Series resistance of one head's cuts, each level's cuts in parallel."""
    missing = [name for name in CUT_OHM if not counts.get(name)]
    if missing:
        raise StudyError(f"no {', '.join(missing)} cuts in the stack")
    return sum(CUT_OHM[name] / counts[name] for name in CUT_OHM)


def least_margin(counts, current_ma):
    """Least ratio of rating to current over a stack's levels, with the level that sets it."""
    margins = {name: counts.get(name, 0) * CUT_MA[name] / current_ma for name in CUT_MA}
    name = min(margins, key=margins.get)
    return margins[name], name


# parts at a corner

def finger_ohm(params, sheet, temp):
    """Kit rppd finger, body and heads, at a sheet resistance and temperature."""
    width, length = params["finger_width_um"], params["finger_length_um"]
    delta = temp - TNOM
    body = sheet * length / (width + 0.006) * (1 + pdk.RPPD_TC1 * delta + pdk.RPPD_TC2 * delta ** 2)
    heads = 2 * pdk.RPPD_HEAD_OHM_M / (width * 1e-6) * (1 + pdk.RPPD_HEAD_TC1 * delta)
    return body + heads


def tm2_ohm(length_um, width_um, sheet, temp):
    return sheet * length_um / width_um * (1 + lines.STACK.tc1 * (temp - TNOM))


def parts(params, extension_width_um, cuts, corner):
    """Resistor and metal parts of the termination at one corner, and their ladder solve."""
    sheet = pdk.RPPD_SHEET_CORNERS[corner.get("res", "typ")]
    temp = float(corner["temp"])
    tm2_sheet = float(corner["params"]["tm2_sheet_ohm"])
    count, pitch = params["fingers"], params["finger_pitch_um"]

    resistor = finger_ohm(params, sheet, temp)
    metal = stack_ohm(cuts["LINE"]) + stack_ohm(cuts["SUPPLY"])
    line = tm2_ohm(pitch, extension_width_um, tm2_sheet, temp)
    bus = tm2_ohm(pitch, params["vterm_bus_width_um"], tm2_sheet, temp)

    lead = sum(tm2_ohm(length, width, tm2_sheet, temp)
               for length, width in zip(params["lead_lengths_um"], params["lead_widths_um"]))

    fingers = [resistor + metal] * count
    port = termination.port_finger(count)
    solved = lead + ladder.resistance(fingers, [line] * (count - 1), [bus] * (count - 1), port)
    resistors_only = resistor / count
    series = resistors_only + metal / count + line * (count - 1) + bus * max(port, count - 1 - port) + lead
    return {"resistor_ohm": resistors_only, "stack_ohm": metal, "line_segment_ohm": line,
            "bus_segment_ohm": bus, "lead_ohm": lead, "ladder_ohm": solved, "metal_ohm": solved - resistors_only,
            "series_sum_ohm": series}


def paper():
    """The paper's 41.4 plus 4.5 ohm, with the 4.5 ohm placed three ways."""
    count = 6
    fingers = [PAPER_FINGER_OHM] * count
    resistors = ladder.resistance(fingers, [0.0] * (count - 1))
    in_fingers = ladder.resistance([value + PAPER_METAL_OHM * count for value in fingers], [0.0] * (count - 1))
    along = ladder.resistance(fingers, [PAPER_METAL_OHM / (count - 1)] * (count - 1))
    return {"resistors_ohm": resistors, "series_sum_ohm": resistors + PAPER_METAL_OHM,
            "metal_in_fingers_ohm": in_fingers, "metal_along_extension_ohm": along}


# signoff's figures

def simulated(path=VALUES, row=ROW):
    """termination_dc figures by corner from a signoff run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing; run signoff first")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise StudyError(f"{path} has no row, where and value columns")
        for line in reader:
            if line["row"] != row:
                continue
            try:
                found[line["where"]] = float(line["value"])
            except (TypeError, ValueError):
                raise StudyError(f"{path}: {row} at {line['where']} is {line['value']!r}, not a number") from None
    if not found:
        raise StudyError(f"{path} holds no {row} figure")
    return found


def study(values, corners, figures, gds=FINGER_GDS):
    params = design.termination(values)
    extension = design.driver(values)["extension_width_um"]
    cuts = stack_cuts(params, gds)
    rows = []
    for name, corner in corners.items():
        if name not in figures:
            raise StudyError(f"no simulated {ROW} at {name}")
        entry = {"corner": name, **parts(params, extension, cuts, corner), "simulated_ohm": figures[name]}
        entry["difference_pct"] = 100 * (entry["ladder_ohm"] - entry["simulated_ohm"]) / entry["simulated_ohm"]
        rows.append(entry)
    return rows, cuts


COLUMNS = ["corner", "resistor_ohm", "metal_ohm", "ladder_ohm", "series_sum_ohm", "simulated_ohm",
           "difference_pct", "stack_ohm", "line_segment_ohm", "bus_segment_ohm", "lead_ohm"]


def write_table(rows, path=TABLE):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by make termination-study (python3 -m saulen.studies.termination); do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for entry in rows:
            writer.writerow([entry["corner"]] + [f"{entry[key]:.4f}" for key in COLUMNS[1:]])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saulen.studies.termination")
    parser.add_argument("--values", default=str(VALUES), help="values.csv of a signoff run")
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)
    try:
        rows, cuts = study(design.load(), driver_sim.corners(), simulated(args.values))
    except (StudyError, ladder.LadderError, design.ParameterError) as error:
        print(f"termination study: {error}", file=sys.stderr)
        return 1
    write_table(rows, args.table)

    # the most loaded finger in self-biased operation, from the typical ladder
    params = design.termination(design.load())
    typical = rows[0]
    shares = ladder.currents([typical["stack_ohm"] + typical["resistor_ohm"] * params["fingers"]] * params["fingers"],
                             [typical["line_segment_ohm"]] * (params["fingers"] - 1),
                             [typical["bus_segment_ohm"]] * (params["fingers"] - 1),
                             termination.port_finger(params["fingers"]))
    share = max(shares) * params["self_biased_ma"]
    for side, counts in cuts.items():
        margin, level = least_margin(counts, share)
        print(f"{side} stack: " + ", ".join(f"{counts[name]} {name}" for name in CUT_OHM) +
              f"; {stack_ohm(counts):.3f} ohm; least margin {margin:.2f} ({level}) at {share:.2f} mA")
    for entry in rows:
        print(", ".join(f"{key} {entry[key]:.3f}" if key != "corner" else entry[key] for key in COLUMNS))
    print(", ".join(f"paper {key} {value:.3f}" for key, value in paper().items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
