import pytest

from tools import iq_spread

CASES = "tests/cases"


def test_spread_of_two_samples():
    result = iq_spread.spread(f"{CASES}/iq_spread_good/ss_cold/spec/values.csv", 2)
    mean, sigma, least, greatest = result["iq_channel"]
    assert mean == pytest.approx(205.0)
    assert sigma == pytest.approx(7.0711, rel=1e-4)
    assert (least, greatest) == (200.0, 210.0)


def test_inside_window_passes(capsys):
    assert iq_spread.main(f"{CASES}/iq_spread_good", 2) == 0
    assert "iq_spread_inside = 1" in capsys.readouterr().out


def test_missing_sample_fails():
    with pytest.raises(SystemExit):
        iq_spread.spread(f"{CASES}/iq_spread_short/ss_cold/spec/values.csv", 2)


def test_missing_corner_fails():
    with pytest.raises(SystemExit, match="ff_hot"):
        iq_spread.main(f"{CASES}/iq_spread_one_corner", 2)
