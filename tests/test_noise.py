import pytest

from dapwing.noise import noise_figure


def test_matched_attenuator_nf_is_its_loss(run_deck):
    result = noise_figure(run_deck("attenuator_noise.cir") / "noise.raw")
    assert result.nf_db == pytest.approx(10.0, abs=0.01)
    assert sum(result.blocks.values()) == pytest.approx(result.factor - 1.0, rel=1e-9)
    assert result.blocks["xin"] < result.blocks["xout"]


def test_lpad_nf_is_available_gain_loss(run_deck):
    result = noise_figure(run_deck("lpad_noise.cir") / "noise.raw")
    assert result.nf_db == pytest.approx(10.79, abs=0.01)
    assert result.factor == pytest.approx(12.0, rel=1e-4)

    # series 100 ohm adds 100/50, shunt 50 ohm (not in a block) adds 37.5^2/50/3.125
    assert result.blocks == pytest.approx({"xseries": 2.0, "other": 9.0}, rel=1e-4)


def test_other_source_resistance(run_deck):
    result = noise_figure(run_deck("lpad_noise.cir") / "noise.raw", rs=100.0)
    assert result.factor == pytest.approx(6.5, rel=1e-4)
