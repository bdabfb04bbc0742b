from pathlib import Path

import pytest
from decks import CASES, NETLIST, cell_figures, figures, run_deck, widened

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mirror.sp"
CELLS = ["mirror_s", "mirror_m", "mirror_l"]


def simulate(folder, deck, netlist=None):
    """Run the deck at tt. Returns (exit code, log, {cell: (ratio_error_pct, ratio_error_signed_pct_CELL)})."""
    code, stdout, log = run_deck(folder, deck, NETLIST if netlist is None else netlist)
    magnitudes = figures(stdout, "ratio_error_pct")
    signed = cell_figures(stdout, "ratio_error_signed_pct", CELLS)
    assert len(magnitudes) == len(signed), log
    return code, log, {cell: (magnitude, value) for magnitude, (cell, value) in zip(magnitudes, signed.items())}


@pytest.fixture(scope="module")
def nominal(tmp_path_factory, netlist):
    code, log, errors = simulate(tmp_path_factory.mktemp("nominal"), DECK.read_text())
    assert code == 0, log
    assert list(errors) == CELLS, log
    return errors


def test_schematic_has_no_ratio_error(nominal):
    for cell, (magnitude, signed) in nominal.items():
        assert magnitude < 1e-3, cell
        assert abs(signed) < 1e-3, cell


# the current of a saturated device at a fixed gate and drain scales with its width, so a
# 2 % wider output reads +2 % and a 2 % wider diode 1/1.02 - 1 = -1.96 %; the lvt model's
# threshold also falls a little with width, which adds about 0.2 % in mirror_s
@pytest.mark.parametrize("cell, device, expected", [
    ("mirror_s", "M1", 2.0),
    ("mirror_s", "MD", -1.96),
    ("mirror_l", "M1", 2.0),
    ("mirror_m", "MD", -1.96),
])
def test_wider_device_reads_back(tmp_path, netlist, nominal, cell, device, expected):
    code, log, errors = simulate(tmp_path, DECK.read_text(), widened(netlist, cell, device, 1.02))
    assert code == 0, log
    assert list(errors) == CELLS, log
    magnitude, signed = errors[cell]
    assert signed == pytest.approx(expected, abs=0.3)
    assert magnitude == pytest.approx(abs(expected), abs=0.3)
    for other in CELLS:
        if other != cell:
            assert errors[other] == pytest.approx(nominal[other], abs=1e-3), other


@pytest.mark.parametrize("first, second", [(1.02, 1.01), (1.01, 1.02)])
def test_worst_output_is_picked(tmp_path, netlist, first, second):
    changed = widened(widened(netlist, "mirror_s", "M1", first), "mirror_s", "M2", second)
    code, log, errors = simulate(tmp_path, DECK.read_text(), changed)
    assert code == 0, log
    magnitude, signed = errors["mirror_s"]
    assert magnitude == pytest.approx(100 * (max(first, second) - 1), abs=0.3)
    assert signed == pytest.approx(100 * (first - 1), abs=0.3)


def test_open_output_fails(tmp_path, netlist):
    deck = DECK.read_text()
    line = "vout2_mirror_m hold_mirror_m switch2_mirror_m 0"
    assert line in deck
    code, log, errors = simulate(tmp_path, deck.replace(line, "vout2_mirror_m hold_mirror_m open_mirror_m 0"))
    assert code != 0
    assert list(errors) == ["mirror_s"], log
    assert "OUT2 of mirror_m carries no current" in log


# an output is taken as measured from 1 % of its nominal current; mirror_l gives 8 Iin, so a
# ratio of 790 in the deck puts it at 1.013 % of that and a ratio of 810 at 0.988 %
@pytest.mark.parametrize("ratio, measured", [(790, True), (810, False)])
def test_current_floor(tmp_path, netlist, ratio, measured):
    deck = DECK.read_text()
    assert "let ratio_mirror_l = 8\n" in deck
    code, log, errors = simulate(tmp_path, deck.replace("let ratio_mirror_l = 8\n", f"let ratio_mirror_l = {ratio}\n"))
    if measured:
        assert code == 0, log
        assert errors["mirror_l"][1] == pytest.approx(100 * (8 / ratio - 1), abs=0.01)
    else:
        assert code != 0
        assert list(errors) == ["mirror_s", "mirror_m"], log
        assert "OUT1 of mirror_l carries no current" in log


def test_open_input_fails(tmp_path, netlist):
    deck = DECK.read_text()
    line = "vin_mirror_l feed_mirror_l in_mirror_l 0"
    assert line in deck
    code, log, errors = simulate(tmp_path, deck.replace(line, "vin_mirror_l feed_mirror_l open_mirror_l 0"))
    assert code != 0
    assert not errors, log
    assert "no operating point" in log


def test_missing_netlist_fails(tmp_path):
    code, log, errors = simulate(tmp_path, DECK.read_text(), tmp_path / "missing.spice")
    assert code != 0
    assert not errors, log


def test_cut_netlist_fails(tmp_path):
    code, log, errors = simulate(tmp_path, DECK.read_text(), CASES / "mirror_cut.spice")
    assert code != 0
    assert not errors, log
