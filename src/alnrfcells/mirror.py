"""Current mirror: a diode and outputs of whole-unit ratios in one common-centroid row."""

from . import devices
from .layout import (GATE_ROW, GATE_TRACK, SPINE_END, SPINE_OFFSET, SPINE_WIDTH, TRACK_OVERHANG, Primitive,
                     Sketch, channel_tracks, finger_geometry, import_cell, new_layout, snap)
from .rings import ring_around

DEVICES = ("nfet_01v8", "nfet_01v8_lvt")
SWITCH_DEVICE = "nfet_01v8_lvt"
RING_CLEARANCE = 0.5
PLATE_SPACE = 0.14
# met1 wider than 3 um needs 0.28 um to its neighbours (m1.3ab), which a long l makes of a dummy plate
WIDE_METAL = 3.0
WIDE_PLATE_SPACE = 0.28
VIA2_HALF = 0.185
JOG_WIDTH = 0.3
# a track that lands a via2 needs 0.045 um of met2 beyond the 0.2 um cut on each side
VIA2_TRACK = 0.29
TRACK_END = 0.25


def unit_counts(diode, ratios):
    """Units of the diode and of each output; every ratio must come to whole units."""
    if int(diode) != diode or diode < 1:
        raise ValueError(f"diode = {diode}: the diode needs a whole number of units, at least 1")
    if not ratios:
        raise ValueError("a mirror needs at least one output")
    counts = [int(diode)]
    for k, ratio in enumerate(ratios, 1):
        exact = ratio * diode
        count = round(exact)
        if count < 1 or abs(exact - count) > 1e-9:
            raise ValueError(f"ratio {ratio} of OUT{k} with {diode} diode units gives {exact:g} units, "
                             "not a whole number")
        counts.append(count)
    return counts


def unit_order(counts):
    """Device of each unit along the row, diode 0 and output k, as a palindrome.

    A device with an odd count takes the centre unit, so only one may have one.
    The left half is filled from the end inwards by earliest deadline (ties to
    the lower index), which spreads every device evenly, and mirrored.
    """
    odd = [device for device, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise ValueError(f"unit counts {counts}: more than one is odd, so no one-row order "
                         "gives every device the row's centroid")
    halves = [count // 2 for count in counts]
    placed = [0] * len(counts)
    half = []
    for _ in range(sum(halves)):
        device = min((d for d, count in enumerate(halves) if placed[d] < count),
                     key=lambda d: ((placed[d] + 0.5) / halves[d], d))
        placed[device] += 1
        half.append(device)
    return half + odd + half[::-1]


def switch_params(switch):
    if not isinstance(switch, dict) or not {"w", "l"} <= set(switch) or set(switch) - {"w", "l", "nf", "device"}:
        raise ValueError(f"switch = {switch!r}: give a dict of w, l and optionally nf and device")
    params = {"device": SWITCH_DEVICE, "nf": 1, **switch}
    if params["device"] not in DEVICES:
        raise ValueError(f"switch device {params['device']} is not one of {', '.join(DEVICES)}")
    return params


def mirror(w=2.0, l=0.5, diode=2, ratios=(1, 1), device="nfet_01v8_lvt", switch=None, name=None, layout=None,
           kit=None, device_dir=devices.DEVICE_DIR):
    """Draw the mirror: diode units and ratio * diode units for each output, in one diffusion.

    A unit is two fingers of width w and length l around one drain strip.  The
    gates are the line IN, the sources VSS.  Without a switch the diode's
    drain is IN; with one, an always-on nfet (gate VDD) joins IN to the
    diode's drain.  A dummy finger closes each end and a substrate ring
    encloses the whole.
    """
    if device not in DEVICES:
        raise ValueError(f"device {device} is not one of {', '.join(DEVICES)}")
    counts = unit_counts(diode, ratios)
    order = unit_order(counts)
    outputs = [f"OUT{k}" for k in range(1, len(counts))]
    drains = ["DD" if switch else "IN"] + outputs
    track, rows = channel_tracks(w, [drains[0], "VSS"] + outputs, VIA2_TRACK)
    fingers = 2 * len(order) + 2
    devices.check_mosfet(device, {"w": w, "l": l, "nf": fingers}, kit)
    if switch:
        switch = switch_params(switch)
        channel_tracks(switch["w"], ["DD", "IN"], VIA2_TRACK)
        devices.check_mosfet(switch["device"], {key: switch[key] for key in ("w", "l", "nf")}, kit)

    ratio_names = "_".join(f"{count}" for count in counts[1:])
    name = name or devices.cell_name(f"mirror_{device}", {"w": w, "l": l}) + f"_u{counts[0]}_{ratio_names}" + (
        "_switch" if switch else "")
    layout = layout or new_layout()
    top = layout.create_cell(name)
    sketch = Sketch(layout, top)

    # the row: one device of every unit and both dummies
    gds = devices.generate(device, device_dir, kit, w=w, l=l, nf=fingers, guard=0)
    row = import_cell(layout, gds)
    geo = finger_geometry(layout, row, w)
    x0 = snap(-geo["diff"][0])
    sketch.place(row, x0, 0)
    strips = [x0 + x for x in geo["strips"]]
    centres = [x0 + x for x in geo["fingers"]]
    row_right = x0 + geo["diff"][1]
    strip_nets = ["dummy", "VSS"]
    for unit in order:
        strip_nets += [drains[unit], "VSS"]
    strip_nets.append("dummy")

    # drains and sources to their met2 tracks; every source also up to the met3 plate
    for x, net in zip(strips, strip_nets):
        sketch.strip_tap(x, rows["VSS" if net == "dummy" else net], track)
        if net == "VSS":
            y = rows["VSS"]
            sketch.via2(x - VIA2_HALF, y - track / 2, x + VIA2_HALF, y + track / 2)
    spine = -SPINE_OFFSET
    jog = spine + SPINE_OFFSET / 2
    starts = {drains[0]: (jog - JOG_WIDTH / 2) if switch else spine - SPINE_WIDTH / 2}
    track_right = row_right + TRACK_OVERHANG
    for net, y in rows.items():
        end = strips[-1] + TRACK_END if net in ("VSS", drains[0]) else track_right
        sketch.rect("met2", starts.get(net, strips[0] - TRACK_END), y - track / 2, end, y + track / 2)
    band = (min(rows.values()) - track / 2, max(rows.values()) + track / 2)
    sketch.rect("met3", strips[1] - VIA2_HALF, band[0], strips[-2] + VIA2_HALF, band[1])

    # gate line above and below the row, joined at the IN spine on the left
    gate_rows = {"top": geo["pad_top"] + GATE_ROW, "bottom": geo["pad_bottom"] - GATE_ROW}
    for y in gate_rows.values():
        sketch.rect("met2", spine - SPINE_WIDTH / 2, y - GATE_TRACK / 2, row_right, y + GATE_TRACK / 2)
    for finger, x in enumerate(centres[1:-1], 1):
        for side in geo["sides"].get(finger, ()):
            sketch.gate_stub(x, side, geo["pad_" + side], gate_rows[side])
    spine_low = gate_rows["bottom"] - GATE_TRACK / 2 - SPINE_END
    spine_high = gate_rows["top"] + GATE_TRACK / 2 + SPINE_END
    sketch.rect("met3", spine - SPINE_WIDTH / 2, spine_low, spine + SPINE_WIDTH / 2, spine_high)
    for y in gate_rows.values():
        sketch.via2(spine - SPINE_WIDTH / 2, y - GATE_TRACK / 2, spine + SPINE_WIDTH / 2, y + GATE_TRACK / 2)
    if not switch:
        y = rows["IN"]
        sketch.via2(spine - SPINE_WIDTH / 2, y - track / 2, spine + SPINE_WIDTH / 2, y + track / 2)
    else:
        vdd_spine = replica_switch(sketch, switch, spine, jog, rows["DD"], track, kit, device_dir)

    # dummies: gate and outer strip under a met1 plate that runs to the ring, clear of the first source tap
    space = PLATE_SPACE if strips[1] - strips[0] - PLATE_SPACE <= WIDE_METAL + 1e-9 else WIDE_PLATE_SPACE
    plates = [(strips[0] - 0.13, strips[1] - 0.13 - space), (strips[-2] + 0.13 + space, strips[-1] + 0.13)]
    for x1, x2 in plates:
        sketch.rect("met1", x1, geo["pad_bottom"], x2, geo["pad_top"])

    rx1, ry1, rx2, ry2 = ring_around(sketch, RING_CLEARANCE, "VSS", pin=False)
    for x1, x2 in plates:
        sketch.rect("met1", x1, ry1, x2, ry2)

    # ports: IN and VDD on their spines, outputs at the right, VSS at the centre of the source plate
    sketch.pin("met3", "IN", spine - SPINE_WIDTH / 2, -0.5, spine + SPINE_WIDTH / 2, 0.5)
    for net in outputs:
        y = rows[net]
        sketch.pin("met2", net, track_right - 0.5, y - track / 2, track_right, y + track / 2)
    middle = (strips[0] + strips[-1]) / 2
    y = rows["VSS"]
    sketch.pin("met3", "VSS", middle - 0.5, y - track / 2, middle + 0.5, y + track / 2)
    if switch:
        sketch.pin("met3", "VDD", vdd_spine - SPINE_WIDTH / 2, -0.5, vdd_spine + SPINE_WIDTH / 2, 0.5)

    ports = ("IN", *outputs, *(("VDD",) if switch else ()), "VSS")
    params = {"w": w, "l": l, "diode": diode, "ratios": tuple(ratios), "device": device, "switch": switch,
              "units": counts, "order": order}
    return Primitive(top, ports, params)


def replica_switch(sketch, switch, spine, jog, row_drain, row_track, kit, device_dir):
    """The always-on switch left of the IN spine, from IN to the diode's drain DD.

    Its IN track ends on the spine and its DD track passes under the spine to
    a jog onto the row's DD track.  Returns the x of its VDD spine.
    """
    track, rows = channel_tracks(switch["w"], ["DD", "IN"], VIA2_TRACK)
    gds = devices.generate(switch["device"], device_dir, kit, w=switch["w"], l=switch["l"], nf=switch["nf"], guard=0)
    cell = import_cell(sketch.layout, gds)
    geo = finger_geometry(sketch.layout, cell, switch["w"])
    x0 = snap(spine - SPINE_OFFSET - geo["diff"][1])
    sketch.place(cell, x0, 0)
    strips = [x0 + x for x in geo["strips"]]
    for index, x in enumerate(strips):
        sketch.strip_tap(x, rows["IN" if index % 2 else "DD"], track)

    y = rows["DD"]
    sketch.rect("met2", strips[0] - TRACK_END, y - track / 2, jog + JOG_WIDTH / 2, y + track / 2)
    low = min(y - track / 2, row_drain - row_track / 2)
    high = max(y + track / 2, row_drain + row_track / 2)
    sketch.rect("met2", jog - JOG_WIDTH / 2, low, jog + JOG_WIDTH / 2, high)
    y = rows["IN"]
    sketch.rect("met2", strips[0] - TRACK_END, y - track / 2, spine + SPINE_WIDTH / 2, y + track / 2)
    sketch.via2(spine - SPINE_WIDTH / 2, y - track / 2, spine + SPINE_WIDTH / 2, y + track / 2)

    # gate to VDD tracks above and below, joined by a spine on the far side
    vdd_spine = x0 + geo["diff"][0] - SPINE_OFFSET
    gate_rows = {"top": geo["pad_top"] + GATE_ROW, "bottom": geo["pad_bottom"] - GATE_ROW}
    for y in gate_rows.values():
        sketch.rect("met2", vdd_spine - SPINE_WIDTH / 2, y - GATE_TRACK / 2, x0 + geo["diff"][1], y + GATE_TRACK / 2)
    for finger, x in enumerate(geo["fingers"]):
        for side in geo["sides"].get(finger, ()):
            sketch.gate_stub(x0 + x, side, geo["pad_" + side], gate_rows[side])
    low = gate_rows["bottom"] - GATE_TRACK / 2 - SPINE_END
    high = gate_rows["top"] + GATE_TRACK / 2 + SPINE_END
    sketch.rect("met3", vdd_spine - SPINE_WIDTH / 2, low, vdd_spine + SPINE_WIDTH / 2, high)
    for y in gate_rows.values():
        sketch.via2(vdd_spine - SPINE_WIDTH / 2, y - GATE_TRACK / 2, vdd_spine + SPINE_WIDTH / 2, y + GATE_TRACK / 2)
    return vdd_spine
