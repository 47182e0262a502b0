"""Planted for tests/test_suite_asserts.py (not collected: no test_ prefix).

One test computes and asserts nothing: the suite check must flag it. The
other asserts through a helper that calls a helper that asserts: the check
must pass it.
"""


def _equal(a, b):
    assert a == b, (a, b)


def _sum_is(values, total):
    _equal(sum(values), total)


def test_computes_and_asserts_nothing():
    values = [1, 2, 3]
    sum(values)


def test_asserts_through_a_helper():
    _sum_is([1, 2, 3], 6)
