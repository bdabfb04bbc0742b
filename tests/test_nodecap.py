import shutil
from pathlib import Path

import pytest

from alnrfcells import nodecap, sizing
from alnrfcells.gmid import Table
from alnrfcells.nodecap import NodeCapacitanceError, Side

ROOT = Path(__file__).resolve().parents[1]
# signoff extract signoff/edge_sizes.toml pair_split_w2p01_l0p17_nf8, see tests/fixtures/README.md
PAIR = ROOT / "tests" / "fixtures" / "extracted" / "pair_split_w2p01_l0p17_nf8.spice"
CASES = ROOT / "tests" / "cases" / "nodecap"
STAGE = CASES / "stage.spice"
SIZES = ROOT / "xschem" / "rf_vga" / "sizes.spice"
TABLE = ROOT / "build" / "gmid" / "table.csv"

# the pair cell standing in for a stage: D2 = OUTP, D1 = OUTN, G1 = INP, G2 = INN
PAIR_OUTPUTS = {"P": "D2", "N": "D1"}
PAIR_INPUTS = {"P": "G1", "N": "G2"}


def near(value, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any two capacitances in farads."""
    return pytest.approx(value, rel=rel, abs=0)


@pytest.fixture(scope="module")
def pair():
    return nodecap.parse(PAIR)


@pytest.fixture(scope="module")
def stage():
    return nodecap.parse(STAGE)


@pytest.fixture(scope="module")
def table():
    assert TABLE.is_file(), f"{TABLE} is missing; run make gmid"
    return Table.load(TABLE)


@pytest.fixture(scope="module")
def sizes():
    return sizing.read_sizes(SIZES)


# parser
def test_fixture_parses(pair):
    assert pair.name == "pair_split_w2p01_l0p17_nf8"
    assert pair.ports == ["D1", "D2", "G1", "G2", "S1", "S2", "VSS"]
    assert pair.nets == set(pair.ports)
    assert pair.internal == {}


def test_ground_of_d2_by_hand(pair):
    lines = [
        ("Cw24 D2__label4xn1 G1__label5xn0 3.1505e-17", 3.1505e-17),
        ("Cw25 D2__label4xn1 G2__label6xn0 3.14835e-16", 3.14835e-16),
        ("Cw26 D2__label4xn1 S1__label2xn1 8.787e-17", 8.787e-17),
        ("Cw27 D2__label4xn1 S2__label3xn0 1.1977e-15", 1.1977e-15),
        ("Cw28 D2__label4xn1 VSS 2.73263e-16", 2.73263e-16),
        ("Cw29 D2__label4xn3 G1__label5xn2 3.1505e-17", 3.1505e-17),
        ("Cw30 D2__label4xn3 G2__label6xn2 3.14835e-16", 3.14835e-16),
        ("Cw31 D2__label4xn3 S1__label2xn3 8.787e-17", 8.787e-17),
        ("Cw32 D2__label4xn3 S2__label3xn3 1.1977e-15", 1.1977e-15),
        ("Cw33 D2__label4xn3 VSS 2.73263e-16", 2.73263e-16),
        ("Cw34 D2__label4xn5 G1__label5xn4 3.1505e-17", 3.1505e-17),
        ("Cw35 D2__label4xn5 G2__label6xn3 3.14835e-16", 3.14835e-16),
        ("Cw36 D2__label4xn5 S1__label2xn6 8.787e-17", 8.787e-17),
        ("Cw37 D2__label4xn5 S2__label3xn6 1.1977e-15", 1.1977e-15),
        ("Cw38 D2__label4xn5 VSS 2.73263e-16", 2.73263e-16),
        ("Cw39 D2__label4xn6 G1__label5xt0 3.1505e-17", 3.1505e-17),
        ("Cw40 D2__label4xn6 G2__label6xt0 3.14835e-16", 3.14835e-16),
        ("Cw41 D2__label4xn6 S1__label2xt0 8.787e-17", 8.787e-17),
        ("Cw42 D2__label4xn6 S2__label3xt0 1.1977e-15", 1.1977e-15),
        ("Cw43 D2__label4xn6 VSS 2.73263e-16", 2.73263e-16),
    ]
    others = [
        ("Cw0 D1__label1xn1 D2__label4xn1 6.07e-17", 6.07e-17),
        ("Cw6 D1__label1xn3 D2__label4xn3 6.07e-17", 6.07e-17),
        ("Cw12 D1__label1xn5 D2__label4xn5 6.07e-17", 6.07e-17),
        ("Cw18 D1__label1xn6 D2__label4xn6 6.07e-17", 6.07e-17),
    ]
    text = PAIR.read_text().splitlines()
    assert all(line in text for line, _ in lines + others)

    ground, other = nodecap.wiring(pair, "D2", "D1")
    assert ground == near(sum(value for _, value in lines), rel=1e-9)
    assert other == near(sum(value for _, value in others), rel=1e-9)


def test_piece_maps_to_its_net():
    assert nodecap.net_of("D2__label4xn1") == "D2"
    assert nodecap.net_of("VSS__label0xt34") == "VSS"
    assert nodecap.net_of("net_0_925_n2_695__a_185_n539t0") == "net_0_925_n2_695"
    assert nodecap.net_of("xpair_n") == "xpair_n"
    assert nodecap.net_of("VSS") == "VSS"


def test_single_underscore_is_a_net_of_its_own(stage):
    assert "OUTP_tap" in stage.nets
    assert stage.capacitance("OUTN")["OUTP_tap"] == near(0.125e-15)
    assert stage.capacitance("OUTN")["OUTP"] == near(0.5e-15)


def test_capacitor_inside_one_net_is_left_out(stage):
    assert stage.internal == {"OUTP": [1, near(9e-15)]}
    assert stage.capacitance("OUTP") == near({"VSS": 2e-15, "VDD": 1e-15, "OUTN": 0.5e-15, "INP": 0.25e-15})


def test_missing_net_fails(pair):
    with pytest.raises(NodeCapacitanceError, match="net OUTP is not in pair_split"):
        pair.capacitance("OUTP")


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "line 8: cannot read 'Lw2"),
    ("bad_value.spice", "line 16: capacitor value '1.5e-15x' is not a number"),
    ("no_subckt.spice", "no .subckt line"),
    ("absent.spice", "no such netlist"),
])
def test_unreadable_netlist_fails(case, message):
    assert (CASES / case).is_file() == (case != "absent.spice")
    with pytest.raises(NodeCapacitanceError, match=message):
        nodecap.parse(CASES / case)


# node report
def test_output_and_next_input_add_up(stage):
    found = nodecap.node_wiring(stage, stage)
    # OUTP: 2 + 1 + 0.25 (INP) fF to ground, 0.5 fF to OUTN; INP: 0.25 (OUTP) + 0.75 fF, 0.2 fF to INN
    assert found["P"] == near((4.25e-15, 0.7e-15))
    # OUTN: 1.5 + 0.125 + 0.0625 fF, 0.5 fF to OUTP; INN: 0.5 fF, 0.2 fF to INP
    assert found["N"] == near((2.1875e-15, 0.7e-15))
    last = nodecap.node_wiring(stage, None)
    assert last["P"] == near((3.25e-15, 0.5e-15))


def test_node_names_are_a_parameter(pair):
    found = nodecap.node_wiring(pair, pair, PAIR_OUTPUTS, PAIR_INPUTS)
    # D2 with G1, and G1's 4.0178 fF to G2 as the other side
    assert found["P"][1] == near(4 * 6.07e-17 + 4.0178e-15)
    with pytest.raises(NodeCapacitanceError, match="net OUTP"):
        nodecap.node_wiring(pair, None)


def test_total_by_hand():
    side = Side(ground=4.25e-15, other=0.7e-15, pair_drain=3e-15, next_gate=5e-15)
    # 4.25 + 2 x 0.7 + 3 + 5
    assert side.total == near(13.65e-15)


@pytest.mark.parametrize("p, n", [(3e-15, 2e-15), (2e-15, 3e-15)])
def test_larger_side_is_picked(p, n):
    found = nodecap.entry({"P": Side(p, 0.4e-15, 1e-15, 2e-15), "N": Side(n, 0.6e-15, 1e-15, 2e-15)})
    assert found["ground_ff"] == near(3.0)
    assert found["coupling_ff"] == near(0.5)
    assert (found["outp_ground_ff"], found["outn_ground_ff"]) == near((p * 1e15, n * 1e15))


@pytest.mark.parametrize("k", [2, 5])
def test_device_parts_agree_with_the_sizer(table, sizes, k):
    pair_drain, next_gate = nodecap.device_parts(table, sizes, k, "ff_hot")
    stages = [sizing.Stage(index=j, sink_units=sizes[f"stage{j}_sink_units"], fingers=sizes[f"stage{j}_pair_fingers"],
                           load_segments=0, ladder_length=0.5, cj_units=0, pair_width=sizes[f"stage{j}_pair_width"],
                           pair_length=sizes[f"stage{j}_pair_length"]) for j in range(1, 6)]
    admittance, _ = sizing.output_admittance(table, stages[k - 1], stages[k] if k < 5 else None, "ff_hot")
    assert pair_drain + next_gate + sizing.WIRING == near(admittance.imag / sizing.OMEGA, rel=1e-4)
    if k == 5:
        assert next_gate == 50e-15
        assert 0 < pair_drain < 50e-15


def test_unknown_corner_fails(table, sizes):
    with pytest.raises(NodeCapacitanceError, match="corner 'nokit_hot'"):
        nodecap.device_parts(table, sizes, 1, "nokit_hot")


# capacitance file
@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nodecap")
    for k in range(1, 6):
        shutil.copy(STAGE, folder / f"stage{k}.spice")
    out = folder / "node_capacitance.toml"
    assert nodecap.main(["--extracted", str(folder), "--sizes", str(SIZES), "--table", str(TABLE),
                         "--corner", "ff_hot", "--out", str(out)]) == 0
    return out


def test_file_round_trips(written, table, sizes):
    first = written.read_text().splitlines()[0]
    assert first.startswith("# written by python3 -m alnrfcells.nodecap from ")
    assert first.endswith("corner ff_hot; do not edit, run make node-capacitance")

    stage = nodecap.parse(STAGE)
    expected = nodecap.report([stage] * 5, table, sizes, "ff_hot")
    found = nodecap.read(written)
    assert list(found) == [f"stage{k}" for k in range(1, 6)]
    for name in found:
        assert found[name] == {key: float(f"{value:.3f}") for key, value in expected[name].items()}
    assert found["stage1"]["ground_ff"] == 4.25
    assert found["stage5"]["ground_ff"] == 3.25
    assert found["stage5"]["next_gate_ff"] == 50.0


def test_file_missing_a_key_fails(written, tmp_path):
    text = written.read_text()
    line = next(line for line in text.splitlines() if line.startswith("next_gate_ff"))
    broken = tmp_path / "broken.toml"
    broken.write_text(text.replace(line + "\n", "", 1))
    with pytest.raises(NodeCapacitanceError, match=r"\[stage1\] has no next_gate_ff"):
        nodecap.read(broken)


def test_file_missing_a_stage_or_garbled_fails(written, tmp_path):
    text = written.read_text()
    broken = tmp_path / "broken.toml"
    broken.write_text(text[:text.index("[stage5]")])
    with pytest.raises(NodeCapacitanceError, match=r"no \[stage5\] table"):
        nodecap.read(broken)
    broken.write_text(text.replace("pair_drain_ff = ", "pair_drain_ff = \"twelve\" # ", 1))
    with pytest.raises(NodeCapacitanceError, match="pair_drain_ff = 'twelve' is not a capacitance"):
        nodecap.read(broken)


def test_missing_stage_netlist_fails(tmp_path, capsys):
    for k in range(1, 5):
        shutil.copy(STAGE, tmp_path / f"stage{k}.spice")
    out = tmp_path / "node_capacitance.toml"
    assert nodecap.main(["--extracted", str(tmp_path), "--sizes", str(SIZES), "--table", str(TABLE),
                         "--out", str(out)]) == 1
    assert "stage5.spice: no such netlist" in capsys.readouterr().err
    assert not out.exists()


def test_table_shows_the_sizer_wiring(written):
    lines = nodecap.format_table(nodecap.read(written), 20.0).splitlines()
    assert lines[0].split()[:2] == ["stage", "side"]
    assert len(lines) == 11
    row = lines[1].split()
    assert row[:4] == ["stage1", "OUTP", "4.250", "0.700"]
    assert row[-1] == "20.000"


# the loop's stop: the drawn cells against the sizes
def sized(found, scale=1.0, coupling_scale=1.0):
    sizes = {}
    for k in range(1, 6):
        sizes[f"stage{k}_wiring"] = found[f"stage{k}"]["ground_ff"] * scale * nodecap.FEMTO
        sizes[f"stage{k}_coupling"] = found[f"stage{k}"]["coupling_ff"] * coupling_scale * nodecap.FEMTO
    return sizes


@pytest.mark.parametrize("scale, met", [(1.0, True), (1 / 1.099, True), (1 / 0.901, True),
                                        (1 / 1.101, False), (1 / 0.899, False)])
def test_measured_within_ten_percent_of_the_sizes(written, scale, met):
    found = nodecap.read(written)
    rows = nodecap.compare(found, sized(found, scale))
    assert all(row[4] == met for row in rows if row[1] == "ground_ff")
    assert all(row[4] for row in rows if row[1] == "coupling_ff")


def test_coupling_past_ten_percent_fails(written):
    found = nodecap.read(written)
    rows = nodecap.compare(found, sized(found, coupling_scale=1.2))
    assert [row[4] for row in rows if row[1] == "coupling_ff"] == [False] * 5


def test_sizes_without_stage_wiring_fail(written):
    found = nodecap.read(written)
    sizes = sized(found)
    del sizes["stage3_coupling"]
    with pytest.raises(NodeCapacitanceError, match="the sizes give no stage3_coupling"):
        nodecap.compare(found, sizes)
