import dataclasses
import math
from pathlib import Path

import pytest

from alnrfcells import sizing
from alnrfcells.gmid import Table, TableError

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "build" / "gmid" / "table.csv"
FIXTURE = ROOT / "tests" / "fixtures" / "gmid" / "table.csv"
COMMITTED = ROOT / "xschem" / "rf_vga" / "sizes.spice"
CAPACITANCE_CASE = ROOT / "tests" / "cases" / "sizing" / "node_capacitance.toml"
CAPACITANCE_LINE = ("# written by python3 -m alnrfcells.nodecap from tests/cases/sizing; "
                    "do not edit, run make node-capacitance\n")


@pytest.fixture(scope="module")
def table():
    assert TABLE.is_file(), f"{TABLE} is missing; run make gmid"
    return Table.load(TABLE)


@pytest.fixture(scope="module")
def sizes():
    return sizing.read_sizes(COMMITTED)


def test_committed_sizes_match_the_table(tmp_path, table):
    # a sizes file made from the node capacitance names the file and the plan, and is remade from them
    table_name, capacitance, plan = sizing.sources(COMMITTED.read_text())
    assert table_name == TABLE.relative_to(ROOT).as_posix()
    fresh = tmp_path / "sizes.spice"
    sizing.write(TABLE.relative_to(ROOT), fresh, capacitance, plan)
    assert fresh.read_text() == COMMITTED.read_text(), \
        "xschem/rf_vga/sizes.spice differs from the sizes of build/gmid/table.csv; run make sizes and commit it"


def test_sources_of_a_sizes_file(tmp_path):
    assert sizing.sources(COMMITTED.read_text()) == ("build/gmid/table.csv", "xschem/rf_vga/node_capacitance.toml",
                                                     "resize32_18")
    line = ("* written by python3 -m alnrfcells.sizing from build/gmid/table.csv and "
            "xschem/rf_vga/node_capacitance.toml, plan resize40; do not edit, run make sizes\n")
    assert sizing.sources(line) == ("build/gmid/table.csv", "xschem/rf_vga/node_capacitance.toml", "resize40")
    for garbled in ("* hand\n", "", line.replace(", plan resize40", ", plan")):
        with pytest.raises(sizing.SizingError, match="first line"):
            sizing.sources(garbled)


def test_committed_sizes_pass_the_primitives_checks(kit, sizes, magic_forbidden):
    sizing.check(sizes, kit)


def test_first_line_names_generator_and_table():
    first = COMMITTED.read_text().splitlines()[0]
    assert first == ("* written by python3 -m alnrfcells.sizing from build/gmid/table.csv and "
                     "xschem/rf_vga/node_capacitance.toml, plan resize32_18; do not edit, run make sizes")


def test_every_name_is_a_whole_word(sizes):
    for name in sizes:
        assert all(part.isalpha() or part.isalnum() for part in name.split("_")), name


def test_current_plan_within_budget():
    stages = [sizing.Stage(**{key: getattr(stage, key) for key in ("index", "sink_units", "fingers",
                                                                   "load_segments", "ladder_length", "cj_units")})
              for stage in sizing.PLAN]
    total = sizing.total_current(stages)
    # 10 uA, the replica's 4 units and 2 x (32 + 18 + 8 + 8 + 10) units of 10/6 uA
    assert total == pytest.approx(10e-6 + (4 + 2 * 76) * 10e-6 / 6)
    assert total <= sizing.CURRENT_BUDGET


def test_sizer_refuses_a_table_without_the_cold_corner():
    with pytest.raises(TableError, match="ss"):
        sizing.size(Table.load(FIXTURE))


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="make gmid"):
        sizing.write(tmp_path / "none.csv", tmp_path / "sizes.spice")


# resistors from the kit's equations
def test_load_segment_by_hand():
    # rbody = 2000 (l - 0.0592) / (0.35 - 0.056 - 0.0672 x 0.34), two heads of 188.2 / (weff + 1.41)
    narrow = 0.35 - 0.056 - 0.0672 * 0.34
    assert sizing.xhigh_segment(9.38) == pytest.approx(2000 * 9.3208 / narrow + 2 * 188.2 / (narrow + 1.41))
    assert sizing.xhigh_length(sizing.xhigh_segment(7.5)) == pytest.approx(7.5)
    assert sizing.high_length(sizing.high_segment(3.65)) == pytest.approx(3.65)


def test_shunt_is_seventy_ohm(sizes):
    shunt = sizing.high_segment(sizes["shunt_length"]) / sizes["shunt_segments"]
    assert shunt == pytest.approx(70, abs=1)


def test_load_drop_is_the_design_drop(sizes):
    plan = sizing.PLANS[sizing.sources(COMMITTED.read_text())[2]]
    for k in range(1, 6):
        resistance = sizing.xhigh_segment(sizes[f"stage{k}_load_length"]) / sizes[f"stage{k}_load_segments"]
        assert resistance * sizes[f"stage{k}_sink_current"] == pytest.approx(plan[k - 1].drop, abs=0.002)


def test_replica_load_carries_four_units_at_the_stage1_drop(sizes):
    # four segments in parallel carry the replica's units at the drop of a stage-1 half
    replica = sizing.xhigh_segment(sizes["replica_load_length"]) / 4 * sizes["replica_sink_units"]
    half = sizing.xhigh_segment(sizes["stage1_load_length"]) / sizes["stage1_load_segments"] * sizes["stage1_sink_units"]
    assert replica == pytest.approx(half, rel=0.003)


# picking the worst
def test_least_and_greatest_in_both_orders():
    assert sizing.least([3.0, 1.0]) == 1.0
    assert sizing.least([1.0, 3.0]) == 1.0
    assert sizing.greatest([3.0, 1.0]) == 3.0
    assert sizing.greatest([1.0, 3.0]) == 3.0
    assert sizing.least([("a", 2), ("b", 1)], key=lambda item: item[1]) == ("b", 1)
    assert sizing.least([("b", 1), ("a", 2)], key=lambda item: item[1]) == ("b", 1)
    with pytest.raises(sizing.SizingError):
        sizing.least([])


# the sizes file reader
def test_reader_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "sizes.spice"
    path.write_text(COMMITTED.read_text() + ".param stage9_width 3\n")
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.read_sizes(path)


def test_reader_refuses_a_name_given_twice(tmp_path):
    path = tmp_path / "sizes.spice"
    path.write_text(COMMITTED.read_text() + ".param stage3_wiring=1e-14\n")
    with pytest.raises(sizing.SizingError, match="twice"):
        sizing.read_sizes(path)


def test_reader_refuses_a_file_of_another_generator(tmp_path):
    path = tmp_path / "sizes.spice"
    path.write_text("* hand\n" + "\n".join(COMMITTED.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(sizing.SizingError, match="first line"):
        sizing.read_sizes(path)


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(sizing.SizingError, match="make sizes"):
        sizing.read_sizes(tmp_path / "none.spice")


def test_primitives_parameters(sizes):
    found = sizing.primitives(sizes)
    assert found["pair2"][1] == {"w": sizes["stage2_pair_width"], "l": sizes["stage2_pair_length"], "nf": 4,
                                 "split": True}
    assert found["mirror1"][1]["ratios"] == (32, 32)
    assert found["load1"][1]["kind"] == "res_xhigh_po_0p35"
    assert found["shunt"][1]["kind"] == "res_high_po_2p85"


# each primitive's own checks, one case just past a limit each
@pytest.mark.parametrize("name, value, message", [
    ("stage2_pair_width", 1.83, "tracks"),
    ("stage2_pair_fingers", 6, "multiple of 4"),
    ("stage2_sink_units", 9, "odd"),
    ("stage2_ladder_width2", 0.6, "increase"),
    ("stage2_ladder_length", 0.34, "least length"),
    ("stage2_load_segments", 3, "even"),
    ("sink_width", 1.95, "tracks"),
    ("mirror_switch_width", 0.97, "tracks"),
])
def test_check_refuses_a_size_past_a_limit(kit, sizes, magic_forbidden, name, value, message):
    changed = dict(sizes, **{name: value})
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check(changed, kit)


def test_gain_model_by_hand(table):
    stage = sizing.Stage(2, sink_units=8, fingers=4, load_segments=4, ladder_length=0.5, cj_units=6)
    point = table.at("nfet_01v8_lvt", 0.25, "ff", 85, 0.2, gm_id=18)
    current = 8 * 10e-6 / 6
    width = 4 * 1.89
    resistance = 0.85 * 0.23 / current
    capacitance = 20e-15 + width * (point["cdb_w"] + point["cgd_w"])
    gm = 18 * current
    expected = gm / abs(1 / resistance + gm / point["gm_gds"] + 2j * math.pi * 315e6 * capacitance)
    assert sizing.stage_gain(table, stage, 0, 0, width, 0.25, 18) == pytest.approx(expected)
    # with no capacitance and no gds the model is gm R
    assert expected < gm * resistance


def test_gain_model_takes_the_stage_own_wiring(table):
    # 30 fF to ground and 3 fF across the outputs, which a differential signal sees twice, at a 0.25 V drop
    stage = sizing.Stage(3, sink_units=8, fingers=4, load_segments=4, ladder_length=0.5, cj_units=6,
                         pair_width=1.89, pair_length=0.25, wiring=30e-15, coupling=3e-15, drop=0.25)
    point = table.at("nfet_01v8_lvt", 0.25, "ff", 85, 0.2, gm_id=18)
    current = 8 * 10e-6 / 6
    width = 4 * 1.89
    capacitance = 36e-15 + width * (point["cdb_w"] + point["cgd_w"])
    gm = 18 * current
    expected = gm / abs(current / (0.85 * 0.25) + gm / point["gm_gds"] + 2j * math.pi * 315e6 * capacitance)
    assert sizing.stage_gain(table, stage, 0, 0, width, 0.25, 18) == pytest.approx(expected)
    admittance, _ = sizing.output_admittance(table, stage, None, "ss_cold")
    plain, _ = sizing.output_admittance(table, dataclasses.replace(stage, wiring=20e-15, coupling=0.0), None, "ss_cold")
    assert admittance.imag - plain.imag == pytest.approx(2 * math.pi * 315e6 * 16e-15)


# the node capacitance file
def capacitance_file(tmp_path, text=None):
    path = tmp_path / "node_capacitance.toml"
    path.write_text(CAPACITANCE_LINE + (CAPACITANCE_CASE.read_text() if text is None else text))
    return path


def test_capacitance_reader(tmp_path):
    found = sizing.read_capacitance(capacitance_file(tmp_path))
    expected = {1: (31.5e-15, 1.25e-15), 2: (28e-15, 2e-15), 3: (26e-15, 2.5e-15), 4: (27e-15, 3e-15), 5: (22e-15, 0.0)}
    assert list(found) == list(expected)
    for k, values in expected.items():
        assert found[k] == pytest.approx(values, abs=1e-20)


@pytest.mark.parametrize("old, new, message", [
    ("[stage4]", "[stage9]", "stage9 is not a stage"),
    ("[stage4]\nground_ff = 27.0\n", "[stage4]\n", "stage4.*no ground_ff"),
    ("coupling_ff = 2.5\n", "", "stage3.*no coupling_ff"),
    ("ground_ff = 28.0", 'ground_ff = "28.0"', "stage2.*not a capacitance"),
    ("ground_ff = 28.0", "ground_ff = -28.0", "stage2.*not a capacitance"),
    ("ground_ff = 28.0", "ground_ff = nan", "stage2.*not a capacitance"),
    ("ground_ff = 28.0", "ground_ff = true", "stage2.*not a capacitance"),
    ("ground_ff = 28.0", "ground_ff = 28.0 fF", "node_capacitance.toml"),
])
def test_capacitance_reader_refuses(tmp_path, old, new, message):
    text = CAPACITANCE_CASE.read_text()
    assert old in text
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_capacitance(capacitance_file(tmp_path, text.replace(old, new, 1)))


def test_capacitance_reader_refuses_a_missing_stage(tmp_path):
    text = CAPACITANCE_CASE.read_text()
    with pytest.raises(sizing.SizingError, match="no \\[stage5\\]"):
        sizing.read_capacitance(capacitance_file(tmp_path, text[:text.index("[stage5]")]))


def test_capacitance_reader_refuses_another_generator_and_no_file(tmp_path):
    with pytest.raises(sizing.SizingError, match="first line"):
        sizing.read_capacitance(CAPACITANCE_CASE)
    with pytest.raises(sizing.SizingError, match="make node-capacitance"):
        sizing.read_capacitance(tmp_path / "none.toml")


def test_sizes_from_the_node_capacitance(tmp_path, table):
    out = tmp_path / "sizes.spice"
    path = capacitance_file(tmp_path)
    sizing.write(TABLE, out, path)
    found = sizing.read_sizes(out)
    assert out.read_text().splitlines()[0] == (f"* written by python3 -m alnrfcells.sizing from {TABLE.as_posix()} and "
                                               f"{path.as_posix()}; do not edit, run make sizes")
    for k, (ground, coupling) in sizing.read_capacitance(path).items():
        assert found[f"stage{k}_wiring"] == pytest.approx(ground)
        assert found[f"stage{k}_coupling"] == pytest.approx(coupling)
    # the assumed wiring stays on the input gates, which the file does not cover
    assert found["input_wiring"] == sizing.WIRING
    # every ladder is sized for its own node, so stage 4's, with 33 fF, is wider than at the assumed 20 fF
    committed = sizing.read_sizes(COMMITTED)
    assert found["stage4_ladder_width3"] > committed["stage4_ladder_width3"]
    for stage in sizing.size(table, capacitance=sizing.read_capacitance(path)):
        assert stage.estimate["span_ss_db"] == pytest.approx(5, abs=0.3)


def test_capacitance_must_give_the_plan_stages(table):
    with pytest.raises(sizing.SizingError, match="stages"):
        sizing.size(table, capacitance={k: (20e-15, 0.0) for k in (1, 2, 3, 5)})


# plans of the resize study
def test_plan_by_the_largest_node(tmp_path):
    case = sizing.read_capacitance(capacitance_file(tmp_path))
    # stage 1 carries 31.5 + 2 x 1.25 = 34 fF, the most that resize30 was run at
    assert sizing.plan_for(case) == "resize30"
    assert sizing.plan_for({**case, 3: (26e-15, 4.01e-15)}) == "resize40"
    assert sizing.plan_for({1: (24e-15, 0.0), 2: (20e-15, 2e-15)}) == "current"
    assert sizing.plan_for({1: (24.01e-15, 0.0), 2: (20e-15, 2e-15)}) == "resize30"
    assert sizing.plan_for({1: (20e-15, 2e-15), 2: (24.01e-15, 0.0)}) == "resize30"
    assert sizing.plan_for({1: (44e-15, 0.0)}) == "resize40"
    with pytest.raises(sizing.SizingError, match="44 fF"):
        sizing.plan_for({1: (40e-15, 2.01e-15), 2: (20e-15, 0.0)})
    with pytest.raises(sizing.SizingError, match="44 fF"):
        sizing.plan_for({1: (20e-15, 0.0), 2: (40e-15, 2.01e-15)})
    with pytest.raises(sizing.SizingError):
        sizing.plan_for({})


def test_plan_auto_needs_the_capacitance(tmp_path, capsys):
    assert sizing.main(["--plan", "auto", "--out", str(tmp_path / "sizes.spice")]) == 1
    assert "--capacitance" in capsys.readouterr().err


def test_plan_auto_names_its_plan(tmp_path, table):
    out = tmp_path / "sizes.spice"
    path = capacitance_file(tmp_path)
    assert sizing.main(["--table", str(TABLE), "--capacitance", str(path), "--plan", "auto", "--out", str(out)]) == 0
    first = out.read_text().splitlines()[0]
    assert first.endswith(f"and {path.as_posix()}, plan resize30; do not edit, run make sizes")
    assert sizing.read_sizes(out)["stage1_sink_units"] == 32


@pytest.mark.parametrize("name, ground", [("resize30", 30e-15), ("resize40", 40e-15)])
def test_resize_plans(kit, magic_forbidden, table, name, ground):
    stages = sizing.size(table, sizing.PLANS[name], {k: (ground, 2e-15) for k in range(1, 6)})
    assert sizing.total_current(stages) <= sizing.CURRENT_BUDGET
    sizes = sizing.parse_sizes(sizing.render(stages, "build/gmid/table.csv", "case"))
    sizing.check(sizes, kit)
    # every load at the plan's 0.25 V, the replica's at stage 1's
    for k in range(1, 6):
        resistance = sizing.xhigh_segment(sizes[f"stage{k}_load_length"]) / sizes[f"stage{k}_load_segments"]
        assert resistance * sizes[f"stage{k}_sink_current"] == pytest.approx(0.25, abs=0.002)
    replica = sizing.xhigh_segment(sizes["replica_load_length"]) / 4
    assert replica * sizes["replica_sink_units"] * sizes["unit_current"] == pytest.approx(0.25, abs=0.002)
    assert {sizes[f"stage{k}_pair_length"] for k in range(1, 6)} == {0.25}
    # stage 1 keeps the most current of any stage, for its noise
    assert stages[0].sink_units == max(stage.sink_units for stage in stages)
