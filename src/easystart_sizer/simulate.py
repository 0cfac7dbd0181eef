"""Bench decks run at a corner of the specification, for the figures that they print."""

import math
import re
import shutil
from pathlib import Path
from typing import NamedTuple

from . import kit as kits
from .spec import Corner
from .tables import run_decks

CORNER_LIBRARIES = (
    ("libs.tech/ngspice/models/cornerMOSlv.lib", "mos_{corner.process}"),
    ("libs.tech/ngspice/models/cornerRES.lib", "res_{corner.res}"),
    ("libs.tech/ngspice/models/cornerCAP.lib", "cap_{corner.cap}"),
)
RESISTOR_OSDI = "libs.tech/ngspice/osdi/r3_cmc.osdi"
RUN_NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.-]*")

# log lines
FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_@][\w.@#\[\]()]*)\s*=(?P<value>.*)$")
FAILED_MEASURE = re.compile(
    r"^\s*(?:error: measure\s+(?P<error>\S+)|\.?meas(?:ure)?\s+\w+\s+(?P<card>\S+).*failed!)", re.IGNORECASE
)
ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|no such command|^\s*undefined parameter|cannot compute substitute|unable to open|could not find"
    r"|too (few|many) parameters|unknown subckt|is not available or has zero length|is not a valid .* line",
    re.IGNORECASE,
)
# ngspice's closing memory report
NOTICE = re.compile(r"^Stack = \d+ bytes\.$")
# ngspice names the deck line of a parse error on a line of its own, with the cause on the next
PLACE = re.compile(r"^Netlist line no\. (\d+):")


class SimulationError(RuntimeError):
    pass


class Job(NamedTuple):
    name: str
    bench: Path
    netlists: tuple
    corner: Corner


def read_source(path, kind):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise SimulationError(f"{kind} {path}: no such file") from None
    except OSError as error:
        raise SimulationError(f"{kind} {path}: cannot read ({error.strerror})") from None


def parameter(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise SimulationError(f"parameter {name} = {value!r} is neither a number nor an expression")
    if isinstance(value, str):
        return f".param {name} = {{{value}}}"
    return f".param {name} = {value:.12g}"


def deck_text(bench, netlists, corner):
    """The bench with the corner's models, temperature and parameters and the netlists placed after its title."""
    if isinstance(netlists, (str, Path)):
        netlists = [netlists]
    title, _, body = read_source(bench, "bench").partition("\n")
    for path in netlists:
        read_source(path, "netlist")

    # The bench must leave models and temperature to us, or it would run at another corner unnoticed.
    for line_number, line in enumerate(body.splitlines(), start=2):
        if re.match(r"\s*\.(lib|temp)\b", line, re.IGNORECASE):
            raise SimulationError(f"bench {bench}: line {line_number} sets its own models or temperature ({line.strip()})")

    lines = [title, kits.ngspice_preamble()]
    # rppd is an OSDI model, which the table decks do not need
    lines += [".control", f"pre_osdi {kits.kit_file(RESISTOR_OSDI)}", ".endc"]
    for library, section in CORNER_LIBRARIES:
        lines.append(f'.lib "{kits.kit_file(library)}" {section.format(corner=corner)}')
    lines.append(f".temp {corner.temp:g}")
    lines.append(parameter("vdd", corner.vdd))
    lines += [parameter(name, value) for name, value in corner.params.items() if name != "vdd"]
    lines += [f'.include "{Path(path).resolve()}"' for path in netlists]
    lines.append(body)
    return "\n".join(lines)


def number(text):
    real, _, imaginary = text.partition(",")
    try:
        value = float(real)
        if imaginary and float(imaginary) != 0:
            return None
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_figures(text, name, log):
    """Every `name = value` line of a run's log, checked for errors and failed measures first."""
    for line in text.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed:
            measure = failed["error"] or failed["card"]
            raise SimulationError(f"run {name}: measure {measure} failed ({line.strip()}), see {log}")
    for line in text.splitlines():
        if ERROR.search(line):
            raise SimulationError(f"run {name}: ngspice reported an error ({line.strip()}), see {log}")

    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match is None or NOTICE.match(line.strip()):
            continue
        words = match["value"].split()
        value = number(words[0]) if words else None
        if value is None:
            raise SimulationError(
                f"run {name}: figure {match['name']} is not a number ({line.strip()}), see {log}"
            )
        figures[match["name"].lower()] = value
    if not figures:
        raise SimulationError(f"run {name}: the deck printed no figure, see {log}")
    return figures


def first_error(*texts):
    for text in texts:
        lines = text.splitlines()
        for index, line in enumerate(lines):
            place = PLACE.match(line)
            if place and index + 1 < len(lines) and lines[index + 1].strip():
                return f"deck line {place[1]}: {lines[index + 1].strip()}"
            if ERROR.search(line) or FAILED_MEASURE.match(line):
                return line.strip()
    return None


def read_run(name, task):
    source = task.netlist_file
    log = source.with_suffix(".log")
    # spicelib renames the log of a run that exits non-zero
    failed_log = source.with_suffix(".fail")
    console = source.with_suffix(".exe.log")
    texts = [path.read_text(errors="replace") for path in (log, failed_log, console) if path.exists()]

    if task.retcode != 0:
        shown = failed_log if failed_log.exists() else log
        cause = first_error(*texts) or getattr(task, "exception_text", None) or "no error line"
        raise SimulationError(f"run {name}: ngspice exited with code {task.retcode} ({cause}), see {shown}")
    if not log.exists():
        raise SimulationError(f"run {name}: ngspice wrote no log {log}, see {console}")
    if console.exists():
        cause = first_error(console.read_text(errors="replace"))
        if cause:
            raise SimulationError(f"run {name}: ngspice reported an error ({cause}), see {console}")
    return read_figures(log.read_text(errors="replace"), name, log)


def run_benches(jobs, folder, parallel=2, progress=None):
    """Run each job's bench in its own folder and return the figures of each job, in job order."""
    if parallel < 1:
        raise SimulationError(f"parallel must be at least 1, not {parallel}")
    jobs = [Job(*job) for job in jobs]
    names = [job.name for job in jobs]
    for name in names:
        if not isinstance(name, str) or not RUN_NAME.fullmatch(name):
            raise SimulationError(f"run name {name!r} must be letters, digits, '_', '.' or '-'")
        if names.count(name) > 1:
            raise SimulationError(f"run name {name} is given twice")

    # decks
    decks = []
    for job in jobs:
        try:
            decks.append(deck_text(job.bench, job.netlists, job.corner))
        except (SimulationError, kits.KitError) as error:
            raise SimulationError(f"run {job.name}: {error}") from None
    folder = Path(folder).resolve()
    results = [None] * len(jobs)

    def finish(index, task):
        results[index] = read_run(jobs[index].name, task)

    texts = []
    for job, deck in zip(jobs, decks):
        shutil.rmtree(folder / job.name, ignore_errors=True)
        texts.append((folder / job.name, job.name, deck))
    run_decks(texts, parallel, finish, SimulationError, progress)
    return results
