import math

import pytest

from kelvane.corners import worst


def test_minimum_limit_takes_the_lowest():
    assert worst({"tt": 10.5, "ss_hot": 8.2, "ff_cold": 12.0}, "min") == ("ss_hot", 8.2)
    assert worst({"ff_cold": 12.0, "tt": 10.5, "ss_hot": 8.2}, "min") == ("ss_hot", 8.2)


def test_maximum_limit_takes_the_highest():
    assert worst({"tt": 2.9, "ss_hot": 3.6, "ss_cold": 2.5}, "max") == ("ss_hot", 3.6)
    assert worst({"ss_cold": 2.5, "ss_hot": 3.6, "tt": 2.9}, "max") == ("ss_hot", 3.6)


def test_negative_figures():
    assert worst({"tt": -9.0, "ss_cold": -7.5}, "max") == ("ss_cold", -7.5)
    assert worst({"tt": -9.0, "ss_cold": -7.5}, "min") == ("tt", -9.0)


def test_empty_nan_and_bad_sense_fail():
    with pytest.raises(ValueError, match="no corner"):
        worst({}, "min")
    with pytest.raises(ValueError, match="NaN"):
        worst({"tt": 1.0, "ss_hot": math.nan}, "max")
    with pytest.raises(ValueError, match="sense"):
        worst({"tt": 1.0}, "lowest")
