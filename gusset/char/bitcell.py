"""Arcs of gus_bit1r1w, each one ngspice process over all its points."""

from dataclasses import dataclass, field
from itertools import product

from .ngspice import CharError, pwl

CELL = "gus_bit1r1w"
PORTS = "WWL RWL WBL WBL_B RBL RBL_B VDD VSS"
INPUTS = ("wwl", "rwl", "wbl", "wbl_b")

# Grids: the slews and loads a bit cell meets inside the array (see doc/characterisation.rst).
SLEWS = (0.05e-9, 0.2e-9)
LOADS = (1e-15, 5e-15)
CONSTRAINT_SLEWS = (0.05e-9, 0.2e-9)

# Edges that only set up a state, full ramp
EDGE = 30e-12
TRAN_STEP = 10e-12
WINDOW = 3e-9

# Constraint searches: data edge offsets from the WWL fall, bisected to about 1 ps
SEARCH_LOW = -0.4e-9
SEARCH_HIGH = 0.6e-9
SEARCH_STEPS = 10
STORED = 0.5    # share of VDD between X0 and X1 that counts as stored
GLITCH = 0.1    # share of VDD a bitline may move while the cell holds


def ramp(slew):
    """Full ramp time of a straight edge whose 20-80% slew is slew."""
    return slew / 0.6


@dataclass
class Point:
    index: int
    label: str
    keys: dict
    lines: list = field(default_factory=list)


@dataclass
class Arc:
    name: str
    points: list
    fixture: bool = True

    def script(self):
        lines = [".control"]
        for point in self.points:
            lines += point.lines + ["destroy all"]
        return lines + [".endc"]


def _sources(vdd, wwl, rwl, wbl):
    """alter lines for the four inputs, each (start, [(time, level, ramp)...]); WBL_B follows WBL."""
    lines = []
    for name, (start, moves) in (("wwl", wwl), ("rwl", rwl), ("wbl", wbl)):
        levels = [start * vdd] + [level * vdd for _, level, _ in moves]
        lines.append(f"alter @v{name}[pwl] = {pwl(levels, [t for t, _, _ in moves], [r for _, _, r in moves])}")
        if name == "wbl":
            levels = [(1 - start) * vdd] + [(1 - level) * vdd for _, level, _ in moves]
            lines.append(f"alter @vwbl_b[pwl] = {pwl(levels, [t for t, _, _ in moves], [r for _, _, r in moves])}")
    return lines


def _loads(load):
    return [f"alter cload_rbl = {load:.6g}", f"alter cload_rbl_b = {load:.6g}"]


def _edge_figures(index, vdd, trigger, rising_input, start, outputs):
    """Delay and slew of each output's move after one input edge; outputs: [(node, rising, tag)]."""
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    edge = "rise" if rising_input else "fall"
    lines = []
    for node, rising, tag in outputs:
        move = "rise" if rising else "fall"
        first, last = (low, high) if rising else (high, low)
        lines += [
            f"meas tran d_{tag} trig v({trigger}) val={half:g} {edge}=1 td={start:.6g} "
            f"targ v({node}) val={half:g} {move}=1 td={start:.6g}",
            f"meas tran s_{tag} trig v({node}) val={first:g} {move}=1 td={start:.6g} "
            f"targ v({node}) val={last:g} {move}=1 td={start:.6g}",
            f'echo "p{index}.delay_{tag} = $&d_{tag}"',
            f'echo "p{index}.slew_{tag} = $&s_{tag}"',
        ]
    return lines


def _energy(index, start, stop):
    return [f"meas tran q_supply integ i(vvdd) from={start:.6g} to={stop:.6g}",
            f'echo "p{index}.supply_charge = $&q_supply"',
            f'echo "p{index}.window = {stop - start:.6g}"']


def _tran(stop):
    return [f"tran {TRAN_STEP:g} {stop:.6g} 0 {TRAN_STEP:g}"]


def _bitlines(data):
    """(falling, rising) read bitline for a stored value."""
    return ("rbl", "rbl_b") if data == 0 else ("rbl_b", "rbl")


# delay arcs

PULL = 1e-4        # siemens of the pull that sets a bitline's starting rail
PULL_FROM, PULL_TO = 0.6e-9, 2.6e-9
RELEASE_PULL = 2e-5    # siemens on a driven bitline while RWL falls, weak against the read stack
# an enabled output starts at the other rail; the cell stores D such that the pin moves that way
ENABLE_MOVES = {("rbl", "fall"): 0, ("rbl", "rise"): 1, ("rbl_b", "fall"): 1, ("rbl_b", "rise"): 0}


def _pull(pin, rail):
    """Pull one bitline to a rail through PULL from PULL_FROM to PULL_TO, and release it."""
    other = "up" if rail == 0 else "down"
    name = "down" if rail == 0 else "up"
    return [f"alter @vg{name}_{pin}[pwl] = {pwl([0, PULL, 0], [PULL_FROM, PULL_TO], [EDGE, EDGE])}",
            f"alter @vg{other}_{pin}[pwl] = [ 0 0 1 0 ]"]


def _no_pulls():
    return [f"alter @vg{way}_{pin}[pwl] = [ 0 0 1 0 ]" for pin in ("rbl", "rbl_b") for way in ("up", "down")]


def read_arc(vdd):
    """RWL rising with the measured bitline pulled to the other rail beforehand and released.

    RWL is low from the operating point on, so the other bitline is left where the pair holds
    it. Every side state that keeps the stored value is run."""
    points = []
    for (pin, edge), data in ENABLE_MOVES.items():
        for (wwl, wbl), slew, load in product(((0, 0), (0, 1), (1, data)), SLEWS, LOADS):
            index = len(points)
            at = 3.0e-9
            stop = at + ramp(slew) + WINDOW
            lines = _sources(vdd, (1, [(0.3e-9, wwl, EDGE)]), (0, [(at, 1, ramp(slew))]),
                             (data, [(0.5e-9, wbl if wwl == 0 else data, EDGE)]))
            lines += _no_pulls() + _pull(pin, 1 if edge == "fall" else 0)
            lines += _loads(load) + _tran(stop)
            lines += _edge_figures(index, vdd, "rwl", True, at - ramp(slew), [(pin, edge == "rise", "out")])
            lines += _energy(index, at - ramp(slew), stop)
            keys = {"pin": pin, "edge": edge, "data": data, "wwl": wwl, "wbl": wbl, "slew": slew, "load": load}
            label = f"{pin.upper()} {edge} D={data} WWL={wwl} WBL={wbl} slew {slew * 1e12:g} ps load {load * 1e15:g} fF"
            points.append(Point(index, label, keys, lines))
    return Arc("read", points)


def _through_arc(vdd, name, trigger):
    """The bitlines following a write with RWL high, timed from WWL rising or from WBL moving."""
    points = []
    for data, slew, load in product((0, 1), SLEWS, LOADS):
        index = len(points)
        if trigger == "wwl":
            edge = 0.6e-9
            wwl, wbl = (1, [(0.1e-9, 0, EDGE), (edge, 1, ramp(slew))]), (1 - data, [(0.3e-9, data, EDGE)])
        else:
            edge = 0.3e-9
            wwl, wbl = (1, []), (1 - data, [(edge, data, ramp(slew))])
        stop = edge + ramp(slew) + WINDOW
        falling, rising = _bitlines(data)
        lines = _sources(vdd, wwl, (1, []), wbl) + _loads(load) + _tran(stop)
        rising_input = trigger == "wwl" or data == 1
        lines += _edge_figures(index, vdd, trigger, rising_input, edge - ramp(slew),
                               [(falling, False, "fall"), (rising, True, "rise")])
        lines += _energy(index, edge - ramp(slew), stop)
        keys = {"data": data, "slew": slew, "load": load}
        points.append(Point(index, f"D={data} slew {slew * 1e12:g} ps load {load * 1e15:g} fF", keys, lines))
    return Arc(name, points)


def write_through_arc(vdd):
    """WWL rising with RWL high and new data on WBL."""
    return _through_arc(vdd, "write_through", "wwl")


def data_through_arc(vdd):
    """WBL moving while WWL and RWL are high."""
    return _through_arc(vdd, "data_through", "wbl")


def disable_arc(vdd):
    """RWL falling while a pull to VDD is on the bitline that the cell drives low.

    The pull is on from before the fall, and the delay is taken from RWL's fall to the
    bitline's 50% crossing. Only this edge is measured: the cell never drives a bitline high,
    and the fixture's pair holds a high one against any weak pull, so a high bitline does not
    move when RWL falls."""
    points = []
    for (pin, edge), data in ((key, value) for key, value in ENABLE_MOVES.items() if key[1] == "rise"):
        for (wwl, wbl), slew, load in product(((0, 0), (0, 1), (1, data)), SLEWS, LOADS):
            index = len(points)
            at = 1.0e-9
            stop = at + ramp(slew) + WINDOW
            # a pin that rises after the fall is driven low before it, so D is the other one
            stored = 1 - data
            lines = _sources(vdd, (1, [(0.3e-9, wwl, EDGE)]), (1, [(at, 0, ramp(slew))]),
                             (stored, [(0.5e-9, wbl if wwl == 0 else stored, EDGE)]))
            way = "up" if edge == "rise" else "down"
            lines += _no_pulls() + [f"alter @vg{way}_{pin}[pwl] = {pwl([0, RELEASE_PULL], [0.7e-9], [EDGE])}"]
            lines += _loads(load) + _tran(stop)
            lines += _edge_figures(index, vdd, "rwl", False, at - ramp(slew), [(pin, edge == "rise", "out")])
            keys = {"pin": pin, "edge": edge, "data": stored, "wwl": wwl, "wbl": wbl, "slew": slew, "load": load}
            label = f"{pin.upper()} {edge} to z D={stored} WWL={wwl} WBL={wbl} slew {slew * 1e12:g} ps load {load * 1e15:g} fF"
            points.append(Point(index, label, keys, lines))
    return Arc("disable", points)


# constraint searches

def _search(index, vdd, build, passes):
    """Bisection of the data offset in one process; prints the least offset that passes.

    build(offset_vector_name) gives the alter and tran lines for one try, and passes is an
    expression over the last try's vectors that is 1 when the cell works."""
    lines = [f"set low = {SEARCH_LOW:g}", f"set high = {SEARCH_HIGH:g}"]
    for name, value, wrong in (("high", SEARCH_HIGH, 0), ("low", SEARCH_LOW, 1)):
        lines += [f"let offset = {value:g}"] + build() + [
            f"let ok = {passes}",
            f"if ok = {wrong}",
            f'  echo "p{index}.unbracketed_{name} = 1"',
            "end",
            "destroy all",
        ]
    lines += ["let step = 0", f"while step < {SEARCH_STEPS}", "  let offset = ($low + $high) / 2"]
    lines += ["  " + line for line in build()]
    lines += [f"  let ok = {passes}",
              "  if ok = 1", '    set high = "$&offset"', "  else", '    set low = "$&offset"', "  end",
              "  destroy all", "  let step = step + 1", "end",
              f'echo "p{index}.offset = $high"',
              f'echo "p{index}.resolution = {(SEARCH_HIGH - SEARCH_LOW) / 2 ** SEARCH_STEPS:.6g}"']
    return lines


def _constraint_points(vdd, kind):
    points = []
    fall = 1.0e-9
    for data, data_slew, wwl_slew in product((0, 1), CONSTRAINT_SLEWS, CONSTRAINT_SLEWS):
        index = len(points)
        stop = fall + ramp(wwl_slew) / 2 + 1.5e-9
        high_node, low_node = ("xdut.x0", "xdut.x1") if data == 1 else ("xdut.x1", "xdut.x0")
        low_side, high_side = _bitlines(data)

        def build(data=data, data_slew=data_slew, wwl_slew=wwl_slew, stop=stop):
            # setup: data moves from !D to D at fall - offset; hold: from D to !D at fall + offset
            if kind == "setup":
                start, end, at = 1 - data, data, "fall - offset"
            else:
                start, end, at = data, 1 - data, "fall + offset"
            half = ramp(data_slew) / 2
            return [
                f"let t0 = {at.replace('fall', f'{fall:g}')} - {half:g}",
                f"let t1 = {at.replace('fall', f'{fall:g}')} + {half:g}",
                f"alter @vwbl[pwl] = [ 0 {start * vdd:g} $&t0 {start * vdd:g} $&t1 {end * vdd:g} 1 {end * vdd:g} ]",
                f"alter @vwbl_b[pwl] = [ 0 {(1 - start) * vdd:g} $&t0 {(1 - start) * vdd:g} $&t1 {(1 - end) * vdd:g} 1 {(1 - end) * vdd:g} ]",
                f"alter @vwwl[pwl] = {pwl([vdd, 0], [fall], [ramp(wwl_slew)])}",
                f"alter @vrwl[pwl] = {pwl([vdd], [], [])}",
                *_tran(stop),
                "let last = length(time) - 1",
                f"let stored = v({high_node})[last] - v({low_node})[last]",
                f"let low_peak = vecmax(v({low_side}))",
                f"let high_dip = vecmin(v({high_side}))",
            ]

        stored = f"stored gt {STORED * vdd:g}"
        if kind == "setup":
            passes = stored
        else:
            # the held value's low bitline stays low and its high one stays high
            passes = f"{stored} and low_peak lt {GLITCH * vdd:g} and high_dip gt {(1 - GLITCH) * vdd:g}"
        lines = _loads(LOADS[0]) + _search(index, vdd, build, passes)
        keys = {"data": data, "data_slew": data_slew, "wwl_slew": wwl_slew}
        points.append(Point(index, f"{kind} D={data} WBL slew {data_slew * 1e12:g} ps WWL slew {wwl_slew * 1e12:g} ps",
                            keys, lines))
    return points


def setup_arc(vdd):
    return Arc("setup", _constraint_points(vdd, "setup"))


def hold_arc(vdd):
    return Arc("hold", _constraint_points(vdd, "hold"))


# capacitance, passive energy and leakage

def input_arc(vdd):
    """Each input toggled up and down in every state that its own move allows; charge from its source."""
    points = []
    slew = SLEWS[0]
    rise_at, fall_at = 1.0e-9, 2.5e-9
    stop = 4.0e-9

    def add(pin, label, keys, wwl, rwl, wbl):
        index = len(points)
        lines = _sources(vdd, wwl, rwl, wbl) + _loads(LOADS[0]) + _tran(stop)
        source = f"v{pin}"
        for edge, start, end in (("first", rise_at - ramp(slew), fall_at - ramp(slew)), ("second", fall_at - ramp(slew), stop)):
            lines += [f"meas tran q_{edge} integ i({source}) from={start:g} to={end:g}",
                      f"meas tran e_{edge} integ i(vvdd) from={start:g} to={end:g}",
                      f'echo "p{index}.charge_{edge} = $&q_{edge}"',
                      f'echo "p{index}.supply_{edge} = $&e_{edge}"',
                      f'echo "p{index}.window_{edge} = {end - start:.6g}"']
        points.append(Point(index, f"{pin} {label}", keys | {"pin": pin}, lines))

    moves = lambda first, second: [(rise_at, first, ramp(slew)), (fall_at, second, ramp(slew))]
    for data, rwl in product((0, 1), (0, 1)):
        add("wwl", f"D={data} RWL={rwl}", {"data": data, "rwl": rwl, "first": "rise"},
            (1, [(0.1e-9, 0, EDGE)] + moves(1, 0)), (rwl, []), (data, []))
    for data, wbl in product((0, 1), (0, 1)):
        add("rwl", f"D={data} WBL={wbl}", {"data": data, "wbl": wbl, "first": "fall"},
            (1, [(0.1e-9, 0, EDGE)]), (1, moves(0, 1)), (data, [(0.3e-9, wbl, EDGE)]))
    for data, rwl, wwl in product((0, 1), (0, 1), (0, 1)):
        # WBL first moves away from D; with WWL high that writes !D, then D again
        first = "fall" if data == 1 else "rise"
        add("wbl", f"D={data} RWL={rwl} WWL={wwl}", {"data": data, "rwl": rwl, "wwl": wwl, "first": first},
            (1, [(0.1e-9, wwl, EDGE)]), (rwl, []), (data, moves(1 - data, data)))
    return Arc("inputs", points)


def bitline_capacitance_arc(vdd):
    """RBL and RBL_B driven by a source with both read stacks off, on the cell alone."""
    points = []
    slew = SLEWS[0]
    for data in (0, 1):
        index = len(points)
        lines = _sources(vdd, (1, [(0.1e-9, 0, EDGE)]), (0, []), (data, []))
        lines += [f"alter @vrbl[pwl] = {pwl([0, vdd, 0], [1.0e-9, 2.5e-9], [ramp(slew)] * 2)}",
                  f"alter @vrbl_b[pwl] = {pwl([vdd, 0, vdd], [4.0e-9, 5.5e-9], [ramp(slew)] * 2)}"]
        lines += _tran(7e-9)
        for source, edge, start, end in (("vrbl", "rise", 0.8e-9, 2.3e-9), ("vrbl", "fall", 2.3e-9, 3.8e-9),
                                         ("vrbl_b", "fall", 3.8e-9, 5.3e-9), ("vrbl_b", "rise", 5.3e-9, 7e-9)):
            name = f"{source[1:]}_{edge}"
            lines += [f"meas tran q_{name} integ i({source}) from={start:g} to={end:g}",
                      f'echo "p{index}.charge_{name} = $&q_{name}"']
        points.append(Point(index, f"bitlines D={data}", {"data": data}, lines))
    return Arc("bitline_capacitance", points, fixture=False)


def leakage_arc(vdd):
    """Every legal idle state; power of all sources, averaged once the cell has settled."""
    points = []
    states = [(data, wwl, rwl, wbl) for data, rwl in product((0, 1), (0, 1)) for wwl, wbl in ((0, 0), (0, 1), (1, data))]
    settle, stop = 0.9e-6, 1.0e-6
    for data, wwl, rwl, wbl in states:
        index = len(points)
        lines = _sources(vdd, (1, [(0.1e-9, wwl, EDGE)]), (rwl, []), (data, [(0.3e-9, wbl, EDGE)]))
        lines += _loads(LOADS[0]) + [f"tran 1n {stop:g} 0 10n"]
        power = " + ".join(f"v({node}) * i(v{node})" for node in ("vdd",) + INPUTS)
        lines += [f"let power = -({power})", f"meas tran leak avg power from={settle:g} to={stop:g}",
                  f'echo "p{index}.leakage = $&leak"']
        keys = {"data": data, "wwl": wwl, "rwl": rwl, "wbl": wbl}
        points.append(Point(index, f"leakage D={data} WWL={wwl} RWL={rwl} WBL={wbl}", keys, lines))
    return Arc("leakage", points)


ARCS = (read_arc, disable_arc, write_through_arc, data_through_arc, setup_arc, hold_arc,
        input_arc, bitline_capacitance_arc, leakage_arc)


def deck(arc, corner, header, netlist, fixture):
    """The whole deck of one arc: models, cell, fixture, sources and the control script."""
    vdd = corner.vdd
    lines = [header, netlist,
             f"xdut wwl rwl wbl wbl_b rbl rbl_b vdd vss {CELL}",
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines += [f"v{name} {name} 0 pwl(0 0 1 0)" for name in INPUTS]
    if arc.fixture:
        lines += fixture
        lines += ["cload_rbl rbl 0 1f", "cload_rbl_b rbl_b 0 1f"]
        for pin in ("rbl", "rbl_b"):
            lines += [f"vgup_{pin} gup_{pin} 0 pwl(0 0 1 0)", f"vgdown_{pin} gdown_{pin} 0 pwl(0 0 1 0)",
                      f"bpull_{pin} {pin} 0 i=v(gdown_{pin})*v({pin}) + v(gup_{pin})*(v({pin})-{vdd:g})"]
    else:
        lines += ["vrbl rbl 0 pwl(0 0 1 0)", "vrbl_b rbl_b 0 pwl(0 0 1 0)"]
    lines += [".option noinit klu method=gear reltol=1e-4"]
    lines += arc.script() + [".end", ""]
    return "\n".join(lines)


def check_points(arc, figures, names, context):
    """Per point {name: value}; any missing figure or failed bracket stops the run."""
    result = []
    for point in arc.points:
        values = {}
        for name in names:
            key = f"p{point.index}.{name}"
            if key not in figures:
                raise CharError(f"{context}, point {point.index} ({point.label}): no figure {name}")
            values[name] = figures[key]
        for bracket in ("unbracketed_high", "unbracketed_low"):
            if f"p{point.index}.{bracket}" in figures:
                raise CharError(f"{context}, point {point.index} ({point.label}): the search range does not bracket the boundary")
        result.append((point, values))
    return result
