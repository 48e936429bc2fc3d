#!/usr/bin/env python3
"""Known-answer tests of the latch-up and wide-metal spacing measure"""

import contextlib
import io
import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import rules  # noqa: E402

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|inf)$")
TOLERANCE = 0.01
TOP = "hiprailbuffer_core"


def write_gds(folder, name, shapes, top=TOP):
    """Draw boxes given as (layer, x1, y1, x2, y2) in um into a fresh GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*rules.LAYERS[layer])
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    return path


def measure(path, *extra):
    output = io.StringIO()
    errors = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = rules.main([path, *extra])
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


# LU.b

def tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def nplus(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2)]


LATCHUP_CASES = [
    # label, shapes, N+ parts, largest distance (um), parts beyond, exit status
    ("far edge at 14 um", tie(0, 0) + nplus(5, 0, 15, 1), 1, 14.0, 0, 0),
    ("far edge at exactly 20 um", tie(0, 0) + nplus(10, 0, 21, 1), 1, 20.0, 0, 0),
    ("far edge at 20.5 um, near edge at 9 um", tie(0, 0) + nplus(10, 0, 21.5, 1), 1, 20.5, 1, 1),
    ("corner at exactly 20 um on a diagonal", tie(0, 0) + nplus(10, 10, 13, 17), 1, 20.0, 0, 0),
    ("corner at 20.5 um on a diagonal", tie(0, 0) + nplus(10, 10, 13.3, 17.4), 1, 20.5, 1, 1),
    ("middle at 20 um from two ties", tie(0, 0) + tie(41, 0) + nplus(5, 0, 37, 1), 1, 20.0, 0, 0),
    ("middle at 21 um from two ties", tie(0, 0) + tie(43, 0) + nplus(5, 0, 39, 1), 1, 21.0, 1, 1),
    ("far N+ inside an NWell", tie(0, 0) + nplus(5, 0, 15, 1) + nplus(60, 0, 62, 1)
     + [("NWell", 58, -2, 64, 3)], 1, 14.0, 0, 0),
    ("far N+ under nSD block", tie(0, 0) + nplus(5, 0, 15, 1) + nplus(60, 0, 62, 1)
     + [("nSD.block", 59, -1, 63, 2)], 1, 14.0, 0, 0),
    ("far N+ under PWell block", tie(0, 0) + nplus(5, 0, 15, 1) + nplus(60, 0, 62, 1)
     + [("PWell.block", 58, -2, 64, 3)], 1, 14.0, 0, 0),
    ("N+ in an NWell under drawn PWell", tie(0, 0) + nplus(5, 0, 15, 1) + nplus(24, 0, 26, 1)
     + [("NWell", 22, -2, 28, 3), ("PWell", 22, -2, 28, 3)], 2, 25.0, 1, 1),
    ("far P+ under drawn nSD", tie(0, 0) + nplus(5, 0, 15, 1) + tie(60, 0)
     + [("nSD", 59.8, -0.2, 61.2, 1.2)], 2, 14.0, 0, 0),
    ("P+ inside an NWell is no tie", tie(0, 0) + nplus(5, 0, 15, 1) + tie(40, 0)
     + nplus(45, 0, 47, 1) + [("NWell", 38, -2, 42, 3)], 2, 46.0, 1, 1),
    ("parts at 18 and 14 um", tie(0, 0) + nplus(5, 0, 19, 1) + nplus(-14, 0, -4, 1), 2, 18.0, 0, 0),
    ("parts at 14 and 18 um", tie(0, 0) + nplus(5, 0, 15, 1) + nplus(-18, 0, -4, 1), 2, 18.0, 0, 0),
]


def test_latchup(folder):
    for index, (label, shapes, parts, distance, beyond, status) in enumerate(LATCHUP_CASES):
        got, figures, _ = measure(write_gds(folder, f"latchup{index}", shapes))
        expect(f"{label}: exit status", got, status)
        expect_close(label, figures, "lu_b_nplus_parts", parts)
        expect_close(label, figures, "lu_b_max_distance_um", distance)
        expect_close(label, figures, "lu_b_parts_beyond", beyond)
        print(f"    {label}: largest {figures['lu_b_max_distance_um']:.3f} um, "
              f"{int(figures['lu_b_parts_beyond'])} beyond")

    # Fail without any tie
    got, figures, _ = measure(write_gds(folder, "latchup_no_tie", nplus(0, 0, 2, 1)))
    expect("no tie: exit status", got, 1)
    expect("no tie: largest distance", figures.get("lu_b_max_distance_um"), float("inf"))
    expect("no tie: parts beyond", figures.get("lu_b_parts_beyond"), 1.0)


# Wide-metal spacing

def pair(layer, wide, length, space, narrow, run):
    """A wide line and a neighbour whose facing edges share the run."""
    return [(layer, 0, 0, wide, length), (layer, wide + space, 0, wide + space + narrow, run)]


SPACING_CASES = [
    # label, shapes, rule, violations, smallest space (None: no wide line), exit status
    ("Metal1 0.22 beside 0.5", pair("Metal1", 0.5, 2, 0.22, 0.16, 2), "m1_e", 0, 0.22, 0),
    ("Metal1 0.21 beside 0.5", pair("Metal1", 0.5, 2, 0.21, 0.16, 2), "m1_e", 1, 0.21, 1),
    ("Metal1 run of exactly 1", pair("Metal1", 0.5, 2, 0.21, 0.16, 1), "m1_e", 0, None, 0),
    ("Metal1 run of 1.01", pair("Metal1", 0.5, 2, 0.21, 0.16, 1.01), "m1_e", 1, 0.21, 1),
    ("Metal1 width of exactly 0.3", pair("Metal1", 0.3, 2, 0.19, 0.16, 2), "m1_e", 0, None, 0),
    ("Metal1 width of 0.31", pair("Metal1", 0.31, 2, 0.19, 0.16, 2), "m1_e", 1, 0.19, 1),
    ("Metal1 narrow lines at 0.18", pair("Metal1", 0.16, 2, 0.18, 0.16, 2), "m1_e", 0, None, 0),
    ("Metal1 two wide lines at 0.21", pair("Metal1", 0.5, 2, 0.21, 0.5, 2), "m1_e", 1, 0.21, 1),
    ("Metal1 notch of 0.21 in a wide line", [("Metal1", 0, 0, 0.5, 3), ("Metal1", 0, 3, 1, 3.5),
                                             ("Metal1", 0.71, 0, 1, 3)], "m1_e", 1, 0.21, 1),
    ("Metal1 spaces 0.19 then 0.21", pair("Metal1", 0.5, 2, 0.19, 0.16, 2)
     + [("Metal1", -0.37, 0, -0.21, 2)], "m1_e", 2, 0.19, 1),
    ("Metal1 spaces 0.21 then 0.19", pair("Metal1", 0.5, 2, 0.21, 0.16, 2)
     + [("Metal1", -0.35, 0, -0.19, 2)], "m1_e", 2, 0.19, 1),
    ("Metal1 wide for exactly 1 along a longer edge", [("Metal1", 0, 0, 0.5, 1), ("Metal1", 0.3, 1, 0.5, 4),
                                                      ("Metal1", 0.71, 0, 0.87, 4)], "m1_e", 0, None, 0),
    ("Metal1 wide for 1.01 along a longer edge", [("Metal1", 0, 0, 0.5, 1.01), ("Metal1", 0.3, 1.01, 0.5, 4),
                                                 ("Metal1", 0.71, 0, 0.87, 4)], "m1_e", 1, 0.21, 1),
    ("Metal3 0.24 beside 0.5", pair("Metal3", 0.5, 2, 0.24, 0.2, 2), "m3_e", 0, 0.24, 0),
    ("Metal3 0.23 beside 0.5", pair("Metal3", 0.5, 2, 0.23, 0.2, 2), "m3_e", 1, 0.23, 1),
    ("Metal3 run of exactly 1", pair("Metal3", 0.5, 2, 0.23, 0.2, 1), "m3_e", 0, None, 0),
    ("Metal3 run of 1.01", pair("Metal3", 0.5, 2, 0.23, 0.2, 1.01), "m3_e", 1, 0.23, 1),
    ("Metal3 width of exactly 0.39", pair("Metal3", 0.39, 2, 0.23, 0.2, 2), "m3_e", 0, None, 0),
    ("Metal3 width of 0.40", pair("Metal3", 0.4, 2, 0.23, 0.2, 2), "m3_e", 1, 0.23, 1),
    ("Metal3 narrow lines at 0.21", pair("Metal3", 0.2, 2, 0.21, 0.2, 2), "m3_e", 0, None, 0),
    ("Metal2 0.55 beside 12", pair("Metal2", 12, 12, 0.55, 0.2, 12), "m2_f", 1, 0.55, 1),
    ("Metal2 0.6 beside 12", pair("Metal2", 12, 12, 0.6, 0.2, 12), "m2_f", 0, 0.6, 0),
    ("Metal2 run of exactly 10", pair("Metal2", 12, 12, 0.55, 0.2, 10), "m2_f", 0, None, 0),
    ("Metal2 run of 10.01", pair("Metal2", 12, 12, 0.55, 0.2, 10.01), "m2_f", 1, 0.55, 1),
    ("Metal2 width of exactly 10", pair("Metal2", 10, 12, 0.55, 0.2, 12), "m2_f", 0, None, 0),
    ("Metal2 width of 10.01", pair("Metal2", 10.01, 12, 0.55, 0.2, 12), "m2_f", 1, 0.55, 1),
    ("TopMetal2 4.8 beside 6", pair("TopMetal2", 6, 60, 4.8, 2, 60), "tm2_br", 1, 4.8, 1),
    ("TopMetal2 5.0 beside 6", pair("TopMetal2", 6, 60, 5, 2, 60), "tm2_br", 0, 5.0, 0),
    ("TopMetal2 run of exactly 50", pair("TopMetal2", 6, 60, 4.8, 2, 50), "tm2_br", 0, None, 0),
    ("TopMetal2 run of 50.01", pair("TopMetal2", 6, 60, 4.8, 2, 50.01), "tm2_br", 1, 4.8, 1),
    ("TopMetal2 width of exactly 5", pair("TopMetal2", 5, 60, 4.8, 2, 60), "tm2_br", 0, None, 0),
    ("TopMetal2 width of 5.01", pair("TopMetal2", 5.01, 60, 4.8, 2, 60), "tm2_br", 1, 4.8, 1),
    ("TopMetal2 narrow lines at 2", pair("TopMetal2", 2, 60, 2, 2, 60), "tm2_br", 0, None, 0),
    ("TopMetal2 4.8 inside IND", pair("TopMetal2", 6, 60, 4.8, 2, 60) + [("IND", -1, -1, 14, 61)],
     "tm2_br", 0, None, 0),
]

# Every metal at each wide case, failing by 0.01 um
for number, layer in enumerate(["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 1):
    space = 0.22 if number == 1 else 0.24
    SPACING_CASES += [
        (f"{layer} {space - 0.01:.2f} beside 0.5", pair(layer, 0.5, 2, space - 0.01, 0.2, 2),
         f"m{number}_e", 1, space - 0.01, 1),
        (f"{layer} 0.59 beside 12", pair(layer, 12, 12, 0.59, 0.2, 12), f"m{number}_f", 1, 0.59, 1),
        (f"{layer} 0.60 beside 12", pair(layer, 12, 12, 0.6, 0.2, 12), f"m{number}_f", 0, 0.6, 0),
    ]


def test_spacing(folder):
    for index, (label, shapes, rule, violations, smallest, status) in enumerate(SPACING_CASES):
        got, figures, _ = measure(write_gds(folder, f"spacing{index}", shapes))
        expect(f"{label}: exit status", got, status)
        expect_close(label, figures, f"{rule}_violations", violations)
        if smallest is None:
            if f"{rule}_space_min_um" in figures:
                raise AssertionError(f"{label}: space {figures[rule + '_space_min_um']} is counted, "
                                     "but no wide line with that run must be there")
            print(f"    {label}: not a wide-line space")
        else:
            expect_close(label, figures, f"{rule}_space_min_um", smallest)
            print(f"    {label}: {int(figures[rule + '_violations'])} violations, "
                  f"smallest {figures[rule + '_space_min_um']:.3f} um")


# Bad input

def test_bad_input(folder):
    good = write_gds(folder, "good", tie(0, 0) + nplus(5, 0, 15, 1))
    truncated = os.path.join(folder, "truncated.gds")
    with open(good, "rb") as source, open(truncated, "wb") as target:
        target.write(source.read()[:60])
    garbled = os.path.join(folder, "garbled.gds")
    with open(garbled, "wb") as handle:
        handle.write(bytes(range(256)) * 8)
    empty = write_gds(folder, "empty", [])
    cases = [
        ("missing GDS", [os.path.join(folder, "missing.gds")]),
        ("garbled file", [garbled]),
        ("truncated GDS", [truncated]),
        ("no such top cell", [good, "--top", "no_such_cell"]),
        ("empty top cell", [empty]),
    ]
    for label, arguments in cases:
        got, figures, text = measure(*arguments)
        expect(f"{label}: exit status", got, 2)
        if figures:
            raise AssertionError(f"{label}: figures printed for a bad input")
        print(f"    {label}: exit 2, {text.strip().splitlines()[-1]}")

    # Run the script itself on a missing and a good file
    for label, path, status in [("script on a missing GDS", os.path.join(folder, "missing.gds"), 2),
                                ("script on a passing GDS", good, 0)]:
        result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
        expect(f"{label}: exit status", result.returncode, status)
        print(f"    {label}: exit {result.returncode}")


TESTS = [test_latchup, test_spacing, test_bad_input]


def main():
    failed = 0
    print("rules: LU.b and wide-metal spacing")
    with tempfile.TemporaryDirectory() as folder:
        for test in TESTS:
            print(f"  {test.__name__}")
            try:
                test(folder)
                print(f"  {test.__name__}: pass")
            except (AssertionError, KeyError, RuntimeError) as error:
                print(f"  FAIL {test.__name__}: {error}")
                failed += 1
    print("rules: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
