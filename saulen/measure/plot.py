"""S21, S11, S22 and group delay of the sparam bench's Touchstone files, one curve per corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import sparam
from .spectrum import MeasureError

CORNERS = ["typical", "slow_hot_res_high", "slow_hot_res_low", "fast_cold_res_high", "fast_cold_res_low"]


def read_touchstone(path):
    """Frequency and S11, S21, S12, S22 of a two-port Touchstone 2.0 file as write_touchstone writes it."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no Touchstone file")
    lines = [line.split("!")[0].strip() for line in path.read_text(errors="replace").splitlines()]
    lines = [line for line in lines if line]
    keywords = {line.split("]")[0] + "]": line.split("]", 1)[1].strip() for line in lines if line.startswith("[")}
    wanted = {"[Version]": "2.0", "[Number of Ports]": "2", "[Two-Port Data Order]": "12_21"}
    for key, value in wanted.items():
        if keywords.get(key) != value:
            raise MeasureError(f"{path}: {key} is {keywords.get(key)!r}, not {value}")
    if "# Hz S RI R 50" not in lines or "[Network Data]" not in lines or "[End]" not in lines:
        raise MeasureError(f"{path}: not Hz, S and RI data between [Network Data] and [End]")

    start, stop = lines.index("[Network Data]") + 1, lines.index("[End]")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[start:stop]])
    except ValueError:
        raise MeasureError(f"{path}: a data line holds something other than numbers") from None
    count = int(keywords.get("[Number of Frequencies]", "-1"))
    if table.ndim != 2 or table.shape[1] != 9 or table.shape[0] != count or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: expected {count} rows of 9 finite numbers")
    s11, s12, s21, s22 = (table[:, column] + 1j * table[:, column + 1] for column in (1, 3, 5, 7))
    return table[:, 0], s11, s21, s12, s22


def plot(files, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 2, figsize=(11, 7.5), sharex=True)
    for corner, path in files:
        frequency, s11, s21, s12, s22 = read_touchstone(path)
        gigahertz = frequency / sparam.GHZ
        axes[0][0].semilogx(gigahertz, sparam.db(s21), label=corner)
        axes[0][1].semilogx(gigahertz, sparam.db(s11))
        axes[1][0].semilogx(gigahertz, sparam.db(s22))
        delay = -np.diff(np.unwrap(np.angle(s21))) / (2 * np.pi * np.diff(frequency))
        axes[1][1].semilogx(np.sqrt(gigahertz[1:] * gigahertz[:-1]), 1e12 * delay)

    for axis, title, unit in ((axes[0][0], "S21", "dB"), (axes[0][1], "S11", "dB"), (axes[1][0], "S22", "dB"),
                              (axes[1][1], "Group delay of S21", "ps")):
        axis.set_title(title)
        axis.set_ylabel(unit)
        axis.grid(True, which="both", alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("Frequency (GHz)")
    axes[1][1].set_ylim(0, 60)
    axes[0][0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m saulen.measure.plot")
    parser.add_argument("folder", help="where the sparam bench wrote driver40_CORNER.s2p")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    files = [(corner, Path(args.folder) / f"driver40_{corner}.s2p") for corner in CORNERS]
    try:
        for _, path in files:
            read_touchstone(path)
        plot(files, args.output)
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
