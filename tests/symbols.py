import re
from pathlib import Path

import klayout.db as db

SYMBOLS = Path(__file__).resolve().parents[1] / "xschem" / "primitives"
PIN_LAYERS = {(68, 16), (69, 16), (70, 16)}


def symbol(name):
    """Template parameters and pin names of a cell's xschem symbol."""
    text = (SYMBOLS / f"{name}.sym").read_text()
    template = re.search(r'template="([^"]*)"', text).group(1)
    params = dict(item.split("=", 1) for item in template.split())
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=", text, re.M)
    return params, pins


def symbol_schematic(name):
    """The schematic that a cell's xschem symbol names, or None."""
    text = (SYMBOLS / f"{name}.sym").read_text()
    found = re.search(r"^schematic=(\S+)", text, re.M)
    return found.group(1) if found else None


def labels(layout, cell):
    """Every label of a cell (not its children) with its layer and the pin shape under it."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = list(cell.shapes(index).each())
        boxes = [shape.bbox() for shape in shapes if not shape.is_text()]
        for shape in shapes:
            if shape.is_text():
                point = shape.text.position()
                under = [box for box in boxes if box.contains(point)]
                found.append((shape.text_string, (info.layer, info.datatype), under))
    return found


def read_top(gds, name):
    """A written cell read back: (layout, top cell), the top cell named as the size."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == name
    return layout, top


def port_pins(layout, top, pins, layers=PIN_LAYERS):
    """One label for each port, on a pin shape of its layer; returns each port's pin box.

    layers is a set of pin layers for every port, or a function of the port's name.
    """
    found = labels(layout, top)
    assert sorted(text for text, _, _ in found) == sorted(pins)
    boxes = {}
    for text, layer, under in found:
        allowed = layers(text) if callable(layers) else layers
        assert layer in allowed, f"{text} is on {layer}"
        assert under, f"{text} has no pin shape under it"
        boxes[text] = under[0]
    return boxes
