"""One gain stage of rf_vga, drawn from the library's primitives at a stage's sizes."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import devices, sizing
from .layout import DBU, GATE_TRACK, LAYERS, Primitive, Sketch, new_layout, snap, write_gds

PORTS = ("INP", "INN", "OUTP", "OUTN", "ENCLK", "GAIN2", "GAIN1", "GAIN0", "VBN", "VDD", "VSS")
STAGES = (1, 2, 3, 4, 5)

# the column, top to bottom, right edges aligned on x = 0
COLUMN = ("load", "ladder", "pair", "switch")
# room above the ladder for its three gate lines, and above the mirror for VBN and VDD
GAP = 2.0
GAP_LADDER = 3.4
GAP_MIRROR = 3.0

# right channel: met3 trunks, nearest the column first, then the MIM array; the two output trunks
# stand apart, because side by side over 17 um they coupled 6.8 fF (stage3, first extraction)
RIGHT_NETS = ("OUTN", "OUTP", "TAILP", "TAILN", "SOURCEP", "SOURCEN")
CHANNEL_GAP = 1.5
TRUNK = 0.5
TRUNK_PITCH = 0.8
OUTPUT_TRUNK = 0.4
OUTPUT_PITCH = 2.5
MIM_GAP = 2.0
WRAP = 0.5
WRAP_REACH = 1.0

# left channel: VSS and VDD trunks in met4, then the pins of the gates and control lines
SUPPLY = 1.2
SUPPLY_SPACE = 0.8
PIN_REACH = 1.0
PIN_LENGTH = 0.5
STACK = 0.6
GAIN_RISE = 0.6
GAIN_PITCH = 0.8
GAIN_LINE = 0.4
VBN_RISE = 1.0
VDD_RISE = 2.0

# spacing that a stub keeps from the primitive's other shapes of its layer
SPACE = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
VIA3 = {"size": 0.2, "space": 0.2, "margin": 0.09}
VIA_PAD = 0.3
MET3_GROW = 0.05
T_PAD = 1.6
T_CLEAR = 0.35

# each primitive's ports, by stage net (the stage schematic's connections)
NETS = {
    "pair": {"D1": "OUTN", "D2": "OUTP", "S1": "SOURCEP", "S2": "SOURCEN"},
    "load": {"A2": "OUTP", "B1": "OUTN"},
    "ladder": {"A": "OUTP", "B": "OUTN"},
    "switch": {"D1": "SOURCEP", "D2": "SOURCEN", "S1": "TAILP", "S2": "TAILN"},
    "mirror": {"OUT1": "TAILP", "OUT2": "TAILN"},
}
GAINS = ("GAIN2", "GAIN1", "GAIN0")


class StageError(ValueError):
    pass


def box_um(box):
    return box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU


@dataclass
class Placed:
    """A primitive placed in the stage, moved by (x, y) um."""
    role: str
    primitive: object
    x: float
    y: float
    layout: object

    @property
    def cell(self):
        return self.primitive.cell

    def bbox(self):
        x1, y1, x2, y2 = box_um(self.cell.bbox())
        return x1 + self.x, y1 + self.y, x2 + self.x, y2 + self.y

    def boxes(self, layer):
        """Boxes of a metal drawn in the primitive's own top cell, in stage um."""
        index = self.layout.layer(*LAYERS[layer])
        found = []
        for shape in self.cell.shapes(index).each():
            x1, y1, x2, y2 = box_um(shape.bbox())
            found.append((x1 + self.x, y1 + self.y, x2 + self.x, y2 + self.y))
        return found

    def label(self, port):
        """Metal layer and point of a port's label."""
        for layer in ("met1", "met2", "met3", "met5"):
            index = self.layout.layer(*LAYERS[layer + ".pin"])
            for shape in self.cell.shapes(index).each():
                if shape.is_text() and shape.text.string == port:
                    point = shape.text.trans.disp
                    return layer, point.x * DBU + self.x, point.y * DBU + self.y
        raise StageError(f"{self.cell.name} has no label {port}")

    def track(self, port, layer=None):
        """The longest box of a metal that holds a port's label: the track or spine that the port lies on."""
        found, x, y = self.label(port)
        layer = layer or found
        holding = [box for box in self.boxes(layer) if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
        if not holding:
            raise StageError(f"{self.cell.name}: no {layer} shape under the label {port}")
        return max(holding, key=lambda box: max(box[2] - box[0], box[3] - box[1]))

    def region(self, layer):
        """Every shape of a layer in the primitive, its subcells included, as a merged region in stage dbu."""
        index = self.layout.layer(*LAYERS[layer])
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region.moved(round(self.x / DBU), round(self.y / DBU))

    def ring(self):
        """The four met1 bands of the primitive's ring: bottom, top, left, right."""
        boxes = self.boxes("met1")
        bottom = min(boxes, key=lambda box: (box[1], -(box[2] - box[0])))
        top = max(boxes, key=lambda box: (box[3], box[2] - box[0]))
        left = min(boxes, key=lambda box: (box[0], -(box[3] - box[1])))
        right = max(boxes, key=lambda box: (box[2], box[3] - box[1]))
        return {"bottom": bottom, "top": top, "left": left, "right": right}


def dbu_box(x1, y1, x2, y2):
    return db.Box(round(min(x1, x2) / DBU), round(min(y1, y2) / DBU), round(max(x1, x2) / DBU),
                  round(max(y1, y2) / DBU))


def clear_path(placed, layer, own, sweep):
    """Refuse a stub whose path through a primitive comes within spacing of any shape but its own track."""
    region = placed.region(layer)
    own_region = db.Region(dbu_box(*own))
    others = region - region.interacting(own_region)
    grown = db.Region(dbu_box(*sweep)).sized(round(SPACE[layer] / DBU))
    if not (others & grown).is_empty():
        raise StageError(f"{placed.cell.name}: a {layer} stub from {own} through {sweep} "
                         "would come within spacing of another shape")


class StageSketch(Sketch):
    """The stage's top cell, with via stacks that the primitives do not draw."""

    def via3(self, x1, y1, x2, y2):
        self.rect("met3", x1, y1, x2, y2)
        self.rect("met4", x1, y1, x2, y2)
        return self.cuts("via3", x1, y1, x2, y2, VIA3["size"], VIA3["space"], VIA3["margin"])

    def via2_pad(self, x1, y1, x2, y2):
        """via2 in a box as short as a gate track, its met3 grown to the 0.065 um enclosure."""
        self.via2(x1, y1, x2, y2)
        self.rect("met3", x1, y1 - MET3_GROW, x2, y2 + MET3_GROW)

    def stack(self, x, y, low, high, size=STACK):
        """A square via stack centred at (x, y) from one metal up to another."""
        metals = ["met1", "met2", "met3", "met4"]
        x1, y1, x2, y2 = x - size / 2, y - size / 2, x + size / 2, y + size / 2
        for lower in metals[metals.index(low):metals.index(high)]:
            {"met1": self.via1, "met2": self.via2, "met3": self.via3}[lower](x1, y1, x2, y2)


def trunk_width(net):
    return OUTPUT_TRUNK if net in ("OUTP", "OUTN") else TRUNK


def right_stub(sketch, placed, port, trunk_x, width=TRUNK):
    """A port's met2 track carried right to its trunk, with a via2 on the trunk."""
    x1, y1, x2, y2 = placed.track(port, "met2")
    edge = placed.bbox()[2]
    clear_path(placed, "met2", (x1, y1, x2, y2), (x2, y1, edge, y2))
    sketch.rect("met2", x2, y1, trunk_x + width / 2, y2)
    middle = (y1 + y2) / 2
    pad = max(y2 - y1, VIA_PAD)
    sketch.via2_pad(trunk_x - width / 2, middle - pad / 2, trunk_x + width / 2, middle + pad / 2)
    return middle - pad / 2 - MET3_GROW, middle + pad / 2 + MET3_GROW


def left_stub(sketch, placed, box, x_end):
    """A met2 track carried left to x_end."""
    x1, y1, x2, y2 = box
    edge = placed.bbox()[0]
    clear_path(placed, "met2", box, (edge, y1, x1, y2))
    sketch.rect("met2", x_end, y1, x1, y2)


def gate_tracks(placed):
    """The outermost gate tracks of a pair: G1 below the row and G2 above it, both reaching its left end."""
    boxes = placed.boxes("met2")
    left = min(box[0] for box in boxes)
    reaching = [box for box in boxes if abs(box[0] - left) < 1e-6]
    lowest = min(reaching, key=lambda box: box[1])
    highest = max(reaching, key=lambda box: box[3])
    for box in (lowest, highest):
        if abs(box[3] - box[1] - GATE_TRACK) > 1e-6:
            raise StageError(f"{placed.cell.name}: the outermost track at the left end is no gate track")
    return {"G1": lowest, "G2": highest}


def ladder_gates(placed):
    """The ladder's upper gate tracks, G1 to G3 from the left."""
    boxes = [box for box in placed.boxes("met2") if abs(box[3] - box[1] - GATE_TRACK) < 1e-6]
    top = max(box[3] for box in boxes)
    row = [box for box in boxes if abs(box[3] - top) < 1e-6]
    # the via pads of the gate stubs lie inside the tracks
    row = sorted((box for box in row if not any(other != box and other[0] <= box[0] and box[2] <= other[2]
                                                 for other in row)), key=lambda box: box[0])
    if len(row) != 3:
        raise StageError(f"{placed.cell.name}: found {len(row)} upper gate tracks, not 3")
    return row


def ring_tie(sketch, placed, trunk_x, high="met4"):
    """The ring joined to a supply trunk: a met1 strap from its bottom band left to the trunk, and a via stack."""
    bottom = placed.ring()["bottom"]
    y = (bottom[1] + bottom[3]) / 2
    if trunk_x > bottom[0]:
        raise StageError(f"{placed.cell.name}: the supply trunk at x = {trunk_x:g} is not left of its ring")
    sketch.rect("met1", trunk_x - STACK / 2, bottom[1], bottom[0], bottom[3])
    sketch.stack(trunk_x, y, "met1", high)


def free_band(region, x1, x2, low, high, height, target, step=0.1):
    """The y nearest target at which a band of height, clear of region, fits between low and high."""
    best = None
    count = int((high - low - height) / step)
    for k in range(count + 1):
        y = snap(low + height / 2 + k * step)
        band = db.Region(dbu_box(x1, y - height / 2, x2, y + height / 2))
        if (band & region).is_empty() and (best is None or abs(y - target) < abs(best - target)):
            best = y
    if best is None:
        raise StageError(f"no clear band {height:g} um high between y = {low:g} and {high:g}")
    return best


def stage(index, sizes=None, name=None, layout=None, kit=None, device_dir=devices.DEVICE_DIR):
    """Draw stage index of rf_vga from the primitives that sizing.primitives gives for it."""
    if index not in STAGES:
        raise StageError(f"stage {index} is not one of {', '.join(map(str, STAGES))}")
    sizes = sizing.read_sizes() if sizes is None else sizes
    found = sizing.primitives(sizes)
    name = name or f"stage{index}"
    layout = layout or new_layout()
    top = layout.create_cell(name)
    sketch = StageSketch(layout, top)

    primitives = {}
    for role in ("load", "ladder", "pair", "switch", "mirror", "cj"):
        function, params = found[f"{role}{index}"]
        primitives[role] = function(name=f"{name}_{role}", layout=layout, kit=kit, device_dir=device_dir,
                                    **params)

    # the column and the mirror under it, right edges on x = 0
    placed = {}
    cursor = 0.0
    gaps = {"load": GAP_LADDER, "ladder": GAP, "pair": GAP, "switch": GAP_MIRROR, "mirror": 0.0}
    for role in COLUMN + ("mirror",):
        x1, y1, x2, y2 = box_um(primitives[role].cell.bbox())
        x, y = snap(-x2), snap(cursor - y2)
        sketch.place(primitives[role].cell, x, y)
        placed[role] = Placed(role, primitives[role], x, y, layout)
        cursor = y + y1 - gaps[role]

    # right channel and the MIM array beside it, bottoms level with the mirror
    trunk_x = {"OUTN": snap(CHANNEL_GAP + OUTPUT_TRUNK / 2)}
    trunk_x["OUTP"] = snap(trunk_x["OUTN"] + OUTPUT_PITCH)
    for k, net in enumerate(RIGHT_NETS[2:]):
        trunk_x[net] = snap(trunk_x["OUTP"] + OUTPUT_TRUNK / 2 + TRUNK_PITCH - TRUNK / 2 + k * TRUNK_PITCH)
    x1, y1, x2, y2 = box_um(primitives["cj"].cell.bbox())
    mirror_box = placed["mirror"].bbox()
    x, y = snap(trunk_x[RIGHT_NETS[-1]] + TRUNK / 2 + MIM_GAP - x1), snap(mirror_box[1] - y1)
    sketch.place(primitives["cj"].cell, x, y)
    placed["cj"] = Placed("cj", primitives["cj"], x, y, layout)

    # left channel: VSS nearer the column, VDD outside it, then the pins
    column_left = min(placed[role].bbox()[0] for role in COLUMN)
    vss_x = snap(column_left - CHANNEL_GAP - SUPPLY / 2)
    vdd_x = snap(vss_x - SUPPLY - SUPPLY_SPACE)
    pins_x = snap(vdd_x - SUPPLY / 2 - PIN_REACH)

    # stubs into the right channel
    reach = {net: [] for net in RIGHT_NETS}
    for role, ports in NETS.items():
        for port, net in ports.items():
            reach[net] += right_stub(sketch, placed[role], port, trunk_x[net], trunk_width(net))

    # C_J: top plates from the source trunks by met4 onto the met5 spines, bottom plates round the array by met3
    cj = placed["cj"]
    cj_box = cj.bbox()
    spines = {port: cj.track(port, "met5") for port in ("T1", "T2")}
    met4 = cj.region("met4")
    centre = (cj_box[1] + cj_box[3]) / 2
    for port, net, offset in (("T2", "SOURCEN", -1), ("T1", "SOURCEP", 1)):
        sx1, sy1, sx2, sy2 = spines[port]
        x_from = trunk_x[net] - TRUNK / 2
        y = free_band(met4, x_from, sx2, sy1, sy2, T_PAD + 2 * T_CLEAR, centre + offset * 0.25 * (sy2 - sy1))
        sketch.via3(x_from, y - VIA_PAD, x_from + TRUNK, y + VIA_PAD)
        sketch.rect("met4", x_from, y - VIA_PAD, sx1, y + VIA_PAD)
        sketch.via4(sx1, y - T_PAD / 2, sx2, y + T_PAD / 2)
        met4 += db.Region(dbu_box(x_from, y - T_PAD / 2, sx2, y + T_PAD / 2))
        reach[net] += [y - VIA_PAD, y + VIA_PAD]
    b1 = cj.track("B1", "met3")
    b2 = cj.track("B2", "met3")
    wrap_top = snap(cj_box[3] + WRAP_REACH)
    sketch.rect("met3", b1[0], b1[3], b1[2], wrap_top + WRAP / 2)
    sketch.rect("met3", trunk_x["SOURCEN"] - TRUNK / 2, wrap_top - WRAP / 2, b1[2], wrap_top + WRAP / 2)
    reach["SOURCEN"] += [wrap_top - WRAP / 2, wrap_top + WRAP / 2]
    wrap_bottom = snap(cj_box[1] - WRAP_REACH)
    sketch.rect("met3", b2[0], wrap_bottom - WRAP / 2, b2[2], b2[1])
    sketch.rect("met3", trunk_x["SOURCEP"] - TRUNK / 2, wrap_bottom - WRAP / 2, b2[2], wrap_bottom + WRAP / 2)
    reach["SOURCEP"] += [wrap_bottom - WRAP / 2, wrap_bottom + WRAP / 2]
    if min(reach["SOURCEN"]) < wrap_bottom + WRAP / 2 + SPACE["met3"]:
        raise StageError(f"{name}: the SOURCEN trunk reaches down to the wrap of B2")

    # the trunks, with OUTP and OUTN labelled at their upper ends; OUTN takes the load's upper end and
    # OUTP its lower one, so each output track lies beside a VDD track, and both output trunks span
    # the same height so that they carry the same wire
    both = reach["OUTP"] + reach["OUTN"]
    reach["OUTP"] = reach["OUTN"] = [min(both), max(both)]
    for net, x in trunk_x.items():
        low, high = min(reach[net]), max(reach[net])
        half = trunk_width(net) / 2
        sketch.rect("met3", x - half, low, x + half, high)
        if net in ("OUTP", "OUTN"):
            sketch.pin("met3", net, x - half, high - PIN_LENGTH, x + half, high)

    # the gates of the pair and of the tail switches, out to the left
    gates = gate_tracks(placed["pair"])
    for port, net in (("G1", "INP"), ("G2", "INN")):
        box = gates[port]
        left_stub(sketch, placed["pair"], box, pins_x)
        sketch.pin("met2", net, pins_x, box[1], pins_x + PIN_LENGTH, box[3])
    gates = gate_tracks(placed["switch"])
    for box in gates.values():
        left_stub(sketch, placed["switch"], box, pins_x)
        sketch.via2_pad(pins_x, box[1], pins_x + TRUNK, box[3])
    low, high = gates["G1"][1] - MET3_GROW, gates["G2"][3] + MET3_GROW
    sketch.rect("met3", pins_x, low, pins_x + TRUNK, high)
    sketch.pin("met3", "ENCLK", pins_x, low, pins_x + TRUNK, low + PIN_LENGTH)

    # ladder gates up through via2 and out to the left in met3, the lowest line from the leftmost segment
    ladder_top = placed["ladder"].bbox()[3]
    for k, (box, net) in enumerate(zip(ladder_gates(placed["ladder"]), GAINS)):
        middle = snap((box[0] + box[2]) / 2)
        y = snap(ladder_top + GAIN_RISE + k * GAIN_PITCH)
        sketch.via2_pad(middle - GAIN_LINE / 2, box[1], middle + GAIN_LINE / 2, box[3])
        sketch.rect("met3", middle - GAIN_LINE / 2, box[1], middle + GAIN_LINE / 2, y + GAIN_LINE / 2)
        sketch.rect("met3", pins_x, y - GAIN_LINE / 2, middle + GAIN_LINE / 2, y + GAIN_LINE / 2)
        sketch.pin("met3", net, pins_x, y - GAIN_LINE / 2, pins_x + PIN_LENGTH, y + GAIN_LINE / 2)
    load_bottom = placed["load"].bbox()[1]
    if ladder_top + GAIN_RISE + 2 * GAIN_PITCH + GAIN_LINE / 2 + SPACE["met3"] > load_bottom:
        raise StageError(f"{name}: no room for the gain lines between the ladder and the load")

    # supplies: the load's upper tracks and the ladder's n-well ring to VDD, every other ring to VSS
    vdd_reach, vss_reach = [], []
    for port in ("A1", "B2"):
        box = placed["load"].track(port, "met2")
        left_stub(sketch, placed["load"], box, vdd_x - SUPPLY / 2)
        middle = (box[1] + box[3]) / 2
        sketch.stack(vdd_x, middle, "met2", "met4", size=max(box[3] - box[1], 0.4))
        vdd_reach.append(middle)
    for role in ("load", "pair", "switch"):
        ring_tie(sketch, placed[role], vss_x)
        vss_reach.append((placed[role].ring()["bottom"][1] + placed[role].ring()["bottom"][3]) / 2)
    ring_tie(sketch, placed["ladder"], vdd_x)
    vdd_reach.append((placed["ladder"].ring()["bottom"][1] + placed["ladder"].ring()["bottom"][3]) / 2)

    # the mirror: VSS down onto its upper ring band, its VDD spine up to a met4 strap, IN up to the VBN pin
    mirror = placed["mirror"]
    band = mirror.ring()["top"]
    if not band[0] + STACK < vss_x < band[2] - STACK:
        raise StageError(f"{name}: the VSS trunk does not cross the mirror's ring")
    band_y = (band[1] + band[3]) / 2
    sketch.stack(vss_x, band_y, "met1", "met4")
    vss_reach.append(band_y)
    mirror_top = mirror.bbox()[3]
    spine = mirror.track("VDD", "met3")
    y = snap(mirror_top + VDD_RISE)
    if spine[2] > vdd_x - SUPPLY / 2 - SPACE["met4"]:
        raise StageError(f"{name}: the mirror's VDD spine is not left of the VDD trunk")
    sketch.rect("met3", spine[0], spine[3], spine[2], y + VIA_PAD)
    sketch.via3(spine[0], y - VIA_PAD, spine[2], y + VIA_PAD)
    sketch.rect("met4", spine[0], y - VIA_PAD, vdd_x, y + VIA_PAD)
    vdd_reach.append(y)
    spine = mirror.track("IN", "met3")
    y = snap(mirror_top + VBN_RISE)
    sketch.rect("met3", spine[0], spine[3], spine[2], y)
    sketch.pin("met3", "VBN", spine[0], y - PIN_LENGTH, spine[2], y)

    # the MIM array's ring to the mirror's, under the right channel
    left_band = cj.ring()["left"]
    right_band = mirror.ring()["right"]
    y = snap((right_band[1] + right_band[3]) / 2)
    if not left_band[1] + STACK < y < left_band[3] - STACK:
        raise StageError(f"{name}: the rings of the mirror and of C_J do not face each other")
    sketch.rect("met1", right_band[2], y - STACK / 2, left_band[0], y + STACK / 2)

    for x, net, ys in ((vss_x, "VSS", vss_reach), (vdd_x, "VDD", vdd_reach)):
        low, high = min(ys) - STACK / 2, max(ys) + STACK / 2
        sketch.rect("met4", x - SUPPLY / 2, low, x + SUPPLY / 2, high)
        sketch.pin("met4", net, x - SUPPLY / 2, high - PIN_LENGTH, x + SUPPLY / 2, high)

    params = {"index": index, "primitives": {role: dict(found[f"{role}{index}"][1]) for role in primitives}}
    return Primitive(top, PORTS, params)


def build(index, out_dir="build/stages/gds", sizes=None, device_dir=devices.DEVICE_DIR, kit=None):
    layout = new_layout()
    drawn = stage(index, sizes=sizes, layout=layout, kit=kit, device_dir=device_dir)
    return write_gds(layout, drawn.cell, Path(out_dir) / f"stage{index}.gds")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alnrfcells.stage",
                                     description="draw the stage cells of rf_vga from the sizes file")
    parser.add_argument("stages", nargs="*", type=int, help="stages to draw (default: all)")
    parser.add_argument("--sizes", default=str(sizing.SIZES))
    parser.add_argument("--out", default="build/stages/gds")
    parser.add_argument("--devices", default=str(devices.DEVICE_DIR))
    parser.add_argument("--kit", default=None)
    args = parser.parse_args(argv)
    try:
        sizes = sizing.read_sizes(args.sizes)
        for index in args.stages or STAGES:
            print(build(index, args.out, sizes, args.devices, args.kit))
    except (StageError, sizing.SizingError, devices.DeviceError, ValueError) as error:
        print(f"alnrfcells.stage: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
