import importlib.util
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from alnrfcells import gmid
from alnrfcells.gmid import Table, TableError
from decks import CASES, ROOT, figures, models

FIXTURE = ROOT / "tests" / "fixtures" / "gmid" / "table.csv"
BUILT = ROOT / "build" / "gmid" / "table.csv"
BOLTZMANN = 1.380649e-23


def load_sweep():
    spec = importlib.util.spec_from_file_location("gmid_sweep", ROOT / "benches" / "gmid" / "sweep.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sweep = load_sweep()


@pytest.fixture(scope="module")
def fixture_table():
    return Table.load(FIXTURE)


@pytest.fixture(scope="module")
def built_table():
    # the build's table must exist; a missing one fails, so make gmid runs before pytest
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; run make gmid")
    return Table.load(BUILT)


def fixture_lines():
    return FIXTURE.read_text().splitlines()


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def run_spice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.sp").write_text(text)
    shutil.copy(CASES / "spiceinit", folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert "error" not in log.lower(), log
    return done.stdout


def one(stdout, name):
    values = figures(stdout, name)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]


def geometry(w, l):
    return f"w={w:g} l={l:g} nf=1 ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"


def close(value, reference, tolerance):
    return abs(value / reference - 1) <= tolerance


# refusals of the file

def test_missing_table_is_refused(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        Table.load(tmp_path / "table.csv")


def test_empty_table_is_refused(tmp_path):
    with pytest.raises(TableError, match="empty"):
        Table.load(write(tmp_path / "table.csv", []))
    with pytest.raises(TableError, match="empty"):
        Table.load(write(tmp_path / "table.csv", ["# a comment and nothing else"]))


def test_header_without_rows_is_refused(tmp_path):
    with pytest.raises(TableError, match="no rows"):
        Table.load(write(tmp_path / "table.csv", fixture_lines()[:2]))


def test_missing_column_is_refused(tmp_path):
    lines = [",".join(line.split(",")[:-1]) if not line.startswith("#") else line for line in fixture_lines()]
    with pytest.raises(TableError, match=r"gamma\[1\] missing"):
        Table.load(write(tmp_path / "table.csv", lines))


@pytest.mark.parametrize("text, message", [
    ("abc", "not a number"),
    ("", "not a number"),
    ("nan", "not a finite number"),
    ("inf", "not a finite number"),
    ("-1e-6", "must be positive"),
])
def test_garbled_value_is_refused(tmp_path, text, message):
    lines = fixture_lines()
    fields = lines[5].split(",")
    fields[8] = text
    lines[5] = ",".join(fields)
    with pytest.raises(TableError, match=f"line 6: .*{message}"):
        Table.load(write(tmp_path / "table.csv", lines))


def test_short_row_is_refused(tmp_path):
    lines = fixture_lines()
    lines[7] = ",".join(lines[7].split(",")[:-2])
    with pytest.raises(TableError, match="line 8: 14 fields"):
        Table.load(write(tmp_path / "table.csv", lines))


def test_duplicate_point_is_refused(tmp_path):
    lines = fixture_lines()
    lines.append(lines[10])
    with pytest.raises(TableError, match="a second row"):
        Table.load(write(tmp_path / "table.csv", lines))


def test_missing_vgs_point_is_refused(tmp_path):
    lines = fixture_lines()
    del lines[20]
    with pytest.raises(TableError, match="hole in the grid"):
        Table.load(write(tmp_path / "table.csv", lines))


def test_missing_sweep_is_refused(tmp_path):
    lines = [line for line in fixture_lines() if not line.startswith("nfet_01v8,1,2,ff,85,0.2,")]
    with pytest.raises(TableError, match="hole in the grid, no rows for nfet_01v8 l 1 um, ff, 85 C, vbs 0.2 V"):
        Table.load(write(tmp_path / "table.csv", lines))


def test_width_changing_within_a_length_is_refused(tmp_path):
    lines = fixture_lines()
    fields = lines[30].split(",")
    fields[2] = "3"
    lines[30] = ",".join(fields)
    with pytest.raises(TableError, match="has w 3 um"):
        Table.load(write(tmp_path / "table.csv", lines))


def test_fixture_names_its_generator():
    first, header = fixture_lines()[:2]
    assert first.startswith("# made by python3 benches/gmid/sweep.py --grid fixture")
    assert header.split(",") == gmid.COLUMNS == sweep.COLUMNS


# the swept axes

def test_fixture_axes(fixture_table):
    assert fixture_table.devices() == ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"]
    assert fixture_table.lengths("nfet_01v8_lvt") == [0.15, 0.5]
    assert fixture_table.corners() == ["ff", "tt"]
    assert fixture_table.temps() == [27, 85]
    assert fixture_table.vbs() == [0, 0.2]
    assert fixture_table.width("nfet_01v8_lvt", 0.15) == 4


@pytest.mark.parametrize("request_, message", [
    (("pfet_01v8", 0.35, "tt", 27, 0), "device 'pfet_01v8' was not swept"),
    (("nfet_01v8_lvt", 0.14, "tt", 27, 0), "not swept at l 0.14 um; the table holds 0.15, 0.5 um"),
    (("nfet_01v8_lvt", 0.3, "tt", 27, 0), "not swept at l 0.3 um"),
    (("nfet_01v8_lvt", 0.51, "tt", 27, 0), "not swept at l 0.51 um"),
    (("nfet_01v8_lvt", 0.15, "ss", 27, 0), "not swept at corner 'ss'; the table holds ff, tt"),
    (("nfet_01v8_lvt", 0.15, "nokit", 27, 0), "not swept at corner 'nokit'"),
    (("nfet_01v8_lvt", 0.15, "tt", 26, 0), "not swept at temperature 26 C; the table holds 27, 85 C"),
    (("nfet_01v8_lvt", 0.15, "tt", 50, 0), "not swept at temperature 50 C"),
    (("nfet_01v8_lvt", 0.15, "tt", 86, 0), "not swept at temperature 86 C"),
    (("nfet_01v8_lvt", 0.15, "tt", 27, -0.2), "not swept at vbs -0.2 V; the table holds 0, 0.2 V"),
    (("nfet_01v8_lvt", 0.15, "tt", 27, 0.1), "not swept at vbs 0.1 V"),
    (("nfet_01v8_lvt", 0.15, "tt", 27, 0.21), "not swept at vbs 0.21 V"),
])
def test_point_off_the_swept_axes_is_refused(fixture_table, request_, message):
    with pytest.raises(TableError, match=message):
        fixture_table.at(*request_, vgs=0.5)


def test_vgs_outside_the_table_is_refused(fixture_table):
    fixture_table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, vgs=0)
    fixture_table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, vgs=1.2)
    with pytest.raises(TableError, match="VGS -0.001 V is outside the table, which holds 0 to 1.2 V"):
        fixture_table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, vgs=-0.001)
    with pytest.raises(TableError, match="VGS 1.201 V is outside the table"):
        fixture_table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, vgs=1.201)


def test_gm_id_outside_the_table_is_refused(fixture_table):
    curve = fixture_table._curves[("nfet_01v8_lvt", 0.15, "tt", 27, 0)]
    top = curve.columns["gm_id"][curve.peak]
    least = curve.columns["gm_id"][-1]
    assert fixture_table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, gm_id=top)["vgs"] == curve.vgs[curve.peak]
    assert fixture_table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, gm_id=least)["vgs"] == pytest.approx(1.2)
    with pytest.raises(TableError, match="above the peak of the table"):
        fixture_table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, gm_id=top * 1.001)
    with pytest.raises(TableError, match="is below the table"):
        fixture_table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, gm_id=least * 0.999)


def test_vgs_at_a_current_density(fixture_table):
    asked = fixture_table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, vgs=0.4375)["id_w"]
    vgs = fixture_table.vgs_at_density("nfet_01v8_lvt", 0.15, "tt", 27, 0, asked)
    assert vgs == pytest.approx(0.4375, abs=1e-9)
    least = fixture_table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, vgs=0)["id_w"]
    most = fixture_table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, vgs=1.2)["id_w"]
    for id_w in (least, most * 1.001):
        with pytest.raises(TableError, match="lies outside the table"):
            fixture_table.vgs_at_density("nfet_01v8_lvt", 0.15, "tt", 27, 0, id_w)
    with pytest.raises(TableError, match="not swept at corner 'ss'"):
        fixture_table.vgs_at_density("nfet_01v8_lvt", 0.15, "ss", 27, 0, asked)


def test_exactly_one_of_vgs_and_gm_id(fixture_table):
    with pytest.raises(TableError, match="exactly one"):
        fixture_table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0)
    with pytest.raises(TableError, match="exactly one"):
        fixture_table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, vgs=0.5, gm_id=10)


# lookups on the fixture

def test_grid_point_is_returned_unchanged(fixture_table):
    row = next(dict(zip(gmid.COLUMNS, line.split(","))) for line in fixture_lines()
               if line.startswith("nfet_01v8_lvt,0.15,4,ff,85,0.2,0.45,"))
    point = fixture_table.at("nfet_01v8_lvt", 0.15, "ff", 85, 0.2, vgs=0.45)
    for column, key, _ in gmid.QUANTITIES:
        assert point[key] == pytest.approx(float(row[column]), rel=1e-12)


def test_interpolation_lies_between_neighbours(fixture_table):
    low = fixture_table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, vgs=0.4)
    high = fixture_table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, vgs=0.45)
    middle = fixture_table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, vgs=0.425)
    assert middle["id_w"] == pytest.approx(math.sqrt(low["id_w"] * high["id_w"]), rel=1e-9)
    assert middle["gm_gds"] == pytest.approx((low["gm_gds"] + high["gm_gds"]) / 2, rel=1e-9)


def test_ft_is_gm_over_two_pi_cgg_on_every_row(fixture_table):
    for curve in fixture_table._curves.values():
        for index, vgs in enumerate(curve.vgs):
            column = {key: values[index] for key, values in curve.columns.items()}
            gm_w = column["gm_id"] * column["id_w"]
            assert column["ft"] == pytest.approx(gm_w / (2 * math.pi * column["cgg_w"]), rel=1e-5), (curve.name, vgs)


def test_gm_id_takes_the_branch_above_the_peak(fixture_table):
    # a gm/ID just under the peak has a root on either side of it; the one above is asked for
    curve = fixture_table._curves[("nfet_01v8_lvt", 0.15, "tt", 27, 0)]
    values = curve.columns["gm_id"]
    assert 0 < curve.peak < len(values) - 1
    assert values[0] < values[curve.peak] * 0.99
    target = values[curve.peak] * 0.99
    point = fixture_table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, gm_id=target)
    assert point["vgs"] > curve.vgs[curve.peak]
    assert point["gm_id"] == pytest.approx(target)

    # and back: the VGS found gives the gm/ID asked for
    again = fixture_table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, vgs=point["vgs"])
    assert again["gm_id"] == pytest.approx(target, rel=1e-9)
    assert again["id_w"] == pytest.approx(point["id_w"], rel=1e-12)


def synthetic(tmp_path, gm_ids):
    lines = [",".join(gmid.COLUMNS)]
    for index, value in enumerate(gm_ids):
        lines.append(f"nfet_01v8_lvt,0.15,4,tt,27,0,{index / 10:g},0.6,{1e-9 * 2 ** index:g},{value:g},10,1e9,1e-15,"
                     "2e-16,4e-16,1.3")
    return Table.load(write(tmp_path / "table.csv", lines))


@pytest.mark.parametrize("gm_ids, expected", [
    ((10, 20, 25, 24.9, 15, 5), (0.3, 0.4)),
    ((10, 20, 24.9, 25, 15, 5), (0.3, 0.4)),
    ((10, 25, 25, 20, 15, 5), (0.2, 0.3)),
])
def test_branch_with_unequal_neighbours_of_the_peak(tmp_path, gm_ids, expected):
    table = synthetic(tmp_path, gm_ids)
    vgs = table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, gm_id=22)["vgs"]
    assert expected[0] < vgs < expected[1]


def test_peak_at_the_first_row(tmp_path):
    table = synthetic(tmp_path, (25, 20, 15, 10))
    assert table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, gm_id=22.5)["vgs"] == pytest.approx(0.05)
    with pytest.raises(TableError, match="above the peak"):
        table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, gm_id=25.01)


def test_row_order_does_not_matter(tmp_path, fixture_table):
    lines = fixture_lines()
    write(tmp_path / "table.csv", lines[:2] + lines[:1:-1])
    reversed_table = Table.load(tmp_path / "table.csv")
    for gm_id in (24, 20, 10):
        assert reversed_table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, gm_id=gm_id) == \
            fixture_table.at("nfet_01v8_lvt", 0.15, "tt", 27, 0, gm_id=gm_id)


def test_command_line(capsys):
    assert gmid.main([str(FIXTURE), "nfet_01v8_lvt", "0.15", "tt", "27", "--gm-id", "15"]) == 0
    printed = capsys.readouterr().out
    assert "gm_id = 15 1/V" in printed
    assert "w = 4 um" in printed
    assert gmid.main([str(FIXTURE), "nfet_01v8_lvt", "0.15", "ss", "27", "--vgs", "0.5"]) == 1
    assert "not swept at corner 'ss'" in capsys.readouterr().err


# the sweep driver

TINY = sweep.Grid(lengths={"nfet_01v8_lvt": (0.15,)}, corners=("tt",), temps=(27,), vbs=(0.0,), vgs_mv=(400, 450))


def tiny_output(points=((27, 0.0, 400), (27, 0.0, 450)), extra=""):
    name = "m.x1.msky130_fd_pr__nfet_01v8_lvt"
    text = ["Circuit: gm/id sweep at corner tt", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for temp, vbs, vgs in points:
        text += [f"point {temp} {vbs} {vgs}", "i(vs1) = 1.0e-06", f"onoise.{name} = 4.0e-13",
                 f"@{name}[gm] = 2.0e-05", f"@{name}[gds] = 1.0e-06", f"@{name}[cgg] = 2.0e-15",
                 f"@{name}[cgso] = 1.0e-15", f"@{name}[cgdo] = 1.0e-15", f"@{name}[cgbo] = 0.0e+00",
                 f"@{name}[cgd] = 5.0e-17", f"@{name}[cdb] = -9.0e-17", f"@{name}[capbd] = 1.7e-15"]
    return "\n".join(text) + "\n" + extra


def test_sweep_reads_its_points():
    points = sweep.parse(tiny_output(), TINY, "tt")
    rows = list(sweep.rows(points, TINY, "tt"))
    assert len(rows) == 2
    row = dict(zip(sweep.COLUMNS, rows[0]))
    assert float(row["gm_id[1/V]"]) == pytest.approx(20)
    assert float(row["cgg_w[F/um]"]) == pytest.approx(4e-15 / 4)
    assert float(row["cgd_w[F/um]"]) == pytest.approx(0.95e-15 / 4)
    assert float(row["cdb_w[F/um]"]) == pytest.approx(1.79e-15 / 4)
    assert float(row["gamma[1]"]) == pytest.approx(16e-26 / (4 * BOLTZMANN * 300.15 * 2e-5))


def test_sweep_refuses_a_missing_point():
    with pytest.raises(sweep.SweepError, match="1 points not printed"):
        sweep.parse(tiny_output(points=((27, 0.0, 400),)), TINY, "tt")


def test_sweep_refuses_a_point_printed_twice():
    with pytest.raises(sweep.SweepError, match="printed twice"):
        sweep.parse(tiny_output(points=((27, 0.0, 400), (27, 0.0, 400), (27, 0.0, 450))), TINY, "tt")


@pytest.mark.parametrize("line", [
    "Error: no such vector",
    "Warning from checkvalid: vector onoise.m.x1 is not available or has zero length.",
    "doAnalyses: TRAN:  Timestep too small",
    "@m.x1.msky130_fd_pr__nfet_01v8_lvt[gm] = garbage",
])
def test_sweep_refuses_what_ngspice_says(line):
    with pytest.raises(sweep.SweepError):
        sweep.parse(tiny_output(extra=line + "\n"), TINY, "tt")


@pytest.mark.parametrize("old, new, message", [
    ("[gm] = 2.0e-05", "[gm] = nan", "is nan"),
    ("[gm] = 2.0e-05", "[gm] = 0", "must be positive"),
    ("i(vs1) = 1.0e-06", "i(vs1) = -1.0e-06", "must be positive"),
    ("@m.x1.msky130_fd_pr__nfet_01v8_lvt[capbd] = 1.7e-15\n", "", "capbd.* missing"),
])
def test_sweep_refuses_a_bad_value(old, new, message):
    points = sweep.parse(tiny_output().replace(old, new, 1), TINY, "tt")
    with pytest.raises(sweep.SweepError, match=message):
        list(sweep.rows(points, TINY, "tt"))


def test_sweep_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sweep.SweepError, match="ngspice is not on PATH"):
        sweep.run_corner(TINY, "tt", tmp_path / "run")


def test_sweep_fails_without_the_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    assert sweep.main(["--grid", "fixture", "--out", str(tmp_path)]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "table.csv").exists()


def test_sweep_deck_has_one_noise_run_a_point():
    deck = sweep.deck(TINY, "tt")
    assert deck.splitlines()[0] == "gm/ID sweep at corner tt"
    assert deck.count("\nnoise v(o1) vgn lin 1 3.15e+08 3.15e+08 1\n") == 2
    assert deck.count("\nop\n") == 2


# the build's table against other simulations

def test_built_table_covers_the_grid(built_table):
    assert built_table.devices() == ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"]
    for device in ("nfet_01v8_lvt", "nfet_01v8"):
        assert {0.15, 0.35, 0.5, 1.0} <= set(built_table.lengths(device))
    assert {0.35, 0.5} <= set(built_table.lengths("pfet_01v8_lvt"))
    assert built_table.corners() == ["ff", "fs", "sf", "ss", "tt"]
    assert built_table.temps() == [-40, 27, 85]
    assert built_table.vbs() == [0, 0.2]


def test_gm_id_is_the_slope_of_log_id(built_table):
    for device, l, corner, temp, vgs in [("nfet_01v8_lvt", 0.15, "ff", 85, 0.3), ("pfet_01v8_lvt", 0.35, "ss", -40, 0.5),
                                         ("nfet_01v8", 1.0, "tt", 27, 0.7)]:
        below = built_table.at(device, l, corner, temp, 0.2, vgs=vgs - 0.01)
        middle = built_table.at(device, l, corner, temp, 0.2, vgs=vgs)
        above = built_table.at(device, l, corner, temp, 0.2, vgs=vgs + 0.01)
        slope = (math.log(above["id_w"]) - math.log(below["id_w"])) / 0.02
        assert close(middle["gm_id"], slope, 0.02), (device, middle["gm_id"], slope)


# each device between grid points, biased as in the sweep; gm and gds by difference
# of the drain current, the capacitances from the gate, drain and body currents at 1 MHz
POINTS = [
    # device, l, w, polarity, vgs, vbs
    ("nfet_01v8_lvt", 0.15, 4, "n", 0.455, 0.0),
    ("nfet_01v8", 1.0, 2, "n", 0.605, 0.2),
    ("pfet_01v8_lvt", 0.35, 2, "p", 0.555, 0.2),
]
CORNER, TEMP = "ss", -40


def operating_deck():
    lines = [f"gm/ID check at {CORNER} {TEMP} C", f".lib {models()} {CORNER}", f".temp {TEMP}"]
    for index, (device, l, w, polarity, vgs, vbs) in enumerate(POINTS):
        sign = 1 if polarity == "n" else -1
        lines += [f"vg{index} g{index} 0 dc {sign * vgs} ac 0", f"vd{index} d{index} 0 dc {sign * 0.6} ac 0",
                  f"vb{index} b{index} 0 dc {-sign * vbs} ac 0",
                  f"x{index} d{index} g{index} 0 b{index} sky130_fd_pr__{device} {geometry(w, l)}"]
    lines.append(".control")
    omega = 2 * math.pi * 1e6
    for index, (device, l, w, polarity, vgs, vbs) in enumerate(POINTS):
        sign = 1 if polarity == "n" else -1
        for name, gate, drain in [("id", 0, 0), ("up", 0.001, 0), ("down", -0.001, 0), ("high", 0, 0.01),
                                  ("low", 0, -0.01)]:
            lines += [f"alter vg{index} dc={sign * (vgs + gate)}", f"alter vd{index} dc={sign * (0.6 + drain)}", "op",
                      f"let {name}{index} = abs(i(vd{index}))", f"print {name}{index}"]
        lines += [f"alter vg{index} dc={sign * vgs}", f"alter vd{index} dc={sign * 0.6}"]
        for source, name, probe in [("vg", "cgg", "vg"), ("vd", "cgd", "vg"), ("vb", "cdb", "vd")]:
            lines += [f"alter {source}{index} ac=1", "ac lin 1 1e6 1e6",
                      f"let {name}{index} = abs(imag(i({probe}{index})))/{omega}", f"print {name}{index}",
                      f"alter {source}{index} ac=0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def operating(tmp_path_factory):
    return run_spice(tmp_path_factory.mktemp("gmid_op"), operating_deck())


@pytest.mark.parametrize("index", range(len(POINTS)))
def test_lookup_matches_an_operating_point(built_table, operating, index):
    device, l, w, polarity, vgs, vbs = POINTS[index]
    drain = one(operating, f"id{index}")
    gm = (one(operating, f"up{index}") - one(operating, f"down{index}")) / 0.002
    gds = (one(operating, f"high{index}") - one(operating, f"low{index}")) / 0.02
    point = built_table.at(device, l, CORNER, TEMP, vbs, vgs=vgs)
    assert close(point["id_w"], drain / w, 0.02), (point["id_w"], drain / w)
    assert close(point["gm_id"], gm / drain, 0.02), (point["gm_id"], gm / drain)
    assert close(point["gm_gds"], gm / gds, 0.02), (point["gm_gds"], gm / gds)


@pytest.mark.parametrize("index", range(len(POINTS)))
def test_capacitances_match_an_ac_run(built_table, operating, index):
    device, l, w, polarity, vgs, vbs = POINTS[index]
    point = built_table.at(device, l, CORNER, TEMP, vbs, vgs=vgs)
    for name in ("cgg", "cgd", "cdb"):
        measured = one(operating, f"{name}{index}") / w
        assert close(point[f"{name}_w"], measured, 0.02), (name, point[f"{name}_w"], measured)


def test_gamma_matches_a_noise_run_of_one_device(built_table, tmp_path):
    vgs, temp = 0.455, 27
    deck = "\n".join([
        "gm/ID noise check, one device",
        f".lib {models()} tt",
        f".temp {temp}",
        f"vg g 0 dc {vgs} ac 1",
        "vd d 0 dc 0.6",
        "vsense d x 0",
        "hsense out 0 vsense 1",
        f"x1 x g 0 0 sky130_fd_pr__nfet_01v8_lvt {geometry(4, 0.15)}",
        ".control",
        f"alter vg dc={vgs + 0.001}", "op", "let up = i(vd)", "print up",
        f"alter vg dc={vgs - 0.001}", "op", "let down = i(vd)", "print down",
        f"alter vg dc={vgs}",
        "destroy all",
        "noise v(out) vg lin 3 300e6 330e6",
        "setplot noise1",
        "let density = onoise_spectrum[1]",
        "let middle = frequency[1]",
        "print density middle",
        ".endc", ".end", ""])
    stdout = run_spice(tmp_path, deck)
    assert one(stdout, "middle") == pytest.approx(315e6, rel=1e-9)
    gm = abs(one(stdout, "up") - one(stdout, "down")) / 0.002
    gamma = one(stdout, "density") ** 2 / (4 * BOLTZMANN * (temp + 273.15) * gm)
    table = built_table.at("nfet_01v8_lvt", 0.15, "tt", temp, 0, vgs=vgs)["gamma"]
    assert abs(10 * math.log10(table / gamma)) < 0.5, (table, gamma)
