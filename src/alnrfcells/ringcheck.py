"""Guard-ring check: every ring closed on tap, licon, li and met1, and tied to its supply port."""

import argparse
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .layout import DBU

# a side of a ring may run this far without a licon
LICON_STRETCH = 1.0

NETS = {"p": "VSS", "n": "VDD"}

DRAWN = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly.res": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "cap2m": (97, 44), "nsdm": (93, 44),
    "psdm": (94, 20),
}
# labels count on a metal's drawing, pin and label purposes
LABELS = {67: "li", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
LABEL_PURPOSES = (20, 16, 5)
CLOSED_LAYERS = ("tap", "li", "met1")


class Unreadable(Exception):
    pass


@dataclass
class Ring:
    kind: str
    tap: db.Region
    box: db.Box
    inner: db.Box
    devices: db.Region
    problems: list = field(default_factory=list)

    def name(self):
        return (f"{self.kind or '?'} ring ({um(self.box.left)}, {um(self.box.bottom)}) "
                f"to ({um(self.box.right)}, {um(self.box.top)})")


def um(value):
    return f"{value * DBU:.3f}".rstrip("0").rstrip(".")


def place(point):
    return f"({um(point.x)}, {um(point.y)}) um"


def inside_point(polygon):
    """A point inside a polygon: the middle of its largest trapezoid's midline."""
    pieces = polygon.decompose_trapezoids()
    piece = max(pieces, key=lambda p: p.area())
    points = list(piece.each_point())
    ys = sorted({p.y for p in points})
    y = (ys[0] + ys[-1]) // 2
    xs = []
    for a, b in zip(points, points[1:] + points[:1]):
        if a.y != b.y and min(a.y, b.y) <= y <= max(a.y, b.y):
            xs.append(a.x + (b.x - a.x) * (y - a.y) / (b.y - a.y))
    x = round((min(xs) + max(xs)) / 2) if xs else piece.bbox().center().x
    return db.Point(x, y)


def read(path):
    """The flattened top cell of a GDS file, or Unreadable with the reason."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable("no such file")
    with path.open("rb") as stream:
        head = stream.read(4)
    if len(head) < 4 or head != b"\x00\x06\x00\x02":
        raise Unreadable("is not a GDS file (it does not open with a HEADER record)"
                         if head else "is empty (0 bytes)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"cannot be read as GDS: {str(error).splitlines()[0]}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops)
        raise Unreadable(f"holds {len(tops)} top cells{' (' + names + ')' if names else ''}, not one")
    top = tops[0]
    # a cell's ports are the labels of its own top cell; a placed primitive's labels name its own ports
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in layout.layer_indexes():
                texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
                for shape in texts:
                    cell.shapes(index).erase(shape)
    top.flatten(-1, True)
    if all(top.shapes(index).is_empty() for index in layout.layer_indexes()):
        raise Unreadable(f"its top cell {top.name} holds no shapes")
    return layout, top


class Flat:
    """Merged regions of the flattened top cell and the nets through them."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.index = {name: layout.layer(*spec) for name, spec in DRAWN.items()}
        self.regions = {name: db.Region(top.shapes(index)).merged() for name, index in self.index.items()}
        self._netlist()

    def __getitem__(self, name):
        return self.regions[name]

    def _netlist(self):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        made = {name: l2n.make_layer(index, name) for name, index in self.index.items()}

        # a gate splits its diffusion, a resistor body does not conduct, and a via
        # over a MIM top plate lands on the plate instead of the metal under it
        derived = {
            "sd": made["diff"] - made["poly"],
            "wire": made["poly"] - made["poly.res"],
            "via3.metal": made["via3"] - made["capm"],
            "via3.plate": made["via3"] & made["capm"],
            "via4.metal": made["via4"] - made["cap2m"],
            "via4.plate": made["via4"] & made["cap2m"],
        }
        for name, region in derived.items():
            l2n.register(region, name)
        layers = {**made, **derived}
        joins = [
            ("licon", "tap"), ("licon", "sd"), ("licon", "wire"), ("licon", "li"),
            ("mcon", "li"), ("mcon", "met1"), ("via1", "met1"), ("via1", "met2"),
            ("via2", "met2"), ("via2", "met3"), ("via3.metal", "met3"), ("via3.metal", "met4"),
            ("via3.plate", "capm"), ("via3.plate", "met4"), ("via4.metal", "met4"), ("via4.metal", "met5"),
            ("via4.plate", "cap2m"), ("via4.plate", "met5"),
        ]
        for name in ("tap", "sd", "wire", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3",
                     "via3.metal", "via3.plate", "capm", "met4", "via4.metal", "via4.plate", "cap2m", "met5"):
            l2n.connect(layers[name])
        for a, b in joins:
            l2n.connect(layers[a], layers[b])
        l2n.extract_netlist()
        self.l2n, self.layers = l2n, layers

        # labels by net
        self.labels = {}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            metal = LABELS.get(info.layer)
            if metal is None or info.datatype not in LABEL_PURPOSES:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    net = self.net(metal, shape.text.position())
                    if net is not None:
                        self.labels.setdefault(net, set()).add(shape.text_string)

    def net(self, layer, point):
        found = self.l2n.probe_net(self.layers[layer], point)
        return None if found is None else found.cluster_id


def rings(flat):
    """Tap polygons whose bounding box overlaps a device, as rings, with the devices inside that box.

    Overlap is enough, so each piece of a ring that was cut in two is still
    judged, and found open, even where no piece encloses a whole device.
    """
    devices = (flat["diff"] + flat["poly"] + flat["capm"]).merged()
    found = []
    for polygon in flat["tap"].each():
        box = db.Region(polygon.bbox())
        enclosed = devices.overlapping(box) & box
        if enclosed.is_empty():
            continue
        tap = db.Region(polygon)
        inner = frame_inner(tap, polygon.bbox(), enclosed.bbox())
        found.append(Ring(kind_of(flat, tap), tap, polygon.bbox(), inner, enclosed))
    return found, devices


def kind_of(flat, tap):
    """"n" for an n-tap under nsdm inside n-well, "p" for a p-tap under psdm outside it, else None."""
    if (tap - flat["nsdm"]).is_empty() and (tap - flat["nwell"]).is_empty() and (tap & flat["psdm"]).is_empty():
        return "n"
    if (tap - flat["psdm"]).is_empty() and (tap & flat["nwell"]).is_empty() and (tap & flat["nsdm"]).is_empty():
        return "p"
    return None


def frame_inner(tap, box, devices):
    """The inner box of a ring's band: on each side the tap's first inner edge from the outside."""
    edges = list(tap.edges().each())
    sides = {
        "bottom": [e.y1 for e in edges if e.y1 == e.y2 and box.bottom < e.y1 <= devices.bottom],
        "top": [e.y1 for e in edges if e.y1 == e.y2 and devices.top <= e.y1 < box.top],
        "left": [e.x1 for e in edges if e.x1 == e.x2 and box.left < e.x1 <= devices.left],
        "right": [e.x1 for e in edges if e.x1 == e.x2 and devices.right <= e.x1 < box.right],
    }
    widths = {
        "bottom": min(sides["bottom"]) - box.bottom if sides["bottom"] else None,
        "top": box.top - max(sides["top"]) if sides["top"] else None,
        "left": min(sides["left"]) - box.left if sides["left"] else None,
        "right": box.right - max(sides["right"]) if sides["right"] else None,
    }
    # a side that is gone entirely takes the narrowest band of the others
    known = [w for w in widths.values() if w is not None]
    fallback = min(known) if known else 0
    widths = {side: fallback if w is None else w for side, w in widths.items()}
    return db.Box(box.left + widths["left"], box.bottom + widths["bottom"],
                  box.right - widths["right"], box.top - widths["top"])


def frame(ring):
    return db.Region(ring.box) - db.Region(ring.inner)


def gaps(ring, shapes):
    """Places where shapes leave the ring's frame open from its outer edge to its inner edge."""
    open_area = (frame(ring) - shapes).merged()
    outer = db.Region(ring.box) - db.Region(ring.box.enlarged(-1, -1))
    inner = db.Region(ring.inner.enlarged(1, 1)) - db.Region(ring.inner)
    through = open_area.interacting(outer).interacting(inner)
    pieces = list((through if not through.is_empty() else open_area).each())
    return [inside_point(piece) for piece in sorted(pieces, key=lambda p: (p.bbox().left, p.bbox().bottom))]


def check_closed(flat, ring):
    for layer in CLOSED_LAYERS:
        shapes = ring.tap if layer == "tap" else flat[layer].interacting(ring.tap)
        if shapes.is_empty():
            ring.problems.append(f"{layer} is missing from the ring")
            continue
        # only the band counts, so a plate inside the ring cannot bridge a gap in it
        if (ring.devices - (shapes & frame(ring)).hulls()).is_empty():
            continue
        places = gaps(ring, shapes)
        if not places:
            places = [ring.box.center()]
        for point in places:
            ring.problems.append(f"{layer} is open at {place(point)}")


def stretches(low, high, spans):
    """Stretches of [low, high] that no span covers, as (length, start, end)."""
    found, cursor = [], low
    for start, end in sorted(spans):
        if start > cursor:
            found.append((start - cursor, cursor, start))
        cursor = max(cursor, end)
    if cursor < high:
        found.append((high - cursor, cursor, high))
    return found


def check_contacts(flat, ring):
    contacts = flat["licon"] & ring.tap
    box, inner = ring.box, ring.inner
    bands = {
        "bottom": (db.Box(box.left, box.bottom, box.right, inner.bottom), "x"),
        "top": (db.Box(box.left, inner.top, box.right, box.top), "x"),
        "left": (db.Box(box.left, box.bottom, inner.left, box.top), "y"),
        "right": (db.Box(inner.right, box.bottom, box.right, box.top), "y"),
    }
    limit = round(LICON_STRETCH / DBU)
    for side, (band, axis) in bands.items():
        if band.empty() or band.width() <= 0 or band.height() <= 0:
            continue
        cuts = [c.bbox() for c in (contacts & db.Region(band)).each()]
        if axis == "x":
            spans = [(c.left, c.right) for c in cuts]
            open_spans = stretches(band.left, band.right, spans)
        else:
            spans = [(c.bottom, c.top) for c in cuts]
            open_spans = stretches(band.bottom, band.top, spans)
        if not cuts:
            ring.problems.append(f"licon is missing from the {side} side")
            continue
        length, start, end = max(open_spans, default=(0, 0, 0))
        if length > limit:
            middle = (start + end) // 2
            centre = band.center()
            point = db.Point(middle, centre.y) if axis == "x" else db.Point(centre.x, middle)
            ring.problems.append(f"licon leaves {um(length)} um of the {side} side without a contact, "
                                 f"centred at {place(point)}, over the {LICON_STRETCH:g} um allowed")


def check_tied(flat, ring):
    if ring.kind is None:
        ring.problems.append("kind cannot be read: the tap is neither n-tap under nsdm in n-well "
                             "nor p-tap under psdm outside n-well")
        return
    expected = NETS[ring.kind]
    polygon = next(ring.tap.each())
    net = flat.net("tap", inside_point(polygon))
    labels = sorted(flat.labels.get(net, ()))
    if not labels:
        ring.problems.append(f"is not tied: its net carries no label, {expected} expected")
    elif labels != [expected]:
        ring.problems.append(f"is tied to {' and '.join(labels)}, {expected} expected")
    for layer in ("li", "met1"):
        for piece in flat[layer].interacting(ring.tap).each():
            if flat.net(layer, inside_point(piece)) != net:
                ring.problems.append(f"{layer} over the ring at {place(inside_point(piece))} "
                                     "is not joined to the tap")


def check(path):
    """Returns (passed, lines) for one GDS file."""
    try:
        layout, top = read(path)
    except Unreadable as reason:
        return False, [f"{path}: {reason}"]
    flat = Flat(layout, top)
    if flat["tap"].is_empty():
        return False, [f"{path}: has no tap ({DRAWN['tap'][0]}/{DRAWN['tap'][1]}), so no guard ring"]
    found, devices = rings(flat)
    if not found:
        return False, [f"{path}: no tap ring encloses a device"]

    lines = []
    for ring in found:
        check_closed(flat, ring)
        check_contacts(flat, ring)
        check_tied(flat, ring)
        lines += [f"{path}: {ring.name()}: {problem}" for problem in ring.problems]
    covered = db.Region()
    for ring in found:
        covered.insert(ring.box)
    for piece in devices.not_inside(covered.merged()).each():
        lines.append(f"{path}: device at {place(inside_point(piece))} lies in no guard ring")
    if lines:
        return False, lines
    return True, [f"{path}: {ring.name()}: closed and tied to {NETS[ring.kind]}" for ring in found]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alnrfcells.ringcheck",
                                     description="check that every guard ring in a GDS is closed and tied")
    parser.add_argument("gds", nargs="*", help="GDS files")
    parser.add_argument("--built", metavar="DIR", help="also check DIR/CELL.gds for every sized cell")
    args = parser.parse_args(argv)
    paths = list(args.gds)
    if args.built:
        from .cells import SIZES
        paths += [str(Path(args.built) / f"{name}.gds") for name in SIZES]
    if not paths:
        parser.error("give GDS files or --built DIR")

    failed = 0
    for path in paths:
        passed, lines = check(path)
        failed += not passed
        for line in lines:
            print(line)
    print(f"ringcheck: {len(paths) - failed} of {len(paths)} layouts pass")
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
