"""Rule values and layer numbers read from the kit's own KLayout files."""

import json
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KITS = ("ihp-sg13g2",)
RULES_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYERS_FILE = "libs.tech/klayout/tech/sg13g2.lyp"


class KitError(Exception):
    pass


class Kit:
    def __init__(self, name: str = "ihp-sg13g2", pdk_root: str | None = None):
        if name not in KITS:
            raise KitError(f"{name}: unknown kit, gusset supports {', '.join(KITS)}")
        if pdk_root is None:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise KitError(f"{name}: PDK_ROOT is not set and no pdk_root was given")
        self.name = name
        self.root = Path(pdk_root) / name
        self.rules_path = self.root / RULES_FILE
        self.layers_path = self.root / LAYERS_FILE
        self._rules = _read_rules(self.rules_path)
        self._layers = _read_layers(self.layers_path)
        self.grid = self.rule("grid")
        if self.grid <= 0:
            raise KitError(f"{self.rules_path}: grid: must be positive, not {self.grid}")
        self._grid_pm = self._picometres(self.grid, "grid")

    def rule(self, key: str) -> float:
        if key not in self._rules:
            raise KitError(f"{self.rules_path}: {key}: no such rule in drc_rules")
        value = self._rules[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"{self.rules_path}: {key}: rule value {value!r} is not a number")
        return float(value)

    def layer(self, name: str, purpose: str = "drawing") -> tuple[int, int]:
        full_name = f"{name}.{purpose}"
        sources = self._layers.get(full_name)
        if not sources:
            raise KitError(f"{self.layers_path}: {full_name}: no such layer")
        if len(set(sources)) > 1:
            raise KitError(f"{self.layers_path}: {full_name}: listed with sources {', '.join(sources)}")

        # a source can carry a layout index after "@", which does not change the numbers
        text = sources[0].split("@")[0].strip()
        numbers = text.split("/")
        if len(numbers) != 2 or not all(part.strip().isdigit() for part in numbers):
            raise KitError(f"{self.layers_path}: {full_name}: source {sources[0]!r} is not layer/datatype")
        return int(numbers[0]), int(numbers[1])

    def grid_units(self, um: float) -> int:
        picometres = self._picometres(um, f"{um} um")
        if picometres % self._grid_pm:
            raise KitError(f"{self.rules_path}: grid: {um} um is off the {self.grid} um grid")
        return picometres // self._grid_pm

    def _picometres(self, um, what):
        if isinstance(um, bool) or not isinstance(um, (int, float)):
            raise KitError(f"{self.rules_path}: grid: {what!r} is not a length in um")
        scaled = um * 1e6
        picometres = round(scaled)
        if abs(scaled - picometres) > 1e-3:
            raise KitError(f"{self.rules_path}: grid: {um} um is finer than a picometre")
        return picometres


def _read_rules(path):
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise KitError(f"{path}: drc_rules: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: drc_rules: cannot read the file ({error})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise KitError(f"{path}: drc_rules: not valid JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise KitError(f"{path}: drc_rules: no drc_rules table in the file")
    return data["drc_rules"]


def _read_layers(path):
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise KitError(f"{path}: layer-properties: no such file") from None
    except ElementTree.ParseError as error:
        raise KitError(f"{path}: layer-properties: not valid XML ({error})") from None
    except OSError as error:
        raise KitError(f"{path}: layer-properties: cannot read the file ({error})") from None
    if root.tag != "layer-properties":
        raise KitError(f"{path}: layer-properties: root element is {root.tag!r}")

    # group entries of a layer view are nested as group-members
    layers = {}
    for element in root.iter():
        if element.tag not in ("properties", "group-members"):
            continue
        name = element.findtext("name")
        source = element.findtext("source")
        if name is None or source is None:
            continue
        layers.setdefault(name.strip(), []).append(source.strip())
    if not layers:
        raise KitError(f"{path}: layer-properties: no named layer with a source")
    return layers
