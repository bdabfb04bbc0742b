"""Segmented resistor array: two interleaved halves of equal segments, a dummy at each end."""

from . import devices
from .layout import DBU, GRID, LAYERS, Primitive, Sketch, abba, import_cell, new_layout
from .rings import ring_around

KIND = "res_xhigh_po_0p35"
JOINS = ("series", "parallel")
PORTS = ("A1", "A2", "B1", "B2", "VSS")

# the implant markers of the fixed-width types abut and merge; res_generic_po has none, so its poly needs a gap
SEGMENT_SPACE = {"res_generic_po": 0.3}
TRACK_SPACE = 0.3
VIA_WIDTH = 0.34
PIN_WIDTH = 0.5
RING_CLEARANCE = 0.5

# A takes the track nearer the body at the top end and the farther one at the bottom, B the reverse,
# so both halves cross the same length of contact pad
TRACKS = {
    ("top", "A"): "inner", ("top", "B"): "outer",
    ("bottom", "A"): "outer", ("bottom", "B"): "inner",
}


def segment_order(segments):
    """Segments of halves A and B in common-centroid order; segments is the count of one half."""
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 2 or segments % 2:
        raise ValueError(f"segments = {segments}: a half needs an even number of segments, at least 2, "
                         "to fill an ABBA row")
    return abba(segments)


def check(kind, l, w, segments, join, kit=None):
    """Refuse a parameter set before anything is drawn; returns the device parameters of one segment."""
    if kind not in devices.RESISTORS:
        raise ValueError(f"unknown resistor type {kind!r}; the array takes {', '.join(devices.RESISTORS)}")
    if join not in JOINS:
        raise ValueError(f"unknown join {join!r}; the array takes {' or '.join(JOINS)}")
    segment_order(segments)
    params = {"l": l} if w is None else {"l": l, "w": w}
    devices.check_resistor(kind, params, kit)

    # Magic's P+poly.1a check finds a 10 nm sliver in a fixed-width resistor of exactly the kit's
    # minimum length once it is read back from GDS, so the array starts one step above it
    if kind != "res_generic_po":
        floor = float(devices.kit_defaults(kind, kit)["lmin"]) + 2 * GRID * DBU
        if l < floor - 1e-9:
            raise ValueError(f"l = {l} um: a {kind} segment must be at least {floor:g} um long to pass Magic's DRC")
    return params


def contact_pads(layout, cell):
    """Top and bottom metal1 pads of a resistor drawn by Magic, as boxes in um."""
    index = layout.find_layer(68, 20)
    boxes = [] if index is None else [shape.bbox() for shape in cell.shapes(index).each()]
    if len(boxes) != 2:
        raise ValueError(f"{cell.name}: expected two metal1 contact pads, found {len(boxes)}")
    boxes.sort(key=lambda box: box.center().y)
    return {end: (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)
            for end, box in zip(("bottom", "top"), boxes)}


def track_rows(pads):
    """The two routing tracks over each end's pad: {(end, 'inner' or 'outer'): (y1, y2)}."""
    rows = {}
    for end, (_, y1, _, y2) in pads.items():
        width = GRID * int((y2 - y1 - TRACK_SPACE) / 2 / DBU / GRID) * DBU
        near, far = (y1, y2) if end == "top" else (y2, y1)
        step = width if end == "top" else -width
        rows[(end, "inner")] = tuple(sorted((near, near + step)))
        rows[(end, "outer")] = tuple(sorted((far, far - step)))
    return rows


def resistors(kind=KIND, l=7.1, w=None, segments=4, join="parallel", name=None, layout=None, kit=None,
              device_dir=devices.DEVICE_DIR):
    """Draw the array: 2 * segments unit resistors of length l in one ABBA row, a dummy at each end.

    Each half's segments are joined by metal in series or in parallel between its ports
    (A1 to A2, B1 to B2).  The dummies, the resistor bodies and the substrate ring are on VSS.
    """
    params = check(kind, l, w, segments, join, kit)
    order = segment_order(segments)
    name = name or devices.cell_name(f"resistors_{join}", {"kind": kind, **params, "segments": segments})
    layout = layout or new_layout()
    top = layout.create_cell(name)
    sketch = Sketch(layout, top)

    gds = devices.generate(kind, device_dir, kit, guard=0, **params)
    unit = import_cell(layout, gds)
    pads = contact_pads(layout, unit)
    pitch = unit.bbox().width() * DBU + SEGMENT_SPACE.get(kind, 0.0)

    # the row: a dummy, the ABBA order, a dummy
    xs = [index * pitch for index in range(len(order) + 2)]
    for x in xs:
        sketch.place(unit, x, 0)
    active = xs[1:-1]
    members = {half: [x for x, unit_half in zip(active, order) if unit_half == half] for half in "AB"}

    # implants of neighbouring segments sit closer than their spacing rule, so each band runs the whole row
    for layer in ("psdm", "npc"):
        index = layout.find_layer(*LAYERS[layer])
        for shape in ([] if index is None else unit.shapes(index).each()):
            band = shape.bbox()
            sketch.rect(layer, xs[0] + band.left * DBU, band.bottom * DBU, xs[-1] + band.right * DBU, band.top * DBU)

    # met2 tracks under met3 straps, over the contact pads; a via stack where a segment joins its track
    rows = track_rows(pads)
    pad_width = max(pads["top"][2] - pads["top"][0], VIA_WIDTH)
    reach = pad_width / 2

    def track(end, half, x1, x2, taps):
        y1, y2 = rows[(end, TRACKS[(end, half)])]
        sketch.rect("met2", x1 - reach, y1, x2 + reach, y2)
        sketch.rect("met3", x1 - reach, y1, x2 + reach, y2)
        for x in taps:
            sketch.via1(x - reach, y1, x + reach, y2)
            sketch.via2(x - reach, y1, x + reach, y2)
        return y1, y2

    ports = []
    if join == "parallel":
        # both halves' tracks span the whole row, so they have the same length; ports in the middle
        middle = (active[0] + active[-1]) / 2
        for half in "AB":
            for end, port in (("top", f"{half}1"), ("bottom", f"{half}2")):
                y1, y2 = track(end, half, active[0], active[-1], members[half])
                ports.append((port, middle - PIN_WIDTH / 2, y1, middle + PIN_WIDTH / 2, y2))
    else:
        # a chain through each half's segments, its links alternately below and above, both ends on top
        for half in "AB":
            chain = members[half]
            for link, (left, right) in enumerate(zip(chain, chain[1:])):
                track("bottom" if link % 2 == 0 else "top", half, left, right, (left, right))
            for port, x in ((f"{half}1", chain[0]), (f"{half}2", chain[-1])):
                y1, y2 = track("top", half, x, x, (x,))
                ports.append((port, x - reach, y1, x + reach, y2))

    inner = ring_around(sketch, RING_CLEARANCE, "VSS")

    # dummy pads to the ring sideways
    rx1, _, rx2, _ = inner
    for x, toward in ((xs[0], rx1), (xs[-1], rx2)):
        for x1, y1, x2, y2 in pads.values():
            sketch.rect("met1", toward, y1, x + (x2 if toward < x else x1), y2)

    for port in ports:
        sketch.pin("met3", *port)

    return Primitive(top, PORTS, {"kind": kind, "l": l, "w": w, "segments": segments, "join": join})
