import pytest

from mirscap.numbers import three_sigma_ends, worse_end


@pytest.mark.parametrize("ends, worse", [
    ((-5.0, 7.0), 7.0),
    ((7.0, -5.0), 7.0),
    ((-7.0, 5.0), -7.0),
    ((5.0, -7.0), -7.0),
    ((-3.0, -1.0), -3.0),
    ((1.0, 3.0), 3.0),
    ((-4.0, 4.0), 4.0),
])
def test_worse_end_is_the_end_of_larger_magnitude(ends, worse):
    assert worse_end(ends) == worse


def test_three_sigma_ends_by_hand():
    # mean 1, squares 4 + 0.25 + 6.25 over n - 1 = 2, sigma sqrt(5.25) = 2.2913
    low, high = three_sigma_ends([-1.0, 0.5, 3.5])
    assert low == pytest.approx(1 - 3 * 5.25 ** 0.5) and high == pytest.approx(1 + 3 * 5.25 ** 0.5)
