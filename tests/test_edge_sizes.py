import tomllib

import klayout.db as db
import pytest
from decks import CASES, ROOT

from alnrfcells import cells, devices, guard, rings
from alnrfcells.layout import DBU, LAYERS, Sketch, channel_tracks, new_layout, write_gds

EDGE_CASES = CASES / "edge_sizes.toml"
CONFIG = ROOT / "signoff" / "edge_sizes.toml"
CELLS, REFUSED = cells.load_cases(EDGE_CASES)


def test_configuration_lists_the_cases_in_order():
    config = tomllib.loads(CONFIG.read_text())
    assert config["library"]["cells"] == list(CELLS)


# the draw's faults, as the repair issue gives them
@pytest.mark.parametrize("family, params", [
    ("guard_ring", {"kind": "p", "inner_width": 8.025, "inner_height": 2.925, "rows": 3}),
    ("guard_ring", {"kind": "n", "inner_width": 2.29, "inner_height": 3.015, "rows": 1}),
    ("guard_ring", {"kind": "n", "inner_width": 2.29, "inner_height": 16.475, "rows": 3}),
    ("guard_ring", {"kind": "p", "inner_width": 5.845, "inner_height": 9.085, "rows": 3}),
    ("guard_ring", {"kind": "p", "inner_width": 1.98, "inner_height": 2.925, "rows": 3}),
    ("guard_ring", {"kind": "p", "inner_width": 29.53, "inner_height": 3.865, "rows": 2}),
    ("guard_ring", {"kind": "n", "inner_width": 2.29, "inner_height": 9.465, "rows": 3}),
    ("guard_ring", {"kind": "p", "inner_width": 23.785, "inner_height": 2.93, "rows": 3}),
    ("mim", {"w": 4.17, "l": 2.01, "counts": (4, 3, 2)}),
])
def test_the_draws_faults_are_cells(family, params):
    assert (cells.FAMILIES[family], params) in CELLS.values()


@pytest.mark.parametrize("family, params", [
    ("pair", {"w": 2.0, "l": 0.155, "nf": 4}),
    ("mirror", {"w": 5.935, "l": 0.155, "diode": 4, "ratios": (1, 0.5), "device": "nfet_01v8_lvt"}),
    ("mirror", {"w": 1.97, "l": 0.155, "diode": 4, "ratios": (1.25, 0.5), "device": "nfet_01v8",
                "switch": {"w": 2.32, "l": 0.425, "nf": 3}}),
])
def test_the_draws_odd_lengths_are_refused_entries(family, params):
    assert any(function is cells.FAMILIES[family] and entry == params for function, entry, _ in REFUSED)


@pytest.mark.parametrize("function, params, message", REFUSED,
                         ids=[f"{entry[0].__name__}-{index}" for index, entry in enumerate(REFUSED, 1)])
def test_refused_sizes_are_refused_before_drawing(kit, tmp_path, magic_forbidden, function, params, message):
    with pytest.raises((devices.DeviceError, ValueError), match=message.replace(".", r"\.")):
        function(kit=kit, device_dir=tmp_path, **params)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("text, message", [
    (None, "No such file"),
    ("[[cell]\n", "Expected"),
    ("[[refused]]\nfamily = 'pair'\nparams = {}\nmessage = 'x'\n", r"needs \[\[cell\]\] entries"),
    ("[[cell]]\nname = 'a'\nfamily = 'pair'\nparams = {}\n[[other]]\n", r"takes only \[\[cell\]\]"),
    ("[[cell]]\nname = 'a'\nfamily = 'triode'\nparams = {}\n", "unknown family 'triode'"),
    ("[[cell]]\nname = 'a'\nfamily = 'pair'\n", "needs exactly family, name, params"),
    ("[[cell]]\nname = 'a'\nfamily = 'pair'\nparams = 3\n", "params is not a table"),
    ("[[cell]]\nname = 'A-1'\nfamily = 'pair'\nparams = {}\n", "'A-1' is not a cell name"),
    ("[[cell]]\nname = 'pair_s'\nfamily = 'pair'\nparams = {}\n", "pair_s is named twice"),
    ("[[cell]]\nname = 'ladder'\nfamily = 'ladder'\nparams = {}\n", "ladder is named like a schematic"),
    ("[[cell]]\nname = 'mirror_switch'\nfamily = 'mirror'\nparams = {}\n", "named like a schematic"),
    ("[[cell]]\nname = 'a'\nfamily = 'pair'\nparams = {}\n" * 2, "a is named twice"),
    ("[[cell]]\nname = 'a'\nfamily = 'pair'\nparams = {}\n[[refused]]\nfamily = 'pair'\nparams = {}\n",
     "refused entry 1 needs exactly family, message, params"),
])
def test_garbled_case_file_fails(tmp_path, text, message):
    path = tmp_path / "cases.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(cells.CaseError, match=message):
        cells.load_cases(path)


def test_build_command_takes_a_case_file(kit, tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text("[[cell]]\nname = 'ring_p_odd'\nfamily = 'guard_ring'\n"
                    "params = {kind = 'p', inner_width = 2.005, inner_height = 2.925, rows = 1}\n")
    out = tmp_path / "gds"
    assert cells.main(["--cases", str(path), "--out", str(out), "--devices", str(tmp_path / "devices")]) == 0
    assert (out / "ring_p_odd.gds").is_file()
    assert cells.main(["--cases", str(tmp_path / "missing.toml"), "--out", str(out)]) == 1


def cut_centres(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[name])))
    return [(box.center().x, box.center().y) for box in (polygon.bbox() for polygon in region.each())]


def pitches(centres):
    """Distances between neighbouring cuts along each row or column of a set of centres."""
    found = set()
    for axis in (0, 1):
        lines = {}
        for centre in centres:
            lines.setdefault(centre[1 - axis], []).append(centre[axis])
        for along in lines.values():
            along.sort()
            found |= {b - a for a, b in zip(along, along[1:])}
    return found


# the rows of a side whose centre falls half a grid step off once lost 5 nm of one pitch
@pytest.mark.parametrize("kind, width, height, rows", [
    ("p", 8.025, 2.925, 3),
    ("n", 2.29, 3.015, 1),
    ("p", 4.005, 4.015, 1),
])
def test_contacts_of_an_odd_side_keep_their_pitch(kit, tmp_path, kind, width, height, rows):
    layout = new_layout()
    primitive = cells.FAMILIES["guard_ring"](kind=kind, inner_width=width, inner_height=height, rows=rows,
                                             layout=layout, kit=kit, device_dir=tmp_path / "devices")
    gds = write_gds(layout, primitive.cell, tmp_path / "ring.gds")
    licon = [centre for centre in cut_centres(gds, "licon")
             if not (0 < centre[0] < width / DBU and 0 < centre[1] < height / DBU)]
    mcon = [centre for centre in cut_centres(gds, "mcon")
            if not (0 < centre[0] < width / DBU and 0 < centre[1] < height / DBU)]
    assert min(pitches(licon)) >= 340
    assert min(pitches(mcon)) >= 360


@pytest.mark.parametrize("x2", [3.0, 3.005, 3.01, 3.015])
def test_cut_row_is_evenly_pitched_wherever_its_centre_falls(x2):
    layout = new_layout()
    sketch = Sketch(layout, layout.create_cell("row"))
    count = sketch.cuts("licon", 0, 0, x2, 0.17, 0.17, 0.17)
    boxes = sorted(db.Region(sketch.cell.shapes(sketch.layer("licon"))).each(), key=lambda p: p.bbox().left)
    lefts = [polygon.bbox().left for polygon in boxes]
    assert count == len(lefts) == 9
    assert {b - a for a, b in zip(lefts, lefts[1:])} == {340}
    assert lefts[0] >= 0 and boxes[-1].bbox().right <= round(x2 / DBU)


# capacitor 2 lies in the middle row only, so its bottom spine is one trunk tall
def test_one_row_bottom_spine_holds_its_pin_label(kit, tmp_path):
    layout = new_layout()
    primitive = cells.FAMILIES["mim"](w=4.17, l=2.01, counts=(4, 3, 2), layout=layout, kit=kit,
                                      device_dir=tmp_path / "devices")
    assert [row.count("2") for row in primitive.params["pattern"]] == [0, 0, 3, 0, 0]
    top = primitive.cell
    metal = db.Region(top.shapes(layout.layer(*LAYERS["met3"])))
    labels = [shape.text for shape in top.shapes(layout.layer(*LAYERS["met3.pin"])).each() if shape.is_text()]
    assert sorted(text.string for text in labels) == ["B1", "B2", "B3", "VSS"]
    for text in labels:
        point = text.trans.disp
        assert metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count(), \
            f"{text.string} lies off its met3"


@pytest.mark.parametrize("width, height", [(29.705, 29.705), (29.705, 40.0), (40.0, 29.705)])
def test_ring_beyond_the_latchup_reach_is_refused(tmp_path, magic_forbidden, width, height):
    with pytest.raises(ValueError, match="one side must be at most 29.7 um"):
        cells.FAMILIES["guard_ring"](kind="p", inner_width=width, inner_height=height, device_dir=tmp_path)


@pytest.mark.parametrize("width, height", [(29.7, 29.7), (29.7, 40.0), (40.0, 29.7)])
def test_ring_within_the_latchup_reach_is_taken(width, height):
    guard.check("n", width, height, 1)


def test_primitive_whose_diffusion_the_ring_cannot_reach_is_refused(kit, tmp_path):
    with pytest.raises(ValueError, match="over 14.85 um from the ring in both x and y"):
        cells.FAMILIES["pair"](w=30.0, l=0.15, nf=32, layout=new_layout(), kit=kit, device_dir=tmp_path)


def test_reach_is_judged_on_the_diffusion_alone():
    layout = new_layout()
    sketch = Sketch(layout, layout.create_cell("far"))
    sketch.rect("met1", 0, 0, 40, 40)
    sketch.rect("diff", 0, 0, 1, 1)
    assert rings.ring_around(sketch) == (-0.5, -0.5, 40.5, 40.5)
    sketch.rect("diff", 20, 20, 21, 21)
    with pytest.raises(ValueError, match="latch-up"):
        rings.ring_around(sketch)


# five to seven licon rows left the mcon rows 0 to 20 nm of met1 across the band
@pytest.mark.parametrize("kind, rows", [("p", 5), ("n", 6), ("p", 7), ("n", 4)])
def test_mcon_rows_keep_met1_enclosure_across_the_band(kit, tmp_path, kind, rows):
    layout = new_layout()
    primitive = guard.guard_ring(kind=kind, inner_width=4.0, inner_height=4.0, rows=rows, layout=layout, kit=kit,
                                 device_dir=tmp_path / "devices")
    gds = write_gds(layout, primitive.cell, tmp_path / "ring.gds")
    band = round(guard.ring_width(rows) / DBU)
    inner = round(4.0 / DBU)
    mcon = [centre for centre in cut_centres(gds, "mcon") if not (0 < centre[0] < inner and 0 < centre[1] < inner)]
    half = round(0.085 / DBU)
    margin = round(0.03 / DBU)
    for x, y in mcon:
        across = min(abs(x - (-band / 2)), abs(x - (inner + band / 2)), abs(y - (-band / 2)), abs(y - (inner + band / 2)))
        assert across + half <= band / 2 - margin, f"mcon at ({x}, {y}) nm"


@pytest.mark.parametrize("count", [2, 3, 4])
def test_tracks_lie_on_the_grid_about_the_axis(count):
    for hundredths in range(100, 800):
        w = hundredths / 100
        try:
            track, rows = channel_tracks(w, [f"n{k}" for k in range(count)])
        except ValueError:
            continue
        width = round(track / DBU)
        centres = [round(y / DBU, 6) for y in rows.values()]
        assert width % 10 == 0 and track <= (w - 0.2 - 0.2 * (count - 1)) / count + 1e-9
        assert all(centre == int(centre) and int(centre) % 5 == 0 for centre in centres)
        assert sorted(centres) == sorted(-centre for centre in centres)
        assert max(centres) + width / 2 <= round((w / 2 - 0.1) / DBU)
