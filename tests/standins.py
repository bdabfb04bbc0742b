import dataclasses
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rf_vga"
POSTS = ROOT / "benches" / "rf_vga"

# the post scripts import runlog from their own folder, as they do when signoff runs them
sys.path.insert(0, str(POSTS))


@dataclasses.dataclass
class Run:
    summary: str
    values: dict
    log: str

    @property
    def failed(self):
        return not re.match(r"\w+=", self.summary)


def printed(text):
    """{name: value} of the lines 'name = value'; a name printed twice fails."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        assert name not in found, f"{name} is printed twice"
        found[name] = float(value)
    return found


def simulate(folder, case, benches, corners):
    """Run benches of benches/rf_vga through signoff on the stand-in tests/cases/rf_vga/CASE.spice.

    Returns {(bench, corner): Run}, with the figures of the deck and its post script.
    """
    if shutil.which("signoff") is None:
        pytest.fail("the bench tests need signoff on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("the bench tests need PDK_ROOT")
    out = Path(folder) / "signoff"
    command = ["signoff", "sim", str(CASES / "cases.toml"), "-D", f"case={case}", *benches,
               "--corner", ",".join(corners), "-j", "2", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    runs = {}
    for bench in benches:
        for corner in corners:
            line = re.search(rf"(?m)^{bench} {corner}: (.*)$", done.stdout)
            assert line, done.stdout + done.stderr
            place = out / "spec" / bench / corner
            logs = [place / name for name in ("run.log", "post.log") if (place / name).is_file()]
            text = "".join(path.read_text() for path in logs)
            runs[bench, corner] = Run(line[1], printed(text), text)
    return runs
