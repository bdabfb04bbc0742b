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
FIXTURE = ROOT / "tests" / "fixtures" / "primitives_cabe74f"
FIXTURE_UNNAMED = ROOT / "tests" / "fixtures" / "primitives_e18b77d"
FIXTURE_SIGMA = ROOT / "tests" / "fixtures" / "primitives_088ec1b"

_spec = importlib.util.spec_from_file_location("primitives_doc", VIEWS / "make.py")
make = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make)

CORNERS, ROWS = make.load_spec()
PAIR = make.FAMILIES["pair"]
UPPER = {"name": "upper", "max": 1.0}
LOWER = {"name": "lower", "min": 1.0}


def write_log(path, values, cells=None, figure="offset_uv", signed="offset_signed_uv"):
    """A pair log with each value under its cell's name; values past the cells go under the last cell."""
    cells = list(cells or PAIR.cells)
    cells += cells[-1:] * (len(values) - len(cells))
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["", "Circuit: * run", "No. of Data Rows : 481"]
    for cell, value in zip(cells, values):
        lines += [f"null                =  {value:e}", f"figures of {cell}", f"{figure} = {abs(value):.10e}",
                  f"{signed}_{cell} = {value:.10e}"]
    lines.append("Note: Simulation executed from .control section ")
    path.write_text("\n".join(lines) + "\n")


def write_pair_logs(run, by_corner):
    for corner, values in by_corner.items():
        write_log(run / "spec" / "pair" / corner / "run.log", values)


SIGMA_ROWS = [row for row in ROWS if row.get("statistic") == "sigma"]

# the sigma figures of a run's report, 1000 (k + 1) for the k-th sigma row of the specification
SIGMAS = {"figures": {f"spec.{row['name']}": 1000.0 * (k + 1) for k, row in enumerate(SIGMA_ROWS)}}
NO_SIGMAS = {"figures": {}}


def steady(base=10.0):
    """Every cell at its own value, the same at every corner."""
    return {corner: [base + k for k in range(len(PAIR.cells))] for corner in CORNERS}


LADDER = make.FAMILIES["ladder"]
RING = make.FAMILIES["ring"]
LADDER_FIGURES = ("step_min_pct", "step_011_pct", "step_001_pct", "step_000_pct",
                  "r011_kohm", "r001_kohm", "r000_kohm", "off_pa")


def write_ladder_logs(run, by_corner):
    """Logs as benches/ladder.sp prints them: each cell's name, then its eight figures, step_min_pct first."""
    for corner, steps in by_corner.items():
        lines = ["", "Circuit: * run", "No. of Data Rows : 1"]
        for index, (cell, step) in enumerate(zip(LADDER.cells, steps)):
            values = (step, 99.9, 50.0 + index, step, 100.0 + index, 40.0 + index, 20.0 + index, 0.0133)
            lines.append(f"figures of {cell}")
            lines += [f"{figure} = {value:.10e}" for figure, value in zip(LADDER_FIGURES, values)]
        lines.append("Note: Simulation executed from .control section ")
        path = run / "spec" / "ladder" / corner / "run.log"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")


def ladder_steady(base=40.0):
    return {corner: [base + 5.0 * k for k in range(len(LADDER.cells))] for corner in CORNERS}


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


def write_report(run, gds, cells, figures):
    """The report and GDS files of a run of the given cells, each 100 um2 and 20 fF, passing DRC and LVS."""
    figures = dict(figures)
    inputs = {}
    for cell in cells:
        figures[f"{cell}.area_um2"] = 100.0
        figures[f"{cell}.wiring_fF"] = 20.0
        path = write_gds(gds / f"{cell}.gds", cell)
        inputs[f"build/gds/{cell}.gds"] = hashlib.sha256(path.read_bytes()).hexdigest()
    checks = {check: {"items": [{"name": cell, "status": "pass", "text": ""} for cell in cells]}
              for check in ("drc", "lvs")}
    report = {"name": "primitives", "figures": figures, "checks": checks, "inputs": inputs}
    run.mkdir(parents=True, exist_ok=True)
    (run / "report.json").write_text(json.dumps(report))


def write_run(folder, by_corner=None):
    """A run of the pair family alone: logs, report and GDS files."""
    run, gds = folder / "run", folder / "gds"
    by_corner = by_corner or steady()
    write_pair_logs(run, by_corner)
    worst = max(max(values) for values in by_corner.values())
    write_report(run, gds, PAIR.cells, {"spec.pair_offset": worst, **SIGMAS["figures"]})
    return run, gds


def only(monkeypatch, families, benches):
    """Narrow the generator to some families, their cells and the specification rows of some benches."""
    monkeypatch.setattr(make, "FAMILIES", families)
    monkeypatch.setattr(make, "SIZES", {cell: SIZES[cell] for family in families.values() for cell in family.cells})
    rows = [row for row in ROWS if row["figure"].partition(".")[0] in benches]
    monkeypatch.setattr(make, "load_spec", lambda path=None: (CORNERS, rows))


@pytest.fixture
def pair_only(monkeypatch):
    only(monkeypatch, {"pair": PAIR}, {"pair"})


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
    figures = make.characterise(tmp_path, PAIR, CORNERS, ROWS, SIGMAS)
    for index, cell in enumerate(PAIR.cells):
        assert figures.worst[(cell, "pair_offset")] == (pytest.approx(15.0 + index), CORNERS[at])
        assert figures.table[cell]["corner"] == CORNERS[at]
        assert figures.table[cell]["tt (uV)"] == make.number(by_corner["tt"][index])


def test_worst_matches_the_cabe74f_table():
    # the first row of that run's spec/table.md gives 26.322 uV at fs_cold, the worst of the six pairs
    header, _, line = (FIXTURE / "spec" / "table.md").read_text().splitlines()[:3]
    fields = dict(zip([c.strip() for c in header.strip("|").split("|")], [c.strip() for c in line.strip("|").split("|")]))
    assert (fields["Worst"], fields["Where"], fields["Limit"]) == ("26.322", "fs_cold", "at most 100")

    # the fixture holds the nine corners only, so the sigma row is left out
    rows = [row for row in ROWS if row["name"] == "pair_offset"]
    figures = make.characterise(FIXTURE, PAIR, CORNERS, rows, NO_SIGMAS)
    worst = max(figures.worst.values())
    assert worst[0] == pytest.approx(26.322, abs=5e-4)
    assert worst[1] == "fs_cold"
    assert figures.worst[("pair_split_m", "pair_offset")] == worst
    assert figures.table["pair_split_m"]["limit (uV)"] == "at most 100"


@pytest.mark.parametrize("at", [0, -1])
def test_ladder_worst_is_the_least_step_and_its_corner(tmp_path, at):
    # each cell has its least step at the first or the last corner, and a shallower dip at another
    by_corner = ladder_steady()
    by_corner[CORNERS[at]] = [value - 20.0 for value in by_corner[CORNERS[at]]]
    by_corner[CORNERS[1]] = [value - 8.0 for value in by_corner[CORNERS[1]]]
    write_ladder_logs(tmp_path, by_corner)
    figures = make.characterise(tmp_path, LADDER, CORNERS, ROWS, NO_SIGMAS)
    for index, cell in enumerate(LADDER.cells):
        assert figures.worst[(cell, "ladder_step")] == (pytest.approx(20.0 + 5.0 * index), CORNERS[at])
        assert figures.table[cell]["corner"] == CORNERS[at]
        assert figures.table[cell]["limit (%)"] == "at least 10"
        assert figures.table[cell]["tt (%)"] == make.number(by_corner["tt"][index])
        assert figures.table[cell]["R at 011, tt (kohm)"] == make.number(100.0 + index)
        assert figures.table[cell]["R at 001, tt (kohm)"] == make.number(40.0 + index)
        assert figures.table[cell]["R at 000, tt (kohm)"] == make.number(20.0 + index)


@pytest.mark.parametrize("least", [0, -1])
def test_ladder_worst_over_the_cells_is_held_to_the_report(tmp_path, least):
    # the least step lies in the first cell or in the last, and the other cells read more
    by_corner = ladder_steady()
    by_corner["ss_cold"] = [30.0, 30.0, 30.0]
    by_corner["ss_cold"][least] = 12.5
    write_ladder_logs(tmp_path, by_corner)
    figures = make.characterise(tmp_path, LADDER, CORNERS, ROWS, NO_SIGMAS)
    make.cross_check({"figures": {"spec.ladder_step": 12.5}}, figures)
    with pytest.raises(make.DocError, match="worst ladder_step read from the logs is 12.5, the run's report says 30"):
        make.cross_check({"figures": {"spec.ladder_step": 30.0}}, figures)


def test_ladder_log_without_a_resistance_fails(tmp_path):
    write_ladder_logs(tmp_path, ladder_steady())
    log = tmp_path / "spec" / "ladder" / "tt" / "run.log"
    lines = [line for line in log.read_text().splitlines() if not line.startswith("r001_kohm")]
    log.write_text("\n".join(lines[:-1] + ["r001_kohm = 4.0e+01", lines[-1]]) + "\n")
    with pytest.raises(make.DocError, match="r001_kohm printed 1 times, 3 expected"):
        make.characterise(tmp_path, LADDER, CORNERS, ROWS, NO_SIGMAS)


def set_figure(log, cell, figure, value):
    """Rewrite one figure of one cell in a log that names its cells."""
    lines = log.read_text().splitlines()
    start = lines.index(f"figures of {cell}")
    index = next(i for i in range(start, len(lines)) if lines[i].startswith(f"{figure} ="))
    lines[index] = f"{figure} = {value:.10e}"
    log.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("at", [0, -1])
def test_ladder_spread_is_highest_over_lowest(tmp_path, at):
    # ladder_m reads 60 kohm at the first or the last corner and 15 kohm at another, 20 elsewhere
    write_ladder_logs(tmp_path, ladder_steady())
    set_figure(tmp_path / "spec" / "ladder" / CORNERS[at] / "run.log", "ladder_m", "r000_kohm", 60.0)
    set_figure(tmp_path / "spec" / "ladder" / CORNERS[2] / "run.log", "ladder_m", "r000_kohm", 15.0)
    figures = make.characterise(tmp_path, LADDER, CORNERS, ROWS, NO_SIGMAS)
    values = figures.spread[("R at 000", "kohm")]
    assert values["ladder_m"][CORNERS[at]] == 60.0
    assert values["ladder_s"] == {corner: 20.0 for corner in CORNERS}
    rows = {row[0]: row for row in make.spread_rows(values, CORNERS)}
    assert rows["ladder_m"][-1] == "4.000"
    assert rows["ladder_s"][-1] == "1.000"
    assert rows["ladder_l"][1:-1] == ["22.00"] * len(CORNERS)


def test_spread_of_a_value_that_is_not_positive_fails():
    values = {"ladder_s": {corner: 20.0 for corner in CORNERS}}
    values["ladder_s"][CORNERS[3]] = 0.0
    with pytest.raises(make.DocError, match="ladder_s: a value of 0 has no ratio"):
        make.spread_rows(values, CORNERS)


def test_spread_table_in_the_family_text(tmp_path):
    write_ladder_logs(tmp_path, ladder_steady())
    figures = make.characterise(tmp_path, LADDER, CORNERS, ROWS, NO_SIGMAS)
    layout = {cell: ["100.0", "20.00", "pass", "pass"] for cell in LADDER.cells}
    text = "\n".join(make.family_text("ladder", LADDER, "a run", figures, layout, "primitives"))
    assert ".. list-table:: Testbench benches/ladder.sp, R at 000 at each corner (kohm)" in text
    assert "     - highest / lowest" in text


def test_family_without_a_bench_has_no_figures_to_read(tmp_path):
    with pytest.raises(make.DocError, match="bench None has no row"):
        make.characterise(tmp_path, RING, CORNERS, ROWS, NO_SIGMAS)


# run logs that cannot be read

def test_missing_log_fails(tmp_path):
    write_pair_logs(tmp_path, steady())
    (tmp_path / "spec" / "pair" / "fs_hot" / "run.log").unlink()
    with pytest.raises(make.DocError, match="fs_hot/run.log: missing"):
        make.characterise(tmp_path, PAIR, CORNERS, ROWS, SIGMAS)


@pytest.mark.parametrize("garbled", ["offset_uv = 12.x3", "offset_uv = nan", "offset_uv", "offset_uv = "])
def test_garbled_log_fails(tmp_path, garbled):
    write_pair_logs(tmp_path, steady())
    log = tmp_path / "spec" / "pair" / "sf_cold" / "run.log"
    lines = log.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("offset_uv"))
    lines[index] = garbled
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(make.DocError, match="sf_cold"):
        make.characterise(tmp_path, PAIR, CORNERS, ROWS, SIGMAS)


def test_empty_log_fails(tmp_path):
    write_pair_logs(tmp_path, steady())
    (tmp_path / "spec" / "pair" / "tt" / "run.log").write_text("")
    with pytest.raises(make.DocError, match="printed 0 times, 6 expected"):
        make.characterise(tmp_path, PAIR, CORNERS, ROWS, SIGMAS)


@pytest.mark.parametrize("count", [5, 7])
def test_printed_count_must_match_the_cells(tmp_path, count):
    by_corner = steady()
    by_corner["ss_hot"] = [10.0 + k for k in range(count)]
    write_pair_logs(tmp_path, by_corner)
    with pytest.raises(make.DocError, match=f"printed {count} times, 6 expected"):
        make.characterise(tmp_path, PAIR, CORNERS, ROWS, SIGMAS)


def rename_cell(log, old, new):
    log.write_text(log.read_text().replace(f"figures of {old}\n", f"figures of {new}\n"))


def test_cell_printed_twice_fails(tmp_path):
    write_pair_logs(tmp_path, steady())
    rename_cell(tmp_path / "spec" / "pair" / "ff_cold" / "run.log", "pair_m", "pair_s")
    with pytest.raises(make.DocError, match="ff_cold/run.log: offset_uv is printed twice for pair_s"):
        make.characterise(tmp_path, PAIR, CORNERS, ROWS, SIGMAS)


def test_cell_outside_the_family_fails(tmp_path):
    write_pair_logs(tmp_path, steady())
    rename_cell(tmp_path / "spec" / "pair" / "ss_cold" / "run.log", "pair_l", "mirror_l")
    with pytest.raises(make.DocError, match="ss_cold/run.log: offset_uv is printed for mirror_l, which is not one of"):
        make.characterise(tmp_path, PAIR, CORNERS, ROWS, SIGMAS)


def test_value_under_no_cell_name_fails(tmp_path):
    write_pair_logs(tmp_path, steady())
    log = tmp_path / "spec" / "pair" / "tt" / "run.log"
    log.write_text(log.read_text().replace("figures of pair_s\n", ""))
    with pytest.raises(make.DocError, match="before any 'figures of CELL' line"):
        make.characterise(tmp_path, PAIR, CORNERS, ROWS, SIGMAS)


def test_figure_whose_name_starts_another_is_read_alone(tmp_path):
    # each cell's signed figure extends the name offset_signed_uv, and neither is taken for the other
    write_pair_logs(tmp_path, steady())
    assert make.read_log(tmp_path, "pair", "tt", "offset_signed_uv_pair_m", ["pair_m"]) == [11.0]
    with pytest.raises(make.DocError, match="offset_signed_uv printed 0 times"):
        make.read_log(tmp_path, "pair", "tt", "offset_signed_uv", PAIR.cells)


def test_cells_printed_in_another_order_are_read_by_name(tmp_path):
    by_corner = steady()
    write_pair_logs(tmp_path, by_corner)
    swapped = [PAIR.cells[1], PAIR.cells[0], *PAIR.cells[2:]]
    tt = by_corner["tt"]
    write_log(tmp_path / "spec" / "pair" / "tt" / "run.log", [tt[1], tt[0], *tt[2:]], swapped)
    figures = make.characterise(tmp_path, PAIR, CORNERS, ROWS, SIGMAS)
    for index, cell in enumerate(PAIR.cells):
        assert figures.table[cell]["tt (uV)"] == make.number(tt[index])


def test_log_without_cell_names_fails():
    # the logs of the e18b77d run predate the 'figures of CELL' lines
    rows = [row for row in ROWS if row["name"] == "pair_offset"]
    with pytest.raises(make.DocError, match="before any 'figures of CELL' line"):
        make.characterise(FIXTURE_UNNAMED, PAIR, CORNERS, rows, NO_SIGMAS)


# sigma columns, from the run's report

def test_sigma_of_each_cell_is_the_reports_figure(tmp_path):
    write_pair_logs(tmp_path, steady())
    figures = make.characterise(tmp_path, PAIR, CORNERS, ROWS, SIGMAS)
    assert figures.sigma_figures == ["offset_signed_uv"]
    for index, cell in enumerate(PAIR.cells):
        assert SIGMAS["figures"][f"spec.offset_sigma_{cell}"] == 1000.0 * (index + 1)
        assert figures.table[cell]["sigma, 40 samples at tt (uV)"] == make.number(1000.0 * (index + 1))


def test_mirror_sigma_is_in_percent(tmp_path):
    mirror = make.FAMILIES["mirror"]
    for corner in CORNERS:
        write_log(tmp_path / "spec" / "mirror" / corner / "run.log", [0.1, 0.2, 0.3], mirror.cells,
                  "ratio_error_pct", "ratio_error_signed_pct")
    figures = make.characterise(tmp_path, mirror, CORNERS, ROWS, SIGMAS)
    assert [figures.table[cell]["sigma, 40 samples at tt (%)"] for cell in mirror.cells] == ["7000", "8000", "9000"]


def table_rows(path):
    """The rows of a spec/table.md by their first column, each as {heading: entry}."""
    header, _, *lines = Path(path).read_text().splitlines()
    headings = [cell.strip() for cell in header.strip("|").split("|")]
    rows = [dict(zip(headings, [cell.strip() for cell in line.strip("|").split("|")])) for line in lines]
    return {row["Row"]: row for row in rows}


def test_sigma_of_the_088ec1b_run_is_its_own_table():
    # signoff's table of that run gives each sigma row to five digits, the report in full
    report = make.load_report(FIXTURE_SIGMA)
    table = table_rows(FIXTURE_SIGMA / "spec" / "table.md")
    for family, unit in ((PAIR, "uV"), (make.FAMILIES["mirror"], "%")):
        _, rows = make.bench_rows(ROWS, family.bench)
        columns = make.sigma_columns(report, rows, family.cells)
        assert [heading for _, heading in columns] == [f"sigma, 40 samples at tt ({unit})"]
        found = list(columns.values())[0]
        for row in rows:
            entry = table[row["name"]]
            assert (entry["Status"], entry["Where"]) == ("measured (stretch)", "tt, sigma of 40 samples")
            assert entry["Unit"] == unit
            assert found[row["cell"]] == pytest.approx(float(entry["Worst"]), rel=1e-4)
    assert make.number(report["figures"]["spec.offset_sigma_pair_s"]) == "7451"
    assert make.number(report["figures"]["spec.ratio_sigma_mirror_l"]) == "1.392"


@pytest.mark.parametrize("name, cell, worst, corner", [("pair", "pair_split_m", 26.32212, "fs_cold"),
                                                       ("mirror", "mirror_s", 0.14287082229, "ff_cold")])
def test_088ec1b_run_reads_whole(name, cell, worst, corner):
    # the logs print each cell's signed figure under its own name beside the unsigned figure
    family = make.FAMILIES[name]
    report = make.load_report(FIXTURE_SIGMA)
    figures = make.characterise(FIXTURE_SIGMA, family, CORNERS, ROWS, report)
    make.cross_check(report, figures)
    assert max(figures.worst.values()) == (pytest.approx(worst), corner)
    assert max(figures.worst.items(), key=lambda item: item[1])[0][0] == cell
    sigma = [column for column in figures.columns if column.startswith("sigma")]
    assert len(sigma) == 1
    for row in make.bench_rows(ROWS, name)[1]:
        assert figures.table[row["cell"]][sigma[0]] == make.number(report["figures"][f"spec.{row['name']}"])


def test_sigma_missing_from_the_report_fails(tmp_path):
    write_pair_logs(tmp_path, steady())
    report = {"figures": {key: value for key, value in SIGMAS["figures"].items() if key != "spec.offset_sigma_pair_m"}}
    with pytest.raises(make.DocError, match="report has no figure spec.offset_sigma_pair_m"):
        make.characterise(tmp_path, PAIR, CORNERS, ROWS, report)


def test_sigma_row_of_a_cell_outside_the_family_fails(tmp_path):
    write_pair_logs(tmp_path, steady())
    rows = [dict(row, cell="mirror_l") if row["name"] == "offset_sigma_pair_l" else row for row in ROWS]
    with pytest.raises(make.DocError, match="row offset_sigma_pair_l is for mirror_l, which is not one of"):
        make.characterise(tmp_path, PAIR, CORNERS, rows, SIGMAS)


def test_cell_without_a_sigma_row_fails(tmp_path):
    write_pair_logs(tmp_path, steady())
    rows = [row for row in ROWS if row["name"] != "offset_sigma_pair_split_s"]
    with pytest.raises(make.DocError, match="no row gives the sigma of offset_signed_uv for pair_split_s$"):
        make.characterise(tmp_path, PAIR, CORNERS, rows, SIGMAS)


def test_two_sigma_rows_of_one_cell_fail(tmp_path):
    write_pair_logs(tmp_path, steady())
    again = {"cell": "pair_m", "figure": "pair.offset_signed_uv_pair_m"}
    rows = [dict(row, **again) if row["name"] == "offset_sigma_pair_l" else row for row in ROWS]
    with pytest.raises(make.DocError, match="two rows give the sigma of offset_signed_uv for pair_m"):
        make.characterise(tmp_path, PAIR, CORNERS, rows, SIGMAS)


def test_sigma_row_whose_figure_does_not_name_its_cell_fails(tmp_path):
    write_pair_logs(tmp_path, steady())
    rows = [dict(row, figure="pair.offset_signed_uv") if row["name"] == "offset_sigma_pair_s" else row for row in ROWS]
    with pytest.raises(make.DocError, match="figure offset_signed_uv does not end in its cell's name"):
        make.characterise(tmp_path, PAIR, CORNERS, rows, SIGMAS)


def test_bench_without_a_row_fails():
    with pytest.raises(make.DocError, match="no row"):
        make.bench_rows(ROWS, "nobench")


def test_every_deck_names_its_cells():
    # each deck loops over exactly its family's cells and echoes the cell's name just ahead of its print
    for family in make.FAMILIES.values():
        if not family.bench:
            continue
        deck = (ROOT / "benches" / f"{family.bench}.sp").read_text()
        control = deck[deck.index(".control"):].splitlines()
        prints = [index for index, line in enumerate(control) if line.strip().startswith("print ")]
        assert len(prints) == 1, f"{family.bench}.sp prints its figures from {len(prints)} lines"
        assert control[prints[0] - 1].strip() == 'echo "figures of $cell"'
        loop = [line.split()[2:] for line in control[:prints[0]] if line.strip().startswith("foreach cell ")]
        assert loop and sorted(loop[-1]) == sorted(family.cells)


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
    assert ("Testbench benches/pair.sp, pair_offset at 9 corners and the sigma of offset_signed_uv_CELL "
            "over the samples at tt") in text
    assert "     - sigma, 40 samples at tt (uV)\n" in text
    assert "   * - pair_split_l\n     - 15.00\n     - 15.00\n     - tt\n     - at most 100\n     - 6000\n" in text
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


@pytest.fixture
def ring_only(monkeypatch):
    only(monkeypatch, {"ring": RING}, set())


def test_family_without_a_bench_gets_its_layout_table(tmp_path, ring_only):
    # the run holds no spec folder at all, so nothing may be read from a log
    run, gds = tmp_path / "run", tmp_path / "gds"
    write_report(run, gds, RING.cells, {})
    out = tmp_path / "out"
    written = make.make(run, gds, "the run of the test", out)
    assert sorted(path.name for path in written) == sorted(["corners.rst", "figures_ring.rst"] +
                                                           [f"{cell}.png" for cell in RING.cells])
    text = (out / "figures_ring.rst").read_text()
    assert "Testbench" not in text
    assert "   * - ring_n_l\n     - 100.0\n     - 20.00\n     - pass\n     - pass\n" in text
    for cell in RING.cells:
        assert f".. figure:: out/{cell}.png" in text


@pytest.mark.parametrize("figure", ["ring_p_s.area_um2", "ring_n_l.wiring_fF"])
def test_family_without_a_bench_still_needs_its_layout_figures(tmp_path, ring_only, figure):
    run, gds = tmp_path / "run", tmp_path / "gds"
    write_report(run, gds, RING.cells, {})
    report = json.loads((run / "report.json").read_text())
    del report["figures"][figure]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(make.DocError, match=f"no figure {figure}"):
        make.make(run, gds, "the run of the test", tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_family_without_a_bench_still_needs_its_checks(tmp_path, ring_only, check):
    run, gds = tmp_path / "run", tmp_path / "gds"
    write_report(run, gds, RING.cells, {})
    report = json.loads((run / "report.json").read_text())
    report["checks"][check]["items"] = [item for item in report["checks"][check]["items"] if item["name"] != "ring_n_m"]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(make.DocError, match=f"{check} check has 0 items for ring_n_m"):
        make.make(run, gds, "the run of the test", tmp_path / "out")


def test_sized_cell_in_no_family_fails(monkeypatch):
    monkeypatch.setattr(make, "FAMILIES", {name: family for name, family in make.FAMILIES.items() if name != "ring"})
    with pytest.raises(make.DocError, match="no family of the manual holds ring_p_s ring_p_m"):
        make.check_families(ROWS)


def test_cell_in_two_families_fails(monkeypatch):
    monkeypatch.setattr(make, "FAMILIES", {**make.FAMILIES, "again": make.Family(None, ("ladder_m",))})
    with pytest.raises(make.DocError, match="more than one family: ladder_m"):
        make.check_families(ROWS)


def test_row_of_a_bench_in_no_family_fails(monkeypatch):
    families = {name: family for name, family in make.FAMILIES.items() if name != "ladder"}
    families["ladder"] = make.Family(None, LADDER.cells)
    monkeypatch.setattr(make, "FAMILIES", families)
    with pytest.raises(make.DocError, match="no family of the manual shows the rows ladder_step$"):
        make.check_families(ROWS)


def test_families_cover_the_library():
    make.check_families(ROWS)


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


def test_manual_covers_every_sized_cell():
    text = MANUAL.read_text()
    assert sorted(manual_cells()) == sorted(SIZES)
    for cell in SIZES:
        assert re.search(rf"(?m)^   \* - {cell}$", text), f"{cell} has no row in a table of sizes"
        assert (VIEWS / f"{cell}.png").is_file()


def test_views_are_small():
    pictures = list(VIEWS.glob("*.png"))
    assert pictures
    assert all(png_size(path)[0] == make.WIDTH for path in pictures)
    assert sum(path.stat().st_size for path in pictures) < 1_000_000


def test_manual_parses_without_warnings():
    import docutils.core

    docutils.core.publish_doctree(MANUAL.read_text(), source_path=str(MANUAL),
                                  settings_overrides={"halt_level": 2, "report_level": 5})
