import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "rf_vga"
CASES = ROOT / "tests" / "cases" / "rf_vga"
sys.path.insert(0, str(BENCHES))

import carrier  # noqa: E402

HEADER = " time              v(outp)-v(outn)  "


def simulate(config, bench, folder):
    """Run one bench of a configuration at tt through signoff, one ngspice at a time.

    Returns (exit code, signoff's output, {name: value} of the run's log and post script, run folder).
    """
    done = subprocess.run(["signoff", "sim", str(config), bench, "--corner", "tt", "--samples", "0", "-j", "1",
                           "--out", str(folder)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    run = Path(folder) / "spec" / bench / "tt"
    text = "".join((run / name).read_text() for name in ("run.log", "post.log") if (run / name).is_file())
    values = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        assert name not in values, f"{name} is printed twice in {run}"
        values[name] = float(value)
    return done.returncode, done.stdout + done.stderr, values, run


def configuration(folder, cell):
    """A configuration of the enable and p1db testbenches on one stand-in cell."""
    decks = {"enable": BENCHES / "enable.sp", "p1db": BENCHES / "p1db.sp"}
    posts = {"enable": "envelope.py", "p1db": "compression.py"}
    lines = ['include = "signoff/rf_vga.limits.toml"', 'name = "rf_vga_case"', "", "[[cell]]", 'name = "rf_vga"',
             'layout = ""', f'schematic = "{cell}"']
    for bench, deck in decks.items():
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "{deck}"',
                  f'post = "python3 benches/rf_vga/{posts[bench]}"']
    path = Path(folder) / "case.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_waveform(path, times, values):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    rows = "\n".join(f" {time:.10e} {value:.10e} " for time, value in zip(times, values))
    Path(path).write_text(f"{HEADER}\n{rows}\n")


def burst(tau, gain, dbm=-75.0, edge=5e-9, stop=360e-9, step=50e-12, dc=10e-3, dc_tau=10e-9):
    """(times, differential output) of a carrier whose amplitude rises as 1 - exp(-t/tau) from the edge,
    on a DC level that relaxes with dc_tau."""
    times = np.arange(0, stop + step / 2, step)
    after = np.clip(times - edge, 0, None)
    amplitude = carrier.available_volts(dbm) * gain * np.where(times > edge, 1 - np.exp(-after / tau), 0.0)
    return times, amplitude * np.sin(2 * np.pi * carrier.FREQUENCY * times) + dc * np.exp(-after / dc_tau)


def band_time(tau, band_db=1.0):
    """Time from the edge at which 1 - exp(-t/tau) enters the band below its final value."""
    return tau * math.log(1 / (1 - 10 ** (-band_db / 20)))


def ramp_band_time(tau, rise, band_db=1.0):
    """As band_time, for an RC driven by a linear edge of the given rise time, timed from the edge's start."""
    return tau * math.log((tau / rise) * math.expm1(rise / tau) / (1 - 10 ** (-band_db / 20)))


def deck_number(text):
    """A SPICE number with its scale suffix."""
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    assert found, text
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(found[1]) * scale.get(found[2], 1.0)
