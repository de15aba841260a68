"""Reader for the per-cell floorplan files (cells/CELL.floorplan.toml)."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import FileKeyError
from .template import GRID_NM

ROW_KEYS = ("devices", "order", "band")
KIND_NAMES = {"n": "nMOS", "p": "pMOS"}


class FloorplanError(FileKeyError):
    pass


@dataclass(frozen=True)
class FloorRow:
    devices: tuple[str, ...]
    order: tuple[str, ...] | None
    band: tuple[float, float] | None
    kind: str


@dataclass(frozen=True)
class Floorplan:
    path: Path
    rows: tuple[FloorRow, ...]


def path_for(root, cell_name) -> Path:
    return Path(root) / "cells" / f"{cell_name}.floorplan.toml"


def load(path, cell) -> Floorplan:
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise FloorplanError(path, None, "no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FloorplanError(path, None, f"cannot read the file ({error})") from None

    # tomllib recurses on nested arrays and runs out of stack on a deep enough one
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise FloorplanError(path, None, f"not valid TOML ({error})") from None
    except RecursionError:
        raise FloorplanError(path, None, "not valid TOML (nested too deeply)") from None

    for key in data:
        if key != "row":
            raise FloorplanError(path, key, "unknown key")
    tables = data.get("row", [])
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise FloorplanError(path, "row", "must be an array of [[row]] tables")

    reader = _RowReader(path, cell)
    rows = tuple(reader.row(index, table) for index, table in enumerate(tables))
    return Floorplan(path, rows)


class _RowReader:
    def __init__(self, path, cell):
        self.path = path
        self.cell = cell
        self.kinds = {device.name: device.kind for device in cell.devices}
        self.placed = {}       # device name to the index of its row

    def fail(self, key, message):
        raise FloorplanError(self.path, key, message)

    def row(self, index, table):
        prefix = f"row[{index}]"
        for key in table:
            if key not in ROW_KEYS:
                self.fail(f"{prefix}.{key}", "unknown key")
        if "devices" not in table:
            self.fail(f"{prefix}.devices", "missing from the row")

        devices = self.devices(index, f"{prefix}.devices", table["devices"])
        order = self.order(f"{prefix}.order", table["order"], devices) if "order" in table else None
        band = self.band(f"{prefix}.band", table["band"]) if "band" in table else None
        return FloorRow(devices, order, band, self.kinds[devices[0]])

    def names(self, key, value):
        if not isinstance(value, list) or not all(isinstance(name, str) for name in value):
            self.fail(key, "must be a list of device names")
        return value

    def devices(self, index, key, value):
        names = self.names(key, value)
        if not names:
            self.fail(key, "must name at least one device")

        seen = []
        for name in names:
            if name not in self.kinds:
                self.fail(key, f"no device {name} in {self.cell.name}{_hint(name, self.kinds)}")
            if name in seen:
                self.fail(key, f"{name} appears twice")
            if name in self.placed:
                self.fail(key, f"{name} is already in row[{self.placed[name]}]")
            seen.append(name)

        first = names[0]
        for name in names[1:]:
            if self.kinds[name] != self.kinds[first]:
                self.fail(key, f"a row holds devices of one kind, but {first} is "
                               f"{_kind_name(self.kinds[first])} and {name} is "
                               f"{_kind_name(self.kinds[name])}")
        for name in names:
            self.placed[name] = index
        return tuple(names)

    def order(self, key, value, devices):
        names = self.names(key, value)
        if len(names) < 2:
            self.fail(key, "must name at least two devices")

        seen = []
        for name in names:
            if name not in devices:
                self.fail(key, f"{name} is not among the row's devices{_hint(name, devices)}")
            if name in seen:
                self.fail(key, f"{name} appears twice")
            seen.append(name)
        return tuple(names)

    def band(self, key, value):
        if not isinstance(value, list) or len(value) != 2:
            self.fail(key, "must be a list of two numbers, the least and greatest y in um")

        bounds = []
        for what, number in zip(("least", "greatest"), value):
            if isinstance(number, bool) or not isinstance(number, (int, float)):
                self.fail(key, f"{what} y must be a number, not {number!r}")
            number = float(number)
            self.on_grid(key, number, what)
            if number < 0:
                self.fail(key, f"{what} y must not be negative, not {number}")
            bounds.append(number)

        least, greatest = bounds
        if least > greatest:
            self.fail(key, f"least y {least} um is above greatest y {greatest} um")
        return least, greatest

    def on_grid(self, key, value, what):
        scaled = value * 1000
        if not math.isfinite(scaled):
            self.fail(key, f"{what} y {value} um is not a finite length")
        nanometres = round(scaled)
        if abs(scaled - nanometres) > 1e-6 or nanometres % GRID_NM:
            self.fail(key, f"{what} y {value} um is off the {GRID_NM} nm grid")


def _hint(name, names):
    matches = [other for other in names if other.lower() == name.lower()]
    return f" (did you mean {matches[0]}?)" if matches else ""


def _kind_name(kind):
    return KIND_NAMES.get(kind, kind)
