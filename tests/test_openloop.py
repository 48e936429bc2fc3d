#!/usr/bin/env python3
"""Known-answer test of the openloop bench"""

import cmath
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "records"))
import ngspice_tt  # noqa: E402
from checks import expect_failure  # noqa: E402

DECK = os.path.join(ROOT, "benches", "openloop.sp")
CASES = os.path.join(ROOT, "tests", "cases")
WORK = os.path.join(ROOT, "build", "tests", "openloop")

# Bench limits
GAIN_TOL_DB = 0.05
UGF_TOL = 0.02
PM_TOL_DEG = 1.5
GM_TOL_DB = 0.3


def run_openloop(deck, cell_file, cell, cload, name):
    """Run the bench deck around a test cell and return its printed figures."""
    return ngspice_tt.run_bench(deck, cell_file, cell, os.path.join(WORK, name), ("gain_db", "pm_deg", "ugf_mhz"),
                                params={"cload": cload})


def expected(transfer):
    """Figures of a transfer function, on a grid 1000 times finer than the bench's."""
    points = 900001
    freqs = [10 ** (9 * k / (points - 1)) for k in range(points)]
    mags, phases = [], []
    previous = 0.0
    for freq in freqs:
        value = transfer(2j * math.pi * freq)
        angle = math.degrees(cmath.phase(value))
        while angle - previous > 180:
            angle -= 360
        while angle - previous < -180:
            angle += 360
        previous = angle
        mags.append(20 * math.log10(abs(value)))
        phases.append(angle)

    margins, downs, gains = [], [], []
    for k in range(points - 1):
        if (mags[k] > 0) != (mags[k + 1] > 0):
            margins.append(180 + phases[k])
            if mags[k] > 0:
                downs.append(freqs[k])
        if (phases[k] + 180 > 0) != (phases[k + 1] + 180 > 0):
            gains.append(-mags[k])
    figures = {"gain_db": mags[0], "pm_deg": min(margins), "ugf_mhz": max(downs) / 1e6}
    if gains:
        figures["gain_margin_db"] = min(gains)
    return figures, len(margins)


def load(cload):
    """Output stage of every test cell: 10 mS into 20 kOhm, the bench's 20 kOhm and cload."""
    rout = 10e3
    return lambda s: 10e-3 * rout / (1 + s * rout * cload)


def first(s):
    return 100 / (1 + s * 100e3 * 150e-9)


def three_pole(cload):
    out = load(cload)
    return lambda s: first(s) * out(s) / (1 + s * 1e3 * 50e-12)


def resonant_peak(cload):
    out = load(cload)
    return lambda s: first(s) * out(s) / (s * s * 4e-3 * 111.11e-12 + s * 1e3 * 111.11e-12 + 1)


def early_dip(cload):
    out = load(cload)

    def transfer(s):
        shunt = 50 + s * 5e-3 + 1 / (s * 5e-9)
        return first(s) * out(s) * shunt / (1e3 + shunt)
    return transfer


CASES_RUN = [
    # name, cell, cload, transfer, crossings
    ("three_pole_100p", "kat_three_pole", 100e-12, three_pole, 1),
    ("three_pole_20p", "kat_three_pole", 20e-12, three_pole, 1),
    ("resonant_peak", "kat_resonant_peak", 100e-12, resonant_peak, 3),
    ("early_dip", "kat_early_dip", 100e-12, early_dip, 3),
]


def check_case(name, cell, cload, transfer, crossings):
    want, count = expected(transfer(cload))
    if count != crossings:
        raise AssertionError(f"{name}: the test cell has {count} crossings, not {crossings}")
    got = run_openloop(DECK, os.path.join(CASES, cell + ".sp"), cell, f"{cload * 1e12:g}p", name)
    problems = []
    if abs(got["gain_db"] - want["gain_db"]) > GAIN_TOL_DB:
        problems.append("gain_db")
    if abs(got["ugf_mhz"] / want["ugf_mhz"] - 1) > UGF_TOL:
        problems.append("ugf_mhz")
    if abs(got["pm_deg"] - want["pm_deg"]) > PM_TOL_DEG:
        problems.append("pm_deg")
    if ("gain_margin_db" in want) != ("gain_margin_db" in got):
        problems.append("gain_margin_db presence")
    elif "gain_margin_db" in want and abs(got["gain_margin_db"] - want["gain_margin_db"]) > GM_TOL_DB:
        problems.append("gain_margin_db")
    shown = ", ".join(f"{key} {got.get(key, float('nan')):.4g}/{want[key]:.4g}" for key in want)
    print(f"  {name}: {shown}")
    if problems:
        raise AssertionError(f"{name}: {', '.join(problems)} off")


def broken_deck():
    folder = os.path.join(WORK, "broken")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "openloop_broken.sp")
    text = open(DECK).read().replace("ac dec 100 1 1g", "ac dec 100 1")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def main():
    failed = 0
    print("openloop bench against known transfer functions")
    for case in CASES_RUN:
        try:
            check_case(*case)
        except (AssertionError, RuntimeError) as error:
            print(f"  FAIL {error}")
            failed += 1

    print("openloop bench on bad input")
    cell = os.path.join(CASES, "kat_three_pole.sp")
    checks = [
        ("missing deck", lambda: run_openloop(os.path.join(WORK, "none.sp"), cell,
                                              "kat_three_pole", "100p", "missing")),
        ("missing cell", lambda: run_openloop(DECK, os.path.join(CASES, "none.sp"),
                                              "kat_three_pole", "100p", "nocell")),
        ("broken deck", lambda: run_openloop(broken_deck(), cell,
                                             "kat_three_pole", "100p", "broken")),
    ]
    for label, action in checks:
        try:
            expect_failure(label, action)
        except AssertionError as error:
            print(f"  FAIL {error}")
            failed += 1

    print("openloop: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
