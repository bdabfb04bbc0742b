import re
from pathlib import Path

import pytest
from decks import CASES, NETLIST, edited, figures, run_deck

from alnrfcells import cells

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mim.sp"
CELLS = ["mim_s", "mim_m", "mim_l"]
SIZES = {cell: (cells.SIZES[cell][1]["w"], cells.SIZES[cell][1]["l"], cells.SIZES[cell][1]["counts"]) for cell in CELLS}
# kit's MIM at tt: 2 fF/um2 over the drawn size grown by sw_cap_mim_dw = 0.15 um
DENSITY = 2e-15
GROWTH = 0.15
SUMMARY = re.compile(r"(?m)^(mim_\w) capacitances \(fF\): (\S+) (\S+) (\S+), worst signed deviation \(%\) (\S+)$")


def unit_ff(w, l):
    return 1e15 * DENSITY * (w + GROWTH) * (l + GROWTH)


def simulate(folder, deck, netlist=NETLIST):
    """Run the deck at tt. Returns (exit code, log, {cell: figure}, {cell: (signed worst, capacitances in fF)})."""
    code, stdout, log = run_deck(folder, deck, netlist)
    errors = figures(stdout, "ratio_error_pct")
    summaries = SUMMARY.findall(stdout)
    assert [cell for cell, *_ in summaries] == CELLS[:len(summaries)]
    assert len(errors) == len(summaries), log
    details = {cell: (float(signed), [float(c1), float(c2), float(c3)]) for cell, c1, c2, c3, signed in summaries}
    return code, log, dict(zip(CELLS, errors)), details


@pytest.fixture(scope="module")
def nominal(tmp_path_factory, netlist):
    code, log, figures, details = simulate(tmp_path_factory.mktemp("nominal"), DECK.read_text())
    assert code == 0, log
    assert list(figures) == CELLS, log
    return figures, details


def test_schematic_ratios_are_exact(nominal):
    figures, details = nominal
    for cell in CELLS:
        assert figures[cell] == pytest.approx(0.0, abs=1e-6), cell
        assert details[cell][0] == pytest.approx(0.0, abs=1e-6), cell


@pytest.mark.parametrize("cell", CELLS)
def test_capacitances_match_hand_calculation(nominal, cell):
    w, l, counts = SIZES[cell]
    measured = nominal[1][cell][1]
    expected = [count * unit_ff(w, l) for count in counts] + [0.0] * (3 - len(counts))
    assert measured == pytest.approx(expected, rel=1e-4)


# (Ck/C1)/(nk/n1) - 1 with one capacitor given one unit more: the sign follows the capacitor
@pytest.mark.parametrize("cell, device, units, expected", [
    ("mim_m", "XC2", 9, 100 * (9 / 8 - 1)),
    ("mim_m", "XC1", 5, 100 * ((8 / 5) / (8 / 4) - 1)),
    ("mim_s", "XC2", 3, 100 * (3 / 2 - 1)),
    ("mim_s", "XC1", 3, 100 * ((2 / 3) / 1 - 1)),
])
def test_one_unit_more_reads_back(tmp_path, netlist, nominal, cell, device, units, expected):
    code, log, figures, details = simulate(tmp_path, DECK.read_text(), edited(netlist, cell, {device: {"m": units}}))
    assert code == 0, log
    assert list(figures) == CELLS, log
    assert details[cell][0] == pytest.approx(expected, rel=1e-4)
    assert figures[cell] == pytest.approx(abs(expected), rel=1e-4)
    for other in CELLS:
        if other != cell:
            assert figures[other] == pytest.approx(nominal[0][other], abs=1e-6), other


# the larger magnitude wins whichever capacitor has it, and keeps its sign
@pytest.mark.parametrize("second, third, expected", [
    (9, 5, 100 * (5 / 4 - 1)),
    (11, 3, 100 * (11 / 8 - 1)),
    (7, 2, 100 * (2 / 4 - 1)),
    (12, 5, 100 * (12 / 8 - 1)),
])
def test_worst_of_three_capacitors(tmp_path, netlist, second, third, expected):
    changes = {"XC2": {"m": second}, "XC3": {"m": third}}
    code, log, figures, details = simulate(tmp_path, DECK.read_text(), edited(netlist, "mim_l", changes))
    assert code == 0, log
    assert details["mim_l"][0] == pytest.approx(expected, rel=1e-4)
    assert figures["mim_l"] == pytest.approx(abs(expected), rel=1e-4)


# a reading outside half to twice the drawn capacitance stops the deck; C1 of mim_s is moved
# to 1 % either side of each bound by its width
@pytest.mark.parametrize("bound, factor, passes", [
    (0.5, 0.99, False),
    (0.5, 1.01, True),
    (2.0, 0.99, True),
    (2.0, 1.01, False),
])
def test_capacitance_bounds(tmp_path, netlist, bound, factor, passes):
    w, l, counts = SIZES["mim_s"]
    target = bound * factor * counts[0] * DENSITY * w * l
    width = target / (counts[0] * DENSITY * (l + GROWTH)) - GROWTH
    code, log, figures, details = simulate(tmp_path, DECK.read_text(), edited(netlist, "mim_s", {"XC1": {"W": f"{width:.6f}"}}))
    if passes:
        assert code == 0, log
        assert list(figures) == CELLS, log
        assert details["mim_s"][1][0] == pytest.approx(1e15 * target, rel=1e-4)
    else:
        assert code != 0
        assert not figures, log
        assert "Error: mim_s capacitance out of range" in log


@pytest.mark.parametrize("cell, node", [("mim_m", "b2_mim_m_2"), ("mim_l", "t3_mim_l_3"), ("mim_s", "b1_mim_s_1")])
def test_open_plate_fails(tmp_path, netlist, cell, node):
    deck = DECK.read_text()
    instance = re.search(rf"(?m)^x{cell}_\d .*\b{node}\b.*$", deck).group(0)
    deck = deck.replace(instance, instance.replace(node, f"{node}_open"))
    code, log, figures, details = simulate(tmp_path, deck)
    assert code != 0
    assert list(figures) == CELLS[:CELLS.index(cell)], log
    assert f"Error: {cell} capacitance out of range" in log


def test_missing_netlist_fails(tmp_path):
    code, log, figures, details = simulate(tmp_path, DECK.read_text(), tmp_path / "primitives.spice")
    assert code != 0
    assert not figures, log


def test_cut_netlist_fails(tmp_path):
    code, log, figures, details = simulate(tmp_path, DECK.read_text(), CASES / "mim_cut.spice")
    assert code != 0
    assert not figures, log
