import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from decks import CASES, figures

from alnrfcells import noise
from alnrfcells.gmid import Table

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "noise_bound"))

import bound  # noqa: E402

TABLE = ROOT / "tests" / "fixtures" / "gmid" / "table.csv"
SPICEINIT = (CASES / "spiceinit").read_text()


@pytest.fixture(scope="module")
def table():
    return Table.load(TABLE)


@pytest.fixture(scope="module")
def corners():
    return bound.corners()


def cut(topology, **counts):
    """The topology's deck cut to one width and one RSH."""
    text = (ROOT / "benches" / "noise_bound" / f"{topology}.sp").read_text()
    for name, value in counts.items():
        text, found = re.subn(rf"(?m)^(\s*)foreach {name} .*$", rf"\g<1>foreach {name} {value}", text)
        assert found == 1, name
    return text


def ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    return done.returncode, done.stdout, done.stdout + done.stderr


# formula against .noise

def test_formula_matches_noise_on_one_device(tmp_path, table, corners):
    [simulated] = bound.run("common_source", corners["tt_hot"], 135, tmp_path,
                            cut("common_source", count=32, target=80))
    density = 135e-6 / simulated["width_um"]
    vgs = noise.vgs_for_density(table, "nfet_01v8_lvt", 0.15, "tt", 85, 0.0, density)
    hand = noise.evaluate(table, "common_source", "tt_hot", (vgs,), simulated["rsh_ohm"], noise.Design(current=135e-6))
    assert hand.gm_id[0] == pytest.approx(simulated["gm_id"], rel=0.03)
    assert hand.nf_db == pytest.approx(simulated["nf_db"], abs=0.5)
    assert hand.nf_loads_db == pytest.approx(simulated["nf_loads_db"], abs=0.5)


def test_noiseless_amplifier_behind_matched_shunt_by_hand():
    assert noise.decibels(noise.shunt_match_factor(0.0, 50.0)) == pytest.approx(3.0103, abs=1e-4)


@pytest.mark.parametrize("rsh, celsius", [(50.0, 16.85), (96.0, 85.0)])
def test_noiseless_amplifier_behind_shunt_by_noise(tmp_path, rsh, celsius):
    title, body = (CASES / "noise_shunt.sp").read_text().split("\n", 1)
    code, stdout, log = ngspice(tmp_path, "\n".join([title, f".temp {celsius}", f".param rsh={rsh}", body]))
    assert code == 0, log
    [inoise] = figures(stdout, "inoise_spectrum")
    hand = noise.decibels(noise.shunt_match_factor(0.0, rsh, temp_k=noise.kelvin(celsius)))
    assert noise.bench_figure_db(inoise) == pytest.approx(hand, abs=0.01)


def test_hand_added_loads_match_ideal_resistors(tmp_path, corners):
    text = cut("split_pair", count=32, target=90)
    [kit] = bound.run("split_pair", corners["tt_hot"], 135, tmp_path / "kit", text)

    ideal, loads = re.subn(r"(?m)^x(load[pn]) (\S+) (\S+) 0 sky130_fd_pr__res_xhigh_po .*$",
                           rf"r\1 \2 \3 {kit['rload_ohm']:.7g}", text)
    ideal, biases = re.subn(r"(?m)^xrb (\S+) (\S+) 0 sky130_fd_pr__res_xhigh_po .*$",
                            rf"rrb \1 \2 {kit['rb_ohm']:.7g}", ideal)
    assert (loads, biases) == (2, 1)
    [resistor] = bound.run("split_pair", corners["tt_hot"], 135, tmp_path / "ideal", ideal)

    # .noise of the ideal resistors is the whole figure, so the kit's run must add the same
    added = kit["nf_loads_db"] - kit["nf_db"]
    assert added > 0.3
    assert resistor["nf_db"] == pytest.approx(kit["nf_loads_db"], abs=0.1)
    assert resistor["nf_db"] - kit["nf_db"] == pytest.approx(added, rel=0.2)


# the least figure of a sweep

def sweep_point(nf, rsh=90.0, s11=-11.0):
    names = bound.POINT["split_pair"]
    values = dict.fromkeys(names, 1.0)
    return values | {"nf_db": nf, "nf_loads_db": nf, "rsh_ohm": rsh, "s11_db": s11}


def formula_point(nf, rsh=90.0, s11=-11.0):
    fields = {field.name: 1.0 for field in dataclasses.fields(noise.Point)}
    return noise.Point(**fields | {"nf_db": nf, "nf_loads_db": nf, "rsh": rsh, "s11_db": s11})


@pytest.mark.parametrize("make, lowest", [(sweep_point, bound.lowest), (formula_point, noise.lowest)])
@pytest.mark.parametrize("reverse", [False, True])
def test_lowest_takes_the_least(make, lowest, reverse):
    points = [make(20.0), make(21.0)]
    if reverse:
        points.reverse()
    assert lowest(points, "nf_db") == make(20.0)
    assert lowest(points, "nf_loads_db") == make(20.0)


@pytest.mark.parametrize("make, lowest", [(sweep_point, bound.lowest), (formula_point, noise.lowest)])
@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("edge, past", [({"rsh": 96.0}, {"rsh": 96.01}), ({"s11": -10.0}, {"s11": -9.99})])
def test_lowest_skips_a_point_past_the_limits(make, lowest, reverse, edge, past):
    points = [make(20.0, **past), make(21.0, **edge)]
    if reverse:
        points.reverse()
    assert lowest(points, "nf_db") == make(21.0, **edge)


@pytest.mark.parametrize("make, lowest, error", [(sweep_point, bound.lowest, bound.BoundError),
                                                 (formula_point, noise.lowest, noise.NoiseError)])
def test_lowest_of_nothing_admissible_fails(make, lowest, error):
    with pytest.raises(error):
        lowest([make(20.0, rsh=49.0), make(21.0, s11=-9.0)], "nf_db")
    with pytest.raises(error):
        lowest([], "nf_db")


def test_current_for_target(table):
    design = noise.Design(current=135e-6)
    need = noise.current_for(table, "common_source", "tt_hot", design)
    assert noise.bound(table, "common_source", "tt_hot", dataclasses.replace(design, current=need)).nf_loads_db <= 9.0
    below = dataclasses.replace(design, current=need / 1.03)
    assert noise.bound(table, "common_source", "tt_hot", below).nf_loads_db > 9.0


# missing or garbled input

@pytest.mark.parametrize("value", [None, "1e-3", math.nan, math.inf, -1e-3, 0.0, True])
def test_formula_refuses_a_bad_gm(value):
    with pytest.raises(noise.NoiseError):
        noise.common_source_noise(value, 1.3, 358.15)
    with pytest.raises(noise.NoiseError):
        noise.pair_noise(value, 1.3, 358.15, 3700.0)
    with pytest.raises(noise.NoiseError):
        noise.current_reuse_noise(2e-3, 1.3, value, 0.6, 358.15)


@pytest.mark.parametrize("call", [
    lambda: noise.shunt_match_factor(1e-18, 0.0),
    lambda: noise.shunt_match_factor(-1e-18, 70.0),
    lambda: noise.shunt_match_factor(None, 70.0),
    lambda: noise.common_source_noise(2e-3, 1.3, 358.15, divider=1.5),
    lambda: noise.common_source_noise(2e-3, 1.3, 358.15, rload="3k7"),
    lambda: noise.kelvin(-300.0),
    lambda: noise.decibels(0.5),
    lambda: noise.bench_figure_db(math.nan),
    lambda: noise.s11_db(70.0, [None]),
])
def test_formula_refuses_garbled_input(call):
    with pytest.raises(noise.NoiseError):
        call()


def test_evaluate_refuses_a_wrong_topology_corner_or_vgs(table):
    with pytest.raises(noise.NoiseError):
        noise.evaluate(table, "cascode", "tt_hot", (0.5,), 70.0)
    with pytest.raises(noise.NoiseError):
        noise.evaluate(table, "common_source", "tt", (0.5,), 70.0)
    with pytest.raises(noise.NoiseError):
        noise.evaluate(table, "current_reuse", "tt_hot", (0.5,), 70.0)


def test_formula_command_fails_without_a_table(tmp_path, capsys):
    assert noise.main([str(tmp_path / "table.csv")]) == 1
    assert "no such table" in capsys.readouterr().err


def test_points_refuse_a_garbled_value():
    good = "\n".join(f"{name} = 1.0" for name in bound.POINT["common_source"])
    assert len(bound.points(good, "common_source")) == 1
    with pytest.raises(bound.BoundError, match="cannot read"):
        bound.points(good.replace("nf_db = 1.0", "nf_db = 1.0.2"), "common_source")
    with pytest.raises(bound.BoundError):
        bound.points(good.replace("nf_db = 1.0", "nf_db = nan"), "common_source")


def test_points_refuse_a_missing_figure():
    lines = [f"{name} = 1.0" for name in bound.POINT["common_source"]]
    with pytest.raises(bound.BoundError, match="uneven"):
        bound.points("\n".join(lines[:-1]), "common_source")
    with pytest.raises(bound.BoundError, match="uneven"):
        bound.points("", "common_source")


def test_deck_with_a_missing_element_fails(tmp_path, corners):
    text = re.sub(r"(?m)^xloadcopy .*\n", "", cut("split_pair", count=32, target=90))
    with pytest.raises(bound.BoundError):
        bound.run("split_pair", corners["tt_hot"], 135, tmp_path, text)


def test_deck_without_the_kit_fails(tmp_path, corners):
    with pytest.raises(bound.BoundError, match="the kit has no"):
        bound.header(corners["tt_hot"], 135, pdk_root=str(tmp_path / "nokit"))


def test_unknown_topology_and_corner_fail(tmp_path, capsys):
    with pytest.raises(bound.BoundError):
        bound.deck("cascode", bound.corners()["tt_hot"], 135)
    assert bound.main(["split_pair", "tt", "135", "--out", str(tmp_path)]) == 1
    assert "unknown corner tt" in capsys.readouterr().err


def test_formula_corners_are_the_specification_hot_corners(corners):
    assert {name: (corner["process"], corner["res"]) for name, corner in corners.items()} == noise.HOT_CORNERS


class Curve:
    """A stand-in for the gm/ID table whose gm/ID over VGS is given."""

    def __init__(self, gm_id):
        self.gm_id = gm_id

    def at(self, device, l, corner, temp, vbs, vgs=None, gm_id=None):
        return {"vgs": vgs, "gm_id": self.gm_id(vgs), "gamma": 1.0, "id_w": 1e-6}


@pytest.mark.parametrize("shape, start", [
    (lambda vgs: 30 - abs(vgs - 0.4) * 10, 0.4),
    (lambda vgs: 30 - vgs * 10, 0.1),
    (lambda vgs: 20 + vgs * 10, 1.2),
])
def test_vgs_grid_starts_at_the_gm_id_peak(shape, start):
    grid = noise._vgs_grid(Curve(shape), "nfet_01v8_lvt", 0.15, "tt", 85, 0.0, 0.1)
    assert grid[0]["vgs"] == pytest.approx(start)
    assert grid[-1]["vgs"] == pytest.approx(1.2)


@pytest.mark.parametrize("reverse", [False, True])
def test_next_stage_takes_the_nearest_gm_id(reverse):
    curve = [{"gm_id": 18.0, "gamma": 1.0}, {"gm_id": 15.0, "gamma": 2.0}]
    if reverse:
        curve.reverse()
    design = noise.Design()
    near = noise._next_stage(curve, 17.0, 358.15, "typical", design)
    assert near == pytest.approx(noise.pair_noise(18.0 * 17.5e-6, 1.0, 358.15, 0.25 / 17.5e-6))
