import re
import subprocess

import pytest
from standins import CASES, ROOT, printed

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot"]
NETLIST = ROOT / "build" / "xschem" / "rf_vga.spice"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make netlists"
    out = tmp_path_factory.mktemp("startup") / "signoff"
    done = subprocess.run(["signoff", "sim", str(CASES / "startup.toml"), "startup", "--corner", ",".join(CORNERS),
                           "--samples", "0", "-j", "2", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    found = {}
    for corner in CORNERS:
        assert re.search(rf"(?m)^startup {corner}: \w+=", done.stdout), done.stdout + done.stderr
        found[corner] = printed((out / "spec" / "startup" / corner / "run.log").read_text())
    return found


@pytest.mark.parametrize("corner", CORNERS)
def test_bias_lands_on_its_root_without_a_nodeset(runs, corner):
    # the replica's load once had a series joint that gave VB1 a root near 10.8 V at sf_cold and fs_cold
    values = runs[corner]
    for state in ("low", "high"):
        assert 0.85 < values[f"vb1_{state}_v"] < 1.05, values
        assert values[f"outputs_{state}_max_v"] <= 1.2 + 1e-6, values
    assert 0.4 < values["ibias_low_v"] < 0.8, values
    assert 10 < values["idd_low_ua"] < 25, values
    assert 250 < values["idd_high_ua"] < 300, values
