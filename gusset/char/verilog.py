"""Verilog views with specify blocks, written from the characterised Liberty of the three corners.

Each slice's behavioural model (cells/CELL.v) is copied to build/verilog/CELL.v with a specify block before
its endmodule. Every path delay, setup and hold is a min:typ:max triple from the ff, tt and ss libraries,
and each value is the table entry at GRID_POINT: the first point of index_1 and of index_2, which is the
fastest input slew and the lightest load of a delay, or the fastest slews of both pins of a constraint.

Setup and hold are written for each data edge on its own, with posedge data from rise_constraint and
negedge data from fall_constraint, so no worst case of the two tables is taken. Verilog allows a negative
limit only in $setuphold, so a data edge whose setup or hold is negative at any corner gets one $setuphold
in place of its $setup and $hold.
"""

import os
import re
import tempfile
from pathlib import Path

from gusset.errors import FileKeyError

from . import liberty_read

CORNERS = ("ff", "tt", "ss")
GRID_POINT = (0, 0)
LIBRARY = "build/lib/{corner}/gusset_{corner}.lib"
SOURCE = "cells/{cell}.v"
OUTPUT = "build/verilog/{cell}.v"
TIMESCALES = {"1ns": "1ns / 1ps", "1ps": "1ps / 1fs"}

PATH_TYPES = ("combinational", "three_state_enable", "three_state_disable", "rising_edge", "falling_edge")
CHECK_TYPES = {"setup_rising": ("setup", "posedge"), "setup_falling": ("setup", "negedge"),
               "hold_rising": ("hold", "posedge"), "hold_falling": ("hold", "negedge")}
DATA_EDGES = (("posedge", "rise_constraint"), ("negedge", "fall_constraint"))
POLARITY = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}


class VerilogError(FileKeyError):
    pass


def _describe(key):
    pin, related, timing_type, when = key
    text = f"{related} to {pin} {timing_type}"
    return f"{text} when {when}" if when else text


# Liberty boolean expressions

_BOOLEAN_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")
_OPERAND_START = ("name", "constant", "(", "!")


def _boolean_tokens(text):
    text = text.strip()
    tokens, position = [], 0
    while position < len(text):
        match = _BOOLEAN_TOKEN.match(text, position)
        if match.group(1):
            tokens.append(("name", match.group(1)))
        elif match.group(2):
            tokens.append(("constant", match.group(2)))
        elif match.group(3):
            tokens.append((match.group(3), match.group(3)))
        position = match.end()
    return tokens


class _Boolean:
    """Liberty's ! and ' bind tightest, then ^, then & * and a space, then | and +."""

    def __init__(self, text, fail):
        self.text, self.fail = text, fail
        self.tokens = _boolean_tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else None

    def take(self):
        token = self.tokens[self.position]
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise self.fail(f"empty expression {self.text!r}")
        tree = self.either()
        if self.position != len(self.tokens):
            raise self.fail(f"cannot read {self.tokens[self.position][1]!r} in {self.text!r}")
        return tree

    def either(self):
        terms = [self.exclusive()]
        while self.peek() in ("|", "+"):
            self.take()
            terms.append(self.exclusive())
        return terms[0] if len(terms) == 1 else ("||", terms)

    def exclusive(self):
        terms = [self.both()]
        while self.peek() == "^":
            self.take()
            terms.append(self.both())
        return terms[0] if len(terms) == 1 else ("^", terms)

    def both(self):
        terms = [self.unary()]
        while self.peek() in ("&", "*") or self.peek() in _OPERAND_START:
            if self.peek() in ("&", "*"):
                self.take()
            terms.append(self.unary())
        return terms[0] if len(terms) == 1 else ("&&", terms)

    def unary(self):
        if self.peek() == "!":
            self.take()
            return ("!", self.unary())
        if self.peek() is None:
            raise self.fail(f"{self.text!r} ends where an operand is expected")
        kind, text = self.take()
        if kind == "(":
            tree = self.either()
            if self.peek() != ")":
                raise self.fail(f"unbalanced parentheses in {self.text!r}")
            self.take()
        elif kind in ("name", "constant"):
            tree = (kind, text)
        else:
            raise self.fail(f"cannot read {text!r} in {self.text!r}")
        while self.peek() == "'":
            self.take()
            tree = ("!", tree)
        return tree


def _names(tree):
    kind, body = tree
    if kind == "name":
        return {body}
    if kind == "constant":
        return set()
    if kind == "!":
        return _names(body)
    return set().union(*(_names(term) for term in body))


def _verilog(tree):
    kind, body = tree
    if kind in ("name", "constant"):
        return body
    if kind == "!":
        return "!" + _wrapped(body)
    return f" {kind} ".join(_wrapped(term) for term in body)


def _wrapped(tree):
    text = _verilog(tree)
    return f"({text})" if tree[0] in ("||", "^", "&&") else text


def boolean(text, ports, fail):
    """A Liberty boolean as a Verilog expression over the module's ports."""
    tree = _Boolean(text, fail).parse()
    unknown = sorted(_names(tree) - set(ports))
    if unknown:
        raise fail(f"{', '.join(unknown)} in {text!r} is no port of the module")
    return tree


# behavioural source

_MODULE = re.compile(r"^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;", re.MULTILINE)
_ENDMODULE = re.compile(r"^[ \t]*endmodule\b", re.MULTILINE)


class Source:
    def __init__(self, path, cell_name):
        self.path = Path(path)
        try:
            self.text = self.path.read_text()
        except FileNotFoundError:
            raise VerilogError(self.path, None, "no such behavioural model") from None
        modules = _MODULE.findall(self.text)
        if len(modules) != 1 or modules[0][0] != cell_name:
            names = ", ".join(name for name, _ in modules) or "none"
            raise VerilogError(self.path, None, f"exactly one module {cell_name} is expected, found {names}")
        self.ports = [port.strip() for port in modules[0][1].split(",")]
        if not all(re.fullmatch(r"\w+", port) for port in self.ports):
            raise VerilogError(self.path, f"module {cell_name}", "the module header must list port names only")
        ends = list(_ENDMODULE.finditer(self.text))
        if len(ends) != 1:
            raise VerilogError(self.path, f"module {cell_name}", f"{len(ends)} endmodule lines, one is expected")
        if re.search(r"^\s*specify\b", self.text, re.MULTILINE):
            raise VerilogError(self.path, f"module {cell_name}", "the model has a specify block of its own")
        self.end = ends[0].start()

    def with_specify(self, lines):
        block = "\n    specify\n" + "".join(f"        {line}\n" for line in lines) + "    endspecify\n"
        return self.text[:self.end] + block + self.text[self.end:]


# Liberty of the three corners

class Corners:
    """The cell in the ff, tt and ss libraries, with its arcs matched across them."""

    def __init__(self, root, cell_name, ports):
        self.root, self.cell_name, self.ports = Path(root), cell_name, ports
        self.paths = {corner: self.root / LIBRARY.format(corner=corner) for corner in CORNERS}
        self.cells = {}
        for corner, path in self.paths.items():
            if not path.is_file():
                raise VerilogError(path, f"corner {corner}", f"no such Liberty file for {cell_name}")
            self.cells[corner] = liberty_read.cell(liberty_read.read(path), cell_name)
        self.arcs = {corner: self._arcs(corner) for corner in CORNERS}
        self._match()

    def fail(self, corner, key, message):
        return VerilogError(self.paths[corner], _describe(key) if isinstance(key, tuple) else key, message)

    def timescale(self):
        units = {corner: self.cells[corner].library().get("time_unit") for corner in CORNERS}
        for corner, unit in units.items():
            if unit is None:
                raise self.fail(corner, "time_unit", "the library has no time_unit")
            if unit not in TIMESCALES:
                raise self.fail(corner, "time_unit", f"time unit {unit!r} is not one of {', '.join(TIMESCALES)}")
        if len(set(units.values())) > 1:
            raise self.fail("ff", "time_unit", "the corners' time units differ: "
                            + ", ".join(f"{corner} {unit}" for corner, unit in units.items()))
        return TIMESCALES[units["tt"]]

    def _arcs(self, corner):
        arcs = {}
        for pin_name, pin_group in liberty_read.pins(self.cells[corner]).items():
            for group in liberty_read.timings(pin_group):
                timing_type = group.get("timing_type") or "combinational"
                for related in group.attribute("related_pin").split():
                    key = (pin_name, related, timing_type, group.get("when"))
                    if key in arcs:
                        raise self.fail(corner, key, "the arc is given twice")
                    if timing_type not in PATH_TYPES and timing_type not in CHECK_TYPES:
                        raise self.fail(corner, key, f"timing type {timing_type} has no Verilog form here")
                    for name in (pin_name, related):
                        if name not in self.ports:
                            raise self.fail(corner, key, f"{name} is no port of the module")
                    arcs[key] = group
        return arcs

    def _match(self):
        every = [key for corner in CORNERS for key in self.arcs[corner]]
        for key in dict.fromkeys(every):
            for corner in CORNERS:
                if key not in self.arcs[corner]:
                    raise self.fail(corner, key, "the arc is missing at this corner")

    def order(self):
        return list(self.arcs["tt"])

    def attribute(self, key, name):
        """An attribute that must agree across the corners."""
        values = {corner: self.arcs[corner][key].get(name) for corner in CORNERS}
        if len(set(values.values())) > 1:
            raise self.fail("ff", key, f"{name} differs between the corners: "
                            + ", ".join(f"{corner} {value}" for corner, value in values.items()))
        return values["tt"]

    def triple(self, key, table_name):
        values = []
        row, column = GRID_POINT
        for corner in CORNERS:
            group = self.arcs[corner][key]
            if not group.subgroups(table_name):
                raise self.fail(corner, key, f"no {table_name} table")
            table = liberty_read.table(group, table_name)
            if row >= len(table.index_1) or column >= len(table.index_2):
                raise self.fail(corner, key, f"{table_name} has no entry at grid point {GRID_POINT}")
            values.append(table.at(row, column))
        return values

    def has_table(self, key, table_name):
        """Whether every corner has the table; some but not all is an error."""
        present = {corner: bool(self.arcs[corner][key].subgroups(table_name)) for corner in CORNERS}
        if len(set(present.values())) > 1:
            corner = next(corner for corner, there in present.items() if not there)
            raise self.fail(corner, key, f"no {table_name} table, which the other corners have")
        return present["tt"]

    def negative(self, values):
        """The first corner of a triple whose value is negative, or None."""
        return next((corner for corner, value in zip(CORNERS, values) if value < 0), None)


# specify lines

def _number(value):
    return repr(float(value))


def _triple(values):
    return ":".join(_number(value) for value in values)


def _failing(corners, key, attribute):
    def fail(message):
        return corners.fail("tt", key, f"{attribute}: {message}")
    return fail


def _condition(corners, key):
    when = key[3]
    if when is None:
        return ""
    return f"if ({_verilog(boolean(when, corners.ports, _failing(corners, key, 'when')))}) "


def _check_condition(corners, key):
    """Timing checks take one pin or its inverse after &&&, not a whole expression."""
    when = key[3]
    if when is None:
        return ""
    fail = _failing(corners, key, "when")
    tree = boolean(when, corners.ports, fail)
    if tree[0] == "name":
        return f" &&& {tree[1]}"
    if tree[0] == "!" and tree[1][0] == "name":
        return f" &&& ~{tree[1][1]}"
    raise fail(f"a setup or hold condition must be one pin or its inverse, not {when!r}")


def _data_source(corners, key):
    """Polarity and data of an edge path, from the pin's function and the cell's latch or flip-flop."""
    pin_name = key[0]
    cell_group = corners.cells["tt"]
    function = liberty_read.pin(cell_group, pin_name).get("function")
    if function is None:
        raise corners.fail("tt", key, f"pin {pin_name} has no function")
    tree = _Boolean(function, _failing(corners, key, "function")).parse()
    inverted = tree[0] == "!"
    if inverted:
        tree = tree[1]
    for group in cell_group.subgroups("latch") + cell_group.subgroups("ff"):
        data_name = "data_in" if group.kind == "latch" else "next_state"
        if tree[0] != "name" or tree[1] not in group.args:
            continue
        if group.args.index(tree[1]) == 1:
            inverted = not inverted
        data = _verilog(boolean(group.attribute(data_name), corners.ports, _failing(corners, key, data_name)))
        return ("-" if inverted else "+"), data
    raise corners.fail("tt", key, f"function {function!r} of pin {pin_name} names no latch or flip-flop state")


def _delay(corners, key, table_name):
    values = corners.triple(key, table_name)
    corner = corners.negative(values)
    if corner is not None:
        raise corners.fail(corner, key, f"{table_name} is negative at grid point {GRID_POINT}, "
                                        "which no specify path can take")
    return values


def _path_lines(corners):
    lines = []
    order = corners.order()
    for key in order:
        pin_name, related, timing_type, when = key
        if timing_type not in PATH_TYPES:
            continue
        if timing_type == "three_state_disable":
            if (pin_name, related, "three_state_enable", when) not in order:
                raise corners.fail("tt", key, "a three_state_disable arc needs its three_state_enable arc")
            continue
        rise, fall = _delay(corners, key, "cell_rise"), _delay(corners, key, "cell_fall")
        delays = [rise, fall]
        condition = _condition(corners, key)
        if timing_type == "three_state_enable":
            disable_key = (pin_name, related, "three_state_disable", when)
            if disable_key in order and corners.has_table(disable_key, "cell_fall"):
                # The enable only takes the output through Z, so 0-to-1 and 1-to-0 repeat Z-to-1 and Z-to-0.
                zero_off, one_off = _delay(corners, disable_key, "cell_rise"), _delay(corners, disable_key, "cell_fall")
                delays = [rise, fall, zero_off, rise, one_off, fall]
            elif disable_key in order:
                # An open-drain output only turns off from 0, so its one turn-off delay is the 0-to-Z one.
                delays = [rise, fall, _delay(corners, disable_key, "cell_rise")]
            path = f"({related} => {pin_name})"
        elif timing_type == "combinational":
            sense = corners.attribute(key, "timing_sense")
            if sense is not None and sense not in POLARITY:
                raise corners.fail("tt", key, f"timing_sense {sense} is not a unateness")
            path = f"({related} {POLARITY.get(sense, '')}=> {pin_name})"
        else:
            edge = "posedge" if timing_type == "rising_edge" else "negedge"
            polarity, data = _data_source(corners, key)
            path = f"({edge} {related} => ({pin_name} {polarity}: {data}))"
        lines.append(f"{condition}{path} = ({', '.join(_triple(delay) for delay in delays)});")
    return lines


def _check_lines(corners):
    pairs = {}
    for key in corners.order():
        pin_name, related, timing_type, when = key
        if timing_type in CHECK_TYPES:
            check, edge = CHECK_TYPES[timing_type]
            pairs.setdefault((pin_name, related, edge, when), {})[check] = key
    lines = []
    for (pin_name, related, edge, when), checks in pairs.items():
        any_key = next(iter(checks.values()))
        condition = _check_condition(corners, any_key)
        reference = f"{edge} {related}"
        for data_edge, table_name in DATA_EDGES:
            data = f"{data_edge} {pin_name}{condition}"
            limits = {check: corners.triple(key, table_name) for check, key in checks.items()}
            negative = {check: corners.negative(values) for check, values in limits.items()}
            negative = {check: corner for check, corner in negative.items() if corner is not None}
            if negative:
                missing = [check for check in ("setup", "hold") if check not in limits]
                if missing:
                    check, corner = next(iter(negative.items()))
                    raise corners.fail(corner, checks[check], f"{table_name} is negative, and the $setuphold it "
                                                              f"needs has no {missing[0]} arc")
                lines.append(f"$setuphold({reference}, {data}, {_triple(limits['setup'])}, "
                             f"{_triple(limits['hold'])});")
                continue
            if "setup" in limits:
                lines.append(f"$setup({data}, {reference}, {_triple(limits['setup'])});")
            if "hold" in limits:
                lines.append(f"$hold({reference}, {data}, {_triple(limits['hold'])});")
    return lines


def specify_lines(corners):
    return _path_lines(corners) + _check_lines(corners)


def write(cell_name, root="."):
    """Write build/verilog/CELL.v from cells/CELL.v and the three corners' Liberty; return its path."""
    root = Path(root)
    source_name = SOURCE.format(cell=cell_name)
    source = Source(root / source_name, cell_name)
    corners = Corners(root, cell_name, source.ports)
    timescale = corners.timescale()
    lines = specify_lines(corners)
    libraries = ", ".join(LIBRARY.format(corner=corner) for corner in CORNERS)
    text = (f"// generated by gusset.char.verilog from {libraries} and {source_name}; do not edit\n"
            f"`timescale {timescale}\n\n" + source.with_specify(lines))

    path = root / OUTPUT.format(cell=cell_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(suffix=".v", dir=path.parent)
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.chmod(temporary, 0o644)
    os.replace(temporary, path)
    return path
