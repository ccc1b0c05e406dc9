"""Batch ngspice runs for the command benches.

A Runner owns one run folder with the kit's start-up file in it, writes
each deck there, runs ngspice in batch mode and checks the log and the
output files. Every failure raises SimulationError.
"""

import importlib.util
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
TIMEOUT = 1800.0

# log lines that void a run, matched case-insensitively
FAILURE_MARKS = ("simulation(s) aborted", "timestep too small")

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


# netlist text

def strip_includes(text):
    """Text without its .include, .inc and .lib lines."""
    return "".join(line for line in text.splitlines(keepends=True)
                   if not INCLUDE.match(line))


def subcircuit(text, name):
    """The .subckt NAME ... .ends block of a netlist text, includes removed."""
    start = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}\s", re.IGNORECASE)
    end = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
    block = []
    inside = False
    for line in text.splitlines():
        if not inside and start.match(line + " "):
            inside = True
        if inside:
            block.append(line)
            if end.match(line):
                break
    if not block:
        raise SimulationError(f"no subcircuit {name} in the netlist")
    if not end.match(block[-1]):
        raise SimulationError(f"subcircuit {name} has no .ends")
    return strip_includes("\n".join(block) + "\n")


def included_files(path):
    """Files that the .include and .inc lines of a netlist file name, as absolute paths."""
    path = Path(path)
    files = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in (".include", ".inc") and len(fields) > 1:
            files.append((path.parent / fields[1].strip("'\"")).resolve())
    return files


def ports(block):
    """Port names of a .subckt block."""
    fields = block.split("\n", 1)[0].split()
    if len(fields) < 2 or fields[0].lower() != ".subckt":
        raise SimulationError("the block does not start with a .subckt line")
    return [field for field in fields[2:] if "=" not in field]


def element_lines(text):
    """Element lines of a netlist text, without comment, dot and continuation lines."""
    return [line for line in text.splitlines()
            if line.strip() and line.lstrip()[0] not in "*.+;"]


def instance(line):
    """Name, nodes, cell and parameters of a subcircuit instance line."""
    fields = line.split(";", 1)[0].split()
    positional = [field for field in fields if "=" not in field]
    if len(positional) < 3 or not positional[0].lower().startswith("x"):
        raise SimulationError(f"not a subcircuit instance: {line.strip()!r}")
    params = [field for field in fields if "=" in field]
    return positional[0], positional[1:-1], positional[-1], params


def instances_of(text, cell):
    """Instance lines of a netlist text whose subcircuit is CELL."""
    found = []
    for line in element_lines(text):
        if line.lstrip()[0].lower() == "x" and instance(line)[2].lower() == cell.lower():
            found.append(line)
    return found


def _edit_instance(text, name, edit):
    lines = text.splitlines(keepends=True)
    matches = [index for index, line in enumerate(lines)
               if line.split() and line.split()[0].lower() == name.lower()]
    if len(matches) != 1:
        raise SimulationError(f"expected one instance {name}, found {len(matches)}")
    index = matches[0]
    line = lines[index]
    ending = line[len(line.rstrip("\r\n")):]
    body, semicolon, comment = line.rstrip("\r\n").partition(";")
    instance_name, nodes, cell, params = instance(body)
    nodes, cell = edit(list(nodes), cell)
    lines[index] = " ".join([instance_name, *nodes, cell, *params]) + (
        f" ;{comment}" if semicolon else "") + ending
    return "".join(lines)


def rename_node(text, name, position, new):
    """Netlist text with the node at POSITION of instance NAME renamed to NEW."""
    def edit(nodes, cell):
        if not 0 <= position < len(nodes):
            raise SimulationError(f"{name} has no node at position {position}")
        nodes[position] = new
        return nodes, cell
    return _edit_instance(text, name, edit)


def extend_instance(text, name, cell, nodes):
    """Netlist text with instance NAME made an instance of CELL, with NODES added at its end."""
    return _edit_instance(text, name, lambda old, _: (old + list(nodes), cell))


def add_ports(block, name, extra):
    """A .subckt block renamed to NAME, with the ports EXTRA added at its end."""
    lines = block.splitlines(keepends=True)
    fields = lines[0].split()
    if len(fields) < 2 or fields[0].lower() != ".subckt":
        raise SimulationError("the block does not start with a .subckt line")
    end = max(index for index, line in enumerate(lines) if line.strip())
    if not lines[end].strip().lower().startswith(".ends"):
        raise SimulationError(f"subcircuit {fields[1]} has no .ends")
    lines[0] = " ".join([".subckt", name, *ports(block), *extra,
                         *(field for field in fields[2:] if "=" in field)]) + "\n"
    lines[end] = f".ends {name}\n"
    return "".join(lines)


def read_printed(path):
    """Name and value of every "name = number" line of a file that ngspice printed."""
    values = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals:
            try:
                number = float(value)
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                raise SimulationError(f"{path}: no finite number in {line.strip()!r}")
            values[name.strip()] = number
    return values


def load_bench(name, project=PROJECT):
    """A command bench of benches/ as a module, for its tests and the doc generators."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", Path(project) / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def vco_subcircuit(project=PROJECT):
    """The vco subcircuit of cells/vco.spice without its include lines."""
    return subcircuit((Path(project) / "cells" / "vco.spice").read_text(), "vco")


def nominal_code(project=PROJECT):
    """The nominal code that benches/nominal.inc sets."""
    path = Path(project) / "benches" / "nominal.inc"
    found = re.search(r"^\.param\s+nominal_code\s*=\s*(\d+)\s*$", path.read_text(), re.MULTILINE)
    if not found:
        raise SimulationError(f"no nominal_code in {path}")
    return int(found.group(1))


def vco_deck(title, header, netlist, project=PROJECT):
    """Title, kit header and cell netlist includes, and the vco subcircuit."""
    return (f"{title}\n.include {header}\n.include {netlist}\n\n"
            f"{vco_subcircuit(project)}\n")


# control staircase

def staircase_source(levels, step, edge, vcm, sign):
    """A pwl source text holding vcm + sign * vd / 2 for each vd of LEVELS, STEP long, with an EDGE into each."""
    points = [(0.0, vcm + sign * levels[0] / 2)]
    for index, vd in enumerate(levels):
        start = index * step
        if index:
            points.append((start + edge, vcm + sign * vd / 2))
        points.append((start + step, vcm + sign * vd / 2))
    return "pwl(" + " ".join(f"{time:.4g} {value:.6g}" for time, value in points) + ")"


def staircase_harness(harness, levels, step, edge, vcm):
    """The harness text with its vcp and vcn control sources replaced by the staircase."""
    text = Path(harness).read_text()
    for name, sign in (("vcp", 1), ("vcn", -1)):
        pattern = re.compile(rf"^({name}\s+\S+\s+\S+)\s+.*$", re.MULTILINE | re.IGNORECASE)
        source = staircase_source(levels, step, edge, vcm, sign)
        text, count = pattern.subn(lambda match: f"{match.group(1)} {source}", text)
        if count != 1:
            raise SimulationError(f"expected one {name} source in {harness}, found {count}")
    return text


# signoff command benches

def corner():
    """The corner that signoff hands a command bench, from its environment."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)} (run the bench through signoff sim)")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
    }


# log and output checks

def check_log(log):
    """Raise on a failure line in an ngspice log (a path or its text)."""
    text = log.read_text(errors="replace") if isinstance(log, Path) else log
    bad = []
    for line in text.splitlines():
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(("error", "fatal")) or any(mark in lowered for mark in FAILURE_MARKS):
            bad.append(stripped)
    if bad:
        shown = "\n  ".join(bad[:5])
        raise SimulationError(f"ngspice reported a failure:\n  {shown}")


def check_outputs(folder, names):
    """Raise when an expected output file is missing or empty."""
    for name in names:
        path = Path(folder) / name
        if not path.is_file():
            raise SimulationError(f"ngspice wrote no {path}")
        if path.stat().st_size == 0:
            raise SimulationError(f"ngspice left {path} empty")


# runs

def prepare(folder, pdk_root=None):
    """Make a run folder holding the kit's .spiceinit, set to one thread."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    source = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise SimulationError(f"no ngspice start-up file at {source}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / ".spiceinit"
    shutil.copyfile(source, target)
    with target.open("a") as handle:
        handle.write("\nset num_threads=1\n")
    return folder


class Runner:
    """ngspice runs in one folder, at most `limit` of them."""

    def __init__(self, folder, limit, timeout=TIMEOUT):
        self.folder = prepare(folder)
        self.limit = limit
        self.timeout = timeout
        self.count = 0

    def run(self, name, deck, outputs=()):
        """Write NAME.sp, run it and return the log text.

        outputs are file names that the deck must write into the folder.
        """
        if self.count >= self.limit:
            raise SimulationError(f"run {name} would exceed the limit of {self.limit} runs")
        self.count += 1

        deck_path = self.folder / f"{name}.sp"
        log_path = self.folder / f"{name}.log"
        deck_path.write_text(deck)
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)

        environment = dict(os.environ, PDK=KIT)
        try:
            with log_path.open("w") as log:
                result = subprocess.run(
                    ["ngspice", "-b", deck_path.name], cwd=self.folder, env=environment,
                    stdout=log, stderr=subprocess.STDOUT, timeout=self.timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name} ran longer than {self.timeout:g} s") from None
        except FileNotFoundError:
            raise SimulationError("ngspice is not on the PATH") from None

        if result.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
        try:
            check_log(log_path)
            check_outputs(self.folder, outputs)
        except SimulationError as error:
            raise SimulationError(f"{name}: {error} (log {log_path})") from None
        return log_path.read_text(errors="replace")
