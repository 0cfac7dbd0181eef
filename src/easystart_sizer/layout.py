"""Magic Tcl for a cell: kit device generators in two rows, routed on straps and tracks."""

from dataclasses import dataclass, field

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
TRACK_PITCH = 1.4
CHANNEL_CLEAR = 1.0
MIN_TRACK = 0.4         # a track with one via still meets the Metal3 area rule
BRIDGE_PITCH = 0.8

# under this finger width the generator's contact Metal1 breaks the Metal1 area rule
MIN_FINGER = 0.5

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

    def strips(self):
        """(x, net) of each source/drain strip, drain first from the left."""
        return [
            (self.x + (index - self.nf / 2) * self.pitch, self.nets["d" if index % 2 == 0 else "s"])
            for index in range(self.nf + 1)
        ]

    def gate_via(self):
        return self.x - self.half_width - GATE_VIA_OUT

    def bulk_via(self):
        return self.x + self.half_width + BULK_VIA_OUT

    def terminals(self):
        return self.strips() + [(self.gate_via(), self.nets["g"]), (self.bulk_via(), self.nets["b"])]


@dataclass
class Channel:
    nets: list
    base: float
    step: float
    tracks: dict = field(default_factory=dict)

    def __post_init__(self):
        self.tracks = {net: self.base + index * self.step for index, net in enumerate(self.nets)}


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

    def via(self, cut, below, above, x, y):
        self.square(below, x, y, PAD)
        self.square(above, x, y, PAD)
        self.square(cut, x, y, CUT)


def partner(net):
    """The other side of a differential net (outp and outn), or None."""
    for this, other in (("p", "n"), ("n", "p")):
        if net.endswith(this) and len(net) > 1:
            return net[:-1] + other
    return None


def order_nets(nets):
    """Track order that keeps the two sides of every differential net far apart."""
    nets = sorted(nets)
    paired = [net for net in nets if partner(net) in nets]
    first = [net for net in paired if net.endswith("p")]
    second = [net for net in paired if net.endswith("n")]
    return first + [net for net in nets if net not in paired] + second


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


def emit_cell(cell, devices, ports, header, rows=None):
    """Magic Tcl text that draws the cell from netlist devices."""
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

    missing = sorted(set(ports) - {net for device in placed for net in device.nets.values()})
    if missing:
        raise LayoutError(f"{cell}: port {missing[0]} reaches no device")

    nmos_nets = {net for device in nmos for _, net in device.terminals()}
    pmos_nets = {net for device in pmos for _, net in device.terminals()}
    n_reach = max((device.half_height for device in nmos), default=0) + WELL_BEYOND_GUARD
    p_reach = max((device.half_height for device in pmos), default=0) + WELL_BEYOND_GUARD

    lower = Channel(order_nets(nmos_nets), n_reach + CHANNEL_CLEAR, TRACK_PITCH)
    p_base = lower.base + len(lower.nets) * TRACK_PITCH + 2 * CHANNEL_CLEAR
    upper = Channel(order_nets(pmos_nets)[::-1], p_base, TRACK_PITCH)
    p_row = snap(p_base + (len(upper.nets) - 1) * TRACK_PITCH + CHANNEL_CLEAR + p_reach)
    for device in pmos:
        device.y = p_row

    tcl = Tcl()
    tcl.add(f"# {header}")
    tcl.add(PLACE_DEVICE)
    tcl.add("drc off")
    tcl.add(f"load {cell} -silent")
    tcl.add("units microns")

    tcl.add()
    tcl.add("# devices")
    for device in placed:
        kind = device.model.removeprefix("sg13_lv_")
        tcl.add(
            f"place_device {device.name} sg13_lv_{kind} {um(device.x)} {um(device.y)} "
            f"{{w {device.w:g} l {device.l:g} nf {device.nf} {GENERATOR_OPTIONS}}}"
        )

    tcl.add()
    tcl.add("# gate and bulk taps")
    for device in placed:
        gate = device.gate_via()
        ring = device.x - device.last_strip - GATE_RING_FROM_STRIP
        tcl.rect("metal1", gate, device.y - STRAP / 2, ring + 0.08, device.y + STRAP / 2)
        tcl.via("via1", "metal1", "metal2", gate, device.y)
        tcl.via("via1", "metal1", "metal2", device.bulk_via(), device.y)

    spans = {}
    for row, channel, side in ((nmos, lower, "lower"), (pmos, upper, "upper")):
        tcl.add()
        tcl.add(f"# straps to the {side} channel")
        for device in row:
            for x, net in device.terminals():
                track = channel.tracks[net]
                tcl.rect("metal2", x - STRAP / 2, device.y, x + STRAP / 2, track)
                tcl.via("via2", "metal2", "metal3", x, track)
                spans.setdefault((side, net), []).append(x)

    bridge_x = bridge_positions(lower.nets, upper.nets, spans)

    tcl.add()
    tcl.add("# tracks")
    labelled = {}
    for channel, side in ((lower, "lower"), (upper, "upper")):
        for net in channel.nets:
            xs = spans[(side, net)] + ([bridge_x[net]] if net in bridge_x else [])
            y = channel.tracks[net]
            end = max(max(xs), min(xs) + MIN_TRACK)
            tcl.rect("metal3", min(xs) - PAD / 2, y - TRACK / 2, end + PAD / 2, y + TRACK / 2)
            if net in ports and net not in labelled:
                labelled[net] = (min(xs), y)

    tcl.add()
    tcl.add("# bridges between the channels")
    for net in sorted(bridge_x):
        x = bridge_x[net]
        low, high = lower.tracks[net], upper.tracks[net]
        tcl.rect("metal4", x - STRAP / 2, low, x + STRAP / 2, high)
        tcl.via("via3", "metal3", "metal4", x, low)
        tcl.via("via3", "metal3", "metal4", x, high)

    tcl.add()
    tcl.add("# ports")
    for index, net in enumerate(ports, start=1):
        x, y = labelled[net]
        half = TRACK / 2
        tcl.add(f"box {um(x - half)} {um(y - half)} {um(x + half)} {um(y + half)}")
        tcl.add(f"label {net} c metal3")
        tcl.add(f"port make {index}")
    return "\n".join(tcl.lines) + "\n"
