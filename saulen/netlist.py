"""Read the SPICE subcircuits that xschem writes and hold them to the design file."""

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {
    "f": 1e-15,
    "p": 1e-12,
    "n": 1e-9,
    "u": 1e-6,
    "m": 1e-3,
    "k": 1e3,
    "meg": 1e6,
    "g": 1e9,
    "t": 1e12,
}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
NAME = re.compile(r"[A-Za-z][\w.!#\[\]<>:-]*")

GAIN_CELL_PORTS = ["IN", "OUT", "CAS", "VSS"]
GUARD_RING_PORTS = ["VSS"]


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    path: Path
    line: int
    devices: list = field(default_factory=list)

    def of_model(self, model):
        return [device for device in self.devices if device.model.lower() == model.lower()]


def parse_value(text):
    """SPICE number with an optional scale suffix (6.5u, 1.0e-6, 2meg)."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    number, suffix = match.groups()
    return float(number) * (SCALE[suffix.lower()] if suffix else 1.0)


def _cards(path):
    """Logical lines with the number of their first physical line, continuations joined."""
    cards = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not cards:
                raise ValueError(f"{path}:{number}: continuation line with nothing to continue")
            cards[-1][1] += " " + text[1:].strip()
            continue
        cards.append([number, text])
    return cards


def _device(path, number, text):
    tokens = text.split()
    name = tokens[0]
    if not NAME.fullmatch(name):
        raise ValueError(f"{path}:{number}: cannot parse device name {name!r} in {text!r}")

    bare = []
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not NAME.fullmatch(key):
                raise ValueError(f"{path}:{number}: cannot parse parameter {token!r} in {text!r}")
            try:
                params[key] = parse_value(value)
            except ValueError as error:
                raise ValueError(f"{path}:{number}: cannot parse parameter {token!r} ({error})") from None
        elif params:
            raise ValueError(f"{path}:{number}: node or model {token!r} after the parameters in {text!r}")
        elif not NAME.fullmatch(token) and not token.isdigit():
            raise ValueError(f"{path}:{number}: cannot parse node or model {token!r} in {text!r}")
        else:
            bare.append(token)

    if len(bare) < 2:
        raise ValueError(f"{path}:{number}: device line needs nodes and a model: {text!r}")
    return Device(name, bare[:-1], bare[-1], params, number)


def read_netlist(path):
    """Every subcircuit of a netlist, by name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: netlist file not found")

    subcircuits = {}
    current = None
    for number, text in _cards(path):
        card = text.split()[0].lower()

        if card == ".subckt":
            if current:
                raise ValueError(f"{path}:{number}: .subckt inside .subckt {current.name}")
            tokens = text.split()
            if len(tokens) < 2:
                raise ValueError(f"{path}:{number}: .subckt without a name")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = Subcircuit(tokens[1], ports, path, number)
        elif card == ".ends":
            if not current:
                raise ValueError(f"{path}:{number}: .ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif card in (".global", ".end"):
            continue
        elif card.startswith("."):
            # Models and analyses belong to the testbench, so a cell netlist
            # holding any other control card is refused.
            raise ValueError(f"{path}:{number}: unexpected control card {text!r}")
        elif not current:
            raise ValueError(f"{path}:{number}: device outside any .subckt: {text!r}")
        else:
            current.devices.append(_device(path, number, text))

    if current:
        raise ValueError(f"{path}:{current.line}: .subckt {current.name} has no .ends")
    if not subcircuits:
        raise ValueError(f"{path}: no .subckt found")
    return subcircuits


def read_subcircuit(path, name):
    subcircuits = read_netlist(path)
    if name not in subcircuits:
        raise ValueError(f"{path}: no .subckt {name} (found {', '.join(subcircuits)})")
    return subcircuits[name]


def _load_design(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: design file not found")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def _same_um(value, expected_um):
    return math.isclose(value * 1e6, expected_um, rel_tol=0.0, abs_tol=1e-4)


def _um(value):
    return f"{value * 1e6:g} um"


def _ports(cell, expected):
    if cell.ports != expected:
        return [f"{cell.name} ports are {' '.join(cell.ports)}, design order is {' '.join(expected)}"]
    return []


def _count(devices):
    return sum(int(device.params.get("m", 1)) for device in devices)


def _size(device, design, section, width_key, length_key):
    found = []
    for key, design_key in (("w", width_key), ("l", length_key)):
        expected = design[design_key]
        where = f"{section}.{design_key} is {expected:g}"
        if key not in device.params:
            found.append(f"{device.name} (line {device.line}) has no {key}, {where}")
        elif not _same_um(device.params[key], expected):
            found.append(f"{device.name} (line {device.line}) {key} = {_um(device.params[key])}, {where}")
    return found


def check_gain_cell(netlist_path, design_path):
    """Differences between the gain_cell netlist and [gain_cell] of the design file."""
    design = _load_design(design_path)["gain_cell"]
    cell = read_subcircuit(netlist_path, "gain_cell")
    mismatches = _ports(cell, GAIN_CELL_PORTS)

    # Q1 and Q2, by base net
    npns = cell.of_model("npn13G2")
    if len(npns) != 2:
        mismatches.append(f"{len(npns)} npn13G2 found, the cascode has 2")
    for role, base in (("Q1", "IN"), ("Q2", "CAS")):
        matching = [device for device in npns if device.nodes[1:2] == [base]]
        if len(matching) != 1:
            mismatches.append(f"{role}: {len(matching)} npn13G2 with the base on {base}, expected 1")
            continue
        device = matching[0]
        nx = device.params.get("Nx")
        if nx != design["nx"]:
            shown = "missing" if nx is None else f"{nx:g}"
            mismatches.append(f"{role} ({device.name}, line {device.line}) Nx is {shown}, "
                              f"gain_cell.nx is {design['nx']}")

    # degeneration
    branches = cell.of_model("rppd")
    if _count(branches) != design["re_branches"]:
        mismatches.append(f"{_count(branches)} rppd branches found, "
                          f"gain_cell.re_branches is {design['re_branches']}")
    for device in branches:
        mismatches += _size(device, design, "gain_cell", "re_width_um", "re_length_um")

    # CAS decoupling
    caps = cell.of_model("cap_cmim")
    if _count(caps) != 1:
        mismatches.append(f"{_count(caps)} cap_cmim found, the CAS decoupling is one")
    for device in caps:
        mismatches += _size(device, design, "gain_cell", "cas_cap_width_um", "cas_cap_length_um")

    # anything else
    known = {"npn13g2", "rppd", "cap_cmim"}
    for device in cell.devices:
        if device.model.lower() not in known:
            mismatches.append(f"{device.name} (line {device.line}) is a {device.model}, not a gain_cell device")
    return mismatches


def check_guard_ring(netlist_path, design_path):
    """Differences between the guard_ring netlist and [guard_ring] of the design file."""
    design = _load_design(design_path)["guard_ring"]
    cell = read_subcircuit(netlist_path, "guard_ring")
    mismatches = _ports(cell, GUARD_RING_PORTS)

    taps = cell.of_model("ptap1")
    if len(taps) != 1 or len(cell.devices) != 1:
        mismatches.append(f"{len(cell.devices)} devices with {len(taps)} ptap1, the ring is one ptap1")
    for device in taps:
        width = device.params.get("w")
        if width is None or not _same_um(width, design["width_um"]):
            shown = "missing" if width is None else _um(width)
            mismatches.append(f"{device.name} (line {device.line}) w is {shown}, "
                              f"guard_ring.width_um is {design['width_um']:g}")
        if device.nodes[:1] != ["VSS"]:
            mismatches.append(f"{device.name} (line {device.line}) is not tied to VSS")
    return mismatches


FINGER_RESISTOR_PORTS = ["LINE", "SUPPLY", "VSS"]


def check_finger_resistor(netlist_path, design_path):
    """Differences between the finger_resistor netlist and [termination] of the design file."""
    design = _load_design(design_path)["termination"]
    cell = read_subcircuit(netlist_path, "finger_resistor")
    mismatches = _ports(cell, FINGER_RESISTOR_PORTS)

    resistors = cell.of_model("rppd")
    if len(cell.devices) != 1 or _count(resistors) != 1:
        mismatches.append(f"{len(cell.devices)} devices with {_count(resistors)} rppd, the finger is one rppd")
    for device in resistors:
        mismatches += _size(device, design, "termination", "finger_width_um", "finger_length_um")
        if device.nodes != FINGER_RESISTOR_PORTS:
            mismatches.append(f"{device.name} (line {device.line}) runs {' '.join(device.nodes)}, "
                              f"not LINE to SUPPLY over VSS")
        if device.params.get("b", 0) != 0:
            mismatches.append(f"{device.name} (line {device.line}) is bent (b = {device.params['b']:g})")
    return mismatches


def check_termination(netlist_path, design_path):
    """Differences between the termination netlist and [termination] of the design file."""
    design = _load_design(design_path)["termination"]
    fingers = design["fingers"]
    taps = [f"T{index + 1}" for index in range(fingers)]
    cell = read_subcircuit(netlist_path, "termination")
    mismatches = _ports(cell, taps + ["VTERM", "VSS"])

    placed = cell.of_model("finger_resistor")
    if len(placed) != fingers or len(cell.devices) != fingers:
        mismatches.append(f"{len(cell.devices)} devices with {len(placed)} finger_resistor, "
                          f"termination.fingers is {fingers}")
    lines = sorted(device.nodes[0] for device in placed)
    if lines != sorted(taps):
        mismatches.append(f"fingers hang off {' '.join(lines)}, expected one on each of {' '.join(taps)}")
    for device in placed:
        if device.nodes[1:] != ["VTERM", "VSS"]:
            mismatches.append(f"{device.name} (line {device.line}) returns to {' '.join(device.nodes[1:])}, "
                              f"not VTERM over VSS")
    mismatches += check_finger_resistor(netlist_path, design_path)
    return mismatches
