"""Reader and checker for the slice template (templates/sg13g2.toml)."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import FileKeyError

# The kit's manufacturing grid in nm. The kit-aware code converts every
# length again with Kit.grid_units, which fails on a value off the kit's own grid.
GRID_NM = 5

LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
TAP_POLICIES = ("bars",)


def _numbered(*stems, count=4):
    return tuple(f"{stem}{index}" for stem in stems for index in range(count))


TRACK_NAMES = {
    "bitlines": ("WBL", "WBL_B", "RBL", "RBL_B"),
    "wordlines": ("RWL",) + _numbered("WWL"),
    "predecode_tracks": _numbered("RSEL", "WSEL", "WSEL_B", "WCOL", "WCOL_B") + ("WE", "WE_B"),
    "select_tracks": _numbered("S"),
    "data_tracks": ("WD", "WD_B", "RD", "RD_B"),
}


@dataclass(frozen=True)
class _Form:
    unit: str
    kind: str                  # length, layer, edges or text
    layer: bool = False
    span: str | None = None    # upper limit of track positions


FORMS = {
    "bit_pitch": _Form("um", "length"),
    "slice_height": _Form("um", "length"),
    "rail": _Form("um", "length", layer=True),
    "straps": _Form("layer", "layer"),
    "bitlines": _Form("layer", "layer", span="bit_pitch"),
    "wordlines": _Form("layer", "layer", span="slice_height"),
    "nwell_edge": _Form("um", "edges"),
    "psd_edge": _Form("um", "edges"),
    "tap_policy": _Form("text", "text"),
    "predecode_tracks": _Form("layer", "layer", span="open"),
    "select_tracks": _Form("layer", "layer", span="slice_height"),
    "data_tracks": _Form("layer", "layer", span="read_mux"),
    "node_spacing": _Form("um", "length"),
    "guard_ring_width": _Form("um", "length"),
    "guard_ring_contact_pitch": _Form("um", "length"),
    "guard_ring_end_contact": _Form("um", "length"),
}

EDGE_KEYS = ("nwell_edge", "psd_edge")

# the read-mux slice spans four bit pitches
READ_MUX_COLUMNS = 4


class TemplateError(FileKeyError):
    pass


@dataclass(frozen=True)
class Entry:
    key: str
    value: object
    unit: str
    reason: str
    layer: str | None = None
    tracks: dict | None = None


class Template:
    def __init__(self, path, entries):
        self.path = Path(path)
        self._entries = dict(entries)

    def entry(self, key) -> Entry:
        if key not in self._entries:
            raise TemplateError(self.path, key, "no such key in the template")
        return self._entries[key]

    def um(self, key) -> float:
        entry = self.entry(key)
        if entry.unit != "um" or not isinstance(entry.value, float):
            raise TemplateError(self.path, key, "is not a single length in um")
        return entry.value

    def tracks(self, key) -> dict[str, float]:
        entry = self.entry(key)
        if entry.tracks is None:
            raise TemplateError(self.path, key, "has no tracks")
        return dict(entry.tracks)

    def edge(self, key, slice_name) -> float:
        if key not in EDGE_KEYS:
            raise TemplateError(self.path, key, "is not an edge key")
        edges = self.entry(key).value
        if slice_name not in edges:
            raise TemplateError(self.path, key, f"no edge for slice {slice_name}")
        return edges[slice_name]


def load(path) -> Template:
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise TemplateError(path, None, "no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TemplateError(path, None, f"cannot read the file ({error})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(path, None, f"not valid TOML ({error})") from None

    for key in data:
        if key not in FORMS:
            raise TemplateError(path, key, "unknown key")

    entries = {}
    for key, form in FORMS.items():
        if key not in data:
            raise TemplateError(path, key, "missing from the template")
        entries[key] = _check_entry(_Checker(path, key), data[key], form, entries)
    return Template(path, entries)


class _Checker:
    def __init__(self, path, key):
        self.path = path
        self.key = key

    def fail(self, message):
        raise TemplateError(self.path, self.key, message)

    def number(self, value, what):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(f"{what} must be a number, not {value!r}")
        return float(value)

    def on_grid(self, value, what):
        scaled = value * 1000
        nanometres = round(scaled)
        if abs(scaled - nanometres) > 1e-6 or nanometres % GRID_NM:
            self.fail(f"{what} {value} um is off the {GRID_NM} nm grid")
        return nanometres

    def length(self, value, what):
        value = self.number(value, what)
        if value <= 0:
            self.fail(f"{what} must be a positive length, not {value}")
        self.on_grid(value, what)
        return value

    def position(self, value, what, upper):
        value = self.number(value, what)
        nanometres = self.on_grid(value, what)
        if nanometres < 0 or (upper is not None and nanometres > round(upper * 1000)):
            limit = f"[0, {upper:g}] um" if upper is not None else "0 um or more"
            self.fail(f"{what} at {value} um is outside {limit}")
        return value

    def layer(self, value, what):
        if value not in LAYERS:
            self.fail(f"{what} {value!r} is not one of {', '.join(LAYERS)}")
        return value


def _check_entry(checker, table, form, earlier):
    if not isinstance(table, dict):
        checker.fail("must be a table with value, unit and reason")

    # fields
    allowed = {"value", "unit", "reason"}
    if form.layer:
        allowed.add("layer")
    if form.span:
        allowed.add("tracks")
    for field in ("value", "unit", "reason"):
        if field not in table:
            checker.fail(f"{field} is missing")
    for field in table:
        if field not in allowed:
            checker.fail(f"unexpected field {field}")
    for field in allowed - {"value", "unit", "reason"}:
        if field not in table:
            checker.fail(f"{field} is missing")

    reason = table["reason"]
    if not isinstance(reason, str) or not reason.strip():
        checker.fail("reason must be a sentence or two, not empty")
    unit = table["unit"]
    if unit != form.unit:
        checker.fail(f"unit must be {form.unit!r}, not {unit!r}")

    # value
    value = table["value"]
    if form.kind == "length":
        value = checker.length(value, "value")
    elif form.kind == "layer":
        value = checker.layer(value, "value")
    elif form.kind == "text":
        if value not in TAP_POLICIES:
            checker.fail(f"value {value!r} is not a known policy ({', '.join(TAP_POLICIES)})")
    else:
        value = _check_edges(checker, value, earlier)

    layer = checker.layer(table["layer"], "layer") if form.layer else None
    tracks = _check_tracks(checker, table["tracks"], form.span, earlier) if form.span else None
    return Entry(checker.key, value, unit, reason, layer, tracks)


def _check_edges(checker, value, earlier):
    if not isinstance(value, dict) or not value:
        checker.fail("value must be a table of slice names and y positions")
    height = earlier["slice_height"].value
    edges = {name: checker.position(y, f"edge of {name}", height) for name, y in value.items()}

    # NWell and pSD edges come in pairs, one of each for every slice
    other = "nwell_edge" if checker.key == "psd_edge" else None
    if other and set(edges) != set(earlier[other].value):
        odd = sorted(set(edges) ^ set(earlier[other].value))
        checker.fail(f"slices {', '.join(odd)} are not in both {other} and psd_edge")
    return edges


def _check_tracks(checker, tracks, span, earlier):
    if not isinstance(tracks, dict):
        checker.fail("tracks must be a table of names and positions")
    expected = TRACK_NAMES[checker.key]
    missing = [name for name in expected if name not in tracks]
    if missing:
        checker.fail(f"tracks lack {', '.join(missing)}")
    extra = [name for name in tracks if name not in expected]
    if extra:
        checker.fail(f"unknown tracks {', '.join(extra)}")

    if span == "open":
        upper = None
    elif span == "read_mux":
        upper = READ_MUX_COLUMNS * earlier["bit_pitch"].value
    else:
        upper = earlier[span].value
    positions = {name: checker.position(tracks[name], f"track {name}", upper) for name in expected}

    seen = {}
    for name, position in positions.items():
        nanometres = round(position * 1000)
        if nanometres in seen:
            checker.fail(f"tracks {seen[nanometres]} and {name} share the position {position} um")
        seen[nanometres] = name
    return positions
