import klayout.db as db
import pytest

from alnrfcells import lef, pair, sizing, stage
from alnrfcells.layout import DBU, LAYERS, new_layout


@pytest.fixture(scope="module")
def drawn(kit, tmp_path_factory):
    """Stage 3 at the committed sizes, drawn once for this module."""
    folder = tmp_path_factory.mktemp("stage")
    return stage.build(3, folder / "gds", sizing.read_sizes(), folder / "devices", kit)


def test_ports_are_the_schematics_each_on_a_pin_shape(drawn):
    labels, _ = lef.read_layout(drawn, "stage3")
    assert sorted(labels) == sorted(stage.PORTS)


def test_ports_match_the_stage_subcircuit(netlist_rf_vga):
    assert tuple(lef.netlist_ports(netlist_rf_vga, "stage3")) == stage.PORTS


@pytest.fixture
def netlist_rf_vga():
    path = stage.sizing.SIZES.parents[2] / "build" / "xschem" / "rf_vga.spice"
    assert path.is_file(), f"{path} is missing; run make netlists"
    return path


def trunk(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    pins = top.shapes(layout.layer(*LAYERS["met3.pin"]))
    point = next(shape.text.position() for shape in pins.each() if shape.is_text() and shape.text_string == name)
    metal = db.Region(top.shapes(layout.layer(*LAYERS["met3"]))).merged()
    return next(polygon.bbox() for polygon in metal.each() if polygon.bbox().contains(point))


def test_output_trunks_are_alike(drawn):
    outp, outn = trunk(drawn, "OUTP"), trunk(drawn, "OUTN")
    assert outp.height() == outn.height() and outp.width() == outn.width()
    assert outp.bottom == outn.bottom


def test_rebuild_gives_same_bytes(kit, drawn, tmp_path):
    again = stage.build(3, tmp_path / "gds", sizing.read_sizes(), drawn.parents[1] / "devices", kit)
    assert again.read_bytes() == drawn.read_bytes()


@pytest.mark.parametrize("index", [0, 6])
def test_stage_outside_the_five_is_refused(index):
    with pytest.raises(stage.StageError, match=f"stage {index} is not one of"):
        stage.stage(index, sizes=sizing.read_sizes())


def test_stub_through_another_shape_is_refused(kit, tmp_path):
    layout = new_layout()
    drawn = pair.pair(w=2.0, l=0.15, nf=4, split=True, name="blocked", layout=layout, kit=kit,
                      device_dir=tmp_path / "devices")
    placed = stage.Placed("pair", drawn, 0.0, 0.0, layout)
    x1, y1, x2, y2 = placed.track("D1", "met2")
    edge = placed.bbox()[2]
    # a met2 shape of another net just inside the ring, on the track's line
    drawn.cell.shapes(layout.layer(*LAYERS["met2"])).insert(
        db.DBox(edge - 0.6, y1, edge - 0.5, y2).to_itype(DBU))
    sketch = stage.StageSketch(layout, layout.create_cell("top"))
    with pytest.raises(stage.StageError, match="would come within spacing of another shape"):
        stage.right_stub(sketch, placed, "D1", edge + 2.0)


def test_stub_on_a_clear_path_is_drawn(kit, tmp_path):
    layout = new_layout()
    drawn = pair.pair(w=2.0, l=0.15, nf=4, split=True, name="clear", layout=layout, kit=kit,
                      device_dir=tmp_path / "devices")
    placed = stage.Placed("pair", drawn, 0.0, 0.0, layout)
    top = layout.create_cell("top")
    sketch = stage.StageSketch(layout, top)
    edge = placed.bbox()[2]
    stage.right_stub(sketch, placed, "D1", edge + 2.0)
    assert not top.shapes(layout.layer(*LAYERS["via2"])).is_empty()


def test_missing_port_label_is_refused(kit, tmp_path):
    layout = new_layout()
    drawn = pair.pair(w=2.0, l=0.15, nf=4, split=True, name="labels", layout=layout, kit=kit,
                      device_dir=tmp_path / "devices")
    placed = stage.Placed("pair", drawn, 0.0, 0.0, layout)
    with pytest.raises(stage.StageError, match="has no label OUT9"):
        placed.track("OUT9")
