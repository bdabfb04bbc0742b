"""Switched-PMOS ladder: three pfet_01v8_lvt segments of increasing width between A and B."""

from . import devices
from .layout import GATE_TRACK, Primitive, Sketch, finger_geometry, import_cell, new_layout, snap
from .rings import ring_around

DEVICE = "pfet_01v8_lvt"
SEGMENTS = 3
LEAST_LENGTH = 0.35
PORTS = ("A", "B", "G1", "G2", "G3", "VDD")

DIFF_SPACE = 0.27
RING_CLEARANCE = 0.5
STRIP_PAD = 0.32
STRIP_HALF = 0.13
TRUNK = 0.4
TRUNK_GAP = 0.2
TRACK_SPACE = 0.2


def check(w, l, nf, kit=None):
    """Refuse a ladder before anything is drawn; returns the segments as (w, nf) pairs."""
    if len(w) != SEGMENTS or len(nf) != SEGMENTS:
        raise ValueError(f"w = {tuple(w)}, nf = {tuple(nf)}: a ladder has exactly {SEGMENTS} segments")
    if l < LEAST_LENGTH - 1e-9:
        raise ValueError(f"l = {l} um is under the ladder's least length of {LEAST_LENGTH} um")
    for fingers in nf:
        if isinstance(fingers, bool) or int(fingers) != fingers or fingers < 1 or fingers % 2 == 0:
            raise ValueError(f"nf = {fingers}: a segment needs an odd number of fingers, so A and B "
                             "take the same number of strips")

    widths = [width * fingers for width, fingers in zip(w, nf)]
    if any(narrow >= wide - 1e-9 for narrow, wide in zip(widths, widths[1:])):
        raise ValueError(f"segment widths {', '.join(f'{width:g}' for width in widths)} um must increase "
                         "strictly from G1 to G3")
    for width, fingers in zip(w, nf):
        devices.check_mosfet(DEVICE, {"w": width, "l": l, "nf": int(fingers)}, kit)
    return [(width, int(fingers)) for width, fingers in zip(w, nf)]


def ladder(w=(0.42, 0.45, 0.48), l=0.5, nf=(1, 1, 1), name=None, layout=None, kit=None,
           device_dir=devices.DEVICE_DIR):
    """Draw the ladder: segment k has nf[k] fingers of width w[k] and length l, its gate on Gk.

    The segments sit in one row, G1 the narrowest on the left.  Every segment
    runs from A to B, A taking the first strip of each.  A leaves upwards and B
    downwards to a met2 trunk above and below the row, and each gate reaches a
    met2 track above the A trunk and another below the B trunk, so the cell is
    the same for A and B under a half turn of each segment.  An n-tap ring on
    VDD encloses the row in one n-well.
    """
    segments = check(w, l, nf, kit)
    name = name or devices.cell_name("ladder", {"l": l}) + "".join(
        f"_w{width:g}x{fingers}".replace(".", "p") for width, fingers in segments)
    layout = layout or new_layout()
    top = layout.create_cell(name)
    sketch = Sketch(layout, top)

    # the row, G1 to G3 from the left
    placed = []
    cursor = None
    for width, fingers in segments:
        gds = devices.generate(DEVICE, device_dir, kit, w=width, l=l, nf=fingers, guard=0)
        cell = import_cell(layout, gds)
        geo = finger_geometry(layout, cell, width)
        left, right = geo["diff"]
        x = snap(-left) if cursor is None else snap(cursor + DIFF_SPACE - left)
        sketch.place(cell, x, 0)
        cursor = x + right
        placed.append((x, geo))

    # one implant and one threshold layer over the whole row
    for layer in ("psdm", "lvtn"):
        x1, y1, x2, y2 = sketch.bbox(layer)
        sketch.rect(layer, x1, y1, x2, y2)

    pad_top = max(geo["pad_top"] for _, geo in placed)
    pad_bottom = min(geo["pad_bottom"] for _, geo in placed)
    trunk = {"A": pad_top + TRUNK_GAP + TRUNK / 2, "B": pad_bottom - TRUNK_GAP - TRUNK / 2}
    gate_row = {"top": trunk["A"] + TRUNK / 2 + TRACK_SPACE + GATE_TRACK / 2,
                "bottom": trunk["B"] - TRUNK / 2 - TRACK_SPACE - GATE_TRACK / 2}
    first = placed[0][0] + placed[0][1]["strips"][0]
    last = placed[-1][0] + placed[-1][1]["strips"][-1]

    # strips: A up and B down to their trunks
    for x0, geo in placed:
        for index, strip in enumerate(geo["strips"]):
            x = x0 + strip
            net = "A" if index % 2 == 0 else "B"
            sketch.strip_tap(x, 0, STRIP_PAD)
            sketch.rect("met2", x - STRIP_HALF, 0, x + STRIP_HALF, trunk[net])
    for y in trunk.values():
        sketch.rect("met2", first - STRIP_HALF, y - TRUNK / 2, last + STRIP_HALF, y + TRUNK / 2)

    # gates: every finger's pads to the segment's own tracks, past the trunks
    gate_tracks = []
    for x0, geo in placed:
        x1, x2 = x0 + geo["strips"][0], x0 + geo["strips"][-1]
        for y in gate_row.values():
            sketch.rect("met2", x1, y - GATE_TRACK / 2, x2, y + GATE_TRACK / 2)
        for finger, x in enumerate(geo["fingers"]):
            # sorted, because the order of a set of strings changes with the interpreter's hash seed
            for side in geo["sides"].get(finger, ()):
                sketch.gate_stub(x0 + x, side, geo["pad_" + side], gate_row[side])
        gate_tracks.append((x1, x2))

    ring_around(sketch, RING_CLEARANCE, "VDD", kind="n")

    # ports: A and B at the middle of their trunks, each gate on its upper track
    middle = snap((first + last) / 2)
    for net, y in trunk.items():
        sketch.pin("met2", net, middle - 0.5, y - TRUNK / 2, middle + 0.5, y + TRUNK / 2)
    y = gate_row["top"]
    for k, (x1, x2) in enumerate(gate_tracks, 1):
        sketch.pin("met2", f"G{k}", x1, y - GATE_TRACK / 2, x2, y + GATE_TRACK / 2)

    widths = tuple(width for width, _ in segments)
    fingers = tuple(count for _, count in segments)
    return Primitive(top, PORTS, {"w": widths, "l": l, "nf": fingers})
