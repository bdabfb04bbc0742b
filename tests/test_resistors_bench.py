import re
from pathlib import Path

import pytest
from decks import CASES, figures, lengthen, run_deck, segment_ohms, subcircuit

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "resistors.sp"
CELLS = ["resistors_s", "resistors_m", "resistors_l"]


def open_half(netlist, cell, half):
    """The netlist with port 2 of one half cut from its segments."""
    block = subcircuit(netlist, cell)
    text = re.sub(rf"(?m)^(XR{half}\d?) {half}2 ", r"\1 cut ", block.group(0))
    text = re.sub(rf"(?m)^(XR{half}\d?) (\S+) {half}2 ", r"\1 \2 cut ", text)
    assert text != block.group(0)
    return netlist[:block.start()] + text + netlist[block.end():]


def simulate(folder, netlist_text=None, netlist=None):
    """Run the deck at tt. Returns (exit code, log, {cell: signed mismatch in %}, {cell: (R_A, R_B)})."""
    code, stdout, log = run_deck(folder, DECK.read_text(), netlist_text if netlist is None else netlist)
    magnitudes = figures(stdout, "mismatch_pct")
    signed = figures(stdout, "mismatch_signed_pct")
    assert len(magnitudes) == len(signed)
    assert magnitudes == pytest.approx([abs(value) for value in signed], rel=1e-5)
    halves = [(float(a), float(b)) for a, b in
              re.findall(r"(?m)^half_a_ohm = (\S+)\nhalf_b_ohm = (\S+)$", stdout)]
    assert len(halves) == len(signed), log
    return code, log, dict(zip(CELLS, signed)), dict(zip(CELLS, halves))


@pytest.fixture(scope="module")
def nominal(tmp_path_factory, netlist):
    code, log, mismatch, halves = simulate(tmp_path_factory.mktemp("nominal"), netlist)
    assert code == 0, log
    assert list(mismatch) == CELLS, log
    return mismatch, halves


def test_schematic_halves_match(nominal):
    for cell, value in nominal[0].items():
        assert abs(value) < 1e-6, cell


# every segment of a parallel half, or both of a series half, must count
@pytest.mark.parametrize("cell, kind, width, length, scale", [
    ("resistors_s", "res_xhigh_po", 0.35, 0.71, 2.0),
    ("resistors_m", "res_xhigh_po", 0.35, 7.1, 0.25),
    ("resistors_l", "res_high_po", 2.85, 3.66, 0.25),
])
def test_half_resistance_against_hand_value(nominal, cell, kind, width, length, scale):
    expected = scale * segment_ohms(kind, width, length)
    assert nominal[1][cell][0] == pytest.approx(expected, rel=0.01)
    assert nominal[1][cell][1] == pytest.approx(expected, rel=0.01)


# a tenth of the segment's length in every case
@pytest.mark.parametrize("cell, extra", [("resistors_s", 0.07), ("resistors_m", 0.71), ("resistors_l", 0.366)])
@pytest.mark.parametrize("half", ["A", "B"])
def test_longer_segment_reads_back(tmp_path, netlist, nominal, cell, half, extra):
    patched, expected = lengthen(netlist, cell, half, extra)
    assert (expected > 0) == (half == "A")

    code, log, mismatch, _ = simulate(tmp_path, patched)
    assert code == 0, log
    assert list(mismatch) == CELLS, log
    assert mismatch[cell] == pytest.approx(expected, rel=0.02)
    for other in CELLS:
        if other != cell:
            assert mismatch[other] == pytest.approx(nominal[0][other], abs=1e-6), other


@pytest.mark.parametrize("cell, half", [("resistors_s", "A"), ("resistors_m", "B"), ("resistors_l", "A")])
def test_open_half_fails(tmp_path, netlist, cell, half):
    code, log, mismatch, _ = simulate(tmp_path, open_half(netlist, cell, half))
    assert code != 0
    assert not mismatch, log
    assert f"{cell} half {half} carries no current" in log


# a half of about 0.25 V / 1 nA, so its current lies just either side of the floor
@pytest.mark.parametrize("extra, fails", [(37000.0, True), (31000.0, False)])
def test_current_floor(tmp_path, netlist, extra, fails):
    patched, _ = lengthen(netlist, "resistors_s", "B", extra)
    code, log, mismatch, _ = simulate(tmp_path, patched)
    if fails:
        assert code != 0
        assert not mismatch, log
        assert "resistors_s half B carries no current" in log
    else:
        assert code == 0, log
        assert mismatch["resistors_s"] < -90


def test_missing_netlist_fails(tmp_path):
    code, log, mismatch, _ = simulate(tmp_path, netlist=tmp_path / "primitives.spice")
    assert code != 0
    assert not mismatch, log


def test_cut_netlist_fails(tmp_path, netlist):
    cut = netlist[:subcircuit(netlist, "resistors_m").start() + 120]
    code, log, mismatch, _ = simulate(tmp_path, cut)
    assert code != 0
    assert not mismatch, log
