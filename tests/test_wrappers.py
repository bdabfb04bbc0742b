import os
import re
import subprocess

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
    ("mirror", {"w": 2.5, "l": 0.5, "diode": 2, "ratios": (1, 1, 1), "device": "nfet_01v8",
                "switch": {"w": 1.0, "l": 8.0, "device": "nfet_01v8"}}, "nfet_01v8 switch and 3 outputs"),
    ("mirror", {"w": 2.0, "l": 0.5, "diode": 1, "ratios": (4,), "device": "nfet_01v8",
                "switch": {"w": 1.0, "l": 8.0}}, "nfet_01v8_lvt switch and 1 outputs"),
    ("mirror", {"w": 2.0, "l": 0.5, "diode": 1, "ratios": (4,), "device": "nfet_01v8_lvt",
                "switch": {"w": 1.0, "l": 8.0, "device": "nfet_01v8"}}, "nfet_01v8_lvt with a nfet_01v8 switch"),
    ("mim", {"w": 5.0, "l": 5.0, "counts": (2, 2, 2, 2)}, "holds 4 capacitors"),
    ("mim", {"w": 5.0, "l": 5.0, "counts": ()}, "holds 0 capacitors"),
])
def test_a_combination_without_a_schematic_is_refused(family, params, message):
    with pytest.raises(ValueError, match=message):
        wrappers.template(cells.FAMILIES[family], params)


REPLICA = {"w": 1.0, "l": 8.0, "nf": 1, "device": "nfet_01v8"}


# the bias mirror at one diode unit to four, stage 1's sink mirror, and the split-tail capacitors
# of stage 1 and of stages 2 to 5
@pytest.mark.parametrize("family, params, schematic, values", [
    ("mirror", {"w": 2.0, "l": 0.5, "diode": 1, "ratios": (4,), "device": "nfet_01v8", "switch": REPLICA},
     "mirror_replica_single",
     {"w": 2.0, "l": 0.5, "diode": 2, "out1": 8, "dummies": 2, "switch_w": 1.0, "switch_l": 8.0, "switch_nf": 1}),
    ("mirror", {"w": 2.0, "l": 0.5, "diode": 1, "ratios": (32, 32), "device": "nfet_01v8", "switch": REPLICA},
     "mirror_replica",
     {"w": 2.0, "l": 0.5, "diode": 2, "out1": 64, "out2": 64, "dummies": 2, "switch_w": 1.0, "switch_l": 8.0,
      "switch_nf": 1}),
    ("mim", {"w": 10.0, "l": 10.0, "counts": (24,)}, "mim1", {"w": 10.0, "l": 10.0, "n1": 24, "dummies": 24}),
    ("mim", {"w": 10.0, "l": 10.0, "counts": (6,)}, "mim1", {"w": 10.0, "l": 10.0, "n1": 6, "dummies": 14}),
])
def test_amplifier_mirrors_and_tail_capacitors_have_schematics(family, params, schematic, values):
    assert wrappers.template(cells.FAMILIES[family], params) == (schematic, values)


def pins(path, pattern):
    return re.findall(pattern, path.read_text(), re.M)


@pytest.mark.parametrize("schematic, ports", [
    ("mirror_replica", ["IN", "OUT1", "OUT2", "VDD", "VSS"]),
    ("mirror_replica_single", ["IN", "OUT1", "VDD", "VSS"]),
    ("mim1", ["T1", "B1", "VSS"]),
])
def test_replica_and_one_capacitor_schematics_have_the_primitives_ports(schematic, ports):
    assert pins(SYMBOLS / f"{schematic}.sym", r"^B 5 .*\{name=(\S+) dir=") == ports
    assert pins(SYMBOLS / f"{schematic}.sch", r"^C \{iopin\.sym\} .*\{name=p\d+ lab=(\S+)\}$") == ports


# the same invocation as the edge-sizes target of the Makefile; xschem keeps only the last --tcl
def netlist(folder, top):
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
               "--tcl", f"set lvs_netlist 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :{folder}",
               "-o", str(folder), str(top)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"HOME": str(home)})
    path = folder / f"{top.stem}.spice"
    assert done.returncode == 0 and path.is_file(), done.stdout + done.stderr
    return path.read_text()


def devices_of(text, cell):
    """(name, model, W, L, m) of every device line of a cell's subcircuit, continuation lines joined."""
    block = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends$", text)
    assert block, f"{cell} is not in the netlist"
    lines = block[0].replace("\n+", "").splitlines()
    found = []
    for line in lines:
        if not line.startswith("X"):
            continue
        words = line.split()
        values = dict(word.split("=", 1) for word in words if "=" in word)
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        found.append((words[0], model, values["W"], values["L"], values["m"]))
    return found


def test_replica_and_one_capacitor_wrappers_netlist_with_every_size_a_number(tmp_path):
    cases = {
        "replica_odd": (cells.FAMILIES["mirror"], {"w": 2.03, "l": 0.57, "diode": 2, "ratios": (1, 0.5),
                                                   "device": "nfet_01v8",
                                                   "switch": {"w": 0.98, "l": 7.99, "nf": 2, "device": "nfet_01v8"}}),
        "replica_bias": (cells.FAMILIES["mirror"], {"w": 2.0, "l": 0.5, "diode": 1, "ratios": (4,),
                                                    "device": "nfet_01v8", "switch": REPLICA}),
        "mim_one_odd": (cells.FAMILIES["mim"], {"w": 4.17, "l": 2.01, "counts": (5,)}),
    }
    top = wrappers.write(cases, tmp_path, "edge", "replica mirrors and a one-capacitor array")
    text = netlist(tmp_path, top)
    assert "@" not in text

    nfet = "sky130_fd_pr__nfet_01v8"
    assert devices_of(text, "replica_odd") == [
        ("XMD", nfet, "2.03", "0.57", "4"), ("XM1", nfet, "2.03", "0.57", "4"), ("XM2", nfet, "2.03", "0.57", "2"),
        ("XMX", nfet, "2.03", "0.57", "2"), ("XMS", nfet, "0.98", "7.99", "2")]
    assert devices_of(text, "replica_bias") == [
        ("XMD", nfet, "2", "0.5", "2"), ("XM1", nfet, "2", "0.5", "8"), ("XMX", nfet, "2", "0.5", "2"),
        ("XMS", nfet, "1", "8", "1")]
    cap = "sky130_fd_pr__cap_mim_m3_1"
    assert devices_of(text, "mim_one_odd") == [("XC1", cap, "4.17", "2.01", "5"), ("XCD", cap, "4.17", "2.01", "15")]

    # the switch joins IN to the diode's drain with its gate on VDD
    switch = re.search(r"(?m)^XMS (\S+) (\S+) (\S+) (\S+) ", re.search(
        r"(?ms)^\.subckt replica_bias .*?^\.ends$", text)[0])
    assert switch.groups() == ("IN", "VDD", "DD", "VSS")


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
@pytest.mark.xfail(strict=True, raises=ValueError,
                   reason="the mirror schematics fix the device, the switch and the number of outputs")
@pytest.mark.parametrize("params", [
    {"w": 2.0, "l": 0.5, "diode": 2, "ratios": (1,), "device": "nfet_01v8_lvt"},
    {"w": 2.0, "l": 0.5, "diode": 2, "ratios": (1, 1), "device": "nfet_01v8"},
    {"w": 2.5, "l": 0.5, "diode": 2, "ratios": (1, 1, 1), "device": "nfet_01v8"},
    {"w": 2.0, "l": 0.5, "diode": 2, "ratios": (1, 1), "device": "nfet_01v8_lvt", "switch": {"w": 2.0, "l": 0.15}},
    {"w": 2.0, "l": 0.5, "diode": 2, "ratios": (1,), "device": "nfet_01v8", "switch": {"w": 2.0, "l": 0.15}},
    {"w": 2.5, "l": 0.5, "diode": 2, "ratios": (1, 1, 1), "device": "nfet_01v8", "switch": REPLICA},
])
def test_every_legal_mirror_has_a_schematic(params):
    wrappers.template(cells.FAMILIES["mirror"], params)


@pytest.mark.xfail(strict=True, raises=ValueError,
                   reason="the series schematic holds two segments a half, and none holds res_generic_po")
@pytest.mark.parametrize("params", [
    {"kind": "res_xhigh_po_0p35", "l": 1.0, "segments": 4, "join": "series"},
    {"kind": "res_generic_po", "w": 0.41, "l": 1.65, "segments": 2, "join": "parallel"},
])
def test_every_legal_resistor_array_has_a_schematic(params):
    wrappers.template(cells.FAMILIES["resistors"], params)


@pytest.mark.xfail(strict=True, raises=ValueError, reason="the MIM schematics hold one to three capacitors")
def test_every_legal_mim_array_has_a_schematic():
    wrappers.template(cells.FAMILIES["mim"], {"w": 5.0, "l": 5.0, "counts": (2, 2, 2, 2)})


# the stage cells will call the primitives at the amplifier's own sizes
AMPLIFIER = sizing.primitives(sizing.read_sizes(ROOT / "xschem" / "rf_vga" / "sizes.spice"))


@pytest.mark.parametrize("name", list(AMPLIFIER))
def test_every_primitive_of_the_sized_amplifier_has_a_schematic(name):
    function, params = AMPLIFIER[name]
    wrappers.template(function, params)
