"""Run folders and ngspice runs for the bench script."""

import os
import re
import shutil
import subprocess
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = [PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi" / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(RuntimeError):
    """An ngspice run that failed or gave no usable result."""


class Environment:
    """The corner as signoff hands it over, read from the environment."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_VDD", "SIGNOFF_CORNER") if not environ.get(name)]
        if missing:
            raise SimulationError("not set: " + ", ".join(missing))
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.corner = environ["SIGNOFF_CORNER"]
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
        except ValueError as error:
            raise SimulationError(f"SIGNOFF_VDD is not a number: {environ['SIGNOFF_VDD']!r}") from error
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing file: {path}")
        self.replacements = {}

    def replace_cells(self, folder):
        """Swap listed cells for behavioural ones (development runs only)."""
        self.replacements = {}
        for path in sorted(Path(folder).glob("*.sp")):
            self.replacements[path.stem] = path.read_text()


def views(netlist_text):
    """Where the cells come from, in words: the schematic, and the blocks that signoff extracted."""
    extracted = re.findall(r"^\*\s*(\w+), extracted by\b", netlist_text, re.M)
    if not extracted:
        return "from the schematic"
    return f"from the schematic with the extracted {', '.join(extracted)}"


def cell_text(netlist_text, replacements):
    """The netlist with each replaced subcircuit swapped for its stand-in."""
    text = netlist_text
    for name, body in replacements.items():
        pattern = re.compile(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", re.S | re.M | re.I)
        if not pattern.search(text):
            raise SimulationError(f"cell {name} to replace is not in the netlist")
        text = pattern.sub(lambda _: body if body.endswith("\n") else body + "\n", text)
    return text


def set_params(deck_text, params):
    """Set NAME=value on the deck's .param lines; every name must exist."""
    lines = deck_text.splitlines()
    for name, value in params.items():
        pattern = re.compile(rf"(?<![A-Za-z_0-9]){re.escape(name)}=[^\s]+")
        found = False
        for index, line in enumerate(lines):
            if line.lstrip().lower().startswith(".param") and pattern.search(line):
                lines[index] = pattern.sub(f"{name}={value}", line)
                found = True
        if not found:
            raise SimulationError(f"deck has no .param {name}")
    return "\n".join(lines) + "\n"


def prepare(env, folder, deck, params=None):
    """Lay out a run folder with the deck and its includes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(env.header, folder / "header.spice")
    (folder / "cells.spice").write_text(cell_text(env.netlist.read_text(), env.replacements))
    stdcells = folder / "stdcells.spice"
    if not stdcells.exists():
        stdcells.symlink_to(STDCELLS)
    shutil.copyfile(ROOT / "circuits" / "pll.sp", folder / "pll.sp")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in OSDI))
    text = (ROOT / "benches" / deck).read_text()
    (folder / "run.sp").write_text(set_params(text, params or {}))
    return folder


class Figures(dict):
    """Figures of one run by name, with the run's own CPU time (ngspice alone) and its wall time."""

    def __init__(self, values=(), cpu_seconds=0.0, wall_seconds=0.0):
        super().__init__(values)
        self.cpu_seconds = cpu_seconds
        self.wall_seconds = wall_seconds


def spawn(command, folder):
    """Run a command in folder and return its exit code, stdout, stderr and its own CPU seconds."""
    out_path, err_path = folder / ".stdout", folder / ".stderr"
    with open(out_path, "w") as out, open(err_path, "w") as err:
        process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=err)
        # Reap the child with wait4, which gives its own rusage; Popen.wait would lose it.
        while True:
            try:
                _, status, usage = os.wait4(process.pid, 0)
                break
            except InterruptedError:
                continue
    process.returncode = os.waitstatus_to_exitcode(status)
    stdout, stderr = out_path.read_text(errors="replace"), err_path.read_text(errors="replace")
    out_path.unlink()
    err_path.unlink()
    return process.returncode, stdout, stderr, usage.ru_utime + usage.ru_stime


def run(env, folder, deck, params=None, label=None, log=print):
    """Run one deck in its own folder and return its figures and the wall time. The figures carry
    the run's CPU time as figures.cpu_seconds."""
    folder = prepare(env, folder, deck, params)
    started = clock.monotonic()
    returncode, stdout, stderr, cpu = spawn(["ngspice", "-b", "run.sp"], folder)
    seconds = clock.monotonic() - started
    output = stdout + stderr
    (folder / "run.log").write_text(output)
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b|doAnalyses|timestep too small|simulation interrupted", line, re.I)
              and "Note" not in line]
    if returncode != 0 or errors:
        raise SimulationError(f"{deck} in {folder} failed: " + (errors[0] if errors else f"exit {returncode}"))
    figures = Figures(cpu_seconds=cpu, wall_seconds=seconds)
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if label:
        log(f"  {label}: {seconds:.1f} s, {cpu:.1f} s of CPU")
    return figures, seconds


def read_raw(path):
    """Read a real-valued binary ngspice raw file into a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    header = blob[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    if "complex" in fields.get("flags", ""):
        raise SimulationError(f"{path} holds complex data")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path} has a garbled header") from error
    if len(names) != count:
        raise SimulationError(f"{path} names {len(names)} of {count} variables")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len("Binary:\n"))
    if data.size < count * points or points < 2:
        raise SimulationError(f"{path} is truncated: {data.size} values for {points} points")
    data = data[:count * points].reshape(points, count)
    return {name: data[:, index].copy() for index, name in enumerate(names)}
