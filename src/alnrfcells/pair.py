"""Interdigitated nfet pair with dummies, common-source or split-source."""

from dataclasses import dataclass

from . import devices
from .layout import (GATE_ROW, GATE_TRACK, GATE_TRACK_SPACE, SPINE_END, SPINE_OFFSET, SPINE_WIDTH,
                     TRACK_OVERHANG, Primitive, Sketch, abba, channel_tracks, finger_geometry, import_cell,
                     new_layout, snap)
from .rings import ring_around

DEVICE = "nfet_01v8_lvt"
PORTS = {
    "common": ("D1", "D2", "G1", "G2", "S", "VSS"),
    "split": ("D1", "D2", "G1", "G2", "S1", "S2", "VSS"),
}

DIFF_SPACE = 0.27
RING_CLEARANCE = 0.5


@dataclass
class Island:
    """One diffusion of the row: its place, finger gates and strip nets."""
    x: float
    fingers: list
    strips: list


def unit_order(nf):
    """Two-finger units of A and B in common-centroid order (ABBA ...)."""
    if nf < 4 or nf % 4:
        raise ValueError(f"nf = {nf}: a device needs a multiple of 4 fingers for an ABBA row")
    return abba(nf // 2)


def pair(w=2.0, l=0.15, nf=4, split=False, name=None, layout=None, kit=None, device_dir=devices.DEVICE_DIR):
    """Draw the pair: nf fingers of width w for each device, in one ABBA row.

    The common-source form shares one diffusion; the split form breaks the
    diffusion wherever an A unit meets a B unit and puts a dummy in the gap,
    so the sources S1 and S2 stay apart.  A dummy finger closes each end and
    a substrate ring encloses the whole.
    """
    order = unit_order(nf)
    devices.check_mosfet(DEVICE, {"w": w, "l": l, "nf": nf}, kit)
    form = "split" if split else "common"
    names = ["D1", "S", "D2"] if not split else ["D1", "S1", "S2", "D2"]
    track, rows = channel_tracks(w, names)
    name = name or devices.cell_name(f"pair_{form}", {"w": w, "l": l, "nf": nf})
    layout = layout or new_layout()
    top = layout.create_cell(name)
    sketch = Sketch(layout, top)

    def device(fingers):
        gds = devices.generate(DEVICE, device_dir, kit, w=w, l=l, nf=fingers, guard=0)
        cell = import_cell(layout, gds)
        return cell, finger_geometry(layout, cell, w)

    # islands of the row: runs of one device, or the whole row when sources are shared
    if split:
        runs = []
        for unit in order:
            if runs and runs[-1][0] == unit:
                runs[-1][1] += 1
            else:
                runs.append([unit, 1])
        groups = [("dummy", 0)]
        for position, (unit, count) in enumerate(runs):
            if position:
                groups.append(("dummy", 0))
            groups.append((unit, count))
        groups.append(("dummy", 0))
    else:
        groups = [("dummy", 0), ("row", len(order)), ("dummy", 0)]

    islands = []
    cursor = None
    for kind, count in groups:
        if kind == "dummy":
            cell, geo = device(1)
            strip_nets = ["VSS", "VSS"]
            finger_nets = ["VSS"]
        else:
            units = order if kind == "row" else [kind] * count
            cell, geo = device(2 * len(units))
            strip_nets, finger_nets = [], []
            for unit in units:
                source = "S" if kind == "row" else ("S1" if unit == "A" else "S2")
                drain = "D1" if unit == "A" else "D2"
                gate = "G1" if unit == "A" else "G2"
                strip_nets += [source, drain]
                finger_nets += [gate, gate]
            strip_nets.append(strip_nets[0])
        left, right = geo["diff"]
        x = snap(-left) if cursor is None else snap(cursor + DIFF_SPACE - left)
        sketch.place(cell, x, 0)
        cursor = x + right
        islands.append((Island(x, finger_nets, strip_nets), geo))

    row_left = islands[0][1]["diff"][0] + islands[0][0].x
    row_right = cursor
    pad_top = max(geo["pad_top"] for _, geo in islands)
    pad_bottom = min(geo["pad_bottom"] for _, geo in islands)

    # one implant and one threshold layer over the whole row
    for layer in ("nsdm", "lvtn"):
        x1, y1, x2, y2 = sketch.bbox(layer)
        sketch.rect(layer, x1, y1, x2, y2)

    # source and drain tracks in met2 over the channel, mirrored about the row's axis
    half = w / 2
    spine = {"G1": row_left - SPINE_OFFSET, "G2": row_right + SPINE_OFFSET}
    track_left = spine["G1"] - TRACK_OVERHANG
    track_right = spine["G2"] + TRACK_OVERHANG

    for island, geo in islands:
        for strip, net in zip(geo["strips"], island.strips):
            if net == "VSS":
                continue
            sketch.strip_tap(island.x + strip, rows[net], track)
    for net, y in rows.items():
        sketch.rect("met2", track_left, y - track / 2, track_right, y + track / 2)

    # gate tracks: G1 inside above and outside below, G2 the other way round
    gate_rows = {
        ("top", "G1"): pad_top + GATE_ROW,
        ("top", "G2"): pad_top + GATE_ROW + GATE_TRACK + GATE_TRACK_SPACE,
        ("bottom", "G2"): pad_bottom - GATE_ROW,
        ("bottom", "G1"): pad_bottom - GATE_ROW - GATE_TRACK - GATE_TRACK_SPACE,
    }
    for y in gate_rows.values():
        sketch.rect("met2", track_left, y - GATE_TRACK / 2, track_right, y + GATE_TRACK / 2)
    for island, geo in islands:
        for finger, net in enumerate(island.fingers):
            if net == "VSS":
                continue
            x = island.x + geo["fingers"][finger]
            for side in geo["sides"].get(finger, ()):
                sketch.gate_stub(x, side, geo["pad_" + side], gate_rows[(side, net)])

    # met3 spines join the gate tracks above and below, G1 on the left, G2 on the right
    spine_low = gate_rows[("bottom", "G1")] - GATE_TRACK / 2 - SPINE_END
    spine_high = gate_rows[("top", "G2")] + GATE_TRACK / 2 + SPINE_END
    for net, x in spine.items():
        sketch.rect("met3", x - SPINE_WIDTH / 2, spine_low, x + SPINE_WIDTH / 2, spine_high)
        for side in ("top", "bottom"):
            y = gate_rows[(side, net)]
            sketch.via2(x - SPINE_WIDTH / 2, y - GATE_TRACK / 2, x + SPINE_WIDTH / 2, y + GATE_TRACK / 2)

    # dummies: gate, source and drain under one met1 plate
    plates = []
    for island, geo in islands:
        if island.fingers != ["VSS"]:
            continue
        x1 = island.x + geo["strips"][0] - 0.115
        x2 = island.x + geo["strips"][-1] + 0.115
        sketch.rect("met1", x1, geo["pad_bottom"], x2, geo["pad_top"])
        plates.append((x1, x2))

    inner_box = ring_around(sketch, RING_CLEARANCE, "VSS")

    # dummy plates to the ring: the end ones sideways, the inner ones up and down
    rx1, ry1, rx2, ry2 = inner_box
    for position, (x1, x2) in enumerate(plates):
        if position == 0:
            sketch.rect("met1", rx1, -half, x2, half)
        elif position == len(plates) - 1:
            sketch.rect("met1", x1, -half, rx2, half)
        else:
            sketch.rect("met1", x1, ry1, x2, ry2)

    # ports
    ports = PORTS[form]
    for net, y in rows.items():
        sketch.pin("met2", net, track_left, y - track / 2, track_left + 0.5, y + track / 2)
    for net, x in spine.items():
        sketch.pin("met3", net, x - SPINE_WIDTH / 2, -0.5, x + SPINE_WIDTH / 2, 0.5)

    return Primitive(top, ports, {"w": w, "l": l, "nf": nf, "split": split})

