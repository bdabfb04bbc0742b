"""Settling of the enable testbench from its waveforms and log.

    python3 benches/rf_vga/envelope.py [FOLDER] [--level DBM] [--codes 111,000]

FOLDER is $SIGNOFF_DIR unless given.
"""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from carrier import (PERIOD, MeasureError, available_volts, decibels, fundamental, read_figures, read_waveform,
                     run_post)

EDGE = 5e-9
STOP = 360e-9
FINAL_WINDOW = 50e-9
BAND_DB = 1.0
AGREEMENT_DB = 0.2
LEVEL_DBM = -75.0
CODES = ("111", "000")


def envelope(times, values, stop=STOP):
    """(stamps, amplitudes): the carrier's amplitude over each whole period from 0, stamped at its end."""
    count = int(math.floor(stop / PERIOD + 1e-9))
    if count < 1:
        raise MeasureError(f"a window of {stop:.4g} s holds no whole carrier period")
    stamps = PERIOD * np.arange(1, count + 1)
    amplitudes = np.array([fundamental(times, values, stamp - PERIOD) for stamp in stamps])
    return stamps, amplitudes


def settling(stamps, amplitudes, edge=EDGE, stop=STOP, window=FINAL_WINDOW, band_db=BAND_DB):
    """(settle time from the edge, final amplitude).

    The final amplitude is the mean over the periods that lie wholly in the last window. The settle
    time is the last stamp at which the envelope lies outside the band about it.
    """
    last = stamps >= stop - window + PERIOD - 1e-15
    if not last.any():
        raise MeasureError(f"no whole period lies in the last {window * 1e9:g} ns")
    final = float(amplitudes[last].mean())
    if not final > 0:
        raise MeasureError("the final envelope is zero")
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitudes / final)
    outside = np.abs(level) > band_db
    before = stamps <= edge
    if not before.any() or not outside[before].all():
        raise MeasureError(f"the envelope before the ENCLK edge at {edge * 1e9:g} ns lies within {band_db:g} dB of "
                           "its final value, so the edge did not enable the cell")
    return float(stamps[outside][-1] - edge), final


def measure(folder, codes=CODES, level_dbm=LEVEL_DBM):
    """The figures of one run as (name, value) pairs, and the reasons for any figure left out."""
    folder = Path(folder)
    ac = read_figures(folder / "run.log", [f"gain_ac_{code}_db" for code in codes])
    figures, missing, settled = [], [], {}
    for code in codes:
        path = folder / f"enable_{code}.txt"
        times, values = read_waveform(path)
        if times[0] > 0 or times[-1] < STOP * (1 - 1e-6):
            raise MeasureError(f"{path} runs from {times[0]:.4g} to {times[-1]:.4g} s, not 0 to {STOP:g} s")
        settle, final = settling(*envelope(times, values))
        gain = decibels(final / available_volts(level_dbm))
        error = gain - ac[f"gain_ac_{code}_db"]
        figures += [(f"gain_settled_{code}_db", gain), (f"gain_error_{code}_db", error)]
        if abs(error) > AGREEMENT_DB:
            missing.append(f"the settled gain of code {code}, {gain:.3f} dB, is {error:+.3f} dB off its ac gain, "
                           f"beyond {AGREEMENT_DB:g} dB, so settle_{code}_ns is not printed")
        else:
            settled[code] = settle * 1e9
            figures.append((f"settle_{code}_ns", settled[code]))
    if len(settled) == len(codes):
        figures.append(("settle_ns", max(settled.values())))
    else:
        missing.append("settle_ns needs every code, so it is not printed")
    return figures, missing


def sample_codes(folder):
    """Both codes at a corner; code 111 alone in a mismatch sample, whose code-000 run is left out of CI."""
    flag = read_figures(Path(folder) / "run.log", ["mismatch_sample"])["mismatch_sample"]
    if flag not in (0, 1):
        raise MeasureError(f"mismatch_sample = {flag:g}, not 0 or 1")
    return CODES if flag == 0 else CODES[:1]


def code_list(text):
    codes = tuple(text.split(","))
    if not codes or any(code not in CODES for code in codes) or len(set(codes)) != len(codes):
        raise argparse.ArgumentTypeError(f"{text!r}: give codes among {', '.join(CODES)}, each once")
    return codes


def main(argv):
    parser = argparse.ArgumentParser(prog="envelope.py")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--level", type=float, default=LEVEL_DBM, help="available input power, dBm")
    parser.add_argument("--codes", type=code_list, help="codes to read; the deck's mismatch_sample line decides "
                        "when not given")
    args = parser.parse_args(argv[1:])
    if not args.folder:
        print("envelope.py: give the run's folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        codes = args.codes or sample_codes(args.folder)
    except MeasureError as error:
        print(f"envelope.py: {error}", file=sys.stderr)
        return 1
    return run_post("envelope.py", measure, args.folder, codes, args.level)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
