import math
import subprocess
import sys

import pytest
from standins import POSTS, simulate

import ac
import runlog

CODES = {"gain_g0_db": 3.0, "gain_g1_db": 5.0, "gain_g2_db": 12.0, "gain_g3_db": 40.0}


def write_log(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000\n" + "".join(f"{line}\n" for line in lines))
    return folder


def decibels(gain):
    return 20 * math.log10(gain)


# post script

@pytest.mark.parametrize("gains, least", [
    ([1.0, 2.0, 5.0, 9.0], 1.0),
    ([1.0, 5.0, 9.0, 10.0], 1.0),
    ([1.0, 4.0, 4.5, 9.0], 0.5),
])
def test_least_step_is_found_wherever_it_lies(gains, least):
    figures = ac.figures(gains)
    assert figures["step_min_db"] == pytest.approx(least)
    assert figures["gain_max_db"] == gains[-1]
    assert figures["span_db"] == pytest.approx(gains[-1] - gains[0])


def test_falling_gain_gives_a_negative_step_and_span():
    figures = ac.figures([10.0, 8.0, 12.0, 6.0])
    assert figures["step_min_db"] == pytest.approx(-6.0)
    assert figures["span_db"] == pytest.approx(-4.0)


def test_three_gains_fail():
    with pytest.raises(runlog.RunError, match="3 gains"):
        ac.figures([1.0, 2.0, 3.0])


def test_figures_from_a_log(tmp_path):
    folder = write_log(tmp_path, [f"{name} = {decibels(gain):.6g}" for name, gain in CODES.items()])
    figures = ac.compute(folder)
    assert figures["gain_max_db"] == pytest.approx(decibels(40), abs=1e-4)
    assert figures["span_db"] == pytest.approx(decibels(40 / 3), abs=1e-4)
    assert figures["step_min_db"] == pytest.approx(decibels(5 / 3), abs=1e-4)


@pytest.mark.parametrize("lines, message", [
    ([], "cannot read"),
    (["gain_g0_db = 1", "gain_g1_db = 2", "gain_g3_db = 4"], "gain_g2_db is printed 0 times"),
    (["gain_g0_db = 1", "gain_g1_db = 2", "gain_g2_db = 3", "gain_g2_db = 3", "gain_g3_db = 4"], "printed 2 times"),
    (["gain_g0_db = 1", "gain_g1_db = 2", "gain_g2_db = 3", "gain_g3_db = "], "not a number"),
    (["gain_g0_db = 1", "gain_g1_db = 2.0.1", "gain_g2_db = 3", "gain_g3_db = 4"], "not a number"),
    (["gain_g0_db = 1", "gain_g1_db = 2", "gain_g2_db = nan", "gain_g3_db = 4"], "is nan"),
])
def test_missing_or_garbled_log_fails(tmp_path, lines, message):
    folder = write_log(tmp_path, lines) if lines else tmp_path
    with pytest.raises(runlog.RunError, match=message):
        ac.compute(folder)


def test_script_prints_figures_and_fails_without_a_log(tmp_path):
    folder = write_log(tmp_path / "run", [f"{name} = {decibels(gain):.6g}" for name, gain in CODES.items()])
    done = subprocess.run([sys.executable, str(POSTS / "ac.py"), str(folder)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "step_min_db = 4.43697" in done.stdout.splitlines()

    done = subprocess.run([sys.executable, str(POSTS / "ac.py"), str(tmp_path / "none")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "cannot read" in done.stderr


def test_script_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(runlog.RunError, match="SIGNOFF_DIR"):
        runlog.folder([])


# hand comparison: an ideal amplifier of gain 3, 5, 12 and 40 behind a 50 ohm shunt

def test_gain_of_an_ideal_amplifier(tmp_path, kit):
    run = simulate(tmp_path, "vcvs", ["ac"], ["tt"])["ac", "tt"]
    assert not run.failed, run.summary
    for name, gain in CODES.items():
        assert run.values[name] == pytest.approx(decibels(gain), abs=1e-3)
    assert run.values["gain_max_db"] == pytest.approx(decibels(40), abs=1e-3)
    assert run.values["span_db"] == pytest.approx(decibels(40 / 3), abs=1e-3)
    assert run.values["step_min_db"] == pytest.approx(decibels(5 / 3), abs=1e-3)
