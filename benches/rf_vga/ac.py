"""Gain figures of the ac bench from the gains of the four codes in its run.log."""

import runlog

CODES = ["gain_g0_db", "gain_g1_db", "gain_g2_db", "gain_g3_db"]


def figures(gains):
    """gain_max_db, span_db and step_min_db from the gains of the codes 000, 001, 011 and 111, in that order."""
    if len(gains) != len(CODES):
        raise runlog.RunError(f"{len(gains)} gains, and there are {len(CODES)} codes")
    steps = [high - low for low, high in zip(gains, gains[1:])]
    return {"gain_max_db": gains[-1], "span_db": gains[-1] - gains[0], "step_min_db": min(steps)}


def compute(folder):
    printed = runlog.figures(runlog.read(folder / "run.log"), CODES)
    return figures([printed[name] for name in CODES])


if __name__ == "__main__":
    runlog.main(compute)
