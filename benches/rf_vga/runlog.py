"""Reading a run folder of an rf_vga bench, for the post scripts beside this file."""

import math
import os
import re
import sys
from pathlib import Path


class RunError(Exception):
    pass


def folder(arguments):
    """The run folder: the one argument, or else SIGNOFF_DIR."""
    if len(arguments) > 1:
        raise RunError(f"takes at most one argument, the run folder, and was given {len(arguments)}")
    if arguments:
        return Path(arguments[0])
    if not os.environ.get("SIGNOFF_DIR"):
        raise RunError("give the run folder, or set SIGNOFF_DIR")
    return Path(os.environ["SIGNOFF_DIR"])


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{what} is {text}")
    return value


def figures(log, names):
    """{name: value} of the lines 'name = value' of a log, each name printed exactly once."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^{re.escape(name)} = (.*?)\s*$", log)
        if len(lines) != 1:
            raise RunError(f"{name} is printed {len(lines)} times in the log, and once is needed")
        found[name] = number(lines[0], name)
    return found


def main(compute):
    """Print the figures that compute(folder) returns, or the reason it can't, and exit 1."""
    try:
        values = compute(folder(sys.argv[1:]))
    except RunError as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
