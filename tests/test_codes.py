import math

import pytest

from meas.codes import pick_code
from meas.waves import MeasureError


def tank(code, c_fixed=1.0, c_unit=0.004):
    return 1575.42e6 * math.sqrt((c_fixed + 100 * c_unit) / (c_fixed + code * c_unit))


def test_code_of_an_ideal_bank():
    assert pick_code(64, tank(64), 192, tank(192)) == 100


def test_codes_in_either_order():
    assert pick_code(192, tank(192), 64, tank(64)) == 100


def test_clamped_at_the_ends():
    assert pick_code(64, tank(64), 192, tank(192), target=tank(300)) == 255
    assert pick_code(64, tank(64), 192, tank(192), target=tank(-50)) == 0


def test_rising_frequency_is_refused():
    with pytest.raises(MeasureError):
        pick_code(64, tank(192), 192, tank(64))


def test_same_code_is_refused():
    with pytest.raises(MeasureError):
        pick_code(64, tank(64), 64, tank(64))
