import re

import numpy as np
import pytest
from rf_vga_transients import (BENCHES, CASES, band_time, burst, configuration, deck_number, ramp_band_time,
                               simulate, write_waveform)
from standins import interface_kept

import carrier
import envelope

PERIOD = carrier.PERIOD
DECK = (BENCHES / "enable.sp").read_text()


def run_folder(folder, taus=(10e-9, 20e-9), gains=(100.0, 10.0), offsets=(0.0, 0.0), sample=0):
    """A run's folder of synthetic bursts for codes 111 and 000, with ac gains off the settled ones by offsets.

    A mismatch sample gets code 111's burst alone, as the deck writes it.
    """
    lines = [f"mismatch_sample = {sample}"]
    codes = envelope.CODES if not sample else envelope.CODES[:1]
    for code, tau, gain, offset in zip(codes, taus, gains, offsets):
        times, values = burst(tau, gain)
        write_waveform(folder / f"enable_{code}.txt", times, values)
        stamps, amplitudes = envelope.envelope(times, values)
        settled = carrier.decibels(envelope.settling(stamps, amplitudes)[1] / carrier.available_volts(-75))
        lines.append(f"gain_ac_{code}_db = {settled - offset:.6f}")
    (folder / "run.log").write_text("\n".join(["Circuit: enable", *lines, ""]))
    return folder


def printed(capsys, folder):
    code = envelope.main(["envelope.py", str(folder)])
    output = capsys.readouterr().out
    return code, dict(re.findall(r"(?m)^(\w+) = (\S+)$", output)), output


# envelope and band

def test_rc_burst_settles_by_hand():
    # the review's case: an RC-enveloped burst on a 10 mV DC exponential of 10 ns
    for tau in (5e-9, 10e-9, 30e-9):
        times, values = burst(tau, 100.0)
        settle, final = envelope.settling(*envelope.envelope(times, values))
        assert settle == pytest.approx(band_time(tau), abs=PERIOD)
        assert final == pytest.approx(100 * carrier.available_volts(-75), rel=1e-3)


def test_ramp_is_not_read_as_carrier():
    times = np.arange(0, 360e-9 + 25e-12, 50e-12)
    values = 1e-4 * np.sin(2 * np.pi * carrier.FREQUENCY * times)
    _, plain = envelope.envelope(times, values)
    _, ramped = envelope.envelope(times, values + 0.2 * times / 360e-9)
    assert ramped == pytest.approx(plain, rel=1e-6)
    assert plain == pytest.approx(np.full(len(plain), 1e-4), rel=2e-3)


def test_stamps_are_period_ends():
    times, values = burst(10e-9, 100.0)
    stamps, _ = envelope.envelope(times, values)
    assert stamps[0] == pytest.approx(PERIOD)
    assert len(stamps) == 113
    assert stamps[-1] <= envelope.STOP


@pytest.mark.parametrize("level_db, outside", [(1.01, True), (0.99, False), (-1.01, True), (-0.99, False)])
def test_band_edge(level_db, outside):
    stamps = PERIOD * np.arange(1, 114)
    amplitudes = np.ones(len(stamps))
    amplitudes[stamps <= 5e-9] = 1e-3
    amplitudes[20] = 10 ** (level_db / 20)
    settle, final = envelope.settling(stamps, amplitudes)
    assert final == 1.0
    last = stamps[20] if outside else stamps[stamps <= 5e-9][-1]
    assert settle == pytest.approx(last - 5e-9)


def test_final_value_is_the_mean_of_the_last_50_ns():
    stamps = PERIOD * np.arange(1, 114)
    amplitudes = np.where(stamps < 310e-9, 1.0, 2.0)
    amplitudes[0] = 1e-3
    _, final = envelope.settling(stamps, amplitudes)
    assert final == 2.0
    whole = stamps >= 310e-9 + PERIOD
    assert whole.sum() == 15


def test_cell_that_is_on_before_the_edge_fails():
    stamps = PERIOD * np.arange(1, 114)
    with pytest.raises(carrier.MeasureError, match="did not enable"):
        envelope.settling(stamps, np.ones(len(stamps)))


# the two codes and the ac agreement

@pytest.mark.parametrize("taus", [(10e-9, 20e-9), (20e-9, 10e-9)])
def test_settle_ns_is_the_slower_code(tmp_path, capsys, taus):
    code, values, output = printed(capsys, run_folder(tmp_path, taus))
    assert code == 0, output
    for name, tau in zip(envelope.CODES, taus):
        assert float(values[f"settle_{name}_ns"]) == pytest.approx(1e9 * band_time(tau), abs=1e9 * PERIOD)
    assert float(values["settle_ns"]) == max(float(values["settle_111_ns"]), float(values["settle_000_ns"]))
    assert float(values["settle_ns"]) == pytest.approx(1e9 * band_time(20e-9), abs=1e9 * PERIOD)


# offsets of the ac gain below the settled gain of codes 111 and 000, just inside and just past 0.2 dB
@pytest.mark.parametrize("offsets, agreed", [
    ((0.19, 0.0), ("111", "000")), ((-0.19, 0.0), ("111", "000")), ((0.0, 0.19), ("111", "000")),
    ((0.21, 0.0), ("000",)), ((-0.21, 0.0), ("000",)), ((0.0, 0.21), ("111",)), ((0.0, -0.21), ("111",)),
])
def test_settled_gain_must_agree_with_ac(tmp_path, capsys, offsets, agreed):
    code, values, output = printed(capsys, run_folder(tmp_path, offsets=offsets))
    assert code == 0, output
    for name, offset in zip(envelope.CODES, offsets):
        assert float(values[f"gain_error_{name}_db"]) == pytest.approx(offset, abs=1e-5)
        assert (f"settle_{name}_ns" in values) == (name in agreed)
    assert ("settle_ns" in values) == (len(agreed) == 2)
    if len(agreed) < 2:
        assert "settle_ns needs every code" in output


def garble(folder, how):
    if how == "waveform missing":
        (folder / "enable_000.txt").unlink()
    elif how == "waveform garbled":
        lines = (folder / "enable_111.txt").read_text().split("\n")
        lines[500] = " 2.5e-08 0.0x1 "
        (folder / "enable_111.txt").write_text("\n".join(lines))
    elif how == "waveform without names":
        lines = (folder / "enable_111.txt").read_text().split("\n")
        (folder / "enable_111.txt").write_text("\n".join(lines[1:]))
    elif how == "waveform short":
        lines = (folder / "enable_000.txt").read_text().split("\n")
        (folder / "enable_000.txt").write_text("\n".join(lines[:4000]))
    elif how == "waveform nan":
        text = (folder / "enable_111.txt").read_text().split("\n")
        text[900] = " 4.4950000000e-08 nan "
        (folder / "enable_111.txt").write_text("\n".join(text))
    elif how == "log missing":
        (folder / "run.log").unlink()
    elif how == "ac gain missing":
        text = (folder / "run.log").read_text()
        (folder / "run.log").write_text(re.sub(r"(?m)^gain_ac_000_db.*\n", "", text))
    elif how == "ac gain twice":
        text = (folder / "run.log").read_text()
        (folder / "run.log").write_text(text + "gain_ac_111_db = 40\n")
    elif how == "ac gain garbled":
        text = (folder / "run.log").read_text()
        (folder / "run.log").write_text(re.sub(r"(?m)^gain_ac_111_db = .*$", "gain_ac_111_db = failed", text))


@pytest.mark.parametrize("how", ["waveform missing", "waveform garbled", "waveform without names", "waveform short",
                                 "waveform nan", "log missing", "ac gain missing", "ac gain twice", "ac gain garbled"])
def test_bad_input_fails(tmp_path, capsys, how):
    folder = run_folder(tmp_path)
    garble(folder, how)
    code, values, output = printed(capsys, folder)
    assert code == 1
    assert values == {}


def test_mismatch_sample_settles_on_code_111_alone(tmp_path, capsys):
    code, values, output = printed(capsys, run_folder(tmp_path, taus=(20e-9, 10e-9), sample=1))
    assert code == 0, output
    assert "settle_000_ns" not in values and "gain_settled_000_db" not in values
    assert float(values["settle_ns"]) == float(values["settle_111_ns"])


@pytest.mark.parametrize("flag, message", [(None, "printed 0 times"), ("2", "not 0 or 1"),
                                           ("yes", "is not a number")])
def test_missing_or_garbled_sample_flag_fails(tmp_path, capsys, flag, message):
    folder = run_folder(tmp_path)
    text = re.sub(r"(?m)^mismatch_sample = .*\n", "" if flag is None else f"mismatch_sample = {flag}\n",
                  (folder / "run.log").read_text())
    (folder / "run.log").write_text(text)
    code = envelope.main(["envelope.py", str(folder)])
    captured = capsys.readouterr()
    assert code == 1
    assert message in captured.err
    assert "settle_ns" not in captured.out


def test_corner_without_the_code_000_waveform_fails(tmp_path, capsys):
    folder = run_folder(tmp_path)
    (folder / "enable_000.txt").unlink()
    assert envelope.main(["envelope.py", str(folder)]) == 1


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert envelope.main(["envelope.py"]) == 2


# the deck against the definition

def test_deck_follows_the_definition():
    [emf] = re.findall(r"(?m)^vsource source 0 dc 0 ac 1 sin\(0 (\S+) 315meg\)$", DECK)
    assert deck_number(emf) / 2 == pytest.approx(carrier.available_volts(-75), rel=1e-4)
    [edge] = re.findall(r"(?m)^venclk enclk 0 dc 0 pulse\(0 \{vdd\} (\S+) 1n 1n ", DECK)
    assert deck_number(edge) == envelope.EDGE
    runs = re.findall(r"(?m)^ *tran (\S+) (\S+) 0 (\S+)$", DECK)
    assert len(runs) == 2
    for step, stop, most in runs:
        assert deck_number(most) <= 50e-12
        assert deck_number(stop) == pytest.approx(envelope.STOP)
    for name in ("enable_111.txt", "enable_000.txt"):
        assert re.search(rf"(?m)^ *wrdata {name} v\(outp\)-v\(outn\)$", DECK)
    assert re.search(r"(?m)^\.csparam mismatch_sample=\{MC_MM_SWITCH\}$", DECK)


def test_deck_keeps_the_interface():
    assert interface_kept(DECK) == 4


# through signoff on stand-in cells

def test_rc_stand_in_settles_by_hand(tmp_path):
    code, output, values, run = simulate(CASES / "burst.toml", "enable", tmp_path)
    assert code == 0, output
    # 10 ns at code 111 and 20 ns at code 000, each driven by the 1 ns ENCLK edge
    assert values["settle_111_ns"] == pytest.approx(1e9 * ramp_band_time(10e-9, 1e-9), abs=1e9 * PERIOD)
    assert values["settle_000_ns"] == pytest.approx(1e9 * ramp_band_time(20e-9, 1e-9), abs=1e9 * PERIOD)
    assert values["settle_ns"] == values["settle_000_ns"]
    assert values["gain_ac_111_db"] == pytest.approx(40.0, abs=1e-3)
    assert values["gain_ac_000_db"] == pytest.approx(20.0, abs=1e-3)
    assert abs(values["gain_error_111_db"]) < 0.02 and abs(values["gain_error_000_db"]) < 0.02


def test_compressed_stand_in_prints_no_settle(tmp_path):
    # a limit of 60 uV at the input compresses -75 dBm by 1.6 dB, as -50 dBm did the proxy chain at ff_cold
    # (review case I7-2)
    cell = tmp_path / "compressed.spice"
    cell.write_text((CASES / "burst.spice").read_text().replace("2m * tanh(v(RFIN)/2m)", "60u * tanh(v(RFIN)/60u)"))
    code, output, values, run = simulate(configuration(tmp_path, cell), "enable", tmp_path / "out")
    assert values["gain_error_111_db"] < -0.2 and values["gain_error_000_db"] < -0.2
    assert "settle_ns" not in values and "settle_111_ns" not in values
    assert "not printed" in (run / "post.log").read_text()
    assert code != 0
    assert "no line 'settle_ns = number' was printed" in output


# VB1 or IBIAS outside the supply at each operating point that the deck uses in turn
GUARDS = [
    pytest.param("guard_vb1.spice", None, "at the start of the transient at code 111", id="vb1"),
    pytest.param("guard_ibias.spice", None, "at the start of the transient at code 111", id="ibias"),
    pytest.param("guard_vb1.spice", "bvb1 VB1 VSS v = 0.6 + 0.9*(v(GAIN0) < 0.6)",
                 "at the start of the transient at code 000", id="vb1-code-000"),
    pytest.param("guard_vb1.spice", "bvb1 VB1 VSS v = 0.6 + v(ENCLK)", "with ENCLK high, code 000", id="vb1-enabled"),
    pytest.param("guard_vb1.spice", "bvb1 VB1 VSS v = 0.6 + 0.9*(v(ENCLK) > 0.6)*(v(GAIN0) > 0.6)",
                 "with ENCLK high, code 111", id="vb1-enabled-code-111"),
]


@pytest.mark.parametrize("cell, source, where", GUARDS)
def test_bias_guard_voids_the_run(tmp_path, cell, source, where):
    text = (CASES / cell).read_text()
    if source:
        text = text.replace("vhigh VB1 VSS 1.5", source)
    (tmp_path / cell).write_text(text)
    code, output, values, run = simulate(configuration(tmp_path, tmp_path / cell), "enable", tmp_path / "out")
    guard = re.findall(r"(?m)^bias guard: .*$", (run / "run.log").read_text())
    assert len(guard) == 1 and guard[0].endswith(where), guard
    assert code != 0
    assert "enable tt: ngspice: exit code 1" in output
    assert not (run / "post.log").exists()
    assert "settle_ns" not in values
