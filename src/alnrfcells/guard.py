"""Guard-ring cells: a substrate or n-well tap ring around a small test device."""

import klayout.db as db

from . import devices
from .layout import DBU, RULES, Primitive, Sketch, import_cell, new_layout, snap, to_dbu
from .rings import KINDS, LATCHUP_REACH, RING_WIDTH, tap_ring

# the device inside is only there because LVS needs one; its body is the ring's net
TEST_DEVICES = {
    "p": {"device": "nfet_01v8_lvt", "w": 1.0, "l": 0.15},
    "n": {"device": "pfet_01v8_lvt", "w": 1.0, "l": 0.35},
}
# the test device's extent as the kit's generator draws it, implants and well included
DEVICE_EXTENT = {"p": (0.98, 1.92), "n": (1.29, 2.01)}
CLEARANCE = 0.5
ROW_PITCH = RULES["licon"] + RULES["licon.space"]
PAD_GROWTH = 0.17


def ports(kind):
    return ("D", "G", "S", KINDS[kind]["net"])


def ring_width(rows):
    """Width of a ring band that carries rows of licon side by side."""
    return snap(RING_WIDTH + (rows - 1) * ROW_PITCH)


def least_inner(kind):
    """The smallest inner box that holds the test device with the clearance on every side."""
    x, y = DEVICE_EXTENT[kind]
    return snap(x + 2 * CLEARANCE), snap(y + 2 * CLEARANCE)


def check(kind, inner_width, inner_height, rows):
    if kind not in KINDS:
        raise ValueError(f"ring kind {kind!r} is not one of {', '.join(KINDS)}")
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise ValueError(f"rows = {rows!r}: a ring needs a whole number of contact rows, at least 1")
    least = least_inner(kind)
    for key, value, low in (("inner_width", inner_width, least[0]), ("inner_height", inner_height, least[1])):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{key} = {value!r} is not a size in um")
        if value < low - 1e-9:
            raise ValueError(f"{key} = {value} um: the {kind} ring needs at least {low:g} um to hold its "
                             f"{TEST_DEVICES[kind]['device']} with {CLEARANCE:g} um on each side")
        if abs(value / DBU - to_dbu(value)) > 1e-6:
            raise ValueError(f"{key} = {value} um is off the 5 nm grid")

    # the test device sits at the centre, so one side must bring the ring within reach of it
    if min(inner_width, inner_height) > 2 * LATCHUP_REACH + 1e-9:
        raise ValueError(f"an inner box of {inner_width:g} x {inner_height:g} um leaves the test device over "
                         f"{LATCHUP_REACH:g} um from the ring in both x and y, which the latch-up rules LU.2 and LU.3 "
                         f"refuse; one side must be at most {2 * LATCHUP_REACH:g} um")


def guard_ring(kind="p", inner_width=4.0, inner_height=4.0, rows=1, name=None, layout=None, kit=None,
               device_dir=devices.DEVICE_DIR):
    """Draw a tap ring of kind "p" or "n" whose tap encloses an inner box of the given size (um).

    The inner box runs from (0, 0) to (inner_width, inner_height), and a ring band
    of rows licon rows surrounds it.  The p ring is a p-tap on VSS around an
    nfet_01v8_lvt, the n ring an n-tap on VDD in an n-well over the whole, around
    a pfet_01v8_lvt.  The device's drain, gate and source are the ports D, G and S.
    """
    check(kind, inner_width, inner_height, rows)
    test = TEST_DEVICES[kind]
    net = KINDS[kind]["net"]
    width = ring_width(rows)

    name = name or f"ring_{kind}_{devices.cell_name('inner', {'w': inner_width, 'h': inner_height, 'rows': rows})}"
    layout = layout or new_layout()
    top = layout.create_cell(name)
    sketch = Sketch(layout, top)

    gds = devices.generate(test["device"], device_dir, kit, w=test["w"], l=test["l"], nf=1, guard=0)
    cell = import_cell(layout, gds)
    box = cell.dbbox()
    if (round(box.width(), 3), round(box.height(), 3)) != DEVICE_EXTENT[kind]:
        raise ValueError(f"{cell.name} is {box.width():g} x {box.height():g} um, "
                         f"not the {DEVICE_EXTENT[kind][0]:g} x {DEVICE_EXTENT[kind][1]:g} um taken for its ring")
    x = snap(inner_width / 2 - box.center().x)
    y = snap(inner_height / 2 - box.center().y)
    sketch.place(cell, x, y)

    inner = (0.0, 0.0, snap(inner_width), snap(inner_height))
    tap_ring(sketch, inner, kind, net, width)

    # the generator's gate pads are under met1's minimum area, so each grows away from the channel
    metal = sorted((shape.dbbox() for shape in cell.shapes(sketch.layer("met1")).each()),
                   key=lambda b: (b.height() < b.width() * 2, b.left))
    source, drain, *pads = metal
    middle = box.center().y
    grown = []
    for pad in pads:
        if pad.center().y > middle:
            pad = db.DBox(pad.left, pad.bottom, pad.right, pad.top + PAD_GROWTH)
        else:
            pad = db.DBox(pad.left, pad.bottom - PAD_GROWTH, pad.right, pad.top)
        sketch.rect("met1", x + pad.left, y + pad.bottom, x + pad.right, y + pad.top)
        grown.append(pad)
    gate = max(grown, key=lambda b: b.top)

    # ports on the device's metal1: source strip, drain strip, upper gate pad
    for label, b in (("S", source), ("D", drain), ("G", gate)):
        sketch.pin("met1", label, x + b.left, y + b.bottom, x + b.right, y + b.top)

    params = {"kind": kind, "inner_width": inner_width, "inner_height": inner_height, "rows": rows,
              "ring_width": width, "inner": inner, **test}
    return Primitive(top, ports(kind), params)
