import re
from pathlib import Path

import klayout.db as db
import pytest

from alnrfcells import cells
from alnrfcells.pair import pair

SYMBOLS = Path(__file__).resolve().parents[1] / "xschem" / "primitives"
PIN_LAYERS = {(68, 16), (69, 16), (70, 16)}


def symbol(name):
    """Template parameters and pin names of a cell's xschem symbol."""
    text = (SYMBOLS / f"{name}.sym").read_text()
    template = re.search(r'template="([^"]*)"', text).group(1)
    params = dict(item.split("=", 1) for item in template.split())
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=", text, re.M)
    return params, pins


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


@pytest.mark.parametrize("split", [False, True])
@pytest.mark.parametrize("nf", [0, 2, 6])
def test_finger_count_must_fill_abba_units(kit, tmp_path, nf, split):
    with pytest.raises(ValueError, match=rf"nf = {nf}\b"):
        pair(nf=nf, split=split, kit=kit, device_dir=tmp_path)
    assert not any(tmp_path.iterdir())


# three met2 tracks need w >= 1.38 um, four (split sources) need w >= 1.84 um
@pytest.mark.parametrize("split, w", [(False, 1.3), (True, 1.8)])
def test_narrow_width_is_refused(kit, tmp_path, split, w):
    with pytest.raises(ValueError, match="too narrow"):
        pair(w=w, nf=4, split=split, kit=kit, device_dir=tmp_path)


def test_rebuild_gives_same_bytes(kit, tmp_path):
    builds = [
        cells.build("pair_split_s", tmp_path / run / "gds", tmp_path / run / "devices", kit)
        for run in ("first", "second")
    ]
    assert builds[0].read_bytes() == builds[1].read_bytes()


@pytest.mark.parametrize("name", sorted(name for name, (function, _) in cells.SIZES.items() if function is pair))
def test_cell_matches_symbol(kit, tmp_path, name):
    params, pins = symbol(name)
    sizes = cells.SIZES[name][1]
    assert float(params["w"]) == pytest.approx(sizes["w"])
    assert float(params["l"]) == pytest.approx(sizes["l"])
    assert int(params["fingers"]) == sizes["nf"]

    gds = cells.build(name, tmp_path / "gds", tmp_path / "devices", kit)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == name

    # one label per port, on a pin shape of a metal pin layer
    found = labels(layout, top)
    assert sorted(text for text, _, _ in found) == sorted(pins)
    pin_boxes = {}
    for text, layer, under in found:
        assert layer in PIN_LAYERS, f"{text} is on {layer}"
        assert under, f"{text} has no pin shape under it"
        pin_boxes[text] = under[0]
    if "S1" in pins:
        assert not pin_boxes["S1"].touches(pin_boxes["S2"])

    # dummy fingers: every channel that belongs to neither device
    poly = db.Region(top.begin_shapes_rec(layout.layer(66, 20)))
    diff = db.Region(top.begin_shapes_rec(layout.layer(65, 20)))
    channels = (poly & diff).merged().count()
    assert channels - 2 * sizes["nf"] == int(params["dummies"])
