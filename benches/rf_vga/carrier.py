import math
import re
import sys
from pathlib import Path

import numpy as np

FREQUENCY = 315e6
PERIOD = 1 / FREQUENCY
SOURCE_OHMS = 50.0

# points a period on the grid that each fit reads, from the waveform linearly interpolated
GRID = 64

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


def available_volts(dbm):
    """Peak voltage that a 50 ohm source delivers into a matched load at dbm, half its EMF."""
    return math.sqrt(2 * SOURCE_OHMS * 10 ** ((dbm - 30) / 10))


def read_waveform(path):
    """(times, values) of a two-column wrdata file with its vector names as the first line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").strip().split("\n")
    if len(lines[0].split()) != 2 or lines[0].split()[0] != "time":
        raise MeasureError(f"{path}: the first line is not 'time' and one vector: {lines[0][:80]!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 2 or not all(re.fullmatch(NUMBER, word) for word in words):
            raise MeasureError(f"{path}, line {number}: not two numbers: {line[:80]!r}")
        rows.append((float(words[0]), float(words[1])))
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise from row to row")
    return data[:, 0], data[:, 1]


def read_figures(path, names):
    """{name: value} of 'name = number' lines in a log; each name must be there exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(values) != 1:
            raise MeasureError(f"{path}: {name} is printed {len(values)} times, not once")
        if not re.fullmatch(NUMBER, values[0]) or not math.isfinite(float(values[0])):
            raise MeasureError(f"{path}: {name} = {values[0]} is not a number")
        found[name] = float(values[0])
    return found


def fundamental(times, values, start, periods=1, slope=True):
    """Peak amplitude of the carrier over whole periods from start, by a least-squares fit.

    The fit takes an offset and, with slope, a ramp beside the cosine and sine, so a drifting DC level
    is not read as carrier. The ramp is not orthogonal to the carrier's harmonics, so a distorted
    waveform is measured without it, which leaves plain Fourier over whole periods.
    """
    stop = start + periods * PERIOD
    if start < times[0] - 1e-15 or stop > times[-1] + 1e-15:
        raise MeasureError(f"the waveform from {times[0]:.4g} to {times[-1]:.4g} s does not cover "
                           f"{start:.4g} to {stop:.4g} s")
    grid = start + (np.arange(GRID * periods) + 0.5) * PERIOD / GRID
    wave = np.interp(grid, times, values)
    phase = 2 * np.pi * FREQUENCY * grid
    columns = [np.ones_like(grid), np.cos(phase), np.sin(phase)]
    if slope:
        columns.append((grid - grid.mean()) / PERIOD)
    coefficients = np.linalg.lstsq(np.column_stack(columns), wave, rcond=None)[0]
    return float(np.hypot(coefficients[1], coefficients[2]))


def decibels(ratio):
    return 20 * math.log10(ratio)


def run_post(name, measure, folder, *args):
    """Print a post script's figures, and a line for each figure left out; 1 when the run cannot be read."""
    try:
        figures, missing = measure(folder, *args)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures:
        print(f"{figure} = {value:.6g}")
    for reason in missing:
        print(f"not printed: {reason}")
    return 0
