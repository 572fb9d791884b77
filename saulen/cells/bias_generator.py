"""Bias generator: PMOS and NMOS mirrors, VBB replica and follower, CAS reference, amplifier and divider."""

from dataclasses import dataclass

from .. import design, devices, gds, mos
from ..tcl import Rect, Script, snap
from . import bias_mirror, guard_ring

# Sense wires: the CAS amplifier's inputs, the reference's supply and the replica's base resistor meet
# their nets at one point each (the string's top, the VCC pad, the VBB pad), so no load current flows
# along them.
CASTOP_SENSE = "CASTOP_SENSE"
VCC_SENSE = "VCC_SENSE"
VBB_SENSE = "VBB_SENSE"

# trunks, left to right; VCC first, so its plates can run on Metal4 up to its trunk
TRUNK_ORDER = ("VCC", VCC_SENSE, "IOUT", "TAIL", "IREF", "D1", "G", "ME", "MB", "RB", "RC", "VBB", VBB_SENSE,
               "CAS1", CASTOP_SENSE, "CASTOP")
TRUNK_WIDTH = {"VCC": 5.0, "VBB": 5.0}
TRUNK_DEFAULT_WIDTH = 2.0
TRUNK_SPACE = 1.0
CHANNEL_GAP = 1.5
LANDING = 3.0
VCC_PLATE = 9.8            # VCC's Metal4 over each band it feeds, short of the wide-line spacing rule

# npn and resistor bands
TRACK = 1.0
TRACK_SPACE = 0.5
TRACK_GAP = 0.5
NPN_RING_MARGIN = 0.8
RUNG_GAP = 0.8             # the row's lowest pSD to the rung under it
ESCAPE_GAP = 0.6           # npn pSD to its base and collector drops
DROP = 1.0
COLLECTOR_PLATE = 1.8      # Metal1 over the collector bar; the collector current runs along it
BASE_PLATE = 1.0
NPN_GAP = 1.0
NPN_EDGE = 0.8
NPNS = (                   # instance, collector, base, emitter
    ("Q1R", "RM", "RB", "RE"),
    ("Q2R", "RC", CASTOP_SENSE, "RM"),
    ("QF", "VCC", "RC", "VBB"),
    ("QM", "VCC", "MB", "ME"),
)
REPLICAS = ("Q1R", "Q2R")
NPN_TRACKS = ("RM", "RC", "VCC", "RB", CASTOP_SENSE, "VBB", "MB", "ME")
# The follower's 3.4 mA runs from QF to the VBB pad inside the replica's loop, and every ohm there
# lifts RC and takes headroom from the replica's PMOS source at the slow-hot corners.
NPN_TRACK_WIDTH = {"VBB": 3.0}
REPLICA_GAP = 1.1          # Q1R's pSD to its emitter resistor's, as in the gain cell
VIA_CLEAR = 0.6            # our Via1 this far past the body's end, clear of the head's own cuts
# RA and RBB both drop to one MB track, so the reference current turns there and not through the MB trunk
RESISTORS = (              # instance, size keys, bottom net, top net
    ("RB", "base_resistor", "RB", VBB_SENSE),
    ("RA", "reference_top", "MB", VCC_SENSE),
    ("RBB", "reference_bottom", "MB", "ME"),
)
RESISTOR_GAP = 2.0
RESISTOR_EDGE = 1.5
RPPD_PSD_BEYOND = 0.61
RPPD_PSD_SIDE = 0.18
RPPD_HEAD_INSET = 0.07     # head Metal2 inside the body's width
HEAD_REACH = 0.2           # drops reach this far past the body's end, into the head Metal2
LEAST_DROP = 0.5
RING_OVERLAP = 0.5

ROW_WIDTH_MAX = 110.0      # the sinks and the PMOS mirror split into rows no wider than this

# divider column
RSIL_EDGE = 0.2
TAP_HALF = 1.0
PAD = 5.0
PAD_PITCH = 7.5
PAD_GAP = 2.0
COLUMN_GAP = 3.0
STACK = 4.0
SENSE_GAP = 1.0            # force stack to sense stack over the string's top
SENSE_FOOT = 4.0           # VCC sense stack beside the VCC pad, wide enough for a TopVia2

# caps
CAP_OVERHANG = 4.5         # cap Metal5 beyond the ladder's left edge, over the VSS stacks
CAP_GAP = 3.0
STRAP = 3.0

MIRROR_GAP = 1.0
BRIDGE = 2.0
BRIDGES = 3
PAD_BELOW = 3.0            # IREF and VCC pads under the lowest track of the channel

# least spacing per layer (SG13G2 Layout Rules)
SPACE = {"metal1": 0.18, "metal2": 0.21, "metal3": 0.21, "metal4": 0.21, "metal5": 0.21,
         "metal6": 1.64, "metal7": 2.0}


class Wiring:
    """Routing painted under the name of its net, so the generator reads as a net list."""

    def __init__(self, script):
        self.script = script

    def paint(self, net, layer, rect):
        self.script.paint(layer, rect)

    def stack(self, net, rect, top, bottom=0):
        self.script.stack(rect, top, bottom)


@dataclass
class Exit:
    net: str
    rect: Rect


@dataclass
class Band:
    """An opening of the ladder: the room it needs, and how to draw it into a given inner rectangle."""
    name: str
    width: float
    height: float
    draw: object


# unit patterns

def spread(counts):
    """Roles along a row, each spread evenly over the row."""
    slots = [None] * sum(counts.values())
    for role, count in sorted(counts.items(), key=lambda item: (item[1], item[0])):
        free = [index for index, slot in enumerate(slots) if slot is None]
        for step in range(count):
            slots[free[int((step + 0.5) * len(free) / count)]] = role
    return slots


def split(slots, per_row):
    """Slots dealt into as few rows as fit, round robin, so each row keeps the mix."""
    rows = max(1, -(-len(slots) // per_row))
    return [slots[index::rows] for index in range(rows)]


def centroid(first, second, units):
    """first and second alternating in mirrored pairs (A B B A ...)."""
    pattern = []
    for index in range(units):
        pattern += [first, second] if index % 2 == 0 else [second, first]
    return pattern


def units_per_row(size):
    _, length, fingers = size
    span = mos.unit_width(length, fingers)
    return max(1, int((ROW_WIDTH_MAX + mos.UNIT_GAP) / (span + mos.UNIT_GAP)))


def sink_rows(params, per_row):
    counts = {"VBB": params["follower_units"], "ME": params["reference_units"], "TAIL": params["tail_units"],
              "CAS1": params["divider_units"]}
    return [[mos.Unit("IREF", drain, "VSS") for drain in row] for row in split(spread(counts), per_row)]


def pmos_mirror_rows(params, per_row):
    counts = {"IOUT": params["pmos_diode_units"], "RC": params["pmos_replica_units"]}
    return [[mos.Unit("IOUT", drain, "VCC") for drain in row] for row in split(spread(counts), per_row)]


# bands

def row_band(name, device, units, size, well_net=None, order=(), tie_vss=False, rename=None):
    """A band holding one mos row, with the ring room mos.ring_inner gives it.

    rename maps a net of the row to the wire its tracks leave on.
    """
    rename = rename or {}
    dry = mos.draw_row(Script("dry"), device, units, *size, name=name, well_net=well_net, order=order)
    relative = mos.ring_inner(dry)

    def draw(script, wiring, inner):
        x, y = snap(inner.x0 - relative.x0), snap(inner.y0 - relative.y0)
        row = mos.draw_row(script, device, units, *size, x=x, y=y, name=name, well_net=well_net, order=order)
        if tie_vss:
            mos.tie_to_ring(script, row, "VSS", inner)
        exits = []
        for tracks in (row.above, row.below):
            for net, track in tracks.items():
                net = rename.get(net, net)
                if net != "VSS":
                    exits.append(Exit(net, track))
        return exits, guard_ring.clearance(row.devices, inner)

    return Band(name, relative.width, relative.height, draw)


def mos_bands(params):
    mirror = params["mirror"]
    sink = (mirror["unit_width_um"], mirror["unit_length_um"], mirror["unit_fingers"])
    pmos = tuple(params[f"pmos_unit_{key}"] for key in ("width_um", "length_um", "fingers"))
    pair = tuple(params[f"pair_{key}"] for key in ("width_um", "length_um", "fingers"))
    load = tuple(params[f"load_{key}"] for key in ("width_um", "length_um", "fingers"))
    passing = tuple(params[f"pass_{key}"] for key in ("width_um", "length_um", "fingers"))

    bands = [row_band(f"MS{index + 1}_", mos.NMOS, units, sink, order=("VSS",), tie_vss=True)
             for index, units in enumerate(sink_rows(params, units_per_row(sink)))]
    bands.append(row_band("MP", mos.NMOS, centroid(mos.Unit("CASTOP", "D1", "TAIL"), mos.Unit("MB", "G", "TAIL"),
                                                   params["pair_units"]), pair, order=("TAIL",),
                          rename={"CASTOP": CASTOP_SENSE}))
    bands.append(row_band("PL", mos.PMOS, centroid(mos.Unit("D1", "D1", "VCC"), mos.Unit("D1", "G", "VCC"),
                                                   params["load_units"]), load, well_net="VCC", order=("VCC",)))
    bands.append(row_band("PP", mos.PMOS, [mos.Unit("G", "CASTOP", "VCC")] * params["pass_units"], passing,
                          well_net="VCC", order=("VCC",)))
    bands += [row_band(f"PM{index + 1}_", mos.PMOS, units, pmos, well_net="VCC", order=("VCC",))
              for index, units in enumerate(pmos_mirror_rows(params, units_per_row(pmos)))]
    return bands


def npn_band(npns, params, ring_width):
    """The npn13G2 in a row, the replica's emitter resistor right under Q1R, every other pin dropped on
    Metal2 to its own track below the row.

    npns maps each instance of NPNS to its cell name and npn_geometry. A ptap rung between the row and
    its tracks keeps the ring close under every npn13G2.
    """
    centres, cursor = {}, NPN_EDGE
    for name, *_ in NPNS:
        extent = npns[name][1]["extent"]
        centres[name] = snap(cursor - (extent.x0 - ESCAPE_GAP - DROP))
        cursor = centres[name] + extent.x1 + ESCAPE_GAP + DROP + NPN_GAP
    resistor_width, resistor_length = params["replica_re_width_um"], params["replica_re_length_um"]
    resistor_y = snap(npns["Q1R"][1]["extent"].y0 - REPLICA_GAP - RPPD_PSD_BEYOND - resistor_length / 2)
    bottom = min(min(geometry["extent"].y0 for _, geometry in npns.values()),
                 resistor_y - resistor_length / 2 - RPPD_PSD_BEYOND)
    top = max(geometry["extent"].y1 for _, geometry in npns.values()) + NPN_RING_MARGIN
    rung = bottom - RUNG_GAP
    below_rung = rung - ring_width
    tracks, depth = {}, 0.0
    for net in NPN_TRACKS:
        tracks[net] = depth
        depth += NPN_TRACK_WIDTH.get(net, TRACK) + TRACK_SPACE
    lowest = below_rung - TRACK_GAP - depth + TRACK_SPACE
    width = cursor - NPN_GAP + NPN_EDGE
    height = top - (lowest - TRACK_GAP)

    def draw(script, wiring, inner):
        origin_y = snap(inner.y1 - top)

        opening = Rect(inner.x0, snap(origin_y + rung), inner.x1, inner.y1)
        guard_ring.draw(script, opening, ring_width)

        def track_y(net):
            high = origin_y + below_rung - TRACK_GAP - tracks[net]
            return high - NPN_TRACK_WIDTH.get(net, TRACK), high

        drops = {net: [] for net in NPN_TRACKS}
        bodies = []
        for name, collector_net, base_net, emitter_net in NPNS:
            cell, geometry = npns[name]
            emitter, base, collector = geometry["E"], geometry["B"], geometry["C"]
            left = geometry["extent"].x0 - ESCAPE_GAP - DROP
            right = geometry["extent"].x1 + ESCAPE_GAP + DROP
            x = inner.x0 + centres[name]
            script.place(cell, name, x, origin_y)
            bodies.append(geometry["extent"].shift(x, origin_y))

            if emitter_net == "RE":
                replica_resistor(script, wiring, geometry, x, origin_y, resistor_y, resistor_width,
                                 resistor_length, inner)
            else:
                # emitter straight down on Metal2
                low, _ = track_y(emitter_net)
                drop = Rect(x + emitter.x0, low, x + emitter.x1, origin_y + (emitter.y0 + emitter.y1) / 2)
                wiring.paint(emitter_net, "metal2", drop)
                drops[emitter_net].append(drop)

            # base plate under the bar, out to the left
            plate = Rect(x + left, origin_y + base.y1 - BASE_PLATE, x + base.x1, origin_y + base.y1)
            wiring.paint(base_net, "metal1", plate)
            low, _ = track_y(base_net)
            drop = Rect(x + left, low, x + left + DROP, plate.y1)
            script.paint("via1", Rect(drop.x0, plate.y0, drop.x1, plate.y1))
            wiring.paint(base_net, "metal2", drop)
            drops[base_net].append(drop)

            # collector plate over the bar, out to the right
            plate = Rect(x + collector.x0, origin_y + collector.y0, x + right,
                         origin_y + collector.y0 + COLLECTOR_PLATE)
            wiring.paint(collector_net, "metal1", plate)
            low, _ = track_y(collector_net)
            drop = Rect(x + right - DROP, low, x + right, plate.y1)
            script.paint("via1", Rect(drop.x0, plate.y0, drop.x1, plate.y1))
            wiring.paint(collector_net, "metal2", drop)
            drops[collector_net].append(drop)

        exits = []
        for net in NPN_TRACKS:
            low, high = track_y(net)
            track = Rect(min(drop.x0 for drop in drops[net]), low, max(drop.x1 for drop in drops[net]), high)
            wiring.paint(net, "metal3", track)
            for drop in drops[net]:
                script.paint("via2", Rect(drop.x0, low, drop.x1, high))
            if net != "RM":
                exits.append(Exit(net, track))
        return exits, guard_ring.clearance(bodies, opening)

    return Band("npn", width, height, draw)


def replica_resistor(script, wiring, geometry, x, y, centre_y, width, length, inner):
    """RR under Q1R: the emitter on a short Metal2 plate to its top head, its bottom head wide to the ring."""
    emitter, base, extent = geometry["E"], geometry["B"], geometry["extent"]
    middle = x + (emitter.x0 + emitter.x1) / 2
    body = Rect(middle - width / 2, y + centre_y - length / 2, middle + width / 2, y + centre_y + length / 2)
    script.gencell("rppd", "RR", middle, y + centre_y, w=width, l=length, m=1, nx=1, bar=0, guard=0)
    script.regions.update(replica=extent.shift(x, y), replica_resistor=body)

    # emitter plate down to the top head
    wiring.paint("RE", "metal2", Rect(x + emitter.x0, body.y1 + HEAD_REACH, x + emitter.x1,
                                      y + (emitter.y0 + emitter.y1) / 2))

    # The head's own four Via1 cuts would carry the whole 1.25 mA, so a joint as wide as Q1R takes the
    # plate down to the head's Metal1 through cuts of its own.
    joint = Rect(x + extent.x0, body.y1 + HEAD_REACH, x + extent.x1, y + base.y1 - BASE_PLATE - SPACE["metal1"] - 0.05)
    wiring.paint("RE", "metal1", joint)
    wiring.paint("RE", "metal2", joint)
    script.paint("via1", Rect(joint.x0 + 0.1, body.y1 + VIA_CLEAR, joint.x1 - 0.1, joint.y1 - 0.1))

    # bottom head across to the ring's corner
    wiring.paint("VSS", "metal1", Rect(inner.x0 - RING_OVERLAP, inner.y0 - RING_OVERLAP, body.x1 - 0.1,
                                       body.y0 - HEAD_REACH))


def resistor_band(params):
    """The rppd standing side by side, bottom heads dropped to tracks below, top heads raised to tracks above."""
    sizes = [(params[f"{key}_width_um"], params[f"{key}_length_um"]) for _, key, _, _ in RESISTORS]
    below = list(dict.fromkeys(bottom for _, _, bottom, _ in RESISTORS))
    above = list(dict.fromkeys(top for _, _, _, top in RESISTORS))
    tallest = max(length for _, length in sizes) + 2 * RPPD_PSD_BEYOND
    body_bottom = TRACK_GAP + len(below) * (TRACK + TRACK_SPACE) - TRACK_SPACE + TRACK_GAP + RPPD_PSD_BEYOND
    above_low = body_bottom - RPPD_PSD_BEYOND + tallest + TRACK_GAP
    height = above_low + len(above) * (TRACK + TRACK_SPACE) - TRACK_SPACE + TRACK_GAP
    centres, x = [], RESISTOR_EDGE
    for resistor_width, _ in sizes:
        half = resistor_width / 2 + RPPD_PSD_SIDE
        centres.append(snap(x + half))
        x += 2 * half + RESISTOR_GAP
    width = x - RESISTOR_GAP + RESISTOR_EDGE

    def draw(script, wiring, inner):
        tracks = {}
        for index, net in enumerate(below):
            low = inner.y0 + TRACK_GAP + (len(below) - 1 - index) * (TRACK + TRACK_SPACE)
            tracks[("below", net)] = (low, low + TRACK)
        for index, net in enumerate(above):
            low = inner.y0 + above_low + index * (TRACK + TRACK_SPACE)
            tracks[("above", net)] = (low, low + TRACK)
        drops = {key: [] for key in tracks}

        base = snap(inner.y0 + body_bottom)
        for (name, _, bottom, top), (resistor_width, length), centre in zip(RESISTORS, sizes, centres):
            x = inner.x0 + centre
            script.gencell("rppd", name, x, base + length / 2, w=resistor_width, l=length, m=1, nx=1, bar=0,
                           guard=0)
            half = max(resistor_width / 2 - RPPD_HEAD_INSET, LEAST_DROP / 2)
            low, _ = tracks[("below", bottom)]
            drop = Rect(x - half, low, x + half, base - HEAD_REACH)
            wiring.paint(bottom, "metal2", drop)
            drops[("below", bottom)].append(drop)
            _, high = tracks[("above", top)]
            rise = Rect(x - half, base + length + HEAD_REACH, x + half, high)
            wiring.paint(top, "metal2", rise)
            drops[("above", top)].append(rise)

        exits = []
        for (side, net), (low, high) in tracks.items():
            track = Rect(min(drop.x0 for drop in drops[(side, net)]), low, max(drop.x1 for drop in drops[(side, net)]),
                         high)
            wiring.paint(net, "metal3", track)
            for drop in drops[(side, net)]:
                script.paint("via2", Rect(drop.x0, low, drop.x1, high))
            exits.append(Exit(net, track))
        return exits, 0.0

    return Band("resistors", width, height, draw)


# the parts beside the ladder

def trunk_positions(x0):
    positions, x = {}, x0
    for net in TRUNK_ORDER:
        trunk_width = TRUNK_WIDTH.get(net, TRUNK_DEFAULT_WIDTH)
        if net == VCC_SENSE:
            # its foot keeps TopMetal1's spacing from the VCC pad
            pad_right = sum(positions["VCC"]) / 2 + PAD / 2
            x = snap(pad_right + SPACE["metal6"] + (SENSE_FOOT - trunk_width) / 2)
        positions[net] = (x, x + trunk_width)
        x += trunk_width + TRUNK_SPACE
    return positions


def landing(trunk, y, height=LANDING):
    centre = (trunk[0] + trunk[1]) / 2
    return Rect(centre - LANDING / 2, y, centre + LANDING / 2, y + height)


def divider(script, wiring, params, x0, y0):
    """rsil string from CAS1 up to CASTOP, with a pad at every tap.

    Returns the pads and the stacks the trunks land on. The string's current enters at the top through the
    force stack and leaves at the bottom through the sink stack, so neither passes through a pad or through
    the sense stack, which stands on the top node just above the force stack.
    """
    resistor_width = params["divider_width_um"]
    centre = snap(x0 + RSIL_EDGE + resistor_width / 2)
    node_half = resistor_width / 2 - RPPD_HEAD_INSET
    pad_x = centre + resistor_width / 2 + PAD_GAP
    pads = {"VBB": Rect(pad_x, y0, pad_x + PAD, y0 + PAD)}

    if len(params["divider_lengths_um"]) != params["cells"]:
        raise design.ParameterError("bias_generator.divider_lengths_um", params["divider_lengths_um"],
                                    f"{params['cells']} lengths, one per cell")
    tap = y0 + PAD / 2 + PAD_PITCH
    node_low = tap - TAP_HALF
    sink = Rect(centre - STACK / 2, node_low - STACK, centre + STACK / 2, node_low)
    wiring.stack("CAS1", sink, 4)
    node_low = sink.y0
    for index, length in enumerate(params["divider_lengths_um"]):
        net = f"CAS{index + 1}"
        pads[net] = Rect(pad_x, tap - PAD / 2, pad_x + PAD, tap + PAD / 2)
        bottom = snap(tap + TAP_HALF + 0.5)
        # Metal1 as well as Metal2 over each node, so the current passes head to head without the heads' Via1
        node = Rect(centre - node_half, node_low, centre + node_half, bottom - HEAD_REACH)
        wiring.paint(net, "metal1", node)
        wiring.paint(net, "metal2", node)
        wiring.paint(net, "metal2", Rect(node.x1 - 0.5, tap - TAP_HALF, pad_x + 1.0, tap + TAP_HALF))
        script.gencell("rsil", f"S{index + 1}", centre, bottom + length / 2, w=resistor_width, l=length, m=1,
                       nx=1, bar=0, guard=0)
        top = bottom + length
        node_low = top + HEAD_REACH
        tap = max(tap + PAD_PITCH, top + TAP_HALF + 0.5)

    # force stack down to Metal1, its Via1 (inset 0.1 by Script.stack) clear of the top head's own cuts
    castop = Rect(centre - STACK / 2, top + VIA_CLEAR - 0.1, centre + STACK / 2, top + VIA_CLEAR - 0.1 + STACK)
    sense = castop.shift(0, STACK + SENSE_GAP)
    wiring.paint("CASTOP", "metal1", Rect(centre - node_half, node_low, centre + node_half, castop.y1))
    wiring.paint("CASTOP", "metal2", Rect(centre - node_half, node_low, centre + node_half, sense.y1))
    wiring.stack("CASTOP", castop, 4)
    wiring.stack(CASTOP_SENSE, sense, 4, bottom=2)
    script.paint("via2", sense.grow(-0.1))

    # Magic extracts no wire resistance to an npn13G2 and ties Q2R's base to the net's labelled point, or
    # without a label to a pass device's drain, so the label goes on the bare Metal2 where the sense stack meets
    # CASTOP. A probe of CASTOP reads the same point.
    script.label("CASTOP", "metal2", Rect(centre - STACK / 2, castop.y1 + 0.2, centre + STACK / 2, sense.y0 - 0.2))

    for net, pad in pads.items():
        wiring.stack(net, pad, 6, bottom=4 if net == "VBB" else 1)
    return pads, {"VBB": pads["VBB"], "CAS1": sink, "CASTOP": castop, CASTOP_SENSE: sense}


def build(params, ring, mirror_gds, folder):
    """Returns the Magic script for bias_generator.

    The devices sit in bands stacked above the bias_mirror cell, each band in its own opening of
    one ptap ladder ring. Every band brings its nets out to the right on Metal3 tracks, and one
    Metal4 trunk per net runs up a channel beside the ladder. The CAS amplifier's inputs and the
    reference's VCC have trunks of their own, which meet CASTOP and VCC at one point each. The MIM
    caps lie over the bands, and the rsil divider with the VBB and CAS pads stands right of the
    channel. mirror_gds is the built bias_mirror, and folder takes the PCell devices.
    """
    if not mirror_gds.is_file():
        raise design.ParameterError("bias_mirror layout", str(mirror_gds), "a built GDS (make layouts)")
    width = ring["width_um"]
    drawn = {}

    def pcell(kind, values):
        key = (kind, tuple(sorted(values.items())))
        if key not in drawn:
            drawn[key] = devices.pcell_gds(kind, values, folder)
        return drawn[key]

    npns = {}
    for name, *_ in NPNS:
        # the replica pair runs at the cell's current density, and the reference on one emitter
        nx = params["replica_nx"] if name in REPLICAS else params["follower_nx"] if name == "QF" else 1
        cell, path = pcell("npn13G2", {"Nx": nx})
        npns[name] = (cell, gds.npn_geometry(path))
    caps = []
    for name, key, top, bottom in (("CM", "miller_cap_width_um", "CASTOP", "G"),
                                   ("CV", "vbb_cap_width_um", "VBB", "VSS"),
                                   ("CR", "replica_cap_width_um", "RC", "VSS")):
        side = f"{params[key]}u"
        cap_name, cap_path = pcell("cmim", {"w": side, "l": side})
        caps.append((name, cap_name, gds.mim_geometry(cap_path), top, bottom))
    mirror = bias_mirror.build(params["mirror"], ring).regions

    script = Script("bias_generator")
    script.read_gds(mirror_gds)
    for _, path in drawn.values():
        script.read_gds(path)
    script.begin()
    wiring = Wiring(script)

    # ladder of bands above the mirror
    bands = mos_bands(params) + [npn_band(npns, params, width), resistor_band(params)]
    mirror_ring = mirror["ring"]
    x0 = 0.0
    y = snap(mirror_ring.y1 + MIRROR_GAP + width)
    exits, rings, farthest = [], [], 0.0
    for band in bands:
        # each opening only as wide as its band, so that no device sits far from the ring's right side
        inner = Rect(x0 + width, y, x0 + width + snap(band.width), snap(y + band.height))
        band_exits, clearance = band.draw(script, wiring, inner)
        if clearance > ring["clearance_max_um"]:
            raise design.ParameterError("guard_ring.clearance_max_um", ring["clearance_max_um"],
                                        f"at least {clearance:.2f} um, how far a device of band {band.name} "
                                        f"sits from its ring")
        farthest = max(farthest, clearance)
        exits += band_exits
        outer = guard_ring.draw(script, inner, width)
        script.ring("metal1", outer, width)
        rings.append(outer)
        y = inner.y1 + width
    ladder = rings[0]
    for outer in rings[1:]:
        ladder = ladder.union(outer)

    # mirror below, its ring bridged to the ladder on Metal1
    mirror_x, mirror_y = ladder.x0 - mirror_ring.x0, 0.0
    script.place("bias_mirror", "XMIR", mirror_x, mirror_y)
    mirror_outer = mirror_ring.shift(mirror_x, mirror_y)
    span = min(mirror_outer.x1, ladder.x1) - ladder.x0 - BRIDGE
    for index in range(BRIDGES):
        left = snap(ladder.x0 + span * index / (BRIDGES - 1))
        wiring.paint("VSS", "metal1", Rect(left, mirror_outer.y1 - RING_OVERLAP, left + BRIDGE,
                                           ladder.y0 + RING_OVERLAP))
    for net in ("IREF", "IOUT"):
        track = mirror[net].shift(mirror_x, mirror_y)
        exits.append(Exit(net, track))

    # The replica's 1.25 mA returns along the ladder's left side, so the ring's Metal1 is stacked up to
    # Metal4 there, from the mirror's ring to the top.
    wiring.stack("VSS", Rect(ladder.x0 - CAP_OVERHANG + 0.5, mirror_outer.y0, ladder.x0 + RING_OVERLAP, ladder.y1),
                 3)

    # channel: every exit runs on Metal3 to its trunk
    trunks = trunk_positions(snap(ladder.x1 + CHANNEL_GAP))
    spans = {net: [] for net in TRUNK_ORDER}
    for exit in exits:
        trunk = trunks[exit.net]
        rect = exit.rect
        wiring.paint(exit.net, "metal3", Rect(rect.x1 - 0.1, rect.y0, trunk[1], rect.y1))
        script.paint("via3", Rect(trunk[0], rect.y0, trunk[1], rect.y1))
        spans[exit.net] += [rect.y0, rect.y1]
        if exit.net == "VCC":
            # a Metal4 plate over the row, since the mirror's and the pass devices' currents run along it
            wiring.paint("VCC", "metal4", Rect(rect.x0, rect.y0, trunk[1], rect.y0 + VCC_PLATE))
            script.paint("via3", Rect(rect.x0 + 0.2, rect.y0, rect.x1 - 0.2, rect.y1))

    # caps over the ladder, from its top down
    cap_top = ladder.y1
    for name, cap_name, geometry, top_net, bottom_net in caps:
        metal5 = geometry["Metal5"]
        cap_x = snap(ladder.x0 - CAP_OVERHANG - metal5.x0)
        cap_y = snap(cap_top - metal5.y1)
        script.place(cap_name, name, cap_x, cap_y)
        plate = metal5.shift(cap_x, cap_y)
        top_plate = geometry["TopMetal1"].shift(cap_x, cap_y)

        strap_y = snap(top_plate.y1 - 2 * STRAP)
        pad = landing(trunks[top_net], strap_y, STRAP)
        wiring.paint(top_net, "metal6", Rect(top_plate.x1 - 1.0, strap_y, pad.x1, strap_y + STRAP))
        wiring.stack(top_net, pad, 5, bottom=3)
        spans[top_net] += [pad.y0, pad.y1]
        if bottom_net == "VSS":
            low = max(plate.y0, ladder.y0) + 1.0
            if low + STACK > min(plate.y1, ladder.y1) - 1.0:
                raise design.ParameterError(f"bias_generator.{name}", plate,
                                            "a cap that overlaps the ladder's side by a stack's height")
            wiring.stack("VSS", Rect(ladder.x0 - CAP_OVERHANG + 0.5, low, ladder.x0 + RING_OVERLAP, low + STACK), 4)
        else:
            strap_y = snap(plate.y0 + 2 * STRAP)
            pad = landing(trunks[bottom_net], strap_y, STRAP)
            wiring.paint(bottom_net, "metal5", Rect(plate.x1 - 1.0, strap_y, pad.x1, strap_y + STRAP))
            wiring.stack(bottom_net, pad, 4, bottom=3)
            spans[bottom_net] += [pad.y0, pad.y1]
        cap_top = plate.y0 - CAP_GAP

    # divider, its pads on the right edge, VBB lowest
    column_x = trunks[TRUNK_ORDER[-1]][1] + COLUMN_GAP
    pads, ends = divider(script, wiring, params, column_x, ladder.y0)

    # The replica's base resistor senses VBB under its pad and meets it on TopMetal2 only, so the
    # follower's current through the VBB trunk, and in driver40_core the load's, stays out of it.
    pad = pads["VBB"]
    middle = (pad.x0 + pad.x1) / 2
    top = pad.y0 - SPACE["metal6"]
    foot = Rect(snap(middle - SENSE_FOOT / 2), snap(top - SENSE_FOOT), snap(middle + SENSE_FOOT / 2), snap(top))
    wiring.stack(VBB_SENSE, foot, 5, bottom=4)
    script.paint("via6", foot.grow(-0.8))
    wiring.paint("VBB", "metal7", Rect(pad.x0, foot.y0, pad.x1, pad.y1))
    ends[VBB_SENSE] = foot
    for net, rect in ends.items():
        trunk = trunks[net]
        middle = snap((rect.y0 + rect.y1) / 2)
        strap = Rect(trunk[0], middle - STRAP / 2, rect.x0 + 1.0, middle + STRAP / 2)
        wiring.paint(net, "metal5", strap)
        script.paint("via4", Rect(trunk[0], strap.y0, trunk[1], strap.y1).grow(-0.1))
        spans[net] += [strap.y0, strap.y1]

    # IREF and VCC pads under the channel
    lowest = min(exit.rect.y0 for exit in exits)
    bottom_pads = {}
    for net in ("IREF", "VCC"):
        centre = sum(trunks[net]) / 2
        pad = Rect(snap(centre - PAD / 2), snap(lowest - PAD_BELOW - PAD), snap(centre + PAD / 2),
                   snap(lowest - PAD_BELOW))
        wiring.stack(net, pad, 6, bottom=3)
        spans[net] += [pad.y0, pad.y1]
        bottom_pads[net] = pad

    # the reference's VCC sense meets the VCC pad on TopMetal2 only
    pad = bottom_pads["VCC"]
    centre = sum(trunks[VCC_SENSE]) / 2
    middle = (pad.y0 + pad.y1) / 2
    foot = Rect(snap(centre - SENSE_FOOT / 2), snap(middle - SENSE_FOOT / 2), snap(centre + SENSE_FOOT / 2),
                snap(middle + SENSE_FOOT / 2))
    wiring.stack(VCC_SENSE, foot, 5, bottom=3)
    script.paint("via6", foot.grow(-0.8))
    wiring.paint("VCC", "metal7", Rect(pad.x0, pad.y0, foot.x1, pad.y1))
    spans[VCC_SENSE] += [foot.y0, foot.y1]

    # trunks
    for net, (left, right) in trunks.items():
        if len(spans[net]) < 4:
            raise ValueError(f"bias_generator: trunk {net} has fewer than two connections")
        wiring.paint(net, "metal4", Rect(left, min(spans[net]), right, max(spans[net])))

    script.regions.update(ladder=ladder, rings=rings, mirror=mirror_outer, trunks=trunks, pads=dict(pads),
                          castop=ends["CASTOP"], sense=ends[CASTOP_SENSE], clearance=farthest)
    script.regions["pads"].update(bottom_pads)
    script.regions["vcc_sense_foot"] = foot
    script.regions["vbb_sense_foot"] = ends[VBB_SENSE]

    # ports
    script.label("IREF", "metal7", bottom_pads["IREF"].grow(-1.0), port=1, direction="input")
    script.label("VCC", "metal7", bottom_pads["VCC"].grow(-1.0), port=2)
    script.label("VBB", "metal7", pads["VBB"].grow(-1.0), port=3, direction="output")
    for index in range(params["cells"]):
        net = f"CAS{index + 1}"
        script.label(net, "metal7", pads[net].grow(-1.0), port=4 + index, direction="output")
    script.label("VSS", "metal1", guard_ring.label_rect(rings[0], width), port=4 + params["cells"])
    return script
