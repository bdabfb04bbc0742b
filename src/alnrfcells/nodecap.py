"""Capacitance of rf_vga's stage outputs, from the stages' extracted netlists and the gm/ID table.

    python3 -m alnrfcells.nodecap --extracted build/extracted --sizes xschem/rf_vga/sizes.spice
        --table build/gmid/table.csv --corner ff_hot --out xschem/rf_vga/node_capacitance.toml
"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import sizing
from .gmid import Table, TableError

GENERATOR = "python3 -m alnrfcells.nodecap"
EXTRACTED = Path("build/extracted")
OUT = Path("xschem/rf_vga/node_capacitance.toml")
STAGES = 5
FEMTO = 1e-15

OUTPUTS = {"P": "OUTP", "N": "OUTN"}
INPUTS = {"P": "INP", "N": "INN"}
SIDES = ("P", "N")
OTHER = {"P": "N", "N": "P"}

NOTES = {"ground_ff": "the larger side's", "coupling_ff": "mean of the two sides'"}
KEYS = ["ground_ff", "coupling_ff", "outp_ground_ff", "outn_ground_ff", "outp_other_ff", "outn_other_ff",
        "pair_drain_ff", "next_gate_ff", "outp_total_ff", "outn_total_ff"]


class NodeCapacitanceError(ValueError):
    pass


def net_of(piece):
    """The net that a piece of a resistance-extracted net belongs to: its name up to the first '__'."""
    return piece.split("__", 1)[0]


@dataclass
class Netlist:
    path: str
    name: str
    ports: list
    nets: set = field(default_factory=set)
    coupling: dict = field(default_factory=dict)
    # capacitors between two pieces of one net, as net: [count, farads]
    internal: dict = field(default_factory=dict)

    def capacitance(self, net):
        """Capacitance of one net (every piece) to each other net, in farads, by net name."""
        if net not in self.nets:
            raise NodeCapacitanceError(f"{self.path}: net {net} is not in {self.name}, whose ports are "
                                       f"{' '.join(self.ports)}")
        return dict(self.coupling.get(net, {}))

    def add(self, first, second, value):
        if first == second:
            count, total = self.internal.get(first, [0, 0.0])
            self.internal[first] = [count + 1, total + value]
            return
        for one, other in ((first, second), (second, first)):
            found = self.coupling.setdefault(one, {})
            found[other] = found.get(other, 0.0) + value


def parse(path):
    """One flat extracted netlist, its capacitors summed net to net."""
    path = Path(path)
    if not path.is_file():
        raise NodeCapacitanceError(f"{path}: no such netlist; signoff extract writes it")
    return parse_text(path.read_text(), str(path))


def logical_lines(text, path):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NodeCapacitanceError(f"{path}, line {number}: a continuation with no line before it")
            lines[-1][1] += " " + stripped[1:]
            continue
        lines.append([number, stripped])
    return lines


def parse_text(text, path="netlist"):
    lines = logical_lines(text, path)
    if not any(line.split()[0].lower() == ".subckt" for _, line in lines):
        raise NodeCapacitanceError(f"{path}: no .subckt line")
    netlist = None
    closed = ended = False
    for number, line in lines:
        where = f"{path}, line {number}"
        fields = line.split()
        head = fields[0].lower()
        if ended:
            raise NodeCapacitanceError(f"{where}: {line!r} after .end")

        if head == ".subckt":
            if netlist is not None:
                raise NodeCapacitanceError(f"{where}: a second .subckt; an extracted netlist is flat")
            if len(fields) < 2 or any("=" in name for name in fields[1:]):
                raise NodeCapacitanceError(f"{where}: cannot read the .subckt line {line!r}")
            netlist = Netlist(path, fields[1], fields[2:])
            netlist.nets.update(net_of(port) for port in netlist.ports)
            continue
        if head == ".ends":
            if netlist is None or closed:
                raise NodeCapacitanceError(f"{where}: .ends with no open .subckt")
            closed = True
            continue
        if head == ".end":
            ended = True
            continue
        if head[0] not in "xrc":
            raise NodeCapacitanceError(f"{where}: cannot read {line!r}; an extracted netlist holds only "
                                       f"X, R and C elements")
        if netlist is None or closed:
            raise NodeCapacitanceError(f"{where}: {fields[0]} stands outside the .subckt")

        nodes = element_nodes(fields, where)
        if any(not net_of(node) for node in nodes):
            raise NodeCapacitanceError(f"{where}: a node of {fields[0]} has no net name before '__'")
        netlist.nets.update(net_of(node) for node in nodes)
        if head[0] == "c":
            netlist.add(net_of(nodes[0]), net_of(nodes[1]), capacitor_value(fields[3], where))

    if not closed:
        raise NodeCapacitanceError(f"{path}: .subckt {netlist.name} has no .ends")
    return netlist


def element_nodes(fields, where):
    kind = fields[0][0].lower()
    if kind in "rc":
        if len(fields) != 4:
            raise NodeCapacitanceError(f"{where}: {fields[0]} has {len(fields) - 1} fields, "
                                       f"an extracted {kind.upper()} has two nodes and a value")
        return fields[1:3]
    plain = [index for index, text in enumerate(fields) if "=" in text]
    end = plain[0] if plain else len(fields)
    if any("=" not in text for text in fields[end:]):
        raise NodeCapacitanceError(f"{where}: {fields[0]} has a node after its parameters")
    # the last field before the parameters is the subcircuit's name
    if end < 3:
        raise NodeCapacitanceError(f"{where}: {fields[0]} names no node and subcircuit")
    return fields[1:end - 1]


def capacitor_value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NodeCapacitanceError(f"{where}: capacitor value {text!r} is not a number in farads") from None
    if not math.isfinite(value) or value < 0:
        raise NodeCapacitanceError(f"{where}: capacitor value {text!r} is not a finite, non-negative number")
    return value


@dataclass
class Side:
    """One output node's capacitance in farads."""
    ground: float
    other: float
    pair_drain: float
    next_gate: float

    @property
    def total(self):
        # a capacitance to the other side sees twice the voltage for a differential signal
        return self.ground + 2 * self.other + self.pair_drain + self.next_gate


def wiring(netlist, net, opposite):
    """(ground, other): a net's capacitance to every net but the opposite one, and to the opposite one."""
    found = netlist.capacitance(net)
    # a misnamed other side would pass as no coupling, so it must be in the netlist too
    netlist.capacitance(opposite)
    other = found.pop(opposite, 0.0)
    return sum(found.values()), other


def node_wiring(netlist, next_netlist, outputs=OUTPUTS, inputs=INPUTS):
    """Extracted (ground, other) of each side's output node, with the next stage's input net when there is one."""
    found = {}
    for side in SIDES:
        ground, other = wiring(netlist, outputs[side], outputs[OTHER[side]])
        if next_netlist is not None:
            next_ground, next_other = wiring(next_netlist, inputs[side], inputs[OTHER[side]])
            ground += next_ground
            other += next_other
        found[side] = (ground, other)
    return found


def device_parts(table, sizes, k, corner, stages=STAGES):
    """(pair drain, next gate) in farads, as sizing.output_admittance models them at one corner."""
    if corner not in sizing.CORNERS:
        raise NodeCapacitanceError(f"corner {corner!r} is not one of the sizer's {', '.join(sizing.CORNERS)}")
    process, temp = sizing.CORNERS[corner]
    try:
        current = sizes[f"stage{k}_sink_current"]
        width = sizes[f"stage{k}_pair_width"] * sizes[f"stage{k}_pair_fingers"]
        length = sizes[f"stage{k}_pair_length"]
        next_width = sizes[f"stage{k + 1}_pair_width"] * sizes[f"stage{k + 1}_pair_fingers"] if k < stages else None
    except KeyError as error:
        raise NodeCapacitanceError(f"the sizes have no {error.args[0]}") from None
    point = sizing.at_density(table, sizing.PAIR_DEVICE, length, process, temp, 0.2, current / width)
    pair_drain = width * (point["cdb_w"] + point["cgd_w"])
    if next_width is None:
        return pair_drain, sizing.OUTPUT_LOAD
    return pair_drain, next_width * (point["cgg_w"] + 3 * point["cgd_w"])


def stage_sides(netlist, next_netlist, table, sizes, k, corner, outputs=OUTPUTS, inputs=INPUTS, stages=STAGES):
    pair_drain, next_gate = device_parts(table, sizes, k, corner, stages)
    return {side: Side(ground, other, pair_drain, next_gate)
            for side, (ground, other) in node_wiring(netlist, next_netlist, outputs, inputs).items()}


def entry(sides):
    """One stage's figures in fF, keyed as in the capacitance file."""
    p, n = sides["P"], sides["N"]
    larger = sizing.greatest([p, n], key=lambda side: side.ground)
    return {
        "ground_ff": larger.ground / FEMTO,
        "coupling_ff": (p.other + n.other) / 2 / FEMTO,
        "outp_ground_ff": p.ground / FEMTO,
        "outn_ground_ff": n.ground / FEMTO,
        "outp_other_ff": p.other / FEMTO,
        "outn_other_ff": n.other / FEMTO,
        "pair_drain_ff": p.pair_drain / FEMTO,
        "next_gate_ff": p.next_gate / FEMTO,
        "outp_total_ff": p.total / FEMTO,
        "outn_total_ff": n.total / FEMTO,
    }


def report(netlists, table, sizes, corner, outputs=OUTPUTS, inputs=INPUTS):
    """Every stage's entry, from the stages' parsed netlists in order."""
    stages = len(netlists)
    found = {}
    for k in range(1, stages + 1):
        following = netlists[k] if k < stages else None
        sides = stage_sides(netlists[k - 1], following, table, sizes, k, corner, outputs, inputs, stages)
        found[f"stage{k}"] = entry(sides)
    return found


def header(extracted, sizes_path, table_path, corner, stages=STAGES):
    first = Path(extracted, "stage1.spice").as_posix()
    return (f"# written by {GENERATOR} from {first} to stage{stages}.spice, sizes {Path(sizes_path).as_posix()}, "
            f"table {Path(table_path).as_posix()}, corner {corner}; do not edit, run make node-capacitance")


def render(found, first_line):
    lines = [first_line]
    for stage, values in found.items():
        lines.append(f"[{stage}]")
        for key in KEYS:
            note = f"  # {NOTES[key]}" if key in NOTES else ""
            lines.append(f"{key} = {values[key]:.3f}{note}")
    return "\n".join(lines) + "\n"


def read(path, stages=STAGES):
    """A capacitance file as {stage: {key: fF}}; fails on a missing stage, key or garbled value."""
    path = Path(path)
    if not path.is_file():
        raise NodeCapacitanceError(f"{path}: no such file; make node-capacitance writes it")
    text = path.read_text()
    if not text.startswith(f"# written by {GENERATOR} from "):
        raise NodeCapacitanceError(f"{path}: the first line does not name {GENERATOR}")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise NodeCapacitanceError(f"{path}: {error}") from None

    names = [f"stage{k}" for k in range(1, stages + 1)]
    extra = sorted(set(data) - set(names))
    if extra:
        raise NodeCapacitanceError(f"{path}: unknown table {', '.join(extra)}")
    found = {}
    for name in names:
        values = data.get(name)
        if not isinstance(values, dict):
            raise NodeCapacitanceError(f"{path}: no [{name}] table")
        missing = [key for key in KEYS if key not in values]
        if missing:
            raise NodeCapacitanceError(f"{path}: [{name}] has no {', '.join(missing)}")
        unknown = sorted(set(values) - set(KEYS))
        if unknown:
            raise NodeCapacitanceError(f"{path}: [{name}] has an unknown key {', '.join(unknown)}")
        for key in KEYS:
            value = values[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value < 0:
                raise NodeCapacitanceError(f"{path}: [{name}] {key} = {value!r} is not a capacitance in fF")
        found[name] = {key: float(values[key]) for key in KEYS}
    return found


def format_table(found, wiring_ff):
    """A text table of every stage's two sides, beside the wiring that the sizer assumed."""
    columns = ["stage", "side", "ground fF", "other fF", "pair drain fF", "next gate fF", "total fF", "assumed wiring fF"]
    rows = []
    for stage, values in found.items():
        for side in ("outp", "outn"):
            rows.append([stage, side.upper(), values[f"{side}_ground_ff"], values[f"{side}_other_ff"],
                         values["pair_drain_ff"], values["next_gate_ff"], values[f"{side}_total_ff"], wiring_ff])
    cells = [columns] + [[text if isinstance(text, str) else f"{text:.3f}" for text in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(columns))]
    lines = ["  ".join(text.ljust(width) if index < 2 else text.rjust(width)
                       for index, (text, width) in enumerate(zip(row, widths))) for row in cells]
    return "\n".join(line.rstrip() for line in lines) + "\n"


# the drawn cells must give the capacitance that the sizes were made for, within this fraction
TOLERANCE = 0.10


def compare(found, sizes, tolerance=TOLERANCE, stages=STAGES):
    """Rows (stage, figure, sized fF, measured fF, met) of the sizes' wiring and coupling against a report.

    A stage that the sizes give no wiring or coupling for fails: sizes made before the layout
    assumed one value for every node.
    """
    rows = []
    for k in range(1, stages + 1):
        section = found[f"stage{k}"]
        for key, name in (("ground_ff", "wiring"), ("coupling_ff", "coupling")):
            param = f"stage{k}_{name}"
            if param not in sizes:
                raise NodeCapacitanceError(f"the sizes give no {param}, so they were not made from a measured "
                                           "capacitance")
            sized = sizes[param] / FEMTO
            measured = section[key]
            met = abs(measured - sized) <= tolerance * sized
            rows.append((f"stage{k}", key, sized, measured, met))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="capacitance of rf_vga's stage outputs")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of stage1.spice to stage5.spice")
    parser.add_argument("--sizes", default=str(sizing.SIZES))
    parser.add_argument("--table", default=str(sizing.TABLE))
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--check", action="store_true",
                        help="write nothing; fail unless every stage's capacitance lies within 10 %% of the sizes'")
    args = parser.parse_args(argv)
    try:
        netlists = [parse(Path(args.extracted, f"stage{k}.spice")) for k in range(1, STAGES + 1)]
        sizes = sizing.read_sizes(args.sizes)
        table = Table.load(args.table)
        found = report(netlists, table, sizes, args.corner)
    except (NodeCapacitanceError, sizing.SizingError, TableError) as error:
        print(f"nodecap: {error}", file=sys.stderr)
        return 1

    if args.check:
        try:
            rows = compare(found, sizes)
        except NodeCapacitanceError as error:
            print(f"nodecap: {error}", file=sys.stderr)
            return 1
        print("stage   figure        sized fF  measured fF  within 10 %")
        for stage, key, sized, measured, met in rows:
            print(f"{stage:7s} {key:12s} {sized:9.3f} {measured:12.3f}  {'yes' if met else 'NO'}")
        missed = [row for row in rows if not row[4]]
        print(f"nodecap: {len(rows) - len(missed)} of {len(rows)} figures within 10 % of the sizes")
        return 1 if missed else 0

    text = render(found, header(args.extracted, args.sizes, args.table, args.corner))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(format_table(read(out), sizing.WIRING / FEMTO), end="")
    for k, netlist in enumerate(netlists, 1):
        for net, (count, total) in sorted(netlist.internal.items()):
            kind = "capacitor" if count == 1 else "capacitors"
            print(f"note: stage{k}: {count} {kind} between pieces of {net} left out ({total / FEMTO:.3f} fF)")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
