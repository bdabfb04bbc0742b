"""Drawing helpers on klayout.db: micrometres at the API, 1 nm units inside."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

DBU = 0.001
GRID = 5  # manufacturing grid in database units

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "nwell": (64, 20),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.pin": (71, 16),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5.pin": (72, 16),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "npc": (95, 20),
}

# sky130 rules used by the drawing, in um
RULES = {
    "licon": 0.17, "licon.space": 0.17,
    "mcon": 0.17, "mcon.space": 0.19, "met1.mcon": 0.03,
    "via1": 0.15, "via1.space": 0.17, "met1.via1.end": 0.085,
    "via2": 0.2, "via2.space": 0.2, "met2.via2.end": 0.085,
    "via4": 0.8, "via4.space": 0.8, "met5.via4": 0.31,
    "psdm.tap": 0.125,
    "nwell.tap": 0.18,
}

# met2 tracks over a row of fingers, gate tracks above and below, met3 spines at the side
TRACK_EDGE = 0.1
TRACK_GAP = 0.2
MIN_TRACK = 0.26
GATE_TRACK = 0.3
GATE_TRACK_SPACE = 0.3
GATE_STUB = 0.29
GATE_ROW = GATE_STUB / 2 + 0.4
STUB_REACH = 0.165
SPINE_WIDTH = 0.4
SPINE_END = 0.1
SPINE_OFFSET = 1.2
TRACK_OVERHANG = 0.6


@dataclass
class Primitive:
    """A drawn primitive: its top cell, its SPICE port order and its parameters."""
    cell: object
    ports: tuple
    params: dict = field(default_factory=dict)


def abba(units):
    """Units of two devices A and B in common-centroid order, ABBA repeated; units is a device's count."""
    return list("ABBA" * (units // 2))


def to_dbu(value):
    """Micrometres to database units, on the 5 nm grid."""
    units = round(value / DBU)
    return GRID * round(units / GRID)


def snap(value):
    return to_dbu(value) * DBU


class Sketch:
    """One cell being drawn, with its layout's layer indexes."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def rect(self, name, x1, y1, x2, y2):
        box = db.Box(to_dbu(min(x1, x2)), to_dbu(min(y1, y2)), to_dbu(max(x1, x2)), to_dbu(max(y1, y2)))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {name} box {x1},{y1} {x2},{y2}")
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def cuts(self, name, x1, y1, x2, y2, size, space, margin=0.0):
        """An array of square cuts centred in a box, at least one."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        count = []
        for low, high in ((x1, x2), (y1, y2)):
            room = high - low - 2 * margin
            count.append(max(1, int((room + space + 1e-9) // (size + space))))
        pitch = to_dbu(size + space)
        half = to_dbu(size / 2)
        # only the first centre is snapped: snapping each one would make some pitches 5 nm
        # short where the row's centre falls half a grid step off
        xs = to_dbu((x1 + x2) / 2 - ((count[0] - 1) * (size + space)) / 2)
        ys = to_dbu((y1 + y2) / 2 - ((count[1] - 1) * (size + space)) / 2)
        for i in range(count[0]):
            for j in range(count[1]):
                cx, cy = xs + i * pitch, ys + j * pitch
                self.rect(name, (cx - half) * DBU, (cy - half) * DBU, (cx + half) * DBU, (cy + half) * DBU)
        return count[0] * count[1]

    def via1(self, x1, y1, x2, y2):
        """via1 cuts in a box, with met1 and met2 enclosing them."""
        self.rect("met1", x1, y1, x2, y2)
        self.rect("met2", x1, y1, x2, y2)
        return self.cuts("via1", x1, y1, x2, y2, RULES["via1"], RULES["via1.space"], RULES["met1.via1.end"])

    def via2(self, x1, y1, x2, y2):
        """via2 cuts in a box, with met2 and met3 enclosing them."""
        self.rect("met2", x1, y1, x2, y2)
        self.rect("met3", x1, y1, x2, y2)
        return self.cuts("via2", x1, y1, x2, y2, RULES["via2"], RULES["via2.space"], RULES["met2.via2.end"])

    def via4(self, x1, y1, x2, y2):
        """via4 cuts in a box, with met4 and met5 enclosing them."""
        self.rect("met4", x1, y1, x2, y2)
        self.rect("met5", x1, y1, x2, y2)
        return self.cuts("via4", x1, y1, x2, y2, RULES["via4"], RULES["via4.space"], RULES["met5.via4"])

    def pin(self, metal, text, x1, y1, x2, y2):
        """A port: pin shape and label on the metal's pin purpose."""
        box = self.rect(metal + ".pin", x1, y1, x2, y2)
        label = db.Text(text, db.Trans(box.center()))
        self.cell.shapes(self.layer(metal + ".pin")).insert(label)

    def strip_tap(self, x, y, track):
        """A source or drain strip at x joined to the met2 track centred at y."""
        # the pad must enclose the via by itself: Magic checks it apart from the strip below
        self.rect("met1", x - 0.13, y - max(track, 0.32) / 2, x + 0.13, y + max(track, 0.32) / 2)
        self.via1(x - 0.13, y - track / 2, x + 0.13, y + track / 2)

    def gate_stub(self, x, side, pad, y):
        """A finger's gate pad edge at pad, on the top or bottom side, joined to the gate track at y."""
        reach = y + STUB_REACH if side == "top" else y - STUB_REACH
        near = pad - 0.23 if side == "top" else pad + 0.23
        self.rect("met1", x - GATE_STUB / 2, near, x + GATE_STUB / 2, reach)
        self.via1(x - GATE_STUB / 2, y - GATE_TRACK / 2, x + GATE_STUB / 2, y + GATE_TRACK / 2)

    def place(self, child, x, y, mirror=False):
        trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, db.Vector(to_dbu(x), to_dbu(y)))
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))

    def bbox(self, *names):
        """Bounding box in um over some layers of the whole hierarchy, or every layer."""
        region = db.Region()
        indexes = [self.layer(n) for n in names] if names else list(self.layout.layer_indexes())
        for index in indexes:
            region += db.Region(self.cell.begin_shapes_rec(index))
        box = region.bbox()
        return box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU


def channel_tracks(w, names, least=MIN_TRACK):
    """Width and centre of one met2 track a net over a channel w wide, the first net on top.

    The width is taken down to a multiple of 10 nm and the tracks are spread evenly about
    the channel's axis, so every edge and centre lies on the grid.  A centre half a grid
    step off once left a via 5 nm off the middle of its pad.
    """
    count = len(names)
    track = (w - 2 * TRACK_EDGE - (count - 1) * TRACK_GAP) / count
    if track < least - 1e-9:
        raise ValueError(f"w = {w} um is too narrow for {count} tracks over the channel")
    width = 2 * GRID * math.floor(round(track / DBU, 6) / (2 * GRID))
    pitch = width + to_dbu(TRACK_GAP)
    return width * DBU, {net: (count - 1 - 2 * i) * pitch // 2 * DBU for i, net in enumerate(names)}


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def import_cell(layout, gds):
    """Copy the top cell of a GDS file into a layout once, by its name."""
    source = db.Layout()
    source.read(str(gds))
    top = source.top_cell()
    existing = layout.cell(top.name)
    if existing is not None:
        return existing
    if abs(source.dbu - layout.dbu) > 1e-12:
        raise ValueError(f"{gds}: database unit {source.dbu} differs from {layout.dbu}")
    target = layout.create_cell(top.name)
    target.copy_tree(top)
    return target


def write_gds(layout, cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)
    return path


def finger_geometry(layout, cell, w):
    """Strip centres, finger centres and gate-pad sides of a MOSFET drawn by Magic."""
    strips, pads = [], []
    index = layout.find_layer(68, 20)
    for shape in cell.shapes(index).each():
        box = shape.bbox()
        x = (box.left + box.right) / 2 * DBU
        y = (box.bottom + box.top) / 2 * DBU
        # a strip crosses the channel's axis; a gate pad can be as tall as a narrow strip
        if box.bottom < 0 < box.top:
            strips.append(x)
        else:
            pads.append((x, y))
    strips.sort()
    fingers = [(a + b) / 2 for a, b in zip(strips, strips[1:])]
    sides = {}
    for x, y in pads:
        finger = min(range(len(fingers)), key=lambda i: abs(fingers[i] - x))
        sides.setdefault(finger, set()).add("top" if y > 0 else "bottom")
    pad_box = cell.bbox_per_layer(index)
    diff = cell.bbox_per_layer(layout.find_layer(65, 20))
    return {
        "strips": strips,
        "fingers": fingers,
        # sorted, so the drawing order and the GDS bytes do not follow the hash seed
        "sides": {finger: tuple(sorted(found)) for finger, found in sides.items()},
        "diff": (diff.left * DBU, diff.right * DBU),
        "pad_top": pad_box.top * DBU,
        "pad_bottom": pad_box.bottom * DBU,
    }
