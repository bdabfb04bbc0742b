import math
import re

import numpy as np
import pytest
from rf_vga_transients import BENCHES, CASES, configuration, deck_number, simulate, write_waveform
from standins import interface_kept

import carrier
import compression

PERIOD = carrier.PERIOD
DECK = (BENCHES / "p1db.sp").read_text()
LEVELS = [-45.0 + 2 * step for step in range(16)]


def tanh_gain_db(amplitude, swing, gain):
    """Fundamental gain of gain * swing * tanh(v / swing) at a sine of the given amplitude, by quadrature."""
    angle = np.linspace(0, np.pi, 20001)
    ratio = np.trapezoid(np.tanh(amplitude / swing * np.sin(angle)) * np.sin(angle), angle) * 2 / np.pi
    return carrier.decibels(gain * swing * ratio / amplitude)


def tanh_compression_dbm(swing):
    """Available input at which the tanh stage's fundamental gain is 1 dB below its small-signal value."""
    low, high = 0.1 * swing, 3 * swing
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if tanh_gain_db(middle, swing, 1.0) > -1 else (low, middle)
    return 10 * math.log10(low ** 2 / (2 * carrier.SOURCE_OHMS)) + 30


def stepped(swing, gain, steps=16, step=50e-12):
    """(times, output) of the deck's stepped source through a tanh stage, computed here."""
    times = np.arange(0, steps * compression.DWELL * PERIOD + step, step)
    index = np.floor(times / (compression.DWELL * PERIOD) + 1e-9)
    amplitude = carrier.available_volts(compression.START_DBM) * 10 ** (index * compression.STEP_DB / 20)
    return times, gain * swing * np.tanh(amplitude * np.sin(2 * np.pi * carrier.FREQUENCY * times) / swing)


def run_folder(folder, swing=25e-3, gain=10.0, small_db=20.0, steps=16):
    write_waveform(folder / "p1db.txt", *stepped(swing, gain, steps))
    (folder / "run.log").write_text(f"Circuit: p1db\ngain_ac_db = {small_db:.6f}\n")
    return folder


def printed(capsys, folder):
    code = compression.main(["compression.py", str(folder)])
    output = capsys.readouterr().out
    return code, dict(re.findall(r"(?m)^(\w+) = (\S+)$", output)), output


# compression point

@pytest.mark.parametrize("drop, found", [(1.01, True), (0.99, False)])
def test_compression_edge(drop, found):
    gains = [20.0] * len(LEVELS)
    gains[-1] = 20.0 - drop
    level, reason = compression.compression_point(LEVELS, gains, 20.0)
    assert (level is not None) == found
    if found:
        assert level == pytest.approx(LEVELS[-2] + 2 * 1 / 1.01)
    else:
        assert "needs more steps" in reason


def test_compression_is_interpolated_by_hand():
    gains = [20.0, 19.9, 19.5, 18.5, 17.0]
    # the bar of 19 dB lies half way from -41 to -39 dBm
    level, _ = compression.compression_point(LEVELS[:5], gains, 20.0)
    assert level == pytest.approx(-40.0)


def test_first_crossing_is_taken():
    gains = [20.0, 18.9, 19.5, 18.0]
    level, _ = compression.compression_point(LEVELS[:4], gains, 20.0)
    assert level == pytest.approx(-45.0 + 2 * 1.0 / 1.1)


def test_compressed_first_step_gives_no_figure():
    level, reason = compression.compression_point(LEVELS[:3], [18.98, 18.0, 17.0], 20.0)
    assert level is None and "already" in reason


def test_tanh_data_compresses_by_hand(tmp_path, capsys):
    code, values, output = printed(capsys, run_folder(tmp_path))
    assert code == 0, output
    assert float(values["ip1db_dbm"]) == pytest.approx(tanh_compression_dbm(25e-3), abs=0.05)
    levels, gains = compression.step_gains(*carrier.read_waveform(tmp_path / "p1db.txt"))
    assert levels == LEVELS
    hand = [tanh_gain_db(carrier.available_volts(level), 25e-3, 10.0) for level in levels]
    assert gains == pytest.approx(hand, abs=0.05)


def test_short_transient_prints_no_figure(tmp_path, capsys):
    code, values, output = printed(capsys, run_folder(tmp_path, steps=8))
    assert code == 0, output
    assert "ip1db_dbm" not in values and "gain_start_db" in values
    assert "needs more steps" in output


def garble(folder, how):
    wave, log = folder / "p1db.txt", folder / "run.log"
    if how == "waveform missing":
        wave.unlink()
    elif how == "waveform garbled":
        lines = wave.read_text().split("\n")
        lines[700] = " 3.5e-08 --1 "
        wave.write_text("\n".join(lines))
    elif how == "waveform of one step":
        wave.write_text("\n".join(wave.read_text().split("\n")[:300]))
    elif how == "time not rising":
        lines = wave.read_text().split("\n")
        lines[10], lines[11] = lines[11], lines[10]
        wave.write_text("\n".join(lines))
    elif how == "log missing":
        log.unlink()
    elif how == "ac gain missing":
        log.write_text("Circuit: p1db\n")
    elif how == "ac gain garbled":
        log.write_text("Circuit: p1db\ngain_ac_db = 2O.0\n")


@pytest.mark.parametrize("how", ["waveform missing", "waveform garbled", "waveform of one step", "time not rising",
                                 "log missing", "ac gain missing", "ac gain garbled"])
def test_bad_input_fails(tmp_path, capsys, how):
    folder = run_folder(tmp_path)
    garble(folder, how)
    code, values, output = printed(capsys, folder)
    assert code == 1
    assert values == {}


# the deck against the definition

def test_deck_follows_the_definition():
    assert interface_kept(DECK) == 2
    [(emf, factor)] = re.findall(r"(?m)^bstep emf 0 v = (\S+)\*pow\(10, (\S+)\*floor\(time/\{dwell\}\)\)"
                                 r"\*sin\(2\*pi\*\{carrier\}\*time\)$", DECK)
    assert deck_number(emf) / 2 == pytest.approx(carrier.available_volts(compression.START_DBM), rel=1e-4)
    assert 20 * float(factor) == pytest.approx(compression.STEP_DB)
    assert re.search(rf"(?m)^\.param dwell=\{{{compression.DWELL}/carrier\}}$", DECK)
    assert re.search(r"(?m)^\.param carrier=315meg$", DECK)
    for name in ("vgain2", "vgain1", "vgain0"):
        assert re.search(rf"(?m)^{name} gain\d 0 0$", DECK)
    [(stop, most)] = re.findall(r"(?m)^tran 50p (\S+) 0 (\S+)$", DECK)
    assert deck_number(most) <= 50e-12
    assert int(deck_number(stop) / (compression.DWELL * PERIOD) + 1e-6) == 16


# through signoff on stand-in cells

def test_tanh_stand_in_compresses_by_hand(tmp_path):
    code, output, values, run = simulate(CASES / "tanh.toml", "p1db", tmp_path)
    assert code == 0, output
    assert values["gain_ac_db"] == pytest.approx(20.0, abs=1e-3)
    # the 50 ps step reads the fundamental about 0.01 dB low, which moves the point by a few hundredths of a dB
    assert values["ip1db_dbm"] == pytest.approx(tanh_compression_dbm(25e-3), abs=0.1)


@pytest.mark.parametrize("cell", ["guard_vb1.spice", "guard_ibias.spice"])
def test_bias_guard_voids_the_run(tmp_path, cell):
    code, output, values, run = simulate(configuration(tmp_path, CASES / cell), "p1db", tmp_path / "out")
    guard = re.findall(r"(?m)^bias guard: .*$", (run / "run.log").read_text())
    assert len(guard) == 1 and guard[0].endswith("at the operating point"), guard
    assert code != 0
    assert "p1db tt: ngspice: exit code 1" in output
    assert not (run / "post.log").exists()
    assert "ip1db_dbm" not in values
