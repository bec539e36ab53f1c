"""ngspice driver of the model's block characterisation."""

import re
import subprocess
import time
from pathlib import Path

import numpy as np

from tools import measure as tool_measure

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

SPICEINIT = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
    f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
]

# a failed operating point falls back to a transient one with no error line, so its note counts as one
ERROR_LINE = re.compile(r"^\s*(error\b|.*\bfailed!|.*=\s*failed\b|.*simulation\(s\) aborted|.*timestep too small"
                        r"|.*transient op started)", re.IGNORECASE)
VALUE_LINE = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*(\S+)(?:\s+at\s*=\s*\S+)?\s*$", re.IGNORECASE)
SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE_LINE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)", re.IGNORECASE)
SUPPLY_PARAM = re.compile(r"^\s*\.param(\s+vddd?\s*=\s*\S+)+\s*$", re.IGNORECASE)


class SpiceError(Exception):
    pass


def subcircuits(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error.strerror}") from None
    return {name.lower() for name in SUBCKT_LINE.findall(text)}


def _body(path, provided, seen=()):
    """Lines of a deck or an included file, its own includes resolved against its folder. A cell file
    whose subcircuits the netlist provides is left out; one that it doesn't (a parent that is not
    listed, such as the top level) is kept."""
    path = Path(path).resolve()
    if path in seen:
        raise SpiceError(f"{path} includes itself")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error.strerror}") from None
    body = []
    for line in lines:
        line = line.replace("$ROOT", str(ROOT))
        if SUPPLY_PARAM.match(line):
            continue
        include = INCLUDE_LINE.match(line)
        if include:
            target = (path.parent / include.group(1).strip("'\"")).resolve()
            if CELLS in target.parents and subcircuits(target) <= provided:
                continue
            # inlined rather than included, so that $ROOT inside it is replaced too
            body += [f"* from {target.relative_to(ROOT) if ROOT in target.parents else target}",
                     *_body(target, provided, (*seen, path))]
            continue
        body.append(line)
    return body


def _key(line):
    """The element that a line defines, or the first parameter of a .param line."""
    words = line.replace("=", " = ").split()
    if not words:
        return ""
    if words[0].lower() == ".param" and len(words) > 1:
        return words[1].lower()
    return words[0].lower()


def assemble(deck, header, netlist, control=None, replace=None):
    """A runnable deck from a project bench or a deck of the model's own. control, a list of lines, takes
    the place of the deck's .control block; replace maps an element or parameter name to the line that stands
    for it."""
    lines = _body(deck, subcircuits(netlist))
    title, body = lines[0], lines[1:]
    if replace:
        lookup = {name.lower(): text for name, text in replace.items()}
        missing = set(lookup) - {_key(line) for line in body}
        if missing:
            raise SpiceError(f"{deck}: no element or parameter {', '.join(sorted(missing))} to replace")
        body = [lookup.get(_key(line), line) for line in body]
    if control is not None:
        words = [line.strip().lower() for line in body]
        if ".control" in words:
            start, stop = words.index(".control"), words.index(".endc")
            body = body[:start] + body[stop + 1:]
            words = words[:start] + words[stop + 1:]
        end = words.index(".end") if ".end" in words else len(body)
        body = body[:end] + [".control", *control, ".endc"] + body[end:]
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, ""])


def write_spiceinit(folder):
    (Path(folder) / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")


class Run:
    def __init__(self, folder, name, values, seconds):
        self.folder, self.name, self.values, self.seconds = Path(folder), name, values, seconds

    def measure(self, name):
        return number(self.values, name, self.folder / f"{self.name}.log")

    def wave(self, filename, names):
        return read_wave(self.folder / filename, names)


def log_values(log, source):
    """Every "name = value" line of a log as {name: text}, a later line overriding an earlier one; a log
    with an error line has none."""
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise SpiceError(f"{source}: {'; '.join(errors[:3])}")
    values = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = match.group(2)
    return values


def read_log(path):
    try:
        return log_values(Path(path).read_text(), path)
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error.strerror}") from None


def number(values, name, source):
    if name.lower() not in values:
        raise SpiceError(f"{source}: no value printed for {name}")
    text = values[name.lower()]
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"{source}: {name} = {text} is not a number") from None
    if not np.isfinite(value):
        raise SpiceError(f"{source}: {name} = {text} is not finite")
    return value


def read_wave(path, names):
    """Columns of a wrdata file as {name: (scale, values)} arrays, one pair of columns for each name."""
    try:
        waves = tool_measure.read_wrdata(str(path), names)
    except tool_measure.MeasureError as error:
        raise SpiceError(str(error)) from None
    return {name: (np.array(scale), np.array(values)) for name, (scale, values) in waves.items()}


def run(deck, folder, name):
    """Runs a deck in batch mode in its own folder; an error line or a non-zero exit voids the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace")
    seconds = time.monotonic() - start
    log = folder / f"{name}.log"
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise SpiceError(f"{log}: ngspice exited with status {done.returncode}")
    return Run(folder, name, log_values(done.stdout, log), seconds)
