import os
import shutil

import klayout.db as db
import pytest

from alnrfcells import devices
from alnrfcells.devices import DeviceError

DEVICE = "nfet_01v8_lvt"
LIMITS = {"w": 0.42, "l": 0.15, "nf": 1}


def gates(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(66, 20)))
    diff = db.Region(top.begin_shapes_rec(layout.layer(65, 20)))
    return top.name, [polygon.bbox() for polygon in (poly & diff).merged().each()]


@pytest.mark.parametrize(
    "change, message",
    [
        ({"w": 0.415}, "w = 0.415"),
        ({"l": 0.145}, "l = 0.145"),
        ({"nf": 0}, "nf = 0"),
        ({"nf": 1.5}, "nf = 1.5"),
    ],
)
def test_illegal_parameter_is_refused(kit, tmp_path, magic_forbidden, change, message):
    with pytest.raises(DeviceError, match=message):
        devices.generate(DEVICE, tmp_path, kit, **{**LIMITS, **change})
    assert not list(tmp_path.rglob("*.gds"))


def test_parameters_at_the_limits_are_drawn(kit, tmp_path):
    gds = devices.generate(DEVICE, tmp_path, kit, **LIMITS)

    assert gds == tmp_path / f"{devices.cell_name(DEVICE, LIMITS)}.gds"
    name, channels = gates(gds)
    assert name == gds.stem
    assert [(box.width(), box.height()) for box in channels] == [(150, 420)]


def test_device_folder_may_contain_a_space(kit, tmp_path):
    gds = devices.generate(DEVICE, tmp_path / "device cells", kit, **LIMITS)
    assert gds.is_file()


def test_generator_error_leaves_no_gds(kit, tmp_path):
    # the check in Python passes topc through, and the kit's Tcl rejects it as a boolean
    with pytest.raises(DeviceError, match="wrote no GDS") as error:
        devices.generate(DEVICE, tmp_path, kit, **LIMITS, topc="maybe")

    assert "maybe" in str(error.value)
    assert not list(tmp_path.rglob("*.gds"))


def test_missing_magic_is_an_error(kit, tmp_path, monkeypatch, magic_forbidden):
    path = [folder for folder in os.environ["PATH"].split(os.pathsep) if not shutil.which("magic", path=folder)]
    monkeypatch.setenv("PATH", os.pathsep.join(path))
    assert shutil.which("magic") is None

    with pytest.raises(DeviceError, match="magic is not on PATH"):
        devices.generate(DEVICE, tmp_path, kit, **LIMITS)
    assert not list(tmp_path.rglob("*.gds"))


def test_missing_pdk_root_is_an_error(kit, tmp_path, monkeypatch, magic_forbidden):
    monkeypatch.delenv("PDK_ROOT")

    with pytest.raises(DeviceError, match="PDK_ROOT is not set"):
        devices.generate(DEVICE, tmp_path, kit, **LIMITS)
    assert not list(tmp_path.rglob("*.gds"))


def test_kit_not_installed_is_an_error(tmp_path, magic_forbidden):
    with pytest.raises(DeviceError, match="'nokit' is not installed"):
        devices.kit_paths("nokit")
    with pytest.raises(DeviceError, match="'nokit' is not installed"):
        devices.generate(DEVICE, tmp_path, "nokit", **LIMITS)
    assert not list(tmp_path.rglob("*.gds"))


@pytest.mark.parametrize(
    "device, params, message",
    [
        ("res_generic_po", {"w": 0.325, "l": 1.65}, "w = 0.325 um is under"),
        ("res_generic_po", {"w": 0.33, "l": 1.645}, "l = 1.645 um is under"),
        ("res_xhigh_po_0p35", {"l": 0.495}, "l = 0.495 um is under"),
        ("res_high_po_2p85", {"l": 0.495}, "l = 0.495 um is under"),
        ("res_high_po_2p85", {"l": 0.5, "w": 2.85}, "w is not taken"),
        ("res_generic_po", {"l": 1.65}, "w is required"),
    ],
)
def test_resistor_past_a_bound_is_refused(kit, magic_forbidden, device, params, message):
    with pytest.raises(DeviceError, match=message):
        devices.check_resistor(device, params, kit)


@pytest.mark.parametrize(
    "device, params",
    [
        ("res_generic_po", {"w": 0.33, "l": 1.65}),
        ("res_xhigh_po_0p35", {"l": 0.5}),
        ("res_high_po_2p85", {"l": 0.5}),
    ],
)
def test_resistor_at_a_bound_passes(kit, magic_forbidden, device, params):
    devices.check_resistor(device, params, kit)


@pytest.mark.parametrize(
    "params, message",
    [
        ({"w": 1.995, "l": 2.0}, "w = 1.995 um is under"),
        ({"w": 2.0, "l": 1.995}, "l = 1.995 um is under"),
        ({"w": 30.005, "l": 30.0}, "w = 30.005 um is over"),
        ({"w": 30.0, "l": 30.005}, "l = 30.005 um is over"),
    ],
)
def test_capacitor_past_a_bound_is_refused(kit, magic_forbidden, params, message):
    with pytest.raises(DeviceError, match=message):
        devices.check_capacitor("cap_mim_m3_1", params, kit)


@pytest.mark.parametrize("params", [{"w": 2.0, "l": 2.0}, {"w": 30.0, "l": 30.0}, {"w": 2.0, "l": 30.0}])
def test_capacitor_at_a_bound_passes(kit, magic_forbidden, params):
    devices.check_capacitor("cap_mim_m3_1", params, kit)
