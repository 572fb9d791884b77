"""Rows of thick-oxide MOS units from Magic's own generator, strapped to Metal3 tracks."""

from dataclasses import dataclass, field

from .tcl import Rect

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# the kit's device limits (SG13_dev PCell parameters), per finger
LIMITS = {
    NMOS: {"length": (0.45, 10.0), "finger_width": (0.30, 10.0), "fingers": (1, 100)},
    PMOS: {"length": (0.40, 10.0), "finger_width": (0.30, 10.0), "fingers": (1, 100)},
}
SIZE_STEP = 0.01          # the generator centres each finger, so half of every size must be on the 5 nm grid

# Magic generator geometry (sg13g2 ruleset, one contact column)
GATE_TO_CONTACT = 0.19    # gate edge to source or drain contact centre
CONTACT_HALF = 0.08
DIFF_SURROUND = 0.07
POLY_END = 0.18           # poly beyond the diffusion on the side without a contact
POLY_CONTACT_TOP = 0.37   # poly contact's poly beyond the diffusion
GATE_PAD_INSET = 0.02     # poly contact Metal1 stops this far inside the gate's length
ORIGIN_ABOVE_GATE = 0.095  # the generator centres its bounding box, not the gate

# straps
STRIP_HALF = 0.15         # Metal1 and Metal2 over each source or drain contact column
VIA_TILE = 0.3            # least Via1 or Via2 tile that Magic fills with a cut
GATE_BAR_LOW = 0.14       # gate bar, above the diffusion
GATE_BAR_HIGH = 0.46
STUB_HALF = 0.15
UNIT_GAP = 0.6            # diffusion to diffusion between units
TRACK_WIDTH = 0.8
TRACK_SPACE = 0.5
TRACK_GAP = 0.5           # row to its nearest track
LINK_WIDTH = 0.5
LINK_SPACE = 0.6

# PMOS well
NTAP_WIDTH = 1.0
NTAP_GAP = 0.6            # lowest track to the ntap strip
WELL_ENCLOSURE = 0.7      # NWell beyond any diffusion; the hv PMOS needs 0.62


@dataclass(frozen=True)
class Unit:
    gate: str
    drain: str
    source: str


@dataclass
class Row:
    device: str
    units: list
    devices: list                               # one Rect per unit: diffusion and poly
    above: dict                                 # gate tracks on Metal3, by net
    below: dict                                 # source and drain tracks on Metal3, by net
    extent: Rect
    well: Rect = None
    ntap: Rect = None
    instances: list = field(default_factory=list)

    def track(self, net):
        """The net's source and drain track, or its gate track when it has none."""
        if net in self.below:
            return self.below[net]
        if net in self.above:
            return self.above[net]
        raise KeyError(f"no track for net {net}")


def check_size(device, width, length, fingers):
    """Refuses a unit the kit or the generator cannot draw; returns the finger width."""
    if device not in LIMITS:
        raise ValueError(f"device {device!r} is not one of {', '.join(LIMITS)}")
    limits = LIMITS[device]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or \
            not limits["fingers"][0] <= fingers <= limits["fingers"][1]:
        raise ValueError(f"{device} fingers = {fingers!r}, allowed {limits['fingers'][0]} to {limits['fingers'][1]}")
    finger_width = width / fingers
    for name, value in (("length", length), ("finger_width", finger_width)):
        low, high = limits[name]
        if not low - 1e-9 <= value <= high + 1e-9:
            raise ValueError(f"{device} {name} = {value:g} um, allowed {low:g} to {high:g} um")
        if abs(value / SIZE_STEP - round(value / SIZE_STEP)) > 1e-6:
            raise ValueError(f"{device} {name} = {value:g} um is not a multiple of {SIZE_STEP:g} um")
    return round(finger_width / SIZE_STEP) * SIZE_STEP


def finger_pitch(length):
    return length + 2 * GATE_TO_CONTACT


def unit_width(length, fingers):
    """Diffusion width of one unit along the row."""
    return fingers * finger_pitch(length) + 2 * (CONTACT_HALF + DIFF_SURROUND)


def strip_offsets(length, fingers):
    """Contact columns from the unit's left diffusion edge; even ones are sources, odd ones drains."""
    edge = CONTACT_HALF + DIFF_SURROUND
    return [edge + index * finger_pitch(length) for index in range(fingers + 1)]


def _ordered(nets, order):
    first = [net for net in order if net in nets]
    rest = [net for net in dict.fromkeys(nets) if net not in first]
    return first + rest


def draw_row(script, device, units, width, length, fingers, x=0.0, y=0.0, name="M", well_net=None,
             order=()):
    """Place units left to right from x, gates centred on y; returns the Row.

    width is one unit's total width over its fingers, in um. Every unit is one generator cell
    with its gate contacts on top. Contact columns alternate source and drain from the left,
    and each runs down on Metal2 to its net's Metal3 track below the row. Gates run up to
    tracks above the row. A net with tracks on both sides (a diode) is joined at the left
    end. A PMOS row gets an NWell and an ntap strip under its lowest track, tied to well_net.
    order lists nets to put on the tracks nearest the row. The rest follow in the order the
    units first use them.
    """
    check_size(device, width, length, fingers)
    if not units:
        raise ValueError("a row needs at least one unit")
    if (device == PMOS) != (well_net is not None):
        raise ValueError("a PMOS row needs a well net, and an NMOS row takes none")
    finger_width = width / fingers
    half = finger_width / 2
    pitch = finger_pitch(length)
    span = unit_width(length, fingers)
    offsets = strip_offsets(length, fingers)

    gate_nets = _ordered([unit.gate for unit in units], order)
    strip_nets = [net for unit in units for net in (unit.source, unit.drain)]
    if well_net is not None:
        strip_nets.append(well_net)
    strip_nets = _ordered(strip_nets, order)

    # tracks, nearest the row first
    right = x + len(units) * span + (len(units) - 1) * UNIT_GAP
    linked = [net for net in gate_nets if net in strip_nets]
    left = x - (LINK_SPACE + LINK_WIDTH) * len(linked)
    track_right = right + (LINK_SPACE + LINK_WIDTH if well_net is not None else 0.0)
    above, below = {}, {}
    for index, net in enumerate(gate_nets):
        low = y + half + GATE_BAR_HIGH + TRACK_GAP + index * (TRACK_WIDTH + TRACK_SPACE)
        above[net] = Rect(left, low, track_right, low + TRACK_WIDTH)
    for index, net in enumerate(strip_nets):
        high = y - half - POLY_END - TRACK_GAP - index * (TRACK_WIDTH + TRACK_SPACE)
        below[net] = Rect(left, high - TRACK_WIDTH, track_right, high)
    for track in list(above.values()) + list(below.values()):
        script.paint("metal3", track)

    row = Row(device, list(units), [], above, below, Rect(left, 0, right, 0))
    for position, unit in enumerate(units):
        unit_x = x + position * (span + UNIT_GAP)
        instance = f"{name}{position + 1}"
        centre = unit_x + span / 2
        script.gencell(device, instance, centre, y + ORIGIN_ABOVE_GATE,
                       w=f"{finger_width:.3f}", l=f"{length:.3f}", nf=fingers, m=1,
                       guard=0, topc=1, botc=0, viasrc=0, viadrn=0, viagate=0,
                       conn_gates=0, gate_ring=0, doports=0, diffcov=100, polycov=100)
        row.instances.append(instance)
        row.devices.append(Rect(unit_x, y - half - POLY_END, unit_x + span, y + half + POLY_CONTACT_TOP))

        # sources and drains down to their tracks
        for index, offset in enumerate(offsets):
            net = unit.source if index % 2 == 0 else unit.drain
            strip_x = unit_x + offset
            # A narrow finger's contact column is too short for a Via1 cut, so the strip
            # runs on below the diffusion, over the poly, until one fits.
            top = y + half - DIFF_SURROUND
            strip = Rect(strip_x - STRIP_HALF, min(y - half + DIFF_SURROUND, top - VIA_TILE), strip_x + STRIP_HALF, top)
            track = below[net]
            script.paint("metal1", strip)
            script.paint("via1", strip)
            script.paint("metal2", Rect(strip.x0, track.y0, strip.x1, strip.y1))
            script.paint("via2", Rect(strip.x0, track.y0, strip.x1, track.y1))

        # gate bar over the poly contacts, stubs up to the gate track
        first = unit_x + offsets[0] + pitch / 2
        last = unit_x + offsets[-1] - pitch / 2
        bar = Rect(first - length / 2 + GATE_PAD_INSET, y + half + GATE_BAR_LOW,
                   last + length / 2 - GATE_PAD_INSET, y + half + GATE_BAR_HIGH)
        script.paint("metal1", bar)
        track = above[unit.gate]
        for index in range(fingers):
            finger_x = first + index * pitch
            stub = Rect(finger_x - STUB_HALF, bar.y0, finger_x + STUB_HALF, track.y1)
            script.paint("via1", Rect(stub.x0, bar.y0, stub.x1, bar.y1))
            script.paint("metal2", stub)
            script.paint("via2", Rect(stub.x0, track.y0, stub.x1, track.y1))

    # diodes: both tracks of a net joined at the left end
    for index, net in enumerate(linked):
        link_x = x - LINK_SPACE - index * (LINK_SPACE + LINK_WIDTH)
        top, bottom = above[net], below[net]
        script.paint("metal2", Rect(link_x - LINK_WIDTH, bottom.y0, link_x, top.y1))
        script.paint("via2", Rect(link_x - LINK_WIDTH, bottom.y0, link_x, bottom.y1))
        script.paint("via2", Rect(link_x - LINK_WIDTH, top.y0, link_x, top.y1))

    extent = row.devices[0]
    for rect in row.devices[1:] + list(above.values()) + list(below.values()):
        extent = extent.union(rect)

    if well_net is not None:
        lowest = min(track.y0 for track in below.values())
        ntap = Rect(x, lowest - NTAP_GAP - NTAP_WIDTH, right, lowest - NTAP_GAP)
        script.paint("hvnsd", ntap)
        script.paint("hvnsc", ntap.grow(-0.1))

        # tie at the right end, Metal1 beyond the ntap so Via1 does not sit on its contacts
        tie_x = right + LINK_SPACE
        track = below[well_net]
        script.paint("metal1", Rect(ntap.x1 - 0.5, ntap.y0 + 0.1, tie_x + LINK_WIDTH, ntap.y1 - 0.1))
        script.paint("via1", Rect(tie_x, ntap.y0 + 0.1, tie_x + LINK_WIDTH, ntap.y1 - 0.1))
        script.paint("metal2", Rect(tie_x, ntap.y0 + 0.1, tie_x + LINK_WIDTH, track.y1))
        script.paint("via2", Rect(tie_x, track.y0, tie_x + LINK_WIDTH, track.y1))

        diffusion = row.devices[0].union(row.devices[-1]).union(ntap)
        well = diffusion.grow(WELL_ENCLOSURE)
        script.paint("nwell", well)
        row.well, row.ntap = well, ntap
        extent = extent.union(well).union(Rect(tie_x, ntap.y0, tie_x + LINK_WIDTH, ntap.y1))
    row.extent = extent
    return row


# guard ring around a row
TIE_WIDTH = 0.8
TIE_GAP = 0.6
RING_MARGIN = 0.5
RING_OVERLAP = 0.5        # Metal1 reaches into the ring's contact row


def ring_inner(row, margin=RING_MARGIN):
    """Inner edge of a guard ring around the row, with room at both ends for tie_to_ring."""
    room = TIE_GAP + TIE_WIDTH + margin
    return Rect(row.extent.x0 - room, row.extent.y0 - margin, row.extent.x1 + room, row.extent.y1 + margin)


def tie_to_ring(script, row, net, inner):
    """Join every track of net to the ring's Metal1 at both ends of the row."""
    tracks = [tracks[net] for tracks in (row.above, row.below) if net in tracks]
    if not tracks:
        raise KeyError(f"no track for net {net}")
    left = row.extent.x0 - TIE_GAP - TIE_WIDTH
    right = row.extent.x1 + TIE_GAP + TIE_WIDTH
    if inner.x0 > left or inner.x1 < right:
        raise ValueError(f"ring {inner} leaves no room for the ties of {net}")
    for track in tracks:
        script.paint("metal3", Rect(left, track.y0, right, track.y1))
        for x0, x1, reach in ((left, left + TIE_WIDTH, Rect(inner.x0 - RING_OVERLAP, track.y0, left, track.y1)),
                              (right - TIE_WIDTH, right, Rect(right, track.y0, inner.x1 + RING_OVERLAP, track.y1))):
            script.stack(Rect(x0, track.y0, x1, track.y1), 2)
            script.paint("metal1", reach)
