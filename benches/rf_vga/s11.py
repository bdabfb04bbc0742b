"""s11_worst_db of the s11 bench: the largest reflection against 50 ohm over the band and the four codes."""

import math

import runlog

BAND_HZ = (300e6, 330e6)
LEAST_POINTS = 7
CODES = ["zin_g0.txt", "zin_g1.txt", "zin_g2.txt", "zin_g3.txt"]
COLUMNS = ["frequency", "zin_re", "zin_im"]
REFERENCE_OHM = 50.0


def table(text, what):
    """[(frequency, zin)] of one code's wrdata table, which must span the band."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise runlog.RunError(f"{what} does not begin with the columns {' '.join(COLUMNS)}")
    points = []
    for words in lines[1:]:
        if len(words) != len(COLUMNS):
            raise runlog.RunError(f"{what} has the line {' '.join(words)!r}")
        frequency, real, imaginary = (runlog.number(word, what) for word in words)
        points.append((frequency, complex(real, imaginary)))
    if len(points) < LEAST_POINTS:
        raise runlog.RunError(f"{what} has {len(points)} points, and at least {LEAST_POINTS} are needed")
    frequencies = [frequency for frequency, _ in points]
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise runlog.RunError(f"{what} has frequencies out of order")
    low, high = BAND_HZ
    if not (math.isclose(frequencies[0], low, rel_tol=1e-6) and math.isclose(frequencies[-1], high, rel_tol=1e-6)):
        raise runlog.RunError(f"{what} runs from {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
                              f"not from {low:g} to {high:g} Hz")
    return points


def reflection_db(zin):
    if zin == -REFERENCE_OHM:
        raise runlog.RunError(f"Zin is {zin}, whose reflection has no magnitude")
    gamma = abs((zin - REFERENCE_OHM) / (zin + REFERENCE_OHM))
    if gamma == 0:
        raise runlog.RunError("Zin is exactly 50 ohm, whose reflection has no figure in dB")
    return 20 * math.log10(gamma)


def worst(tables):
    """(s11 in dB, frequency in Hz) of the largest reflection of every point of every code."""
    if len(tables) != len(CODES):
        raise runlog.RunError(f"{len(tables)} tables, and there are {len(CODES)} codes")
    return max((reflection_db(zin), frequency) for points in tables for frequency, zin in points)


def compute(folder):
    tables = [table(runlog.read(folder / name), name) for name in CODES]
    value, frequency = worst(tables)
    return {"s11_worst_db": value, "s11_worst_mhz": frequency / 1e6}


if __name__ == "__main__":
    runlog.main(compute)
