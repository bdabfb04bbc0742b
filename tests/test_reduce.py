from pathlib import Path

import pytest

from alnrfcells import nodecap, reduce
from alnrfcells.reduce import ReduceError

FIXTURE = Path(__file__).parent / "fixtures" / "extracted" / "pair_split_w2p01_l0p17_nf8.spice"


@pytest.fixture(scope="module")
def original():
    return FIXTURE.read_text()


@pytest.fixture(scope="module")
def reduced(original):
    return reduce.reduce_text(original, "fixture", ("VSS",))


def resistors(text, net):
    return [line for line in text.splitlines() if line.startswith("R")
            and any(nodecap.net_of(node) == net for node in line.split()[1:3])]


def test_supply_resistors_are_dropped_and_others_kept(original, reduced):
    text, counts = reduced
    assert counts["resistors"] == len(resistors(original, "VSS")) > 100
    assert resistors(text, "VSS") == []
    for net in ("D1", "D2", "G1", "G2", "S1", "S2"):
        assert resistors(text, net) == resistors(original, net)


def test_no_supply_piece_is_left(reduced):
    text, _ = reduced
    assert "VSS__" not in text
    assert " VSS " in text


def test_capacitance_of_every_other_net_is_unchanged(original, reduced):
    before = nodecap.parse_text(original, "before")
    after = nodecap.parse_text(reduced[0], "after")
    for net in ("D1", "D2", "G1", "G2", "S1", "S2"):
        assert after.capacitance(net) == before.capacitance(net)


def test_devices_are_kept(original, reduced):
    count = lambda text: sum(1 for line in text.splitlines() if line.startswith("X"))
    assert count(reduced[0]) == count(original) == 22


def test_header_says_what_was_done(reduced):
    lines = reduced[0].splitlines()
    assert lines[0] == "* pair_split_w2p01_l0p17_nf8, extracted by Magic"
    assert lines[1].startswith("* reduced by python3 -m alnrfcells.reduce: the pieces of VSS joined")


def test_resistor_from_a_supply_to_another_net_fails(original):
    text = original.replace(".ends", "Rbad VSS__label0xt34 D1 1.0\n.ends")
    with pytest.raises(ReduceError, match="joins VSS__label0xt34 to D1, a supply to another net"):
        reduce.reduce_text(text, "fixture", ("VSS",))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".ends", "L1 D1 D2 1n\n.ends"), "cannot read 'L1 D1 D2 1n'"),
    (lambda text: text.rsplit(".ends", 1)[0], "no complete .subckt"),
    (lambda text: text.replace(" VSS\n", "\n", 1), "the subcircuit has no port VSS"),
])
def test_garbled_netlist_fails(original, change, message):
    with pytest.raises(ReduceError, match=message):
        reduce.reduce_text(change(original), "fixture", ("VSS",))


def test_missing_netlist_fails(tmp_path, capsys):
    assert reduce.main([str(tmp_path / "stage9.spice"), "--out", str(tmp_path / "out")]) == 1
    assert "no such netlist" in capsys.readouterr().err
