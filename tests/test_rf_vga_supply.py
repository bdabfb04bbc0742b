import pytest
from standins import simulate

import runlog
import supply


def write_log(folder, values):
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in zip(supply.STAGES, values)))
    return folder


# post script

@pytest.mark.parametrize("differences, largest", [
    ([9.0, 1.0, -2.0, 3.0, 4.0], 9.0),
    ([1.0, -2.0, 3.0, 4.0, 9.0], 9.0),
    ([-9.0, 1.0, 2.0, 3.0, 4.0], 9.0),
    ([1.0, 2.0, 3.0, 4.0, -9.0], 9.0),
    ([1.0, 8.5, -9.0, 3.0, 4.0], 9.0),
])
def test_largest_magnitude_is_found_with_either_sign_anywhere(differences, largest):
    assert supply.balance(differences) == largest


def test_four_stages_fail():
    with pytest.raises(runlog.RunError, match="4 differences"):
        supply.balance([1.0, 2.0, 3.0, 4.0])


def test_balance_from_a_log(tmp_path):
    assert supply.compute(write_log(tmp_path, [-2, 1, -7, 3, 5])) == {"balance_mv": 7.0}


@pytest.mark.parametrize("values, message", [
    ([-2, 1, -7, 3], "diff_out_mv is printed 0 times"),
    ([-2, 1, "-7mV", 3, 5], "not a number"),
    ([-2, 1, "inf", 3, 5], "is inf"),
])
def test_short_or_garbled_log_fails(tmp_path, values, message):
    with pytest.raises(runlog.RunError, match=message):
        supply.compute(write_log(tmp_path, values))


def test_missing_log_fails(tmp_path):
    with pytest.raises(runlog.RunError, match="cannot read"):
        supply.compute(tmp_path)


# a stand-in of known currents and output levels

def test_currents_and_balance_of_a_known_cell(tmp_path, kit):
    run = simulate(tmp_path, "supply", ["supply"], ["tt"])["supply", "tt"]
    assert not run.failed, run.summary
    # IBIAS counts in both
    assert run.values["idd_on_ua"] == pytest.approx(260, abs=1e-3)
    assert run.values["idd_off_ua"] == pytest.approx(13, abs=1e-3)
    expected = {"diff_out1_mv": -2, "diff_out2_mv": 1, "diff_out3_mv": -7, "diff_out4_mv": 3, "diff_out_mv": 5}
    for name, value in expected.items():
        assert run.values[name] == pytest.approx(value, abs=1e-6)
    assert run.values["balance_mv"] == pytest.approx(7, abs=1e-6)
