"""Reader for the hand-written SPICE schematics of the slices."""

import re
from dataclasses import dataclass, field, replace
from decimal import Decimal, InvalidOperation
from pathlib import Path

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
DIRECTIONS = ("I", "O", "B", "T")
GROUND = "0"
LARGEST = Decimal("1e-3")

# power of ten of each SPICE scale suffix
SUFFIXES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    m: int


@dataclass
class Cell:
    name: str
    ports: list[str]
    devices: list[Device]
    directions: dict[str, str] = field(default_factory=dict)

    def nets(self) -> set[str]:
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.bulk))
        return found


@dataclass
class _Instance:
    name: str
    nets: list[str]
    subckt: str
    line: int


@dataclass
class _Subckt:
    name: str
    ports: list[str]
    line: int
    elements: list = field(default_factory=list)      # (Device, line) or _Instance
    nets: dict = field(default_factory=dict)          # lower-case name to first spelling
    element_names: set = field(default_factory=set)
    directions: dict = field(default_factory=dict)
    pininfo_line: int | None = None

    @property
    def key(self):
        return self.name.lower()

    def net(self, name):
        if name == GROUND:
            return name
        return self.nets.setdefault(name.lower(), name)


def read(path, cell=None) -> Cell:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read the file ({error})") from None

    reader = _Reader(path)
    subckts = reader.parse(text)
    if not subckts:
        raise NetlistError(f"{path}: no .subckt in the file")

    # flatten every subckt, so an error in one the caller did not ask for still shows
    flat = {}
    for key, subckt in subckts.items():
        flat[key] = reader.flatten(subckt, subckts, [key])
        reader.unique(subckt, flat[key])

    if cell is not None:
        if cell.lower() not in subckts:
            raise NetlistError(f"{path}: no subckt named {cell}")
        chosen = subckts[cell.lower()]
    else:
        used = {element.subckt.lower() for subckt in subckts.values()
                for element in subckt.elements if isinstance(element, _Instance)}
        tops = [subckt for key, subckt in subckts.items() if key not in used]
        chosen = tops[-1] if tops else list(subckts.values())[-1]

    devices = [device for device, _ in flat[chosen.key]]
    return Cell(chosen.name, list(chosen.ports), devices, dict(chosen.directions))


class _Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, line, message):
        raise NetlistError(f"{self.path}:{line}: {message}")

    def statements(self, text):
        statements = []
        for number, raw in enumerate(text.splitlines(), 1):
            stripped = raw.strip()
            if stripped[:9].lower() == "*.pininfo":
                statements.append([number, "pininfo", stripped[9:].split()])
                continue
            if not stripped or stripped.startswith("*"):
                continue

            # inline comments
            stripped = stripped.split(";")[0]
            stripped = re.split(r"\s\$", stripped)[0].strip()
            stripped = re.sub(r"\s*=\s*", "=", stripped)

            if stripped.startswith("+"):
                if not statements or statements[-1][1] != "card":
                    self.fail(number, "continuation line with nothing to continue")
                statements[-1][2].extend(stripped[1:].split())
            elif stripped:
                statements.append([number, "card", stripped.split()])
        return statements

    def parse(self, text):
        subckts = {}
        current = None
        for line, kind, tokens in self.statements(text):
            if kind == "pininfo":
                if current is None:
                    self.fail(line, "*.PININFO outside a .subckt")
                self.pininfo(current, tokens, line)
                continue
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    self.fail(line, f".subckt inside {current.name}, which has no .ends")
                current = self.subckt(tokens, line, subckts)
            elif keyword == ".ends":
                if current is None:
                    self.fail(line, ".ends without a .subckt")
                if len(tokens) > 2 or (len(tokens) == 2 and tokens[1].lower() != current.key):
                    self.fail(line, f".ends {' '.join(tokens[1:])} does not close {current.name}")
                self.close(current)
                subckts[current.key] = current
                current = None
            elif keyword == ".end":
                if current is not None:
                    self.fail(current.line, f"no .ends for {current.name}")
                return subckts
            elif keyword.startswith("."):
                self.fail(line, f"unsupported control line {tokens[0]}")
            elif current is None:
                self.fail(line, f"{tokens[0]} is outside a .subckt")
            elif keyword[0] == "m":
                self.mos(current, tokens, line)
            elif keyword[0] == "x":
                self.instance(current, tokens, line)
            else:
                self.fail(line, f"unsupported element {tokens[0]}")

        if current is not None:
            self.fail(current.line, f"no .ends for {current.name}")
        return subckts

    def subckt(self, tokens, line, subckts):
        if len(tokens) < 2:
            self.fail(line, ".subckt without a name")
        name, ports = tokens[1], tokens[2:]
        if name.lower() in subckts:
            self.fail(line, f"subckt {name} is defined twice")
        if any("=" in port for port in ports):
            self.fail(line, f"parameters on .subckt {name} are not supported")
        subckt = _Subckt(name, ports, line)
        for port in ports:
            if port.lower() in subckt.nets:
                self.fail(line, f"port {port} appears twice on {name}")
            subckt.net(port)
        return subckt

    def pininfo(self, subckt, tokens, line):
        if subckt.pininfo_line is None:
            subckt.pininfo_line = line
        for token in tokens:
            pin, colon, direction = token.rpartition(":")
            if not colon or not pin:
                self.fail(line, f"PININFO entry {token} is not PIN:DIRECTION")
            if direction.upper() not in DIRECTIONS:
                self.fail(line, f"PININFO direction {direction} of {pin} is not one of {' '.join(DIRECTIONS)}")
            port = next((port for port in subckt.ports if port.lower() == pin.lower()), None)
            if port is None:
                self.fail(line, f"PININFO names {pin}, which is not a port of {subckt.name}")
            if port in subckt.directions:
                self.fail(line, f"PININFO gives {pin} twice")
            subckt.directions[port] = direction.upper()

    def close(self, subckt):
        if subckt.pininfo_line is None:
            return
        missing = [port for port in subckt.ports if port not in subckt.directions]
        if missing:
            self.fail(subckt.pininfo_line, f"PININFO of {subckt.name} lacks {', '.join(missing)}")

    def claim(self, subckt, name, line):
        if name.lower() in subckt.element_names:
            self.fail(line, f"duplicate device name {name} in {subckt.name}")
        subckt.element_names.add(name.lower())

    def mos(self, subckt, tokens, line):
        name = tokens[0]
        self.claim(subckt, name, line)
        fields = tokens[1:]
        split = next((index for index, token in enumerate(fields) if "=" in token), len(fields))
        positional, parameters = fields[:split], fields[split:]
        if len(positional) != 5 or any("=" not in token for token in parameters):
            self.fail(line, f"{name} needs drain, gate, source, bulk and model before its parameters")
        drain, gate, source, bulk, model = positional
        if model.lower() not in MODELS:
            self.fail(line, f"{name} has unknown model {model}")

        values = {}
        for token in parameters:
            key, _, text = token.partition("=")
            key = key.lower()
            if key not in ("w", "l", "m", "ng"):
                self.fail(line, f"{name} has unsupported parameter {key}")
            if key in values:
                self.fail(line, f"{name} gives {key} twice")
            values[key] = self.number(text, name, key, line)
        for key in ("w", "l"):
            if key not in values:
                self.fail(line, f"{name} has no {key}")
            if values[key] <= 0:
                self.fail(line, f"{name} has {key} = {values[key]}, which must be positive")

            # a plain value is in metres, and a forgotten "u" would give a device metres wide
            if values[key] > LARGEST:
                self.fail(line, f"{name} has {key} = {values[key]} m, more than {LARGEST} m")
        multiplier = values.get("m", Decimal(1))
        if multiplier != multiplier.to_integral_value() or multiplier < 1:
            self.fail(line, f"{name} has m = {multiplier}, which must be a whole number of 1 or more")
        if values.get("ng", Decimal(1)) != 1:
            self.fail(line, f"{name} has ng = {values['ng']}, draw fingers as separate devices or with m")

        device = Device(
            name=name,
            kind=MODELS[model.lower()],
            drain=subckt.net(drain),
            gate=subckt.net(gate),
            source=subckt.net(source),
            bulk=subckt.net(bulk),
            model=model.lower(),
            w=float(values["w"].scaleb(6)),
            l=float(values["l"].scaleb(6)),
            m=int(multiplier),
        )
        subckt.elements.append((device, line))

    def number(self, text, name, key, line):
        match = NUMBER.fullmatch(text)
        if not match:
            self.fail(line, f"{name} has {key} = {text}, which is not a number")
        try:
            mantissa = Decimal(match.group(1))
        except InvalidOperation:
            self.fail(line, f"{name} has {key} = {text}, which is not a number")
        suffix = match.group(2)
        return mantissa.scaleb(SUFFIXES[suffix.lower()]) if suffix else mantissa

    def instance(self, subckt, tokens, line):
        name = tokens[0]
        self.claim(subckt, name, line)
        if any("=" in token for token in tokens):
            self.fail(line, f"parameters on instance {name} are not supported")
        if len(tokens) < 2:
            self.fail(line, f"instance {name} names no subckt")
        nets = [subckt.net(net) for net in tokens[1:-1]]
        subckt.elements.append(_Instance(name, nets, tokens[-1], line))

    def unique(self, subckt, flat):
        seen = set()
        for device, line in flat:
            if device.name.lower() in seen:
                self.fail(line, f"duplicate device name {device.name} in {subckt.name}")
            seen.add(device.name.lower())

    def flatten(self, subckt, subckts, stack):
        flat = []
        for element in subckt.elements:
            if not isinstance(element, _Instance):
                flat.append(element)
                continue

            child = subckts.get(element.subckt.lower())
            if child is None:
                self.fail(element.line, f"{element.name} instantiates unknown subckt {element.subckt}")
            if child.key in stack:
                chain = " -> ".join(subckts[key].name for key in stack + [child.key])
                self.fail(element.line, f"{element.name} makes a recursive hierarchy {chain}")
            if len(element.nets) != len(child.ports):
                self.fail(element.line, f"{element.name} connects {len(element.nets)} nets, "
                                        f"{child.name} has {len(child.ports)} ports")

            # inner nets take the instance name as prefix, ports map to the outer nets
            prefix = element.name.lower()
            outer = {port.lower(): net for port, net in zip(child.ports, element.nets)}

            def rename(net):
                if net == GROUND:
                    return net
                if net.lower() in outer:
                    return outer[net.lower()]
                inner = f"{prefix}_{net}".lower()
                if inner in subckt.nets:
                    self.fail(element.line, f"inner net {inner} of {element.name} clashes with a net of {subckt.name}")
                return inner

            for device, _ in self.flatten(child, subckts, stack + [child.key]):
                flat.append((replace(
                    device,
                    name=f"{prefix}_{device.name}".lower(),
                    drain=rename(device.drain),
                    gate=rename(device.gate),
                    source=rename(device.source),
                    bulk=rename(device.bulk),
                ), element.line))
        return flat
