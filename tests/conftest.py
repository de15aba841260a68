import dataclasses
from pathlib import Path

import pytest

from gusset import kit as kit_module, template as template_module
from gusset.rules import Rules

ROOT = Path(__file__).resolve().parents[1]

# test cells in tests/cases/place that take the bit cell's NWell and pSD edges
TEST_CELLS = ("inv", "nand2", "pair", "stack", "odd_width", "narrow")

# Channel cases in tests/cases/channel get their wells higher, 1.44 um under the top edge at any height,
# so that the nMOS row can sit on the bottom of its band and the channel alone sets the least height.
CHANNEL_CELLS = {"latch": 3.60, "riser": 3.60}


@pytest.fixture(scope="session")
def kit():
    return kit_module.Kit()


@pytest.fixture(scope="session")
def rules(kit):
    return Rules.from_kit(kit)


@pytest.fixture(scope="session")
def template():
    """The project's template with NWell and pSD edges for the test cells too."""
    loaded = template_module.load(ROOT / "templates" / "sg13g2.toml")
    entries = dict(loaded._entries)
    for key in template_module.EDGE_KEYS:
        edges = dict(entries[key].value)
        for name in TEST_CELLS:
            edges[name] = edges["gus_bit1r1w"]
        edges.update(CHANNEL_CELLS)
        entries[key] = dataclasses.replace(entries[key], value=edges)
    return template_module.Template(loaded.path, entries)
