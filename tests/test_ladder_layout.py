import os
import subprocess
import sys

import klayout.db as db
import pytest
from symbols import port_pins, read_top, symbol, symbol_schematic

from alnrfcells import cells
from alnrfcells.devices import DeviceError
from alnrfcells.ladder import ladder
from alnrfcells.layout import new_layout, write_gds

NAMES = ["ladder_s", "ladder_m", "ladder_l"]
SMALLEST = {"w": (0.42, 0.43, 0.44), "l": 0.35, "nf": (1, 1, 1)}


def channels(layout, cell):
    """Every channel of the cell as (x1, x2, width, length) in um, width across the row's axis."""
    poly = db.Region(cell.begin_shapes_rec(layout.layer(66, 20)))
    diff = db.Region(cell.begin_shapes_rec(layout.layer(65, 20)))
    found = []
    for polygon in (poly & diff).merged().each():
        box = polygon.bbox()
        found.append((box.left / 1000, box.right / 1000, box.height() / 1000, box.width() / 1000))
    return sorted(found)


def segment_widths(layout, cell, pins):
    """Channel width under each gate's pin, which spans its own segment's strips."""
    found = {}
    for gate in ("G1", "G2", "G3"):
        box = pins[gate]
        x1, x2 = box.left / 1000, box.right / 1000
        found[gate] = [(width, length) for left, right, width, length in channels(layout, cell)
                       if left >= x1 and right <= x2]
    return found


@pytest.mark.parametrize("params, message", [
    ({"l": 0.34}, r"l = 0\.34 um is under the ladder's least length of 0\.35 um"),
    ({"w": (0.42, 0.43, 0.43)}, r"segment widths 0\.42, 0\.43, 0\.43 um must increase strictly"),
    ({"w": (0.44, 0.43, 0.42)}, r"must increase strictly"),
    ({"w": (0.6, 0.6, 0.6), "nf": (3, 1, 5)}, r"segment widths 1\.8, 0\.6, 3 um"),
    ({"w": (0.6, 0.6, 0.6), "nf": (1, 1, 1)}, r"must increase strictly"),
    ({"nf": (1, 2, 3)}, r"nf = 2: a segment needs an odd number of fingers"),
    ({"nf": (0, 1, 3)}, r"nf = 0: a segment needs an odd number"),
    ({"nf": (1, 1.5, 3)}, r"nf = 1\.5: a segment needs an odd number"),
    ({"w": (0.42, 0.43), "nf": (1, 1)}, "a ladder has exactly 3 segments"),
    ({"w": (0.42, 0.43, 0.44, 0.45), "nf": (1, 1, 1, 1)}, "a ladder has exactly 3 segments"),
])
def test_illegal_parameter_is_refused(tmp_path, magic_forbidden, params, message):
    with pytest.raises(ValueError, match=message):
        ladder(**{**SMALLEST, **params}, device_dir=tmp_path)
    assert not any(tmp_path.iterdir())


# the tracks and stubs fit the kit's least width, so only the kit's own bound refuses it
@pytest.mark.parametrize("params, kit, message", [
    ({"w": (0.41, 0.43, 0.44)}, None, r"w = 0\.41 um is under the kit's minimum of 0\.42 um"),
    ({"w": (0.425, 0.43, 0.44)}, None, r"w = 0\.425 um is not a multiple of 10 nm"),
    ({"l": 0.355}, None, r"l = 0\.355 um is not a multiple of 10 nm"),
    ({}, "nokit", "kit 'nokit' is not installed"),
])
def test_size_outside_the_kit_is_refused(tmp_path, magic_forbidden, params, kit, message):
    with pytest.raises(DeviceError, match=message):
        ladder(**{**SMALLEST, **params}, kit=kit, device_dir=tmp_path)
    assert not any(tmp_path.iterdir())


# the least length and width in steps of 10 nm, the tightest finger pitch, and a segment of
# narrower fingers that is wider in all
@pytest.mark.parametrize("params", [
    SMALLEST,
    {"w": (0.42, 0.42, 0.42), "l": 0.35, "nf": (1, 3, 5)},
    {"w": (0.6, 0.42, 0.42), "l": 0.35, "nf": (1, 3, 5)},
])
def test_parameters_at_the_limits_are_drawn(kit, tmp_path, params):
    layout = new_layout()
    primitive = ladder(**params, layout=layout, kit=kit, device_dir=tmp_path / "devices")
    write_gds(layout, primitive.cell, tmp_path / "ladder.gds")
    assert primitive.ports == ("A", "B", "G1", "G2", "G3", "VDD")

    pins = port_pins(layout, primitive.cell, primitive.ports)
    found = segment_widths(layout, primitive.cell, pins)
    for k, gate in enumerate(("G1", "G2", "G3")):
        assert len(found[gate]) == params["nf"][k]
        for width, length in found[gate]:
            assert width == pytest.approx(params["w"][k])
            assert length == pytest.approx(params["l"])
    assert len(channels(layout, primitive.cell)) == sum(params["nf"])


@pytest.mark.parametrize("name", NAMES)
def test_cell_matches_symbol(kit, tmp_path, name):
    params, pins = symbol(name)
    sizes = cells.SIZES[name][1]
    assert symbol_schematic(name) == "ladder.sch"
    assert float(params["l"]) == pytest.approx(sizes["l"])
    for k in (1, 2, 3):
        assert float(params[f"w{k}"]) == pytest.approx(sizes["w"][k - 1])
        assert int(params[f"nf{k}"]) == sizes["nf"][k - 1]

    gds = cells.build(name, tmp_path / "gds", tmp_path / "devices", kit)
    layout, top = read_top(gds, name)
    boxes = port_pins(layout, top, pins)

    # G1 holds the narrowest segment and G3 the widest
    found = segment_widths(layout, top, boxes)
    totals = [sum(width for width, _ in found[gate]) for gate in ("G1", "G2", "G3")]
    assert totals == pytest.approx([w * n for w, n in zip(sizes["w"], sizes["nf"])])
    assert totals[0] < totals[1] < totals[2]


# a set of strings is ordered by the interpreter's hash seed, which changes from run to run
@pytest.mark.parametrize("cell", ["ladder_l", "mirror_m"])
def test_rebuild_gives_same_bytes_under_any_hash_seed(kit, tmp_path, cell):
    builds = []
    for seed in ("1", "2", "3"):
        out = tmp_path / seed
        done = subprocess.run(
            [sys.executable, "-m", "alnrfcells", cell, "--out", str(out / "gds"),
             "--devices", str(tmp_path / "devices")],
            capture_output=True, text=True, env=os.environ | {"PYTHONHASHSEED": seed}, timeout=600)
        assert done.returncode == 0, done.stderr
        builds.append((out / "gds" / f"{cell}.gds").read_bytes())
    assert builds[0] == builds[1] == builds[2]
