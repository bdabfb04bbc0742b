import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pair_sigma  # noqa: E402


def write_samples(folder, rows):
    for number, row in enumerate(rows, start=1):
        run = folder / f"tt_sample_{number}"
        run.mkdir(parents=True)
        lines = ["pair testbench", "null = 1.0e-3"]
        for value in row:
            lines += [f"offset_uv = {abs(value):.9e}", f"offset_signed_uv = {value:.9e}"]
        (run / "run.log").write_text("\n".join(lines) + "\n")


def alternating(amplitudes, count=40):
    return [[(a if n % 2 else -a) for a in amplitudes] for n in range(count)]


def test_sigma_matches_hand_value(tmp_path):
    # +-a about a zero mean over 40 samples gives a * sqrt(40/39)
    amplitudes = [1000.0, 500.0, 250.0, 2000.0, 100.0, 10.0]
    write_samples(tmp_path, alternating(amplitudes))
    result = pair_sigma.sigmas(tmp_path)
    for cell, amplitude in zip(pair_sigma.CELLS, amplitudes):
        assert result[cell] == pytest.approx(amplitude * math.sqrt(40 / 39), rel=1e-6)


def test_cells_keep_their_order(tmp_path):
    rows = alternating([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    write_samples(tmp_path / "forward", rows)
    write_samples(tmp_path / "backward", [row[::-1] for row in rows])
    forward = pair_sigma.sigmas(tmp_path / "forward")
    backward = pair_sigma.sigmas(tmp_path / "backward")
    assert list(forward.values()) == pytest.approx(list(backward.values())[::-1])


@pytest.mark.parametrize("count", [39, 41])
def test_wrong_sample_count_fails(tmp_path, count):
    write_samples(tmp_path, alternating([1.0] * 6, count))
    with pytest.raises(pair_sigma.SigmaError, match=f"{count} sample logs"):
        pair_sigma.sigmas(tmp_path)


def test_short_sample_fails(tmp_path):
    rows = alternating([1.0] * 6)
    rows[7] = rows[7][:5]
    write_samples(tmp_path, rows)
    with pytest.raises(pair_sigma.SigmaError, match="5 offsets printed"):
        pair_sigma.sigmas(tmp_path)


@pytest.mark.parametrize("garbled", ["offset_signed_uv = 12.x3", "offset_signed_uv = nan", "offset_signed_uv"])
def test_garbled_value_fails(tmp_path, garbled):
    write_samples(tmp_path, alternating([1.0] * 6))
    log = tmp_path / "tt_sample_3" / "run.log"
    text = log.read_text().splitlines()
    index = next(i for i, line in enumerate(text) if line.startswith("offset_signed_uv"))
    text[index] = garbled
    log.write_text("\n".join(text) + "\n")
    with pytest.raises(pair_sigma.SigmaError):
        pair_sigma.sigmas(tmp_path)


def test_missing_folder_fails_from_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "pair_sigma.py"), str(tmp_path / "none")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "0 sample logs" in done.stderr
