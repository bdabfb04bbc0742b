import re

import klayout.db as db
import pytest

from alnrfcells import cells, ringcheck
from alnrfcells.layout import DBU, LAYERS, new_layout, write_gds

PLACE = re.compile(r"at \((-?[\d.]+), (-?[\d.]+)\) um")


@pytest.fixture(scope="module")
def built(kit, tmp_path_factory):
    """Every sized cell, built once for this module."""
    folder = tmp_path_factory.mktemp("built")
    return {name: cells.build(name, folder / "gds", folder / "devices", kit) for name in cells.SIZES}


def load(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.flatten(-1, True)
    return layout, top


def shapes(layout, top, name):
    return top.shapes(layout.layer(*LAYERS[name]))


def save(layout, top, path):
    return write_gds(layout, top, path)


def cut(gds, path, layer, box):
    """A copy of gds with a box (um) taken out of one layer."""
    layout, top = load(gds)
    target = shapes(layout, top, layer)
    kept = db.Region(target) - db.Region(db.DBox(*box).to_itype(DBU))
    target.clear()
    target.insert(kept)
    return save(layout, top, path)


def relabel(gds, path, old, new):
    """A copy of gds with every label old renamed new, or removed where new is None."""
    layout, top = load(gds)
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text_string == old:
                if new is None:
                    top.shapes(index).erase(shape)
                else:
                    shape.text_string = new
    return save(layout, top, path)


def places(lines, phrase):
    return [(float(x), float(y)) for line in lines if phrase in line for x, y in PLACE.findall(line)]


def within(point, box):
    x, y = point
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


@pytest.mark.parametrize("name", list(cells.SIZES))
def test_every_built_primitive_passes(built, name):
    passed, lines = ringcheck.check(built[name])
    assert passed, lines
    # the ladder's segments sit in an n-well, every other primitive on the substrate
    kind = "n" if name.startswith(("ring_n", "ladder")) else "p"
    assert [line for line in lines if f"{kind} ring" in line and "closed and tied to" in line] == lines


# a box across one side of a ring: ring_p_m's band is 0.29 um wide round (0, 0, 12, 8),
# ring_n_l's 0.63 um round (0, 0, 30, 16)
GAPS = [
    ("ring_p_m", "tap", (5.8, 7.9, 6.3, 8.4)),
    ("ring_p_m", "li", (-0.4, 3.0, 0.1, 3.5)),
    ("ring_p_m", "met1", (11.9, 5.0, 12.4, 5.5)),
    ("ring_n_l", "tap", (10.0, -0.8, 10.5, 0.1)),
    ("ring_n_l", "li", (20.0, 15.9, 20.5, 16.8)),
    ("ring_n_l", "met1", (-0.8, 8.0, 0.1, 8.5)),
    ("pair_split_m", "met1", (5.0, 4.0, 5.5, 5.0)),
]


@pytest.mark.parametrize("name, layer, box", GAPS)
def test_gap_is_reported_on_its_layer_and_in_its_place(built, tmp_path, name, layer, box):
    damaged = cut(built[name], tmp_path / f"{name}.gds", layer, box)
    passed, lines = ringcheck.check(damaged)
    assert not passed
    found = places(lines, f": {layer} is open at")
    assert len(found) == 1, lines
    assert within(found[0], box), lines
    others = [line for line in lines if " is open at" in line and f": {layer} is open" not in line]
    assert not others


def test_plate_inside_the_ring_does_not_bridge_a_gap_in_its_band(built, tmp_path):
    layout, top = load(built["ring_p_m"])
    shapes(layout, top, "met1").insert(db.DBox(5.0, 7.0, 7.0, 8.0).to_itype(DBU))
    bridged = save(layout, top, tmp_path / "plate.gds")
    box = (5.8, 7.9, 6.3, 8.4)
    passed, lines = ringcheck.check(cut(bridged, tmp_path / "cut.gds", "met1", box))
    assert not passed
    found = places(lines, ": met1 is open at")
    assert len(found) == 1 and within(found[0], box), lines


# one side's band of ring_p_m is thicker over half its length, either half; a cut in the thin
# half is placed in the cut only if the band is taken at its narrowest
THICK = {
    "top": ([(-0.29, 7.5, 6.0, 8.29), (6.0, 7.5, 12.29, 8.29)], [(1.0, 7.4, 1.5, 8.4), (10.5, 7.4, 11.0, 8.4)]),
    "bottom": ([(-0.29, -0.29, 6.0, 0.5), (6.0, -0.29, 12.29, 0.5)], [(1.0, -0.4, 1.5, 0.6), (10.5, -0.4, 11.0, 0.6)]),
    "left": ([(-0.29, -0.29, 0.5, 4.0), (-0.29, 4.0, 0.5, 8.29)], [(-0.4, 1.0, 0.6, 1.5), (-0.4, 6.5, 0.6, 7.0)]),
    "right": ([(11.5, -0.29, 12.29, 4.0), (11.5, 4.0, 12.29, 8.29)], [(11.4, 1.0, 12.4, 1.5), (11.4, 6.5, 12.4, 7.0)]),
}


@pytest.mark.parametrize("side", list(THICK))
@pytest.mark.parametrize("thick_half", [0, 1])
@pytest.mark.parametrize("cut_half", [0, 1])
def test_gap_in_a_band_of_two_widths_is_placed_in_the_gap(built, tmp_path, side, thick_half, cut_half):
    thick, boxes = THICK[side]
    box = boxes[cut_half]
    layout, top = load(built["ring_p_m"])
    shapes(layout, top, "tap").insert(db.DBox(*thick[thick_half]).to_itype(DBU))
    thickened = save(layout, top, tmp_path / "thick.gds")
    passed, lines = ringcheck.check(cut(thickened, tmp_path / "cut.gds", "tap", box))
    assert not passed
    found = places(lines, ": tap is open at")
    assert len(found) == 1 and within(found[0], box), lines


# the top band gone whole, with the left or the right band thickened to 0.8 um
@pytest.mark.parametrize("thick", [(-0.29, -0.29, 0.51, 8.0), (11.49, -0.29, 12.29, 8.0)])
def test_side_gone_is_placed_in_a_band_as_narrow_as_the_narrowest_other(built, tmp_path, thick):
    layout, top = load(built["ring_p_m"])
    shapes(layout, top, "tap").insert(db.DBox(*thick).to_itype(DBU))
    thickened = save(layout, top, tmp_path / "thick.gds")
    passed, lines = ringcheck.check(cut(thickened, tmp_path / "cut.gds", "tap", (-0.5, 8.0, 12.5, 8.5)))
    assert not passed
    found = places(lines, ": tap is open at")
    assert len(found) == 1 and within(found[0], (0.0, 8.0 - 0.29, 12.0, 8.0)), lines


def licon_left(gds, path, first, last):
    """A copy of ring_p_m with the left side's licon redrawn: a stretch of first um above the
    bottom corner's cut, one of last um under the top corner's, and 0.3 um between the rest."""
    layout, top = load(gds)
    target = shapes(layout, top, "licon")
    band = db.DBox(-0.29, -0.29, 0.0, 8.29).to_itype(DBU)
    cuts = [shape for shape in target.each() if shape.bbox().overlaps(band)]
    corners = [shape.bbox() for shape in cuts if shape.bbox().top < 0 or shape.bbox().bottom > 8000]
    assert len(corners) == 2
    low = min(box.top for box in corners) * DBU
    high = max(box.bottom for box in corners) * DBU
    for shape in cuts:
        if shape.bbox().bottom >= 0 and shape.bbox().top <= 8000:
            target.erase(shape)

    size = 0.17
    final = high - last - size
    bottoms = [low + first]
    while bottoms[-1] + 2 * size + 0.3 <= final - 0.3:
        bottoms.append(bottoms[-1] + size + 0.3)
    bottoms.append(final)
    for bottom in bottoms:
        target.insert(db.DBox(-0.23, bottom, -0.06, bottom + size).to_itype(DBU))
    return save(layout, top, path)


def test_licon_stretch_at_the_limit_passes(built, tmp_path):
    passed, lines = ringcheck.check(licon_left(built["ring_p_m"], tmp_path / "a.gds", 1.0, 0.3))
    assert passed, lines


def test_licon_stretch_just_past_the_limit_fails(built, tmp_path):
    passed, lines = ringcheck.check(licon_left(built["ring_p_m"], tmp_path / "a.gds", 1.005, 0.3))
    assert not passed
    assert any("licon leaves 1.005 um of the left side without a contact" in line for line in lines), lines


@pytest.mark.parametrize("first, last", [(1.2, 1.5), (1.5, 1.2)])
def test_longest_licon_stretch_is_the_one_reported(built, tmp_path, first, last):
    passed, lines = ringcheck.check(licon_left(built["ring_p_m"], tmp_path / "a.gds", first, last))
    assert not passed
    found = [line for line in lines if "licon leaves" in line]
    assert len(found) == 1 and "leaves 1.5 um of the left side" in found[0], lines
    (x, y), = places(found, "centred")
    assert (y > 4.0) == (last > first)


def test_side_without_licon_fails(built, tmp_path):
    damaged = cut(built["ring_p_m"], tmp_path / "a.gds", "licon", (-0.5, -0.5, 0.1, 8.5))
    passed, lines = ringcheck.check(damaged)
    assert not passed
    assert any("licon is missing from the left side" in line for line in lines), lines


@pytest.mark.parametrize("name, old, new, message", [
    ("ring_p_m", "VSS", "OUT", "is tied to OUT, VSS expected"),
    ("ring_p_m", "VSS", None, "is not tied: its net carries no label, VSS expected"),
    ("mirror_s", "VSS", "OUT9", "is tied to OUT9, VSS expected"),
    ("ring_n_m", "VDD", "OUT", "is tied to OUT, VDD expected"),
    # a p ring on VDD and an n ring on VSS
    ("ring_p_s", "VSS", "VDD", "p ring (-0.29, -0.29) to (4.29, 4.29): is tied to VDD, VSS expected"),
    ("ring_n_s", "VDD", "VSS", "n ring (-0.29, -0.29) to (4.29, 4.29): is tied to VSS, VDD expected"),
])
def test_ring_on_another_net_fails(built, tmp_path, name, old, new, message):
    passed, lines = ringcheck.check(relabel(built[name], tmp_path / "a.gds", old, new))
    assert not passed
    assert any(message in line for line in lines), lines


def test_second_label_on_the_ring_fails(built, tmp_path):
    layout, top = load(built["ring_p_m"])
    shapes(layout, top, "met1.pin").insert(db.Text("OUT", db.Trans(db.Point(-145, 4000))))
    passed, lines = ringcheck.check(save(layout, top, tmp_path / "a.gds"))
    assert not passed
    assert any("is tied to OUT and VSS, VSS expected" in line for line in lines), lines


@pytest.mark.parametrize("name, remove, add", [
    ("ring_p_s", "psdm", "nsdm"),
    ("ring_n_s", "nwell", None),
])
def test_unreadable_kind_fails(built, tmp_path, name, remove, add):
    layout, top = load(built[name])
    target = shapes(layout, top, remove)
    kept = db.Region(target)
    target.clear()
    if add:
        shapes(layout, top, add).insert(kept)
    passed, lines = ringcheck.check(save(layout, top, tmp_path / "a.gds"))
    assert not passed
    assert any("kind cannot be read" in line for line in lines), lines


def test_strap_without_mcon_is_not_tied(built, tmp_path):
    layout, top = load(built["ring_p_m"])
    target = shapes(layout, top, "mcon")
    frame = db.Region(db.DBox(-0.29, -0.29, 12.29, 8.29).to_itype(DBU)) - db.Region(db.DBox(0, 0, 12, 8).to_itype(DBU))
    kept = db.Region(target) - frame
    target.clear()
    target.insert(kept)
    passed, lines = ringcheck.check(save(layout, top, tmp_path / "a.gds"))
    assert not passed
    assert any("its net carries no label" in line for line in lines), lines
    assert any("met1 over the ring at" in line and "is not joined to the tap" in line for line in lines), lines


def test_mim_ring_is_tied_through_its_strap(built, tmp_path):
    # the strap's via stack holds the array's only via1
    layout, top = load(built["mim_s"])
    assert not shapes(layout, top, "via1").is_empty()
    shapes(layout, top, "via1").clear()
    passed, lines = ringcheck.check(save(layout, top, tmp_path / "a.gds"))
    assert not passed
    assert any("is not tied: its net carries no label, VSS expected" in line for line in lines), lines


def test_device_outside_every_ring_fails(built, tmp_path):
    layout, top = load(built["ring_p_m"])
    shapes(layout, top, "diff").insert(db.DBox(20, 0, 21, 1).to_itype(DBU))
    passed, lines = ringcheck.check(save(layout, top, tmp_path / "a.gds"))
    assert not passed
    assert any("device at (20.5, 0.5) um lies in no guard ring" in line for line in lines), lines


def nested(built, tmp_path):
    """ring_n_s drawn inside ring_p_l, moved by (2, 5) um."""
    layout, top = load(built["ring_p_l"])
    inner_layout, inner_top = load(built["ring_n_s"])
    shift = db.Trans(db.Vector(2000, 5000))
    for index in inner_layout.layer_indexes():
        target = top.shapes(layout.layer(inner_layout.get_info(index)))
        for shape in inner_top.shapes(index).each():
            target.insert(shape, shift)
    return save(layout, top, tmp_path / "nested.gds")


def test_ring_inside_a_ring_is_judged_on_its_own(built, tmp_path):
    passed, lines = ringcheck.check(nested(built, tmp_path))
    assert passed, lines
    assert any("n ring (1.71, 4.71) to (6.29, 9.29): closed and tied to VDD" in line for line in lines), lines
    assert any("p ring (-0.63, -0.63) to (30.63, 16.63): closed and tied to VSS" in line for line in lines), lines


# the inner ring cut on its left and right sides level with its device, so neither piece encloses it whole
def test_inner_ring_cut_in_two_fails(built, tmp_path):
    once = cut(nested(built, tmp_path), tmp_path / "once.gds", "tap", (1.5, 6.8, 2.2, 7.2))
    passed, lines = ringcheck.check(cut(once, tmp_path / "twice.gds", "tap", (5.8, 6.8, 6.5, 7.2)))
    assert not passed
    opened = [line for line in lines if ": n ring" in line and ": tap is open at" in line]
    assert len(opened) == 2, lines
    assert not [line for line in lines if ": p ring" in line], lines


def test_layout_without_ring_layers_fails(built, tmp_path):
    layout, top = load(built["ring_p_m"])
    for name in ("tap", "licon", "li", "mcon", "psdm"):
        shapes(layout, top, name).clear()
    passed, lines = ringcheck.check(save(layout, top, tmp_path / "a.gds"))
    assert not passed
    assert lines == [f"{tmp_path / 'a.gds'}: has no tap (65/44), so no guard ring"]


def test_tap_that_encloses_no_device_fails(built, tmp_path):
    layout, top = load(built["ring_p_m"])
    for name in ("diff", "poly"):
        shapes(layout, top, name).clear()
    passed, lines = ringcheck.check(save(layout, top, tmp_path / "a.gds"))
    assert not passed
    assert lines == [f"{tmp_path / 'a.gds'}: no tap ring encloses a device"]


def test_layout_with_an_empty_top_cell_fails(tmp_path):
    layout = new_layout()
    top = layout.create_cell("blank")
    passed, lines = ringcheck.check(write_gds(layout, top, tmp_path / "blank.gds"))
    assert not passed
    assert lines == [f"{tmp_path / 'blank.gds'}: its top cell blank holds no shapes"]


def test_layout_with_two_top_cells_fails(built, tmp_path):
    layout, top = load(built["ring_p_s"])
    layout.create_cell("stray")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    passed, lines = ringcheck.check(path)
    assert not passed
    assert "holds 2 top cells" in lines[0]


@pytest.mark.parametrize("content, message", [
    (b"", "is empty (0 bytes)"),
    (b"not a layout\n", "is not a GDS file"),
    (None, "cannot be read as GDS"),
])
def test_unreadable_file_fails(built, tmp_path, content, message):
    path = tmp_path / "bad.gds"
    if content is None:
        path.write_bytes(built["ring_p_s"].read_bytes()[:300])
    else:
        path.write_bytes(content)
    passed, lines = ringcheck.check(path)
    assert not passed
    assert len(lines) == 1 and message in lines[0], lines


def test_missing_file_fails(tmp_path):
    passed, lines = ringcheck.check(tmp_path / "absent.gds")
    assert not passed
    assert lines == [f"{tmp_path / 'absent.gds'}: no such file"]


def test_command_exits_non_zero_on_any_failure(built, tmp_path, capsys):
    assert ringcheck.main([str(built["ring_p_s"]), str(built["ring_n_s"])]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "ringcheck: 2 of 2 layouts pass"
    assert ringcheck.main([str(built["ring_p_s"]), str(tmp_path / "absent.gds")]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "ringcheck: 1 of 2 layouts pass"


def test_built_folder_with_a_missing_cell_fails(built, tmp_path, capsys):
    folder = built["ring_p_s"].parent
    assert ringcheck.main(["--built", str(folder)]) == 0
    capsys.readouterr()
    partial = tmp_path / "gds"
    partial.mkdir()
    for name in list(cells.SIZES)[1:]:
        (partial / f"{name}.gds").write_bytes(built[name].read_bytes())
    assert ringcheck.main(["--built", str(partial)]) == 1
    out = capsys.readouterr().out
    assert f"{partial / (list(cells.SIZES)[0] + '.gds')}: no such file" in out


def test_command_without_files_fails():
    with pytest.raises(SystemExit) as stop:
        ringcheck.main([])
    assert stop.value.code != 0


def placed_in_a_top(gds, path, top_label):
    """A copy of gds placed as the only child of a new top cell, with top_label on the ring at the top."""
    layout = db.Layout()
    layout.read(str(gds))
    child = layout.top_cell()
    top = layout.create_cell("wrapper")
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    if top_label:
        top.shapes(layout.layer(*LAYERS["met1.pin"])).insert(db.Text(top_label, db.Trans(db.Point(-145, 4000))))
    return save(layout, top, path)


def test_labels_of_a_placed_cell_name_none_of_the_top_cells_nets(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built["ring_p_m"]))
    child = layout.top_cell()
    child.shapes(layout.layer(*LAYERS["met1.pin"])).insert(db.Text("OUT", db.Trans(db.Point(-145, 4000))))
    save(layout, child, tmp_path / "child.gds")
    passed, lines = ringcheck.check(placed_in_a_top(tmp_path / "child.gds", tmp_path / "a.gds", "VSS"))
    assert passed, lines


def test_ring_of_a_placed_cell_needs_a_label_in_the_top_cell(built, tmp_path):
    passed, lines = ringcheck.check(placed_in_a_top(built["ring_p_m"], tmp_path / "a.gds", None))
    assert not passed
    assert any("is not tied: its net carries no label, VSS expected" in line for line in lines), lines
