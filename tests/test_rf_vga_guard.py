import re

import pytest
from rf_vga_transients import simulate as simulate_at_tt
from standins import CASES, GUARDED, OUTPUTS, POSTS, interface_kept, simulate

BENCHES = ["ac", "s11", "supply", "noise", "enable", "enable_weak", "p1db"]
GUARDS = {"ac": 1, "s11": 1, "supply": 2, "noise": 2, "enable": 4, "enable_weak": 2, "p1db": 2}

# the place that each deck names at its first operating point
FIRST = {
    "ac": "at code index 0",
    "s11": "at code index 0",
    "supply": "with ENCLK high",
    "noise": "before the noise run without the loads' body noise",
    "enable": "at the start of the transient at code 111",
    "enable_weak": "at the start of the transient at code 111",
    "p1db": "at the operating point",
}

# a figure that each deck prints only after its last guard has passed
FIGURES = {"ac": "step_min_db", "s11": "s11_worst_db", "supply": "balance_mv", "noise": "nf_loads_db",
           "enable": "gain_ac_111_db", "enable_weak": "gain_ac_111_db", "p1db": "gain_start_db"}

# each corner of cases.toml that puts one net of guard.spice 10 mV outside the supply, with the net and its level
NAMES = {"xdut.vb1": "vb1", "ibias": "ibias"} | {net: net for net in OUTPUTS}
SIDES = {"over": "1.21", "under": "-0.01"}
OUTSIDE = {f"{NAMES[net]}_{side}": (net, level) for net in GUARDED for side, level in SIDES.items()}
INSIDE = ["inside_high", "inside_low", "out4n_margin_inside", "out1p_margin_inside"]
PAST_MARGIN = {"out4n_margin_over": "out4n", "out1p_margin_under": "out1p"}

# VB1 leaves the supply at one operating point only: with ENCLK low, or at the code 111
LATER = {
    ("ac", "vb1_over_top"): "at code index 3",
    ("s11", "vb1_over_top"): "at code index 3",
    ("supply", "vb1_over_top"): "with ENCLK high",
    ("supply", "vb1_over_disabled"): "with ENCLK low",
    ("noise", "vb1_over_top"): "before the noise run without the loads' body noise",
    ("enable", "vb1_over_top"): "at the start of the transient at code 111",
    ("enable", "vb1_over_disabled"): "at the start of the transient at code 111",
    ("enable_weak", "vb1_over_top"): "at the start of the transient at code 111",
    ("enable_weak", "vb1_over_disabled"): "at the start of the transient at code 111",
}
UNTOUCHED = [("ac", "vb1_over_disabled"), ("s11", "vb1_over_disabled"), ("noise", "vb1_over_disabled"),
             ("p1db", "vb1_over_disabled"), ("p1db", "vb1_over_top")]

# the load copies of the noise deck carry no current from an output above VDD, which the guard's margin lets pass
LOAD_CHECKED = {("noise", "out4n_margin_inside"): "4n"}


@pytest.fixture(scope="module")
def runs(tmp_path_factory, kit):
    corners = [*OUTSIDE, *INSIDE, *PAST_MARGIN, "vb1_over_disabled", "vb1_over_top"]
    return simulate(tmp_path_factory.mktemp("guard"), "guard", BENCHES, corners)


def guard_lines(run):
    return re.findall(r"(?m)^bias guard: .*$", run.log)


def voided(run):
    assert run.failed
    assert "exit code 1" in run.summary
    [line] = guard_lines(run)
    return line


# the decks' text

@pytest.mark.parametrize("bench", BENCHES)
def test_every_operating_point_is_guarded(bench):
    assert interface_kept((POSTS / f"{bench}.sp").read_text()) == GUARDS[bench]


def broken(deck, how):
    if how == "net left out":
        return deck.replace(" out3n out4p", " out4p")
    if how == "margin left out":
        return deck.replace("voltage > vdd_level + guard_margin", "voltage > vdd_level", 1)
    if how == "transient read at its end":
        return deck.replace("v($net)[0]", "v($net)[length(v($net))-1]", 1)
    if how == "output not saved":
        return deck.replace(" out4n xdut.vb1 ibias\n", " xdut.vb1 ibias\n")
    if how == "output not nodeset":
        return deck.replace(" v(out4n)=1", "")
    if how == "guard removed":
        return re.sub(r"(?ms)^(tran [^\n]*\n)foreach net .*?\n  end\nend\n", r"\1", deck, count=1)
    if how == "place repeated":
        return deck.replace("at code 000", "at code 111")
    raise ValueError(how)


@pytest.mark.parametrize("how", ["net left out", "margin left out", "transient read at its end", "output not saved",
                                 "output not nodeset", "guard removed", "place repeated"])
def test_broken_guard_is_refused(how):
    deck = (POSTS / "enable.sp").read_text()
    changed = broken(deck, how)
    assert changed != deck
    with pytest.raises(AssertionError):
        interface_kept(changed)


# through signoff on tests/cases/rf_vga/guard.spice

@pytest.mark.parametrize("corner", list(OUTSIDE))
@pytest.mark.parametrize("bench", BENCHES)
def test_guard_voids_a_run_outside_the_supply(runs, bench, corner):
    run = runs[bench, corner]
    net, level = OUTSIDE[corner]
    line = voided(run)
    assert line == f"bias guard: {net} at {level} V, outside 0 to 1.2 V {FIRST[bench]}", line
    assert run.values == {}


@pytest.mark.parametrize("corner", list(PAST_MARGIN))
@pytest.mark.parametrize("bench", BENCHES)
def test_guard_voids_a_run_just_past_its_margin(runs, bench, corner):
    line = voided(runs[bench, corner])
    assert line.startswith(f"bias guard: {PAST_MARGIN[corner]} at ") and line.endswith(FIRST[bench]), line


@pytest.mark.parametrize("bench, corner", list(LATER))
def test_guard_follows_every_operating_point(runs, bench, corner):
    line = voided(runs[bench, corner])
    assert line == f"bias guard: xdut.vb1 at 1.21 V, outside 0 to 1.2 V {LATER[bench, corner]}", line


@pytest.mark.parametrize("bench, corner", [(bench, corner) for corner in INSIDE for bench in BENCHES
                                           if (bench, corner) not in LOAD_CHECKED] + UNTOUCHED)
def test_guard_passes_a_run_inside_the_supply(runs, bench, corner):
    run = runs[bench, corner]
    # the stand-in's gain does not follow ENCLK, so the enable post scripts fail after the deck has passed
    assert "ngspice" not in run.summary, run.summary
    assert guard_lines(run) == []
    assert FIGURES[bench] in run.values


@pytest.mark.parametrize("bench, corner", list(LOAD_CHECKED))
def test_loads_without_current_void_the_noise_run(runs, bench, corner):
    run = runs[bench, corner]
    assert run.failed
    assert "exit code 1" in run.summary
    assert guard_lines(run) == []
    side = LOAD_CHECKED[bench, corner]
    assert re.search(rf"(?m)^load check: the copy of the load at stage output {side} carries no current from VDD$",
                     run.log), run.log
    assert "nf_db" not in run.values


def test_net_that_the_guard_cannot_read_voids_the_run(tmp_path, kit):
    # an error in ngspice leaves the guard unchecked, so signoff must void the run
    deck = broken((POSTS / "p1db.sp").read_text(), "output not saved")
    (tmp_path / "p1db.sp").write_text(deck)
    lines = ['include = "signoff/rf_vga.limits.toml"', 'name = "rf_vga_case"', "", "[[cell]]", 'name = "rf_vga"',
             'layout = ""', f'schematic = "{CASES / "guard.spice"}"', "", "[[bench]]", 'name = "p1db"',
             f'deck = "{tmp_path / "p1db.sp"}"', 'post = "python3 benches/rf_vga/compression.py"']
    (tmp_path / "case.toml").write_text("\n".join(lines) + "\n")
    code, output, values, run = simulate_at_tt(tmp_path / "case.toml", "p1db", tmp_path / "out")
    assert code != 0
    assert 'p1db tt: ngspice: Error: RHS "v(out4n)" invalid' in output, output
    assert not re.search(r"(?m)^bias guard:", (run / "run.log").read_text())
    assert "ip1db_dbm" not in values and "gain_start_db" not in values
