import klayout.db as db
import pytest

from alnrfcells import cells, devices
from alnrfcells.layout import LAYERS, new_layout, write_gds
from alnrfcells.mim import directions, mim, plan, ports
from symbols import port_pins, read_top, symbol

MIM_CELLS = sorted(name for name, (function, _) in cells.SIZES.items() if function is mim)
PIN_LAYERS = {"T": (72, 16), "B": (70, 16), "V": (70, 16)}


def draw(tmp_path, kit, **params):
    layout = new_layout()
    primitive = mim(layout=layout, kit=kit, device_dir=tmp_path / "devices", **params)
    gds = write_gds(layout, primitive.cell, tmp_path / "gds" / f"{primitive.cell.name}.gds")
    return primitive, gds


def capm_boxes(gds):
    layout = db.Layout()
    layout.read(str(gds))
    index = layout.layer(*LAYERS["capm"])
    return [item.shape().bbox().transformed(item.trans()) for item in layout.top_cell().begin_shapes_rec(index).each()]


def met5_areas(gds):
    layout = db.Layout()
    layout.read(str(gds))
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS["met5"]))).merged()
    return [polygon.area() * 1e-6 for polygon in region.each()]


def centroid(pattern, cap):
    places = [(r, c) for r, row in enumerate(pattern) for c, unit in enumerate(row) if unit == cap]
    return (sum(r for r, _ in places) / len(places) - (len(pattern) - 1) / 2,
            sum(c for _, c in places) / len(places) - (len(pattern[0]) - 1) / 2)


@pytest.mark.parametrize("w, l", [(1.995, 5.0), (5.0, 1.995), (30.005, 5.0), (5.0, 30.005)])
def test_unit_outside_kit_range_is_refused(kit, tmp_path, magic_forbidden, w, l):
    with pytest.raises(devices.DeviceError, match="kit's (minimum|maximum)"):
        mim(w=w, l=l, counts=(2, 2), kit=kit, device_dir=tmp_path)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("counts, message", [
    ((0, 2), "whole number of units"),
    ((2, 0), "whole number of units"),
    ((0,), "whole number of units"),
    ((-1,), "whole number of units"),
    ((1.5,), "whole number of units"),
    ((True,), "whole number of units"),
    ((), "at least one capacitor"),
    ((2, 1.5), "whole number of units"),
])
def test_bad_counts_are_refused(kit, tmp_path, magic_forbidden, counts, message):
    with pytest.raises(ValueError, match=f"counts = .*{message}"):
        mim(counts=counts, kit=kit, device_dir=tmp_path)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("counts, rows, columns, message", [
    ((4, 4), 2, 3, "cannot hold"),
    ((4, 4), 1, 7, "cannot hold"),
    ((4, 4), 0, 4, "at least 1"),
    ((5,), 2, 2, "cannot hold"),
    ((1,), None, 0, "at least 1"),
])
def test_grid_too_small_is_refused(kit, tmp_path, magic_forbidden, counts, rows, columns, message):
    with pytest.raises(ValueError, match=message):
        mim(counts=counts, rows=rows, columns=columns, kit=kit, device_dir=tmp_path)
    assert not any(tmp_path.iterdir())


# the smallest and largest units, single units, and a grid filled exactly
@pytest.mark.parametrize("params", [
    {"w": 2.0, "l": 2.0, "counts": (2, 2)},
    {"w": 30.0, "l": 30.0, "counts": (1, 1)},
    {"w": 2.0, "l": 2.0, "counts": (4, 2), "rows": 2, "columns": 3},
    {"w": 2.0, "l": 2.0, "counts": (1,)},
    {"w": 30.0, "l": 2.0, "counts": (3,)},
])
def test_units_inside_limits_are_drawn(kit, tmp_path, params):
    primitive, gds = draw(tmp_path, kit, **params)
    boxes = capm_boxes(gds)
    assert len(boxes) == sum(params["counts"]) + primitive.params["dummies"]
    for box in boxes:
        assert (box.width(), box.height()) == (round(params["w"] * 1000), round(params["l"] * 1000))
    assert primitive.ports == ports(len(params["counts"]))
    # a capacitor with a single trunk once left a met5 spine under met5.4's 4 um2
    assert min(met5_areas(gds)) >= 4.0


@pytest.mark.parametrize("name", MIM_CELLS)
def test_cell_matches_symbol(kit, tmp_path, name):
    template, pins = symbol(name)
    function, sizes = cells.SIZES[name]
    counts = sizes["counts"]
    assert float(template["w"]) == pytest.approx(sizes["w"])
    assert float(template["l"]) == pytest.approx(sizes["l"])
    assert [int(template[f"n{k}"]) for k in range(1, len(counts) + 1)] == list(counts)

    # each top plate before its bottom plate, as the kit's cap_mim_m3_1 has c0 (capm) before c1 (met3)
    assert pins == list(ports(len(counts)))

    layout = new_layout()
    primitive = function(name=name, layout=layout, kit=kit, device_dir=tmp_path / "devices", **sizes)
    assert list(primitive.ports) == pins
    assert primitive.params["dummies"] == int(template["dummies"])
    gds = write_gds(layout, primitive.cell, tmp_path / f"{name}.gds")

    # one label per port, on a pin shape of the layer that carries its spine
    read, top = read_top(gds, name)
    port_pins(read, top, pins, lambda text: {PIN_LAYERS[text[0]]})

    # every unit drawn: the capacitors' units and the dummies
    boxes = capm_boxes(gds)
    assert len(boxes) == sum(counts) + int(template["dummies"])
    assert {(box.width(), box.height()) for box in boxes} == {(round(sizes["w"] * 1000), round(sizes["l"] * 1000))}


def test_rebuild_gives_same_bytes(kit, tmp_path):
    builds = [cells.build("mim_m", tmp_path / run / "gds", tmp_path / run / "devices", kit) for run in ("first", "second")]
    assert builds[0].read_bytes() == builds[1].read_bytes()


@pytest.mark.parametrize("name", MIM_CELLS)
def test_sized_patterns_share_the_centre(name):
    sizes = cells.SIZES[name][1]
    rows, columns, pattern = plan(sizes["counts"], sizes.get("rows"), sizes.get("columns"))
    for cap, count in enumerate(sizes["counts"]):
        assert sum(row.count(cap) for row in pattern) == count
        assert centroid(pattern, cap) == pytest.approx((0.0, 0.0), abs=1e-9)
    for row in pattern:
        assert len({unit for unit in row if unit is not None}) <= 2

    # every capacitor has the same share of units beside a unit of its own, and of own trunks on the far side
    beside = [sum(1 for row in pattern for left, right in zip(row, row[1:]) if left == right == cap) / count
              for cap, count in enumerate(sizes["counts"])]
    assert max(beside) - min(beside) == pytest.approx(0.0, abs=1e-9)
    up, down = directions(pattern)
    far = [sum(row.count(cap) * ((up[r - 1] == cap) + (down[r + 1] == cap)) for r, row in enumerate(pattern)) / count
           for cap, count in enumerate(sizes["counts"])]
    assert max(far) - min(far) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("counts, rows, columns", [
    ((3, 5), 3, 3),
    ((2, 2, 2), 3, 2),
    ((1, 1), None, None),
    ((5, 6), 3, 4),
])
def test_odd_counts_stay_placed(counts, rows, columns):
    rows, columns, pattern = plan(counts, rows, columns)
    assert len(pattern) == rows and all(len(row) == columns for row in pattern)
    for cap, count in enumerate(counts):
        assert sum(row.count(cap) for row in pattern) == count
    for row in pattern:
        assert len({unit for unit in row if unit is not None}) <= 2


def test_centre_cell_goes_to_the_odd_capacitor():
    _, _, pattern = plan((3, 6), 3, 3)
    assert pattern[1][1] == 0
    assert centroid(pattern, 0) == pytest.approx((0.0, 0.0))
    assert centroid(pattern, 1) == pytest.approx((0.0, 0.0))


def test_three_capacitors_that_cannot_keep_two_a_row_are_refused():
    with pytest.raises(ValueError, match="at most two capacitors a row"):
        plan((2, 2, 2), 2, 3)


# an array of one capacitor takes the squarest grid with the fewest spares, as the others do
@pytest.mark.parametrize("count, rows, columns, spares", [
    (1, 1, 1, 0),
    (2, 1, 2, 0),
    (5, 2, 3, 1),
    (6, 2, 3, 0),
    (9, 3, 3, 0),
    (24, 4, 6, 0),
])
def test_one_capacitor_plan(count, rows, columns, spares):
    found_rows, found_columns, pattern = plan((count,))
    assert (found_rows, found_columns) == (rows, columns)
    assert sum(row.count(0) for row in pattern) == count
    assert sum(row.count(None) for row in pattern) == spares
    up, down = directions(pattern)
    for r, row in enumerate(pattern):
        assert (up[r] == 0) != (down[r] == 0)


def test_one_capacitor_keeps_a_given_grid():
    assert plan((2,), 1, 3) == (1, 3, [[0, None, 0]])
    assert plan((3,), 1, 3) == (1, 3, [[0, 0, 0]])
