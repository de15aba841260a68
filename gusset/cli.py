"""gusset command line: `gusset build CELL` and `gusset place CELL`."""

import argparse
import json
import multiprocessing
import os
import sys
import tempfile
import time
from pathlib import Path

from . import draw, floorplan as floorplan_module, kit as kit_module, netlist, place, route, \
    template as template_module, window
from .rules import RuleError, Rules
from .views import lef

# the plan's size list: bit pitch 5.28 to 7.20 um by slice height 5.04 to 6.30 um
SEARCH_PITCHES = (5.28, 5.76, 6.24, 6.72, 7.20)
SEARCH_HEIGHTS = (5.04, 5.46, 5.88, 6.30)

ERRORS = (place.PlaceError, draw.DrawError, netlist.NetlistError, template_module.TemplateError,
          kit_module.KitError, floorplan_module.FloorplanError, RuleError, route.RouteError)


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
        if not self.floorplan_path.exists():
            return None
        return floorplan_module.load(self.floorplan_path, self.cell)

    def template_tracks(self):
        tracks = self.template.tracks("bitlines")
        nets = {net for device in self.cell.devices for net in (device.drain, device.source)}
        return {net: x for net, x in tracks.items() if net in nets}

    def model(self, pitch=None, height=None, rules_only=False, rlimit=place.RLIMIT, free_tracks=False,
              access=False):
        """A rules-only model has no floorplan, free bitline tracks and no pin access rules, so its unsat is the
        rules' own. Placements for routing add the pin access rules."""
        return place.PlacementModel(
            self.cell, self.template, rules=self.rules, pitch=pitch, height=height,
            floorplan=None if rules_only else self.floorplan(),
            tracks=None if rules_only or free_tracks else self.template_tracks(), rlimit=rlimit,
            access=access and not rules_only).build()


def _write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(suffix=".json", dir=path.parent)
    with os.fdopen(handle, "w") as stream:
        stream.write(json.dumps(data, indent=1) + "\n")
    os.chmod(temporary, 0o644)
    os.replace(temporary, path)


def _size(model):
    grid = model.rules.grid
    return f"{model.frame.width * grid:.3f} by {model.frame.height * grid:.3f} um"


def run_place(setup, pitch=None, height=None, rules_only=False, rlimit=place.RLIMIT, quiet=False,
              free_tracks=False, access=False):
    """Place one slice and write build/place/CELL.json, with a GDS for looking at when it fits."""
    out = setup.root / "build" / "place"
    report = out / f"{setup.cell_name}.json"
    gds = out / f"{setup.cell_name}.gds"
    for stale in (report, gds):
        if stale.exists():
            stale.unlink()
    started = time.monotonic()
    model = setup.model(pitch, height, rules_only, rlimit, free_tracks, access)
    placement = model.solve()
    summary = dict(cell=setup.cell_name, result="placed" if placement else "unsat",
                   rules_only=rules_only, access=access and not rules_only,
                   floorplan=None if model.floorplan is None else str(setup.floorplan_path),
                   pitch_um=round(model.frame.width * model.rules.grid, 3),
                   height_um=round(model.frame.height * model.rules.grid, 3),
                   rlimit=rlimit, rlimit_count=model.rlimit_used, solve_seconds=round(model.seconds, 1),
                   seconds=round(time.monotonic() - started, 1))
    if placement:
        summary.update(placement)
        draw.draw_placement(placement, setup.kit, setup.rules, setup.template, gds)
    _write_json(report, summary)
    if not quiet:
        if placement:
            print(f"{setup.cell_name}: rows fit at {_size(model)}, rlimit count {model.rlimit_used} "
                  f"({summary['seconds']} s), {report}")
        else:
            what = "rows unsat (proved)" if rules_only else \
                "rows unsat with the floorplan" + (" and the pin access rules" if access else "")
            print(f"{setup.cell_name}: {what} at {_size(model)}, rlimit count {model.rlimit_used} "
                  f"({summary['seconds']} s)")
    return summary


def run_route(setup, placement, quiet=False, trace=False):
    """Route a placed slice and write build/route/CELL.json with every tree."""
    report = setup.root / "build" / "route" / f"{setup.cell_name}.json"
    if report.exists():
        report.unlink()
    started = time.monotonic()
    graph = route.Graph(placement, setup.rules, setup.template, setup.cell.ports)
    graph_seconds = time.monotonic() - started
    result = route.route(graph, solve_window=window.solve_window, trace=trace)
    trees = {}
    for net, edges in result.trees.items():
        trees[net] = [dict(kind=graph.edges[index].kind, shapes=graph.edges[index].shapes) for index in edges]
    _write_json(report, dict(cell=setup.cell_name, pitch_um=round(placement["width"] * setup.rules.grid, 3),
                             height_um=round(placement["height"] * setup.rules.grid, 3),
                             columns=len(graph.xs), rows=len(graph.ys), edges=len(graph.edges),
                             iterations=result.iterations, windows=result.rounds,
                             graph_seconds=round(graph_seconds, 1), seconds=round(time.monotonic() - started, 1),
                             trees=trees))
    if not quiet:
        print(f"{setup.cell_name}: routed in {result.iterations} iterations and {len(result.rounds)} exact windows "
              f"({time.monotonic() - started:.1f} s), {report}")
    return graph, result


SEARCH_LABELS = ("rows unsat (proved)", "routed", "router gave up (not proved)",
                 "floorplan rows unsat (not proved)")


def search_size(job):
    """One size of the search in a worker of its own: a rules-only proof, then the floorplan's placement routed."""
    cell_name, template, root, pitch, height, rlimit = job
    setup = Setup(cell_name, root=root, template=template)
    started = time.monotonic()
    row = dict(pitch_um=pitch, height_um=height)
    proof = setup.model(pitch, height, rules_only=True, rlimit=rlimit)
    placed = proof.solve()
    row["rlimit_count"] = proof.rlimit_used
    if placed is None:
        row.update(result=SEARCH_LABELS[0], seconds=round(time.monotonic() - started, 1))
        return row
    model = setup.model(pitch, height, rlimit=rlimit, free_tracks=True, access=True)
    placement = model.solve()
    if placement is None:
        row.update(result=SEARCH_LABELS[3], seconds=round(time.monotonic() - started, 1))
        return row
    placement["cell"] = cell_name
    try:
        graph = route.Graph(placement, setup.rules, setup.template, setup.cell.ports)
        result = route.route(graph, solve_window=window.solve_window)
        row.update(result=SEARCH_LABELS[1], iterations=result.iterations, bitlines=placement["bitlines"],
                   nwell=placement["nwell"])
    except route.RouteError as error:
        row.update(result=SEARCH_LABELS[2], note=str(error))
    row["seconds"] = round(time.monotonic() - started, 1)
    return row


def run_search(setup, rlimit=place.RLIMIT, jobs=1):
    """The plan's size list in order of area; a limit hit is a failure, never a verdict."""
    sizes = sorted(((p, h) for p in SEARCH_PITCHES for h in SEARCH_HEIGHTS), key=lambda s: (s[0] * s[1], s[1]))
    work = [(setup.cell_name, setup.template, str(setup.root), pitch, height, rlimit) for pitch, height in sizes]
    print(f"{'pitch um':>9} {'height um':>10} {'area um2':>9}  {'result':<34} {'seconds':>8}")
    rows = []
    with multiprocessing.get_context("fork").Pool(jobs) as pool:
        for row in pool.imap(search_size, work):
            print(f"{row['pitch_um']:9.2f} {row['height_um']:10.2f} {row['pitch_um'] * row['height_um']:9.2f}  "
                  f"{row['result']:<34} {row['seconds']:8.1f}", flush=True)
            rows.append(row)
    counts = {label: sum(row["result"] == label for row in rows) for label in SEARCH_LABELS}
    print(", ".join(f"{label}: {count}" for label, count in counts.items()))
    _write_json(setup.root / "build" / "route" / f"{setup.cell_name}.search.json", rows)
    return rows


def least_pitch(setup, height, rules_only, low, high, rlimit=place.RLIMIT):
    """Least pitch on the grid at which the rows fit, by bisection between an unsat low and a fitting high."""
    grid = setup.rules.grid
    low_steps, high_steps = setup.rules.steps(low), setup.rules.steps(high)
    runs = []

    def fits(steps):
        model = setup.model(steps * grid, height, rules_only, rlimit)
        placement = model.solve()
        runs.append((steps * grid, placement is not None, model.rlimit_used, model.seconds))
        return placement is not None

    if fits(low_steps):
        raise BuildError(f"{setup.cell_name}: rows fit at the lower end {low} um of the bisection")
    if not fits(high_steps):
        raise BuildError(f"{setup.cell_name}: rows do not fit at the upper end {high} um of the bisection")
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
    for stale in (gds, lef_path):
        if stale.exists():
            stale.unlink()
    started = time.monotonic()
    if cell_name in draw.TAP_VARIANTS:
        if setup.cell.devices:
            raise BuildError(f"{setup.schematic}: a tap slice holds no devices")
        draw.draw_tap(setup.kit, setup.rules, setup.template, cell_name, gds)
    else:
        summary = run_place(setup, quiet=quiet, access=True)
        if summary["result"] != "placed":
            raise BuildError(f"{cell_name}: rows with pin access unsat at the template's size "
                             f"{summary['pitch_um']:.3f} by {summary['height_um']:.3f} um")
        graph, result = run_route(setup, summary, quiet=quiet)
        draw.draw_routed(summary, graph, result.trees, setup.kit, setup.rules, setup.template, gds)
    directions = setup.cell.directions or {port: "B" for port in setup.cell.ports}
    lef.write_lef(gds, cell_name, lef_path, directions, f"schematic {setup.schematic}")
    if not quiet:
        print(f"{cell_name}: drawn, {gds}, {lef_path} ({time.monotonic() - started:.1f} s)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gusset")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="place, route, draw and write the views of one slice")
    build_parser.add_argument("cell")
    build_parser.add_argument("--template", default="templates/sg13g2.toml")
    place_parser = commands.add_parser("place", help="place one slice, or search the plan's size list")
    place_parser.add_argument("cell")
    place_parser.add_argument("--template", default="templates/sg13g2.toml")
    place_parser.add_argument("--pitch", type=float, help="bit pitch in um instead of the template's")
    place_parser.add_argument("--height", type=float, help="slice height in um instead of the template's")
    place_parser.add_argument("--rules-only", action="store_true",
                              help="no floorplan file and free bitline tracks, as for an unsat proof")
    place_parser.add_argument("--access", action="store_true",
                              help="add the pin access rules that the routing stage needs")
    place_parser.add_argument("--rlimit", type=int, default=place.RLIMIT)
    place_parser.add_argument("--search", action="store_true",
                              help="place and route the plan's size list in order of area")
    place_parser.add_argument("--jobs", type=int, default=1, help="sizes of the search solved at once")
    place_parser.add_argument("--least", nargs=2, type=float, metavar=("LOW", "HIGH"),
                              help="least pitch between an unsat LOW and a fitting HIGH, at the given height")
    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            build(args.cell, args.template)
            return 0
        setup = Setup(args.cell, args.template)
        if args.search:
            run_search(setup, args.rlimit, args.jobs)
            return 0
        if args.least:
            height = args.height if args.height is not None else setup.template.um("slice_height")
            pitch, runs = least_pitch(setup, height, args.rules_only, *args.least, rlimit=args.rlimit)
            for value, fits, count, seconds in runs:
                print(f"  pitch {value:.3f} um: {'rows fit' if fits else 'rows unsat (proved)'}, "
                      f"rlimit count {count} ({seconds:.1f} s)")
            what = "rules only" if args.rules_only else "with the floorplan"
            print(f"{args.cell}: least pitch {pitch:.3f} um at height {height:.2f} um, {what}")
            return 0
        summary = run_place(setup, args.pitch, args.height, args.rules_only, args.rlimit, access=args.access)
        return 0 if summary["result"] == "placed" else 2
    except ERRORS + (BuildError,) as error:
        print(f"gusset: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
