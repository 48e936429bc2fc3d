#!/usr/bin/env python3
"""Known-answer tests of the pair capacitance measure"""

import contextlib
import io
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "pair_caps.py")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import pair_caps  # noqa: E402

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|inf)$")
TOLERANCE = 1e-3


def measure(name, *extra):
    output = io.StringIO()
    errors = io.StringIO()
    path = os.path.join(CASES, name)
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = pair_caps.main([path, *extra])
    figures = {}
    for line in output.getvalue().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return status, figures, output.getvalue() + errors.getvalue()


def expect(label, got, want):
    if got != want:
        raise AssertionError(f"{label}: {got} against {want}")


def expect_close(label, figures, name, want):
    if name not in figures:
        raise AssertionError(f"{label}: {name} not printed")
    if abs(figures[name] - want) > TOLERANCE:
        raise AssertionError(f"{label}: {name} = {figures[name]} against {want}")


# Known sums, in both orders of INP and INN, and differences on either side of 5%
CASES_FIGURES = [
    # label, netlist, exit status, figures
    ("known sums", "pair_caps_known.spice", 0,
     {"inp_total_ff": 33.0, "inn_total_ff": 32.8, "inp_tail_ff": 10.0, "inn_tail_ff": 10.2,
      "inp_inn_ff": 3.0, "total_difference_pct": 0.2 / 32.8 * 100, "tail_difference_pct": -2.0}),
    ("INP and INN swapped", "pair_caps_swapped.spice", 0,
     {"inp_total_ff": 32.8, "inn_total_ff": 33.0, "inp_tail_ff": 10.2, "inn_tail_ff": 10.0,
      "inp_inn_ff": 3.0, "total_difference_pct": -0.2 / 32.8 * 100, "tail_difference_pct": 2.0}),
    ("totals 4.9% apart", "pair_caps_inside.spice", 0,
     {"inp_total_ff": 31.47, "inn_total_ff": 30.0, "total_difference_pct": 4.9, "tail_difference_pct": 0.0}),
    ("totals 5.1% apart, INP larger", "pair_caps_outside.spice", 1,
     {"inp_total_ff": 31.53, "inn_total_ff": 30.0, "total_difference_pct": 5.1, "tail_difference_pct": 0.0}),
    ("totals 5.1% apart, INN larger", "pair_caps_outside_inn.spice", 1,
     {"inp_total_ff": 30.0, "inn_total_ff": 31.53, "total_difference_pct": -5.1, "tail_difference_pct": 0.0}),
    ("couplings to TAIL 5.1% apart", "pair_caps_tail_outside.spice", 1,
     {"inp_total_ff": 30.51, "inn_total_ff": 30.51, "inp_tail_ff": 10.51, "inn_tail_ff": 10.0,
      "total_difference_pct": 0.0, "tail_difference_pct": 5.1}),
]


def test_figures():
    for label, name, status, wanted in CASES_FIGURES:
        got, figures, _ = measure(name)
        expect(f"{label}: exit status", got, status)
        for key, value in wanted.items():
            expect_close(label, figures, key, value)
        print(f"    {label}: exit {got}, totals {figures['inp_total_ff']:.2f} and {figures['inn_total_ff']:.2f} fF, "
              f"{figures['total_difference_pct']:+.2f}% and {figures['tail_difference_pct']:+.2f}% to TAIL")


# Missing and garbled input
def test_bad_input():
    cases = [
        ("missing netlist", "no_such_netlist.spice", []),
        ("no capacitor on TAIL", "pair_caps_no_tail.spice", []),
        ("no capacitor on INN", "pair_caps_no_inn.spice", []),
        ("net named on the command line missing", "pair_caps_known.spice", ["--tail", "xin_d1"]),
        ("value that is no number", "pair_caps_garbled.spice", []),
        ("capacitor line with no value", "pair_caps_short_line.spice", []),
    ]
    for label, name, extra in cases:
        got, figures, text = measure(name, *extra)
        expect(f"{label}: exit status", got, 2)
        if figures:
            raise AssertionError(f"{label}: figures printed for a bad input")
        print(f"    {label}: exit 2, {text.strip().splitlines()[-1]}")

    # Run the script itself on a missing and a passing netlist
    for label, name, status in [("script on a missing netlist", "no_such_netlist.spice", 2),
                                ("script on the known sums", "pair_caps_known.spice", 0)]:
        result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, name)], capture_output=True, text=True)
        expect(f"{label}: exit status", result.returncode, status)
        print(f"    {label}: exit {result.returncode}")


TESTS = [test_figures, test_bad_input]


def main():
    failed = 0
    print("pair_caps: wiring capacitance of INP and INN")
    for test in TESTS:
        print(f"  {test.__name__}")
        try:
            test()
            print(f"  {test.__name__}: pass")
        except (AssertionError, KeyError) as error:
            print(f"  FAIL {test.__name__}: {error}")
            failed += 1
    print("pair_caps: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
