import re
import tomllib
from pathlib import Path

import pytest
from decks import CASES, edited, expected_steps, figures, in_series, lengthen, run_deck, stand_in, widened

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "edge_sizes"
NETLIST = ROOT / "build" / "edge_sizes" / "edge_sizes.spice"
FIGURE = {"pair": "offset_uv", "mirror": "ratio_error_pct", "resistors": "mismatch_pct", "mim": "ratio_error_pct",
          "ladder": "step_min_pct"}


def family(name):
    cases = tomllib.loads((CASES / "edge_sizes.toml").read_text())["cell"]
    return [case["name"] for case in cases if case["family"] == name]


def single_capacitors():
    """{cell: units} of the MIM arrays of one capacitor."""
    cases = tomllib.loads((CASES / "edge_sizes.toml").read_text())["cell"]
    return {case["name"]: case["params"]["counts"][0] for case in cases
            if case["family"] == "mim" and len(case["params"]["counts"]) == 1}


def measured(bench):
    """The cells of a family that print its figure; an array of one capacitor has no ratio."""
    return [cell for cell in family(bench) if cell not in single_capacitors()]


def instantiated(deck):
    """The cells that the deck's x lines name, kit devices left out."""
    names = set()
    for line in re.findall(r"(?m)^x.*$", deck):
        cells = [word for word in line.split()[1:] if "=" not in word]
        if not cells[-1].startswith("sky130_fd_pr__"):
            names.add(cells[-1])
    return names


def printed(stdout, name):
    """{cell: value} of one figure, taken from the line right after each 'figures of' echo."""
    return {cell: float(value) for cell, value in re.findall(rf"(?m)^figures of (\S+)\n{name} = (\S+)$", stdout)}


@pytest.fixture(scope="module")
def edge_netlist():
    # the wrapper's top level joins every cell to floating nets, which leave no operating point; xschem's
    # LVS format writes it as a subcircuit, its simulation format as comments
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make edge-sizes"
    text = NETLIST.read_text()
    top = re.search(r"(?ms)^(\*\*)?\.subckt edge_sizes$.*?^(\*\*)?\.ends$", text)
    assert top, "the netlist has no edge_sizes top level"
    return text[:top.start()] + text[top.end():]


def simulate(folder, bench, netlist, deck=None):
    """Run a deck at tt. Returns (exit code, log, {cell: its deck's figure}, standard output)."""
    code, stdout, log = run_deck(folder, deck or (BENCHES / f"{bench}.sp").read_text(), netlist)
    return code, log, printed(stdout, FIGURE[bench]), stdout


@pytest.mark.parametrize("bench", list(FIGURE))
def test_deck_holds_its_family(tmp_path, edge_netlist, bench):
    cells = family(bench)
    assert instantiated((BENCHES / f"{bench}.sp").read_text()) == set(cells)

    code, log, values, stdout = simulate(tmp_path, bench, edge_netlist)
    assert code == 0, log
    assert list(values) == measured(bench), log
    assert len(figures(stdout, FIGURE[bench])) == len(measured(bench)), log


# 1 mV in series with G1 reads back as +1000 uV
@pytest.mark.parametrize("cell", family("pair"))
def test_pair_series_source_reads_back(tmp_path, edge_netlist, cell):
    deck = in_series((BENCHES / "pair.sp").read_text(), cell, "G1", "1m")
    code, log, values, stdout = simulate(tmp_path, "pair", edge_netlist, deck)
    assert code == 0, log
    assert figures(stdout, "offset_signed_uv")[family("pair").index(cell)] == pytest.approx(1000.0, rel=0.05)


# a 2 % wider output reads +2 % on OUT1, a 2 % wider diode 1/1.02 - 1 = -1.96 %
@pytest.mark.parametrize("cell, device, expected", [
    ("mirror_w5p94_l0p16_lvt", "M1", 2.0),
    ("mirror_w1p97_l0p16_switch", "MD", -1.96),
    ("mirror_w2p03_l0p57_single", "M1", 2.0),
    ("mirror_w2_l2p86_lvt", "M1", 2.0),
    ("mirror_w1p96_l3p39_switch", "MD", -1.96),
    ("mirror_w2_l0p5_replica_single", "M1", 2.0),
    ("mirror_w2_l0p5_replica_u1_32", "MD", -1.96),
    ("mirror_w2p03_l0p57_replica", "M1", 2.0),
    # at 1.98 um by 0.15 um the nfet_01v8's current rises 2.47 % for 2 % more width (0.69 % for
    # 0.5 %), its narrow-width effect, so the premise of a current in proportion to the width
    # misses by more than the 0.3 % allowed; a listed miss of the test, not of the deck
    pytest.param("mirror_w1p98_l0p15_switch_w0p99", "M1", 2.0,
                 marks=pytest.mark.xfail(strict=True, reason="the current of a 1.98 x 0.15 um nfet_01v8 is "
                                                              "not in proportion to its width")),
])
def test_mirror_wider_device_reads_back(tmp_path, edge_netlist, cell, device, expected):
    code, log, values, stdout = simulate(tmp_path, "mirror", widened(edge_netlist, cell, device, 1.02))
    assert code == 0, log
    signed = dict(zip(family("mirror"), figures(stdout, "ratio_error_signed_pct")))
    assert signed[cell] == pytest.approx(expected, abs=0.3)


# a tenth of the segment's length, against the kit's model equations
@pytest.mark.parametrize("cell, extra", [("resistors_xhigh_0p69_l1p23_series", 0.123),
                                         ("resistors_high_1p41_l2p07_parallel", 0.207)])
def test_resistors_longer_segment_reads_back(tmp_path, edge_netlist, cell, extra):
    patched, expected = lengthen(edge_netlist, cell, "A", extra)
    code, log, values, stdout = simulate(tmp_path, "resistors", patched)
    assert code == 0, log
    signed = dict(zip(family("resistors"), figures(stdout, "mismatch_signed_pct")))
    assert signed[cell] == pytest.approx(expected, rel=0.02)


# one unit more on the last capacitor: 3 of 2 against 4 reads +50 %, 6 of 5 against 3 reads +20 %
@pytest.mark.parametrize("cell, device, units, expected", [
    ("mim_w4p17_l2p01_n4_3_2", "XC3", 3, 100 * ((3 / 4) / (2 / 4) - 1)),
    ("mim_w3p01_l2p55_n3_5", "XC2", 6, 100 * ((6 / 3) / (5 / 3) - 1)),
])
def test_mim_one_unit_more_reads_back(tmp_path, edge_netlist, cell, device, units, expected):
    code, log, values, stdout = simulate(tmp_path, "mim", edited(edge_netlist, cell, {device: {"m": units}}))
    assert code == 0, log
    assert values[cell] == pytest.approx(abs(expected), rel=1e-4)


def capacitance(stdout, cell):
    found = re.findall(rf"(?m)^{cell} capacitance \(fF\): (\S+)$", stdout)
    assert len(found) == 1, stdout
    return float(found[0])


# a tenth more of the units reads a tenth more capacitance, and a plate that reaches a third or
# over twice its units is taken for an open or a short
@pytest.mark.parametrize("cell, units", single_capacitors().items())
def test_mim_one_capacitor_reads_back(tmp_path, edge_netlist, cell, units):
    code, log, _, stdout = simulate(tmp_path / "drawn", "mim", edge_netlist)
    assert code == 0, log
    drawn = capacitance(stdout, cell)
    code, log, _, stdout = simulate(tmp_path / "more", "mim",
                                    edited(edge_netlist, cell, {"XC1": {"m": f"{1.1 * units:g}"}}))
    assert code == 0, log
    assert capacitance(stdout, cell) / drawn == pytest.approx(1.1, rel=1e-4)

    for scaled in (units / 3, 2.5 * units):
        code, log, _, stdout = simulate(tmp_path / f"m{scaled}", "mim",
                                        edited(edge_netlist, cell, {"XC1": {"m": f"{scaled:g}"}}))
        assert code != 0, log
        assert f"Error: {cell} capacitance out of range" in stdout, log


# ideal segments of 10, 30 and 5 uS put the smallest step last
def test_ladder_steps_of_ideal_segments(tmp_path):
    cell, = family("ladder")
    siemens = (1e-12, 10e-6, 30e-6, 5e-6)
    code, log, values, stdout = simulate(tmp_path, "ladder", stand_in({cell: siemens}))
    assert code == 0, log
    steps = expected_steps(*siemens)
    assert [figures(stdout, name)[0] for name in ("step_011_pct", "step_001_pct", "step_000_pct")] == \
        pytest.approx(steps, rel=1e-4)
    assert values[cell] == pytest.approx(min(steps), rel=1e-4)
