import klayout.db as db
import pytest
from symbols import labels, port_pins, read_top, symbol

from alnrfcells import cells
from alnrfcells.devices import DeviceError
from alnrfcells.layout import new_layout, write_gds
from alnrfcells.mirror import mirror, unit_order

MIRRORS = sorted(name for name, (function, _) in cells.SIZES.items() if function is mirror)
SWITCH = {"w": 2.0, "l": 0.15, "nf": 2}


def channels(layout, cell):
    poly = db.Region(cell.begin_shapes_rec(layout.layer(66, 20)))
    diff = db.Region(cell.begin_shapes_rec(layout.layer(65, 20)))
    return (poly & diff).merged().count()


def draw(tmp_path, **params):
    layout = new_layout()
    primitive = mirror(layout=layout, kit=None, device_dir=tmp_path / "devices", **params)
    write_gds(layout, primitive.cell, tmp_path / "mirror.gds")
    return layout, primitive


@pytest.mark.parametrize("counts, expected", [
    ([2, 2, 2], [0, 1, 2, 2, 1, 0]),
    ([2, 4, 4], [1, 2, 0, 1, 2, 2, 1, 0, 2, 1]),
    ([1, 8], [1, 1, 1, 1, 0, 1, 1, 1, 1]),
    ([2, 3], [0, 1, 1, 1, 0]),
])
def test_unit_order_shares_one_centroid(counts, expected):
    order = unit_order(counts)
    assert order == expected
    assert order == order[::-1]
    centre = (len(order) - 1) / 2
    for device, count in enumerate(counts):
        places = [index for index, unit in enumerate(order) if unit == device]
        assert len(places) == count
        assert sum(places) / count == pytest.approx(centre)


@pytest.mark.parametrize("params, message", [
    ({"diode": 1, "ratios": (1.5,)}, "gives 1.5 units, not a whole number"),
    ({"diode": 2, "ratios": (1, 0)}, "gives 0 units"),
    ({"diode": 1.5}, "whole number of units"),
    ({"diode": 1, "ratios": (1, 1)}, "no one-row order"),
    ({"ratios": ()}, "at least one output"),
    ({"w": 1.955}, "too narrow for 4 tracks"),
    ({"w": 1.465, "ratios": (1,)}, "too narrow for 3 tracks"),
    ({"switch": {**SWITCH, "w": 0.975}}, "too narrow for 2 tracks"),
    ({"switch": {"w": 2.0}}, "give a dict of w, l"),
    ({"device": "pfet_01v8"}, "not one of"),
])
def test_illegal_parameter_is_refused(tmp_path, magic_forbidden, params, message):
    with pytest.raises(ValueError, match=message):
        mirror(device_dir=tmp_path, **params)
    assert not any(tmp_path.iterdir())


# the tracks need more than the kit's least w (0.42 um), so only l meets the kit's bound first
@pytest.mark.parametrize("params, message", [
    ({"l": 0.145}, "l = 0.145"),
    ({"switch": {**SWITCH, "l": 0.145}}, "l = 0.145"),
])
def test_size_outside_the_kit_is_refused(kit, tmp_path, magic_forbidden, params, message):
    with pytest.raises(DeviceError, match=message):
        mirror(device_dir=tmp_path, kit=kit, **params)
    assert not any(tmp_path.iterdir())


# a track must hold a via2, so four tracks need w >= 1.96 um, three 1.47 um and two over the
# switch 0.98 um
@pytest.mark.parametrize("params, units", [
    ({"diode": 2, "ratios": (1.5,)}, [2, 3]),
    ({"diode": 1, "ratios": (2, 2)}, [1, 2, 2]),
    ({"l": 0.15}, [2, 2, 2]),
    ({"w": 1.96}, [2, 2, 2]),
    ({"w": 1.47, "ratios": (1,)}, [2, 2]),
    ({"switch": {**SWITCH, "w": 0.98}}, [2, 2, 2]),
    ({"diode": 1, "ratios": (4,), "device": "nfet_01v8",
      "switch": {"w": 0.98, "l": 8.0, "nf": 1, "device": "nfet_01v8"}}, [1, 4]),
])
def test_parameters_at_the_limits_are_drawn(kit, tmp_path, params, units):
    layout, primitive = draw(tmp_path, **params)
    assert primitive.params["units"] == units
    switch = primitive.params["switch"]
    assert channels(layout, primitive.cell) == 2 * sum(units) + 2 + (switch["nf"] if switch else 0)
    outputs = [f"OUT{k}" for k in range(1, len(units))]
    assert primitive.ports == ("IN", *outputs, *(("VDD",) if switch else ()), "VSS")
    assert sorted(text for text, _, _ in labels(layout, primitive.cell)) == sorted(primitive.ports)


def test_rebuild_gives_same_bytes(kit, tmp_path):
    builds = [
        cells.build("mirror_m", tmp_path / run / "gds", tmp_path / run / "devices", kit)
        for run in ("first", "second")
    ]
    assert builds[0].read_bytes() == builds[1].read_bytes()


@pytest.mark.parametrize("name", MIRRORS)
def test_cell_matches_symbol(kit, tmp_path, name):
    params, pins = symbol(name)
    sizes = cells.SIZES[name][1]
    diode = sizes["diode"]
    assert float(params["w"]) == pytest.approx(sizes["w"])
    assert float(params["l"]) == pytest.approx(sizes["l"])
    assert int(params["diode"]) == 2 * diode
    assert sorted(key for key in params if key.startswith("out")) == [f"out{k}" for k in
                                                                      range(1, len(sizes["ratios"]) + 1)]
    for k, ratio in enumerate(sizes["ratios"], 1):
        assert int(params[f"out{k}"]) == round(2 * ratio * diode)
    switch = sizes.get("switch")
    if switch:
        assert float(params["switch_w"]) == pytest.approx(switch["w"])
        assert float(params["switch_l"]) == pytest.approx(switch["l"])
        assert int(params["switch_nf"]) == switch["nf"]
    else:
        assert not [key for key in params if key.startswith("switch")]

    gds = cells.build(name, tmp_path / "gds", tmp_path / "devices", kit)
    layout, top = read_top(gds, name)
    port_pins(layout, top, pins)

    # dummy fingers: every channel that belongs to no device
    active = sum(int(params[key]) for key in params if key == "diode" or key.startswith("out"))
    active += int(params.get("switch_nf", 0))
    assert channels(layout, top) - active == int(params["dummies"]) == 2
