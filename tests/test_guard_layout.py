import klayout.db as db
import pytest
from symbols import port_pins, read_top, symbol, symbol_schematic

from alnrfcells import cells, ringcheck
from alnrfcells.guard import TEST_DEVICES, guard_ring, least_inner, ports, ring_width
from alnrfcells.layout import LAYERS, new_layout, write_gds

RINGS = sorted(name for name, (function, _) in cells.SIZES.items() if function is guard_ring)


def draw(tmp_path, **params):
    layout = new_layout()
    primitive = guard_ring(layout=layout, device_dir=tmp_path / "devices", **params)
    gds = write_gds(layout, primitive.cell, tmp_path / "gds" / f"{primitive.cell.name}.gds")
    return primitive, gds


# the polygons are copied out, because klayout 0.30.8 reads a region of a layout that has been freed as empty
def region(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    shapes = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    return db.Region(list(shapes.each()))


def test_least_inner_box_holds_the_device_with_its_clearance():
    assert least_inner("p") == pytest.approx((1.98, 2.92))
    assert least_inner("n") == pytest.approx((2.29, 3.01))


@pytest.mark.parametrize("params, message", [
    ({"kind": "x"}, "ring kind 'x' is not one of p, n"),
    ({"kind": "p", "inner_width": 1.975}, r"inner_width = 1\.975 um: the p ring needs at least 1\.98 um"),
    ({"kind": "p", "inner_height": 2.915}, r"inner_height = 2\.915 um: the p ring needs at least 2\.92 um"),
    ({"kind": "n", "inner_width": 2.285}, r"inner_width = 2\.285 um: the n ring needs at least 2\.29 um"),
    ({"kind": "n", "inner_height": 3.005}, r"inner_height = 3\.005 um: the n ring needs at least 3\.01 um"),
    ({"inner_width": 4.002}, r"inner_width = 4\.002 um is off the 5 nm grid"),
    ({"inner_height": "4"}, "is not a size in um"),
    ({"rows": 0}, r"rows = 0: a ring needs a whole number of contact rows, at least 1"),
    ({"rows": 1.5}, r"rows = 1\.5"),
    ({"rows": True}, r"rows = True"),
])
def test_illegal_parameter_is_refused(tmp_path, magic_forbidden, params, message):
    with pytest.raises(ValueError, match=message):
        guard_ring(device_dir=tmp_path, **params)
    assert not any(tmp_path.iterdir())


# the least inner box of each kind, and two contact rows on it
@pytest.mark.parametrize("kind, rows", [("p", 1), ("n", 1), ("p", 2), ("n", 3)])
def test_least_inner_box_is_drawn_closed(kit, tmp_path, kind, rows):
    width, height = least_inner(kind)
    primitive, gds = draw(tmp_path, kind=kind, inner_width=width, inner_height=height, rows=rows)
    assert primitive.ports == ports(kind)

    tap = region(gds, "tap")
    band = ring_width(rows)
    assert tap.bbox() == db.DBox(-band, -band, width + band, height + band).to_itype(0.001)
    assert tap.holes().bbox() == db.DBox(0, 0, width, height).to_itype(0.001)
    assert region(gds, "diff").inside(tap.holes()).count() == 1

    passed, lines = ringcheck.check(gds)
    assert passed, lines
    assert f"{kind} ring" in lines[0]


@pytest.mark.parametrize("name", RINGS)
def test_cell_matches_symbol(kit, tmp_path, name):
    template, pins = symbol(name)
    sizes = cells.SIZES[name][1]
    kind = sizes["kind"]
    assert symbol_schematic(name) == f"ring_{kind}.sch"
    assert float(template["inner_width"]) == pytest.approx(sizes["inner_width"])
    assert float(template["inner_height"]) == pytest.approx(sizes["inner_height"])
    assert int(template["rows"]) == sizes["rows"]
    assert float(template["w"]) == pytest.approx(TEST_DEVICES[kind]["w"])
    assert float(template["l"]) == pytest.approx(TEST_DEVICES[kind]["l"])
    assert pins == list(ports(kind))

    gds = cells.build(name, tmp_path / "gds", tmp_path / "devices", kit)
    layout, top = read_top(gds, name)
    port_pins(layout, top, pins, {(68, 16)})

    # an n ring's well covers the ring and all inside it; a p ring has none
    well = region(gds, "nwell")
    if kind == "n":
        assert (region(gds, "tap").hulls() - well).is_empty()
    else:
        assert well.is_empty()


def test_rebuild_gives_same_bytes(kit, tmp_path):
    builds = [cells.build("ring_n_m", tmp_path / run / "gds", tmp_path / run / "devices", kit)
              for run in ("first", "second")]
    assert builds[0].read_bytes() == builds[1].read_bytes()
