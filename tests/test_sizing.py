import math
from pathlib import Path

import pytest

from alnrfcells import sizing
from alnrfcells.gmid import Table, TableError

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "build" / "gmid" / "table.csv"
FIXTURE = ROOT / "tests" / "fixtures" / "gmid" / "table.csv"
COMMITTED = ROOT / "xschem" / "rf_vga" / "sizes.spice"


@pytest.fixture(scope="module")
def table():
    assert TABLE.is_file(), f"{TABLE} is missing; run make gmid"
    return Table.load(TABLE)


@pytest.fixture(scope="module")
def sizes():
    return sizing.read_sizes(COMMITTED)


def test_committed_sizes_match_the_table(tmp_path, table):
    fresh = tmp_path / "sizes.spice"
    sizing.write(TABLE.relative_to(ROOT), fresh)
    assert fresh.read_text() == COMMITTED.read_text(), \
        "xschem/rf_vga/sizes.spice differs from the sizes of build/gmid/table.csv; run make sizes and commit it"


def test_committed_sizes_pass_the_primitives_checks(kit, sizes, magic_forbidden):
    sizing.check(sizes, kit)


def test_first_line_names_generator_and_table():
    first = COMMITTED.read_text().splitlines()[0]
    assert first == "* written by python3 -m alnrfcells.sizing from build/gmid/table.csv; do not edit, run make sizes"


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
    for k in range(1, 6):
        resistance = sizing.xhigh_segment(sizes[f"stage{k}_load_length"]) / sizes[f"stage{k}_load_segments"]
        assert resistance * sizes[f"stage{k}_sink_current"] == pytest.approx(sizing.DROP, abs=0.002)


def test_replica_load_carries_four_units_at_the_stage1_drop(sizes):
    # four segments in parallel, against a stage-1 segment that carries two units
    replica = sizing.xhigh_segment(sizes["replica_load_length"]) / 4
    assert replica == pytest.approx(sizing.xhigh_segment(sizes["stage1_load_length"]) / 2, rel=0.003)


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
    path.write_text(COMMITTED.read_text() + ".param wiring=1e-14\n")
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
    ("stage2_ladder_width2", 0.74, "increase"),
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
