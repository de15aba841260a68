"""Strict reader of Liberty text into nested groups, with the look-ups the view writers need."""

from dataclasses import dataclass, field
from pathlib import Path

from gusset.errors import FileKeyError

PUNCTUATION = "(){}:;,"


class LibertyError(FileKeyError):
    pass


@dataclass(frozen=True)
class Token:
    kind: str      # word, string, punctuation or end
    text: str
    line: int


@dataclass(frozen=True)
class Attribute:
    value: str
    quoted: bool
    line: int


@dataclass(frozen=True)
class Complex:
    name: str
    args: tuple
    line: int


@dataclass(eq=False)
class Group:
    kind: str
    args: tuple
    line: int
    path: Path
    parent: "Group | None" = None
    attributes: dict = field(default_factory=dict)
    complexes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def where(self):
        """The group's place in the file, as library(gusset_tt)/cell(gus_bit1r1w)/pin(RBL)/timing()#2."""
        label = f"{self.kind}({', '.join(self.args)})"
        if self.parent is None:
            return label
        siblings = [group for group in self.parent.groups if group.kind == self.kind and group.args == self.args]
        if len(siblings) > 1:
            label += f"#{siblings.index(self) + 1}"
        return f"{self.parent.where()}/{label}"

    def error(self, message, line=None, name=None):
        where = self.where() + (f"/{name}" if name else "")
        return LibertyError(self.path, f"line {line or self.line}, {where}", message)

    def get(self, name):
        attribute = self.attributes.get(name)
        return None if attribute is None else attribute.value

    def attribute(self, name):
        if name not in self.attributes:
            raise self.error(f"no {name} attribute")
        return self.attributes[name].value

    def number(self, name):
        text = self.attribute(name)
        try:
            return float(text)
        except ValueError:
            raise self.error(f"{name} {text!r} is not a number", self.attributes[name].line) from None

    def complex(self, name):
        """Arguments of the one complex attribute NAME, or None when the group has none."""
        found = [entry for entry in self.complexes if entry.name == name]
        if len(found) > 1:
            raise self.error(f"{name} is given {len(found)} times", found[1].line)
        return found[0] if found else None

    def subgroups(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def library(self):
        group = self
        while group.parent is not None:
            group = group.parent
        return group


@dataclass(frozen=True)
class Table:
    """values[i][j] is the entry at index_1[i] and index_2[j]."""
    name: str
    index_1: tuple
    index_2: tuple
    values: list
    path: Path
    line: int
    where: str

    def at(self, row, column):
        return self.values[row][column]


# tokens

def _tokens(text, path):
    position, line, length = 0, 1, len(text)
    while position < length:
        char = text[position]
        if char == "\n":
            line += 1
            position += 1
        elif char in " \t\r\f":
            position += 1
        elif char == "\\":
            end = position + 1
            while end < length and text[end] in " \t\r":
                end += 1
            if end >= length or text[end] != "\n":
                raise LibertyError(path, f"line {line}", "a backslash must end its line")
            position = end
        elif text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise LibertyError(path, f"line {line}", "comment /* is never closed")
            line += text.count("\n", position, end)
            position = end + 2
        elif char == '"':
            start_line, end, parts = line, position + 1, []
            while True:
                if end >= length or text[end] == "\n":
                    raise LibertyError(path, f"line {start_line}", "string is not terminated on its line")
                if text[end] == '"':
                    break
                if text[end] == "\\" and text[end + 1:end + 2] == "\n":
                    line += 1
                    end += 2
                    continue
                parts.append(text[end])
                end += 1
            yield Token("string", "".join(parts), start_line)
            position = end + 1
        elif char in PUNCTUATION:
            yield Token("punctuation", char, line)
            position += 1
        else:
            end = position
            while end < length and not text[end].isspace() and text[end] not in PUNCTUATION + '"\\' \
                    and not text.startswith("/*", end):
                end += 1
            yield Token("word", text[position:end], line)
            position = end
    yield Token("end", "", line)


# groups and attributes

class _Parser:
    def __init__(self, text, path):
        self.path = Path(path)
        self.tokens = list(_tokens(text, self.path))
        self.position = 0

    def peek(self):
        return self.tokens[self.position]

    def take(self):
        token = self.tokens[self.position]
        self.position += 1
        return token

    def fail(self, token, message, group=None):
        where = f", {group.where()}" if group is not None else ""
        return LibertyError(self.path, f"line {token.line}{where}", message)

    def expect(self, text, group, after):
        token = self.take()
        if token.kind != "punctuation" or token.text != text:
            found = "the end of the file" if token.kind == "end" else repr(token.text)
            raise self.fail(token, f"expected {text!r} after {after}, found {found}", group)
        return token

    def arguments(self, group, name):
        args = []
        if self.peek().text == ")" and self.peek().kind == "punctuation":
            self.take()
            return tuple(args)
        while True:
            token = self.take()
            if token.kind not in ("word", "string"):
                found = "the end of the file" if token.kind == "end" else repr(token.text)
                raise self.fail(token, f"expected an argument of {name}, found {found}", group)
            args.append(token.text)
            token = self.take()
            if token.kind == "punctuation" and token.text == ")":
                return tuple(args)
            if token.kind != "punctuation" or token.text != ",":
                found = "the end of the file" if token.kind == "end" else repr(token.text)
                raise self.fail(token, f"expected ',' or ')' in the arguments of {name}, found {found}", group)

    def statement(self, parent):
        name = self.take()
        if name.kind != "word":
            raise self.fail(name, f"expected an attribute or group name, found {name.text!r}", parent)
        token = self.take()
        if token.kind == "punctuation" and token.text == ":":
            value = self.take()
            if value.kind not in ("word", "string"):
                raise self.fail(value, f"attribute {name.text} has no value", parent)
            self.expect(";", parent, f"{name.text} : {value.text}")
            if name.text in parent.attributes:
                raise self.fail(name, f"attribute {name.text} is given twice (first on line "
                                      f"{parent.attributes[name.text].line})", parent)
            parent.attributes[name.text] = Attribute(value.text, value.kind == "string", name.line)
            return
        if token.kind != "punctuation" or token.text != "(":
            raise self.fail(token, f"expected ':' or '(' after {name.text}, found {token.text!r}", parent)
        args = self.arguments(parent, name.text)
        following = self.peek()
        if following.kind == "punctuation" and following.text == "{":
            self.take()
            self.nested(parent, name, args)
            parent.groups.append(self.body(Group(name.text, args, name.line, self.path, parent)))
            return
        if following.kind == "punctuation" and following.text == ";":
            self.take()
        parent.complexes.append(Complex(name.text, args, name.line))

    def nested(self, parent, name, args):
        """A group inside a group of its own kind is a brace that was never closed, reported where it opened."""
        ancestor = parent
        while ancestor is not None:
            if ancestor.kind == name.text:
                raise self.fail(name, f"{name.text} ({', '.join(args)}) opens inside {ancestor.kind} "
                                      f"({', '.join(ancestor.args)}) of line {ancestor.line}, which is not closed",
                                parent)
            ancestor = ancestor.parent

    def body(self, group):
        while True:
            token = self.peek()
            if token.kind == "end":
                raise self.fail(token, f"group {group.kind} opened on line {group.line} is never closed", group)
            if token.kind == "punctuation" and token.text == "}":
                self.take()
                return group
            self.statement(group)

    def library(self):
        name = self.take()
        if name.kind != "word" or name.text != "library":
            raise self.fail(name, f"expected a library group, found {name.text!r}")
        self.expect("(", None, "library")
        args = self.arguments(None, "library")
        self.expect("{", None, f"library ({', '.join(args)})")
        library = self.body(Group("library", args, name.line, self.path))
        token = self.take()
        if token.kind != "end":
            raise self.fail(token, f"text after the library group closes: {token.text!r}")
        return library


def parse(text, path="<text>"):
    return _Parser(text, path).library()


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(path, None, "no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(path, None, f"cannot read the Liberty file ({error})") from None
    return parse(text, path)


# cells, pins and timing groups

def cell(library, name):
    found = [group for group in library.subgroups("cell") if group.args == (name,)]
    if not found:
        raise library.error(f"no cell {name}")
    if len(found) > 1:
        raise found[1].error(f"cell {name} is given {len(found)} times")
    return found[0]


def pins(cell_group):
    """{pin name: pin group}; a pin group may name several pins."""
    found = {}
    for group in cell_group.subgroups("pin"):
        if not group.args:
            raise group.error("pin group names no pin")
        for name in group.args:
            if name in found:
                raise group.error(f"pin {name} is given twice (first on line {found[name].line})")
            found[name] = group
    return found


def pin(cell_group, name):
    found = pins(cell_group)
    if name not in found:
        raise cell_group.error(f"no pin {name}")
    return found[name]


def timings(pin_group, related_pin=None, timing_type=None):
    """Timing groups of a pin, optionally those of one related pin and one timing type."""
    found = []
    for group in pin_group.subgroups("timing"):
        related = group.attribute("related_pin").split()
        kind = group.get("timing_type") or "combinational"
        if related_pin is not None and related_pin not in related:
            continue
        if timing_type is not None and kind != timing_type:
            continue
        found.append(group)
    return found


# tables

def _count(number, one, many):
    return f"{number} {one if number == 1 else many}"


def _numbers(text, group, name, line, what):
    entries = [entry.strip() for entry in text.split(",")]
    numbers = []
    for position, entry in enumerate(entries, 1):
        try:
            numbers.append(float(entry))
        except ValueError:
            raise group.error(f"{what} entry {position} {entry!r} is not a number", line, name) from None
    return numbers


def _index(table_group, template, name):
    entry = table_group.complex(name)
    source = table_group
    if entry is None and template is not None:
        entry, source = template.complex(name), template
    if entry is None:
        raise table_group.error(f"no {name}, in the table or its template")
    if len(entry.args) != 1:
        raise source.error(f"{name} must be one quoted list, not {len(entry.args)}", entry.line, name)
    numbers = _numbers(entry.args[0], source, name, entry.line, name)
    if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
        raise source.error(f"{name} does not increase: {entry.args[0]}", entry.line, name)
    return tuple(numbers)


def _template(table_group):
    if not table_group.args:
        return None
    name = table_group.args[0]
    library = table_group.library()
    found = [group for kind in ("lu_table_template", "power_lut_template")
             for group in library.subgroups(kind) if group.args == (name,)]
    if not found:
        raise table_group.error(f"no lu_table_template or power_lut_template {name} in the library")
    return found[0]


def table(group, name):
    """The two-dimensional table NAME of a timing or power group."""
    found = group.subgroups(name)
    if not found:
        raise group.error(f"no {name} table")
    if len(found) > 1:
        raise found[1].error(f"{name} is given {len(found)} times")
    table_group = found[0]
    template = _template(table_group)
    index_1 = _index(table_group, template, "index_1")
    index_2 = _index(table_group, template, "index_2")
    entry = table_group.complex("values")
    if entry is None:
        raise table_group.error("no values")
    if len(entry.args) != len(index_1):
        raise table_group.error(f"values has {_count(len(entry.args), 'row', 'rows')} for "
                                f"{_count(len(index_1), 'index_1 point', 'index_1 points')}", entry.line, "values")
    rows = []
    for number, text in enumerate(entry.args, 1):
        row = _numbers(text, table_group, "values", entry.line, f"values row {number}")
        if len(row) != len(index_2):
            raise table_group.error(f"values row {number} has {_count(len(row), 'entry', 'entries')} for "
                                    f"{_count(len(index_2), 'index_2 point', 'index_2 points')}", entry.line,
                                    "values")
        rows.append(row)
    return Table(name, index_1, index_2, rows, group.path, table_group.line, table_group.where())
