"""Test harness for the Python tests."""

import os
import re
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)


class Harness:
    """Count cases as the Tcl harness does, with the same list of misses."""

    def __init__(self):
        self.passed = self.failed = self.missed = 0
        self.misses = {}
        path = os.path.join(ROOT, "tests", "misses.txt")
        if os.path.isfile(path):
            with open(path) as channel:
                for line in channel:
                    line = line.strip()
                    if line and not line.startswith("#"):
                        name, _, reason = line.partition(" ")
                        self.misses[name] = reason.strip()

    def case(self, name, body):
        try:
            body()
        except Exception as problem:
            if name in self.misses:
                self.missed += 1
                print(f"miss {name}: {problem} (listed: {self.misses[name]})")
            else:
                self.failed += 1
                print(f"FAIL {name}: {type(problem).__name__}: {problem}")
        else:
            if name in self.misses:
                self.failed += 1
                print(f"FAIL {name}: passes but is listed as a miss; remove it from tests/misses.txt")
            else:
                self.passed += 1
                print(f"pass {name}")
        sys.stdout.flush()

    def finish(self):
        if self.missed:
            print(f"{self.missed} listed misses")
        print(f"{self.passed} passed, {self.failed} failed")
        return 1 if self.failed else 0


def near(what, got, expected, tolerance):
    """Fail unless got lies within a relative tolerance of expected."""
    if expected == 0 or abs(got / expected - 1) > tolerance:
        raise AssertionError(f"{what} is {got:.6g}, expected {expected:.6g} within {tolerance:g}")


def within_band(what, value, reference, band):
    """Fail unless a value lies within a band of ratios to its reference."""
    ratio = value / reference
    if not band[0] <= ratio <= band[1]:
        raise AssertionError(f"{what} {value:.4g} is {ratio:.3f} times {reference:.4g}, outside {band[0]} to {band[1]}")
    return ratio


def equal(what, got, expected):
    if got != expected:
        raise AssertionError(f"{what}: got {got!r}, expected {expected!r}")


def raises(body, kind, pattern):
    """Fail unless body raises kind with a message that matches pattern."""
    try:
        body()
    except kind as problem:
        if not re.search(pattern, str(problem)):
            raise AssertionError(f"error '{problem}' does not match '{pattern}'")
        return str(problem)
    raise AssertionError(f"no {kind.__name__} raised")


def scratch(name):
    """Make an empty scratch folder under build/tests."""
    folder = os.path.join(ROOT, "build", "tests", name)
    os.makedirs(folder, exist_ok=True)
    for entry in os.listdir(folder):
        os.remove(os.path.join(folder, entry))
    return folder
