import hashlib
import importlib.util
import json
import re
import struct
from pathlib import Path

import klayout.db as db
import pytest

from alnrfcells.cells import SIZES

ROOT = Path(__file__).resolve().parents[1]
MANUAL = ROOT / "doc" / "primitives.rst"
VIEWS = ROOT / "doc" / "primitives"
FIXTURE = ROOT / "tests" / "fixtures" / "primitives_e18b77d"

_spec = importlib.util.spec_from_file_location("primitives_doc", VIEWS / "make.py")
make = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make)

CORNERS, ROWS = make.load_spec()
PAIR = make.FAMILIES["pair"]
UPPER = {"name": "upper", "max": 1.0}
LOWER = {"name": "lower", "min": 1.0}


def write_log(path, values, figure="offset_uv", signed="offset_signed_uv"):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["", "Circuit: * run", "No. of Data Rows : 481"]
    for value in values:
        lines += [f"null                =  {value:e}", f"{figure} = {abs(value):.10e}", f"{signed} = {value:.10e}"]
    lines.append("Note: Simulation executed from .control section ")
    path.write_text("\n".join(lines) + "\n")


def write_pair_logs(run, by_corner):
    for corner, values in by_corner.items():
        write_log(run / "spec" / "pair" / corner / "run.log", values)


def write_samples(run, count=40):
    for number in range(1, count + 1):
        sign = 1 if number % 2 else -1
        write_log(run / "spec" / "pair" / f"tt_sample_{number}" / "run.log",
                  [sign * 1000.0 * (k + 1) for k in range(len(PAIR.cells))])


def steady(base=10.0):
    """Every cell at its own value, the same at every corner."""
    return {corner: [base + k for k in range(len(PAIR.cells))] for corner in CORNERS}


def write_gds(path, cell):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in (((65, 20), (0, 0, 4000, 2000)), ((66, 20), (1000, -300, 1150, 2300)),
                       ((68, 20), (0, 2500, 4000, 2800))):
        top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    top.shapes(layout.layer(68, 16)).insert(db.Text("VSS", db.Trans(db.Vector(2000, 2650))))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def write_run(folder, by_corner=None):
    """A run of the pair family alone: logs, samples, report and GDS files."""
    run, gds = folder / "run", folder / "gds"
    by_corner = by_corner or steady()
    write_pair_logs(run, by_corner)
    write_samples(run)
    figures = {"spec.pair_offset": max(max(values) for values in by_corner.values())}
    inputs = {}
    for cell in PAIR.cells:
        figures[f"{cell}.area_um2"] = 100.0
        figures[f"{cell}.wiring_fF"] = 20.0
        path = write_gds(gds / f"{cell}.gds", cell)
        inputs[f"build/gds/{cell}.gds"] = hashlib.sha256(path.read_bytes()).hexdigest()
    checks = {check: {"items": [{"name": cell, "status": "pass", "text": ""} for cell in PAIR.cells]}
              for check in ("drc", "lvs")}
    report = {"name": "primitives", "figures": figures, "checks": checks, "inputs": inputs}
    (run / "report.json").write_text(json.dumps(report))
    return run, gds


@pytest.fixture
def pair_only(monkeypatch):
    monkeypatch.setattr(make, "FAMILIES", {"pair": PAIR})


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# worst value and its corner

@pytest.mark.parametrize("at", [0, -1])
def test_worst_of_an_upper_limit_is_the_largest(at):
    values = {corner: 1.0 + 0.01 * index for index, corner in enumerate(CORNERS)}
    values[CORNERS[-1]] = 1.05
    corner = CORNERS[at]
    values[corner] = 9.0
    assert make.worst(values, UPPER) == (9.0, corner)


@pytest.mark.parametrize("at", [0, -1])
def test_worst_of_a_lower_limit_is_the_smallest(at):
    values = {corner: 5.0 - 0.01 * index for index, corner in enumerate(CORNERS)}
    corner = CORNERS[at]
    values[corner] = 0.5
    assert make.worst(values, LOWER) == (0.5, corner)


@pytest.mark.parametrize("at", [0, -1])
def test_worst_and_corner_from_the_logs(tmp_path, at):
    # each cell has its largest value at a corner of its own, the first or the last
    by_corner = steady()
    by_corner[CORNERS[at]] = [value + 5.0 for value in by_corner[CORNERS[at]]]
    by_corner[CORNERS[1]] = [value + 2.0 for value in by_corner[CORNERS[1]]]
    write_pair_logs(tmp_path, by_corner)
    write_samples(tmp_path)
    figures = make.characterise(tmp_path, PAIR, CORNERS, ROWS)
    for index, cell in enumerate(PAIR.cells):
        assert figures.worst[(cell, "pair_offset")] == (pytest.approx(15.0 + index), CORNERS[at])
        assert figures.table[cell]["corner"] == CORNERS[at]
        assert figures.table[cell]["tt (uV)"] == make.number(by_corner["tt"][index])


def test_worst_matches_the_e18b77d_table():
    # spec/table.md of that run, read by hand: 26.322 uV at fs_cold, the worst of the six pairs
    header, _, line = (FIXTURE / "spec" / "table.md").read_text().splitlines()[:3]
    fields = dict(zip([c.strip() for c in header.strip("|").split("|")], [c.strip() for c in line.strip("|").split("|")]))
    assert (fields["Worst"], fields["Where"], fields["Limit"]) == ("26.322", "fs_cold", "at most 100")

    # the fixture holds the nine corners only, so the sigma row is left out
    rows = [row for row in ROWS if row["name"] == "pair_offset"]
    figures = make.characterise(FIXTURE, PAIR, CORNERS, rows)
    worst = max(figures.worst.values())
    assert worst[0] == pytest.approx(26.322, abs=5e-4)
    assert worst[1] == "fs_cold"
    assert figures.worst[("pair_split_m", "pair_offset")] == worst
    assert figures.table["pair_split_m"]["limit (uV)"] == "at most 100"


# run logs that cannot be read

def test_missing_log_fails(tmp_path):
    write_pair_logs(tmp_path, steady())
    (tmp_path / "spec" / "pair" / "fs_hot" / "run.log").unlink()
    with pytest.raises(make.DocError, match="fs_hot/run.log: missing"):
        make.characterise(tmp_path, PAIR, CORNERS, ROWS)


@pytest.mark.parametrize("garbled", ["offset_uv = 12.x3", "offset_uv = nan", "offset_uv", "offset_uv = "])
def test_garbled_log_fails(tmp_path, garbled):
    write_pair_logs(tmp_path, steady())
    log = tmp_path / "spec" / "pair" / "sf_cold" / "run.log"
    lines = log.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("offset_uv"))
    lines[index] = garbled
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(make.DocError, match="sf_cold"):
        make.characterise(tmp_path, PAIR, CORNERS, ROWS)


def test_empty_log_fails(tmp_path):
    write_pair_logs(tmp_path, steady())
    (tmp_path / "spec" / "pair" / "tt" / "run.log").write_text("")
    with pytest.raises(make.DocError, match="printed 0 times, 6 expected"):
        make.characterise(tmp_path, PAIR, CORNERS, ROWS)


@pytest.mark.parametrize("count", [5, 7])
def test_printed_count_must_match_the_cells(tmp_path, count):
    by_corner = steady()
    by_corner["ss_hot"] = [10.0 + k for k in range(count)]
    write_pair_logs(tmp_path, by_corner)
    with pytest.raises(make.DocError, match=f"printed {count} times, 6 expected"):
        make.characterise(tmp_path, PAIR, CORNERS, ROWS)


def test_missing_sample_fails(tmp_path):
    write_pair_logs(tmp_path, steady())
    write_samples(tmp_path, 39)
    with pytest.raises(make.DocError, match="39 sample logs, 40 expected"):
        make.characterise(tmp_path, PAIR, CORNERS, ROWS)


@pytest.mark.xfail(strict=True, reason="the testbenches print no cell name beside a value, so a log whose cells "
                   "come in another order than the deck's is read in the generator's order")
def test_cells_printed_in_another_order_fail(tmp_path):
    by_corner = steady()
    by_corner["tt"] = [by_corner["tt"][1], by_corner["tt"][0], *by_corner["tt"][2:]]
    write_pair_logs(tmp_path, by_corner)
    write_samples(tmp_path)
    with pytest.raises(make.DocError):
        make.characterise(tmp_path, PAIR, CORNERS, ROWS)


def test_bench_without_a_row_fails():
    with pytest.raises(make.DocError, match="no row"):
        make.bench_rows(ROWS, "nobench")


def test_cell_order_is_the_decks():
    # the order in which a deck's .control section first names each cell is the order it prints them
    for family in make.FAMILIES.values():
        if not family.bench:
            continue
        deck = (ROOT / "benches" / f"{family.bench}.sp").read_text()
        control = deck[deck.index(".control"):]
        found = {}
        for cell in family.cells:
            match = re.search(rf"(?<!\w){cell}(?!\w)", control)
            assert match, f"{family.bench}.sp never names {cell} in its .control section"
            found[cell] = match.start()
        assert sorted(family.cells, key=found.get) == list(family.cells)


# the whole generator

def test_tables_and_pictures_of_a_run(tmp_path, pair_only):
    run, gds = write_run(tmp_path)
    out = tmp_path / "out"
    written = make.make(run, gds, "the run of the test", out, command="make.py RUN GDS")
    names = sorted(path.name for path in written)
    assert names == sorted(["corners.rst", "figures_pair.rst"] + [f"{cell}.png" for cell in PAIR.cells])

    text = (out / "figures_pair.rst").read_text()
    assert text.startswith(".. Written by make.py RUN GDS\n   from the run of the test")
    assert "Figures from the run of the test." in text
    assert "   * - pair_split_l\n     - 15.00\n     - 15.00\n     - tt\n     - at most 100\n" in text
    # +-1000 (k + 1) over 40 samples
    assert f"     - {make.number(6000 * (40 / 39) ** 0.5)}\n" in text
    for cell in PAIR.cells:
        assert png_size(out / f"{cell}.png")[0] == make.WIDTH
        assert f".. figure:: out/{cell}.png" in text


def test_pictures_are_the_same_every_time(tmp_path):
    gds = write_gds(tmp_path / "pair_s.gds", "pair_s")
    make.render(gds, "pair_s", tmp_path / "first.png")
    make.render(gds, "pair_s", tmp_path / "second.png")
    assert (tmp_path / "first.png").read_bytes() == (tmp_path / "second.png").read_bytes()


def test_kit_layer_properties_load():
    assert make.kit_layer_properties().is_file()


def test_fixed_colours_when_layer_properties_do_not_load(tmp_path, capsys):
    gds = write_gds(tmp_path / "pair_s.gds", "pair_s")
    assert make.render(gds, "pair_s", tmp_path / "kit.png") is True
    assert make.render(gds, "pair_s", tmp_path / "fixed.png", tmp_path / "none.lyp") is False
    assert "fixed colour table" in capsys.readouterr().err
    width, height = png_size(tmp_path / "fixed.png")
    assert width == make.WIDTH and height > 0
    assert (tmp_path / "fixed.png").read_bytes() != (tmp_path / "kit.png").read_bytes()


def test_missing_gds_fails_before_anything_is_written(tmp_path, pair_only):
    run, gds = write_run(tmp_path)
    (gds / "pair_m.gds").unlink()
    out = tmp_path / "out"
    with pytest.raises(make.DocError, match="pair_m.gds: missing"):
        make.make(run, gds, "the run of the test", out)
    assert not out.exists()


def test_gds_that_the_run_did_not_read_fails(tmp_path, pair_only):
    run, gds = write_run(tmp_path)
    write_gds(gds / "pair_l.gds", "pair_other")
    with pytest.raises(make.DocError, match="pair_l.gds is not the file that the run read"):
        make.make(run, gds, "the run of the test", tmp_path / "out")


def test_gds_with_another_top_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "pair_s.gds", "pair_other")
    with pytest.raises(make.DocError, match="expected pair_s"):
        make.check_gds(gds, "pair_s")
    with pytest.raises(make.DocError, match="expected pair_s"):
        make.render(gds, "pair_s", tmp_path / "pair_s.png")


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "pair_s.gds"
    gds.write_bytes(b"not a layout")
    with pytest.raises(make.DocError, match="pair_s.gds"):
        make.check_gds(gds, "pair_s")


def test_missing_report_fails(tmp_path, pair_only):
    run, gds = write_run(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(make.DocError, match="report.json: missing"):
        make.make(run, gds, "the run of the test", tmp_path / "out")


@pytest.mark.parametrize("figure", ["spec.pair_offset", "pair_l.area_um2", "pair_s.wiring_fF"])
def test_report_without_a_figure_fails(tmp_path, pair_only, figure):
    run, gds = write_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    del report["figures"][figure]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(make.DocError, match=f"no figure {figure}"):
        make.make(run, gds, "the run of the test", tmp_path / "out")


def test_report_without_an_lvs_item_fails(tmp_path, pair_only):
    run, gds = write_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["checks"]["lvs"]["items"] = report["checks"]["lvs"]["items"][1:]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(make.DocError, match="lvs check has 0 items for pair_s"):
        make.make(run, gds, "the run of the test", tmp_path / "out")


def test_worst_that_differs_from_the_report_fails(tmp_path, pair_only):
    run, gds = write_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["figures"]["spec.pair_offset"] = 14.0
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(make.DocError, match="report says 14"):
        make.make(run, gds, "the run of the test", tmp_path / "out")


def test_command_line_needs_the_run_named(tmp_path, capsys):
    with pytest.raises(SystemExit):
        make.main([str(tmp_path), str(tmp_path)])
    assert make.main([str(tmp_path / "none"), str(tmp_path), "--run", "a run", "--out", str(tmp_path / "out")]) == 1
    assert "report.json: missing" in capsys.readouterr().err


@pytest.mark.parametrize("value, text", [(26.32212, "26.32"), (7451.2, "7451"), (10119.76, "10120"),
                                         (0.00023823, "0.0002382"), (-0.1222649936, "-0.1223"), (0.0, "0")])
def test_numbers_keep_four_digits(value, text):
    assert make.number(value) == text


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(make.DocError):
        make.number(float("nan"))


# the manual

def manual_cells():
    """First column of the manual's table of cells: the cells it claims to cover."""
    lines = MANUAL.read_text().splitlines()
    start = lines.index(".. list-table:: Cells of the library")
    cells = []
    for line in lines[start + 1:]:
        if line and not line.startswith(" "):
            break
        found = re.match(r"^   \* - (.+)$", line)
        if found and found.group(1) != "cells":
            cells += [cell.strip() for cell in found.group(1).split(",")]
    return cells


def stem(cell):
    return cell.rsplit("_", 1)[0]


def test_manual_claims_the_generators_cells():
    assert sorted(manual_cells()) == sorted(cell for family in make.FAMILIES.values() for cell in family.cells)


def test_every_cell_of_a_claimed_family_is_written():
    claimed = manual_cells()
    stems = {stem(cell) for cell in claimed}
    text = MANUAL.read_text()
    assert not [cell for cell in SIZES if stem(cell) in stems and cell not in claimed]
    for cell in claimed:
        assert cell in SIZES
        assert re.search(rf"(?m)^   \* - {cell}$", text), f"{cell} has no row in a table of sizes"
        assert (VIEWS / f"{cell}.png").is_file()
    for name, family in make.FAMILIES.items():
        assert f".. include:: primitives/figures_{name}.rst" in text
        figures = (VIEWS / f"figures_{name}.rst").read_text()
        for cell in family.cells:
            assert f"   * - {cell}\n" in figures


def test_views_are_small():
    pictures = list(VIEWS.glob("*.png"))
    assert pictures
    assert all(png_size(path)[0] == make.WIDTH for path in pictures)
    assert sum(path.stat().st_size for path in pictures) < 1_000_000


def test_manual_parses_without_warnings():
    import docutils.core

    docutils.core.publish_doctree(MANUAL.read_text(), source_path=str(MANUAL),
                                  settings_overrides={"halt_level": 2, "report_level": 5})
