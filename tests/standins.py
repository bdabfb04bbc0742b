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


# nets that the bias guard reads after every operating point, in the decks' order
GUARDED = ["xdut.vb1", "ibias", "out1p", "out1n", "out2p", "out2n", "out3p", "out3n", "out4p", "out4n", "outp", "outn"]
OUTPUTS = GUARDED[2:]


def interface_kept(deck):
    """Check a deck's fixed interface and bias guard, and return how many operating points it guards, one after each
    op and at the start of each transient."""
    assert not deck.startswith(("*", ".")), "the deck has no title line"
    nodeset = " ".join(f"v({net})=1" for net in OUTPUTS)
    for line in ["xdut rfin outp outn out1p out1n out2p out2n out3p out3n out4p out4n enclk gain2 gain1 gain0 ibias "
                 "vdd 0 rf_vga", "ibias vdd ibias 10u", ".nodeset v(xdut.vb1)=1 v(xdut.gate)=1", f"+ {nodeset}",
                 ".csparam vdd_level={vdd}", ".csparam guard_margin=1u", "vsupply vdd 0 {vdd}",
                 "cloadp outp 0 50f", "cloadn outn 0 50f"]:
        assert f"\n{line}\n" in deck, line
    assert re.search(r"(?m)^rsource source rfin 50( noisy=0)?$", deck), "rsource"

    analyses = re.findall(r"(?m)^ *(?:tran|op)\b", deck)
    guards = re.findall(rf"(?m)^( *)(op|tran .*)\n\1foreach net {re.escape(' '.join(GUARDED))}\n"
                        rf"\1  let voltage = v\(\$net\)(\[0\])?\n"
                        rf"\1  if voltage < -guard_margin or voltage > vdd_level \+ guard_margin\n"
                        rf"\1    echo \"bias guard: \$net at \$&voltage V, outside 0 to \$&vdd_level V ([^\"]+)\"\n"
                        rf"\1    quit 1\n\1  end\n\1end$", deck)
    assert len(guards) == len(analyses), "an operating point goes unchecked"
    for _, analysis, start, _ in guards:
        assert bool(start) == analysis.startswith("tran"), f"the guard after {analysis} reads the wrong point"
    places = [place for *_, place in guards]
    assert len(set(places)) == len(places), f"two guards name the same place: {places}"

    saved = re.findall(r"(?m)^\.save (.*)$", deck)
    if saved:
        assert len(saved) == 1 and set(GUARDED) <= set(saved[0].split()), "a guarded net is not saved"
    return len(guards)
