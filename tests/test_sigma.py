import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sigma  # noqa: E402

CELLS = ["pair_s", "pair_m", "pair_l", "pair_split_s", "pair_split_m", "pair_split_l"]
FIGURE = "offset_signed_uv"


def write_samples(folder, rows, cells=CELLS):
    """Logs as benches/pair.sp prints them, each value under its cell's name."""
    for number, row in enumerate(rows, start=1):
        run = folder / f"tt_sample_{number}"
        run.mkdir(parents=True)
        lines = ["pair testbench", "null = 1.0e-3"]
        for cell, value in zip(cells, row):
            lines += [f"figures of {cell}", f"offset_uv = {abs(value):.9e}", f"offset_signed_uv = {value:.9e}"]
        (run / "run.log").write_text("\n".join(lines) + "\n")


def alternating(amplitudes, count=40):
    return [[(a if n % 2 else -a) for a in amplitudes] for n in range(count)]


def test_sigma_matches_hand_value(tmp_path):
    # +-a about a zero mean over 40 samples gives a * sqrt(40/39)
    amplitudes = [1000.0, 500.0, 250.0, 2000.0, 100.0, 10.0]
    write_samples(tmp_path, alternating(amplitudes))
    result = sigma.sigmas(tmp_path, FIGURE, CELLS)
    for cell, amplitude in zip(CELLS, amplitudes):
        assert result[cell] == pytest.approx(amplitude * math.sqrt(40 / 39), rel=1e-6)


def test_mean_is_taken_out(tmp_path):
    # 5 +- 1 gives the same sigma as +- 1
    write_samples(tmp_path, [[5.0 + value for value in row] for row in alternating([1.0] * 6)])
    result = sigma.sigmas(tmp_path, FIGURE, CELLS)
    assert list(result.values()) == pytest.approx([math.sqrt(40 / 39)] * 6, rel=1e-6)


def test_cells_keep_their_order(tmp_path):
    rows = alternating([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    write_samples(tmp_path / "forward", rows)
    write_samples(tmp_path / "backward", [row[::-1] for row in rows])
    forward = sigma.sigmas(tmp_path / "forward", FIGURE, CELLS)
    backward = sigma.sigmas(tmp_path / "backward", FIGURE, CELLS)
    assert list(forward.values()) == pytest.approx(list(backward.values())[::-1])


def test_cells_printed_in_another_order_are_read_by_name(tmp_path):
    rows = alternating([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    write_samples(tmp_path, [row[::-1] for row in rows], CELLS[::-1])
    result = sigma.sigmas(tmp_path, FIGURE, CELLS)
    assert list(result.values()) == pytest.approx([a * math.sqrt(40 / 39) for a in (1.0, 2.0, 3.0, 4.0, 5.0, 6.0)])


def test_other_figure_and_cell_count(tmp_path):
    # three cells printing a percentage, as the mirror testbench does
    for number, row in enumerate(alternating([0.5, 1.0, 2.0]), start=1):
        run = tmp_path / f"tt_sample_{number}"
        run.mkdir()
        lines = []
        for cell, value in zip(["mirror_s", "mirror_m", "mirror_l"], row):
            lines += [f"figures of {cell}", f"ratio_error_pct = {abs(value)}", f"ratio_error_signed_pct = {value}"]
        (run / "run.log").write_text("\n".join(lines) + "\n")
    result = sigma.sigmas(tmp_path, "ratio_error_signed_pct", ["mirror_s", "mirror_m", "mirror_l"])
    assert list(result.values()) == pytest.approx([a * math.sqrt(40 / 39) for a in (0.5, 1.0, 2.0)])


@pytest.mark.parametrize("count", [39, 41])
def test_wrong_sample_count_fails(tmp_path, count):
    write_samples(tmp_path, alternating([1.0] * 6, count))
    with pytest.raises(sigma.SigmaError, match=f"{count} sample logs"):
        sigma.sigmas(tmp_path, FIGURE, CELLS)


def test_short_sample_fails(tmp_path):
    rows = alternating([1.0] * 6)
    rows[7] = rows[7][:5]
    write_samples(tmp_path, rows)
    with pytest.raises(sigma.SigmaError, match="printed 5 times"):
        sigma.sigmas(tmp_path, FIGURE, CELLS)


def test_figure_never_printed_fails(tmp_path):
    write_samples(tmp_path, alternating([1.0] * 6))
    with pytest.raises(sigma.SigmaError, match="printed 0 times"):
        sigma.sigmas(tmp_path, "ratio_error_signed_pct", CELLS)


@pytest.mark.parametrize("garbled", ["offset_signed_uv = 12.x3", "offset_signed_uv = nan", "offset_signed_uv"])
def test_garbled_value_fails(tmp_path, garbled):
    write_samples(tmp_path, alternating([1.0] * 6))
    log = tmp_path / "tt_sample_3" / "run.log"
    text = log.read_text().splitlines()
    index = next(i for i, line in enumerate(text) if line.startswith("offset_signed_uv"))
    text[index] = garbled
    log.write_text("\n".join(text) + "\n")
    with pytest.raises(sigma.SigmaError):
        sigma.sigmas(tmp_path, FIGURE, CELLS)


def rename_cell(log, old, new):
    log.write_text(log.read_text().replace(f"figures of {old}\n", f"figures of {new}\n" if new else ""))


def test_value_under_no_cell_name_fails(tmp_path):
    write_samples(tmp_path, alternating([1.0] * 6))
    rename_cell(tmp_path / "tt_sample_5" / "run.log", "pair_s", None)
    with pytest.raises(sigma.SigmaError, match="before any 'figures of CELL' line"):
        sigma.sigmas(tmp_path, FIGURE, CELLS)


def test_cell_printed_twice_fails(tmp_path):
    write_samples(tmp_path, alternating([1.0] * 6))
    rename_cell(tmp_path / "tt_sample_5" / "run.log", "pair_m", "pair_s")
    with pytest.raises(sigma.SigmaError, match="printed twice for pair_s"):
        sigma.sigmas(tmp_path, FIGURE, CELLS)


def test_unknown_cell_fails(tmp_path):
    write_samples(tmp_path, alternating([1.0] * 6))
    rename_cell(tmp_path / "tt_sample_5" / "run.log", "pair_l", "pair_xl")
    with pytest.raises(sigma.SigmaError, match="printed for pair_xl"):
        sigma.sigmas(tmp_path, FIGURE, CELLS)


def test_missing_folder_fails_from_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "sigma.py"), str(tmp_path / "none"), FIGURE, *CELLS],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "0 sample logs" in done.stderr


def test_missing_arguments_fail_from_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "sigma.py"), str(tmp_path), FIGURE],
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert "usage" in done.stderr
