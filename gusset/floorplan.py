"""Reader for the per-cell floorplan files (cells/CELL.floorplan.toml)."""

import tomllib
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from .errors import FileKeyError

KEYS = ("row", "column")
ROW_KEYS = ("chains",)
COLUMN_KEYS = ("gates",)
KIND_NAMES = {"n": "nMOS", "p": "pMOS"}


class FloorplanError(FileKeyError):
    pass


@dataclass(frozen=True)
class FloorRow:
    chains: tuple[tuple[str, ...], ...]
    kind: str


@dataclass(frozen=True)
class Column:
    gates: tuple[str, ...]
    net: str


@dataclass(frozen=True)
class Floorplan:
    path: Path
    rows: tuple[FloorRow, ...]
    columns: tuple[Column, ...]

    def row_of(self, device):
        for index, row in enumerate(self.rows):
            if any(device in chain for chain in row.chains):
                return index
        raise KeyError(device)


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
        if key not in KEYS:
            raise FloorplanError(path, key, "unknown key")
    reader = _Reader(path, cell)
    rows = tuple(reader.row(index, table) for index, table in enumerate(reader.tables(data, "row")))
    reader.all_placed()
    columns = tuple(reader.column(index, table) for index, table in enumerate(reader.tables(data, "column")))
    plan = Floorplan(path, rows, columns)
    reader.crossings(plan)
    return plan


def chain_orientations(chain, devices):
    """Every way to turn the devices of a chain so that neighbours share a diffusion net.

    Each entry holds a (left net, right net) pair for every device, from left to right.
    """
    sides = []
    for name in chain:
        device = devices[name]
        turns = [(device.drain, device.source), (device.source, device.drain)]
        sides.append(turns[:1] if turns[0] == turns[1] else turns)
    found = []
    for choice in product(*sides):
        if all(left[1] == right[0] for left, right in zip(choice, choice[1:])):
            found.append(choice)
    return found


class _Reader:
    def __init__(self, path, cell):
        self.path = path
        self.cell = cell
        self.devices = {device.name: device for device in cell.devices}
        self.placed = {}       # device name to (row, chain) where it was first named
        self.columned = {}     # device name to the index of its column

    def fail(self, key, message):
        raise FloorplanError(self.path, key, message)

    def tables(self, data, key):
        tables = data.get(key, [])
        if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
            self.fail(key, f"must be an array of [[{key}]] tables")
        return tables

    def names(self, key, value, what):
        if not isinstance(value, list) or not all(isinstance(name, str) for name in value):
            self.fail(key, f"must be a list of {what}")
        if not value:
            self.fail(key, f"must name at least one {what.split()[0]}")
        for name in value:
            if name not in self.devices:
                self.fail(key, f"no device {name} in {self.cell.name}{_hint(name, self.devices)}")
        return value

    def entry(self, prefix, table, keys, what):
        """The one value of a [[row]] or [[column]] table, with the key that names it."""
        for key in table:
            if key not in keys:
                self.fail(f"{prefix}.{key}", "unknown key")
        key = f"{prefix}.{keys[0]}"
        if keys[0] not in table:
            self.fail(key, f"missing from the {what}")
        return key, table[keys[0]]

    def row(self, index, table):
        key, value = self.entry(f"row[{index}]", table, ROW_KEYS, "row")
        if not isinstance(value, list) or not value:
            self.fail(key, "must be a list of chains, each a list of device names")

        chains = []
        for number, chain in enumerate(value):
            chain_key = f"{key}[{number}]"
            names = self.names(chain_key, chain, "device names")
            for name in names:
                if name in self.placed:
                    self.fail(chain_key, f"{name} is already in {self.placed[name]}")
                self.placed[name] = chain_key
            if not chain_orientations(names, self.devices):
                pair = _unshared(names, self.devices)
                if pair:
                    self.fail(chain_key, f"{pair[0]} and {pair[1]} are neighbours but share no diffusion net")
                self.fail(chain_key, "the devices cannot be turned so that every pair of neighbours shares "
                                     "a diffusion net")
            chains.append(tuple(names))

        kinds = {name: self.devices[name].kind for chain in chains for name in chain}
        first = chains[0][0]
        for name, kind in kinds.items():
            if kind != kinds[first]:
                self.fail(key, f"a row holds devices of one kind, but {first} is {_kind_name(kinds[first])} "
                               f"and {name} is {_kind_name(kind)}")
        return FloorRow(tuple(chains), kinds[first])

    def all_placed(self):
        for name in self.devices:
            if name not in self.placed:
                self.fail("row", f"{name} is in no chain")

    def column(self, index, table):
        key, value = self.entry(f"column[{index}]", table, COLUMN_KEYS, "column")
        names = self.names(key, value, "device names")
        if len(names) < 2:
            self.fail(key, "must name at least two gates, because every gate is a column of its own anyway")

        rows = {}
        first = self.devices[names[0]]
        for name in names:
            device = self.devices[name]
            if name in self.columned:
                self.fail(key, f"{name} is already in column[{self.columned[name]}]")
            self.columned[name] = index
            if device.gate != first.gate:
                self.fail(key, f"a column carries one net, but {first.name} has its gate on {first.gate} "
                               f"and {name} on {device.gate}")
            if device.l != first.l:
                self.fail(key, f"a column has one gate length, but {first.name} is {first.l} um long "
                               f"and {name} {device.l} um")
            row = self.placed[name].split(".")[0]
            if row in rows:
                self.fail(key, f"{rows[row]} and {name} are both in {row}, and a straight column "
                               "crosses a row once")
            rows[row] = name
        return Column(tuple(names), first.gate)

    def crossings(self, plan):
        """Refuse a column that the chain and column order force across a row's diffusion."""
        group = {}
        for device in self.devices:
            group[device] = device
        for index, column in enumerate(plan.columns):
            for name in column.gates:
                group[name] = f"column[{index}]"
        before = {node: set() for node in dict.fromkeys(group.values())}
        for row in plan.rows:
            ordered = [name for chain in row.chains for name in chain]
            for left, right in zip(ordered, ordered[1:]):
                before[group[left]].add(group[right])

        # transitive closure of "lies left of"; a cycle means no placement exists
        reach = {}
        for node in before:
            seen, stack = set(), list(before[node])
            while stack:
                other = stack.pop()
                if other not in seen:
                    seen.add(other)
                    stack.extend(before[other])
            reach[node] = seen
        for node, seen in reach.items():
            if node in seen:
                self.fail("column", f"the chains and columns put {node} left of itself, so no placement exists")

        for index, column in enumerate(plan.columns):
            node = f"column[{index}]"
            gate_rows = {plan.row_of(name) for name in column.gates}
            for row_index in range(min(gate_rows) + 1, max(gate_rows)):
                if row_index in gate_rows:
                    continue
                for chain in plan.rows[row_index].chains:
                    left = [name for name in chain if node in reach[group[name]]]
                    right = [name for name in chain if group[name] in reach[node]]
                    if left and right:
                        self.fail(f"{node}.gates", f"the column would cross the diffusion of row[{row_index}] "
                                                   f"between {left[-1]} and {right[0]}, where it is no gate")


def _unshared(chain, devices):
    for left, right in zip(chain, chain[1:]):
        first, second = devices[left], devices[right]
        if not {first.drain, first.source} & {second.drain, second.source}:
            return left, right
    return None


def _hint(name, names):
    matches = [other for other in names if other.lower() == name.lower()]
    return f" (did you mean {matches[0]}?)" if matches else ""


def _kind_name(kind):
    return KIND_NAMES.get(kind, kind)
