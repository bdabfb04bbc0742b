"""Offset sigma of each pair cell over signoff's mismatch samples of the pair testbench.

signoff computes a statistic only from one value a sample, and the pair testbench
prints one offset for each of its six cells, so the pair_offset_sigma row is worked
out here from the run logs of the samples.
"""

import math
import re
import sys
from pathlib import Path

CELLS = ("pair_s", "pair_m", "pair_l", "pair_split_s", "pair_split_m", "pair_split_l")
SAMPLES = 40
LINE = re.compile(r"^offset_signed_uv\s*=\s*(\S+)\s*$")


class SigmaError(RuntimeError):
    pass


def read_sample(log):
    values = []
    for line in log.read_text().splitlines():
        if not line.startswith("offset_signed_uv"):
            continue
        match = LINE.match(line)
        if not match:
            raise SigmaError(f"{log}: cannot read {line!r}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise SigmaError(f"{log}: cannot read {line!r}") from None
        if not math.isfinite(value):
            raise SigmaError(f"{log}: offset {value} is not a number")
        values.append(value)
    if len(values) != len(CELLS):
        raise SigmaError(f"{log}: {len(values)} offsets printed, {len(CELLS)} expected")
    return values


def sigmas(folder, samples=SAMPLES):
    folder = Path(folder)
    logs = sorted(folder.glob("tt_sample_*/run.log"), key=lambda p: int(p.parent.name.rsplit("_", 1)[1]))
    if len(logs) != samples:
        raise SigmaError(f"{folder}: {len(logs)} sample logs, {samples} expected")
    table = [read_sample(log) for log in logs]
    result = {}
    for index, cell in enumerate(CELLS):
        column = [row[index] for row in table]
        mean = sum(column) / len(column)
        result[cell] = math.sqrt(sum((v - mean) ** 2 for v in column) / (len(column) - 1))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else "build/signoff/primitives/spec/pair"
    try:
        result = sigmas(folder)
    except (SigmaError, OSError) as error:
        print(f"pair_sigma: {error}", file=sys.stderr)
        return 1
    for cell, sigma in result.items():
        print(f"{cell}.offset_sigma_uv = {sigma:.4g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
