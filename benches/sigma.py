"""Sigma of one signed figure for each cell of a bench, over signoff's mismatch samples.

signoff computes a statistic only from one value a sample, while the pair and
mirror testbenches print one value for each of their cells, so their sigma rows
are worked out here from the run logs of the samples. Each value is taken for
the cell named by the 'figures of CELL' line that the testbench echoes ahead of
it.

    python3 benches/sigma.py FOLDER FIGURE CELL...
"""

import math
import re
import sys
from pathlib import Path

SAMPLES = 40

# every testbench echoes this line ahead of a cell's figures
CELL_LINE = re.compile(r"^figures of (\S+)\s*$")


class SigmaError(RuntimeError):
    pass


def read_sample(log, figure, cells):
    """The figure's value for each of the cells, in the order given, each from the lines under its name."""
    line_format = re.compile(rf"^{re.escape(figure)}\s*=\s*(\S+)\s*$")
    printed = []
    cell = None
    for line in log.read_text().splitlines():
        named = CELL_LINE.match(line)
        if named:
            cell = named.group(1)
            continue
        if not line.startswith(figure):
            continue
        match = line_format.match(line)
        if not match:
            raise SigmaError(f"{log}: cannot read {line!r}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise SigmaError(f"{log}: cannot read {line!r}") from None
        if not math.isfinite(value):
            raise SigmaError(f"{log}: {figure} {value} is not a number")
        printed.append((cell, value))
    if len(printed) != len(cells):
        raise SigmaError(f"{log}: {figure} printed {len(printed)} times, {len(cells)} expected")

    found = {}
    for cell, value in printed:
        if cell is None:
            raise SigmaError(f"{log}: {figure} is printed before any 'figures of CELL' line")
        if cell not in cells:
            raise SigmaError(f"{log}: {figure} is printed for {cell}, which is not one of {', '.join(cells)}")
        if cell in found:
            raise SigmaError(f"{log}: {figure} is printed twice for {cell}")
        found[cell] = value
    return [found[name] for name in cells]


def sigmas(folder, figure, cells, samples=SAMPLES):
    if not cells:
        raise SigmaError("no cells given")
    folder = Path(folder)
    logs = sorted(folder.glob("tt_sample_*/run.log"), key=lambda p: int(p.parent.name.rsplit("_", 1)[1]))
    if len(logs) != samples:
        raise SigmaError(f"{folder}: {len(logs)} sample logs, {samples} expected")
    table = [read_sample(log, figure, cells) for log in logs]
    result = {}
    for index, cell in enumerate(cells):
        column = [row[index] for row in table]
        mean = sum(column) / len(column)
        result[cell] = math.sqrt(sum((v - mean) ** 2 for v in column) / (len(column) - 1))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print("usage: sigma.py FOLDER FIGURE CELL...", file=sys.stderr)
        return 2
    folder, figure, cells = argv[0], argv[1], argv[2:]
    try:
        result = sigmas(folder, figure, cells)
    except (SigmaError, OSError) as error:
        print(f"sigma: {error}", file=sys.stderr)
        return 1
    for cell, sigma in result.items():
        print(f"{cell}.{figure}.sigma = {sigma:.4g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
