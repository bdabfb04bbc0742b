import re

import pytest
from standins import simulate

BENCHES = ["ac", "s11", "supply", "noise"]
OUTSIDE = ["vb1_over", "vb1_under", "ibias_over", "ibias_under"]
INSIDE = ["inside_high", "inside_low"]
FIGURES = {"ac": "step_min_db", "s11": "s11_worst_db", "supply": "balance_mv", "noise": "nf_loads_db"}

# VB1 leaves the supply at one operating point only: with ENCLK low, or at the code 111
LATER = {
    ("ac", "vb1_over_top"): "at code index 3",
    ("s11", "vb1_over_top"): "at code index 3",
    ("supply", "vb1_over_top"): "with ENCLK high",
    ("supply", "vb1_over_disabled"): "with ENCLK low",
    ("noise", "vb1_over_top"): "outside 0 to 1.2 V",
}
UNTOUCHED = [("ac", "vb1_over_disabled"), ("s11", "vb1_over_disabled"), ("noise", "vb1_over_disabled")]


@pytest.fixture(scope="module")
def runs(tmp_path_factory, kit):
    # tests/cases/rf_vga/guard.spice puts VB1 and IBIAS 10 mV either side of each end of the supply
    corners = OUTSIDE + INSIDE + ["vb1_over_disabled", "vb1_over_top"]
    return simulate(tmp_path_factory.mktemp("guard"), "guard", BENCHES, corners)


def guard_lines(run):
    return re.findall(r"(?m)^bias guard: .*$", run.log)


@pytest.mark.parametrize("corner", OUTSIDE)
@pytest.mark.parametrize("bench", BENCHES)
def test_guard_voids_a_run_outside_the_supply(runs, bench, corner):
    run = runs[bench, corner]
    assert run.failed
    assert "exit code 1" in run.summary
    assert len(guard_lines(run)) == 1, run.log
    assert run.values == {}


@pytest.mark.parametrize("bench, corner", list(LATER))
def test_guard_follows_every_operating_point(runs, bench, corner):
    run = runs[bench, corner]
    assert run.failed
    assert "exit code 1" in run.summary
    [line] = guard_lines(run)
    assert line.startswith("bias guard: VB1 1.21 V, IBIAS 0.6 V") and line.endswith(LATER[bench, corner]), line


@pytest.mark.parametrize("bench, corner", [(bench, corner) for corner in INSIDE for bench in BENCHES] + UNTOUCHED)
def test_guard_passes_a_run_inside_the_supply(runs, bench, corner):
    run = runs[bench, corner]
    assert not run.failed, run.summary
    assert guard_lines(run) == []
    assert FIGURES[bench] in run.values


def test_loads_without_current_void_the_noise_run(tmp_path, kit):
    run = simulate(tmp_path, "guard", ["noise"], ["outputs_over_supply"])["noise", "outputs_over_supply"]
    assert run.failed
    assert "exit code 1" in run.summary
    line = r"(?m)^load check: the copy of the load at stage output 1p carries no current from VDD$"
    assert re.search(line, run.log), run.log
    assert "nf_db" not in run.values
