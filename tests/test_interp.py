"""NLDM look-up: exact on bilinear data, extrapolates linearly."""
import numpy as np
import pytest

from benchwire.verify.interp import table_lookup


def test_bilinear_function_is_reproduced_everywhere():
    i1 = np.array([1.0, 2.0, 4.0, 8.0])
    i2 = np.array([0.5, 1.0, 3.0])
    f = lambda a, b: 2 + 3 * a - b + 0.5 * a * b  # noqa: E731
    v = f(i1[:, None], i2[None, :])
    rng = np.random.default_rng(0)
    for a, b in rng.uniform([0, 0], [10, 4], size=(50, 2)):
        assert table_lookup(i1, i2, v, a, b) == pytest.approx(f(a, b))


def test_grid_points_are_returned_exactly():
    i1, i2 = np.array([1.0, 3.0]), np.array([2.0, 5.0])
    v = np.array([[1.0, 2.0], [3.0, 7.0]])
    assert table_lookup(i1, i2, v, 3.0, 5.0) == 7.0


def test_shape_mismatch_raises():
    with pytest.raises(ValueError, match="shape"):
        table_lookup([1, 2], [1, 2, 3], np.zeros((2, 2)), 1, 1)
