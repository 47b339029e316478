import math

import pytest

from aqc24 import trim


def test_best_code_is_the_least_s31():
    found = {code: -20.0 - abs(code - 5) * -3.0 for code in trim.CODES}
    assert trim.best_code(found) == 5


def test_best_code_ignores_order_and_breaks_ties_low():
    found = {3: -30.0, 6: -30.0, **{code: -20.0 for code in (0, 1, 2, 4, 5, 7)}}
    reordered = dict(reversed(list(found.items())))
    assert trim.best_code(found) == trim.best_code(reordered) == 3


def test_missing_code_fails():
    with pytest.raises(ValueError, match="codes"):
        trim.best_code({code: -25.0 for code in range(7)})


def test_repeat_within_a_hundredth_of_a_db():
    trim.check_repeat(-31.204, -31.210)
    with pytest.raises(ValueError):
        trim.check_repeat(-31.20, -31.23)
    with pytest.raises(ValueError):
        trim.check_repeat(-31.20, float("nan"))


def test_worst_is_the_same_in_either_order():
    assert trim.worst([-26.0, -31.5]) == trim.worst([-31.5, -26.0]) == -26.0
    assert trim.worst([3.4, 5.1], highest=False) == trim.worst([5.1, 3.4], highest=False) == 3.4
    with pytest.raises(ValueError):
        trim.worst([])


def test_bits_put_trim2_as_msb():
    assert trim.bits(4) == [0, 0, 1]
    assert trim.bits(3) == [1, 1, 0]


def test_neighbour_is_the_lower_side_whatever_the_order():
    assert trim.neighbour({2: -20.0, 3: -40.0, 4: -25.0}, 3) == 4
    assert trim.neighbour({2: -25.0, 3: -40.0, 4: -20.0}, 3) == 2
    assert trim.neighbour({0: -30.0, 1: -20.0}, 0) == 1
    assert trim.neighbour({6: -20.0, 7: -30.0}, 7) == 6


def test_neighbour_needs_the_codes_beside():
    with pytest.raises(ValueError):
        trim.neighbour({3: -40.0}, 3)
    with pytest.raises(ValueError):
        trim.neighbour({3: -40.0, 4: -20.0}, 8)


def test_half_step_of_a_known_pair():
    # 0.1 and -0.1: a step of 0.2, half of it 0.1, -20 dB
    assert trim.half_step_db(0.1, -0.1) == pytest.approx(-20.0)
    assert trim.half_step_db(0.01j, 0.05j) == pytest.approx(20 * math.log10(0.02))
    with pytest.raises(ValueError):
        trim.half_step_db(0.1, 0.1)
