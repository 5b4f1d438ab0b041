# Test case: the module of pkg_b that closes the cycle through a function-level import


def second():
    from pkg_a import a
    return a
