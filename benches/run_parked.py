#!/usr/bin/env python3
"""The parked-bitline bench of gus_bit1r1w at the cross corners, which the sign-off configuration does not hold."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL = "gus_bit1r1w"
BENCH = "bit_parked"
DECK = ROOT / "benches" / f"{BENCH}.sp"
SPEC = ROOT / "signoff" / "slices.benches.toml"
NETLISTS = {"extracted": ROOT / "build" / "extracted" / f"{CELL}.spice", "schematic": ROOT / "cells" / f"{CELL}.spice"}
CORNERS = [("sf", 1.20), ("fs", 1.20)]
TEMPERATURES = [-40, 125]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"(?im)^\s*(error\b.*|fatal\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*could not find a valid modelname.*|"
                    r".*unable to open.*|warning: ic on non-existent node.*|.*\bfailed!\s*$)")


class ParkedError(Exception):
    """A run that gives no verdict: missing input, a failed simulation or an unreadable figure."""


@dataclass(frozen=True)
class Bound:
    figure: str
    state: int
    low: float = None
    high: float = None

    def margin(self, value):
        return min(sign * (value - bar) for sign, bar in ((1, self.low), (-1, self.high)) if bar is not None)

    def __str__(self):
        return " ".join(f"{word} {bar:g}" for word, bar in (("min", self.low), ("max", self.high)) if bar is not None)


@dataclass(frozen=True)
class Point:
    corner: str
    vdd: float
    temp: float

    def __str__(self):
        return f"{self.corner} {self.vdd:.2f} V {self.temp:g} C"


# inputs

def read_bounds(path=SPEC):
    if not path.exists():
        raise ParkedError(f"{path}: no such file, so the bounds of bench {BENCH} are unknown")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise ParkedError(f"{path}: {error}") from None
    bounds = []
    for row in rows:
        bench, _, figure = str(row.get("figure", "")).partition(".")
        if bench != BENCH:
            continue
        state = re.fullmatch(r"\w+_d([01])", figure)
        if not state:
            raise ParkedError(f"{path}: row {row.get('name')}: figure {figure!r} names no state (it must end in _d0 or _d1)")
        if "min" not in row and "max" not in row:
            raise ParkedError(f"{path}: row {row.get('name')}: neither min nor max is given")
        bounds.append(Bound(figure, int(state[1]), row.get("min"), row.get("max")))
    if not bounds:
        raise ParkedError(f"{path}: no [[spec]] row has a figure of bench {BENCH}")
    return bounds


def models_folder():
    if not os.environ.get("PDK_ROOT"):
        raise ParkedError("PDK_ROOT is not set, so the kit's models can't be found")
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    for path in (folder / "models" / "cornerMOSlv.lib", folder / ".spiceinit"):
        if not path.exists():
            raise ParkedError(f"{path}: no such file in the kit")
    return folder


def cell_text(path):
    if not path.exists():
        raise ParkedError(f"{path}: no such netlist" + " (run signoff extract first, or use --schematic)" * ("extracted" in path.parts))
    text = path.read_text()
    if not re.search(rf"(?im)^\.subckt\s+{CELL}\b", text):
        raise ParkedError(f"{path}: holds no .subckt {CELL}")
    # The kit's MOS models are subcircuits, so an M card must become an X card.
    return re.sub(r"(?im)^(m\S*\s(?:\S+\s+){4}sg13_\w+)", r"X\1", text)


def bench_body(path=DECK):
    if not path.exists():
        raise ParkedError(f"{path}: no such deck")
    lines = path.read_text().split("\n")[1:]
    kept = [line for line in lines if not re.match(r"(?i)\s*(\.end\s*$|\.param\s+vdd\s*=)", line)]
    if own := [line for line in kept if re.match(r"(?i)\s*\.(lib|include|inc|temp)\b", line)]:
        raise ParkedError(f"{path}: '{own[0].strip()}': the deck must leave models, cells and temperature to its runner")
    return "\n".join(kept)


def deck_text(point, models, cell, body):
    return "\n".join([
        f"* {BENCH} at {point}",
        f".lib {models}/models/cornerMOSlv.lib mos_{point.corner}",
        f".temp {point.temp:g}",
        f".param vdd={point.vdd}",
        cell,
        body,
        ".end",
        "",
    ])


# ngspice output

def parse(text, names, source):
    """{figure: value} for the named figures of one ngspice log, or ParkedError naming the line at fault."""
    if not text.strip():
        raise ParkedError(f"{source}: empty ngspice output")
    if error := ERRORS.search(text):
        raise ParkedError(f"{source}: ngspice: {error[1].strip()}")
    if "Doing analysis at TEMP" not in text:
        raise ParkedError(f"{source}: ngspice ran no analysis")
    found = {}
    for line in text.split("\n"):
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match[1].lower() not in names:
            continue
        name, word = match[1].lower(), match[2]
        if name in found:
            raise ParkedError(f"{source}: {name} is printed more than once")
        if not re.fullmatch(NUMBER, word) or not math.isfinite(value := float(word)):
            raise ParkedError(f"{source}: {name} = {word!r} is not a number: '{line.strip()}'")
        found[name] = value
    if missing := [name for name in names if name not in found]:
        raise ParkedError(f"{source}: no line '{missing[0]} = number'")
    return found


def read_run(text, names, temp, source):
    """As parse, and the run must have been at the temperature asked for."""
    values = parse(text, names, source)
    used = {float(word) for word in re.findall(rf"Doing analysis at TEMP = ({NUMBER})", text)}
    if len(used) != 1:
        raise ParkedError(f"{source}: can't tell the temperature of the run")
    if abs((ran := used.pop()) - temp) > 0.01:
        raise ParkedError(f"{source}: ran at {ran:g} C, not {temp:g} C")
    return values


# verdict

def judge(results, bounds):
    """Lines to print, whether every figure is in bounds, and the least margin with its place.

    results: (Point, {figure: value}) pairs."""
    lines, least = [], None
    for point, values in results:
        for state in sorted({bound.state for bound in bounds}):
            parts, good = [], True
            for bound in (bound for bound in bounds if bound.state == state):
                if bound.figure not in values:
                    raise ParkedError(f"{point}: figure {bound.figure} is missing")
                value = values[bound.figure]
                margin = bound.margin(value)
                good &= margin >= 0
                parts.append(f"{bound.figure} {value:.4f} V ({bound})")
                if least is None or margin < least[0]:
                    least = (margin, f"{bound.figure} at {point}")
            lines.append(f"{point!s:<18} D={state}  " + "  ".join(parts) + ("  PASS" if good else "  FAIL"))
    passed = all(line.endswith("PASS") for line in lines)
    lines.append(f"least margin {least[0]:.4f} V, {least[1]}")
    return lines, passed, least


# runs

def simulate(point, netlist, models, folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((models / ".spiceinit").read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck_text(point, models, cell_text(netlist), bench_body()))
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    except OSError as error:
        raise ParkedError(f"ngspice can't be started: {error}") from None
    text = done.stdout + done.stderr
    log = folder / "run.log"
    log.write_text(text)
    if done.returncode != 0:
        raise ParkedError(f"{log}: ngspice exited with {done.returncode}")
    return point, read_run(text, names, point.temp, log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"{BENCH} at sf and fs")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--extracted", dest="netlist", action="store_const", const="extracted", help="build/extracted netlist (default)")
    source.add_argument("--schematic", dest="netlist", action="store_const", const="schematic", help="cells/ netlist")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.set_defaults(netlist="extracted")
    args = parser.parse_args(argv)
    netlist = NETLISTS[args.netlist]

    try:
        bounds = read_bounds()
        cell_text(netlist)
        bench_body()
        models = models_folder()
        names = sorted({bound.figure for bound in bounds})
        points = [Point(corner, vdd, temp) for corner, vdd in CORNERS for temp in TEMPERATURES]
        base = ROOT / "build" / "parked"
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            runs = [pool.submit(simulate, point, netlist, models, base / f"{args.netlist}_{point.corner}_{point.temp:g}", names)
                    for point in points]
            results = [run.result() for run in runs]
        lines, passed, _ = judge(results, bounds)
    except ParkedError as error:
        print(f"FAIL: {error}")
        return 2

    print(f"{BENCH} on {netlist.relative_to(ROOT)}")
    print("\n".join(lines))
    print("PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
