"""ota1_core with common-gate boosters, an all-steered top and a CMFB whose inputs are shifted.

The CMFB either drives cmc from a mirror load, compensated by capacitors to the outputs, or feeds a diode at cmc
that a replica of one folding node biases, so that the loop has one stage.

The core is solved as the core benches drive it, like the folded model beside it: bias lines from kit diodes,
inputs at vcmi and the outputs held at vcm plus the CMFB's common-mode shift plus a differential swing.
"""

import dataclasses
import math
import re

import numpy as np

from . import folded
from . import kit as kits
from .folded import GROUND, LEAST_VDS, TOLERANCE, SolveError, stamp
from .tables import TableError

SIDES = {
    "n": {
        "pair": "mpinp", "sink": "mnsinkn", "cascode": "mncasn", "booster": "mncgn", "booster_diode": "mpbdn",
        "booster_mirror": "mpbmn", "booster_sink": "mnbsn", "mos_cap": "mncompn", "steered": "mpcmn",
        "pcascode": "mpcasn", "shift": "mpshn",
    },
    "p": {
        "pair": "mpinn", "sink": "mnsinkp", "cascode": "mncasp", "booster": "mncgp", "booster_diode": "mpbdp",
        "booster_mirror": "mpbmp", "booster_sink": "mnbsp", "mos_cap": "mncompp", "steered": "mpcmp",
        "pcascode": "mpcasp", "shift": "mpshp",
    },
}
# fixed PMOS sources on pbias beside the steered ones, if the design has them
SOURCES = {"n": "mpsrcn", "p": "mpsrcp"}
# The replica kind: cmc is a diode, cascoded like the steered sources, and a scaled copy of one folding node
# (sink less the pair's and the other currents, held under vbg like the folding nodes) sets its current.
REPLICA = {"diode": "mpcmd", "cascode": "mpcmk", "sink": "mnrs", "source": "mprp", "gate": "mnrc"}
OPTIONAL_DEVICES = sorted(SOURCES.values()) + sorted(REPLICA.values())
PASSIVES = {
    "n": {"shift_resistor": "rshn", "bypass": "cbn", "nulling": "rzn", "compensation": "ccn"},
    "p": {"shift_resistor": "rshp", "bypass": "cbp", "nulling": "rzp", "compensation": "ccp"},
}
# CMFB halves: half a senses sp (outp shifted), half b senses sn; both compare with sr (vcm shifted)
HALVES = {
    "a": {"sense_tail": "mncmtoa", "reference_tail": "mncmtra", "sense": "mncmoa", "reference": "mncmra",
          "degeneration": "rdega", "out": "p"},
    "b": {"sense_tail": "mncmtob", "reference_tail": "mncmtrb", "sense": "mncmob", "reference": "mncmrb",
          "degeneration": "rdegb", "out": "n"},
}
SINGLE = {
    "header": "mphdr", "tail": "mptail", "vbg_source": "mpvbg", "vbg_diode": "mnvbg", "shift_reference": "mpshr",
    "cmfb_diode": "mpcmx", "cmfb_mirror": "mpcmm",
}
SINGLE_PASSIVES = {"reference_resistor": "rshr", "reference_bypass": "cbr"}
# optional: a resistor over the vbg diode, and nulling resistors in series with the compensation capacitors
VBG_RESISTOR = "rvbg"
NULLING = sorted(PASSIVES[side]["nulling"] for side in PASSIVES)
HALF_KEYS = ("sense_tail", "reference_tail", "sense", "reference")
DEVICES = (
    sorted(SINGLE.values())
    + sorted(name for side in SIDES.values() for name in side.values())
    + sorted(half[key] for half in HALVES.values() for key in HALF_KEYS)
)
RESISTORS = sorted(
    [PASSIVES[side]["shift_resistor"] for side in PASSIVES]
    + [half["degeneration"] for half in HALVES.values()] + [SINGLE_PASSIVES["reference_resistor"]]
)
CAPACITORS = sorted(
    [PASSIVES[side][key] for side in PASSIVES for key in ("bypass", "compensation")]
    + [SINGLE_PASSIVES["reference_bypass"]]
)
COMPENSATION = sorted(PASSIVES[side]["compensation"] for side in PASSIVES)
ITERATIONS = 400
STARVED_PASSES = 30
# kit resistor model: corner library and the rppd model's temperature coefficients
RES_LIBRARY = "libs.tech/ngspice/models/cornerRES.lib"
RES_MODELS = "libs.tech/ngspice/models/resistors_mod.lib"
# rppd's drawn width grows by this much in the model (um)
RPPD_WIDTH_GROWTH = 0.006
NOMINAL_TEMP = 27.0


def rppd_constants(section, kit=kits.KIT):
    """Sheet resistance of a resistor corner (ohm) and the rppd model's tc1 and tc2, read from the kit."""
    text = kits.kit_file(RES_LIBRARY, kit).read_text()
    match = re.search(rf"^\.LIB {re.escape(section)}\s*$(.*?)^\.ENDL", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    sheet = re.search(r"^\s*\.param rsh_rppd\s*=\s*([0-9.eE+-]+)\s*$", match.group(1), re.MULTILINE) if match else None
    model = re.search(r"^\.model res_rppd .*?(?=^\.ends)", kits.kit_file(RES_MODELS, kit).read_text(),
                      re.MULTILINE | re.DOTALL)
    coefficients = {}
    for name in ("tc1", "tc2"):
        found = re.search(rf"^\+{name}=([0-9.eE+-]+)", model.group(0), re.MULTILINE) if model else None
        if found:
            coefficients[name] = float(found.group(1))
    if sheet is None or len(coefficients) != 2:
        raise SolveError(f"kit {kit}: cannot read the rppd sheet resistance of {section} and its tc1 and tc2")
    return float(sheet.group(1)), coefficients["tc1"], coefficients["tc2"]


def rppd_resistance(resistor, corner, kit=kits.KIT):
    """Body resistance of an rppd chain at a corner; the contacts' tens of ohms are left out."""
    sheet, tc1, tc2 = rppd_constants(f"res_{corner.res}", kit)
    rise = corner.temp - NOMINAL_TEMP
    segment = sheet * resistor["l"] / (resistor["w"] + RPPD_WIDTH_GROWTH)
    return resistor["segments"] * segment * (1 + tc1 * rise + tc2 * rise**2)


def cmim_value(capacitor, corner, kit=kits.KIT):
    """A drawn cap_cmim at a corner: plate area and edge."""
    plate, edge = kits.cmim_constants(f"cap_{corner.cap}", kit)
    return plate * capacitor["w"] * capacitor["l"] + 2 * edge * (capacitor["w"] + capacitor["l"])


class CommonGateCascode(folded.FoldedCascode):
    """The core at given sizes: devices is name to (model, l, nf) or (model, l, nf, w in um), passives is name to
    the checked rppd or cap_cmim entry, lines is name to (model, w, l, current)."""

    def __init__(self, lookup, devices, lines, vcmi, passives):
        missing = [name for name in DEVICES if name not in devices]
        if missing:
            raise SolveError(f"ota1_core: no size for {', '.join(missing)}")
        self.replica = all(name in devices for name in REPLICA.values())
        partial = [name for name in REPLICA.values() if name in devices]
        if partial and not self.replica:
            missing = [name for name in REPLICA.values() if name not in devices]
            raise SolveError(f"ota1_core: the replica CMFB has {', '.join(partial)} but no {', '.join(missing)}")
        capacitors = [name for name in CAPACITORS if not (self.replica and name in COMPENSATION)]
        missing = [name for name in RESISTORS + capacitors if name not in passives]
        if missing:
            raise SolveError(f"ota1_core: no resistor or capacitor {', '.join(missing)}")
        nulling = [name for name in NULLING if name in passives]
        if nulling and len(nulling) != len(NULLING):
            raise SolveError(f"ota1_core: nulling resistor {nulling[0]} has no partner on the other side")
        resistors = RESISTORS + nulling + ([VBG_RESISTOR] if VBG_RESISTOR in passives else [])
        wrong = [name for name in resistors if passives[name]["model"] != "rppd"]
        wrong += [name for name in CAPACITORS if name in passives and passives[name]["model"] != "cap_cmim"]
        if wrong:
            raise SolveError(f"ota1_core.{wrong[0]}: expected rppd for a resistor and cap_cmim for a capacitor")
        missing = [name for name in folded.LINES if name not in lines]
        if missing:
            raise SolveError(f"ota1_core: no bias line {', '.join(missing)}")
        self.lookup = lookup
        self.sizes = devices
        self.lines = lines
        self.vcmi = vcmi
        self.passives = passives
        self.sources = all(name in devices for name in SOURCES.values())

    def query(self, device, corner, method, value):
        # a length between the tables' lengths is read at the two beside it, interpolated in 1/l
        try:
            lengths = self.lookup.table(device.model, corner.table).lengths_um
        except TableError as error:
            raise SolveError(f"ota1_core.{device.name} at {corner.name}: {error}") from None
        if np.isclose(lengths, device.l, rtol=0, atol=1e-6).any():
            return super().query(device, corner, method, value)
        shorter, longer = lengths[lengths < device.l], lengths[lengths > device.l]
        if method != "at_vgs" or not shorter.size or not longer.size:
            raise SolveError(
                f"ota1_core.{device.name} at {corner.name}: l {device.l:g} um is no table length, and the model"
                " reads such a device only at a gate voltage between two table lengths"
            )
        short, long = float(shorter.max()), float(longer.min())
        weight = (1 / device.l - 1 / long) / (1 / short - 1 / long)
        low = super().query(dataclasses.replace(device, l=short), corner, method, value)
        high = super().query(dataclasses.replace(device, l=long), corner, method, value)
        return {key: weight * low[key] + (1 - weight) * high[key] for key in low}

    def resistance(self, name, corner):
        try:
            return rppd_resistance(self.passives[name], corner)
        except kits.KitError as error:
            raise SolveError(str(error)) from None

    def capacitance(self, name, corner):
        try:
            return cmim_value(self.passives[name], corner)
        except kits.KitError as error:
            raise SolveError(str(error)) from None

    def half_sources(self, d, half, corner, nodes, nbias, gates, drains):
        """Source nodes of one CMFB half, its sense and reference sides joined by the degeneration resistor.

        gates and drains give the sense and reference devices' gate and drain voltages. Newton steps on both
        nodes at once, limited to 50 mV, halved where a device falls under its table.
        """
        names = HALVES[half]
        conductance = 1 / self.resistance(names["degeneration"], corner)
        voltages = np.array([nodes[f"cmto{half}"], nodes[f"cmtr{half}"]])
        good, step = None, np.zeros(2)
        for _ in range(80):
            sense_node, reference_node = (float(value) for value in voltages)
            try:
                sense = self.at_vgs(
                    d[names["sense"]], corner, gates[0] - sense_node, drains[0] - sense_node, sense_node
                )
                reference = self.at_vgs(
                    d[names["reference"]], corner, gates[1] - reference_node, drains[1] - reference_node, reference_node
                )
                sense_tail = self.at_vgs(d[names["sense_tail"]], corner, nbias, sense_node, 0.0)
                reference_tail = self.at_vgs(d[names["reference_tail"]], corner, nbias, reference_node, 0.0)
            except SolveError:
                if good is None or np.max(np.abs(step)) < TOLERANCE:
                    raise
                step = step / 2
                voltages = good + step
                continue
            good = voltages.copy()
            across = (sense_node - reference_node) * conductance
            error = np.array([
                sense.current - sense_tail.current - across,
                reference.current - reference_tail.current + across,
            ])
            jacobian = np.array([
                [-self.source_conductance(sense) - sense_tail.total("gds") - conductance, conductance],
                [conductance, -self.source_conductance(reference) - reference_tail.total("gds") - conductance],
            ])
            step = np.clip(-np.linalg.solve(jacobian, error), -0.05, 0.05)
            voltages = voltages + step
            if np.max(np.abs(step)) < TOLERANCE / 10:
                nodes[f"cmto{half}"], nodes[f"cmtr{half}"] = (float(value) for value in voltages)
                return sense, reference
        raise SolveError(f"ota1_core CMFB half {half} at {corner.name}: its source nodes do not settle")

    @staticmethod
    def source_conductance(device):
        return device.total("gm") + device.total("gmb") + device.total("gds")

    def replica_share(self, d, corner, nodes, lines, vddi, drop, iteration):
        """Current of the cmc diode less the replica's, which the CMFB halves must make up.

        The replica's sink, on nbias, carries its share of the pair's and the other currents, and the rest
        passes its common-gate device, which holds the replica node under vbg as the boosters hold the folding
        nodes, into cmc.
        """
        nbias, pbias, pcas = lines
        sink = self.at_vgs(d[REPLICA["sink"]], corner, nbias, nodes["rf"], 0.0)
        source = self.at_vgs(d[REPLICA["source"]], corner, pbias - drop, vddi - nodes["rf"], drop)
        current = sink.current - source.current
        # a replica still starved once the drop has settled stops the solve, even where the stand-in settled it
        if current <= 0 and iteration >= STARVED_PASSES:
            raise SolveError(
                f"ota1_core at {corner.name}: the replica's source carries {-current * 1e6:.3g} uA more than its"
                " sink, so nothing is left for the cmc diode"
            )
        if current <= 0:
            current = 0.05 * sink.current
        gate = self.at_current(d[REPLICA["gate"]], corner, current, nodes["cmc"] - nodes["rf"], nodes["rf"])
        nodes["rf"] = nodes["vbg"] - gate.vgs
        diode = self.at_vgs(d[REPLICA["diode"]], corner, vddi - nodes["cmc"], vddi - nodes["cmd"], drop)
        cascode = d[REPLICA["cascode"]]
        nodes["cmd"] = self.cascode_source(cascode, corner, diode.current, pcas, nodes["cmc"], nodes["cmd"])
        return diode.current - current

    def operating_point(self, corner, swing=0.0):
        """Node voltages and device operating points with outp and outn at vcm + shift +- swing.

        The bench's servo holds the differential output, so the pair splits its current as the sides need. The
        steered sources carry what the sinks leave after the pair, the boosters and the shift currents, and the CMFB
        sets the shift where the sense devices' current, mirrored onto cmc by mpcmm at its own vds, meets the
        reference devices' (and, in the replica kind, the cmc diode's current less the replica's).
        """
        vdd = corner.vdd
        vcm = vdd / 2
        nbias = self.line_voltage("nbias", corner)
        pbias = self.line_voltage("pbias", corner)
        pcas = vdd - self.line_voltage("pcas", corner)
        shift_resistance = {
            "p": self.resistance(PASSIVES["p"]["shift_resistor"], corner),
            "n": self.resistance(PASSIVES["n"]["shift_resistor"], corner),
            "r": self.resistance(SINGLE_PASSIVES["reference_resistor"], corner),
        }
        shift_sources = {"p": SIDES["p"]["shift"], "n": SIDES["n"]["shift"], "r": SINGLE["shift_reference"]}
        d = {name: self.device(name) for name in self.sizes}
        nodes = {
            "drop": 0.0, "tail": self.vcmi + 0.5, "vbg": 0.5, "vbgd": 0.5, "shift": 0.0, "cmx": vdd - 0.5,
            "cmc": vdd - 0.5, "rf": 0.2, "cmd": min(pcas + 0.45, vdd - 0.05),
        }
        # a resistor over the vbg diode sets the folding nodes by its drop once the diode matches the boosters
        vbg_resistance = self.resistance(VBG_RESISTOR, corner) if VBG_RESISTOR in self.passives else 0.0
        for side in SIDES:
            # the PMOS cascodes start well above their tables' gm/ID peak, since the Newton steps cannot start below it
            top = min(pcas + 0.45, vdd - 0.05)
            nodes.update({f"ncg{side}": 0.8, f"top{side}": top, f"fold{side}": 0.2, f"db{side}": vdd - 0.5})
        for shifted in shift_sources:
            nodes[f"s{shifted}"] = vcm + 0.1
        for half in HALVES:
            nodes[f"cmto{half}"] = nodes[f"cmtr{half}"] = 0.2

        for iteration in range(ITERATIONS):
            previous = dict(nodes)
            drop = nodes["drop"]
            vddi = vdd - drop
            outs = {"p": vcm + nodes["shift"] + swing, "n": vcm + nodes["shift"] - swing, "r": vcm}

            # vbg, then each folding node a booster vgs under it at the booster sink's current
            tail = self.at_vgs(d["mptail"], corner, pbias - drop, vddi - nodes["tail"], drop)
            vbg_source = self.at_vgs(d["mpvbg"], corner, pbias - drop, vddi - nodes["vbg"], drop)
            diode_vgs = self.at_current(d["mnvbg"], corner, vbg_source.current, nodes["vbgd"], 0.0).vgs
            nodes["vbgd"] = diode_vgs
            nodes["vbg"] = diode_vgs + vbg_source.current * vbg_resistance
            # each output also takes its shift current, which reaches it through the shift resistor
            shift_current = {
                shifted: self.at_vgs(d[name], corner, pbias - drop, vddi - nodes[f"s{shifted}"], drop).current
                for shifted, name in shift_sources.items()
            }
            left, drawn = {}, {}
            for side, names in SIDES.items():
                booster_sink = self.at_vgs(d[names["booster_sink"]], corner, nbias, nodes[f"ncg{side}"], 0.0)
                mirror = self.at_current(
                    d[names["booster_mirror"]], corner, booster_sink.current, vddi - nodes[f"ncg{side}"], drop
                )
                diode = self.at_vgs(d[names["booster_diode"]], corner, mirror.vgs, mirror.vgs, drop)
                nodes[f"db{side}"] = vddi - mirror.vgs
                fold = nodes[f"fold{side}"]
                booster = self.at_current(d[names["booster"]], corner, diode.current, nodes[f"db{side}"] - fold, fold)
                nodes[f"fold{side}"] = nodes["vbg"] - booster.vgs
                sink = self.at_vgs(d[names["sink"]], corner, nbias, nodes[f"fold{side}"], 0.0)
                drawn[side] = sink.current - booster.current
                left[side] = drawn[side] - shift_current[side]
                if self.sources:
                    source = self.at_vgs(d[SOURCES[side]], corner, pbias - drop, vddi - nodes[f"top{side}"], drop)
                    left[side] -= source.current

            steered = sum(left.values()) - tail.current
            # The first passes run without the header drop, which can leave the tail too strong when cold, so a
            # shortfall only stops the solve once the drop has settled.
            if steered <= 0 and iteration < STARVED_PASSES:
                steered = 0.05 * tail.current
            elif steered <= 0:
                raise SolveError(
                    f"ota1_core at {corner.name}: the pair and the boosters take {-steered * 1e6:.3g} uA more than"
                    " the sinks carry after the shift currents, so the steered sources have nothing left"
                )
            nodes["cmc"] = self.steered_gate(d, corner, steered, nodes, SIDES, vddi, drop)
            pair_gates = []
            for side, names in SIDES.items():
                top = nodes[f"top{side}"]
                branch = self.at_vgs(d[names["steered"]], corner, vddi - nodes["cmc"], vddi - top, drop).current
                if self.sources:
                    branch += d[SOURCES[side]].current
                nodes[f"top{side}"] = self.cascode_source(d[names["pcascode"]], corner, branch, pcas, outs[side], top)
                branch += shift_current[side]
                fold = nodes[f"fold{side}"]
                nodes[f"ncg{side}"] = self.cascode_gate(
                    d[names["cascode"]], corner, branch, fold, outs[side], nodes[f"ncg{side}"]
                )
                pair = self.at_current(d[names["pair"]], corner, drawn[side] - branch, nodes["tail"] - fold, 0.0)
                pair_gates.append(pair.vgs)
            nodes["tail"] = self.vcmi + sum(pair_gates) / 2

            # CMFB inputs, each lifted by its shift current through its resistor
            for shifted in shift_sources:
                nodes[f"s{shifted}"] = outs[shifted] + shift_current[shifted] * shift_resistance[shifted]

            # CMFB halves, the sense devices into the diode and the references into cmc
            sensed, references, slope = 0.0, 0.0, 0.0
            for half, names in HALVES.items():
                gates = (nodes[f"s{names['out']}"], nodes["sr"])
                sense, reference = self.half_sources(d, half, corner, nodes, nbias, gates, (nodes["cmx"], nodes["cmc"]))
                sensed += sense.current
                references += reference.current
                degeneration = self.resistance(names["degeneration"], corner)
                slope += 2 / (1 / sense.total("gm") + degeneration + 1 / reference.total("gm"))
            diode = self.at_current(d["mpcmx"], corner, sensed, vddi - nodes["cmx"], drop)
            nodes["cmx"] = vddi - diode.vgs
            mirrored = self.at_vgs(d["mpcmm"], corner, diode.vgs, vddi - nodes["cmc"], drop).current
            # the outputs rise until the mirrored sense current meets the references', less what the cmc diode
            # draws beyond the replica's current
            unbalance = references - mirrored
            if self.replica:
                unbalance -= self.replica_share(d, corner, nodes, (nbias, pbias, pcas), vddi, drop, iteration)
            nodes["shift"] += 0.5 * unbalance / slope

            nodes["i_vdd"] = (
                tail.current + vbg_source.current + diode.current + d["mpcmm"].current
                + sum(d[name].current for name in shift_sources.values())
                + sum(
                    d[SIDES[side][key]].current
                    for side in SIDES for key in ("steered", "booster_diode", "booster_mirror")
                )
                + (sum(d[name].current for name in SOURCES.values()) if self.sources else 0.0)
                + (d[REPLICA["diode"]].current + d[REPLICA["source"]].current if self.replica else 0.0)
            )
            nodes["drop"] = self.header_drop(corner, nodes["i_vdd"])
            change = max(abs(nodes[key] - previous[key]) for key in previous)
            if change < TOLERANCE and (not self.replica or iteration >= STARVED_PASSES):
                break
        else:
            raise SolveError(f"ota1_core at {corner.name}: the operating point does not settle (swing {swing:g} V)")

        nodes.update(vdd=vdd, vddi=vdd - nodes["drop"], nbias=nbias, pbias=vdd - pbias, pcas=pcas, vcm=vcm)
        nodes["fold"] = nodes["foldn"]
        nodes["outp"], nodes["outn"] = vcm + nodes["shift"] + swing, vcm + nodes["shift"] - swing
        self.at_vgs(d["mphdr"], corner, vdd, max(nodes["drop"], LEAST_VDS), 0.0)
        for side, names in SIDES.items():
            self.at_vgs(d[names["mos_cap"]], corner, nodes[f"ncg{side}"], LEAST_VDS, 0.0)
        lines = {"nbias": nbias, "pbias": pbias, "pcas": vdd - pcas}
        passives = {
            name: self.resistance(name, corner) if name in RESISTORS else self.capacitance(name, corner)
            for name in RESISTORS + CAPACITORS if name in self.passives
        }
        if VBG_RESISTOR in self.passives:
            passives[VBG_RESISTOR] = vbg_resistance
        for name in NULLING:
            if name in self.passives:
                passives[name] = self.resistance(name, corner)
        return folded.OperatingPoint(corner, nodes, d, lines, passives)

    def margins(self, point):
        """vds - vdsat of every device that must stay saturated."""
        skip = {SINGLE["header"]} | {SIDES[side]["mos_cap"] for side in SIDES}
        return {name: device.margin for name, device in point.devices.items() if name not in skip}

    def figures(self, point):
        return predict(point)

    def range_figures(self, point):
        return {"gain_db": folded.differential_gain(point, half_circuit, OUT)}


# nodes of the differential half circuit; vbg, cmc, cmx and sr sit at AC ground for a differential signal
FOLD, GATE, OUT, TOP, DRAIN, SENSE_SOURCE, REFERENCE_SOURCE, SHIFTED, NULL = range(9)
SIZE = 9


def stamp_conductance(matrix, first, second, value):
    for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
        if row != GROUND and column != GROUND:
            matrix[..., row, column] += sign * value


def half_circuit(point, frequency, load, side="n", held_output=False):
    """Admittance matrix and drive of one side for a differential input."""
    names = SIDES[side]
    passives = PASSIVES[side]
    half = HALVES["a" if side == "p" else "b"]
    devices = point.devices
    values = point.passives
    omega = 2j * math.pi * frequency
    matrix = np.zeros((len(frequency), SIZE, SIZE), dtype=complex)
    stamp(matrix, frequency, devices[names["pair"]], FOLD, GROUND, GROUND)
    stamp(matrix, frequency, devices[names["sink"]], FOLD, GROUND, GROUND)
    stamp(matrix, frequency, devices[names["cascode"]], OUT, GATE, FOLD)
    stamp(matrix, frequency, devices[names["booster"]], DRAIN, GROUND, FOLD)
    stamp(matrix, frequency, devices[names["booster_diode"]], DRAIN, DRAIN, GROUND)
    stamp(matrix, frequency, devices[names["booster_mirror"]], GATE, DRAIN, GROUND)
    stamp(matrix, frequency, devices[names["booster_sink"]], GATE, GROUND, GROUND)
    stamp(matrix, frequency, devices[names["mos_cap"]], GROUND, GATE, GROUND)
    stamp(matrix, frequency, devices[names["pcascode"]], OUT, GROUND, TOP)
    stamp(matrix, frequency, devices[names["steered"]], TOP, GROUND, GROUND)
    if SOURCES[side] in devices:
        stamp(matrix, frequency, devices[SOURCES[side]], TOP, GROUND, GROUND)

    # shifted CMFB input and the half that senses it
    stamp(matrix, frequency, devices[names["shift"]], SHIFTED, GROUND, GROUND)
    stamp_conductance(matrix, SHIFTED, OUT, 1 / values[passives["shift_resistor"]])
    stamp_conductance(matrix, SHIFTED, OUT, omega * values[passives["bypass"]])
    stamp(matrix, frequency, devices[half["sense"]], GROUND, SHIFTED, SENSE_SOURCE)
    stamp(matrix, frequency, devices[half["reference"]], GROUND, GROUND, REFERENCE_SOURCE)
    stamp(matrix, frequency, devices[half["sense_tail"]], SENSE_SOURCE, GROUND, GROUND)
    stamp(matrix, frequency, devices[half["reference_tail"]], REFERENCE_SOURCE, GROUND, GROUND)
    stamp_conductance(matrix, SENSE_SOURCE, REFERENCE_SOURCE, 1 / values[half["degeneration"]])

    # compensation from the output to cmc, where the common-mode loop has two stages
    if passives["compensation"] in values:
        stamp_conductance(matrix, OUT, NULL, omega * values[passives["compensation"]])
    if passives["nulling"] in values:
        stamp_conductance(matrix, NULL, GROUND, 1 / values[passives["nulling"]])
    else:
        # no nulling resistor: the capacitor's far node is cmc itself
        matrix[..., NULL, NULL] += 1.0
    matrix[:, OUT, OUT] += omega * load
    drive = np.zeros((len(frequency), SIZE), dtype=complex)
    drive[:, FOLD] = folded.input_drive(frequency, devices[names["pair"]])
    if held_output:
        keep = [index for index in range(SIZE) if index != OUT]
        return matrix[:, keep][:, :, keep], keep
    return matrix, drive


def folding_pole(point):
    """Node pole and signal-path pole of the folding node with the output held, as core_fold reads them."""
    matrix, keep = half_circuit(point, folded.FREQUENCIES, 0.0, held_output=True)
    frequencies = folded.FREQUENCIES
    drive = np.zeros((len(frequencies), len(keep)), dtype=complex)
    drive[:, keep.index(FOLD)] = 1.0
    voltages = np.linalg.solve(matrix, drive[..., None])[..., 0]
    fold, gate = voltages[:, keep.index(FOLD)], voltages[:, keep.index(GATE)]
    phase = np.degrees(np.unwrap(np.angle(fold)))
    below = np.flatnonzero(phase <= -45)
    if below.size == 0:
        raise SolveError(f"ota1_core at {point.corner.name}: the folding node's phase never reaches -45 degrees")
    index = below[0]
    node = float(np.interp(-45, phase[index - 1:index + 1][::-1], frequencies[index - 1:index + 1][::-1]))

    cascode = point.devices[SIDES["n"]["cascode"]]
    omega = 2j * math.pi * frequencies
    drain = (
        cascode.total("gm") * (gate - fold) - (cascode.total("gmb") + cascode.total("gds")) * fold
        - omega * (cascode.total("cdg") * gate + cascode.total("cds") * fold)
    )
    share = np.abs(drain)
    reference = np.interp(3.0, np.log10(frequencies), share)
    start = np.searchsorted(frequencies, 1e3)
    path = folded.crossing(frequencies[start:], share[start:], reference / math.sqrt(2))
    if path is None:
        raise SolveError(f"ota1_core at {point.corner.name}: the cascode's share never falls 3 dB")
    return node, path


def output_capacitance(point):
    """The core's own capacitance at one output, with the bypass and compensation capacitors counted whole."""
    names = SIDES["n"]
    devices = point.devices
    return (
        devices[names["cascode"]].total("cdd") + devices[names["pcascode"]].total("cdd")
        + point.passives[PASSIVES["n"]["bypass"]] + point.passives.get(PASSIVES["n"]["compensation"], 0.0)
    )


def predict(point, kit=kits.KIT):
    """The figures that core_ac, core_fold and core_op print, from an operating point."""
    return folded.predict(point, kit, half_circuit, OUT, folding_pole, output_capacitance)
