"""Input 1 dB compression point of the p1db testbench from its waveform and log.

    python3 benches/rf_vga/compression.py [FOLDER]

FOLDER is $SIGNOFF_DIR unless given.
"""
import os
import sys
from pathlib import Path

from carrier import (PERIOD, MeasureError, available_volts, decibels, fundamental, read_figures, read_waveform,
                     run_post)

START_DBM = -45.0
STEP_DB = 2.0
DWELL = 4
# the first periods of a step carry the chain's delay and the DC shift of the new level
MEASURED = 2
COMPRESSION_DB = 1.0


def step_gains(times, values):
    """(input levels in dBm, gains in dB) of every whole step in the waveform."""
    if times[0] > 0:
        raise MeasureError(f"the waveform starts at {times[0]:.4g} s, not 0")
    count = int(times[-1] / (DWELL * PERIOD) + 1e-6)
    if count < 2:
        raise MeasureError(f"the waveform ends at {times[-1]:.4g} s, before the second step ends")
    levels, gains = [], []
    for step in range(count):
        level = START_DBM + STEP_DB * step
        start = (step * DWELL + DWELL - MEASURED) * PERIOD
        levels.append(level)
        gains.append(decibels(fundamental(times, values, start, MEASURED, slope=False) / available_volts(level)))
    return levels, gains


def compression_point(levels, gains, small_db, drop_db=COMPRESSION_DB):
    """The input at which the gain first falls drop_db below small_db, interpolated in dB between steps.

    Returns (level, None), or (None, the reason that there is none).
    """
    bar = small_db - drop_db
    if gains[0] < bar:
        return None, (f"the first step at {levels[0]:g} dBm is already {small_db - gains[0]:.3f} dB below the "
                      "small-signal gain")
    for step in range(1, len(levels)):
        if gains[step] < bar:
            fraction = (gains[step - 1] - bar) / (gains[step - 1] - gains[step])
            return levels[step - 1] + fraction * (levels[step] - levels[step - 1]), None
    return None, (f"the last step at {levels[-1]:g} dBm is {small_db - gains[-1]:.3f} dB below the small-signal gain, "
                  f"not past {drop_db:g} dB, so the transient needs more steps")


def measure(folder):
    folder = Path(folder)
    small = read_figures(folder / "run.log", ["gain_ac_db"])["gain_ac_db"]
    levels, gains = step_gains(*read_waveform(folder / "p1db.txt"))
    level, reason = compression_point(levels, gains, small)
    figures = [("gain_start_db", gains[0])]
    if level is not None:
        figures.append(("ip1db_dbm", level))
    return figures, [f"ip1db_dbm, because {reason}"] if reason else []


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("compression.py: give the run's folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    return run_post("compression.py", measure, folder)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
