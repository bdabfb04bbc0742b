import re
from pathlib import Path

import pytest
from decks import ROOT

from alnrfcells import schematic, sizing

BLOCK_NETLIST = ROOT / "build" / "xschem" / "rf_vga.spice"
COMMITTED = ROOT / "xschem" / "rf_vga" / "sized"
DEVICE = re.compile(r"^(X\w+) (.*?) (sky130_fd_pr__\w+) (.*)$")


@pytest.fixture(scope="module")
def sizes():
    return sizing.read_sizes(ROOT / sizing.SIZES)


@pytest.fixture(scope="module")
def blocks():
    """{subcircuit: {device: (nets, model, {parameter: text})}} of the block's netlist."""
    assert BLOCK_NETLIST.is_file(), f"{BLOCK_NETLIST} is missing; run make netlists"
    text = re.sub(r"\n\+", " ", BLOCK_NETLIST.read_text())
    found = {}
    for match in re.finditer(r"(?ms)^\.subckt (\w+) ([^\n]*)\n(.*?)^\.ends$", text):
        devices = {}
        for line in match[3].splitlines():
            device = DEVICE.match(line)
            if device:
                params = dict(re.findall(r"(\w+)=('[^']*'|\S+)", device[4]))
                devices[device[1]] = (device[2].split(), device[3], params)
        found[match[1]] = devices
    return found


def instances(name):
    text = BLOCK_NETLIST.read_text()
    body = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends$", text)
    assert body, f"{name} is not in the block's netlist"
    return {line.split()[0]: line.split()[1:] for line in body[0].splitlines() if line.startswith("x")}


def size(device):
    _, _, params = device
    return float(params["W"]), float(params["L"]), int(params["m"])


def test_every_device_size_is_a_number(blocks):
    for cell, devices in blocks.items():
        for name, (_, _, params) in devices.items():
            for key in ("W", "L", "m"):
                assert re.fullmatch(r"[\d.]+(e-?\d+)?", params[key]), f"{cell}/{name} has {key}={params[key]}"


def test_every_device_carries_its_finger_count_to_the_kits_mismatch(blocks):
    # the kit scales a device's mismatch by mult, and ngspice multiplies it by m
    for cell, devices in blocks.items():
        for name, (_, model, params) in devices.items():
            if "cap_mim" in model:
                assert params["MF"] == params["m"], f"{cell}/{name}"
            else:
                assert params["mult"] == params["m"], f"{cell}/{name}"


def test_stage_sizes_are_those_of_the_sizes_file(blocks, sizes):
    for k in range(1, 6):
        stage = lambda name: sizes[f"stage{k}_{name}"]
        pair = (stage("pair_width"), stage("pair_length"), stage("pair_fingers"))
        assert size(blocks[f"pair{k}"]["XM1"]) == pair
        assert size(blocks[f"pair{k}"]["XM2"]) == pair
        load = (sizes["load_width"], stage("load_length"), stage("load_segments"))
        assert size(blocks[f"load{k}"]["XRA"]) == load
        assert size(blocks[f"load{k}"]["XRB"]) == load
        switch = (stage("switch_width"), stage("switch_length"), stage("switch_fingers"))
        assert size(blocks[f"switch{k}"]["XM1"]) == switch
        assert size(blocks[f"switch{k}"]["XM2"]) == switch
        for segment in (1, 2, 3):
            assert size(blocks[f"ladder{k}"][f"XM{segment}"]) == (
                stage(f"ladder_width{segment}"), stage("ladder_length"), stage(f"ladder_fingers{segment}"))
        capacitors = [size(blocks[f"cj{k}"][name]) for name in ("XC1", "XC2")]
        assert capacitors[0] == capacitors[1]
        assert sum(count for _, _, count in capacitors) == stage("tail_units")
        assert capacitors[0][:2] == (sizes["mim_width"], sizes["mim_length"])

        # a mirror unit is two fingers
        mirror = blocks[f"mirror{k}"]
        unit = (sizes["sink_width"], sizes["sink_length"])
        assert size(mirror["XMD"]) == (*unit, 2 * stage("diode_units"))
        assert size(mirror["XM1"]) == (*unit, 2 * stage("sink_units"))
        assert size(mirror["XM2"]) == (*unit, 2 * stage("sink_units"))
        assert size(mirror["XMS"]) == (sizes["mirror_switch_width"], sizes["mirror_switch_length"],
                                       sizes["mirror_switch_fingers"])


def test_input_and_bias_sizes_are_those_of_the_sizes_file(blocks, sizes):
    shunt = (sizes["shunt_width"], sizes["shunt_length"], sizes["shunt_segments"] // 2)
    assert size(blocks["shunt"]["XRA"]) == shunt
    assert size(blocks["shunt"]["XRB"]) == shunt
    assert blocks["shunt"]["XRA"][1] == "sky130_fd_pr__res_high_po"
    assert size(blocks["mim_input"]["XC1"]) == (sizes["mim_width"], sizes["mim_length"], sizes["coupling_units"])
    assert size(blocks["mim_input"]["XC2"]) == (sizes["mim_width"], sizes["mim_length"], sizes["decoupling_units"])
    assert size(blocks["mim_input"]["XC3"]) == (sizes["mim_width"], sizes["mim_length"], sizes["coupling_units"])
    bias = [size(blocks["bias_resistor"][name]) for name in ("XRA1", "XRA2", "XRB1", "XRB2")]
    assert bias == [(sizes["bias_width"], sizes["bias_length"], 1)] * sizes["bias_segments"]
    replica_load = [size(blocks["replica_load"][name]) for name in ("XRA", "XRB")]
    assert replica_load == [(sizes["load_width"], sizes["replica_load_length"], 2)] * 2
    replica = (sizes["replica_device_width"], sizes["replica_device_length"], sizes["replica_device_fingers"])
    assert size(blocks["replica"]["XM1"]) == replica
    assert size(blocks["replica"]["XM2"]) == replica
    unit = (sizes["sink_width"], sizes["sink_length"])
    assert size(blocks["mirror_bias"]["XMD"]) == (*unit, 2)
    assert size(blocks["mirror_bias"]["XM1"]) == (*unit, 2 * sizes["replica_sink_units"])


def test_block_wiring():
    top = instances("rf_vga")
    # RSH returns to VSS, never through VB1; CC's bottom plate is on RFIN, the decoupling's on VSS
    assert top["xshunt"][:4] == ["RFIN", "VSS", "RFIN", "VSS"]
    assert top["xcoupling"][:6] == ["GATE", "RFIN", "VB1", "VSS", "GATE_REF", "VSS"]
    assert top["xbias"][0] == "VB1" and top["xbias"][3] == "GATE"

    # stage 1's reference gate follows VB1 through an RB and a capacitor of its own, like GATE
    assert top["xbias_ref"][0] == "VB1" and top["xbias_ref"][3] == "GATE_REF"
    assert top["xbias_ref"][-1] == top["xbias"][-1]
    assert top["xreplica_load"][:4] == ["VDD", "VB1", "VDD", "VB1"]
    assert top["xreplica"][:6] == ["VB1", "REPLICA_SOURCE", "VB1", "VDD", "REPLICA_SOURCE", "REPLICA_TAIL"]
    assert top["xmirror_bias"][:2] == ["IBIAS", "REPLICA_TAIL"]
    chain = [("GATE", "GATE_REF")] + [(f"OUT{k}P", f"OUT{k}N") for k in range(1, 5)] + [("OUTP", "OUTN")]
    for k in range(1, 6):
        assert top[f"x{k}"][:4] == [*chain[k - 1], *chain[k]]
        assert top[f"x{k}"][4:] == ["ENCLK", "GAIN2", "GAIN1", "GAIN0", "IBIAS", "VDD", "VSS", f"stage{k}"]

    # the pair's drains cross to the other side's load; C_J sits in antiparallel across the sources
    stage = instances("stage3")
    assert stage["xpair"][:6] == ["OUTN", "OUTP", "INP", "INN", "SOURCEP", "SOURCEN"]
    # half B is joined end for end, so each output track of the layout lies beside a VDD track
    assert stage["xload"][:4] == ["VDD", "OUTP", "OUTN", "VDD"]
    assert stage["xswitch"][:6] == ["SOURCEP", "SOURCEN", "ENCLK", "ENCLK", "TAILP", "TAILN"]
    assert stage["xcj"][:4] == ["SOURCEP", "SOURCEN", "SOURCEN", "SOURCEP"]
    assert stage["xmirror"][:3] == ["VBN", "TAILP", "TAILN"]


def test_committed_sized_views_are_the_generators(tmp_path, sizes):
    schematic.write(sizes, tmp_path)
    built = sorted(path.name for path in (tmp_path / schematic.SIZED).iterdir())
    assert built == sorted(path.name for path in COMMITTED.iterdir())
    for name in built:
        assert (tmp_path / schematic.SIZED / name).read_text() == (COMMITTED / name).read_text(), name


def test_stage_drawn_with_another_family_is_refused(sizes):
    drawn = (schematic.DRAWN / "stage.sch").read_text().replace("{mim.sym} ", "{mim3.sym} ")
    with pytest.raises(schematic.SchematicError, match="cj is drawn as mim3, but stage 2's cj is a mim"):
        schematic.stage_schematic(drawn, 2, sizing.primitives(sizes))


def test_stage_without_a_role_is_refused(sizes):
    drawn = "\n".join(line for line in (schematic.DRAWN / "stage.sch").read_text().splitlines()
                      if "role=ladder" not in line)
    with pytest.raises(schematic.SchematicError, match="draws no ladder"):
        schematic.stage_schematic(drawn, 1, sizing.primitives(sizes))


@pytest.mark.parametrize("old, new, message", [
    ("role=pair}", "role=pairs}", "unknown role pairs"),
    ("{name=xload role=load}", "{role=load name=xload}", "cannot read"),
])
def test_garbled_stage_is_refused(sizes, old, new, message):
    drawn = (schematic.DRAWN / "stage.sch").read_text().replace(old, new)
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.stage_schematic(drawn, 1, sizing.primitives(sizes))


def test_missing_sizes_file_fails(tmp_path):
    assert schematic.main(["--sizes", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
