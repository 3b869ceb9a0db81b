"""Least-squares fits shared by the trim and the model's block runs."""

import pytest

from numpipetrim import linear


def test_line_through_exact_points():
    rows = [[x, 1.0] for x in (0.0, 1.0, 2.0, 3.0)]
    assert linear.least_squares(rows, [1.0 + 2.0 * x for x in (0.0, 1.0, 2.0, 3.0)]) == pytest.approx([2.0, 1.0])


def test_least_squares_splits_the_residual():
    # the best constant through 1 and 3 is 2, not either point
    assert linear.least_squares([[1.0], [1.0]], [1.0, 3.0]) == pytest.approx([2.0])


def test_columns_in_either_order():
    rows = [[1.0, x] for x in (0.0, 1.0, 2.0)]
    assert linear.least_squares(rows, [5.0 - x for x in (0.0, 1.0, 2.0)]) == pytest.approx([5.0, -1.0])


def test_points_that_do_not_span_fail():
    with pytest.raises(linear.SingularError):
        linear.least_squares([[1.0, 2.0], [2.0, 4.0]], [1.0, 2.0])
