"""Small-signal figures of the driver40 sparam bench, and its Touchstone file."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .spectrum import MeasureError, read_table

COLUMNS = ["frequency"] + [name for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2") for _ in range(2)]
REFERENCE_OHM = (50, 40)
EDGE = 1e-6
GHZ = 1e9


def read(path):
    """Frequency and the complex S11, S21, S12, S22 columns of a wrdata file from an sp analysis."""
    names, table = read_table(path, "S-parameter", "frequencies")
    if names != COLUMNS:
        raise MeasureError(f"{path}:1: header is not {' '.join(COLUMNS)}")
    return table[:, 0], [table[:, column] + 1j * table[:, column + 1] for column in (1, 3, 5, 7)]


def cover(frequency, start, stop):
    if frequency[0] > start * (1 + EDGE) or frequency[-1] < stop * (1 - EDGE):
        raise MeasureError(f"the sweep from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz "
                           f"does not cover {start:.6g} to {stop:.6g} Hz")


def band(frequency, start, stop):
    """Points from start to stop, both edges included, in a sweep that covers the band."""
    cover(frequency, start, stop)
    inside = (frequency >= start * (1 - EDGE)) & (frequency <= stop * (1 + EDGE))
    if not inside.any():
        raise MeasureError(f"no point from {start:.6g} to {stop:.6g} Hz")
    return inside


def db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def gain_at(frequency, s21, point=GHZ):
    cover(frequency, point, point)
    return float(np.interp(math.log10(point), np.log10(frequency), db(s21)))


def bandwidth(frequency, s21, reference):
    """Where S21 first falls 3 dB under its 1 GHz value, linear in log frequency, the peaking before
    it, and whether it stays up to the sweep's end, which is then given as the bandwidth."""
    above = frequency > GHZ
    curve = np.concatenate([[math.log10(GHZ)], np.log10(frequency[above])])
    gain = np.concatenate([[reference], db(s21[above])])
    target = reference - 3
    low = np.nonzero(gain <= target)[0]
    if low.size == 0:
        return float(frequency[-1]), float(np.max(gain)) - reference, True
    index = low[0]
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    crossing = 10 ** (curve[index - 1] + fraction * (curve[index] - curve[index - 1]))
    return crossing, float(np.max(gain[:index])) - reference, False


def group_delay(frequency, s21, start=GHZ, stop=50 * GHZ):
    """Delay of S21 over every pair of neighbouring points that both lie in the band, and the pairs' spans."""
    inside = band(frequency, start, stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {start:.6g} to {stop:.6g} Hz")
    step = np.diff(np.unwrap(np.angle(s21[inside])))

    # a step near half a turn can unwrap either way, so such a sweep is refused
    if np.any(np.abs(step) > math.pi / 2):
        raise MeasureError("S21 turns by more than 90 degrees between neighbouring points")
    span = np.diff(frequency[inside])
    return -step / (2 * math.pi * span), span


def edwards_sinsky(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def figures(frequency, s11, s21, s12, s22):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies are not positive and rising")

    gain = gain_at(frequency, s21)
    crossing, peaking, beyond = bandwidth(frequency, s21, gain)
    delay, span = group_delay(frequency, s21)
    result = {
        "gain_db": gain,
        "bandwidth_ghz": crossing / GHZ,
        "bandwidth_beyond_sweep": 1.0 if beyond else 0.0,
        "peaking_db": peaking,
        "s11_max_db": np.max(db(s11[band(frequency, 0.1 * GHZ, 50 * GHZ)])),
        "s11_max_67g_db": np.max(db(s11[band(frequency, 0.1 * GHZ, 67 * GHZ)])),
        "s22_max_db": np.max(db(s22[band(frequency, 0.1 * GHZ, 50 * GHZ)])),
        "group_delay_ps": 1e12 * np.sum(delay * span) / np.sum(span),
        "group_delay_ripple_ps": 1e12 * (np.max(delay) - np.min(delay)),
        "mu_min": np.min(edwards_sinsky(s11, s21, s12, s22)[band(frequency, 0.1 * GHZ, 110 * GHZ)]),
    }
    result = {name: float(value) for name, value in result.items()}
    broken = [name for name, value in result.items() if not math.isfinite(value)]
    if broken:
        raise MeasureError(f"no finite value for {', '.join(broken)}")
    return result


def write_touchstone(path, frequency, s11, s21, s12, s22):
    """Touchstone 2.0 two-port in the order 11 12 21 22, each port at its own reference."""
    lines = ["[Version] 2.0", "# Hz S RI R 50", "[Number of Ports] 2", "[Two-Port Data Order] 12_21",
             f"[Number of Frequencies] {len(frequency)}", "[Reference] " + " ".join(map(str, REFERENCE_OHM)),
             "[Network Data]"]
    for index, value in enumerate(frequency):
        numbers = [value]
        for parameter in (s11, s12, s21, s22):
            numbers += [parameter[index].real, parameter[index].imag]
        lines.append(" ".join(str(float(number)) for number in numbers))
    lines.append("[End]")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main():
    try:
        folder, corner = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_CORNER", "")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        if not re.fullmatch(r"\w[\w.-]*", corner):
            raise MeasureError(f"SIGNOFF_CORNER {corner!r} is not a corner name")
        frequency, parameters = read(Path(folder) / "sparam.dat")
        result = figures(frequency, *parameters)
        write_touchstone(Path("build/sparam") / f"driver40_{corner}.s2p", frequency, *parameters)
    except (MeasureError, OSError) as error:
        print(f"sparam: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
