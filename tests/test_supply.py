import pytest

from dapwing.errors import MeasurementError
from dapwing.supply import delivered_currents, delivered_power

WINDOWS = [(1e-6, 4.5e-6), (6e-6, 9.5e-6)]


@pytest.mark.parametrize(
    "raw, expected",
    [("supply_low_first.raw", [1.0e-6, 3.0e-6]), ("supply_high_first.raw", [3.0e-6, 1.0e-6])],
)
def test_larger_current_in_either_order(run_deck, raw, expected):
    folder = run_deck("supply_load.cir")
    means = delivered_currents(folder / raw, WINDOWS)
    assert means == pytest.approx(expected, rel=1e-5)
    assert max(means) * 1e6 == pytest.approx(3.0, rel=1e-5)


def test_power(run_deck):
    folder = run_deck("supply_load.cir")
    assert delivered_power(folder / "supply_low_first.raw", WINDOWS[1]) == pytest.approx(1.98 * 3e-6, rel=1e-5)


def test_wrong_sign_fails(run_deck):
    folder = run_deck("supply_reversed.cir")
    with pytest.raises(MeasurementError, match="wrong sign"):
        delivered_currents(folder / "standby.raw", WINDOWS)
    with pytest.raises(MeasurementError, match="wrong sign"):
        delivered_power(folder / "standby.raw", WINDOWS[0])


@pytest.mark.parametrize("window, message", [((9e-6, 11e-6), "outside the run"), ((2e-6, 2.01e-6), "no time points")])
def test_bad_window_fails(run_deck, window, message):
    folder = run_deck("supply_load.cir")
    with pytest.raises(MeasurementError, match=message):
        delivered_currents(folder / "supply_low_first.raw", [window])
