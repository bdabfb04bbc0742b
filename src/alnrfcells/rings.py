"""Guard rings: tap diffusion with contacts, li1 and metal1, closed around a box."""

import klayout.db as db

from .layout import RULES, snap, to_dbu

RING_WIDTH = 0.29
CORNER_KEEPOUT = 0.2
TAP_END = 0.12

# Magic's latch-up rules (LU.2, LU.3) count a diffusion as tapped within 14.915 um of a tap
# contact, and the ring's innermost contacts stand 0.06 um outside its inner box
LATCHUP_REACH = 14.85

# the tap's implant, and for an n-tap ring the n-well that it ties
KINDS = {"p": {"implant": "psdm", "net": "VSS"}, "n": {"implant": "nsdm", "net": "VDD"}}


def ring_sides(inner, width=RING_WIDTH):
    """The four bands of a ring around an inner box: bottom, top, left, right."""
    x1, y1, x2, y2 = inner
    return [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]


def tap_ring(sketch, inner, kind="p", net=None, width=RING_WIDTH, pin=True):
    """Draw a tap ring whose tap's inner edge is the box inner (um).

    kind "p" is a p-tap in the substrate, "n" an n-tap with an n-well that
    covers the ring and all it encloses.  Returns the ring's outer box: the
    implant's, or the n-well's where it reaches further.
    """
    if kind not in KINDS:
        raise ValueError(f"ring kind {kind!r} is not one of {', '.join(KINDS)}")
    net = net or KINDS[kind]["net"]
    x1, y1, x2, y2 = (snap(v) for v in inner)
    if x2 - x1 < 1.0 or y2 - y1 < 1.0:
        raise ValueError(f"ring inner box {inner} is too small")
    bands = ring_sides((x1, y1, x2, y2), width)
    for index, (bx1, by1, bx2, by2) in enumerate(bands):
        vertical = index >= 2
        for layer in ("tap", "li", "met1"):
            sketch.rect(layer, bx1, by1, bx2, by2)
        keep = CORNER_KEEPOUT if vertical else TAP_END
        # across the band the mcon rows keep met1's enclosure, which five to seven rows of licon leave short
        edge = RULES["met1.mcon"]
        if vertical:
            sketch.cuts("licon", bx1, by1 + keep, bx2, by2 - keep, RULES["licon"], RULES["licon.space"])
            sketch.cuts("mcon", bx1 + edge, by1 + keep, bx2 - edge, by2 - keep, RULES["mcon"], RULES["mcon.space"])
        else:
            sketch.cuts("licon", bx1 + keep, by1, bx2 - keep, by2, RULES["licon"], RULES["licon.space"])
            sketch.cuts("mcon", bx1 + keep, by1 + edge, bx2 - keep, by2 - edge, RULES["mcon"], RULES["mcon.space"])
    grow = RULES["psdm.tap"]
    for bx1, by1, bx2, by2 in bands:
        sketch.rect(KINDS[kind]["implant"], bx1 - grow, by1 - grow, bx2 + grow, by2 + grow)
    if kind == "n":
        grow = max(grow, RULES["nwell.tap"])
        sketch.rect("nwell", x1 - width - grow, y1 - width - grow, x2 + width + grow, y2 + width + grow)
    if pin:
        bx1, by1, bx2, by2 = bands[0]
        middle = (bx1 + bx2) / 2
        sketch.pin("met1", net, middle - 0.5, by1, middle + 0.5, by2)
    return (x1 - width - grow, y1 - width - grow, x2 + width + grow, y2 + width + grow)


def substrate_ring(sketch, inner, net="VSS", width=RING_WIDTH, pin=True):
    """A p-tap ring on net around the box inner; see tap_ring."""
    return tap_ring(sketch, inner, "p", net, width, pin)


def well_ring(sketch, inner, net="VDD", width=RING_WIDTH, pin=True):
    """An n-tap ring on net, in an n-well over the ring and the box inner; see tap_ring."""
    return tap_ring(sketch, inner, "n", net, width, pin)


def beyond_reach(inner):
    """The part of an inner box that lies beyond the ring's latch-up reach in x and in y, or None."""
    x1, y1, x2, y2 = inner
    box = (x1 + LATCHUP_REACH, y1 + LATCHUP_REACH, x2 - LATCHUP_REACH, y2 - LATCHUP_REACH)
    return box if box[0] < box[2] and box[1] < box[3] else None


def ring_around(sketch, clearance=0.5, net=None, pin=True, kind="p"):
    """Draw a tap ring of kind "p" or "n" around everything the cell holds so far.

    Returns the inner box of the ring's tap, where routing to the ring can end.  Contents
    with a diffusion that the ring cannot reach under the latch-up rules are refused.
    """
    x1, y1, x2, y2 = sketch.bbox()
    inner = tuple(snap(v) for v in (x1 - clearance, y1 - clearance, x2 + clearance, y2 + clearance))
    far = beyond_reach(inner)
    if far:
        diffusion = db.Region(sketch.cell.begin_shapes_rec(sketch.layer("diff")))
        if not (diffusion & db.Region(db.Box(*(to_dbu(v) for v in far)))).is_empty():
            raise ValueError(f"contents of {x2 - x1:g} x {y2 - y1:g} um hold diffusion over {LATCHUP_REACH:g} um "
                             "from the ring in both x and y, which the latch-up rules LU.2 and LU.3 refuse")
    tap_ring(sketch, inner, kind, net, pin=pin)
    return inner
