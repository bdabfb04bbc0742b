import re

import pytest
from decks import ROOT
from symbols import SYMBOLS, symbol, symbol_schematic

from alnrfcells import cells, sizing, wrappers


@pytest.mark.parametrize("name", list(cells.SIZES))
def test_template_of_each_sized_cell_is_its_committed_symbols(name):
    function, params = cells.SIZES[name]
    schematic, values = wrappers.template(function, params)
    committed, _ = symbol(name)
    written = dict(word.split("=", 1) for word in wrappers.template_text(values).split())
    assert written == committed
    assert symbol_schematic(name) == f"{schematic}.sch"


@pytest.mark.parametrize("family, params, message", [
    ("mirror", {"w": 2.0, "l": 0.5, "diode": 2, "ratios": (1,), "device": "nfet_01v8_lvt"}, "1 outputs and no switch"),
    ("mirror", {"w": 2.0, "l": 0.5, "diode": 2, "ratios": (1, 1), "device": "nfet_01v8"}, "2 outputs and no switch"),
    ("mirror", {"w": 2.0, "l": 0.5, "diode": 2, "ratios": (1, 1), "device": "nfet_01v8_lvt",
                "switch": {"w": 2.0, "l": 0.15}}, "nfet_01v8_lvt with a nfet_01v8_lvt switch"),
    ("resistors", {"kind": "res_xhigh_po_0p35", "l": 1.0, "segments": 4, "join": "series"}, "not 4"),
    ("resistors", {"kind": "res_generic_po", "w": 0.41, "l": 1.65, "segments": 2, "join": "parallel"},
     "holds res_generic_po"),
    ("mim", {"w": 5.0, "l": 5.0, "counts": (2, 2, 2, 2)}, "holds 4 capacitors"),
])
def test_a_combination_without_a_schematic_is_refused(family, params, message):
    with pytest.raises(ValueError, match=message):
        wrappers.template(cells.FAMILIES[family], params)


def test_symbol_keeps_the_schematics_own_pins(tmp_path):
    cases = {"mim_odd": (cells.FAMILIES["mim"], {"w": 4.17, "l": 2.01, "counts": (4, 3, 2)}),
             "ring_odd": (cells.FAMILIES["guard_ring"], {"kind": "n", "inner_width": 2.29, "inner_height": 3.015})}
    top = wrappers.write(cases, tmp_path, "edge", "two cells")
    assert top == tmp_path / "edge.sch"
    assert re.findall(r"^C \{(\S+)\.sym\}", top.read_text(), re.M) == ["mim_odd", "ring_odd"]

    text = (tmp_path / "mim_odd.sym").read_text()
    base = (SYMBOLS / "mim3.sym").read_text()
    assert re.findall(r"^B 5 .*$", text, re.M) == re.findall(r"^B 5 .*$", base, re.M)
    assert 'template="name=x1 w=4.17 l=2.01 n1=4 n2=3 n3=2 dummies=16"\nschematic=mim3.sch\n' in text
    assert "inner_height=3.015 rows=1" in (tmp_path / "ring_odd.sym").read_text()


def test_symbol_without_a_template_line_fails(tmp_path):
    (tmp_path / "pair.sym").write_text("v {xschem version=3.4.5 file_version=1.2}\nK {type=subcircuit}\n")
    with pytest.raises(ValueError, match="no single template line"):
        wrappers.symbol_text("pair", {"w": 2}, symbols=tmp_path)


def test_command_fails_on_a_case_without_a_schematic(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text("[[cell]]\nname = 'mirror_one'\nfamily = 'mirror'\n"
                    "params = {w = 2.0, l = 0.5, diode = 2, ratios = [1], device = 'nfet_01v8_lvt'}\n")
    assert wrappers.main([str(path), "--out", str(tmp_path / "out"), "--top", "edge"]) == 1
    assert not (tmp_path / "out" / "edge.sch").exists()


# legal parameter sets of the primitives that no family schematic can express yet, so no
# LVS of them can be run; listed misses
@pytest.mark.xfail(strict=True, reason="the three mirror schematics fix the device and the number of outputs")
@pytest.mark.parametrize("params", [
    {"w": 2.0, "l": 0.5, "diode": 2, "ratios": (1,), "device": "nfet_01v8_lvt"},
    {"w": 2.0, "l": 0.5, "diode": 2, "ratios": (1, 1), "device": "nfet_01v8"},
    {"w": 2.5, "l": 0.5, "diode": 2, "ratios": (1, 1, 1), "device": "nfet_01v8"},
])
def test_every_legal_mirror_has_a_schematic(params):
    wrappers.template(cells.FAMILIES["mirror"], params)


@pytest.mark.xfail(strict=True, reason="the series schematic holds two segments a half, and none holds res_generic_po")
@pytest.mark.parametrize("params", [
    {"kind": "res_xhigh_po_0p35", "l": 1.0, "segments": 4, "join": "series"},
    {"kind": "res_generic_po", "w": 0.41, "l": 1.65, "segments": 2, "join": "parallel"},
])
def test_every_legal_resistor_array_has_a_schematic(params):
    wrappers.template(cells.FAMILIES["resistors"], params)


@pytest.mark.xfail(strict=True, reason="the MIM schematics hold two or three capacitors")
def test_every_legal_mim_array_has_a_schematic():
    wrappers.template(cells.FAMILIES["mim"], {"w": 5.0, "l": 5.0, "counts": (2, 2, 2, 2)})


# the stage cells will call the primitives at the amplifier's own sizes
@pytest.mark.xfail(strict=True, reason="the sinks' mirrors have an nfet_01v8 replica switch, the bias mirror one "
                                       "output with a switch, and the tail array five capacitors, which no family "
                                       "schematic holds")
def test_every_primitive_of_the_sized_amplifier_has_a_schematic():
    sizes = sizing.read_sizes(ROOT / "xschem" / "rf_vga" / "sizes.spice")
    missing = []
    for name, (function, params) in sizing.primitives(sizes).items():
        if function is None:
            continue
        try:
            wrappers.template(function, params)
        except ValueError:
            missing.append(name)
    assert not missing, f"no schematic for {', '.join(missing)}"
