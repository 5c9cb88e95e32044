import cmath
import math

import pytest

from notaryfeed import figures


def test_dbm_of_known_sines():
    assert figures.dbm(0.316228, 50) == pytest.approx(0.0, abs=1e-3)
    assert figures.dbm(0.2, 100) == pytest.approx(-6.99, abs=0.01)
    assert figures.dbm(0.4, 100) - figures.dbm(0.2, 100) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("first,second,expected", [(10, -10, 20), (-10, 10, -20), (170, -170, -20), (-170, 170, 20), (0, 180, 180)])
def test_phase_difference_is_signed_and_wrapped(first, second, expected):
    a = cmath.rect(1.0, math.radians(first))
    b = cmath.rect(2.0, math.radians(second))
    assert figures.phase_difference(a, b) == pytest.approx(expected)


@pytest.mark.parametrize("order", [("i", "q"), ("q", "i")])
def test_weakest_copy_in_both_orders(order):
    values = {order[0]: -1.0, order[1]: -2.5}
    assert figures.weakest(values) == (order[1], -2.5)


def test_weakest_of_nothing_fails():
    with pytest.raises(ValueError):
        figures.weakest({})


@pytest.mark.parametrize("i_dbm,q_dbm,tap_dbm,expected", [(-1.0, -2.0, -7.0, 2.0), (-2.0, -1.0, -7.0, 2.0), (-1.0, -1.5, -8.0, 2.0), (-1.0, -1.5, -7.5, 2.5)])
def test_margin_takes_the_least_over_each_floor(i_dbm, q_dbm, tap_dbm, expected):
    copies = {"i": i_dbm, "q": q_dbm}
    clean = {"i": True, "q": True, "tap": True}
    assert figures.margin(copies, tap_dbm, 0.5, clean) == pytest.approx(expected)


def test_margin_flags_inverted_copies_and_a_dirty_output():
    copies = {"i": -1.0, "q": -1.0}
    clean = {"i": True, "q": True, "tap": True}
    assert figures.margin(copies, -7.0, 179.0, clean) == figures.INVERTED
    assert figures.margin(copies, -7.0, -120.0, clean) == figures.INVERTED
    assert figures.margin(copies, -7.0, 0.0, {"i": True, "q": True, "tap": False}) == figures.INVERTED
