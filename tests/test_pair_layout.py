import klayout.db as db
import pytest
from symbols import port_pins, read_top, symbol

from alnrfcells import cells
from alnrfcells.pair import pair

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
    layout, top = read_top(gds, name)
    pin_boxes = port_pins(layout, top, pins)
    if "S1" in pins:
        assert not pin_boxes["S1"].touches(pin_boxes["S2"])

    # dummy fingers: every channel that belongs to neither device
    poly = db.Region(top.begin_shapes_rec(layout.layer(66, 20)))
    diff = db.Region(top.begin_shapes_rec(layout.layer(65, 20)))
    channels = (poly & diff).merged().count()
    assert channels - 2 * sizes["nf"] == int(params["dummies"])
