import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VENV = ROOT / "build" / "venv"
BASE = "/opt/base/bin/python3"
STEPS = ["layouts", "lef", "rings", "build/gmid/table.csv", "noise-bound", "signoff", "sizes", "sizing-check",
         "sizing-mismatch", "pytest", "doc"]


def dry_run(*targets, **variables):
    command = ["make", "-C", str(ROOT), "-n", "-B", *targets, *(f"{key}={value}" for key, value in variables.items())]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_pytest_runs_in_the_build_environment():
    assert Path(sys.prefix).resolve().is_relative_to(VENV.resolve()), sys.prefix
    assert sys.prefix != sys.base_prefix


# only the recipe that makes the environment may run the base interpreter, here /opt/base/bin/python3
def test_every_python_step_uses_the_build_environment():
    commands = dry_run(*STEPS, RUN="a named run", PYTHON=BASE)
    steps = [line for line in commands.splitlines() if BASE not in line and re.search(r"\bpython3?(\s|$)", line)]
    assert len(steps) >= len(STEPS)
    for line in steps:
        words = [word.removeprefix("$(") for word in line.split() if re.fullmatch(r"\S*python3?", word)]
        assert words and all(word == "build/venv/bin/python3" for word in words), line


def test_base_interpreter_is_chosen_by_python(tmp_path):
    commands = dry_run("build/venv/installed", PYTHON=BASE)
    assert f"{BASE} -m venv --system-site-packages build/venv" in commands
    assert "build/venv/bin/python3 -m pip install -q -e '.[test]'" in commands


def test_missing_venv_module_names_the_package(tmp_path):
    # an interpreter that cannot import venv, as Debian's python3 without python3-venv
    fake = tmp_path / "python3"
    fake.write_text("#!/bin/sh\necho \"ModuleNotFoundError: No module named 'ensurepip'\" >&2\nexit 1\n")
    fake.chmod(0o755)
    before = sorted(path.name for path in VENV.iterdir())
    done = subprocess.run(["make", "-C", str(ROOT), "-B", "build/venv/installed", f"PYTHON={fake}"],
                          capture_output=True, text=True, timeout=120, env=os.environ | {"MAKEFLAGS": ""})
    assert done.returncode != 0
    assert "python3-venv" in done.stderr
    assert sorted(path.name for path in VENV.iterdir()) == before
