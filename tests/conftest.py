import os
import shutil

import pytest

from alnrfcells import devices
from decks import NETLIST


@pytest.fixture(scope="session")
def kit():
    # fail instead of skipping, because a machine without the PDK or Magic must not pass
    name = os.environ.get("PDK") or devices.DEFAULT_KIT
    try:
        devices.kit_paths(name)
    except devices.DeviceError as error:
        pytest.fail(f"the layout tests need the PDK: {error}")
    if shutil.which("magic") is None:
        pytest.fail("the layout tests need magic on PATH")
    return name


@pytest.fixture
def magic_forbidden(monkeypatch):
    def refuse(command, *args, **kwargs):
        raise AssertionError(f"Magic was started: {command}")

    monkeypatch.setattr(devices.subprocess, "run", refuse)


@pytest.fixture(scope="session")
def netlist():
    """The schematic netlist of every sized cell, as text."""
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make netlists"
    return NETLIST.read_text()
