import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from decks import edited, run_deck, subcircuit

from alnrfcells import sizing
from alnrfcells.gmid import Table

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "stages" / "stage.sp"
CASES = ROOT / "tests" / "cases" / "stages"
CONFIG = ROOT / "signoff" / "stages.toml"
NETLIST = ROOT / "build" / "xschem" / "rf_vga.spice"
TABLE = ROOT / "build" / "gmid" / "table.csv"

CELLS = [f"stage{k}" for k in range(1, 6)]
FIGURES = ["gain_g0_db", "gain_g1_db", "gain_g2_db", "gain_g3_db", "gain_max_db", "span_db", "step_min_db"]
OUTPUTS = [f"out{k}{side}" for k in range(1, 6) for side in "pn"]

# gains of the stand-ins of tests/cases/stages/ideal.spice for the codes 000, 001, 011 and 111, in dB; the least
# step is first, last or in the middle, with the others in either order, and stage 4 has a negative step
STAND_IN_DB = {"stage1": (0, 2, 5, 9), "stage2": (1, 5, 8, 10), "stage3": (-2, 1, 2, 6), "stage4": (3, 6, 11, 10),
               "stage5": (-5, -1, 0, 2)}
STAND_IN_OHMS = 5e3
GATE_FARADS = 20e-15
LOAD_FARADS = 50e-15


def stage_figures(log):
    """{cell: {figure: value}} of the blocks that start with 'figures of CELL'; a repeated cell or figure fails."""
    found = {}
    parts = re.split(r"(?m)^figures of (\w+)$", log)
    assert not re.search(r"(?m)^\w+ = ", parts[0]), "a figure is printed before the first cell"
    for cell, block in zip(parts[1::2], parts[2::2]):
        assert cell not in found, f"{cell} is printed twice"
        values = {}
        for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", block):
            assert name not in values, f"{name} is printed twice for {cell}"
            values[name] = float(value)
        found[cell] = values
    return found


def simulate(config, folder, corners, schematic=False):
    """Run the stage bench of a configuration through signoff; returns {corner: (summary, run log)}."""
    if shutil.which("signoff") is None:
        pytest.fail("the stage bench tests need signoff on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("the stage bench tests need PDK_ROOT")
    command = ["signoff", "sim", str(config), "stage", "--corner", ",".join(corners), "--samples", "0",
               "-j", "2", "--out", str(folder)]
    if schematic:
        command.append("--schematic")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    runs = {}
    for corner in corners:
        line = re.search(rf"(?m)^stage {corner}: (.*)$", done.stdout)
        assert line, done.stdout + done.stderr
        log = Path(folder) / "spec" / "stage" / corner / "run.log"
        runs[corner] = (line[1], log.read_text() if log.is_file() else "")
    return runs


def failed(summary):
    return not re.match(r"\w+=", summary)


def netlist_text():
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make netlists"
    return NETLIST.read_text()


def case_config(folder, netlist):
    """A configuration of the stage bench on a netlist of the five stage cells, with the stages' corners."""
    lines = [f'include = "{CONFIG.parent / "stages.limits.toml"}"', 'name = "stages_case"', "", "[library]",
             f"cells = {CELLS}".replace("'", '"'), 'layout = ""', f'schematic = "{netlist}"', "", "[[bench]]",
             'name = "stage"', f'deck = "{DECK}"']
    path = Path(folder) / "case.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


# the deck's text

def test_deck_interface():
    deck = DECK.read_text()
    assert not deck.startswith(("*", ".")), "the deck has no title line"
    assert "\nset num_threads=1\n" in deck
    assert "\nvsupply vdd 0 {vdd}\n" in deck
    chain = ["in1p in1n", *(f"out{k}p out{k}n" for k in range(1, 6))]
    for k in range(1, 6):
        line = f"x{k} {chain[k - 1]} {chain[k]} enclk gain2 gain1 gain0 vbn{k} vdd 0 stage{k}"
        assert f"\n{line}\n" in deck, line
        assert f"\nibias{k} vdd vbn{k} {{unit_current}}\n" in deck
    assert "\ncloadp out5p 0 50f\ncloadn out5n 0 50f\n" in deck
    nodeset = re.search(r"(?m)^\.nodeset (.*)\n\+ (.*)$", deck)
    assert nodeset and set(f"{nodeset[1]} {nodeset[2]}".split()) == {f"v({net})=1" for net in OUTPUTS}


def test_unit_current_is_the_sizes():
    deck = DECK.read_text()
    assert re.search(r"(?m)^\.param unit_current=\{10u/6\}$", deck)
    assert sizing.IBIAS == 10e-6
    assert sizing.unit_current() == pytest.approx(10e-6 / 6, rel=1e-12)
    assert sizing.read_sizes(ROOT / sizing.SIZES)["unit_current"] == pytest.approx(10e-6 / 6, rel=1e-5)


def test_every_operating_point_is_guarded():
    deck = DECK.read_text()
    operating_points = re.findall(r"(?m)^ *op$", deck)
    guards = re.findall(r"(?m)^( *)destroy all\n\1op\n\1foreach net " + re.escape(" ".join(OUTPUTS)) + r"\n"
                        r"\1  let voltage = 0\n\1  let voltage = v\(\$net\)\n"
                        r"\1  if voltage < floor_level or voltage > vdd_level \+ guard_margin\n"
                        r"\1    echo \"bias guard: \$net at \$&voltage V, outside \$&floor_level to \$&vdd_level V "
                        r"[^\"]+\"\n\1    quit 1\n\1  end\n\1end$", deck)
    assert len(operating_points) == 2 and len(guards) == 2
    assert "\n.csparam floor_level=0.6\n.csparam guard_margin=1u\n" in deck


# through signoff on the stand-ins of tests/cases/stages

STAND_IN_CORNERS = ["tt", "stage3_under", "stage3_inside", "stage1_under", "out5n_under", "out5n_inside", "out5p_over",
                    "out5p_inside", "stage2_over_top", "stage4_under_top", "level_inside", "level_past"]


@pytest.fixture(scope="module")
def stand_ins(tmp_path_factory):
    return simulate(CASES / "cases.toml", tmp_path_factory.mktemp("stand_ins") / "signoff", STAND_IN_CORNERS)


def load_db(farads):
    """The loss of one stand-in output, 5 kohm into the capacitance on it, at 315 MHz."""
    return -10 * math.log10(1 + (2 * math.pi * 315e6 * STAND_IN_OHMS * farads) ** 2)


def expected(cell):
    gains = [value + load_db(LOAD_FARADS if cell == "stage5" else GATE_FARADS) for value in STAND_IN_DB[cell]]
    steps = [high - low for low, high in zip(STAND_IN_DB[cell], STAND_IN_DB[cell][1:])]
    return dict(zip(FIGURES, [*gains, gains[3], STAND_IN_DB[cell][3] - STAND_IN_DB[cell][0], min(steps)]))


@pytest.mark.parametrize("cell", CELLS)
def test_figures_of_ideal_stages(stand_ins, cell):
    summary, log = stand_ins["tt"]
    assert not failed(summary), summary
    figures = stage_figures(log)
    assert list(figures) == CELLS
    assert list(figures[cell]) == FIGURES
    assert figures[cell] == pytest.approx(expected(cell), abs=1e-4)


def test_stand_ins_take_each_comparison_both_ways():
    # the deck compares the second step with the first, then the third with the least so far
    steps = [[high - low for low, high in zip(gains, gains[1:])] for gains in STAND_IN_DB.values()]
    assert {second < first for first, second, _ in steps} == {True, False}
    assert {third < min(first, second) for first, second, third in steps} == {True, False}
    assert {one.index(min(one)) for one in steps} == {0, 1, 2}


def test_input_level_is_the_output_level(stand_ins):
    _, log = stand_ins["tt"]
    assert re.search(r"(?m)^stage 1's input common mode: 0\.97 V$", log), log


@pytest.mark.parametrize("corner, line", [
    ("stage3_under", "bias guard: out3p at 0.599 V, outside 0.6 to 1.2 V in pass 1"),
    ("stage1_under", "bias guard: out1p at 0.599 V, outside 0.6 to 1.2 V in pass 1"),
    ("out5n_under", "bias guard: out5n at 0.599 V, outside 0.6 to 1.2 V in pass 1"),
    ("stage2_over_top", "bias guard: out2p at 1.21 V, outside 0.6 to 1.2 V at code index 3"),
    ("stage4_under_top", "bias guard: out4p at 0.59 V, outside 0.6 to 1.2 V at code index 3"),
])
def test_guard_voids_a_run_outside_the_range(stand_ins, corner, line):
    summary, log = stand_ins[corner]
    assert failed(summary) and "exit code 1" in summary, summary
    assert re.findall(r"(?m)^bias guard: .*$", log) == [line]
    assert "figures of" not in log


def test_guard_voids_a_run_just_past_its_margin(stand_ins):
    summary, log = stand_ins["out5p_over"]
    assert failed(summary) and "exit code 1" in summary, summary
    [line] = re.findall(r"(?m)^bias guard: .*$", log)
    assert line.startswith("bias guard: out5p at ") and line.endswith(" in pass 1"), line
    assert "figures of" not in log


@pytest.mark.parametrize("corner", ["stage3_inside", "out5n_inside", "out5p_inside", "level_inside"])
def test_guard_passes_a_run_inside_the_range(stand_ins, corner):
    summary, log = stand_ins[corner]
    assert not failed(summary), summary
    assert not re.search(r"(?m)^(bias guard|level check): ", log)
    assert stage_figures(log)["stage5"] == pytest.approx(expected("stage5"), abs=1e-4)


def test_level_check_voids_a_run_past_its_tolerance(stand_ins):
    summary, log = stand_ins["level_past"]
    assert failed(summary) and "exit code 1" in summary, summary
    [line] = re.findall(r"(?m)^level check: .*$", log)
    found = re.fullmatch(r"level check: stage 1's input common mode lies (\S+) V from its output's at code index 0",
                         line)
    assert found and float(found[1]) == pytest.approx(-1.1e-3, abs=0.05e-3), line
    assert "figures of" not in log


# a netlist that is missing, garbled or short of a cell

def broken(how):
    """The stand-ins' netlist, broken, or None for a missing one."""
    text = (CASES / "ideal.spice").read_text()
    if how == "missing":
        return None
    if how == "garbled":
        # stage 4's last B-source cut in the middle of its expression
        found = re.search(r"(?ms)^\.subckt stage4 .*?^(bn DRIVEN VSS V = \(abs\(guard_net - 8\) < 0\.5)( .*?)$", text)
        return text[:found.end(1)] + text[found.end(2):]
    if how == "cell left out":
        found = re.search(r"(?ms)^\.subckt stage4 .*?^\.ends stage4\n", text)
        return text[:found.start()] + text[found.end():]
    raise ValueError(how)


@pytest.mark.parametrize("how, reason", [
    ("missing", "schematic of stage1: there is no file "),
    ("garbled", "ngspice: "),
    ("cell left out", "the schematic of stage4 has no .subckt stage4"),
])
def test_broken_netlist_fails_the_run(tmp_path, how, reason):
    text = broken(how)
    path = tmp_path / "stand_ins.spice"
    if text is not None:
        assert text != (CASES / "ideal.spice").read_text()
        path.write_text(text)
    summary, log = simulate(case_config(tmp_path, path), tmp_path / "signoff", ["tt"])["tt"]
    assert failed(summary) and summary.startswith(reason), summary
    assert "figures of" not in log


@pytest.mark.parametrize("how", ["garbled", "cell left out"])
def test_deck_exits_non_zero_on_a_broken_netlist(tmp_path, how):
    code, stdout, _ = run_deck(tmp_path, DECK.read_text(), broken(how))
    assert code != 0
    assert "figures of" not in stdout


# copies of the deck with a planted fault, each run by hand on the stand-ins

def planted(how):
    deck = DECK.read_text()
    if how == "operating point left out":
        # the code loop's, so that no plot holds the outputs when the guard reads them
        place = "stops here\n  destroy all\n"
        return deck.replace(place + "  op\n", place, 1)
    if how == "ac left out":
        return deck.replace("\n  ac lin 1 315meg 315meg\n", "\n", 1)
    if how == "ac at another frequency":
        return deck.replace("\n  ac lin 1 315meg 315meg\n", "\n  ac lin 1 316meg 316meg\n", 1)
    raise ValueError(how)


@pytest.mark.parametrize("how, line", [
    ("operating point left out", "bias guard: out1p at 0 V, outside 0.6 to 1.2 V at code index 0"),
    ("ac left out", "Error: no ac result at code index 0"),
    ("ac at another frequency", "Error: no ac result at code index 0"),
])
def test_missing_result_stops_the_deck(tmp_path, how, line):
    deck = planted(how)
    assert deck != DECK.read_text()
    code, stdout, log = run_deck(tmp_path, deck, CASES / "ideal.spice")
    assert code != 0, log
    assert re.findall(r"(?m)^(?:bias guard|Error: no ac).*$", stdout) == [line]
    assert "figures of" not in stdout


def test_deck_runs_by_hand_on_the_stand_ins(tmp_path):
    # the hand runs above with the deck and the netlist whole, so that each of their failures is the fault's
    code, stdout, log = run_deck(tmp_path, DECK.read_text(), CASES / "ideal.spice")
    assert code == 0, log
    assert stage_figures(stdout)["stage4"] == pytest.approx(expected("stage4"), abs=1e-4)


# on the schematic of the stage cells

@pytest.fixture(scope="module")
def table():
    assert TABLE.is_file(), f"{TABLE} is missing; run make gmid"
    return Table.load(TABLE)


@pytest.fixture(scope="module")
def stages(table):
    """The sizer's stages, held equal to the sizes in the netlist that the bench simulates."""
    netlist = netlist_text()
    # the sizer's plan and node capacitance, as the committed sizes file's first line names them
    _, capacitance, plan = sizing.sources(sizing.SIZES.read_text())
    found = sizing.size(table, sizing.PLANS[plan], capacitance and sizing.read_capacitance(capacitance))
    for stage in found:
        k = stage.index
        header = subcircuit(netlist, f"pair{k}")[0].split("\n")[0]
        assert f" w={stage.pair_width:g} l={stage.pair_length:g} fingers={stage.fingers} " in header, header
        header = subcircuit(netlist, f"mirror{k}")[0].split("\n")[0]
        assert f" diode=2 out1={2 * stage.sink_units} out2={2 * stage.sink_units} " in header, header
        header = subcircuit(netlist, f"load{k}")[0].split("\n")[0]
        assert f" l={stage.load_length:g} segments={stage.load_segments} " in header, header
    return found


@pytest.fixture(scope="module")
def schematic_ff_hot(tmp_path_factory):
    netlist_text()
    folder = tmp_path_factory.mktemp("schematic") / "signoff"
    summary, log = simulate(CONFIG, folder, ["ff_hot"], schematic=True)["ff_hot"]
    assert not failed(summary), summary
    return stage_figures(log)


def hand_gain_db(table, stages, k):
    """The sizer's gain of stage k at ff_hot with no wiring: stage_gain for stages 2 to 5, whose gm/ID was chosen
    there, and gm over output_admittance for stage 1, whose gm/ID of 22.4 /V at tt lies above the table's peak at
    ff_hot."""
    stage = stages[k - 1]
    following = stages[k] if k < 5 else None
    if k == 1:
        admittance, gm = sizing.output_admittance(table, stage, following, "ff_hot", wiring=0)
        return 20 * math.log10(abs(gm / admittance))
    width = stage.pair_width * stage.fingers
    next_width = following.pair_width * following.fingers if following else 0
    gain = sizing.stage_gain(table, stage, next_width, 3.0, width, stage.pair_length, stage.gm_id,
                             load=None if following else sizing.OUTPUT_LOAD, wiring=0)
    return 20 * math.log10(gain)


# the schematic of commit 7187318 read 0.00 to 0.14 dB under the hand model at ff_hot (8.41, 9.56, 8.65, 8.30 and
# 6.25 dB against 8.50, 9.68, 8.79, 8.30 and 6.31 dB); the model leaves out the open ladder's and the load array's
# own capacitance and C_J's impedance, and 0.5 dB is a twelfth of the 6 dB of a factor of 2 in gain
HAND_TOLERANCE_DB = 0.5


@pytest.mark.parametrize("k", [1, 2, 3, 4, 5])
def test_gain_against_the_hand_model(table, stages, schematic_ff_hot, k):
    assert list(schematic_ff_hot) == CELLS
    simulated = schematic_ff_hot[f"stage{k}"]["gain_max_db"]
    assert simulated == pytest.approx(hand_gain_db(table, stages, k), abs=HAND_TOLERANCE_DB)


def test_hand_model_keeps_its_wiring(table, stages):
    # wiring=None is the stage's own node capacitance, which its budget of stage 3 used
    stage, following = stages[2], stages[3]
    width, next_width = stage.pair_width * stage.fingers, following.pair_width * following.fingers
    default = sizing.stage_gain(table, stage, next_width, 3.0, width, stage.pair_length, stage.gm_id)
    given = sizing.stage_gain(table, stage, next_width, 3.0, width, stage.pair_length, stage.gm_id,
                              wiring=stage.node())
    assert default == given
    assert 20 * math.log10(default) == pytest.approx(stage.estimate["gain_db"], abs=1e-9)
    assert sizing.output_admittance(table, stage, following, "ff_hot") == \
        sizing.output_admittance(table, stage, following, "ff_hot", wiring=stage.node())


def test_guard_voids_a_schematic_with_a_long_load(tmp_path):
    # OUT3P's half of stage 3's load three times as long drops 0.7 V, under the guard's 0.6 V; the ladder joins
    # the two outputs at the lower codes, so this shows at the code 111 only
    netlist = edited(netlist_text(), "load3", {"XRA": {"L": 28.14}})
    path = tmp_path / "rf_vga.spice"
    path.write_text(netlist)
    summary, log = simulate(case_config(tmp_path, path), tmp_path / "signoff", ["tt"])["tt"]
    assert failed(summary) and "exit code 1" in summary, summary
    [line] = re.findall(r"(?m)^bias guard: .*$", log)
    found = re.fullmatch(r"bias guard: out3p at (\S+) V, outside 0\.6 to 1\.2 V at code index 3", line)
    assert found and 0.3 < float(found[1]) < 0.6, line
    assert "figures of" not in log
