"""Supply nets of a resistance-extracted netlist taken as ideal wires, for the stage cells' simulations.

Magic's resistance extraction splits every net at its contacts.  On a stage cell the guard
rings and the MIM array's dummy units make VSS a mesh of about 9,400 resistors out of 9,900,
and a chain of the five cells took 215 s a corner to simulate.  A supply carries at most the
stage's own 107 uA, so its wires are joined here into one node and their resistors dropped;
every capacitor and every resistor of the other nets is kept.
"""

import argparse
import sys
from pathlib import Path

from .nodecap import NodeCapacitanceError, element_nodes, logical_lines, net_of

GENERATOR = "python3 -m alnrfcells.reduce"
SUPPLIES = ("VSS", "VDD")


class ReduceError(ValueError):
    pass


def reduce_text(text, path="netlist", supplies=SUPPLIES):
    """The netlist with every piece of a supply renamed to the supply; returns (text, counts)."""
    try:
        lines = logical_lines(text, path)
    except NodeCapacitanceError as error:
        raise ReduceError(str(error)) from None
    counts = {"resistors": 0, "capacitors": 0}
    out = []
    opened = closed = False

    def rename(node):
        net = net_of(node)
        return net if net in supplies else node

    for number, line in lines:
        where = f"{path}, line {number}"
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if opened:
                raise ReduceError(f"{where}: a second .subckt; an extracted netlist is flat")
            missing = [net for net in supplies if net not in fields[2:]]
            if missing:
                raise ReduceError(f"{where}: the subcircuit has no port {' '.join(missing)}")
            opened = True
            out.append(line)
            continue
        if head in (".ends", ".end"):
            closed = closed or head == ".ends"
            out.append(line)
            continue
        if head[0] not in "xrc" or not opened or closed:
            raise ReduceError(f"{where}: cannot read {line!r} inside the subcircuit")
        try:
            nodes = element_nodes(fields, where)
        except NodeCapacitanceError as error:
            raise ReduceError(str(error)) from None

        nets = [net_of(node) for node in nodes]
        if head[0] == "r" and any(net in supplies for net in nets):
            if nets[0] != nets[1]:
                raise ReduceError(f"{where}: {fields[0]} joins {nodes[0]} to {nodes[1]}, a supply to another net")
            counts["resistors"] += 1
            continue
        if head[0] == "c" and nets[0] == nets[1] and nets[0] in supplies:
            counts["capacitors"] += 1
            continue
        renamed = [rename(node) for node in nodes]
        out.append(" ".join([fields[0], *renamed, *fields[1 + len(nodes):]]))

    if not opened or not closed:
        raise ReduceError(f"{path}: no complete .subckt")
    first = text.splitlines()[0] if text.startswith("*") else ""
    note = (f"* reduced by {GENERATOR}: the pieces of {' and '.join(supplies)} joined, "
            f"{counts['resistors']} resistors and {counts['capacitors']} capacitors inside them dropped")
    return "\n".join(([first] if first else []) + [note] + out) + "\n", counts


def reduce_file(source, target, supplies=SUPPLIES):
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise ReduceError(f"{source}: no such netlist; signoff extract writes it")
    text, counts = reduce_text(source.read_text(), str(source), supplies)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="join the supply nets of extracted netlists")
    parser.add_argument("netlists", nargs="+", help="netlists that signoff extract wrote")
    parser.add_argument("--out", required=True, help="folder of the reduced netlists, under the same names")
    args = parser.parse_args(argv)
    try:
        for source in args.netlists:
            target = Path(args.out) / Path(source).name
            counts = reduce_file(source, target)
            print(f"{target}: {counts['resistors']} resistors of {' and '.join(SUPPLIES)} dropped")
    except ReduceError as error:
        print(f"alnrfcells.reduce: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
