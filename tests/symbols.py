import re
from pathlib import Path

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
