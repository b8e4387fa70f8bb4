import pytest

from mirscap.numbers import worse_end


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
