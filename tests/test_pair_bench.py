from pathlib import Path

import pytest
from decks import CASES, NETLIST, cell_figures, figures, in_series, run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pair.sp"
CELLS = ["pair_s", "pair_m", "pair_l", "pair_split_s", "pair_split_m", "pair_split_l"]


def simulate(folder, deck, netlist=NETLIST):
    """Run the deck at tt on the given netlist. Returns (exit code, log, {cell: signed offset in uV})."""
    code, stdout, log = run_deck(folder, deck, netlist)
    magnitudes = figures(stdout, "offset_uv")
    signed = cell_figures(stdout, "offset_signed_uv", CELLS)
    assert magnitudes == pytest.approx([abs(value) for value in signed.values()], rel=1e-6)
    return code, log, signed


@pytest.fixture(scope="module")
def nominal(tmp_path_factory, netlist):
    code, log, offsets = simulate(tmp_path_factory.mktemp("nominal"), DECK.read_text())
    assert code == 0, log
    assert list(offsets) == CELLS, log
    return offsets


def test_schematic_has_no_offset(nominal):
    for cell, offset in nominal.items():
        assert abs(offset) < 0.1, cell


@pytest.mark.parametrize("cell", ["pair_m", "pair_split_s"])
@pytest.mark.parametrize("gate, expected", [("G1", 1000.0), ("G2", -1000.0)])
def test_series_source_reads_back(tmp_path, nominal, cell, gate, expected):
    code, log, offsets = simulate(tmp_path, in_series(DECK.read_text(), cell, gate, "1m"))
    assert code == 0, log
    assert list(offsets) == CELLS, log
    assert offsets[cell] == pytest.approx(expected, rel=0.05)
    for other in CELLS:
        if other != cell:
            assert offsets[other] == pytest.approx(nominal[other], abs=0.01), other


def test_null_outside_sweep_fails(tmp_path, netlist):
    code, log, offsets = simulate(tmp_path, in_series(DECK.read_text(), "pair_l", "G1", "1"))
    assert code != 0
    assert list(offsets) == ["pair_s", "pair_m"], log
    assert "pair_l has no null" in log


def test_missing_netlist_fails(tmp_path):
    code, log, offsets = simulate(tmp_path, DECK.read_text(), tmp_path / "primitives.spice")
    assert code != 0
    assert not offsets, log


def test_cut_netlist_fails(tmp_path):
    code, log, offsets = simulate(tmp_path, DECK.read_text(), CASES / "pair_cut.spice")
    assert code != 0
    assert not offsets, log
