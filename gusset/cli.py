"""gusset command line: `gusset build CELL`."""

import argparse
import json
import sys
import time
from pathlib import Path

from . import draw, kit as kit_module, netlist, solve, template as template_module
from .views import lef


def build(cell_name, template_path="templates/sg13g2.toml", root=".", pitch=None, rlimit=None,
          quiet=False):
    root = Path(root)
    kit = kit_module.Kit()
    template = template_module.load(root / template_path)
    rules = solve.Rules.from_kit(kit)
    schematic = root / "cells" / f"{cell_name}.spice"
    gds = root / "build" / "gds" / f"{cell_name}.gds"
    lef_path = root / "build" / "lef" / f"{cell_name}.lef"
    report = root / "build" / "solve" / f"{cell_name}.json"
    for stale in (gds, lef_path, report):
        if stale.exists():
            stale.unlink()
    cell = netlist.read(schematic, cell_name)
    started = time.monotonic()
    summary = dict(cell=cell_name)
    if cell_name in draw.TAP_VARIANTS:
        if cell.devices:
            raise solve.SolveError(f"{schematic}: a tap slice holds no devices")
        draw.draw_tap(kit, rules, template, cell_name, gds)
        summary["result"] = "drawn"
    else:
        options = {}
        if pitch is not None:
            options["pitch"] = pitch
        if rlimit is not None:
            options["rlimit"] = rlimit
        model = solve.SliceModel(cell, template, kit, rules=rules, **options).build()
        solution = model.solve()
        summary["rlimit_count"] = model.rlimit_used
        summary["width_um"] = model.width * rules.grid
        if solution == "unsat":
            summary["result"] = "unsat"
            summary["seconds"] = round(time.monotonic() - started, 1)
            _write_report(report, summary)
            if not quiet:
                print(f"{cell_name}: unsat at pitch {model.width * rules.grid:.3f} um "
                      f"(rlimit count {model.rlimit_used})")
            return summary
        draw.draw_solution(solution, kit, rules, template, gds, cell.ports)
        summary["result"] = "sat"
    directions = cell.directions or {port: "B" for port in cell.ports}
    lef.write_lef(gds, cell_name, lef_path, directions, f"schematic {schematic}")
    summary["seconds"] = round(time.monotonic() - started, 1)
    _write_report(report, summary)
    if not quiet:
        print(f"{cell_name}: {summary['result']}, {gds}, {lef_path} ({summary['seconds']} s)")
    return summary


def _write_report(path, summary):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gusset")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="solve, draw and write the views of one slice")
    build_parser.add_argument("cell")
    build_parser.add_argument("--template", default="templates/sg13g2.toml")
    build_parser.add_argument("--pitch", type=float, help="bit pitch in um, for a pitch search")
    build_parser.add_argument("--rlimit", type=int)
    args = parser.parse_args(argv)
    try:
        summary = build(args.cell, args.template, pitch=args.pitch, rlimit=args.rlimit)
    except (solve.SolveError, draw.DrawError, netlist.NetlistError, template_module.TemplateError,
            kit_module.KitError, ValueError) as error:
        print(f"gusset: {error}", file=sys.stderr)
        return 1
    return 0 if summary["result"] != "unsat" else 2


if __name__ == "__main__":
    sys.exit(main())
