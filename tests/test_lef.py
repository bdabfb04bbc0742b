import os
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from alnrfcells import cells, devices, lef
from alnrfcells.lef import LefError
from decks import NETLIST
from symbols import labels, port_pins, read_top, symbol

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "lef"
COMMITTED = ROOT / "lef"
GDS = ROOT / "build" / "gds"
CELLS = list(cells.SIZES)

LEF_LAYERS = {(67, 16): "li1", (68, 16): "met1", (69, 16): "met2", (70, 16): "met3", (71, 16): "met4",
              (72, 16): "met5"}
PAIR_PORTS = ["D1", "D2", "G1", "G2", "S", "VSS"]


def built_lef(cell):
    path = BUILT / f"{cell}.lef"
    assert path.is_file(), f"{path} is missing; run make lef"
    return path.read_text()


def pins_of(text):
    """Each PIN of a LEF: its DIRECTION, USE and (layer, rect) pairs in um."""
    pins = {}
    for name, body in re.findall(r"(?ms)^  PIN (\S+)\s*$(.*?)^  END \1\s*$", text):
        assert name not in pins, f"PIN {name} twice"
        shapes, layer = [], None
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                shapes.append((layer, tuple(round(float(value), 3) for value in words[1:5])))
        found = {key: re.search(rf"(?m)^\s*{key} (\S+) ;", body) for key in ("DIRECTION", "USE")}
        pins[name] = {key.lower(): match and match.group(1) for key, match in found.items()} | {"shapes": shapes}
    return pins


def box_um(box):
    return tuple(round(value * 0.001, 3) for value in (box.left, box.bottom, box.right, box.top))


def edited_pair(tmp_path, edit):
    """A copy of pair_s.gds after edit(layout, top) in a folder of its own."""
    layout = db.Layout()
    layout.read(str(GDS / "pair_s.gds"))
    edit(layout, layout.top_cell())
    path = tmp_path / "gds" / "pair_s.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def labelled(layout, top, name):
    """The shapes of a top cell's layer that hold a label, the label and the pin shape under it."""
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        for label in shapes.each():
            if label.is_text() and label.text_string == name:
                point = label.text.position()
                pin = next(shape for shape in shapes.each() if not shape.is_text() and shape.bbox().contains(point))
                return shapes, label, pin
    raise AssertionError(f"no label {name}")


def drop_port(name):
    def edit(layout, top):
        shapes, label, pin = labelled(layout, top, name)
        shapes.erase(label)
        shapes.erase(pin)
    return edit


def move_label(name, offset):
    def edit(layout, top):
        _, label, pin = labelled(layout, top, name)
        box = pin.bbox()
        label.text = db.Text(name, db.Trans(db.Vector(box.right + offset, box.center().y)))
    return edit


# committed views

@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_is_the_built_one(cell):
    committed = COMMITTED / f"{cell}.lef"
    built = built_lef(cell)
    assert committed.is_file(), f"{committed} is missing; run make lef-update and commit lef/"
    assert committed.read_text() == built, f"{committed} differs from the built one; run make lef-update and commit lef/"


def test_committed_lefs_are_the_library_cells():
    expected = list(CELLS) + list(lef.STAGE_CELLS)
    assert sorted(path.stem for path in COMMITTED.glob("*.lef")) == sorted(expected), "run make lef-update"


def test_stage_lef_gives_the_stage_directions():
    text = (COMMITTED / "stage3.lef").read_text()
    assert text.splitlines()[0].startswith("# written by make lef") and "stage3.gds" in text.splitlines()[0]
    assert lef.direction("stage3", "INP") == ("INPUT", "ANALOG")
    assert lef.direction("stage3", "GAIN0") == ("INPUT", "SIGNAL")
    assert lef.direction("stage3", "OUTN") == ("OUTPUT", "ANALOG")
    assert lef.direction("stage30", "INP") is None


def test_lef_names_its_generator():
    first = (COMMITTED / "pair_s.lef").read_text().splitlines()[0]
    assert first.startswith("# written by make lef") and "pair_s.gds" in first


# pins and size

@pytest.mark.parametrize("cell", CELLS)
def test_each_port_is_one_pin_on_its_pin_shape(cell):
    layout, top = read_top(GDS / f"{cell}.gds", cell)
    _, ports = symbol(cell)
    port_pins(layout, top, ports, set(LEF_LAYERS))
    pins = pins_of(built_lef(cell))

    assert sorted(pins) == sorted(ports)
    assert len(re.findall(r"(?m)^  PIN ", built_lef(cell))) == len(ports)
    for text, layer, under in labels(layout, top):
        assert pins[text]["shapes"] == [(LEF_LAYERS[layer], box_um(under[0]))], text


@pytest.mark.parametrize("cell", CELLS)
def test_supplies_are_power_and_ground(cell):
    pins = pins_of(built_lef(cell))
    supplies = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
    assert supplies.keys() & pins.keys()
    for name in supplies.keys() & pins.keys():
        assert (pins[name]["direction"], pins[name]["use"]) == supplies[name], name


@pytest.mark.parametrize("cell", CELLS)
def test_every_port_has_a_direction(cell):
    _, ports = symbol(cell)
    unknown = [port for port in ports if lef.direction(cell, port) is None]
    assert not unknown, f"add {' '.join(unknown)} of {cell} to DIRECTIONS in alnrfcells.lef"
    pins = pins_of(built_lef(cell))
    for port in ports:
        assert (pins[port]["direction"], pins[port]["use"]) == lef.direction(cell, port), port


@pytest.mark.parametrize("cell", CELLS)
def test_size_is_the_layout_box(cell):
    layout, top = read_top(GDS / f"{cell}.gds", cell)
    box = top.bbox()
    text = built_lef(cell)
    origin = re.search(r"(?m)^  ORIGIN (\S+) (\S+) ;", text).groups()
    size = re.search(r"(?m)^  SIZE (\S+) BY (\S+) ;", text).groups()

    assert tuple(float(value) for value in size) == (round(box.width() * 0.001, 3), round(box.height() * 0.001, 3))
    assert tuple(float(value) for value in origin) == (round(-box.left * 0.001, 3), round(-box.bottom * 0.001, 3))


def test_direction_table():
    assert lef.direction("mirror_m", "VDD") == ("INOUT", "POWER")
    assert lef.direction("mim_s", "VSS") == ("INOUT", "GROUND")
    assert lef.direction("pair_split_s", "G1") == ("INPUT", "ANALOG")
    assert lef.direction("mirror_s", "OUT2") == ("OUTPUT", "ANALOG")
    assert lef.direction("ladder_m", "G3") == ("INPUT", "SIGNAL")
    assert lef.direction("ring_n_s", "VDD") == ("INOUT", "POWER")
    assert lef.direction("pair_s", "T1") is None
    assert lef.direction("nocell", "G1") is None
    assert lef.direction("pairs_s", "G1") is None


# the writer

def test_writing_again_gives_the_same_bytes(kit, tmp_path):
    out = lef.write("pair_s", GDS / "pair_s.gds", tmp_path / "pair_s.lef", PAIR_PORTS, kit)
    assert out.read_bytes() == (BUILT / "pair_s.lef").read_bytes()


def test_pins_follow_the_given_port_order(kit, tmp_path):
    order = ["VSS", "S", "G2", "G1", "D2", "D1"]
    out = lef.write("pair_s", GDS / "pair_s.gds", tmp_path / "pair_s.lef", order, kit)
    assert list(pins_of(out.read_text())) == order


def test_missing_gds_fails_and_removes_the_old_lef(tmp_path, magic_forbidden):
    out = tmp_path / "lef" / "pair_s.lef"
    out.parent.mkdir()
    out.write_text("an old view\n")

    with pytest.raises(LefError, match="is missing"):
        lef.write("pair_s", tmp_path / "pair_s.gds", out, PAIR_PORTS)
    assert not out.exists()


def test_empty_gds_fails(tmp_path, magic_forbidden):
    gds = tmp_path / "pair_s.gds"
    gds.touch()
    with pytest.raises(LefError, match="is empty"):
        lef.write("pair_s", gds, tmp_path / "pair_s.lef", PAIR_PORTS)


@pytest.mark.parametrize("content", [b"not a stream file\n" * 8, "truncated"])
def test_garbled_gds_fails(tmp_path, magic_forbidden, content):
    if content == "truncated":
        content = (GDS / "pair_s.gds").read_bytes()[:3000]
    gds = tmp_path / "pair_s.gds"
    gds.write_bytes(content)
    with pytest.raises(LefError, match="cannot be read"):
        lef.write("pair_s", gds, tmp_path / "pair_s.lef", PAIR_PORTS)


def test_gds_without_top_cell_fails(tmp_path, magic_forbidden):
    gds = tmp_path / "pair_s.gds"
    db.Layout().write(str(gds))
    with pytest.raises(LefError, match="top cells are none"):
        lef.write("pair_s", gds, tmp_path / "pair_s.lef", PAIR_PORTS)


def test_gds_of_another_cell_fails(tmp_path, magic_forbidden):
    gds = tmp_path / "pair_s.gds"
    shutil.copy(GDS / "pair_m.gds", gds)
    with pytest.raises(LefError, match=r"top cells are \['pair_m'\]"):
        lef.write("pair_s", gds, tmp_path / "pair_s.lef", PAIR_PORTS)


def test_gds_with_two_top_cells_fails(tmp_path, magic_forbidden):
    gds = edited_pair(tmp_path, lambda layout, top: layout.create_cell("stray"))
    with pytest.raises(LefError, match="exactly one top cell"):
        lef.write("pair_s", gds, tmp_path / "pair_s.lef", PAIR_PORTS)


def test_port_missing_from_the_labels_fails(tmp_path, magic_forbidden):
    gds = edited_pair(tmp_path, drop_port("G2"))
    with pytest.raises(LefError, match="port G2 has no pin label"):
        lef.write("pair_s", gds, tmp_path / "pair_s.lef", PAIR_PORTS)


def test_label_that_is_no_port_fails(tmp_path, magic_forbidden):
    with pytest.raises(LefError, match="label VSS .* is no port"):
        lef.write("pair_s", GDS / "pair_s.gds", tmp_path / "pair_s.lef", PAIR_PORTS[:-1])


def test_label_just_off_its_pin_shape_fails(tmp_path, magic_forbidden):
    gds = edited_pair(tmp_path, move_label("G1", 5))
    with pytest.raises(LefError, match="label G1 on 70/16 has no pin shape under it"):
        lef.write("pair_s", gds, tmp_path / "pair_s.lef", PAIR_PORTS)


def test_label_on_the_edge_of_its_pin_shape_is_a_port(tmp_path):
    gds = edited_pair(tmp_path, move_label("G1", 0))
    ports, _ = lef.read_layout(gds, "pair_s")
    assert ports == sorted(PAIR_PORTS)


def test_writer_command_fails_on_a_missing_port(tmp_path, capsys, magic_forbidden):
    gds = edited_pair(tmp_path, drop_port("D1"))
    status = lef.main(["pair_s", "--gds", str(gds.parent), "--out", str(tmp_path / "lef"),
                       "--netlist", str(NETLIST)])
    assert status == 1
    assert "port D1 has no pin label" in capsys.readouterr().err
    assert not (tmp_path / "lef" / "pair_s.lef").exists()


def test_writer_command_refuses_an_unknown_cell(tmp_path):
    with pytest.raises(SystemExit) as stop:
        lef.main(["nocell", "--out", str(tmp_path)])
    assert stop.value.code == 2


def test_strays_are_removed(tmp_path):
    for name in ("pair_s", "gone"):
        (tmp_path / f"{name}.lef").write_text("MACRO\n")
    (tmp_path / "notes.txt").write_text("kept\n")
    lef.remove_strays(tmp_path, ["pair_s", "pair_m"])
    assert sorted(path.name for path in tmp_path.iterdir()) == ["notes.txt", "pair_s.lef"]


def script_instead(monkeypatch, body):
    """Have Magic run body, with {lef} standing for the file it should write, in place of the writer's script."""
    def script(cell, gds, lef_path, ports, bbox):
        return body.format(lef=lef_path, built=BUILT / "pair_s.lef") + "\nquit -noprompt\n"
    monkeypatch.setattr(lef, "tcl_script", script)


def test_tcl_error_leaves_no_lef(kit, tmp_path, monkeypatch):
    script_instead(monkeypatch, 'error "deliberate"\nlef write {{{lef}}}')
    with pytest.raises(LefError, match="Magic wrote no LEF"):
        lef.write("pair_s", GDS / "pair_s.gds", tmp_path / "pair_s.lef", PAIR_PORTS, kit)
    assert not list(tmp_path.glob("*.lef"))


def test_empty_lef_fails(kit, tmp_path, monkeypatch):
    script_instead(monkeypatch, "close [open {{{lef}}} w]")
    with pytest.raises(LefError, match="empty LEF"):
        lef.write("pair_s", GDS / "pair_s.gds", tmp_path / "pair_s.lef", PAIR_PORTS, kit)
    assert not list(tmp_path.glob("*.lef"))


def test_stale_lef_fails(kit, tmp_path, monkeypatch):
    script_instead(monkeypatch, "file copy {{{built}}} {{{lef}}}\nfile mtime {{{lef}}} 0")
    with pytest.raises(LefError, match="stale LEF"):
        lef.write("pair_s", GDS / "pair_s.gds", tmp_path / "pair_s.lef", PAIR_PORTS, kit)
    assert not list(tmp_path.glob("*.lef"))


def test_missing_magic_fails(kit, tmp_path, monkeypatch, magic_forbidden):
    path = [folder for folder in os.environ["PATH"].split(os.pathsep) if not shutil.which("magic", path=folder)]
    monkeypatch.setenv("PATH", os.pathsep.join(path))
    with pytest.raises(LefError, match="magic is not on PATH"):
        lef.write("pair_s", GDS / "pair_s.gds", tmp_path / "pair_s.lef", PAIR_PORTS, kit)


def test_kit_not_installed_fails(tmp_path, magic_forbidden):
    with pytest.raises(devices.DeviceError, match="'nokit' is not installed"):
        lef.write("pair_s", GDS / "pair_s.gds", tmp_path / "pair_s.lef", PAIR_PORTS, "nokit")


# the LEF's own check

def test_built_lef_passes_the_check():
    text = built_lef("pair_s")
    _, box = lef.read_layout(GDS / "pair_s.gds", "pair_s")
    assert list(lef.check_lef(text, "pair_s", PAIR_PORTS, box)["pins"]) == PAIR_PORTS


def pin_block(text, name):
    return re.search(rf"(?ms)^  PIN {name}\s*$.*?^  END {name}\n", text).group(0)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(pin_block(text, "G2"), ""), "lacks PIN G2"),
    (lambda text: text.replace(pin_block(text, "G2"), pin_block(text, "G2") * 2), "PIN G2 twice"),
    (lambda text: text.replace(pin_block(text, "G2"), pin_block(text, "G2").replace("G2", "X9")), "extra PIN X9"),
    (lambda text: text.replace("USE GROUND", "USE SIGNAL"), "PIN VSS is INOUT SIGNAL"),
    (lambda text: text.replace("DIRECTION INOUT ;\n    USE GROUND ;\n", ""), "PIN VSS is None None"),
    (lambda text: text.replace(pin_block(text, "D1"), "").replace("  OBS\n", pin_block(text, "D1") + "  OBS\n"), "order"),
    (lambda text: re.sub(r"(?m)^        RECT .*\n(?=    END\n  END G1)", "", text), "PIN G1 has no geometry"),
    (lambda text: text.replace("SIZE 11.560 BY", "SIZE 11.565 BY"), "not the layout's box"),
    (lambda text: text.replace("ORIGIN 2.715 3.700", "ORIGIN 2.715 3.695"), "not the layout's box"),
    (lambda text: text.replace("MACRO pair_s", "MACRO pair_m").replace("END pair_s", "END pair_m"), "not pair_s"),
    (lambda text: text.replace("MACRO pair_s\n", ""), "one MACRO, found 0"),
    (lambda text: text.replace("END pair_s\n", ""), "not closed"),
    (lambda text: re.sub(r"(?m)^  SIZE .*\n", "", text), "no ORIGIN or no SIZE"),
    (lambda text: text.replace("  END G1\n", ""), "PIN that is not closed"),
])
def test_garbled_lef_is_refused(change, message):
    text = built_lef("pair_s")
    _, box = lef.read_layout(GDS / "pair_s.gds", "pair_s")
    with pytest.raises(LefError, match=message):
        lef.check_lef(change(text), "pair_s", PAIR_PORTS, box)


# ports from the schematic

def test_ports_are_read_from_the_subcircuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pair_s_wide X\n.ends\n.subckt pair_s D1 D2 G1\n+ G2 S VSS w=2 l=0.15\n.ends\n")
    assert lef.netlist_ports(netlist, "pair_s") == PAIR_PORTS
    assert lef.netlist_ports(NETLIST, "mirror_m") == ["IN", "OUT1", "OUT2", "VDD", "VSS"]


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    (".subckt pair_m D1 D2 G1 G2 S VSS\n.ends\n", "no subcircuit pair_s"),
    (".subckt pair_s w=2\n.ends\n", "has no ports"),
])
def test_netlist_without_the_ports_fails(tmp_path, text, message):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    with pytest.raises(LefError, match=message):
        lef.netlist_ports(netlist, "pair_s")
