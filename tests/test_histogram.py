"""Histogram bins and labels"""

import pytest

from onpole import histogram

EDGES = (-5.0, -1.0, 1.0, 5.0)


@pytest.mark.parametrize("value, bin_number", [
    (-5.01, 0), (-5.0, 1), (-1.01, 1), (-1.0, 2), (0.99, 2), (1.0, 3), (4.99, 3), (5.0, 4), (300.0, 4),
])
def test_value_falls_in_low_inclusive_bin(value, bin_number):
    found = histogram.counts([value], EDGES)
    print(f"{value} % in bin {found.index(1)} ({histogram.labels(EDGES)[found.index(1)]})")
    assert found == [int(n == bin_number) for n in range(len(EDGES) + 1)]


def test_counts_add_up_in_either_order():
    values = [-7.0, 0.5, 0.2, 6.0, -2.0]
    forward, backward = histogram.counts(values, EDGES), histogram.counts(values[::-1], EDGES)
    print(f"counts {forward}")
    assert forward == backward == [1, 1, 2, 0, 1]


def test_labels_name_every_bin():
    names = histogram.labels(EDGES)
    print(names)
    assert names == ["below -5", "-5 to -1", "-1 to 1", "1 to 5", "5 and above"]


def test_no_values_count_nothing():
    assert histogram.counts([], EDGES) == [0] * 5
    print("no values: empty bins")
