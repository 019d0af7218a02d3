import numpy as np
import pytest

from dapwing import sparams
from dapwing.errors import MeasurementError


def _network(run_deck, deck):
    folder = run_deck(deck)
    return sparams.two_port(folder / "sparam_p1.raw", folder / "sparam_p2.raw")


def test_lpad(run_deck):
    network = _network(run_deck, "lpad_sparam.cir")
    s = network.s
    assert np.allclose(s[:, 0, 0], 3 / 7, atol=1e-6)
    assert np.allclose(s[:, 1, 1], -1 / 7, atol=1e-6)
    assert np.allclose(s[:, 1, 0], 2 / 7, atol=1e-6)
    assert np.allclose(s[:, 0, 1], 2 / 7, atol=1e-6)
    assert np.allclose(sparams.delta(network), -1 / 7, atol=1e-6)
    assert np.allclose(sparams.rollet_k(network), 5.0, rtol=1e-5)
    assert np.allclose(sparams.rollet_k(network), network.stability, rtol=1e-9)

    assert sparams.s21_db_at(network, 2.44e9) == pytest.approx(20 * np.log10(2 / 7), abs=1e-4)
    assert sparams.s_db_max(network, 0, 0, 2.40e9, 2.48e9) == pytest.approx(20 * np.log10(3 / 7), abs=1e-4)
    assert sparams.k_min(network, 2.40e9, 2.48e9) == pytest.approx(5.0, rel=1e-5)
    assert sparams.delta_max(network, 2.40e9, 2.48e9) == pytest.approx(1 / 7, rel=1e-5)


def test_lpad_ports_swapped(run_deck):
    network = _network(run_deck, "lpad_flipped_sparam.cir")
    assert np.allclose(network.s[:, 0, 0], -1 / 7, atol=1e-6)
    assert np.allclose(network.s[:, 1, 1], 3 / 7, atol=1e-6)
    assert np.allclose(sparams.delta(network), -1 / 7, atol=1e-6)


def test_missing_points_fail(run_deck):
    network = _network(run_deck, "lpad_sparam.cir")
    with pytest.raises(MeasurementError, match="within 1 Hz"):
        sparams.s21_db_at(network, 2.44e9 + 2.0)
    with pytest.raises(MeasurementError, match="no sweep point"):
        sparams.s_db_max(network, 0, 0, 2.0e9, 2.3e9)
