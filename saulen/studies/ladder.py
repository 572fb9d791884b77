"""DC resistance of the termination fingers hung off the extension line."""

import math
import numbers
import tomllib

import numpy as np

KEYS = {"fingers", "line_ohm", "bus_ohm", "port"}
REQUIRED = {"fingers", "line_ohm"}


class LadderError(ValueError):
    pass


def _numbers(name, values, length=None, least=None):
    try:
        values = list(values)
    except TypeError:
        raise LadderError(f"{name} must be a list of numbers, not {values!r}") from None
    if length is not None and len(values) != length:
        raise LadderError(f"{name} has {len(values)} entries where {length} are needed")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise LadderError(f"{name}[{index}] = {value!r} is not a finite number")
        if least == "positive" and value <= 0:
            raise LadderError(f"{name}[{index}] = {value!r} must be above 0 ohm")
        if least == "zero" and value < 0:
            raise LadderError(f"{name}[{index}] = {value!r} is negative")
    return [float(value) for value in values]


def _check(fingers, line_ohm, bus_ohm, port):
    fingers = _numbers("fingers", fingers, least="positive")
    if not fingers:
        raise LadderError("fingers is empty")
    count = len(fingers)
    line_ohm = _numbers("line_ohm", line_ohm, count - 1, "zero")
    if bus_ohm is not None:
        bus_ohm = _numbers("bus_ohm", bus_ohm, count - 1, "zero")
    if isinstance(port, bool) or not isinstance(port, numbers.Integral) or not 0 <= port < count:
        raise LadderError(f"port = {port!r} is not a finger index from 0 to {count - 1}")
    return fingers, line_ohm, bus_ohm, int(port)


def _solve(fingers, line_ohm, bus_ohm, port):
    fingers, line_ohm, bus_ohm, port = _check(fingers, line_ohm, bus_ohm, port)
    count = len(fingers)
    if bus_ohm is None:
        bus_ohm, port = [0.0] * (count - 1), 0

    # taps are nodes 0 to count - 1, return nodes follow
    edges = [(k, k + 1, ohm) for k, ohm in enumerate(line_ohm)]
    edges += [(count + k, count + k + 1, ohm) for k, ohm in enumerate(bus_ohm)]
    edges += [(k, count + k, ohm) for k, ohm in enumerate(fingers)]

    # merge shorted segments
    parent = list(range(2 * count))

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, ohm in edges:
        if ohm == 0:
            parent[root(a)] = root(b)

    # number the nodes left after grounding the port
    ground = root(count + port)
    index = {}
    for node in range(2 * count):
        if root(node) != ground:
            index.setdefault(root(node), len(index))

    # stamp and solve
    conductance = np.zeros((len(index), len(index)))
    for a, b, ohm in edges:
        if ohm == 0:
            continue
        a, b = index.get(root(a)), index.get(root(b))
        for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if i is not None and j is not None:
                conductance[i, j] += sign / ohm
    injected = np.zeros(len(index))
    injected[index[root(0)]] = 1.0
    solved = np.linalg.solve(conductance, injected)

    def voltage(node):
        return 0.0 if root(node) == ground else float(solved[index[root(node)]])

    shares = [(voltage(k) - voltage(count + k)) / ohm for k, ohm in enumerate(fingers)]
    return voltage(0), shares


def resistance(fingers, line_ohm, bus_ohm=None, port=0):
    return _solve(fingers, line_ohm, bus_ohm, port)[0]


def currents(fingers, line_ohm, bus_ohm=None, port=0):
    return _solve(fingers, line_ohm, bus_ohm, port)[1]


def read_ladder(path):
    try:
        with open(path, "rb") as file:
            values = tomllib.load(file)
    except OSError as error:
        raise LadderError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise LadderError(f"{path} is not valid TOML: {error}") from None
    if missing := REQUIRED - values.keys():
        raise LadderError(f"{path} lacks {', '.join(sorted(missing))}")
    if unknown := values.keys() - KEYS:
        raise LadderError(f"{path} has unknown keys {', '.join(sorted(unknown))}")
    _check(values["fingers"], values["line_ohm"], values.get("bus_ohm"), values.get("port", 0))
    return values
