"""Guard rings: tap diffusion with contacts, li1 and metal1, closed around a box."""

from .layout import RULES, snap

RING_WIDTH = 0.29
CORNER_KEEPOUT = 0.2
TAP_END = 0.12


def ring_sides(inner, width=RING_WIDTH):
    """The four bands of a ring around an inner box: bottom, top, left, right."""
    x1, y1, x2, y2 = inner
    return [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]


def substrate_ring(sketch, inner, net="VSS", width=RING_WIDTH, pin=True):
    """Draw a p-tap ring whose tap's inner edge is the box inner (um).

    Returns the outer box of the ring's implant.
    """
    x1, y1, x2, y2 = (snap(v) for v in inner)
    if x2 - x1 < 1.0 or y2 - y1 < 1.0:
        raise ValueError(f"ring inner box {inner} is too small")
    bands = ring_sides((x1, y1, x2, y2), width)
    for index, (bx1, by1, bx2, by2) in enumerate(bands):
        vertical = index >= 2
        for layer in ("tap", "li", "met1"):
            sketch.rect(layer, bx1, by1, bx2, by2)
        keep = CORNER_KEEPOUT if vertical else TAP_END
        if vertical:
            sketch.cuts("licon", bx1, by1 + keep, bx2, by2 - keep, RULES["licon"], RULES["licon.space"])
            sketch.cuts("mcon", bx1, by1 + keep, bx2, by2 - keep, RULES["mcon"], RULES["mcon.space"])
        else:
            sketch.cuts("licon", bx1 + keep, by1, bx2 - keep, by2, RULES["licon"], RULES["licon.space"])
            sketch.cuts("mcon", bx1 + keep, by1, bx2 - keep, by2, RULES["mcon"], RULES["mcon.space"])
    grow = RULES["psdm.tap"]
    for bx1, by1, bx2, by2 in bands:
        sketch.rect("psdm", bx1 - grow, by1 - grow, bx2 + grow, by2 + grow)
    if pin:
        bx1, by1, bx2, by2 = bands[0]
        middle = (bx1 + bx2) / 2
        sketch.pin("met1", net, middle - 0.5, by1, middle + 0.5, by2)
    return (x1 - width - grow, y1 - width - grow, x2 + width + grow, y2 + width + grow)


def ring_around(sketch, clearance=0.5, net="VSS", pin=True):
    """Draw a substrate ring around everything the cell holds so far.

    Returns the inner box of the ring's tap, where routing to the ring can end.
    """
    x1, y1, x2, y2 = sketch.bbox()
    inner = tuple(snap(v) for v in (x1 - clearance, y1 - clearance, x2 + clearance, y2 + clearance))
    substrate_ring(sketch, inner, net, pin=pin)
    return inner
