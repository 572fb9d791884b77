"""Cell-count study of driver40: for every N from 1 to 12, the widest band at 15 dB and 2.0 Vpp
with THD held at the slow-hot corners. Run by make study; make study-check re-simulates the
committed optimum.

The search is a fixed sequence of stages, each a fixed count of simulations drawn with a fixed
seed, so the table does not depend on the number of workers.
"""

import argparse
import csv
import functools
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from .. import design, pdk
from . import driver_sim
from .driver_sim import Point, SimulationError

ROOT = driver_sim.ROOT
WORK = ROOT / "build" / "study" / "cell_count"
TABLE = ROOT / "doc" / "studies" / "cell_count.csv"
PENDING = ROOT / "signoff" / "pending"
PLOT = ROOT / "doc" / "studies" / "cell_count.png"

SEED = 2026
CELLS = range(1, 13)
GAIN_DB = 15.0
GAIN_TOLERANCE_DB = 0.05
THD_LIMIT_PCT = 3.0
EMITTER_LIMIT_MA = pdk.NPN_EMITTER_MA
LINE_CELL_CURRENT_MA = 11.5     # the line floors' current, line_cell_current_ma of the design file
CAS_DROP_V = 0.50
CAS_DROPS_V = (0.40, 0.46, 0.52, 0.58)
SLOW_HOT = ("slow_hot_res_high", "slow_hot_res_low")

RE_STEPS = 5
FIRST_SAMPLES = 8
REFINE_SAMPLES = 8
FINAL_SAMPLES = 3
WIDTH_STEPS_UM = (0.0, 2.0, 4.0, 7.0, 10.0)
LENGTH_SCALES = (1.0, 0.75)
# Nx = 10 puts the gain cell's Cout at 26.5 fF on the schematic at slow_hot_res_high, which with
# its layout capacitance would exceed the gain_cell_cout row, so the search stops at 8.
NX_MOST = 8
LENGTH_RANGE_UM = (40.0, 1500.0)

# committed optimum, re-simulated by the CI point
GAIN_CHECK_DB = 0.2
BANDWIDTH_CHECK = 0.02

COLUMNS = ["cells", "nx", "emitter_um", "re_ohm", "input_segment_um", "output_segment_um",
           "width_extra_um", "output_widths_um", "extension_width_um", "cas_drop_v", "finger_ohm", "gain_db",
           "bandwidth_ghz", "bandwidth_slow_hot_res_high_ghz", "bandwidth_slow_hot_res_low_ghz",
           "thd_slow_hot_res_high_pct", "thd_slow_hot_res_low_pct", "peak_emitter_ma", "thd_least_pct",
           "vce_q2_least_v", "vce_q1_least_v", "s11_db", "meets", "ac_runs", "thd_runs"]


class StudyError(RuntimeError):
    pass


def peak_estimate_ma(cells, cell_current_ma=10.0, swing_ma=50.0):
    """Peak collector current: the quiescent current plus twice the load's share per cell."""
    return cell_current_ma + swing_ma / cells


def first_nx(cells):
    low, high = pdk.NPN_NX_RANGE
    return min(high, max(6, math.ceil(peak_estimate_ma(cells) / EMITTER_LIMIT_MA)))


def widths(cells, extra, cell_current_ma):
    floors = [pdk.topmetal2_floor_um(count * cell_current_ma) for count in design.segment_cells(cells)]
    return tuple(math.ceil((floor + extra) * 20 - 1e-9) / 20 for floor in floors)


@functools.lru_cache(maxsize=1)
def termination():
    """The drawn termination of the design file, which every candidate shares."""
    values = design.termination(design.load())
    return {"fingers": values["fingers"], "finger_ohm": values["finger_ohm"],
            "finger_pitch_um": values["finger_pitch_um"]}


def make_point(cells, nx, re_ohm, input_um, output_um, extra, drop=CAS_DROP_V):
    output = widths(cells, extra, LINE_CELL_CURRENT_MA)
    return Point(cells=cells, nx=nx, re_ohm=round(re_ohm, 2), input_segment_um=round(input_um, 1),
                 output_segment_um=round(output_um, 1), output_widths_um=output,
                 extension_width_um=max(output[0], output[-1]), cas_drop_v=drop, **termination())


# evaluations

def re_width_um(re_ohm, branches, width_um=6.5):
    """rppd branch width: the cell's 6.5 um, or wider where the heads alone would exceed Re."""
    heads = pdk.rppd_ohm(1.0, 0.0)
    return max(width_um, round(1.25 * heads / (re_ohm * branches), 2))


def _folder(point, tag):
    return WORK / f"n{point.cells:02d}" / tag


def solve_gain(point, tag, corners):
    """Re for 15 dB at typical by secant steps; returns (point, AC figures, runs)."""
    typical = corners["typical"]
    guesses = []
    re_ohm = point.re_ohm
    for step in range(RE_STEPS):
        trial = replace(point, re_ohm=round(re_ohm, 2), re_width_um=re_width_um(re_ohm, point.re_branches))
        figures = driver_sim.run(trial, typical, "ac", _folder(trial, f"{tag}_re{step}"))
        guesses.append((trial.re_ohm, figures["gain_db"], figures))
        if abs(figures["gain_db"] - GAIN_DB) <= GAIN_TOLERANCE_DB:
            return trial, figures, step + 1
        if len(guesses) == 1:
            # gain goes about as 1 / (Re + re), with re near 2.6 ohm at 10 mA
            re_ohm = (trial.re_ohm + 2.6) * 10 ** ((figures["gain_db"] - GAIN_DB) / 20) - 2.6
        else:
            (r0, g0, _), (r1, g1, _) = guesses[-2], guesses[-1]
            re_ohm = r1 + (GAIN_DB - g1) * (r1 - r0) / (g1 - g0) if g1 != g0 else r1 * 1.05
        re_ohm = min(200.0, max(0.5, re_ohm))
    raise SimulationError(f"{tag}: gain did not settle at {GAIN_DB} dB in {RE_STEPS} runs "
                          f"(last {guesses[-1][1]:.2f} dB at Re {guesses[-1][0]} ohm)")


def evaluate(task):
    """One candidate: Re for gain, then the CAS drop with the least THD at slow_hot_res_high,
    then THD at slow_hot_res_low with that drop."""
    point, tag, drops = task
    corners = driver_sim.corners()
    record = {"point": point, "tag": tag, "ac_runs": 0, "thd_runs": 0, "error": None}
    try:
        point, figures, runs = solve_gain(point, tag, corners)
        record.update(point=point, ac=figures, ac_runs=runs)
        if drops:
            first, second = SLOW_HOT
            trials = []
            amplitude = None
            for drop in drops:
                trial = replace(point, cas_drop_v=drop)
                figures = driver_sim.run(trial, corners[first], "thd", _folder(trial, f"{tag}_{first}_{drop:g}"),
                                         amplitude)
                amplitude = figures["source_amplitude"]
                record["thd_runs"] += 1
                trials.append((figures["thd_pct"], drop, figures))
            drop, figures = least_thd(trials)
            record["point"] = replace(point, cas_drop_v=drop)
            record[first] = figures
            if drop != point.cas_drop_v:
                # the gain and band must belong to the point as chosen
                record["ac"] = driver_sim.run(record["point"], corners["typical"], "ac",
                                              _folder(point, f"{tag}_ac_{drop:g}"))
                record["ac_runs"] += 1
            record[second] = driver_sim.run(record["point"], corners[second], "thd",
                                            _folder(point, f"{tag}_{second}_{drop:g}"), figures["source_amplitude"])
            record["thd_runs"] += 1
    except (SimulationError, ValueError) as error:
        record["error"] = str(error)
    return record


def bandwidths(task):
    point, tag = task
    corners = driver_sim.corners()
    found = {}
    for name in SLOW_HOT:
        found[name] = driver_sim.run(point, corners[name], "ac", _folder(point, f"{tag}_{name}_ac"))
    return found


def least_thd(trials):
    """The (drop, figures) of the trial with the least THD, from (THD, drop, figures) trials."""
    thd, drop, figures = min(trials, key=lambda trial: (trial[0], trial[1]))
    return drop, figures


def worse_corner(committed):
    """The slow-hot corner with the higher committed THD."""
    return max(SLOW_HOT, key=lambda name: float(committed[f"thd_{name}_pct"]))


def thd_worst(record):
    return max(record[name]["thd_pct"] for name in SLOW_HOT)


def peak_worst(record):
    return max(record[name]["peak_emitter_ma"] for name in SLOW_HOT)


def feasible(record):
    return (record["error"] is None and all(name in record for name in SLOW_HOT) and
            thd_worst(record) <= THD_LIMIT_PCT and peak_worst(record) <= EMITTER_LIMIT_MA)


def best(records):
    """Widest band among feasible records; without any, the least THD."""
    done = [record for record in records if record["error"] is None and all(name in record for name in SLOW_HOT)]
    good = [record for record in done if feasible(record)]
    if good:
        return max(good, key=lambda record: (record["ac"]["bandwidth_ghz"], -thd_worst(record)))
    if done:
        return min(done, key=lambda record: (thd_worst(record), -record["ac"]["bandwidth_ghz"]))
    return None


# search

def _lengths(rng, centre, spread, count):
    low, high = LENGTH_RANGE_UM
    found = []
    for _ in range(count):
        pair = [min(high, max(low, value * math.exp(rng.uniform(-spread, spread)))) for value in centre]
        found.append(pair)
    return found


def search(workers, cells_list=CELLS, log=print):
    pool = ProcessPoolExecutor(max_workers=workers)
    rngs = {cells: np.random.default_rng(SEED + cells) for cells in cells_list}
    prior = {cells: min(1000.0, max(60.0, 2000.0 / cells)) for cells in cells_list}
    counts = {cells: {"ac": 0, "thd": 0} for cells in cells_list}
    history = []

    def run_all(tasks, function=evaluate):
        records = list(pool.map(function, tasks))
        if function is evaluate:
            history.extend(records)
        for record in records:
            if isinstance(record, dict) and "point" in record:
                counts[record["point"].cells]["ac"] += record["ac_runs"]
                counts[record["point"].cells]["thd"] += record["thd_runs"]
        return records

    def start(cells):
        return first_nx(cells), max(3.0, 3.98 * cells - 2.6)

    # lengths at the current floors, AC only
    tasks = []
    for cells in cells_list:
        nx, re_guess = start(cells)
        for index, (input_um, output_um) in enumerate(
                _lengths(rngs[cells], (prior[cells], prior[cells]), math.log(2.5), FIRST_SAMPLES)):
            tasks.append((make_point(cells, nx, re_guess, input_um, output_um, 0.0), f"a{index}", ()))
    first = run_all(tasks)
    log(f"first lengths: {len(tasks)} candidates")

    failed = {}

    def alive():
        return [cells for cells in cells_list if cells not in failed]

    def give_up(cells, records, stage):
        errors = [record["error"] for record in records if record["point"].cells == cells and record["error"]]
        # paths relative to the project, so that the table is the same in any clone
        reason = errors[-1].replace(f"{ROOT}/", "") if errors else "none ran"
        failed[cells] = f"no candidate of the {stage} stage simulated ({reason})"
        log(f"N = {cells}: {failed[cells]}")

    tasks = []
    for cells in alive():
        nx, _ = start(cells)
        mine = [record for record in first if record["point"].cells == cells and record["error"] is None]
        if not mine:
            give_up(cells, first, "first")
            continue
        top = max(mine, key=lambda record: record["ac"]["bandwidth_ghz"])["point"]
        for index, (input_um, output_um) in enumerate(
                _lengths(rngs[cells], (top.input_segment_um, top.output_segment_um), 0.2, REFINE_SAMPLES)):
            tasks.append((make_point(cells, nx, top.re_ohm, input_um, output_um, 0.0), f"b{index}", ()))
    second = run_all(tasks)
    log(f"refined lengths: {len(tasks)} candidates")

    # emitter count and width above the floors, with THD at both slow-hot corners
    tasks = []
    lengths = {}
    for cells in alive():
        mine = [record for record in first + second if record["point"].cells == cells and record["error"] is None]
        top = max(mine, key=lambda record: record["ac"]["bandwidth_ghz"])["point"]
        lengths[cells] = (top.input_segment_um, top.output_segment_um)
        for nx in sorted({first_nx(cells), max(first_nx(cells), NX_MOST)}):
            for extra in WIDTH_STEPS_UM:
                for scale in LENGTH_SCALES:
                    input_um, output_um = (scale * length for length in lengths[cells])
                    tasks.append((make_point(cells, nx, top.re_ohm, input_um, output_um, extra),
                                  f"c_nx{nx}_w{extra:g}_s{scale:g}", CAS_DROPS_V))
    third = run_all(tasks)
    log(f"emitters and widths: {len(tasks)} candidates")

    # lengths again around the chosen emitter count and width
    tasks = []
    chosen = {}
    for cells in alive():
        pick = best([record for record in third if record["point"].cells == cells])
        if pick is None:
            give_up(cells, third, "THD")
            continue
        chosen[cells] = pick
        point = pick["point"]
        extra = _extra(point)
        centre = (point.input_segment_um, point.output_segment_um)
        for index, (input_um, output_um) in enumerate(_lengths(rngs[cells], centre, 0.15, FINAL_SAMPLES)):
            tasks.append((make_point(cells, point.nx, point.re_ohm, input_um, output_um, extra,
                                     drop=point.cas_drop_v), f"d{index}", (point.cas_drop_v,)))
    fourth = run_all(tasks)
    log(f"final lengths: {len(tasks)} candidates")

    finals = {}
    for cells in alive():
        finals[cells] = best([chosen[cells]] + [record for record in fourth if record["point"].cells == cells])
    hot = run_all([(finals[cells]["point"], "final") for cells in alive()], bandwidths)
    for cells, found in zip(alive(), hot):
        finals[cells]["hot"] = found
        counts[cells]["ac"] += len(SLOW_HOT)
    pool.shutdown()
    write_candidates(history)
    least = {}
    for record in history:
        if record["error"] is None and all(name in record for name in SLOW_HOT):
            cells = record["point"].cells
            least[cells] = min(least.get(cells, math.inf), thd_worst(record))
    for cells in finals:
        finals[cells]["thd_least"] = least[cells]
    return [row(finals[cells], counts[cells]) if cells in finals else empty_row(cells, failed[cells], counts[cells])
            for cells in cells_list]


def write_candidates(records, path=None):
    """Every simulated candidate, for reading the trade-offs behind each optimum."""
    path = Path(path or WORK / "candidates.csv")
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cells", "tag", "nx", "re_ohm", "input_segment_um", "output_segment_um", "width_extra_um",
                         "cas_drop_v", "gain_db", "bandwidth_ghz", "thd_worst_pct", "peak_emitter_ma", "error"])
        for record in records:
            point = record["point"]
            done = record["error"] is None
            hot = done and all(name in record for name in SLOW_HOT)
            writer.writerow([point.cells, record["tag"], point.nx, point.re_ohm, point.input_segment_um,
                             point.output_segment_um, _extra(point), point.cas_drop_v,
                             round(record["ac"]["gain_db"], 3) if done else "",
                             round(float(record["ac"]["bandwidth_ghz"]), 2) if done else "",
                             round(float(thd_worst(record)), 3) if hot else "",
                             round(peak_worst(record), 3) if hot else "", record["error"] or ""])


def empty_row(cells, reason, counts):
    entry = {column: "" for column in COLUMNS}
    entry.update(cells=cells, meets=f"no: {reason}", ac_runs=counts["ac"], thd_runs=counts["thd"])
    return entry


def _extra(point):
    floors = widths(point.cells, 0.0, LINE_CELL_CURRENT_MA)
    return round(point.output_widths_um[len(floors) // 2] - floors[len(floors) // 2], 2)


def row(record, counts):
    point = record["point"]
    hot = record.get("hot", {})
    return {
        "cells": point.cells, "nx": point.nx, "emitter_um": round(point.emitter_um, 2),
        "re_ohm": point.re_ohm, "input_segment_um": point.input_segment_um,
        "output_segment_um": point.output_segment_um, "width_extra_um": _extra(point),
        "output_widths_um": " ".join(f"{width:g}" for width in point.output_widths_um),
        "extension_width_um": point.extension_width_um, "cas_drop_v": point.cas_drop_v,
        "finger_ohm": point.finger_ohm,
        "gain_db": round(record["ac"]["gain_db"], 3),
        "bandwidth_ghz": round(float(record["ac"]["bandwidth_ghz"]), 2),
        "bandwidth_slow_hot_res_high_ghz": round(float(hot["slow_hot_res_high"]["bandwidth_ghz"]), 2),
        "bandwidth_slow_hot_res_low_ghz": round(float(hot["slow_hot_res_low"]["bandwidth_ghz"]), 2),
        "thd_slow_hot_res_high_pct": round(float(record["slow_hot_res_high"]["thd_pct"]), 3),
        "thd_slow_hot_res_low_pct": round(float(record["slow_hot_res_low"]["thd_pct"]), 3),
        "peak_emitter_ma": round(peak_worst(record), 3),
        "thd_least_pct": round(float(record["thd_least"]), 3),
        "vce_q2_least_v": round(min(record[name]["vce_q2_least_v"] for name in SLOW_HOT), 3),
        "vce_q1_least_v": round(min(record[name]["vce_q1_least_v"] for name in SLOW_HOT), 3),
        "s11_db": round(record["ac"]["s11_db"], 2),
        "meets": "yes" if feasible(record) else "no",
        "ac_runs": counts["ac"], "thd_runs": counts["thd"],
    }


# committed table

def write_csv(path, generator, columns, rows):
    """A generated table, its first line naming the command that wrote it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {generator}; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)


def write_table(rows, path=TABLE):
    write_csv(path, "make study (python3 -m saulen.studies.cell_count)", COLUMNS, rows)


def read_table(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no committed study table; make study writes it")
    text = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(text)
    if reader.fieldnames != COLUMNS:
        raise StudyError(f"{path}: columns {reader.fieldnames} are not the study's")
    rows = {}
    for number, entry in enumerate(reader, start=2):
        try:
            cells = int(entry["cells"])
            if entry["meets"] in ("yes", "no"):
                float(entry["gain_db"]), float(entry["bandwidth_ghz"])
        except (TypeError, ValueError):
            raise StudyError(f"{path}: row {number} is not a study row: {entry}") from None
        rows[cells] = entry
    if not rows:
        raise StudyError(f"{path}: no rows")
    return rows


def compare(committed, simulated):
    """Problems between a committed row and its re-simulation, empty when they agree."""
    problems = []
    gain = float(committed["gain_db"])
    if abs(simulated["gain_db"] - gain) > GAIN_CHECK_DB:
        problems.append(f"gain {simulated['gain_db']:.3f} dB against the committed {gain:.3f} dB "
                        f"(allowed {GAIN_CHECK_DB} dB)")
    band = float(committed["bandwidth_ghz"])
    if abs(simulated["bandwidth_ghz"] - band) > BANDWIDTH_CHECK * band:
        problems.append(f"bandwidth {simulated['bandwidth_ghz']:.2f} GHz against the committed "
                        f"{band:.2f} GHz (allowed {100 * BANDWIDTH_CHECK:g} %)")
    return problems


def mismatches(committed, point, listed=()):
    """Parameters where the design file's driver is not the committed optimum. A column listed as a
    miss in signoff/pending (saulen:miss:study_COLUMN) is printed and left out."""
    found = []
    for column, value in [("nx", point.nx), ("re_ohm", point.re_ohm), ("input_segment_um", point.input_segment_um),
                          ("output_segment_um", point.output_segment_um),
                          ("extension_width_um", point.extension_width_um), ("cas_drop_v", point.cas_drop_v),
                          ("finger_ohm", point.finger_ohm)]:
        if abs(float(committed[column]) - value) > 1e-6:
            problem = f"{column} is {value:g} in the design file and {committed[column]} in the table"
            if column in listed:
                print(f"study point: listed miss saulen:miss:study_{column}: {problem}")
                continue
            found.append(problem)
    table = [float(width) for width in committed["output_widths_um"].split()]
    if len(table) != len(point.output_widths_um) or \
            any(abs(a - b) > 1e-6 for a, b in zip(table, point.output_widths_um)):
        found.append(f"output_widths_um are {list(point.output_widths_um)} in the design file and "
                     f"{table} in the table")
    return found


def design_point(values):
    """The driver of designs/driver40.toml as a study point."""
    lines_ = design.driver(values)
    cell = design.gain_cell(values)
    bias = design.bias(values)
    return Point(cells=lines_["cells"], nx=cell["nx"], re_ohm=cell["re_ohm"],
                 input_segment_um=lines_["input_segment_um"], output_segment_um=lines_["output_segment_um"],
                 output_widths_um=tuple(lines_["output_widths_um"]), input_width_um=lines_["input_width_um"],
                 extension_width_um=lines_["extension_width_um"], fingers=lines_["fingers"],
                 finger_ohm=lines_["finger_ohm"], finger_pitch_um=lines_["finger_pitch_um"],
                 cell_current_ma=cell["cell_current_ma"], re_branches=cell["re_branches"],
                 re_width_um=cell["re_width_um"], cas_drop_v=bias["cas_drop_v"])


def listed_misses(path=PENDING):
    """Study columns whose difference from the design file is a listed miss in signoff/pending."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    prefix = "saulen:miss:study_"
    return {line.split()[0][len(prefix):] for line in path.read_text().splitlines() if line.startswith(prefix)}


def check(table=TABLE, values=None):
    """The CI point: one AC run at typical and one levelled THD run, against the committed row."""
    values = design.load() if values is None else values
    point = design_point(values)
    rows = read_table(table)
    if point.cells not in rows:
        raise StudyError(f"{table}: no row for N = {point.cells}")
    committed = rows[point.cells]
    if committed["meets"] not in ("yes", "no"):
        raise StudyError(f"{table}: N = {point.cells} has no optimum ({committed['meets']})")
    listed = listed_misses()
    different = mismatches(committed, point, listed)
    if different:
        return different

    # a listed input is simulated as the study had it, so that the check still repeats the study
    if "finger_ohm" in listed:
        point = replace(point, finger_ohm=float(committed["finger_ohm"]))
    corners = driver_sim.corners()
    ac = driver_sim.run(point, corners["typical"], "ac", WORK / "check" / "ac")
    worst = worse_corner(committed)
    thd = driver_sim.run(point, corners[worst], "thd", WORK / "check" / "thd")
    print(f"study point N = {point.cells}: gain {ac['gain_db']:.3f} dB (committed {committed['gain_db']}), "
          f"bandwidth {ac['bandwidth_ghz']:.2f} GHz (committed {committed['bandwidth_ghz']}), "
          f"THD at {worst} {thd['thd_pct']:.2f} % (committed {committed[f'thd_{worst}_pct']}), "
          f"swing {thd['swing_vpp']:.3f} Vpp")
    return compare(committed, ac)


def plot(rows, path=PLOT):
    """Trends against N; hollow markers are the N whose optimum misses the THD limit."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = [row for row in rows if str(row["gain_db"]) != ""]
    cells = [int(row["cells"]) for row in rows]
    met = [row["meets"] == "yes" for row in rows]

    def series(axis, values, marker, label, style="-"):
        values = [float(value) for value in values]
        line, = axis.plot(cells, values, style, label=label)
        colour = line.get_color()
        for x, y, good in zip(cells, values, met):
            axis.plot([x], [y], marker, color=colour, markerfacecolor=colour if good else "white")

    figure, axes = plt.subplots(2, 2, figsize=(9, 6.5), sharex=True)
    series(axes[0][0], [row["bandwidth_ghz"] for row in rows], "o", "typical")
    series(axes[0][0], [row["bandwidth_slow_hot_res_high_ghz"] for row in rows], "s", "slow_hot_res_high", "--")
    series(axes[0][0], [row["bandwidth_slow_hot_res_low_ghz"] for row in rows], "^", "slow_hot_res_low", "--")
    axes[0][0].set_ylabel("3 dB bandwidth (GHz)")
    series(axes[0][1], [row["input_segment_um"] for row in rows], "o", "input segment")
    series(axes[0][1], [row["output_segment_um"] for row in rows], "s", "output segment")
    series(axes[0][1], [int(row["cells"]) * float(row["output_segment_um"]) for row in rows], "x",
           "output line, N segments", ":")
    axes[0][1].set_ylabel("length (um)")
    axes[0][1].set_yscale("log")
    series(axes[1][0], [row["re_ohm"] for row in rows], "o", "Re (ohm)")
    series(axes[1][0], [row["emitter_um"] for row in rows], "s", "emitter length (um)")
    series(axes[1][0], [row["width_extra_um"] for row in rows], "^", "output width above floor (um)")
    axes[1][0].set_xlabel("cells N")
    series(axes[1][1], [max(float(row["thd_slow_hot_res_high_pct"]), float(row["thd_slow_hot_res_low_pct"]))
                        for row in rows], "s", "THD of the optimum, worse slow-hot corner")
    series(axes[1][1], [row["thd_least_pct"] for row in rows], "o", "least THD of any candidate", ":")
    axes[1][1].axhline(THD_LIMIT_PCT, color="grey", linewidth=0.8, label=f"limit {THD_LIMIT_PCT:g} %")
    axes[1][1].set_yscale("log")
    axes[1][1].set_ylabel("THD (%)")
    axes[1][1].set_xlabel("cells N")
    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8)
    figure.suptitle("driver40 cell-count study (hollow: THD limit not met)")
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def workers():
    given = os.environ.get("STUDY_WORKERS")
    if given:
        return max(1, int(given))
    return len(os.sched_getaffinity(0))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saulen.studies.cell_count")
    parser.add_argument("--check", action="store_true", help="re-simulate the committed optimum")
    parser.add_argument("--plot", action="store_true", help="redraw the plot from the committed table")
    args = parser.parse_args(argv)
    try:
        if args.check:
            problems = check()
            for problem in problems:
                print(f"study point: {problem}", file=sys.stderr)
            return 1 if problems else 0
        if args.plot:
            plot([read_table()[cells] for cells in sorted(read_table())])
            return 0
        rows = search(workers())
        write_table(rows)
        plot(rows)
        for entry in rows:
            print(", ".join(f"{key} {entry[key]}" for key in COLUMNS))
    except (StudyError, SimulationError, design.ParameterError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
