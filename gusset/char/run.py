"""Characterisation of the bit cell at every corner of the sign-off configuration."""

import json
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from statistics import mean

from . import bitcell, liberty
from .liberty import NS, PF, PJ, PW
from .ngspice import CharError, header, models_folder, netlist_text, read_corners, read_fixture, read_figures, run
from .tables import charge_over_swing, check_delay, check_energy_pair, grid, internal_energy, worst

CONFIG = "signoff/slices.toml"
AREA_FROM_LEF = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.M)
FIXTURE_TOLERANCE = 0.10

FIGURES = {
    "read": ("delay_out", "slew_out", "supply_charge", "window"),
    "disable": ("delay_out", "slew_out"),
    "write_through": ("delay_fall", "slew_fall", "delay_rise", "slew_rise", "supply_charge", "window"),
    "data_through": ("delay_fall", "slew_fall", "delay_rise", "slew_rise", "supply_charge", "window"),
    "setup": ("offset", "resolution"),
    "hold": ("offset", "resolution"),
    "inputs": ("charge_first", "charge_second", "supply_first", "supply_second", "window_first", "window_second"),
    "bitline_capacitance": ("charge_rbl_rise", "charge_rbl_fall", "charge_rbl_b_fall", "charge_rbl_b_rise"),
    "leakage": ("leakage",),
}


def simulate(arc, corner, netlist, fixture, models, folder):
    context = f"{bitcell.CELL}, arc {arc.name}, corner {corner.name}"
    text = bitcell.deck(arc, corner, header(corner, models, f"{bitcell.CELL} {arc.name}"), netlist, fixture)
    started = time.monotonic()
    log = run(folder / corner.name / arc.name, arc.name, text, models, context)
    seconds = time.monotonic() - started
    figures = read_figures(log, context, corner.temp)
    return bitcell.check_points(arc, figures, FIGURES[arc.name], context), seconds


# folding the points

def _leakage(points, context):
    by_state = [(point.keys, value["leakage"]) for point, value in points]
    for keys, power in by_state:
        if power <= 0:
            raise CharError(f"{context}: leakage {power:g} W in state {keys} is not positive")
    stored = [power for keys, power in by_state if keys["data"] == 1]
    cleared = [power for keys, power in by_state if keys["data"] == 0]
    return {"IQ": mean(stored), "!IQ": mean(cleared), "cell": mean(stored + cleared), "states": by_state}


def _output_arcs(points, vdd, leakage, context):
    """Delay, slew and energy tables of RBL and RBL_B from points that each move both bitlines."""
    # D=0 moves RBL down and RBL_B up; D=1 the other way
    moves = {("RBL", "fall"): (0, "fall"), ("RBL_B", "rise"): (0, "rise"),
             ("RBL", "rise"): (1, "rise"), ("RBL_B", "fall"): (1, "fall")}
    result = {}
    for (pin, edge), (data, side) in moves.items():
        chosen = [(point, value) for point, value in points if point.keys["data"] == data]
        delays, slews, energies = [], [], []
        for point, value in chosen:
            where = f"{context}, point {point.index} ({point.label})"
            delays.append((point.keys, point.label, check_delay(value[f"delay_{side}"], "delay", where)))
            slews.append((point.keys, point.label, check_delay(value[f"slew_{side}"], "slew", where)))
            event = internal_energy(value["supply_charge"], vdd, leakage, value["window"], point.keys["load"])
            # both bitlines move in one event, so each carries half of its energy
            energies.append((point.keys, point.label, event / 2))
        tag = f"{context}, {pin} {edge}"
        result[(pin, edge)] = _tables(delays, slews, energies, tag)
    return result


def _tables(delays, slews, energies, tag):
    tables = {"delay": grid(delays, bitcell.SLEWS, bitcell.LOADS, "slew", "load", worst, tag),
              "slew": grid(slews, bitcell.SLEWS, bitcell.LOADS, "slew", "load", worst, tag)}
    if energies is not None:
        tables["energy"] = grid(energies, bitcell.SLEWS, bitcell.LOADS, "slew", "load", worst, tag)
    return tables


def _single_output_arcs(points, vdd, leakage, context, energy=True):
    """Tables of points that each measure one bitline's move, worst over side states."""
    result = {}
    for pin, edge in bitcell.ENABLE_MOVES:
        delays, slews, energies = [], [], []
        if not any((point.keys["pin"], point.keys["edge"]) == (pin, edge) for point, _ in points):
            continue
        for point, value in points:
            if (point.keys["pin"], point.keys["edge"]) != (pin, edge):
                continue
            where = f"{context}, point {point.index} ({point.label})"
            delays.append((point.keys, point.label, check_delay(value["delay_out"], "delay", where)))
            slews.append((point.keys, point.label, check_delay(value["slew_out"], "slew", where)))
            if energy:
                rising_load = point.keys["load"] if edge == "rise" else 0
                energies.append((point.keys, point.label,
                                 internal_energy(value["supply_charge"], vdd, leakage, value["window"], rising_load)))
        result[(pin.upper(), edge)] = _tables(delays, slews, energies if energy else None, f"{context}, {pin} {edge}")
    return result


def _constraints(points, context):
    """Setup or hold of WBL and WBL_B: WBL rising is D=1 for setup and D=0 for hold."""
    values = [(point.keys, point.label, value["offset"]) for point, value in points]
    tables = {}
    for data in (0, 1):
        chosen = [item for item in values if item[0]["data"] == data]
        tables[data] = grid(chosen, bitcell.CONSTRAINT_SLEWS, bitcell.CONSTRAINT_SLEWS, "data_slew", "wwl_slew", worst,
                            f"{context}, D={data}")
    return tables


def _inputs(points, vdd, leakage, context):
    pins = {}
    for point, value in points:
        pin = point.keys["pin"]
        where = f"{context}, point {point.index} ({point.label})"
        first_rising = point.keys["first"] == "rise"
        first = charge_over_swing(value["charge_first"], vdd, first_rising, where)
        second = charge_over_swing(value["charge_second"], vdd, not first_rising, where)
        rise, fall = (first, second) if first_rising else (second, first)
        energy_first = internal_energy(value["supply_first"], vdd, leakage, value["window_first"], 0)
        energy_second = internal_energy(value["supply_second"], vdd, leakage, value["window_second"], 0)
        energy_rise, energy_fall = (energy_first, energy_second) if first_rising else (energy_second, energy_first)
        check_energy_pair(energy_rise, energy_fall, where)
        entry = pins.setdefault(pin, {"rise": [], "fall": [], "energy_rise": [], "energy_fall": []})
        entry["rise"].append((point.label, rise))
        entry["fall"].append((point.label, fall))
        # the bitlines move when a write lands with RWL high; that energy is on the output arcs
        if not (pin == "wbl" and point.keys["wwl"] == 1 and point.keys["rwl"] == 1):
            entry["energy_rise"].append((point.label, energy_rise))
            entry["energy_fall"].append((point.label, energy_fall))
    result = {}
    for pin, entry in pins.items():
        rise, _ = worst(entry["rise"], f"{context}, {pin} rise")
        fall, _ = worst(entry["fall"], f"{context}, {pin} fall")
        energy_rise, _ = worst(entry["energy_rise"], f"{context}, {pin} rise energy")
        energy_fall, _ = worst(entry["energy_fall"], f"{context}, {pin} fall energy")
        result[pin] = {"rise": rise, "fall": fall, "energy_rise": energy_rise, "energy_fall": energy_fall,
                       "states": entry}
    return result


def _bitline_capacitance(points, vdd, context):
    result = {"rbl": [], "rbl_b": []}
    for point, value in points:
        where = f"{context}, point {point.index} ({point.label})"
        for pin in ("rbl", "rbl_b"):
            for edge in ("rise", "fall"):
                result[pin].append((f"{point.label} {edge}",
                                    charge_over_swing(value[f"charge_{pin}_{edge}"], vdd, edge == "rise", where)))
    return {pin: {"max": worst(values, f"{context}, {pin}")[0], "mean": mean(v for _, v in values)}
            for pin, values in result.items()}


def check_fixture(fixture, capacitance, context):
    """The fixture's column load must be three cells' bitline capacitance as measured now."""
    loads = {}
    for line in fixture:
        words = line.split()
        if words[0][0].upper() == "C" and len(words) >= 4 and words[2].upper() in ("VSS", "0"):
            loads[words[1].lower()] = _farads(words[3], context)
    for pin in ("rbl", "rbl_b"):
        if pin not in loads:
            raise CharError(f"{context}: the fixture has no column capacitance on {pin.upper()}")
        wanted = 3 * capacitance[pin]["mean"]
        if abs(loads[pin] - wanted) > FIXTURE_TOLERANCE * wanted:
            raise CharError(f"{context}: the fixture's column load on {pin.upper()} is {loads[pin] * 1e15:.2f} fF, "
                            f"but three cells measure {wanted * 1e15:.2f} fF; update the fixture")


def _farads(word, context):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(f|p|n)?f?", word.lower())
    if not match:
        raise CharError(f"{context}: fixture capacitance {word!r} is not a value")
    return float(match[1]) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, None: 1}[match[2]]


def fold(results, corner, fixture):
    """Every table of one corner from the runs' points."""
    context = f"{bitcell.CELL}, corner {corner.name}"
    vdd = corner.vdd
    leakage = _leakage(results["leakage"], f"{context}, leakage")
    capacitance = _bitline_capacitance(results["bitline_capacitance"], vdd, f"{context}, bitline capacitance")
    check_fixture(fixture, capacitance, context)
    return {
        "leakage": leakage,
        "bitline_capacitance": capacitance,
        "inputs": _inputs(results["inputs"], vdd, leakage["cell"], f"{context}, inputs"),
        "read": _single_output_arcs(results["read"], vdd, leakage["cell"], f"{context}, read"),
        "disable": _single_output_arcs(results["disable"], vdd, leakage["cell"], f"{context}, disable", energy=False),
        "write_through": _output_arcs(results["write_through"], vdd, leakage["cell"], f"{context}, write through"),
        "data_through": _output_arcs(results["data_through"], vdd, leakage["cell"], f"{context}, data through"),
        "setup": _constraints(results["setup"], f"{context}, setup"),
        "hold": _constraints(results["hold"], f"{context}, hold"),
    }


# Liberty

def _delay_tables(tables, indent):
    lines = []
    for edge in (edge for edge in ("rise", "fall") if edge in tables):
        entry = tables[edge]
        lines += liberty.table(f"cell_{edge}", "delay_template", bitcell.SLEWS, bitcell.LOADS, entry["delay"][0],
                               NS, PF, NS, indent)
        lines += liberty.table(f"{edge}_transition", "delay_template", bitcell.SLEWS, bitcell.LOADS, entry["slew"][0],
                               NS, PF, NS, indent)
    return lines


def _timing(related, kind, sense, when, tables):
    lines = ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {kind};",
             f"        timing_sense : {sense};"]
    if when:
        lines += [f'        when : "{when}";', f'        sdf_cond : "{when}";']
    return lines + _delay_tables(tables, 8) + ["      }"]


def _power(related, when, tables):
    lines = ["      internal_power () {", f'        related_pin : "{related}";']
    if when:
        lines.append(f'        when : "{when}";')
    for edge in ("rise", "fall"):
        lines += liberty.table(f"{edge}_power", "energy_template", bitcell.SLEWS, bitcell.LOADS,
                               tables[edge]["energy"][0], NS, PF, PJ, 8)
    return lines + ["      }"]


def _constraint(kind, rise, fall):
    lines = ["      timing () {", '        related_pin : "WWL";', f"        timing_type : {kind};"]
    for name, values in (("rise_constraint", rise), ("fall_constraint", fall)):
        lines += liberty.table(name, "constraint_template", bitcell.CONSTRAINT_SLEWS, bitcell.CONSTRAINT_SLEWS,
                               values[0], NS, NS, NS, 8)
    return lines + ["      }"]


def _input_pin(pin, entry, constraints=()):
    lines = [f"    pin ({pin.upper()}) {{", "      direction : input;",
             f"      capacitance : {max(entry['rise'], entry['fall']) * PF:.6g};",
             f"      rise_capacitance : {entry['rise'] * PF:.6g};",
             f"      fall_capacitance : {entry['fall'] * PF:.6g};",
             "      internal_power () {",
             f'        rise_power (scalar) {{ values ("{entry["energy_rise"] * PJ:.6g}"); }}',
             f'        fall_power (scalar) {{ values ("{entry["energy_fall"] * PJ:.6g}"); }}',
             "      }"]
    for kind, rise, fall in constraints:
        lines += _constraint(kind, rise, fall)
    return lines + ["    }"]


def _output_pin(pin, function, model, sense):
    capacitance = model["bitline_capacitance"][pin.lower()]["max"]
    read = {edge: model["read"][(pin, edge)] for edge in ("rise", "fall")}
    write = {edge: model["write_through"][(pin, edge)] for edge in ("rise", "fall")}
    data = {edge: model["data_through"][(pin, edge)] for edge in ("rise", "fall")}
    lines = [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{function}";',
             '      three_state : "!RWL";', f"      capacitance : {capacitance * PF:.6g};"]
    lines += _timing("RWL", "three_state_enable", "positive_unate", None, read)
    disable = {"rise": model["disable"][(pin, "rise")]}
    lines += _timing("RWL", "three_state_disable", "negative_unate", None, disable)
    lines += _timing("WWL", "rising_edge", "non_unate", "RWL", write)
    lines += _timing("WBL", "combinational", sense, "RWL&WWL", data)
    lines += _power("RWL", None, read) + _power("WWL", "RWL", write) + _power("WBL", "RWL&WWL", data)
    return lines + ["    }"]


def cell_text(model, area):
    leakage = model["leakage"]
    setup, hold = model["setup"], model["hold"]
    lines = [f"  cell ({bitcell.CELL}) {{", f"    area : {area:.4f};",
             f"    cell_leakage_power : {leakage['cell'] * PW:.6g};"]
    for when in ("IQ", "!IQ"):
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {leakage[when] * PW:.6g};", "    }"]
    lines += ["    latch (IQ, IQN) {", '      enable : "WWL";', '      data_in : "WBL";', "    }"]
    inputs = model["inputs"]
    lines += _input_pin("wwl", inputs["wwl"]) + _input_pin("rwl", inputs["rwl"])
    # WBL rising is D=1 in setup and D=0 in hold; WBL_B moves the other way at the same time
    lines += _input_pin("wbl", inputs["wbl"], [("setup_falling", setup[1], setup[0]), ("hold_falling", hold[0], hold[1])])
    wbl_b = dict(inputs["wbl"], rise=inputs["wbl"]["fall"], fall=inputs["wbl"]["rise"],
                 energy_rise=inputs["wbl"]["energy_fall"], energy_fall=inputs["wbl"]["energy_rise"])
    lines += _input_pin("wbl_b", wbl_b, [("setup_falling", setup[0], setup[1]), ("hold_falling", hold[1], hold[0])])
    lines += _output_pin("RBL", "IQ", model, "positive_unate")
    lines += _output_pin("RBL_B", "IQN", model, "negative_unate")
    return lines + ["  }"]


TEMPLATES = [
    ("delay_template", "lu_table_template", ("input_net_transition", "total_output_net_capacitance"),
     ((bitcell.SLEWS, NS), (bitcell.LOADS, PF))),
    ("energy_template", "power_lut_template", ("input_transition_time", "total_output_net_capacitance"),
     ((bitcell.SLEWS, NS), (bitcell.LOADS, PF))),
    ("constraint_template", "lu_table_template", ("constrained_pin_transition", "related_pin_transition"),
     ((bitcell.CONSTRAINT_SLEWS, NS), (bitcell.CONSTRAINT_SLEWS, NS))),
]


def library_text(model, corner, area, source):
    library = f"gusset_{corner.name}"
    lines = liberty.header(library, corner, TEMPLATES, source) + cell_text(model, area) + ["}", ""]
    return "\n".join(lines)


def lef_area(path):
    path = Path(path)
    if not path.exists():
        raise CharError(f"{path}: no such LEF, so the cell's area is unknown")
    match = AREA_FROM_LEF.search(path.read_text())
    if not match:
        raise CharError(f"{path}: no SIZE line")
    return float(match[1]) * float(match[2])


# the whole run

def characterise(cell, corner_names=None, jobs=1, root=".", out="build"):
    if cell != bitcell.CELL:
        raise CharError(f"{cell}: no characterisation plan; gusset char knows {bitcell.CELL}")
    root, out = Path(root), Path(root) / out
    corners = read_corners(CONFIG, root)
    if corner_names:
        unknown = [name for name in corner_names if name not in {corner.name for corner in corners}]
        if unknown:
            raise CharError(f"{CONFIG}: no corner named {unknown[0]}")
        corners = [corner for corner in corners if corner.name in corner_names]
    fixture = read_fixture(CONFIG, cell, root)
    netlist_path = out / "extracted" / f"{cell}.spice"
    netlist = netlist_text(netlist_path, cell)
    models = models_folder()
    area = lef_area(out / "lef" / f"{cell}.lef")
    folder = out / "char" / cell

    started = time.monotonic()
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        runs = {}
        for corner in corners:
            for make in bitcell.ARCS:
                arc = make(corner.vdd)
                runs[(corner.name, arc.name)] = pool.submit(simulate, arc, corner, netlist, fixture, models, folder)
        done = {key: job.result() for key, job in runs.items()}
    seconds = {f"{corner}/{name}": round(result[1], 2) for (corner, name), result in done.items()}

    # every corner is folded before any file is written, so a failure leaves no mix of old and new
    models = {}
    for corner in corners:
        results = {name: result[0] for (corner_name, name), result in done.items() if corner_name == corner.name}
        models[corner.name] = fold(results, corner, fixture)

    written = []
    for corner in corners:
        model = models[corner.name]
        path = out / "lib" / corner.name / f"gusset_{corner.name}.lib"
        text = library_text(model, corner, area, f"{netlist_path.relative_to(root)}")
        temporary = path.with_suffix(".lib.partial")
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary.write_text(text)
        temporary.replace(path)
        written.append(path)
        summary = {"corner": corner.name, "seconds": {key: value for key, value in seconds.items()
                                                      if key.startswith(corner.name + "/")},
                   "setup": model["setup"], "hold": model["hold"], "leakage": model["leakage"],
                   "bitline_capacitance": model["bitline_capacitance"],
                   "inputs": {pin: {key: value for key, value in entry.items() if key != "states"}
                              for pin, entry in model["inputs"].items()}}
        (folder / corner.name / "summary.json").write_text(json.dumps(summary, indent=1, default=str) + "\n")
    return written, time.monotonic() - started, seconds
