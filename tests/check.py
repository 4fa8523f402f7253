#!/usr/bin/env python3
# Test harness of the project's Python tests
#
# A test file marks its tests with @test, asserts with close() and fails(), and ends with
# sys.exit(run()). run() calls every marked test once, in the order marked.

TESTS = []


def test(fn):
    TESTS.append(fn)
    return fn


def close(got, want, tol, what):
    if not abs(got - want) <= tol:
        raise AssertionError(f"{what} is {got!r}, expected {want!r} within {tol:g}")


def fails(fn, *args, kind=Exception):
    try:
        fn(*args)
    except kind:
        return
    raise AssertionError(f"{fn.__name__} did not fail")


def run():
    """Run every marked test; print each result and the totals; return the failure count."""
    failed = 0
    for fn in TESTS:
        try:
            fn()
        except Exception as e:
            failed += 1
            print(f"FAIL {fn.__name__}: {type(e).__name__}: {e}", flush=True)
        else:
            print(f"ok   {fn.__name__}", flush=True)
    print(f"{len(TESTS) - failed} passed, {failed} failed")
    return failed
