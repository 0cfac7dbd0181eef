"""Operating point, headroom and small-signal response of ota1_core, a folded cascode, from the gm/ID tables.

The core is solved as the core benches drive it: bias lines from one-finger kit diodes on the unswitched
supply, inputs at vcmi, outputs held at vcm plus a differential swing. Node voltages come from a fixed-point
iteration of table lookups, and the AC figures from a nodal solve of the differential half circuit with every
device's full capacitance matrix.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from . import kit as kits
from .tables import BelowPeakError, TableError

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
FINGER = 2e-6

# devices of each side, by group; side n holds the input inp, the folding node foldn and the output outn
SIDES = {
    "n": {
        "pair": "mpinp", "sink": "mnsinkn", "cascode": "mncasn", "booster": "mnboostn",
        "booster_load": "mpboostn", "mos_cap": "mncompn", "source": "mpsrcn", "steered": "mpcmn",
        "pcascode": "mpcasn",
    },
    "p": {
        "pair": "mpinn", "sink": "mnsinkp", "cascode": "mncasp", "booster": "mnboostp",
        "booster_load": "mpboostp", "mos_cap": "mncompp", "source": "mpsrcp", "steered": "mpcmp",
        "pcascode": "mpcasp",
    },
}
# CMFB halves: half a senses outp, half b senses outn
HALVES = {
    "a": {"cmfb_tail": "mncmtaila", "sense": "mncmoa", "reference": "mncmra", "out": "p"},
    "b": {"cmfb_tail": "mncmtailb", "sense": "mncmob", "reference": "mncmrb", "out": "n"},
}
SINGLE = {"header": "mphdr", "tail": "mptail", "cmfb_diode": "mpcmdiode", "cmfb_sensed": "mpcmx"}
DEVICES = (
    sorted(SINGLE.values())
    + sorted(name for side in SIDES.values() for name in side.values())
    + sorted(half[key] for half in HALVES.values() for key in ("cmfb_tail", "sense", "reference"))
)
LINES = ("nbias", "pbias", "pcas")
# the grid's least vds; the header sits below it, in the triode region, where the current is linear in vds
LEAST_VDS = 0.01

ITERATIONS = 200
TOLERANCE = 1e-7


class SolveError(RuntimeError):
    def __init__(self, message, off=None):
        super().__init__(message)
        # the device whose gate fell under its table's gm/ID peak, if that stopped the solve
        self.off = off


@dataclass
class Device:
    name: str
    model: str
    l: float
    nf: int
    vgs: float = 0.0
    vds: float = 0.0
    vsb: float = 0.0
    values: dict = field(default_factory=dict)
    # drawn finger width (m); the tables hold one finger of FINGER
    width: float = FINGER

    @property
    def scale(self):
        return self.width / FINGER

    @property
    def current(self):
        return self.values["id"] * self.nf * self.scale

    def total(self, name):
        return self.values[name] * self.nf * self.scale

    @property
    def margin(self):
        return self.vds - self.values["vdsat"]


@dataclass
class OperatingPoint:
    corner: object
    nodes: dict
    devices: dict
    # gate-source voltage of each line's diode
    lines: dict
    # resistance (ohm) or capacitance (F) of each resistor and capacitor at the corner
    passives: dict = field(default_factory=dict)


class FoldedCascode:
    """ota1_core at given sizes: devices is name to (model, l, nf), lines is name to (model, w, l, current)."""

    def __init__(self, lookup, devices, lines, vcmi):
        missing = [name for name in DEVICES if name not in devices]
        if missing:
            raise SolveError(f"ota1_core: no size for {', '.join(missing)}")
        missing = [name for name in LINES if name not in lines]
        if missing:
            raise SolveError(f"ota1_core: no bias line {', '.join(missing)}")
        self.lookup = lookup
        self.sizes = devices
        self.lines = lines
        self.vcmi = vcmi

    def device(self, name):
        model, length, fingers, *width = self.sizes[name]
        return Device(name, model, length, fingers, width=width[0] * 1e-6 if width else FINGER)

    def at_vgs(self, device, corner, vgs, vds, vsb):
        device.vgs, device.vds, device.vsb = vgs, vds, vsb
        device.values = self.query(device, corner, "at_vgs", vgs)
        return device

    def at_current(self, device, corner, current, vds, vsb):
        if current <= 0:
            raise SolveError(f"ota1_core.{device.name} at {corner.name}: its branch current is {current * 1e6:.3g} uA")
        device.vds, device.vsb = vds, vsb
        device.values = self.query(device, corner, "at_id_w", current / device.nf / device.width)
        device.vgs = device.values["vgs"]
        return device

    def query(self, device, corner, method, value):
        # a device pushed into deep triode is looked up at the grid's least vds; its margin still reads the true vds
        vds, vsb = max(device.vds, LEAST_VDS), max(device.vsb, 0.0)
        try:
            return getattr(self.lookup, method)(device.model, corner.table, device.l, vds, vsb, value, fingers=device.nf)
        except TableError as error:
            raise SolveError(
                f"ota1_core.{device.name} at {corner.name} (vds {vds:.3f} V, vsb {vsb:.3f} V): {error}",
                off=device.name if isinstance(error, BelowPeakError) else None,
            ) from None

    def line_voltage(self, name, corner):
        """Gate-source voltage of a line's diode at its current."""
        model, width, length, current = self.lines[name]
        diode = Device(f"{name} diode", model, length, 1)
        vgs = 0.5
        for _ in range(20):
            diode.vds = vgs
            diode.values = self.query(diode, corner, "at_id_w", current / (width * 1e-6))
            if abs(diode.values["vgs"] - vgs) < 1e-6:
                break
            vgs = diode.values["vgs"]
        return diode.values["vgs"]

    def header_drop(self, corner, current):
        """Drop across the header carrying current, from its triode curve at vgs = vdd."""
        header = self.device(SINGLE["header"])
        lowest = self.at_vgs(header, corner, corner.vdd, LEAST_VDS, 0.0).current
        if current <= lowest:
            return LEAST_VDS * current / lowest
        drop = LEAST_VDS * current / lowest
        for _ in range(30):
            self.at_vgs(header, corner, corner.vdd, drop, 0.0)
            step = (current - header.current) / header.total("gds")
            drop = min(max(drop + step, LEAST_VDS), corner.vdd / 2)
            if abs(step) < 1e-7:
                return drop
        raise SolveError(f"ota1_core.mphdr at {corner.name}: no drop carries {current * 1e6:.3g} uA")

    def newton(self, device, corner, current, voltage, bias, slope):
        """The voltage at which device carries current: bias(voltage) sets its operating point.

        Steps are limited to 50 mV, and a step that lands below the table's gm/ID peak is halved.
        """
        good = None
        step = 0.0
        for _ in range(60):
            try:
                self.at_vgs(device, corner, *bias(voltage))
            except SolveError:
                if good is None or abs(step) < TOLERANCE:
                    raise
                step /= 2
                voltage = good + step
                continue
            good = voltage
            step = float(np.clip((current - device.current) / slope(device), -0.05, 0.05))
            voltage += step
            if abs(step) < TOLERANCE:
                return voltage
        raise SolveError(f"ota1_core.{device.name} at {corner.name}: no bias carries {current * 1e6:.3g} uA")

    def cascode_source(self, device, corner, current, gate, drain, source):
        """Source of the PMOS cascode that carries current, also where a swing pushes it into triode."""
        return self.newton(
            device, corner, current, source,
            lambda top: (top - gate, top - drain, corner.vdd - top),
            lambda cascode: cascode.total("gm") + cascode.total("gmb") + cascode.total("gds"),
        )

    def steered_gate(self, devices, corner, steered, nodes, sides, vddi, drop):
        """cmc where the steered sources of both sides share the current steered, each at its own top node."""
        gates = [
            self.at_current(devices[names["steered"]], corner, steered / 2, vddi - nodes[f"top{side}"], drop).vgs
            for side, names in sides.items()
        ]
        return vddi - sum(gates) / 2

    def cascode_gate(self, device, corner, current, source, drain, gate):
        """Gate of the NMOS cascode that carries current, also where a swing pushes it into triode."""
        return self.newton(
            device, corner, current, gate,
            lambda node: (node - source, drain - source, source),
            lambda cascode: cascode.total("gm"),
        )

    def operating_point(self, corner, swing=0.0):
        """Node voltages and device operating points with outp at vcm + swing and outn at vcm - swing.

        The bench's servo holds the differential output, so the input pair splits its current as the sides need,
        and the CMFB sets the steered sources and the output common mode.
        """
        vdd = corner.vdd
        vcm = vdd / 2
        nbias = self.line_voltage("nbias", corner)
        pbias = self.line_voltage("pbias", corner)
        pcas = vdd - self.line_voltage("pcas", corner)
        d = {name: self.device(name) for name in DEVICES}
        nodes = {
            "drop": 0.0, "tail": self.vcmi + 0.5, "ncgn": 0.8, "ncgp": 0.8, "cmta": vcm - 0.35, "cmtb": vcm - 0.35,
            "cmx": vdd - 0.5, "shift": 0.0, "topn": vdd - 0.2, "topp": vdd - 0.2,
        }
        for _ in range(ITERATIONS):
            previous = dict(nodes)
            drop = nodes["drop"]
            vddi = vdd - drop
            outs = {"p": vcm + nodes["shift"] + swing, "n": vcm + nodes["shift"] - swing}

            # folding nodes, which the boosters hold, and the fixed currents
            tail = self.at_vgs(d["mptail"], corner, pbias - drop, vddi - nodes["tail"], drop)
            fixed = 0.0
            for side, names in SIDES.items():
                load = self.at_vgs(d[names["booster_load"]], corner, pbias - drop, vddi - nodes[f"ncg{side}"], drop)
                booster = self.at_current(d[names["booster"]], corner, load.current, nodes[f"ncg{side}"], 0.0)
                nodes[f"fold{side}"] = booster.vgs
                sink = self.at_vgs(d[names["sink"]], corner, nbias, booster.vgs, 0.0)
                source = self.at_vgs(d[names["source"]], corner, pbias - drop, vddi - nodes[f"top{side}"], drop)
                fixed += sink.current - source.current

            # the CMFB gives the steered sources what the sinks leave after the pair and the fixed sources
            steered = fixed - tail.current
            if steered <= 0:
                raise SolveError(
                    f"ota1_core at {corner.name}: the fixed PMOS sources carry {-steered * 1e6:.3g} uA more than"
                    " the sinks leave after the pair, so the CMFB cannot balance the outputs"
                )
            nodes["cmc"] = self.steered_gate(d, corner, steered, nodes, SIDES, vddi, drop)
            pair_gates = []
            for side, names in SIDES.items():
                out = outs[side]
                top = nodes[f"top{side}"]
                branch = (
                    d[names["source"]].current
                    + self.at_vgs(d[names["steered"]], corner, vddi - nodes["cmc"], vddi - top, drop).current
                )
                nodes[f"top{side}"] = self.cascode_source(d[names["pcascode"]], corner, branch, pcas, out, top)
                fold = nodes[f"fold{side}"]
                nodes[f"ncg{side}"] = self.cascode_gate(
                    d[names["cascode"]], corner, branch, fold, out, nodes[f"ncg{side}"]
                )
                pair = self.at_current(
                    d[names["pair"]], corner, d[names["sink"]].current - branch, nodes["tail"] - fold, 0.0
                )
                pair_gates.append(pair.vgs)
            nodes["tail"] = self.vcmi + sum(pair_gates) / 2

            # CMFB halves: each tail splits between its sense and reference devices
            diode_gate = vddi - nodes["cmc"]
            diode = self.at_vgs(d["mpcmdiode"], corner, diode_gate, diode_gate, drop)
            references, slope, sensed_current = 0.0, 0.0, 0.0
            for half, names in HALVES.items():
                node = nodes[f"cmt{half}"]
                cmfb_tail = self.at_vgs(d[names["cmfb_tail"]], corner, nbias, node, 0.0)
                reference = self.at_vgs(d[names["reference"]], corner, vcm - node, nodes["cmc"] - node, node)
                sense = self.at_vgs(
                    d[names["sense"]], corner, outs[names["out"]] - node, nodes["cmx"] - node, node
                )
                conductance = {
                    device.name: device.total("gm") + device.total("gmb") + device.total("gds")
                    for device in (reference, sense)
                }
                total = sum(conductance.values())
                error = reference.current + sense.current - cmfb_tail.current
                nodes[f"cmt{half}"] = node + 0.7 * error / total
                references += reference.current
                sensed_current += sense.current
                slope += sense.total("gm") * conductance[reference.name] / total
            sensed = self.at_current(d["mpcmx"], corner, sensed_current, vddi - nodes["cmx"], drop)
            nodes["cmx"] = vddi - sensed.vgs
            # outputs rise until the reference devices leave the diode its current
            nodes["shift"] += 0.5 * (references - diode.current) / slope

            nodes["i_vdd"] = (
                tail.current + diode.current + sensed.current
                + sum(d[SIDES[side][key]].current for side in SIDES for key in ("booster_load", "source", "steered"))
            )
            nodes["drop"] = self.header_drop(corner, nodes["i_vdd"])
            change = max(abs(nodes[key] - previous[key]) for key in previous)
            if change < TOLERANCE:
                break
        else:
            raise SolveError(f"ota1_core at {corner.name}: the operating point does not settle (swing {swing:g} V)")

        nodes.update(vdd=vdd, vddi=vdd - nodes["drop"], nbias=nbias, pbias=vdd - pbias, pcas=pcas)
        nodes["fold"] = nodes["foldn"]
        nodes["outp"], nodes["outn"] = outs["p"], outs["n"]
        self.at_vgs(d["mphdr"], corner, vdd, max(nodes["drop"], LEAST_VDS), 0.0)
        for side, names in SIDES.items():
            self.at_vgs(d[names["mos_cap"]], corner, nodes[f"ncg{side}"], LEAST_VDS, 0.0)
        lines = {"nbias": nbias, "pbias": pbias, "pcas": vdd - pcas}
        return OperatingPoint(corner, nodes, d, lines)

    def margins(self, point):
        """vds - vdsat of every device that must stay saturated."""
        skip = {SINGLE["header"]} | {SIDES[side]["mos_cap"] for side in SIDES}
        return {name: device.margin for name, device in point.devices.items() if name not in skip}

    def figures(self, point):
        return predict(point)

    def range_figures(self, point):
        """What the sizes file predicts at an end of the output range, besides the margins."""
        return {"gain_db": differential_gain(point)}


# nodes of the differential half circuit
FOLD, GATE, OUT, TOP, CMFB_TAIL = range(5)
GROUND = -1


def stamp(matrix, frequency, device, drain, gate, source):
    """A transistor's conductances and capacitance matrix between three nodes, its bulk at AC ground."""
    values = device.values
    conductance = {"gm": device.total("gm"), "gds": device.total("gds"), "gmb": device.total("gmb")}
    terminals = (gate, drain, source)
    names = ("g", "d", "s")
    omega = 2j * math.pi * frequency
    for row, row_name in zip(terminals, names):
        if row == GROUND:
            continue
        for column, column_name in zip(terminals, names):
            if column == GROUND:
                continue
            key = f"c{row_name}{column_name}"
            value = values[key] * device.nf * device.scale
            matrix[..., row, column] += omega * (value if row == column else -value)

    # channel current from drain to source: gm vgs + gmb vbs + gds vds
    for node, sign in ((drain, 1.0), (source, -1.0)):
        if node == GROUND:
            continue
        if gate != GROUND:
            matrix[..., node, gate] += sign * conductance["gm"]
        if drain != GROUND:
            matrix[..., node, drain] += sign * conductance["gds"]
        if source != GROUND:
            matrix[..., node, source] -= sign * (conductance["gm"] + conductance["gmb"] + conductance["gds"])


def input_drive(frequency, device):
    """Current that the pair device, its gate driven by 1 V, forces out of its drain node."""
    omega = 2j * math.pi * frequency
    return -(device.total("gm") - omega * device.values["cdg"] * device.nf * device.scale)


def half_circuit(point, frequency, load, side="n", held_output=False):
    """Admittance matrix and drive of one side for a differential input; every gate on a line is at AC ground."""
    names = SIDES[side]
    half = HALVES["a" if side == "p" else "b"]
    devices = point.devices
    size = 5
    matrix = np.zeros((len(frequency), size, size), dtype=complex)
    omega = 2j * math.pi * frequency
    stamp(matrix, frequency, devices[names["pair"]], FOLD, GROUND, GROUND)
    stamp(matrix, frequency, devices[names["sink"]], FOLD, GROUND, GROUND)
    stamp(matrix, frequency, devices[names["cascode"]], OUT, GATE, FOLD)
    stamp(matrix, frequency, devices[names["booster"]], GATE, FOLD, GROUND)
    stamp(matrix, frequency, devices[names["booster_load"]], GATE, GROUND, GROUND)
    stamp(matrix, frequency, devices[names["mos_cap"]], GROUND, GATE, GROUND)
    stamp(matrix, frequency, devices[names["pcascode"]], OUT, GROUND, TOP)
    stamp(matrix, frequency, devices[names["source"]], TOP, GROUND, GROUND)
    stamp(matrix, frequency, devices[names["steered"]], TOP, GROUND, GROUND)
    # the CMFB diodes see the two halves in antiphase, so their nodes stay at AC ground
    stamp(matrix, frequency, devices[half["sense"]], GROUND, OUT, CMFB_TAIL)
    stamp(matrix, frequency, devices[half["reference"]], GROUND, GROUND, CMFB_TAIL)
    stamp(matrix, frequency, devices[half["cmfb_tail"]], CMFB_TAIL, GROUND, GROUND)
    matrix[:, OUT, OUT] += omega * load
    drive = np.zeros((len(frequency), size), dtype=complex)
    drive[:, FOLD] = input_drive(frequency, devices[names["pair"]])
    if held_output:
        keep = [FOLD, GATE, TOP, CMFB_TAIL]
        return matrix[:, keep][:, :, keep], keep
    return matrix, drive


FREQUENCIES = np.logspace(0, 10, 1001)


def crossing(frequency, magnitude, level):
    """Last frequency where magnitude falls through level, on log axes."""
    above = np.flatnonzero(magnitude >= level)
    if above.size == 0 or above[-1] == len(frequency) - 1:
        return None
    index = above[-1]
    x = np.log10(frequency[index:index + 2])
    y = np.log10(magnitude[index:index + 2])
    return float(10 ** (x[0] + (math.log10(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def open_loop(point, load, half=half_circuit, out=OUT):
    """Differential gain, unity-gain frequency and phase margin into load (F a side)."""
    matrix, drive = half(point, FREQUENCIES, load)
    voltages = np.linalg.solve(matrix, drive[..., None])[..., 0]
    # outp - outn over inp - inn is minus the half circuit's output over its input
    gain = -voltages[:, out]
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    unity = crossing(FREQUENCIES, magnitude, 1.0)
    if unity is None:
        raise SolveError(f"ota1_core at {point.corner.name}: the gain does not cross 0 dB below 10 GHz")
    margin = 180 + float(np.interp(math.log10(unity), np.log10(FREQUENCIES), phase))
    return 20 * math.log10(magnitude[0]), unity, margin


def differential_gain(point, half=half_circuit, out=OUT):
    """Gain in dB at 1 Hz with the sides at their own operating points, as core_swing reads it.

    Each side's pair is driven by half the input in antiphase, so the output difference is the mean of the two
    half circuits' outputs.
    """
    frequency = FREQUENCIES[:1]
    sides = []
    for side in ("n", "p"):
        matrix, drive = half(point, frequency, 0.0, side=side)
        sides.append(np.linalg.solve(matrix, drive[..., None])[0, out, 0])
    return 20 * math.log10(abs(sides[0] + sides[1]) / 2)


def folding_pole(point):
    """Node pole and signal-path pole of the folding node, as core_fold reads them with the output held."""
    matrix, keep = half_circuit(point, FREQUENCIES, 0.0, held_output=True)
    drive = np.zeros((len(FREQUENCIES), len(keep)), dtype=complex)
    drive[:, 0] = 1.0
    voltages = np.linalg.solve(matrix, drive[..., None])[..., 0]
    fold, gate = voltages[:, 0], voltages[:, 1]
    phase = np.degrees(np.unwrap(np.angle(fold)))
    below = np.flatnonzero(phase <= -45)
    if below.size == 0:
        raise SolveError(f"ota1_core at {point.corner.name}: the folding node's phase never reaches -45 degrees")
    index = below[0]
    node = float(np.interp(-45, phase[index - 1:index + 1][::-1], FREQUENCIES[index - 1:index + 1][::-1]))

    cascode = point.devices[SIDES["n"]["cascode"]]
    omega = 2j * math.pi * FREQUENCIES
    drain = (
        cascode.total("gm") * (gate - fold) - (cascode.total("gmb") + cascode.total("gds")) * fold
        - omega * cascode.nf * (cascode.values["cdg"] * gate + cascode.values["cds"] * fold)
    )
    share = np.abs(drain)
    reference = np.interp(3.0, np.log10(FREQUENCIES), share)
    start = np.searchsorted(FREQUENCIES, 1e3)
    path = crossing(FREQUENCIES[start:], share[start:], reference / math.sqrt(2))
    if path is None:
        raise SolveError(f"ota1_core at {point.corner.name}: the cascode's share never falls 3 dB")
    return node, path


def output_capacitance(point):
    """The core's own capacitance at one output, with the CMFB sense gate counted whole."""
    names = SIDES["n"]
    devices = point.devices
    sense = devices[HALVES["b"]["sense"]]
    return (
        devices[names["cascode"]].total("cdd") + devices[names["pcascode"]].total("cdd") + sense.total("cgg")
    )


def integrator_load(corner, kit=kits.KIT):
    """cl to ground plus ci in series with cs, each a cap_cmim drawn for its typical value."""
    params = corner.params
    missing = [name for name in ("cl", "ci", "cs") if name not in params]
    if missing:
        raise SolveError(f"corner {corner.name}: no bench parameter {', '.join(missing)}")
    section = f"cap_{corner.cap}"
    cl, ci, cs = (kits.cmim_capacitance(params[name], section, kit) for name in ("cl", "ci", "cs"))
    return cl + ci * cs / (ci + cs), cl


def predict(point, kit=kits.KIT, half=None, out=OUT, pole=None, capacitance=None):
    """The figures that core_ac, core_fold and core_op print, from an operating point.

    half, out, pole and capacitance are another topology's half circuit, output node, folding poles and output
    capacitance, where it has its own.
    """
    half, pole, capacitance = half or half_circuit, pole or folding_pole, capacitance or output_capacitance
    full, light = integrator_load(point.corner, kit)
    gain_db, unity, margin = open_loop(point, full, half, out)
    _, unity_light, margin_light = open_loop(point, light, half, out)
    node, path = pole(point)
    nodes = point.nodes
    pair = point.devices[SIDES["n"]["pair"]]
    return {
        "gain_db": gain_db,
        "ft_mhz": unity / 1e6,
        "pm_deg": margin,
        "pm_light_deg": margin_light,
        "ft_light_mhz": unity_light / 1e6,
        "f_node_n_mhz": node / 1e6,
        "f_path_n_mhz": path / 1e6,
        "i_vdd_ua": nodes["i_vdd"] * 1e6,
        "out_cm_v": (nodes["outp"] + nodes["outn"]) / 2,
        "fold_v": nodes["fold"],
        "header_drop_mv": nodes["drop"] * 1e3,
        "c_out_ff": capacitance(point) * 1e15,
        "gm_pair_us": pair.total("gm") * 1e6,
        "gm_id_pair": pair.values["gm_id"],
    }
