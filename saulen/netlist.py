"""Read the SPICE subcircuits that xschem writes and hold them to the design file."""

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import design as parameters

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
            if current.name in subcircuits:
                raise ValueError(f"{path}:{current.line}: .subckt {current.name} again, "
                                 f"first at line {subcircuits[current.name].line}")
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


BIAS_MIRROR_PORTS = ["IREF", "IOUT", "VSS"]


def check_bias_mirror(netlist_path, design_path):
    """Differences between the bias_mirror netlist and [bias_mirror] of the design file."""
    design = _load_design(design_path)["bias_mirror"]
    cell = read_subcircuit(netlist_path, "bias_mirror")
    mismatches = _ports(cell, BIAS_MIRROR_PORTS)

    # roles by drain, gate, source and bulk
    roles = {
        "diode": (["IREF", "IREF", "VSS", "VSS"], design["diode_units"], "bias_mirror.diode_units"),
        "output": (["IOUT", "IREF", "VSS", "VSS"], design["diode_units"] * design["ratio"],
                   "bias_mirror.diode_units times ratio"),
        "dummy": (["VSS", "VSS", "VSS", "VSS"], 2, "one at each end of the row"),
    }
    found = {role: [] for role in roles}
    for device in cell.devices:
        if device.model.lower() != "sg13_hv_nmos":
            mismatches.append(f"{device.name} (line {device.line}) is a {device.model}, not an sg13_hv_nmos")
            continue
        role = next((role for role, (nodes, _, _) in roles.items() if device.nodes == nodes), None)
        if role is None:
            mismatches.append(f"{device.name} (line {device.line}) has d g s b on {' '.join(device.nodes)}, "
                              f"which is no diode, output or dummy")
            continue
        found[role].append(device)
        mismatches += _size(device, design, "bias_mirror", "unit_width_um", "unit_length_um")
        fingers = device.params.get("ng")
        if fingers != design["unit_fingers"]:
            shown = "missing" if fingers is None else f"{fingers:g}"
            mismatches.append(f"{device.name} (line {device.line}) ng is {shown}, "
                              f"bias_mirror.unit_fingers is {design['unit_fingers']}")

    for role, (_, expected, source) in roles.items():
        if _count(found[role]) != expected:
            mismatches.append(f"{_count(found[role])} {role} units found, {source} gives {expected}")
    return mismatches


@dataclass
class _Role:
    label: str
    model: str
    nodes: list
    count: int
    source: str
    size: tuple = ()


def _bias_generator_roles(params):
    """Every bias_generator device by model and nodes, with its count and the source of its size."""
    where = "bias_generator"
    sink_size = ("mos", "bias_mirror", params["mirror"], "unit")

    def mos(label, model, nodes, count_key, size):
        return _Role(label, model, nodes, params[count_key], f"{where}.{count_key} is", size)

    def sink(label, drain, count_key):
        return mos(f"{label} sink on {drain}", "sg13_hv_nmos", [drain, "IREF", "VSS", "VSS"], count_key, sink_size)

    def one(label, model, nodes, size=()):
        return _Role(label, model, nodes, 1, "the circuit has", size)

    def drawn(width_key, length_key=None, values=params):
        return ("drawn", where, values, width_key, length_key or width_key)

    replica = ("npn", params["replica_nx"], f"{where}.replica_nx is")
    single = ("npn", 1, "the circuit has")
    roles = [
        # mirror
        one("mirror", "bias_mirror", ["IREF", "IOUT", "VSS"]),
        mos("PMOS diode", "sg13_hv_pmos", ["IOUT", "IOUT", "VCC", "VCC"], "pmos_diode_units",
            ("mos", where, params, "pmos_unit")),
        mos("PMOS replica feed", "sg13_hv_pmos", ["RC", "IOUT", "VCC", "VCC"], "pmos_replica_units",
            ("mos", where, params, "pmos_unit")),

        # VBB replica and follower
        one("replica Q2R", "npn13G2", ["RC", "CASTOP", "RM", "VSS"], replica),
        one("replica Q1R", "npn13G2", ["RM", "RB", "RE", "VSS"], replica),
        one("replica Re", "rppd", ["RE", "VSS", "VSS"], drawn("replica_re_width_um", "replica_re_length_um")),
        one("base resistor", "rppd", ["VBB", "RB", "VSS"],
            drawn("base_resistor_width_um", "base_resistor_length_um")),
        one("follower QF", "npn13G2", ["VCC", "RC", "VBB", "VSS"],
            ("npn", params["follower_nx"], f"{where}.follower_nx is")),
        sink("follower", "VBB", "follower_units"),
        one("replica collector cap", "cap_cmim", ["RC", "VSS"], drawn("replica_cap_width_um")),
        one("VBB cap", "cap_cmim", ["VBB", "VSS"], drawn("vbb_cap_width_um")),

        # CAS reference
        one("reference QM", "npn13G2", ["VCC", "MB", "ME", "VSS"], single),
        one("reference top resistor", "rppd", ["VCC", "MB", "VSS"],
            drawn("reference_top_width_um", "reference_top_length_um")),
        one("reference bottom resistor", "rppd", ["MB", "ME", "VSS"],
            drawn("reference_bottom_width_um", "reference_bottom_length_um")),
        sink("reference", "ME", "reference_units"),

        # CAS amplifier
        mos("pair M1", "sg13_hv_nmos", ["D1", "CASTOP", "TAIL", "VSS"], "pair_units", ("mos", where, params, "pair")),
        mos("pair M2", "sg13_hv_nmos", ["G", "MB", "TAIL", "VSS"], "pair_units", ("mos", where, params, "pair")),
        sink("tail", "TAIL", "tail_units"),
        mos("load diode P3", "sg13_hv_pmos", ["D1", "D1", "VCC", "VCC"], "load_units", ("mos", where, params, "load")),
        mos("load P4", "sg13_hv_pmos", ["G", "D1", "VCC", "VCC"], "load_units", ("mos", where, params, "load")),
        mos("pass P5", "sg13_hv_pmos", ["CASTOP", "G", "VCC", "VCC"], "pass_units", ("mos", where, params, "pass")),
        one("Miller cap", "cap_cmim", ["CASTOP", "G"], drawn("miller_cap_width_um")),

        # divider
        sink("divider", "CAS1", "divider_units"),
    ]

    # divider_lengths_um starts at the bottom, CAS2 to CAS1, and ends with CASTOP to the last tap
    cells = params["cells"]
    for index, length in enumerate(params["divider_lengths_um"]):
        upper = f"CAS{index + 2}" if index + 1 < cells else "CASTOP"
        lower = f"CAS{index + 1}"
        key = f"divider_lengths_um[{index}]"
        values = {"divider_width_um": params["divider_width_um"], key: length}
        roles.append(one(f"divider {upper} to {lower}", "rsil", [upper, lower, "VSS"],
                         drawn("divider_width_um", key, values)))
    return roles


def _role_size(device, role):
    kind, *size = role.size or (None,)
    found = []
    if kind == "mos":
        section, values, prefix = size
        found += _size(device, values, section, f"{prefix}_width_um", f"{prefix}_length_um")
        fingers, expected = device.params.get("ng"), values[f"{prefix}_fingers"]
        if fingers != expected:
            shown = "missing" if fingers is None else f"{fingers:g}"
            found.append(f"{device.name} (line {device.line}) ng is {shown}, {section}.{prefix}_fingers is {expected}")
    elif kind == "npn":
        expected, source = size
        nx = device.params.get("Nx")
        if nx != expected:
            shown = "missing" if nx is None else f"{nx:g}"
            found.append(f"{role.label} ({device.name}, line {device.line}) Nx is {shown}, {source} {expected}")
    elif kind == "drawn":
        section, values, width_key, length_key = size
        found += _size(device, values, section, width_key, length_key)
        if device.params.get("b", 0) != 0:
            found.append(f"{device.name} (line {device.line}) is bent (b = {device.params['b']:g})")
    return found


def _match_roles(cell, roles):
    """Every device of a cell to its role by model and nodes, then each role's size and count."""
    mismatches = []
    by_nodes = {(role.model.lower(), tuple(role.nodes)): role for role in roles}
    found = {role.label: [] for role in roles}
    for device in cell.devices:
        role = by_nodes.get((device.model.lower(), tuple(device.nodes)))
        if role is None:
            mismatches.append(f"{device.name} (line {device.line}) is a {device.model} on "
                              f"{' '.join(device.nodes)}, which is no {cell.name} device")
            continue
        found[role.label].append(device)
        mismatches += _role_size(device, role)

    for role in roles:
        count = _count(found[role.label])
        if count != role.count:
            noun = "units" if role.size[:1] == ("mos",) else "devices"
            mismatches.append(f"{role.label}: {count} {noun} found, {role.source} {role.count}")
    return mismatches


def check_bias_generator(netlist_path, design_path):
    """Differences between the bias_generator netlist and [bias_generator] of the design file."""
    params = parameters.bias_generator(parameters.load(design_path))
    cell = read_subcircuit(netlist_path, "bias_generator")
    taps = [f"CAS{index + 1}" for index in range(params["cells"])]
    mismatches = _ports(cell, ["IREF", "VCC", "VBB"] + taps + ["VSS"])

    mismatches += _match_roles(cell, _bias_generator_roles(params))
    mismatches += check_bias_mirror(netlist_path, design_path)
    return mismatches


def _driver40_core_roles(params):
    """Every driver40_core instance by model and nodes, with its count and the source of its size."""
    where = "driver40_core"
    cells = params["cells"]
    fingers = params["termination"]["fingers"]

    def drawn(width_key, length_key=None):
        return ("drawn", where, params, width_key, length_key or width_key)

    def one(label, model, nodes, size=()):
        return _Role(label, model, nodes, 1, "the circuit has", size)

    def caps(label, nodes, count_key, side_key):
        return _Role(label, "cap_cmim", nodes, params[count_key], f"{where}.{count_key} is", drawn(side_key))

    # one gain cell on each tap of the lines
    roles = [_Role(f"gain cell on tap {index}", "gain_cell", [f"IN{index}", f"OUT{index}", f"CAS{index}", "VSS"],
                   1, f"driver.cells is {cells}, so the circuit has") for index in range(1, cells + 1)]
    roles += [
        one("termination", "termination", [f"T{index}" for index in range(1, fingers + 1)] + ["VTERM", "VSS"]),
        one("bias generator", "bias_generator",
            ["IREF", "VCC", "VBB"] + [f"CAS{index}" for index in range(1, cells + 1)] + ["VSS"]),

        # input line end and VBB
        one("input termination", "rppd", ["INEND", "VBB", "VSS"],
            drawn("input_termination_width_um", "input_termination_length_um")),
        one("VBB load", "rppd", ["VBB", "VSS", "VSS"], drawn("vbb_load_width_um", "vbb_load_length_um")),
        one("VBB damping", "rppd", ["VBB", "VBD", "VSS"], drawn("vbb_damping_width_um", "vbb_damping_length_um")),
        caps("VBB caps", ["VBD", "VSS"], "vbb_caps", "vbb_cap_side_um"),

        # VTERM, two levels in series
        caps("VTERM upper caps", ["VTERM", "VTM"], "vterm_caps", "vterm_cap_side_um"),
        one("VTERM damping", "rppd", ["VTM", "VTB", "VSS"],
            drawn("vterm_damping_width_um", "vterm_damping_length_um")),
        caps("VTERM lower caps", ["VTB", "VSS"], "vterm_caps", "vterm_cap_side_um"),
        one("VTERM upper bleeder", "rppd", ["VTERM", "VTM", "VSS"],
            drawn("vterm_bleeder_width_um", "vterm_bleeder_length_um")),
        one("VTERM lower bleeder", "rppd", ["VTB", "VSS", "VSS"],
            drawn("vterm_bleeder_width_um", "vterm_bleeder_length_um")),
    ]
    return roles


def check_driver40_core(netlist_path, design_path):
    """Differences between the driver40_core netlist and [driver40_core] of the design file."""
    params = parameters.driver40_core(parameters.load(design_path))
    cell = read_subcircuit(netlist_path, "driver40_core")
    cells = range(1, params["cells"] + 1)
    ports = ([f"IN{index}" for index in cells] + [f"OUT{index}" for index in cells]
             + [f"T{index}" for index in range(1, params["termination"]["fingers"] + 1)]
             + ["INEND", "VCC", "VTERM", "IREF", "VSS"])
    mismatches = _ports(cell, ports)
    mismatches += _match_roles(cell, _driver40_core_roles(params))

    # the placed cells, so that a netlist without their subcircuits fails
    for check in (check_gain_cell, check_termination, check_bias_generator):
        mismatches += check(netlist_path, design_path)
    return mismatches
