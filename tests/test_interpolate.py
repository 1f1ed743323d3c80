import numpy as np
import pytest

from cavmin import CavminError
from cavmin.liberty.interpolate import bilinear, error, within

# uneven axes, and values that no single plane or bilinear surface fits, so that a wrong cell gives a wrong answer
INDEX_1 = [0.1, 0.4, 1.5]
INDEX_2 = [1.0, 2.0, 5.0, 13.0]
VALUES = [[3.0, 8.0, 20.0, 51.0],
          [5.0, 11.0, 29.0, 70.0],
          [9.0, 17.0, 43.0, 107.0]]


def by_hand(corner_00, corner_10, corner_01, corner_11, u, v):
    return (1 - u) * (1 - v) * corner_00 + u * (1 - v) * corner_10 + (1 - u) * v * corner_01 + u * v * corner_11


@pytest.mark.parametrize("x, y, expected", [
    (0.1, 1.0, 3.0),
    (0.4, 5.0, 29.0),
    (1.5, 13.0, 107.0),
    (0.25, 5.0, 20 + 0.5 * (29 - 20)),
    (0.4, 3.0, 11 + (29 - 11) / 3),
    (0.2, 1.5, by_hand(3, 5, 8, 11, 1 / 3, 0.5)),
    (1.225, 2.0, 11 + 0.75 * (17 - 11)),
    (0.1, 11.0, 20 + 0.75 * (51 - 20)),
    (0.95, 9.0, by_hand(29, 43, 70, 107, 0.5, 0.5)),
], ids=["corner", "inner", "far_corner", "index_1", "index_2", "both", "last_1", "last_2", "last_both"])
def test_bilinear(x, y, expected):
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("x, y, expected", [
    (2.05, 2.0, 11 + 1.5 * (17 - 11)),
    (0.4, 17.0, 29 + 1.5 * (70 - 29)),
    (2.05, 17.0, by_hand(29, 43, 70, 107, 1.5, 1.5)),
    (0.0, 1.0, 3 - (5 - 3) / 3),
    (0.1, 0.5, 3 - 0.5 * (8 - 3)),
], ids=["past_1", "past_2", "past_both", "before_1", "before_2"])
def test_bilinear_extrapolates_from_the_end_cell(x, y, expected):
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("index_1, index_2, values", [
    (INDEX_1, INDEX_2, [row[:3] for row in VALUES]),
    (INDEX_1[:2], INDEX_2, VALUES),
    ([0.1, 0.4, 0.4], INDEX_2, VALUES),
    (INDEX_1, [1.0, 5.0, 2.0, 13.0], VALUES),
    (INDEX_1, INDEX_2, [VALUES[0], VALUES[1], [9.0, np.nan, 43.0, 107.0]]),
    (INDEX_1, INDEX_2, [VALUES[0], VALUES[1], [9.0, 17.0, np.inf, 107.0]]),
    ([0.1], [1.0], [[3.0]]),
], ids=["shape", "short_index", "flat_index", "falling_index", "nan", "infinite", "single_point"])
def test_bilinear_refuses_a_bad_table(index_1, index_2, values):
    with pytest.raises(CavminError):
        bilinear(index_1, index_2, values, 0.2, 1.5)


# u = 0.2, v = 0.5 inside the one cell, and u = 1.5, v = -0.25 past it
@pytest.mark.parametrize("x, y, expected", [(0.3, 2.5, 4.2), (0.95, 0.25, 0.875)], ids=["inside", "past"])
def test_bilinear_on_the_smallest_table(x, y, expected):
    assert bilinear([0.2, 0.7], [1.0, 4.0], [[2.0, 5.0], [3.0, 11.0]], x, y) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("index_1, index_2, values", [
    ([0.2], [1.0, 4.0], [[2.0, 5.0]]),
    ([0.2, 0.7], [1.0], [[2.0], [3.0]]),
], ids=["one_by_two", "two_by_one"])
def test_bilinear_refuses_an_axis_of_one_point(index_1, index_2, values):
    with pytest.raises(CavminError, match="two points or more"):
        bilinear(index_1, index_2, values, 0.3, 2.5)


# bound of 5 % or 2 ps

@pytest.mark.parametrize("table, passes", [
    (1.0499e-9, True), (1.0501e-9, False), (0.9501e-9, True), (0.9499e-9, False),
])
def test_within_five_percent(table, passes):
    assert within(table, 1e-9, 5.0, 2.0) is passes


@pytest.mark.parametrize("table, passes", [
    (21.5e-12, True), (21.99e-12, True), (22.01e-12, False), (18.01e-12, True), (17.99e-12, False),
])
def test_within_two_picoseconds_where_that_is_more(table, passes):
    assert within(table, 20e-12, 5.0, 2.0) is passes


def test_error():
    percent, picoseconds = error(1.05e-9, 1e-9)
    assert percent == pytest.approx(5.0, rel=1e-9)
    assert picoseconds == pytest.approx(50.0, rel=1e-9)
    percent, picoseconds = error(0.9e-9, 1e-9)
    assert percent == pytest.approx(-10.0, rel=1e-9)
    assert picoseconds == pytest.approx(-100.0, rel=1e-9)


def test_error_of_a_zero_measurement():
    with pytest.raises(CavminError):
        error(1e-9, 0.0)
