from pathlib import Path

import pytest

from gusset.netlist import Device, NetlistError, read

CASES = Path(__file__).parent / "cases" / "netlist"


def test_inverter():
    cell = read(CASES / "inverter.spice")
    assert cell.name == "inv"
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert cell.directions == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    assert cell.devices == [
        Device("MP", "p", "Y", "A", "VDD", "VDD", "sg13_lv_pmos", 0.6, 0.13, 1),
        Device("Mn", "n", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", 0.3, 0.13, 2),
    ]
    assert cell.nets() == {"A", "Y", "VDD", "VSS"}


def test_two_levels_flatten():
    cell = read(CASES / "two_level.spice")
    assert cell.name == "chain"
    assert cell.directions == {"A": "I", "Z": "O", "VDD": "B", "VSS": "B"}
    devices = {device.name: device for device in cell.devices}
    assert sorted(devices) == sorted(
        f"{outer}_{inner}_{device}" for outer in ("x1", "x2") for inner in ("xa", "xb") for device in ("mp", "mn")
    )
    assert devices["x1_xa_mp"] == Device("x1_xa_mp", "p", "x1_mid", "A", "VDD", "VDD", "sg13_lv_pmos", 0.6, 0.13, 1)
    assert devices["x1_xb_mn"] == Device("x1_xb_mn", "n", "LINK", "x1_mid", "VSS", "VSS", "sg13_lv_nmos", 0.3, 0.13, 1)
    assert devices["x2_xa_mn"].gate == "LINK"
    assert devices["x2_xb_mp"].drain == "Z"
    assert cell.nets() == {"A", "Z", "VDD", "VSS", "LINK", "x1_mid", "x2_mid"}


def test_named_cell():
    cell = read(CASES / "two_level.spice", cell="BUF")
    assert cell.name == "buf"
    assert cell.directions == {}
    assert {device.name for device in cell.devices} == {"xa_mp", "xa_mn", "xb_mp", "xb_mn"}
    assert cell.nets() == {"in", "out", "vdd", "vss", "mid"}


def test_top_cell_defined_before_its_parts():
    cell = read(CASES / "top_defined_first.spice")
    assert cell.name == "chain"
    assert len(cell.devices) == 4


@pytest.mark.parametrize("case, expected", [("two_tops_ab", "second"), ("two_tops_ba", "first")])
def test_last_top_cell_is_taken(case, expected):
    assert read(CASES / f"{case}.spice").name == expected


def test_value_forms():
    cell = read(CASES / "values.spice")
    assert {device.w for device in cell.devices} == {0.6}
    assert {device.l for device in cell.devices} == {0.13}


def test_ground_stays_global():
    device = read(CASES / "ground.spice").devices[0]
    assert (device.name, device.source, device.bulk, device.drain) == ("x1_m1", "0", "0", "A")


def test_missing_file():
    path = CASES / "absent.spice"
    with pytest.raises(NetlistError, match="no such file") as error:
        read(path)
    assert str(error.value).startswith(f"{path}: ")


def test_unknown_cell():
    path = CASES / "inverter.spice"
    with pytest.raises(NetlistError, match="no subckt named nand2"):
        read(path, cell="nand2")


def test_no_subckt():
    with pytest.raises(NetlistError, match="no .subckt"):
        read(CASES / "empty.spice")


@pytest.mark.parametrize("case, line, message", [
    ("unknown_model", 4, "unknown model nch"),
    ("missing_w", 4, "has no w"),
    ("missing_l", 3, "has no l"),
    ("bad_number", 4, "w = 0,6u, which is not a number"),
    ("metres", 3, "more than"),
    ("bad_multiplier", 3, "m = 1.5"),
    ("fingers", 3, "ng = 2"),
    ("unknown_parameter", 3, "unsupported parameter ad"),
    ("wrong_pins_mos", 3, "needs drain, gate, source, bulk and model"),
    ("wrong_pins_instance", 8, "connects 3 nets, inv has 4 ports"),
    ("unknown_subckt", 3, "unknown subckt nand2"),
    ("recursion", 8, "recursive hierarchy ping -> pong -> ping"),
    ("self_recursion", 3, "recursive hierarchy loop -> loop"),
    ("no_ends", 2, "no .ends for inv"),
    ("ends_mismatch", 4, "does not close inv"),
    ("nested", 3, ".subckt inside outer"),
    ("duplicate_device", 4, "duplicate device name m1"),
    ("duplicate_flattened", 12, "duplicate device name x1_xa_mp"),
    ("net_clash", 9, "inner net x1_mid"),
    ("pininfo_missing_port", 3, "lacks VSS"),
    ("pininfo_unknown_pin", 3, "names B, which is not a port"),
    ("pininfo_bad_direction", 3, "direction X of Y"),
    ("unsupported_element", 4, "unsupported element r1"),
    ("unsupported_control", 2, "unsupported control line .include"),
    ("outside", 2, "outside a .subckt"),
    ("stray_continuation", 2, "nothing to continue"),
    ("instance_parameters", 7, "parameters on instance x1"),
])
def test_error_names_file_and_line(case, line, message):
    path = CASES / f"{case}.spice"
    with pytest.raises(NetlistError) as error:
        read(path)
    assert str(error.value).startswith(f"{path}:{line}: ")
    assert message in str(error.value)
