"""Magic Tcl for a cell: kit device generators in two rows, routed on straps and tracks."""

from collections import Counter
from dataclasses import dataclass, field

from . import render

GRID = 0.005

# geometry of the kit's generator with gate_ring 1, topc/botc 1, full_metal 0 (um)
PITCH_EXTRA = 0.38      # strip pitch is l + 0.38
GUARD_FROM_STRIP = 0.77  # guard ring centre line beyond the outer strip
GATE_RING_FROM_STRIP = 0.41
HALF_HEIGHT_EXTRA = 0.59  # guard ring centre line above w/2
WELL_BEYOND_GUARD = 0.46

# routing (um)
DEVICE_GAP = 3.0        # between guard ring centre lines, for 1.8 um between wells
GATE_VIA_OUT = 0.45     # gate via centre outside the left guard side
BULK_VIA_OUT = 0.10     # bulk via centre outside the right guard side
STRAP = 0.2
PAD = 0.3
CUT = 0.2
TRACK = 0.3
# The bulk nets carry the supply current along the rows: a 0.3 um Metal3 track left the far end of a 300 um vss
# track 3.7 mV above the pin, which took 7% of the NMOS mirrors' current. Within the track pitch this leaves
# 0.75 um to a neighbouring track.
SUPPLY_TRACK = 1.0
TRACK_PITCH = 1.4
CHANNEL_CLEAR = 1.0
MIN_TRACK = 0.4         # a track with one via still meets the Metal3 area rule
BRIDGE_PITCH = 0.8
# Pads closer than the 0.21 um spacing rule leave a notch beside a narrow strap, so a strap shorter than this
# is drawn as wide as its pads.
SHORT_STRAP = PAD + 0.21

# under this finger width the generator's contact Metal1 breaks the Metal1 area rule
MIN_FINGER = 0.5

# resistors and capacitors, left of the rows (um)
PASSIVE_GAP = 3.0
RES_SPACING = 0.48      # between rppd segments, as the kit generator tiles them
RES_CONTACT = 0.28      # contact centre beyond the end of the body
RES_HEAD_INSET = 0.02   # contact Metal1 inside the segment's sides
RES_MARGIN = 0.2        # salicide block beyond the segment's sides
JUMPER = 0.2
CAP_PLATE = 0.6         # Metal5 bottom plate beyond the MIM
CAP_TOP_INSET = 0.2     # TopMetal1 top plate inside the MIM
CAP_GAP = 2.0
CAP_CLEAR = 1.5         # bottom plate side to the nearest lead
TAB = 0.6
TOP_METAL = 1.64        # TopMetal1 minimum width
TOP_VIA = 0.62          # TopVia1 with its Metal5 cover
LEAD_OVERLAP = 1.0

# top cell (um)
TOP_CLEAR = 2.0
STACK_PAD = 0.4         # a lone Metal4 pad between two vias still meets the area rule

# the generator places its instance at the box; we want the device centre at x, y
PLACE_DEVICE = """
proc place_device {name device x y parameters} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$parameters
    set def [instance list celldef $name]
    select cell $name
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent $x $y
    identify $name
}
"""

GENERATOR_OPTIONS = (
    "guard 1 glc 0 grc 1 gtc 1 gbc 1 topc 1 botc 1 gate_ring 1 conn_gates 1 "
    "full_metal 0 doports 0 viasrc 100 viadrn 100 viagate 0"
)
# bar 0 for CntB.h1. The segments get no ring of their own, since the nmos rings tie the substrate to vss.
RESISTOR_OPTIONS = "guard 0 bar 0 vias 0 doports 0"
# guard 1 would make a cap_rfcmim
CAPACITOR_OPTIONS = "doports 0"


class LayoutError(ValueError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(value):
    return f"{snap(value):g}"


@dataclass
class Placed:
    name: str
    model: str
    w: float
    l: float
    nf: int
    nets: dict
    x: float = 0.0
    y: float = 0.0
    mirrored: bool = False

    @property
    def pitch(self):
        return self.l + PITCH_EXTRA

    @property
    def last_strip(self):
        return self.nf * self.pitch / 2

    @property
    def half_width(self):
        return self.last_strip + GUARD_FROM_STRIP

    @property
    def half_height(self):
        return self.w / 2 + HALF_HEIGHT_EXTRA

    @property
    def facing(self):
        """1, or -1 for a device drawn mirrored left to right."""
        return -1 if self.mirrored else 1

    def strips(self):
        """(x, net) of each source/drain strip, drain first from the left (from the right when mirrored)."""
        return [
            (self.x + self.facing * (index - self.nf / 2) * self.pitch, self.nets["d" if index % 2 == 0 else "s"])
            for index in range(self.nf + 1)
        ]

    def gate_via(self):
        return self.x - self.facing * (self.half_width + GATE_VIA_OUT)

    def gate_ring(self):
        return self.x - self.facing * (self.last_strip + GATE_RING_FROM_STRIP)

    def bulk_via(self):
        return self.x + self.facing * (self.half_width + BULK_VIA_OUT)

    def terminals(self):
        return self.strips() + [(self.gate_via(), self.nets["g"]), (self.bulk_via(), self.nets["b"])]


@dataclass
class Channel:
    """Horizontal tracks, one y a slot. A slot holds one net, or the two sides of a pair that lie apart."""
    slots: list
    base: float
    step: float
    tracks: dict = field(default_factory=dict)

    def __post_init__(self):
        self.tracks = {net: self.base + index * self.step for index, slot in enumerate(self.slots) for net in slot}

    @property
    def nets(self):
        return [net for slot in self.slots for net in slot]


@dataclass
class Segment:
    """One rppd segment of a series chain; its first net sits at the bottom end unless flipped."""
    name: str
    w: float
    l: float
    x: float
    y: float
    flipped: bool

    def end(self, top):
        return self.y + (1 if top else -1) * (self.l / 2 + RES_CONTACT)

    @property
    def head(self):
        return self.w / 2 - RES_HEAD_INSET


@dataclass
class Plate:
    """A MIM capacitor and the x of the Metal4 leads from its two plates."""
    name: str
    w: float
    l: float
    top: str
    bottom: str
    x: float = 0.0
    y: float = 0.0
    top_lead: float = 0.0
    bottom_lead: float = 0.0

    @property
    def tab_y(self):
        return self.y - self.l / 2 - CAP_PLATE + TAB / 2


@dataclass
class Strap:
    """A vertical wire from a passive terminal at (x, y) to its net's track."""
    net: str
    x: float
    y: float
    side: str
    track: float

    @property
    def width(self):
        return PAD if abs(self.track - self.y) < SHORT_STRAP else STRAP


@dataclass
class CellPlan:
    name: str
    ports: list
    placed: list
    nmos: list
    pmos: list
    lower: Channel
    upper: Channel
    spans: dict
    bridge_x: dict
    segments: list = field(default_factory=list)
    jumpers: list = field(default_factory=list)
    ends: list = field(default_factory=list)
    plates: list = field(default_factory=list)
    leads: list = field(default_factory=list)
    reach: dict = field(default_factory=dict)

    def channels(self):
        return ((self.lower, "lower"), (self.upper, "upper"))

    def track_width(self, net):
        """Supply tracks (the devices' bulk nets) are wider than signal tracks."""
        return SUPPLY_TRACK if any(device.nets["b"] == net for device in self.placed) else TRACK

    def track_xs(self, side, net):
        xs = self.spans.get((side, net), []) + ([self.bridge_x[net]] if net in self.bridge_x else [])
        return xs + self.reach.get((side, net), [])

    def track_ends(self, side, net):
        """Left and right x of a track's centre line, before the pads."""
        xs = self.track_xs(side, net)
        return min(xs), max(max(xs), min(xs) + MIN_TRACK)

    def tracks(self, net):
        """(side, y, left, right) of each track of a net."""
        return [
            (side, channel.tracks[net], *self.track_ends(side, net))
            for channel, side in self.channels() if net in channel.tracks
        ]

    def labelled(self):
        """Where each port's label sits: the left end of its first track."""
        spots = {}
        for net in self.ports:
            _, y, left, _ = self.tracks(net)[0]
            spots[net] = (left, y)
        return spots

    def sides(self):
        """Left and right x of everything drawn, wells included."""
        xs = []
        for device in self.placed:
            xs += [device.gate_via() - PAD / 2, device.x - device.half_width - WELL_BEYOND_GUARD]
            xs += [device.bulk_via() + PAD / 2, device.x + device.half_width + WELL_BEYOND_GUARD]
        for channel, side in self.channels():
            for net in channel.nets:
                if not self.track_xs(side, net):
                    continue
                left, right = self.track_ends(side, net)
                xs += [left - PAD / 2, right + PAD / 2]
        for segment in self.segments:
            xs += [segment.x - segment.w / 2 - RES_MARGIN, segment.x + segment.w / 2 + RES_MARGIN]
        for plate in self.plates:
            xs += [plate.x - plate.w / 2 - CAP_PLATE, plate.x + plate.w / 2 + CAP_PLATE]
        return min(xs), max(xs)


class Tcl:
    def __init__(self):
        self.lines = []

    def add(self, line=""):
        self.lines.append(line)

    def rect(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.add(f"box {um(left)} {um(bottom)} {um(right)} {um(top)}; paint {layer}")

    def square(self, layer, x, y, size):
        half = size / 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def via(self, cut, below, above, x, y, pad=PAD):
        self.square(below, x, y, pad)
        self.square(above, x, y, pad)
        self.square(cut, x, y, CUT)

    def place(self, name, device, x, y, parameters):
        self.add(f"place_device {name} {device} {um(x)} {um(y)} {{{parameters}}}")

    def label(self, net, layer, x, y, size, index=None):
        half = size / 2
        self.add(f"box {um(x - half)} {um(y - half)} {um(x + half)} {um(y + half)}")
        self.add(f"label {net} c {layer}")
        if index is not None:
            self.add(f"port make {index}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def partner(name):
    """The other side of a differential net or device (outp and outn, cmta and cmtb), or None."""
    for this, other in (("p", "n"), ("n", "p"), ("a", "b"), ("b", "a")):
        if name.endswith(this) and len(name) > 1:
            return name[:-1] + other
    return None


def order_nets(nets, first_side="p"):
    """Track order that keeps the two sides of every differential net far apart, first_side's first."""
    nets = sorted(nets)
    paired = [net for net in nets if partner(net) in nets]
    first = [net for net in paired if net.endswith(first_side)]
    second = [net for net in paired if net not in first]
    return first + [net for net in nets if net not in paired] + second


def row_axis(row):
    """x about which a row's device pairs (mncasn and mncasp) are centred, or None if they share no centre."""
    by_name = {device.name: device for device in row}
    centres = [(device.x + by_name[partner(device.name)].x) / 2 for device in row if partner(device.name) in by_name]
    if not centres or max(centres) - min(centres) > GRID / 2:
        return None
    return snap(centres[0])


def align_rows(nmos, pmos):
    """Shifts one row so that both rows' device pairs share one axis, and mirrors each pair's right device.

    Returns the axis, or None where a row's pairs share no centre.
    """
    axes = [row_axis(row) for row in (nmos, pmos)]
    if None in axes:
        return None
    low, high = sorted(axes)
    for row, axis in zip((nmos, pmos), axes):
        if axis == low:
            for device in row:
                device.x = snap(device.x + high - low)
            break
    for row in (nmos, pmos):
        names = {device.name for device in row}
        for device in row:
            device.mirrored = partner(device.name) in names and device.x > high
    return high


def side_of(xs, axis):
    """-1 or 1 where every x lies left or right of the axis by CHANNEL_CLEAR, else 0."""
    if max(xs) < axis - CHANNEL_CLEAR:
        return -1
    if min(xs) > axis + CHANNEL_CLEAR:
        return 1
    return 0


def channel_slots(nets, reach, axis, first_side="p"):
    """Track slots of a channel from its row outward. The two sides of a pair that lie on either side of the
    axis share a slot, nearest the row, so that each side's straps and tracks mirror the other's."""
    slots = []
    shared = set()
    if axis is not None:
        for net in sorted(nets):
            other = partner(net)
            if other in nets and net not in shared and other not in shared:
                sides = (side_of(reach[net], axis), side_of(reach[other], axis))
                if sorted(sides) == [-1, 1]:
                    slots.append((net, other) if sides[0] < 0 else (other, net))
                    shared |= {net, other}
    return slots + [(net,) for net in order_nets(set(nets) - shared, first_side)]


def mirror_bridges(positions, pairs, axis):
    """Moves the right side's bridge of each pair to the mirror of the left side's, where it keeps its pitch."""
    for left, right in pairs:
        if left not in positions or right not in positions:
            continue
        mirrored = snap(2 * axis - positions[left])
        others = [x for net, x in positions.items() if net != right]
        if all(abs(x - mirrored) >= BRIDGE_PITCH for x in others):
            positions[right] = mirrored
    return positions


def check_shared_slots(plan):
    """The tracks of two nets on one y, pads included, must stay CHANNEL_CLEAR apart."""
    for channel, side in plan.channels():
        for slot in channel.slots:
            if len(slot) < 2:
                continue
            (_, left_end), (right_start, _) = (plan.track_ends(side, net) for net in slot)
            if right_start - left_end < CHANNEL_CLEAR + PAD:
                raise LayoutError(f"{plan.name}: tracks of {slot[0]} and {slot[1]} meet in the {side} channel")


def bridge_positions(lower, upper, spans):
    """Metal4 bridge x of each net in both channels, inside or between its spans."""
    wanted = {}
    for net in set(lower) & set(upper):
        low_span = spans[("lower", net)]
        up_span = spans[("upper", net)]
        start = max(min(low_span), min(up_span))
        end = min(max(low_span), max(up_span))
        wanted[net] = (start + end) / 2
    positions = {}
    previous = None
    for net in sorted(wanted, key=lambda name: (wanted[name], name)):
        x = wanted[net] if previous is None else max(wanted[net], previous + BRIDGE_PITCH)
        positions[net] = previous = snap(x)
    return positions


def place_row(devices):
    cursor = 0.0
    for device in devices:
        device.x = snap(cursor + device.half_width)
        cursor = device.x + device.half_width + DEVICE_GAP
    return devices


def arrange(cell, placed, rows):
    """Each row's devices in the order that the design file gives, else the netlist's."""
    arranged = {}
    for kind in ("nmos", "pmos"):
        members = {device.name: device for device in placed if device.model.endswith(kind)}
        order = (rows or {}).get(kind)
        if order is None:
            arranged[kind] = list(members.values())
            continue
        where = f"layout.{cell}.{kind}"
        if not isinstance(order, list) or not all(isinstance(name, str) for name in order):
            raise LayoutError(f"{where}: expected a list of device names")
        unknown = [name for name in order if name not in members]
        if unknown:
            raise LayoutError(f"{where}: {unknown[0]} is no {kind} device of {cell}")
        repeated = sorted({name for name in order if order.count(name) > 1})
        if repeated:
            raise LayoutError(f"{where}: {repeated[0]} is listed twice")
        left_out = sorted(set(members) - set(order))
        if left_out:
            raise LayoutError(f"{where}: {left_out[0]} is missing")
        arranged[kind] = [members[name] for name in order]
    unknown_keys = sorted(set(rows or {}) - {"nmos", "pmos"})
    if unknown_keys:
        raise LayoutError(f"layout.{cell}: unknown key {unknown_keys[0]}")
    return arranged


def loose_nets(passives, device_nets, ports):
    """Nets that only resistors and capacitors reach, and that need a track.

    A joint of two resistor segments needs none. A lone resistor end or plate gets none either, so that its
    strap fails on the missing track.
    """
    ends = Counter(net for item in passives if item["model"] in render.RESISTORS for net in (item["a"], item["b"]))
    plates = Counter(item[key] for item in passives if item["model"] in render.CAPACITORS for key in ("top", "bottom"))
    touches = ends + plates
    loose = set()
    for net, count in touches.items():
        if net in device_nets:
            continue
        joint = ends[net] == 2 and count == 2
        if net in ports or (count > 1 and not joint):
            loose.add(net)
    return loose


def series_chains(cell, resistors, keep):
    """Series chains of resistor segments, each a list of (segment, first net, second net) from a free end.

    A net joins two segments when exactly two resistor ends touch it and `keep` does not hold it.
    """
    ends = Counter(net for resistor in resistors for net in (resistor["a"], resistor["b"]))

    def inner(net):
        return ends[net] == 2 and net not in keep

    remaining = list(resistors)
    chains = []
    while remaining:
        start = next((item for item in remaining if not inner(item["a"]) or not inner(item["b"])), None)
        if start is None:
            raise LayoutError(f"{cell}.{remaining[0]['name']}: resistor loop with no end on a track")
        remaining.remove(start)
        first, second = (start["a"], start["b"]) if not inner(start["a"]) else (start["b"], start["a"])
        chain = [(start, first, second)]
        while inner(chain[-1][2]):
            net = chain[-1][2]
            following = next(item for item in remaining if net in (item["a"], item["b"]))
            remaining.remove(following)
            other = following["b"] if following["a"] == net else following["a"]
            chain.append((following, net, other))
        chains.append(chain)
    return chains


def meet(first, second):
    """Whether two straps on one line come closer than the spacing rule allows."""
    low = max(min(first.y, first.track), min(second.y, second.track))
    high = min(max(first.y, first.track), max(second.y, second.track))
    return low - high < SHORT_STRAP


def nearest_track(plan, where, net, y):
    """Side and y of the net's track closest to y."""
    choices = [
        (abs(channel.tracks[net] - y), side, channel.tracks[net])
        for channel, side in plan.channels() if net in channel.tracks
    ]
    if not choices:
        raise LayoutError(f"{where}: net {net} reaches no track")
    _, side, track = min(choices)
    return side, track


def plan_passives(plan, passives, substrate, rows_left, middle):
    resistors = [item for item in passives if item["model"] in render.RESISTORS]
    capacitors = [item for item in passives if item["model"] in render.CAPACITORS]
    tracked = set(plan.lower.nets) | set(plan.upper.nets)
    cell = plan.name

    right = rows_left - PASSIVE_GAP
    for chain in series_chains(cell, resistors, tracked | set(plan.ports)):
        first = chain[0][0]
        for resistor, _, _ in chain:
            where = f"{cell}.{resistor['name']}"
            if (resistor["w"], resistor["l"]) != (first["w"], first["l"]):
                raise LayoutError(f"{where}: segment size differs from {first['name']} in the same chain")
            if resistor["body"] not in substrate:
                grounds = ", ".join(sorted(substrate))
                raise LayoutError(f"{where}: body {resistor['body']} is not the substrate net ({grounds})")
        pitch = first["w"] + RES_SPACING
        x = right - first["w"] / 2 - RES_MARGIN
        segments = [
            Segment(resistor["name"], resistor["w"], resistor["l"], snap(x - index * pitch), middle, index % 2 == 1)
            for index, (resistor, _, _) in enumerate(chain)
        ]
        for earlier, later in zip(segments[:-1], segments[1:]):
            plan.jumpers.append((earlier, later, earlier.end(not earlier.flipped)))
        last = segments[-1]
        for segment, net, top in ((segments[0], chain[0][1], False), (last, chain[-1][2], not last.flipped)):
            y = segment.end(top)
            side, track = nearest_track(plan, f"{cell}.{segment.name}", net, y)
            plan.ends.append((segment, Strap(net, segment.x, y, side, track)))
        if len(segments) == 1 and meet(*(strap for _, strap in plan.ends[-2:])):
            where = f"{cell}.{last.name}"
            raise LayoutError(f"{where}: the straps from both ends would meet; draw it in two or more segments")
        plan.segments += segments
        right = last.x - first["w"] / 2 - RES_MARGIN - PASSIVE_GAP

    if capacitors:
        plates = [Plate(item["name"], item["w"], item["l"], item["top"], item["bottom"]) for item in capacitors]
        leads = [right - index * BRIDGE_PITCH for index in range(2 * len(plates))]
        column = leads[-1] - CAP_CLEAR
        heights = [plate.l + 2 * CAP_PLATE for plate in plates]
        y = middle - (sum(heights) + CAP_GAP * (len(plates) - 1)) / 2
        for index, (plate, height) in enumerate(zip(plates, heights)):
            plate.x = snap(column - plate.w / 2 - CAP_PLATE)
            plate.y = snap(y + height / 2)
            plate.top_lead, plate.bottom_lead = snap(leads[2 * index]), snap(leads[2 * index + 1])
            y += height + CAP_GAP
            where = f"{cell}.{plate.name}"
            terminals = ((plate.top, plate.top_lead, plate.y), (plate.bottom, plate.bottom_lead, plate.tab_y))
            for net, x, lead_y in terminals:
                if net not in tracked:
                    raise LayoutError(f"{where}: plate net {net} reaches no track")
                side, track = nearest_track(plan, where, net, lead_y)
                plan.leads.append(Strap(net, x, lead_y, side, track))
        plan.plates = plates

    for strap in [strap for _, strap in plan.ends] + plan.leads:
        plan.reach.setdefault((strap.side, strap.net), []).append(strap.x)


def plan_cell(cell, devices, ports, rows=None, passives=()):
    """Placement and routing of a cell from netlist devices, resistors and capacitors."""
    if not devices:
        raise LayoutError(f"{cell}: no devices to place")
    placed = []
    for device in devices:
        if device["w"] < MIN_FINGER:
            raise LayoutError(f"{cell}.{device['name']}: finger width {device['w']:g} um is under {MIN_FINGER:g} um")
        nets = {key: device[key] for key in ("d", "g", "s", "b")}
        placed.append(Placed(device["name"], device["model"], device["w"], device["l"], device["nf"], nets))
    arranged = arrange(cell, placed, rows)
    nmos = place_row(arranged["nmos"])
    pmos = place_row(arranged["pmos"])
    axis = align_rows(nmos, pmos)

    passive_nets = {item[key] for item in passives for key in ("a", "b", "top", "bottom") if key in item}
    missing = sorted(set(ports) - {net for device in placed for net in device.nets.values()} - passive_nets)
    if missing:
        raise LayoutError(f"{cell}: port {missing[0]} reaches no device")

    nmos_nets = {net for device in nmos for _, net in device.terminals()}
    pmos_nets = {net for device in pmos for _, net in device.terminals()}
    loose = loose_nets(passives, nmos_nets | pmos_nets, ports)
    n_reach = max((device.half_height for device in nmos), default=0) + WELL_BEYOND_GUARD
    p_reach = max((device.half_height for device in pmos), default=0) + WELL_BEYOND_GUARD

    spans = {}
    for row, side in ((nmos, "lower"), (pmos, "upper")):
        for device in row:
            for x, net in device.terminals():
                spans.setdefault((side, net), []).append(x)
    bridge_x = bridge_positions(nmos_nets | loose, pmos_nets, spans)
    if axis is not None:
        xs = {net: spans.get(("lower", net), []) + spans.get(("upper", net), []) for net in bridge_x}
        pairs = [
            (net, partner(net)) for net in sorted(bridge_x)
            if side_of(xs[net], axis) < 0 and side_of(xs.get(partner(net), [axis]), axis) > 0
        ]
        bridge_x = mirror_bridges(bridge_x, pairs, axis)

    def reach(side, nets):
        return {net: spans.get((side, net), []) + ([bridge_x[net]] if net in bridge_x else []) for net in nets}

    # Each side of a differential pair keeps to its half of the rows, so both sides share a track y next to
    # the row and load alike. A pair that does not split that way gets two tracks, the n side next to the NMOS
    # row and the p side next to the PMOS row. Nets that only passives reach go on top of the lower channel,
    # nearest the middle of the passives.
    lower_slots = channel_slots(nmos_nets, reach("lower", nmos_nets), axis, "n")
    lower = Channel(lower_slots + [(net,) for net in order_nets(loose, "n")], n_reach + CHANNEL_CLEAR, TRACK_PITCH)
    p_base = lower.base + len(lower.slots) * TRACK_PITCH + 2 * CHANNEL_CLEAR
    upper = Channel(channel_slots(pmos_nets, reach("upper", pmos_nets), axis)[::-1], p_base, TRACK_PITCH)
    p_row = snap(p_base + (len(upper.slots) - 1) * TRACK_PITCH + CHANNEL_CLEAR + p_reach)
    for device in pmos:
        device.y = p_row

    plan = CellPlan(cell, list(ports), placed, nmos, pmos, lower, upper, spans, bridge_x)
    if passives:
        rows_left = min(plan.sides()[0], 0.0)
        middle = snap((p_row + p_reach - n_reach) / 2)
        plan_passives(plan, passives, {device.nets["b"] for device in nmos}, rows_left, middle)
    unlabelled = [net for net in ports if not plan.tracks(net)]
    if unlabelled:
        raise LayoutError(f"{cell}: port {unlabelled[0]} reaches no track")
    check_shared_slots(plan)
    return plan


def cell_tcl(plan, header):
    """Magic Tcl text that draws a planned cell."""
    tcl = Tcl()
    tcl.add(f"# {header}")
    tcl.add(PLACE_DEVICE)
    tcl.add("drc off")
    tcl.add(f"load {plan.name} -silent")
    tcl.add("units microns")

    tcl.add()
    tcl.add("# devices")
    for device in plan.placed:
        kind = device.model.removeprefix("sg13_lv_")
        sizes = f"w {device.w:g} l {device.l:g} nf {device.nf}"
        tcl.place(device.name, f"sg13_lv_{kind}", device.x, device.y, f"{sizes} {GENERATOR_OPTIONS}")
        if device.mirrored:
            tcl.add(f"select cell {device.name}; sideways")
    if plan.segments:
        tcl.add()
        tcl.add("# resistor segments")
        for item in plan.segments:
            tcl.place(item.name, "rppd", item.x, item.y, f"w {item.w:g} l {item.l:g} {RESISTOR_OPTIONS}")
    if plan.plates:
        tcl.add()
        tcl.add("# capacitors")
        for item in plan.plates:
            tcl.place(item.name, "cap_cmim", item.x, item.y, f"w {item.w:g} l {item.l:g} {CAPACITOR_OPTIONS}")

    tcl.add()
    tcl.add("# gate and bulk taps")
    for device in plan.placed:
        gate = device.gate_via()
        ring = device.gate_ring() + device.facing * 0.08
        tcl.rect("metal1", gate, device.y - STRAP / 2, ring, device.y + STRAP / 2)
        tcl.via("via1", "metal1", "metal2", gate, device.y)
        tcl.via("via1", "metal1", "metal2", device.bulk_via(), device.y)

    for row, (channel, side) in zip((plan.nmos, plan.pmos), plan.channels()):
        tcl.add()
        tcl.add(f"# straps to the {side} channel")
        for device in row:
            for x, net in device.terminals():
                track = channel.tracks[net]
                tcl.rect("metal2", x - STRAP / 2, device.y, x + STRAP / 2, track)
                tcl.via("via2", "metal2", "metal3", x, track)

    if plan.segments:
        tcl.add()
        tcl.add("# resistor jumpers and end straps")
        for earlier, later, y in plan.jumpers:
            tcl.rect("metal1", earlier.x + earlier.head, y - JUMPER / 2, later.x - later.head, y + JUMPER / 2)
        for segment, strap in plan.ends:
            tcl.rect("metal1", segment.x - segment.head, strap.y - PAD / 2, segment.x + segment.head, strap.y + PAD / 2)
            tcl.via("via1", "metal1", "metal2", strap.x, strap.y)
            tcl.rect("metal2", strap.x - strap.width / 2, strap.y, strap.x + strap.width / 2, strap.track)
            tcl.via("via2", "metal2", "metal3", strap.x, strap.track)

    if plan.plates:
        tcl.add()
        tcl.add("# capacitor plates to Metal4 leads")
        for plate in plan.plates:
            inner = plate.x + plate.w / 2 - CAP_TOP_INSET - LEAD_OVERLAP
            tcl.rect("metal6", inner, plate.y - TOP_METAL / 2, plate.top_lead + TOP_METAL / 2, plate.y + TOP_METAL / 2)
            tcl.square("via5", plate.top_lead, plate.y, TOP_VIA)
            tcl.via("via4", "metal4", "metal5", plate.top_lead, plate.y)
            edge = plate.x + plate.w / 2 + CAP_PLATE - LEAD_OVERLAP
            tcl.rect("metal5", edge, plate.tab_y - TAB / 2, plate.bottom_lead + TAB / 2, plate.tab_y + TAB / 2)
            tcl.via("via4", "metal4", "metal5", plate.bottom_lead, plate.tab_y)
        for strap in plan.leads:
            tcl.rect("metal4", strap.x - strap.width / 2, strap.y, strap.x + strap.width / 2, strap.track)
            tcl.via("via3", "metal3", "metal4", strap.x, strap.track)

    tcl.add()
    tcl.add("# tracks")
    for channel, side in plan.channels():
        for net in channel.nets:
            left, right = plan.track_ends(side, net)
            y = channel.tracks[net]
            half = plan.track_width(net) / 2
            tcl.rect("metal3", left - PAD / 2, y - half, right + PAD / 2, y + half)

    tcl.add()
    tcl.add("# bridges between the channels")
    for net in sorted(plan.bridge_x):
        x = plan.bridge_x[net]
        low, high = plan.lower.tracks[net], plan.upper.tracks[net]
        tcl.rect("metal4", x - STRAP / 2, low, x + STRAP / 2, high)
        tcl.via("via3", "metal3", "metal4", x, low)
        tcl.via("via3", "metal3", "metal4", x, high)

    tcl.add()
    tcl.add("# ports")
    spots = plan.labelled()
    for index, net in enumerate(plan.ports, start=1):
        tcl.label(net, "metal3", *spots[net], TRACK, index)
    return tcl.text()


def emit_cell(cell, devices, ports, header, rows=None, passives=()):
    """Magic Tcl text that draws the cell from netlist devices, resistors and capacitors."""
    return cell_tcl(plan_cell(cell, devices, ports, rows, passives), header)


def subcell_instances(netlist, top, cells):
    """(instance, cell, nets) of every subcell line in the top's .subckt."""
    instances = []
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == top
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            if words[-1] not in cells:
                raise LayoutError(f"{top}.{words[0]}: no layout for cell {words[-1]}")
            ports = cells[words[-1]].ports
            if len(words) - 2 != len(ports):
                raise LayoutError(f"{top}.{words[0]}: {len(words) - 2} nets for the {len(ports)} ports of {words[-1]}")
            instances.append((words[0], words[-1], dict(zip(ports, words[1:-1]))))
    return instances


def emit_top(top, netlist, plans, header):
    """Magic Tcl text for a top cell of two subcells side by side, joined on Metal3 to Metal5."""
    ports = render.subckt_ports(netlist, top)
    instances = subcell_instances(netlist, top, plans)
    if len(instances) != 2:
        raise LayoutError(f"{top}: expected two subcells, found {len(instances)}")
    (left_name, left_cell, left_nets), (right_name, right_cell, right_nets) = instances
    left, right = plans[left_cell], plans[right_cell]

    def local(nets, net):
        return next(port for port, outer in nets.items() if outer == net)

    shared = [net for net in dict.fromkeys(left_nets.values()) if net in right_nets.values()]
    left_edge = left.sides()[1]
    risers = {net: snap(left_edge + TOP_CLEAR + index * BRIDGE_PITCH) for index, net in enumerate(shared)}
    stack = snap(left_edge + TOP_CLEAR + max(len(shared) - 1, 0) * BRIDGE_PITCH + TOP_CLEAR)
    shift = snap(stack + TOP_CLEAR - right.sides()[0])

    tcl = Tcl()
    tcl.add(f"# {header}")
    tcl.add()
    tcl.add("# Subcells are drawn again from their own scripts. Loading their .mag views from two build folders")
    tcl.add("# makes Magic rename the generator cells that both share and rewrite the subcells on writeall.")
    for cell in dict.fromkeys((left_cell, right_cell)):
        tcl.add(f"source $env(ROOT)/layout/{cell}.tcl")
    tcl.add()
    tcl.add("drc off")
    tcl.add(f"load {top} -silent")
    tcl.add("units microns")
    tcl.add()
    tcl.add("# subcells")
    for name, cell, x in ((left_name, left_cell, 0.0), (right_name, right_cell, shift)):
        tcl.add("box 0 0 0 0")
        tcl.add(f"getcell {cell} child 0 0 parent {um(x)} 0")
        tcl.add(f"identify {name}")

    tcl.add()
    tcl.add("# shared nets, on Metal3 out of the left cell, up a Metal4 riser and over Metal5 to the right cell")
    labels = {}
    for net in shared:
        x = risers[net]
        _, low, _, low_end = max(left.tracks(local(left_nets, net)), key=lambda track: track[3])
        _, high, high_start, _ = min(right.tracks(local(right_nets, net)), key=lambda track: track[2])
        tcl.rect("metal3", low_end, low - TRACK / 2, x + STACK_PAD / 2, low + TRACK / 2)
        tcl.via("via3", "metal3", "metal4", x, low, STACK_PAD)
        tcl.rect("metal4", x - STRAP / 2, low, x + STRAP / 2, high)
        tcl.via("via4", "metal4", "metal5", x, high, STACK_PAD)
        tcl.rect("metal5", x, high - TRACK / 2, stack, high + TRACK / 2)
        tcl.via("via4", "metal4", "metal5", stack, high, STACK_PAD)
        tcl.via("via3", "metal3", "metal4", stack, high, STACK_PAD)
        tcl.rect("metal3", stack, high - TRACK / 2, high_start + shift, high + TRACK / 2)
        labels[net] = ("metal5", (x + stack) / 2, high, TRACK)

    for nets, plan, x in ((left_nets, left, 0.0), (right_nets, right, shift)):
        spots = plan.labelled()
        for port, net in nets.items():
            if net not in labels:
                spot_x, spot_y = spots[port]
                labels[net] = ("metal3", spot_x + x, spot_y, TRACK)
    loose = [net for net in ports if net not in labels]
    if loose:
        tcl.add()
        tcl.add("# pins with no device")
        for index, net in enumerate(loose):
            x = left_edge + TOP_CLEAR + index * 2 * BRIDGE_PITCH
            tcl.rect("metal3", x, -STACK_PAD / 2, x + 1.0, STACK_PAD / 2)
            labels[net] = ("metal3", x + 0.5, 0.0, STACK_PAD)

    def pin(net, index=None):
        layer, x, y, size = labels[net]
        if layer == "metal3":
            tcl.square(layer, x, y, size)
        tcl.label(net, layer, x, y, size, index)

    tcl.add()
    tcl.add("# pins, then the inner nets that benches probe")
    for index, net in enumerate(ports, start=1):
        pin(net, index)
    for net in labels:
        if net not in ports:
            pin(net)
    return tcl.text()
