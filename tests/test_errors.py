# -----------------------------------------------------------------------------
# test_errors.py  Wake and step errors
# -----------------------------------------------------------------------------
import pytest

from measure.errors import step_error, wake_error


# ---------------------------------------------------------------- wake
@pytest.mark.parametrize("codes", [[100, 120, 131, 125, 90], [100, 125, 119, 120, 90]])
def test_wake_error_compares_samples_two_and_four(codes):
    assert wake_error(codes) == 5


def test_wake_error_ignores_samples_one_and_three():
    assert wake_error([0, 128, 255, 128]) == 0


def test_wake_error_needs_four_samples():
    with pytest.raises(ValueError):
        wake_error([128, 128, 128])


# ---------------------------------------------------------------- steps
@pytest.mark.parametrize(
    "codes, ideal, worst, index",
    [
        ([12, 60, 200], [10, 65, 200], 5, 1),
        ([60, 12, 200], [65, 10, 200], 5, 0),
        ([15, 58, 200], [10, 60, 200], 5, 0),
        ([58, 15, 200], [60, 10, 200], 5, 1),
    ],
)
def test_step_error_picks_largest_magnitude(codes, ideal, worst, index):
    assert step_error(codes, ideal) == (worst, index)


def test_step_error_refuses_unequal_lengths():
    with pytest.raises(ValueError):
        step_error([1, 2, 3], [1, 2])
