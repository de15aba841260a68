"""gusset command line: `gusset build CELL`, `gusset place CELL` and `gusset verilog CELL`."""

import argparse
import json
import multiprocessing
import os
import sys
import tempfile
import time
from pathlib import Path

from . import channel, draw, floorplan as floorplan_module, kit as kit_module, netlist, place, \
    template as template_module
from .char import liberty_read, verilog
from .rules import RuleError, Rules
from .views import lef

# the plan's size list: bit pitch 5.28 to 7.20 um by slice height 5.04 to 6.30 um
SEARCH_PITCHES = (5.28, 5.76, 6.24, 6.72, 7.20)
SEARCH_HEIGHTS = (5.04, 5.46, 5.88, 6.30)
SEARCH_LABELS = ("rows unsat (proved)", "floorplan unsat (proved)", "routed")

ERRORS = (place.PlaceError, draw.DrawError, netlist.NetlistError, template_module.TemplateError,
          kit_module.KitError, floorplan_module.FloorplanError, RuleError, liberty_read.LibertyError,
          verilog.VerilogError)


class BuildError(Exception):
    pass


class Setup:
    """Kit, rules, template and schematic of one slice."""

    def __init__(self, cell_name, template_path="templates/sg13g2.toml", root=".", template=None):
        self.root = Path(root)
        self.cell_name = cell_name
        self.kit = kit_module.Kit()
        self.rules = Rules.from_kit(self.kit)
        self.template = template if template is not None else template_module.load(self.root / template_path)
        self.schematic = self.root / "cells" / f"{cell_name}.spice"
        self.cell = netlist.read(self.schematic, cell_name)
        self.floorplan_path = floorplan_module.path_for(self.root, cell_name)

    def floorplan(self):
        return floorplan_module.load(self.floorplan_path, self.cell)

    def template_size(self):
        return self.template.um("bit_pitch"), self.template.um("slice_height")

    def fixed_lines(self, pitch, height):
        """The template's bitline and wordline tracks, which hold only at the template's own size."""
        if (pitch, height) != (None, None) and (pitch, height) != self.template_size():
            return None, None
        return self.template.tracks("bitlines"), self.template.tracks("wordlines")

    def rules_model(self, pitch=None, height=None, rlimit=place.RLIMIT):
        """The rows under the rules alone: no floorplan and free bitline tracks, so an unsat is the rules' own."""
        return place.PlacementModel(self.cell, self.template, rules=self.rules, pitch=pitch, height=height,
                                    rlimit=rlimit).build()

    def joint_model(self, pitch=None, height=None, rlimit=place.RLIMIT, free=False):
        tracks, lines = (None, None) if free else self.fixed_lines(pitch, height)
        return channel.joint_model(self.cell, self.template, self.rules, self.floorplan(), pitch, height,
                                   tracks, lines, rlimit)


def _write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(suffix=".json", dir=path.parent)
    with os.fdopen(handle, "w") as stream:
        stream.write(json.dumps(data, indent=1) + "\n")
    os.chmod(temporary, 0o644)
    os.replace(temporary, path)


def _size(frame, grid):
    return f"{frame.width * grid:.3f} by {frame.height * grid:.3f} um"


def _stale(*paths):
    for path in paths:
        if path.exists():
            path.unlink()


def run_rules_only(setup, pitch=None, height=None, rlimit=place.RLIMIT, quiet=False):
    """Rows under the rules alone, written to build/place/CELL.json with a GDS for looking at when they fit."""
    out = setup.root / "build" / "place"
    report, gds = out / f"{setup.cell_name}.json", out / f"{setup.cell_name}.gds"
    _stale(report, gds)
    started = time.monotonic()
    model = setup.rules_model(pitch, height, rlimit)
    placement = model.solve()
    summary = dict(cell=setup.cell_name, result="placed" if placement else "unsat", rules_only=True,
                   floorplan=None, pitch_um=round(model.frame.width * model.rules.grid, 3),
                   height_um=round(model.frame.height * model.rules.grid, 3), rlimit=rlimit,
                   rlimit_count=model.rlimit_used, solve_seconds=round(model.seconds, 1),
                   seconds=round(time.monotonic() - started, 1))
    if placement:
        summary.update(placement)
        draw.draw_placement(placement, setup.kit, setup.rules, setup.template, gds)
    _write_json(report, summary)
    if not quiet:
        size = _size(model.frame, model.rules.grid)
        if placement:
            print(f"{setup.cell_name}: rows fit at {size} under the rules alone, rlimit count {model.rlimit_used} "
                  f"({summary['seconds']} s), {report}")
        else:
            print(f"{setup.cell_name}: rows unsat (proved) at {size}, rlimit count {model.rlimit_used} "
                  f"({summary['seconds']} s)")
    return summary


def run_joint(setup, pitch=None, height=None, rlimit=place.RLIMIT, free=False, quiet=False, gds=None):
    """Placement and channels in one model, written to build/place/CELL.json and drawn when they route."""
    report = setup.root / "build" / "place" / f"{setup.cell_name}.json"
    gds = gds or setup.root / "build" / "place" / f"{setup.cell_name}.gds"
    _stale(report, gds)
    started = time.monotonic()
    placement, channels = setup.joint_model(pitch, height, rlimit, free)
    build_seconds = time.monotonic() - started
    routed = placement.check()
    summary = dict(cell=setup.cell_name, result="routed" if routed else "floorplan unsat",
                   floorplan=str(setup.floorplan_path), free_tracks=channels.fixed_tracks == {},
                   pitch_um=round(placement.frame.width * setup.rules.grid, 3),
                   height_um=round(placement.frame.height * setup.rules.grid, 3), rlimit=rlimit,
                   rlimit_count=placement.rlimit_used, model_seconds=round(build_seconds, 1),
                   solve_seconds=round(placement.seconds, 1))
    if routed:
        solved = channel.solution(placement, channels)
        draw.draw_matrix(solved, setup.kit, setup.rules, setup.template, gds)
        summary.update({key: solved[key] for key in ("rows", "bitlines", "wordlines", "pairs")})
        summary["bitlines_um"] = {net: round(x * setup.rules.grid, 3) for net, x in solved["bitlines"].items()}
        summary["wordlines_um"] = {net: round(y * setup.rules.grid, 3) for net, y in solved["wordlines"].items()}
    summary["seconds"] = round(time.monotonic() - started, 1)
    _write_json(report, summary)
    if not quiet:
        size = _size(placement.frame, setup.rules.grid)
        what = "routed" if routed else "floorplan unsat (proved)"
        print(f"{setup.cell_name}: {what} at {size}, rlimit count {placement.rlimit_used} "
              f"({summary['seconds']} s), {report}")
    return summary


def search_size(job):
    """One size of the search in a worker of its own: the rules-only proof, then the joint model."""
    cell_name, template, root, pitch, height, rlimit = job
    setup = Setup(cell_name, root=root, template=template)
    started = time.monotonic()
    row = dict(pitch_um=pitch, height_um=height)
    proof = setup.rules_model(pitch, height, rlimit)
    fits = proof.solve() is not None
    row["rules_rlimit_count"] = proof.rlimit_used
    if not fits:
        row.update(result=SEARCH_LABELS[0], seconds=round(time.monotonic() - started, 1))
        return row
    placement, channels = setup.joint_model(pitch, height, rlimit, free=True)
    routed = placement.check()
    row["rlimit_count"] = placement.rlimit_used
    if routed:
        solved = channel.solution(placement, channels)
        row.update(result=SEARCH_LABELS[2], bitlines=solved["bitlines"], wordlines=solved["wordlines"])
    else:
        row["result"] = SEARCH_LABELS[1]
    row["seconds"] = round(time.monotonic() - started, 1)
    return row


def search_sizes(pitches=None, heights=None):
    pitches = SEARCH_PITCHES if pitches is None else pitches
    heights = SEARCH_HEIGHTS if heights is None else heights
    return sorted(((p, h) for p in pitches for h in heights), key=lambda size: (size[0] * size[1], size[1]))


def least_routed(rows):
    """The routed size of least area, the lower height first; None when nothing routed."""
    routed = [row for row in rows if row["result"] == SEARCH_LABELS[2]]
    if not routed:
        return None
    return min(routed, key=lambda row: (row["pitch_um"] * row["height_um"], row["height_um"], row["pitch_um"]))


def run_search(setup, rlimit=place.RLIMIT, jobs=1):
    """The plan's size list in order of area; a limit hit fails the search, never labels a size."""
    work = [(setup.cell_name, setup.template, str(setup.root), pitch, height, rlimit)
            for pitch, height in search_sizes()]
    print(f"{'pitch um':>9} {'height um':>10} {'area um2':>9}  {'result':<26} {'seconds':>8}")
    rows = []
    with multiprocessing.get_context("fork").Pool(jobs) as pool:
        for row in pool.imap(search_size, work):
            print(f"{row['pitch_um']:9.2f} {row['height_um']:10.2f} {row['pitch_um'] * row['height_um']:9.2f}  "
                  f"{row['result']:<26} {row['seconds']:8.1f}", flush=True)
            rows.append(row)
    counts = {label: sum(row["result"] == label for row in rows) for label in SEARCH_LABELS}
    print(", ".join(f"{label}: {count}" for label, count in counts.items()))
    best = least_routed(rows)
    if best is None:
        print(f"{setup.cell_name}: no size of the list routes")
    else:
        print(f"{setup.cell_name}: least routed size {best['pitch_um']:.2f} by {best['height_um']:.2f} um")
    _write_json(setup.root / "build" / "place" / f"{setup.cell_name}.search.json", rows)
    return rows


def least_pitch(setup, height, rules_only, low, high, rlimit=place.RLIMIT):
    """Least pitch on the grid that fits, by bisection between an unsat low and a fitting high.

    Under the rules alone this is the rows' limit; with the floorplan it is the joint model's, with free
    bitline and wordline tracks.
    """
    grid = setup.rules.grid
    low_steps, high_steps = setup.rules.steps(low), setup.rules.steps(high)
    runs = []

    def fits(steps):
        if rules_only:
            model = setup.rules_model(steps * grid, height, rlimit)
            fitted = model.solve() is not None
            runs.append((steps * grid, fitted, model.rlimit_used, model.seconds))
        else:
            placement, _ = setup.joint_model(steps * grid, height, rlimit, free=True)
            fitted = placement.check()
            runs.append((steps * grid, fitted, placement.rlimit_used, placement.seconds))
        return fitted

    if fits(low_steps):
        raise BuildError(f"{setup.cell_name}: it fits at the lower end {low} um of the bisection")
    if not fits(high_steps):
        raise BuildError(f"{setup.cell_name}: it does not fit at the upper end {high} um of the bisection")
    while high_steps - low_steps > 1:
        middle = (low_steps + high_steps) // 2
        if fits(middle):
            high_steps = middle
        else:
            low_steps = middle
    return round(high_steps * grid, 3), runs


def build(cell_name, template_path="templates/sg13g2.toml", root=".", quiet=False):
    setup = Setup(cell_name, template_path, root)
    root = setup.root
    gds = root / "build" / "gds" / f"{cell_name}.gds"
    lef_path = root / "build" / "lef" / f"{cell_name}.lef"
    _stale(gds, lef_path)
    started = time.monotonic()
    if cell_name in draw.TAP_VARIANTS:
        if setup.cell.devices:
            raise BuildError(f"{setup.schematic}: a tap slice holds no devices")
        draw.draw_tap(setup.kit, setup.rules, setup.template, cell_name, gds)
    else:
        summary = run_joint(setup, quiet=quiet, gds=gds)
        if summary["result"] != "routed":
            raise BuildError(f"{cell_name}: floorplan unsat (proved) at the template's size "
                             f"{summary['pitch_um']:.3f} by {summary['height_um']:.3f} um with its tracks")
    directions = setup.cell.directions or {port: "B" for port in setup.cell.ports}
    lef.write_lef(gds, cell_name, lef_path, directions, f"schematic {setup.schematic}")
    if not quiet:
        print(f"{cell_name}: drawn, {gds}, {lef_path} ({time.monotonic() - started:.1f} s)")


def characterise_command(cell, corners, jobs):
    from .char.ngspice import CharError
    from .char.run import characterise
    try:
        written, seconds, runs = characterise(cell, corners, jobs)
    except CharError as error:
        print(f"gusset char: {error}", file=sys.stderr)
        return 1
    for key, value in sorted(runs.items()):
        print(f"  {key}: {value:.1f} s")
    for path in written:
        print(f"{cell}: wrote {path}")
    print(f"{cell}: characterised in {seconds:.1f} s on {jobs} job(s)")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gusset")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="place, route, draw and write the views of one slice")
    build_parser.add_argument("cell")
    build_parser.add_argument("--template", default="templates/sg13g2.toml")
    place_parser = commands.add_parser("place", help="solve one slice, or search the plan's size list")
    place_parser.add_argument("cell")
    place_parser.add_argument("--template", default="templates/sg13g2.toml")
    place_parser.add_argument("--pitch", type=float, help="bit pitch in um instead of the template's")
    place_parser.add_argument("--height", type=float, help="slice height in um instead of the template's")
    place_parser.add_argument("--rules-only", action="store_true",
                              help="rows under the rules alone, without the floorplan, as for an unsat proof")
    place_parser.add_argument("--free-tracks", action="store_true",
                              help="let the solver place the bitline and wordline tracks")
    place_parser.add_argument("--rlimit", type=int, default=place.RLIMIT)
    place_parser.add_argument("--search", action="store_true", help="solve the plan's size list in order of area")
    place_parser.add_argument("--jobs", type=int, default=1, help="sizes of the search solved at once")
    place_parser.add_argument("--least", nargs=2, type=float, metavar=("LOW", "HIGH"),
                              help="least pitch between an unsat LOW and a fitting HIGH, at the given height")
    verilog_parser = commands.add_parser("verilog", help="write a slice's Verilog with specify from its Liberty")
    verilog_parser.add_argument("cell")
    char_parser = commands.add_parser("char", help="characterise one slice into Liberty at the sign-off corners")
    char_parser.add_argument("cell")
    char_parser.add_argument("--corners", nargs="+", help="corner names of signoff/slices.toml (default: all)")
    char_parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    try:
        if args.command == "char":
            return characterise_command(args.cell, args.corners, args.jobs)
        if args.command == "build":
            build(args.cell, args.template)
            return 0
        if args.command == "verilog":
            path = verilog.write(args.cell)
            print(f"{args.cell}: {path} from the {', '.join(verilog.CORNERS)} Liberty")
            return 0
        setup = Setup(args.cell, args.template)
        if args.search:
            run_search(setup, args.rlimit, args.jobs)
            return 0
        if args.least:
            height = args.height if args.height is not None else setup.template.um("slice_height")
            pitch, runs = least_pitch(setup, height, args.rules_only, *args.least, rlimit=args.rlimit)
            unsat = "rows unsat (proved)" if args.rules_only else "floorplan unsat (proved)"
            for value, fits, count, seconds in runs:
                print(f"  pitch {value:.3f} um: {'fits' if fits else unsat}, rlimit count {count} ({seconds:.1f} s)")
            what = "rules only" if args.rules_only else "with the floorplan and its channels"
            print(f"{args.cell}: least pitch {pitch:.3f} um at height {height:.2f} um, {what}")
            return 0
        if args.rules_only:
            summary = run_rules_only(setup, args.pitch, args.height, args.rlimit)
            return 0 if summary["result"] == "placed" else 2
        summary = run_joint(setup, args.pitch, args.height, args.rlimit, args.free_tracks)
        return 0 if summary["result"] == "routed" else 2
    except ERRORS + (BuildError,) as error:
        print(f"gusset: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
