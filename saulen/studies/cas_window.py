"""THD at the slow-hot corners against the CAS drop, for the driver of the design file."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace

from .. import design
from . import cell_count, driver_sim
from .driver_sim import SimulationError

TABLE = driver_sim.ROOT / "doc" / "studies" / "cas_window.csv"
WORK = driver_sim.ROOT / "build" / "study" / "cas_window"
DROPS_V = (0.40, 0.43, 0.46, 0.49, 0.52)
COLUMNS = ["corner", "cas_drop_v", "vce_q2_least_v", "vce_q1_least_v", "swing_vpp", "thd_pct", "peak_emitter_ma"]


def run(task):
    corner, drop = task
    point = replace(cell_count.design_point(design.load()), cas_drop_v=drop)
    figures = driver_sim.run(point, driver_sim.corners()[corner], "thd", WORK / f"{corner}_{drop:.2f}")
    return {"corner": corner, "cas_drop_v": f"{drop:.2f}", "vce_q2_least_v": f"{figures['vce_q2_least_v']:.4f}",
            "vce_q1_least_v": f"{figures['vce_q1_least_v']:.4f}", "swing_vpp": f"{figures['swing_vpp']:.4f}",
            "thd_pct": f"{figures['thd_pct']:.3f}", "peak_emitter_ma": f"{figures['peak_emitter_ma']:.3f}"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saulen.studies.cas_window")
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)

    tasks = [(corner, drop) for corner in cell_count.SLOW_HOT for drop in DROPS_V]
    try:
        with ProcessPoolExecutor(cell_count.workers()) as pool:
            rows = list(pool.map(run, tasks))
    except (SimulationError, design.ParameterError) as error:
        print(f"cas window: {error}", file=sys.stderr)
        return 1

    cell_count.write_csv(args.table, "make cas-window (python3 -m saulen.studies.cas_window)", COLUMNS, rows)
    for row in rows:
        print(", ".join(f"{key} {row[key]}" for key in COLUMNS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
