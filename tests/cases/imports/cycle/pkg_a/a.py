# Test case: a module of pkg_a that imports pkg_b, which imports pkg_a back
from pkg_b.b import second


def first():
    return second()
