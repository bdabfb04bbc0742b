import klayout.db as db
import pytest
from symbols import labels, port_pins, read_top, symbol, symbol_schematic

from alnrfcells import cells
from alnrfcells.devices import DeviceError
from alnrfcells.layout import new_layout, write_gds
from alnrfcells.resistors import resistors, segment_order

NAMES = ["resistors_s", "resistors_m", "resistors_l"]


def segments_drawn(layout, top):
    """Resistor bodies in the whole hierarchy, counted by the poly resistor marker."""
    return db.Region(top.begin_shapes_rec(layout.layer(66, 13))).merged().count()


@pytest.mark.parametrize(
    "change, error, message",
    [
        ({"l": 0.495}, DeviceError, r"l = 0\.495 um is under the kit's minimum"),
        ({"l": 0.5}, ValueError, r"l = 0\.5 um: a res_xhigh_po_0p35 segment must be at least 0\.51 um"),
        ({"kind": "res_high_po_2p85", "l": 0.5}, ValueError, r"must be at least 0\.51 um"),
        ({"l": 0.515}, DeviceError, r"l = 0\.515 um is not a multiple of 10 nm"),
        ({"kind": "res_generic_po", "w": 0.335, "l": 1.65}, DeviceError, r"w = 0\.335 um is not a multiple of 10 nm"),
        ({"kind": "res_nokind_po"}, ValueError, "unknown resistor type 'res_nokind_po'"),
        ({"w": 0.35}, DeviceError, "the width is fixed by the type"),
        ({"kind": "res_generic_po"}, DeviceError, "w is required"),
        ({"segments": 0}, ValueError, r"segments = 0\b"),
        ({"segments": 1}, ValueError, r"segments = 1\b"),
        ({"segments": 3}, ValueError, r"segments = 3\b"),
        ({"segments": 2.0}, ValueError, r"segments = 2\.0\b"),
        ({"join": "star"}, ValueError, "unknown join 'star'"),
    ],
)
def test_illegal_parameter_is_refused(kit, tmp_path, magic_forbidden, change, error, message):
    params = {"kind": "res_xhigh_po_0p35", "l": 0.51, "segments": 2, "join": "parallel", **change}
    with pytest.raises(error, match=message):
        resistors(**params, kit=kit, device_dir=tmp_path)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("join", ["series", "parallel"])
def test_minimum_length_is_drawn(kit, tmp_path, join):
    layout = new_layout()
    primitive = resistors(l=0.51, segments=2, join=join, layout=layout, kit=kit, device_dir=tmp_path / "devices")
    gds = write_gds(layout, primitive.cell, tmp_path / "array.gds")

    drawn = db.Layout()
    drawn.read(str(gds))
    top = drawn.top_cell()
    assert segments_drawn(drawn, top) == 6
    bodies = db.Region(top.begin_shapes_rec(drawn.layer(66, 13))).merged()
    assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in bodies.each())} == {(350, 510)}
    assert sorted(text for text, _, _ in labels(drawn, top)) == sorted(primitive.ports)


@pytest.mark.parametrize("segments, order", [(2, "ABBA"), (4, "ABBAABBA"), (6, "ABBAABBAABBA")])
def test_halves_share_one_centroid(segments, order):
    units = segment_order(segments)
    assert "".join(units) == order
    centroids = [sum(i for i, unit in enumerate(units) if unit == half) / segments for half in "AB"]
    assert centroids[0] == centroids[1]


@pytest.mark.parametrize("name", ["resistors_s", "resistors_l"])
def test_rebuild_gives_same_bytes(kit, tmp_path, name):
    builds = [
        cells.build(name, tmp_path / run / "gds", tmp_path / run / "devices", kit)
        for run in ("first", "second")
    ]
    assert builds[0].read_bytes() == builds[1].read_bytes()


@pytest.mark.parametrize("name", NAMES)
def test_cell_matches_symbol(kit, tmp_path, name):
    params, pins = symbol(name)
    schematic = symbol_schematic(name)
    sizes = cells.SIZES[name][1]
    assert f"{params['kind']}_{float(params['w']):.2f}".replace(".", "p") == sizes["kind"]
    assert float(params["l"]) == pytest.approx(sizes["l"])
    assert int(params["segments"]) == sizes["segments"]
    assert int(params["dummies"]) == 2
    assert schematic == {"series": "resistors_series.sch", "parallel": "resistors.sch"}[sizes["join"]]

    gds = cells.build(name, tmp_path / "gds", tmp_path / "devices", kit)
    layout, top = read_top(gds, name)
    port_pins(layout, top, pins)

    assert segments_drawn(layout, top) == 2 * sizes["segments"] + int(params["dummies"])
