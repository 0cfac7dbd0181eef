"""Netlists from the design file and the cell templates."""

import math
import re
import tomllib
from pathlib import Path

import jinja2

from . import recovery, wake

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd",)
CAPACITORS = ("cap_cmim",)
FINGER_UM = 2.0
DEVICE_KEYS = {"model", "w", "l", "nf", "group", "role"}
RESISTOR_KEYS = {"model", "w", "l", "segments"}
CAPACITOR_KEYS = {"model", "w", "l", "plate"}
ROLES = ("active", "switch", "cap", "reference")
RANGES = {"w": (0.15, 10.0), "l": (0.13, 10.0)}
# A resistor segment may be up to 400 um long. A long resistor is drawn in several segments to keep the cell square.
RESISTOR_RANGES = {"w": (0.5, 10.0), "l": (0.5, 400.0)}
# the kit's Magic generator draws cap_cmim sides of 2 to 30 um
CAPACITOR_RANGES = {"w": (2.0, 30.0), "l": (2.0, 30.0)}
RAILS = ("vdd", "vss")

TEMPLATES = Path(__file__).parent / "templates"


class DesignError(ValueError):
    pass


def load_design(path, kind="design file"):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"{path}: no such {kind}") from None
    except OSError as error:
        raise DesignError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None


def check_number(where, field, value, limits):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}.{field}: not a number: {value!r}")
    low, high = limits
    if not low <= value <= high:
        raise DesignError(f"{where}.{field}: {value} um is outside {low} to {high} um")
    return float(value)


def check_passive(where, entry, keys, ranges, optional=()):
    unknown = sorted(set(entry) - keys)
    if unknown:
        raise DesignError(f"{where}: unknown key {unknown[0]}")
    missing = sorted(keys - set(entry) - set(optional))
    if missing:
        raise DesignError(f"{where}: missing field {missing[0]}")
    device = {"model": entry["model"], "role": entry["model"]}
    for field, limits in ranges.items():
        device[field] = check_number(where, field, entry[field], limits)
    return device


def check_resistor(where, entry):
    device = check_passive(where, entry, RESISTOR_KEYS, RESISTOR_RANGES)
    segments = entry["segments"]
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise DesignError(f"{where}.segments: not a positive whole number: {segments!r}")
    device["segments"] = segments
    return device


def check_capacitor(where, entry):
    """A capacitor with a plate has its bottom plate on that rail; one without has both nets set by the template."""
    device = check_passive(where, entry, CAPACITOR_KEYS, CAPACITOR_RANGES, optional=("plate",))
    if "plate" in entry:
        if entry["plate"] not in RAILS:
            raise DesignError(f"{where}.plate: {entry['plate']!r} is no rail, expected one of {', '.join(RAILS)}")
        device["plate"] = entry["plate"]
    return device


def check_device(cell, name, entry):
    where = f"{cell}.{name}"
    if not isinstance(entry, dict):
        raise DesignError(f"{where}: expected a table of device fields")
    if entry.get("model") in RESISTORS:
        return check_resistor(where, entry)
    if entry.get("model") in CAPACITORS:
        return check_capacitor(where, entry)
    unknown = sorted(set(entry) - DEVICE_KEYS)
    if unknown:
        raise DesignError(f"{where}: unknown key {unknown[0]}")
    for field in ("model", "l", "nf"):
        if field not in entry:
            raise DesignError(f"{where}: missing field {field}")
    if entry["model"] not in MODELS:
        raise DesignError(f"{where}.model: unknown model {entry['model']!r}")

    role = entry.get("role", "active")
    if role not in ROLES:
        raise DesignError(f"{where}.role: unknown role {role!r}")
    device = {"model": entry["model"], "group": entry.get("group", name), "role": role}
    for field in ("w", "l"):
        device[field] = check_number(where, field, entry.get(field, FINGER_UM), RANGES[field])
    nf = entry["nf"]
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise DesignError(f"{where}.nf: not a positive whole number: {nf!r}")
    device["nf"] = nf
    device["w_total"] = f"{device['w'] * nf:.4g}"
    return device


class Fields(dict):
    """One device's fields, naming a field that the template asks for and the device lacks."""

    def __init__(self, where, entry):
        super().__init__(entry)
        self.where = where

    def __missing__(self, key):
        raise DesignError(f"{self.where}: missing field {key}")


class Devices(dict):
    """Device table that remembers what the template asked for."""

    def __init__(self, cell, entries):
        super().__init__(entries)
        self.cell = cell
        self.used = set()

    def __getitem__(self, name):
        if name not in self:
            raise DesignError(f"{self.cell}.{name}: missing device in the design file")
        self.used.add(name)
        return Fields(f"{self.cell}.{name}", super().__getitem__(name))


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def header(source):
    return f"generated by easystart-sizer views from {source}; edit the design file or the template, not this file"


def cell_devices(design, cell):
    if cell not in design:
        raise DesignError(f"{cell}: missing cell in the design file")
    if not isinstance(design[cell], dict):
        raise DesignError(f"{cell}: expected a table of devices")
    return {name: check_device(cell, name, entry) for name, entry in design[cell].items()}


def render_top(cell, source="design file"):
    """A cell made of other cells alone, with no devices of its own."""
    template = environment().get_template(f"{cell}.spice.j2")
    return template.render(header=header(source))


def render_cell(design, cell, source="design file"):
    entries = cell_devices(design, cell)
    devices = Devices(cell, entries)
    template = environment().get_template(f"{cell}.spice.j2")
    text = template.render(devices=devices, header=header(source))

    unused = sorted(set(entries) - devices.used)
    if unused:
        raise DesignError(f"{cell}.{unused[0]}: unknown key, no such device in the {cell} template")
    return text


INSTANCE = re.compile(r"^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_\w+)\s+(.*)$")


def netlist_devices(text):
    """Device list with nets, read back from a rendered netlist."""
    devices = []
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if not match:
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = dict(item.split("=") for item in rest.split())
        nf = int(values["ng"])
        devices.append({
            "name": name, "model": model,
            "w": round(float(values["w"].rstrip("u")) / nf, 4),
            "l": float(values["l"].rstrip("u")), "nf": nf,
            "d": drain, "g": gate, "s": source, "b": bulk,
        })
    return devices


def netlist_passives(text):
    """Resistor segments and capacitors with their nets, read back from a rendered netlist."""
    shapes = {
        "rppd": (("a", "b", "body"), "x<name> <a> <b> <body> rppd w=<w>u l=<l>u"),
        "cap_cmim": (("top", "bottom"), "x<name> <top> <bottom> cap_cmim w=<w>u l=<l>u"),
    }
    passives = []
    for line in text.splitlines():
        words = line.split()
        models = [word for word in words if word in shapes]
        if not words or not words[0].startswith("x") or not models:
            continue
        model = models[0]
        terminals, form = shapes[model]
        sizes = dict(word.split("=", 1) for word in words[len(terminals) + 2:] if "=" in word)
        try:
            if words[len(terminals) + 1] != model or len(words) != len(terminals) + 4:
                raise ValueError
            w, l = (float(sizes[key].removesuffix("u")) for key in ("w", "l"))
        except (IndexError, KeyError, ValueError):
            raise DesignError(f"{words[0]}: cannot read the {model} line, expected {form}: {line.strip()}") from None
        entry = {"name": words[0][1:], "model": model, "w": w, "l": l}
        entry.update(zip(terminals, words[1:]))
        passives.append(entry)
    return passives


def subckt_ports(text, cell):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise DesignError(f"{cell}: no .subckt line in the netlist")


def render_bench(name, design, cell, source="design file"):
    """A bench deck whose device lines come from the cell's netlist."""
    entries = cell_devices(design, cell)
    netlist = netlist_devices(render_cell(design, cell, source))
    active = [device for device in netlist if entries[device["name"]]["role"] == "active"]
    mirrors = [
        device for device in active
        if device["g"] in ("nbias", "pbias") and device["l"] == 1.0 and device["w"] == FINGER_UM
    ]
    template = environment().get_template(f"benches/{name}.sp.j2")
    bias = design.get("bias", {}).get(cell)
    if bias is None:
        raise DesignError(f"{cell}: no bias lines for its benches in {source}")
    output_range = design.get("range_ends", {}).get(cell, {}).get("range_v")
    if output_range is None and name == "core_swing":
        raise DesignError(f"{source}: no output range of {cell!r} for the core_swing bench")
    return template.render(header=header(source), active=active, mirrors=mirrors, bias=bias, output_range=output_range)


# CI form of the wake schedule (us): on time, short and long off times, supply ramp, reference run
WAKE = {
    "on": 2.5, "short": 0.2, "long": 20.0, "ramp": 1.0, "reference": 4.0,
    "lines": ("nbias", "pbias", "pcas", "nref", "nstart"), "fractions": (0.5, 0.6, 0.7, 0.8, 0.9),
}


# supply ramps of the ramp bench from empty capacitors (us)
RAMPS = (0.01, 100.0)


# CI form of the integrator bench: clock edges, gaps and the held steps' schedule (s, us for the run lengths).
# After the .ic release from vdd/2 a start at the range's end took until 0.3 us for its common mode to move less
# than recorded.START_DRIFT in 50 ns, so the first idle is 0.4 us. From the preset common mode the held steps
# start after a second, shorter one.
INTEGRATOR = {
    "edge": 0.5e-9, "delay": 1e-9, "gap": 3e-9, "step": 2e-9,
    "idle": 0.4, "settled_idle": 0.1, "hold": 0.6, "light": 0.2, "periods": 10,
}


# common-mode push of the recovery bench (V, s), and the band of its post script for the bench's own estimate
RECOVERY = {
    "push_v": 0.1, "push_at": 100e-9, "push_width": 2e-9, "length": 600e-9, "step": 0.5e-9,
    "log_band": math.log(1 / recovery.BAND),
}


def integrator_cases(range_v):
    """Held steps: from the middle and from each end of the output range, by vfs and by the loop's largest step.

    drive is the sampled level less the reference level in units of vfs, so that each output step is cs/ci times
    drive times vfs. From an end only the step back into the range is taken, since the loop never steps outward
    from its greatest or least state.
    """
    span = 2 * range_v
    return [
        {"start": 0.0, "drive": 1, "about": "from the middle, up by vfs"},
        {"start": 0.0, "drive": -1, "about": "from the middle, down by vfs"},
        {"start": span, "drive": -1, "about": "from the top end, down by vfs"},
        {"start": -span, "drive": 1, "about": "from the bottom end, up by vfs"},
        {"start": span, "drive": -2, "about": "from the top end, down by twice vfs, the loop's largest step"},
        {"start": -span, "drive": 2, "about": "from the bottom end, up by twice vfs"},
    ]


def integrator_starts(cases):
    """The held steps' differential starts, each once, in the order that the steps first use them."""
    return list(dict.fromkeys(case["start"] for case in cases))


def top_bench_data(design, source):
    """Values that the ac, swing and integrator benches take from the sizes file."""
    switches = design.get("integrator")
    if switches is None:
        raise DesignError(f"{source}: no integrator switches")
    cell = switches.get("cell")
    bias = design.get("bias", {}).get(cell)
    if bias is None:
        raise DesignError(f"{source}: no bias lines of {cell!r} for the integrator")
    output_range = design.get("range_ends", {}).get(cell, {}).get("range_v")
    if output_range is None:
        raise DesignError(f"{source}: no output range of {cell!r} for the integrator")
    cases = integrator_cases(output_range)
    return {
        "vcmi": bias["vcmi"], "switches": switches, "cases": cases, "starts": integrator_starts(cases),
        "timing": INTEGRATOR,
        "output_range": output_range, "recovery": RECOVERY,
    }


def render_top_bench(name, source="design file", design=None):
    # the bench's own reading of the wake time uses the same line band as the post script
    template = environment().get_template(f"benches/{name}.sp.j2")
    data = {}
    if name in ("ac", "swing", "integrator", "recovery"):
        if design is None:
            raise DesignError(f"{source}: the {name} bench needs the sizes file")
        data = top_bench_data(design, source)
    return template.render(
        header=header(source), ramps=RAMPS, slope_factor=wake.SLOPE_FACTOR,
        boltzmann_over_charge=wake.BOLTZMANN_OVER_CHARGE, **WAKE, **data,
    )
