"""ngspice decks, runs and their printed figures for the characteriser."""

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Lines that void a run. A control script goes on after an error, so the log is the only witness.
# A failed gmin or source stepping is only a warning: ngspice goes on to its next method, and a run
# whose operating point never converges is caught by its own message.
FAULTS = re.compile(r"(?im)^(?!warning: (?:dynamic gmin|true gmin|source) stepping failed$).*(\berror\b|\bfatal\b|simulation\(s\) aborted|timestep too small|"
                    r"could not find a valid modelname|unable to open|ic on non-existent node|\bfailed!?\s*$|"
                    r"no such vector|no such variable|singular matrix).*$")
FIGURE = re.compile(r"^\s*(p\d+\.\w+)\s*=\s*(.*?)\s*$")


class CharError(Exception):
    """A characterisation that gives no figure: missing input, a failed run or an unreadable line."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def __str__(self):
        return f"{self.name} ({self.process}, {self.vdd:.2f} V, {self.temp:g} C)"


# configuration

def _toml(path):
    path = Path(path)
    if not path.exists():
        raise CharError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: {error}") from None


def _tables(path, root):
    """The configuration and the files it includes, in order."""
    data = _toml(path)
    tables = [(path, data)]
    for included in data.get("include", []):
        tables += _tables(Path(root) / included, root)
    return tables


def read_corners(config, root="."):
    corners = {}
    for path, data in _tables(Path(root) / config, root):
        for index, row in enumerate(data.get("corner", [])):
            name = row.get("name")
            if not isinstance(name, str):
                raise CharError(f"{path}: corner[{index}].name: missing")
            values = {key: row[key] for key in ("process", "vdd", "temp") if key in row}
            for key, value in values.items():
                if key in corners.get(name, {}) and corners[name][key] != value:
                    raise CharError(f"{path}: corner {name}: {key} is given twice with different values")
            corners.setdefault(name, {}).update(values)
    if not corners:
        raise CharError(f"{config}: no [[corner]] in the configuration or its includes")
    result = []
    for name, values in corners.items():
        for key in ("process", "vdd", "temp"):
            if key not in values:
                raise CharError(f"{config}: corner {name}: {key}: missing")
        if values["process"] not in ("tt", "ss", "ff", "sf", "fs"):
            raise CharError(f"{config}: corner {name}: process: {values['process']!r} is no corner of the kit's MOS models")
        for key in ("vdd", "temp"):
            if isinstance(values[key], bool) or not isinstance(values[key], (int, float)):
                raise CharError(f"{config}: corner {name}: {key}: {values[key]!r} is not a number")
        result.append(Corner(name, values["process"], float(values["vdd"]), float(values["temp"])))
    return result


def read_fixture(config, cell, root="."):
    """The fixture lines of one cell, exactly as the sign-off configuration gives them."""
    path = Path(root) / config
    for index, row in enumerate(_toml(path).get("cell", [])):
        if row.get("name") == cell:
            fixture = row.get("fixture")
            if not isinstance(fixture, str) or not fixture.strip():
                raise CharError(f"{path}: cell[{index}].fixture: missing for {cell}")
            return [line.strip() for line in fixture.strip().split("\n") if line.strip()]
    raise CharError(f"{path}: no [[cell]] named {cell}")


def models_folder():
    if not os.environ.get("PDK_ROOT"):
        raise CharError("PDK_ROOT is not set, so the kit's models can't be found")
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    for path in (folder / "models" / "cornerMOSlv.lib", folder / ".spiceinit"):
        if not path.exists():
            raise CharError(f"{path}: no such file in the kit")
    return folder


def netlist_text(path, cell):
    path = Path(path)
    if not path.exists():
        raise CharError(f"{path}: no such netlist (run signoff extract first)")
    text = path.read_text()
    if not re.search(rf"(?im)^\.subckt\s+{cell}\b", text):
        raise CharError(f"{path}: holds no .subckt {cell}")
    return text


# decks

def header(corner, models, title):
    return "\n".join([
        f"* {title} at {corner}",
        f".lib {models}/models/cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ])


def run(folder, name, deck, models, context):
    """Runs one deck in its own folder on one thread, and returns its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((models / ".spiceinit").read_text() + "\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except OSError as error:
        raise CharError(f"{context}: ngspice can't be started: {error}") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise CharError(f"{context}: ngspice exited with {done.returncode} ({folder / name}.log)")
    return text


def read_figures(text, context, temp=None):
    """{name: value} of every 'pN.name = value' line, or CharError naming the line at fault."""
    if not text.strip():
        raise CharError(f"{context}: empty ngspice output")
    if fault := FAULTS.search(text):
        raise CharError(f"{context}: ngspice: {fault[0].strip()}")
    if temp is not None:
        used = {float(word) for word in re.findall(rf"Doing analysis at TEMP = ({NUMBER})", text)}
        if not used:
            raise CharError(f"{context}: ngspice ran no analysis")
        if any(abs(value - temp) > 0.01 for value in used):
            raise CharError(f"{context}: ran at {sorted(used)} C, not {temp:g} C")
    figures = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        if name in figures:
            raise CharError(f"{context}: {name} is printed twice")
        if not re.fullmatch(NUMBER, word) or not math.isfinite(value := float(word)):
            raise CharError(f"{context}: {name} = {word!r} is not a number")
        figures[name] = value
    return figures


def pwl(levels, times, ramps):
    """A pwl vector for alter: starts at levels[0] and moves to levels[i] with its 50% point at times[i-1]."""
    points = [0.0, levels[0]]
    for level, time, ramp in zip(levels[1:], times, ramps):
        points += [time - ramp / 2, points[-1], time + ramp / 2, level]
    points += [1.0, points[-1]]
    return "[ " + " ".join(f"{value:.6g}" for value in points) + " ]"
