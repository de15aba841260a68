"""Well and substrate ties of a drawn slice, traced on its GDS with klayout.db."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..kit import Kit, KitError
from .gds import GdsError, join_stack, read_flat

# Tie diffusion and connections follow the kit's LVS derivations. An ntap is Activ
# without pSD under NWell and a ptap is Activ with pSD outside NWell, neither under
# GatPoly. Nets take their names from Metal1 text (8/25) only.


class TiesError(Exception):
    pass


@dataclass
class Ties:
    contacts: int
    area_um2: float
    unjoined: int


class Tracer:
    def __init__(self, path, layout, top, kit):
        self.path = path
        self.layout = layout
        self.kit = kit
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(self, name, purpose="drawing", text=False):
        number, datatype = self.kit.layer(name, purpose)
        index = self.layout.find_layer(number, datatype)
        label = f"{name}.{purpose}"
        if index is None:
            return self.l2n.make_text_layer(label) if text else self.l2n.make_polygon_layer(label)
        if text:
            return self.l2n.make_text_layer(index, label)
        return self.l2n.make_polygon_layer(index, label)

    def needed(self, region, what):
        if region.is_empty():
            raise TiesError(f"{self.path}: {what} is empty")
        return region


def measure(path, supplies, cell_name=None, kit=None, netlist=None):
    """Contacts, area and unjoined pieces of each tie kind in supplies ({"ntap": "VDD"} and so on)."""
    if not supplies:
        raise TiesError(f"{path}: no tie kind to measure")
    try:
        kit = kit or Kit()
    except KitError as error:
        raise TiesError(f"{path}: {error}") from None
    try:
        layout, top = read_flat(path, cell_name)
    except GdsError as error:
        raise TiesError(str(error)) from None
    if netlist is not None:
        ports = _ports(netlist, top.name)
        for supply in sorted(set(supplies.values())):
            if supply.casefold() not in ports:
                raise TiesError(f"{netlist}: {supply} is no port of {top.name}")
    tracer = Tracer(path, layout, top, kit)
    drawn = tracer.drawn

    # layers
    activ = tracer.needed(drawn("Activ"), "Activ (1/0)")
    cont = tracer.needed(drawn("Cont"), "Cont (6/0)")
    metal1 = tracer.needed(drawn("Metal1"), "Metal1 (8/0)")
    labels = drawn("Metal1", "text", text=True)
    poly = drawn("GatPoly")
    psd = drawn("pSD")
    nwell = drawn("NWell")
    if "ntap" in supplies:
        tracer.needed(nwell, "NWell (31/0)")
    if "ptap" in supplies:
        tracer.needed(psd, "pSD (14/0)")

    # tie diffusion
    ties = {
        "ntap": ((activ - psd) & nwell) - poly,
        "ptap": ((activ & psd) - nwell) - poly,
    }
    l2n = tracer.l2n
    for kind, region in ties.items():
        l2n.register(region, kind)

    # connectivity
    join_stack(l2n, metal1, drawn)
    for region in [cont, *ties.values()]:
        l2n.connect(region)
    for region in ties.values():
        l2n.connect(region, cont)
    l2n.connect(cont, metal1)
    l2n.connect(metal1, labels)
    l2n.extract_netlist()

    # supply nets from their labels
    nets = {}
    for supply in sorted(set(supplies.values())):
        nets[supply] = _labelled_nets(path, l2n, labels, metal1, supply)
    owners = {}
    for supply, found in nets.items():
        for key in found:
            if key in owners:
                raise TiesError(f"{path}: {owners[key]} and {supply} are one net")
            owners[key] = supply

    results = {}
    for kind, supply in supplies.items():
        tie = ties[kind]
        if tie.is_empty():
            raise TiesError(f"{path}: no {kind} diffusion")
        on_supply = db.Region()
        joining = db.Region()
        for net in nets[supply].values():
            net_tie = l2n.shapes_of_net(net, tie, True)
            net_contacts = l2n.shapes_of_net(net, cont, True).merged()
            net_metal = l2n.shapes_of_net(net, metal1, True)
            on_supply += net_tie
            joining += net_contacts.overlapping(net_tie).overlapping(net_metal)
        area = on_supply.merged().area() * layout.dbu ** 2
        unjoined = (tie - on_supply).merged().count()
        results[kind] = Ties(joining.merged().count(), round(area, 6), unjoined)
    return results


def _ports(netlist, cell_name):
    """Ports of cell_name's .subckt in a SPICE netlist, case-folded as SPICE reads them."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise TiesError(f"{netlist}: no such netlist file")
    try:
        text = netlist.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise TiesError(f"{netlist}: cannot read the netlist ({error})") from None

    # continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].casefold() == ".subckt" and words[1].casefold() == cell_name.casefold():
            return {word.casefold() for word in words[2:] if "=" not in word}
    raise TiesError(f"{netlist}: no .subckt {cell_name}")


def _labelled_nets(path, l2n, labels, metal1, supply):
    """Nets of the Metal1 shapes under every text named supply, by cluster id."""
    points = [text.position() for text in labels.each() if text.string == supply]
    if not points:
        raise TiesError(f"{path}: no {supply} label on Metal1 text (8/25)")
    nets = {}
    for point in points:
        net = l2n.probe_net(metal1, point)
        if net is None:
            raise TiesError(f"{path}: {supply} label at {point.to_dtype(l2n.internal_layout().dbu)} "
                            f"is on no Metal1")
        nets[net.cluster_id] = net
    return nets


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gusset.check.ties",
                                     description="Contacts and area of the well and substrate ties in a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only one)")
    parser.add_argument("--netlist", help="SPICE netlist whose .subckt of the cell must have every supply as a port")
    parser.add_argument("--ntap", metavar="NET", help="supply that ntap under NWell must reach, e.g. VDD")
    parser.add_argument("--ptap", metavar="NET", help="supply that ptap must reach, e.g. VSS")
    args = parser.parse_args(argv)
    supplies = {kind: net for kind, net in (("ntap", args.ntap), ("ptap", args.ptap)) if net}
    try:
        results = measure(args.gds, supplies, args.cell, netlist=args.netlist)
    except TiesError as error:
        print(f"ties: {error}", file=sys.stderr)
        return 1
    for kind, ties in results.items():
        print(f"{kind}_contacts = {ties.contacts}")
        print(f"{kind}_area = {ties.area_um2:.6f}")
        print(f"{kind}_unjoined = {ties.unjoined}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
