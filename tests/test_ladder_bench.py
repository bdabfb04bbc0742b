import math
import re
from pathlib import Path

import pytest
from decks import expected_steps, figures, models, run_deck, stand_in, subcircuit

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ladder.sp"
CELLS = ["ladder_s", "ladder_m", "ladder_l"]
STEPS = ["step_011_pct", "step_001_pct", "step_000_pct"]

# bench conditions: source at 0.905 V, gate at 0 V, n-well at 1.2 V, 27 C
SOURCE = 0.905
WELL = 1.2
EPSILON_0 = 8.854e-12
THERMAL = 0.02585
INTRINSIC = 1.45e16


def model_card(w, l):
    """Parameters of the pfet_01v8_lvt bin that holds w and l (um), read from the kit's model file.

    The corner shifts (sw_*) are zero at tt.  A size on a bin's edge lies in two bins,
    whose parameters meet there, so the first is taken.
    """
    path = models().parent / "continuous" / "models_fet.spice"
    text = path.read_text()
    block = re.search(r"(?ms)^\.subckt\s+sky130_fd_pr__pfet_01v8_lvt\s.*?^\.ends", text).group(0)
    for found in re.finditer(r"(?ms)^\.model\s+\S+\.\d+\s+pmos\s*\n(.*?)(?=^\.model|^\.ends)", block):
        body = re.sub(r"(?m)^\+", " ", re.sub(r"(?m)\*.*$", "", found.group(1)))
        card = {}
        for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", body):
            # a number, or a number plus or minus a corner shift
            number = re.fullmatch(r"\{?([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:[-+]sw_\w+)?\}?", value)
            if number:
                card[key.lower()] = float(number.group(1))
        inside = all(card[f"{key}min"] - 1e-12 <= size * 1e-6 <= card[f"{key}max"] + 1e-12
                     for key, size in (("l", l), ("w", w)))
        if inside:
            return card
    raise AssertionError(f"no pfet_01v8_lvt bin holds w = {w}, l = {l}")


def triode_ohms(w, l, vsg=SOURCE):
    """One finger in deep triode, R = 1 / (mu Cox (W/L) (VSG - |VT|)), from the bin's card.

    |VT| is the binned vth0 with the k1 and k2 body terms for the n-well 0.295 V above
    the source.  mu is u0 with the card's own field terms (mobmod 0), because the lvt
    card's negative ua makes the channel's mobility about 2.7 times u0 at this gate drive.
    Short-channel and series-resistance terms are left out.
    """
    card = model_card(w, l)
    length = l * 1e-6 - 2 * card["lint"]
    width = w * 1e-6 - 2 * card["wint"]

    def binned(key):
        return (card.get(key, 0.0) + card.get("l" + key, 0.0) / length + card.get("w" + key, 0.0) / width
                + card.get("p" + key, 0.0) / (length * width))

    body = SOURCE - WELL
    surface = 0.4 + THERMAL * math.log(card["ndep"] * 1e6 / INTRINSIC)
    threshold = (abs(binned("vth0")) + binned("k1") * (math.sqrt(surface - body) - math.sqrt(surface))
                 - binned("k2") * body)
    drive = vsg - threshold
    cox = card["epsrox"] * EPSILON_0 / card["toxe"]
    field = (drive + 2 * threshold) / card["toxe"]
    mobility = binned("u0") / (1 + (binned("ua") + binned("uc") * body) * field + binned("ub") * field ** 2)
    return 1 / (mobility * cox * width / length * drive)


def segments(netlist, cell):
    """(w, l, m) of M1, M2 and M3 of a cell in the schematic netlist."""
    text = subcircuit(netlist, cell).group(0)
    found = []
    for k in (1, 2, 3):
        line = re.search(rf"(?m)^XM{k} .* L=(\S+) W=(\S+) nf=1 m=(\d+)$", text)
        assert line, f"{cell} has no M{k}"
        found.append((float(line.group(2)), float(line.group(1)), int(line.group(3))))
    return found


def simulate(folder, netlist_text=None, netlist=None):
    """Run the deck at tt. Returns (exit code, log, {cell: {figure: value}})."""
    code, stdout, log = run_deck(folder, DECK.read_text(), netlist_text if netlist is None else netlist)
    names = ["step_min_pct", *STEPS, "r011_kohm", "r001_kohm", "r000_kohm", "off_pa"]
    columns = {name: figures(stdout, name) for name in names}
    counts = {len(values) for values in columns.values()}
    assert len(counts) == 1, log
    results = {cell: {name: columns[name][index] for name in names}
               for index, cell in enumerate(CELLS[:counts.pop()])}
    return code, log, results


def patch(netlist, cell, old, new):
    block = subcircuit(netlist, cell)
    text = re.sub(old, new, block.group(0), flags=re.M)
    assert text != block.group(0)
    return netlist[:block.start()] + text + netlist[block.end():]


@pytest.fixture(scope="module")
def nominal(tmp_path_factory, netlist):
    code, log, results = simulate(tmp_path_factory.mktemp("nominal"), netlist)
    assert code == 0, log
    assert list(results) == CELLS, log
    return results


def test_step_min_is_the_least_step(nominal):
    for cell, values in nominal.items():
        assert values["step_min_pct"] == min(values[name] for name in STEPS), cell
        assert values["r011_kohm"] > values["r001_kohm"] > values["r000_kohm"], cell


# each code's resistance against the segments' triode resistances worked out from the model card;
# the hand value leaves out the short-channel and series terms, and the model reads 5 to 21 % above it,
# so 25 % still catches a factor of 2
@pytest.mark.parametrize("cell", CELLS)
def test_resistance_against_hand_value(nominal, netlist, cell):
    conductance = [m / triode_ohms(w, l) for w, l, m in segments(netlist, cell)]
    for code, count in (("011", 1), ("001", 2), ("000", 3)):
        hand = 1e-3 / sum(conductance[:count])
        assert nominal[cell][f"r{code}_kohm"] == pytest.approx(hand, rel=0.25), code

    # the off code reads little more than gmin across the junctions
    assert nominal[cell]["off_pa"] < 1.0
    steps = expected_steps(0.0, *conductance)
    assert nominal[cell]["step_min_pct"] == pytest.approx(min(steps), abs=5.0)


# (off, g1, g2, g3) in uS with the smallest step first, second and third, then in the other order
@pytest.mark.parametrize("table", [
    {"ladder_s": (10.0, 5.0, 40.0, 200.0), "ladder_m": (1e-6, 10.0, 3.0, 60.0), "ladder_l": (1e-6, 10.0, 30.0, 5.0)},
    {"ladder_s": (1e-6, 10.0, 30.0, 5.0), "ladder_m": (1e-6, 10.0, 3.0, 60.0), "ladder_l": (10.0, 5.0, 40.0, 200.0)},
])
def test_smallest_step_is_found_wherever_it_lies(tmp_path, table):
    siemens = {cell: tuple(value * 1e-6 for value in values) for cell, values in table.items()}
    code, log, results = simulate(tmp_path, stand_in(siemens))
    assert code == 0, log
    for cell, values in siemens.items():
        steps = expected_steps(*values)
        assert [results[cell][name] for name in STEPS] == pytest.approx(steps, rel=1e-4), cell
        assert results[cell]["step_min_pct"] == pytest.approx(min(steps), rel=1e-4), cell
        assert results[cell]["r011_kohm"] == pytest.approx(1e-3 / (values[0] + values[1]), rel=1e-4), cell


# the widest segment's step just either side of the 10 % of the specification
@pytest.mark.parametrize("share, below", [(0.099, True), (0.101, False)])
def test_step_near_the_limit(tmp_path, share, below):
    first = 20e-6
    widest = share / (1 - share) * (first + 25e-6)
    siemens = {cell: (1e-12, first, 25e-6, widest) for cell in CELLS}
    code, log, results = simulate(tmp_path, stand_in(siemens))
    assert code == 0, log
    for cell in CELLS:
        assert results[cell]["step_min_pct"] == pytest.approx(100 * share, rel=1e-4)
        assert (results[cell]["step_min_pct"] < 10) == below


# M3 switched by G2, so the settings 001 and 000 are the same ladder
def test_equal_settings_give_no_step(tmp_path, netlist, nominal):
    patched = patch(netlist, "ladder_m", r"^(XM3 \S+) G3 ", r"\1 G2 ")
    code, log, results = simulate(tmp_path, patched)
    assert code == 0, log
    assert abs(results["ladder_m"]["step_000_pct"]) < 1e-6
    assert abs(results["ladder_m"]["step_min_pct"]) < 1e-6
    for cell in ("ladder_s", "ladder_l"):
        assert results[cell]["step_min_pct"] == pytest.approx(nominal[cell]["step_min_pct"], abs=1e-6)


@pytest.mark.parametrize("cell", CELLS)
def test_open_narrowest_segment_fails(tmp_path, netlist, cell):
    code, log, results = simulate(tmp_path, patch(netlist, cell, r"^XM1 B ", "XM1 cut "))
    assert code != 0
    assert not results, log
    assert f"Error: {cell} code 011 carries no on-current" in log


# an open wider segment leaves a setting that switches nothing more on, so its step is near 0
@pytest.mark.parametrize("cell, segment, step", [("ladder_m", 2, "step_001_pct"), ("ladder_l", 3, "step_000_pct")])
def test_open_wider_segment_leaves_no_step(tmp_path, netlist, cell, segment, step):
    code, log, results = simulate(tmp_path, patch(netlist, cell, rf"^XM{segment} B ", f"XM{segment} cut "))
    assert code == 0, log
    assert abs(results[cell][step]) < 1e-3
    assert results[cell]["step_min_pct"] < 10


# on-currents just either side of the 1 nA floor, 10 mV across
@pytest.mark.parametrize("siemens, fails", [(0.99e-7, True), (1.01e-7, False)])
def test_on_current_floor(tmp_path, siemens, fails):
    table = {cell: (1e-12, 20e-6, 25e-6, 30e-6) for cell in CELLS}
    table["ladder_l"] = (1e-12, siemens, 25e-6, 30e-6)
    code, log, results = simulate(tmp_path, stand_in(table))
    if fails:
        assert code != 0
        assert "Error: ladder_l code 011 carries no on-current" in log
    else:
        assert code == 0, log
        assert results["ladder_l"]["r011_kohm"] == pytest.approx(1e-3 / (siemens + 1e-12), rel=1e-4)


# an off-current just either side of 1 nA from B to A, 10 mV across
@pytest.mark.parametrize("siemens, fails", [(-1.01e-7, True), (-0.99e-7, False)])
def test_reverse_off_current_floor(tmp_path, siemens, fails):
    table = {cell: (1e-12, 20e-6, 25e-6, 30e-6) for cell in CELLS}
    table["ladder_m"] = (siemens, 20e-6, 25e-6, 30e-6)
    code, log, results = simulate(tmp_path, stand_in(table))
    if fails:
        assert code != 0
        assert "Error: ladder_m code 111 reads a current from B to A" in log
    else:
        assert code == 0, log
        assert results["ladder_m"]["off_pa"] == pytest.approx(siemens * 10e-3 / 1e-12, rel=1e-4)
        assert results["ladder_m"]["step_011_pct"] == pytest.approx(expected_steps(*table["ladder_m"])[0], rel=1e-6)


def test_missing_cell_fails(tmp_path, netlist):
    block = subcircuit(netlist, "ladder_m")
    code, log, results = simulate(tmp_path, netlist[:block.start()] + netlist[block.end():])
    assert code != 0
    assert not results, log


def test_missing_netlist_fails(tmp_path):
    code, log, results = simulate(tmp_path, netlist=tmp_path / "primitives.spice")
    assert code != 0
    assert not results, log


def test_cut_netlist_fails(tmp_path, netlist):
    cut = netlist[:subcircuit(netlist, "ladder_l").start() + 150]
    code, log, results = simulate(tmp_path, cut)
    assert code != 0
    assert not results, log
