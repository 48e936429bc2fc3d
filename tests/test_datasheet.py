#!/usr/bin/env python3
"""Tests of the cmrange bench, the plot curves and the operating-range page"""

import math
import os
import sys
import tempfile
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "records"))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import datasheet  # noqa: E402
import ngspice_tt  # noqa: E402
import plots  # noqa: E402
import records  # noqa: E402

DECK = os.path.join(ROOT, "benches", "cmrange.sp")
CASES = os.path.join(ROOT, "tests", "cases")
WORK = os.path.join(ROOT, "build", "tests", "cmrange")


def close(got, want, tolerance, label):
    if abs(got - want) > tolerance:
        raise AssertionError(f"{label}: {got} against {want}")


def fails(action, label, kinds):
    try:
        action()
    except kinds as error:
        print(f"    {label}: failed as it must ({error})")
        return
    raise AssertionError(f"{label}: passed, but must fail")


# cmrange bench

def run_cmrange(deck, cell, name):
    """Run the bench deck around a test cell with signoff's options and return its figures."""
    with open(os.path.join(ROOT, "signoff", "hiprailbuffer.toml"), "rb") as handle:
        options = tomllib.load(handle)["spice"]["options"]
    return ngspice_tt.run_bench(deck, os.path.join(CASES, cell + ".sp"), cell, os.path.join(WORK, name),
                                ("cm_low_v", "cm_high_v"), options=options)


def test_cmrange_window():
    # Held from 0.25 to 0.85 V, with held strays at 50 mV and 1.15 V that must not count
    found = run_cmrange(DECK, "kat_cmrange", "window")
    print(f"    window: {found['cm_low_v']:.4f} to {found['cm_high_v']:.4f} V, known 0.2500 to 0.8500 V")
    close(found["cm_low_v"], 0.250, 0.0005, "cm_low_v")
    close(found["cm_high_v"], 0.850, 0.0005, "cm_high_v")


def test_cmrange_bad_input():
    fails(lambda: run_cmrange(DECK, "kat_no_hold", "no_hold"), "no hold at mid-rail", (RuntimeError,))
    fails(lambda: run_cmrange(DECK, "kat_none", "no_cell"), "missing cell", (RuntimeError,))
    fails(lambda: run_cmrange(os.path.join(WORK, "none.sp"), "kat_cmrange", "no_deck"), "missing deck",
          (RuntimeError,))


# Plot curves

def write_curve(folder, name, transfer, frequencies):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(" frequency      loop           loop\n")
        for frequency in frequencies:
            value = transfer(frequency)
            handle.write(f" {frequency:.7e} {value.real:.7e} {value.imag:.7e}\n")
    return path


def three_poles(frequency):
    """1000 with poles at 1 kHz, 10 MHz and 20 MHz."""
    s = 1j * frequency
    return 1000 / ((1 + s / 1e3) * (1 + s / 10e6) * (1 + s / 20e6))


def test_curve():
    frequencies = [10 ** (k / 100) for k in range(0, 801)]
    with tempfile.TemporaryDirectory() as folder:
        frequency, values = plots.read_curve(write_curve(folder, "good.txt", three_poles, frequencies))
        if len(frequency) != 801:
            raise AssertionError(f"{len(frequency)} points read")
        gain = plots.decibels(values)
        phase = plots.phase_degrees(values)
        close(gain[0], 60.0, 1e-3, "gain at 1 Hz")
        close(plots.at_frequency(frequency, gain, 1e3), 60 - 10 * math.log10(2), 0.01, "gain at the first pole")
        close(plots.at_frequency(frequency, phase, 1e3), -45.0, 0.1, "phase at the first pole")

        # Unwrapped past -180 degrees, where a wrapped phase would read positive
        want = -sum(math.degrees(math.atan(1e8 / pole)) for pole in (1e3, 10e6, 20e6))
        close(phase[-1], want, 0.01, "unwrapped phase at 100 MHz")
        if phase[-1] > -180:
            raise AssertionError(f"phase at 100 MHz is {phase[-1]}, not unwrapped")
        fails(lambda: plots.at_frequency(frequency, gain, 2e8), "beyond the sweep", (plots.CurveError,))
        plots.agree("near", 61.2, 61.0, 0.5)
        fails(lambda: plots.agree("far", 62.0, 61.0, 0.5), "far from the printed figure", (plots.CurveError,))


def test_curve_bad_input():
    good = " frequency      loop           loop\n 1.0e+00 1.0e+00 0.0e+00\n 2.0e+00 0.5e+00 -0.5e+00\n"
    broken = {
        "empty": "",
        "no header": " 1.0e+00 1.0e+00 0.0e+00\n 2.0e+00 0.5e+00 -0.5e+00\n",
        "real vector": " frequency      loop\n 1.0e+00 1.0e+00\n 2.0e+00 0.5e+00\n",
        "short line": good + " 3.0e+00 0.2e+00\n",
        "garbled number": good + " 3.0e+00 0.2e+0x 0.1e+00\n",
        "nan": good + " 3.0e+00 nan 0.1e+00\n",
        "falling frequency": good + " 1.5e+00 0.2e+00 0.1e+00\n",
        "one point": " frequency      loop           loop\n 1.0e+00 1.0e+00 0.0e+00\n",
    }
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "good.txt")
        with open(path, "w") as handle:
            handle.write(good)
        frequency, values = plots.read_curve(path)
        close(values[1].imag, -0.5, 1e-12, "imaginary part")
        fails(lambda: plots.read_curve(os.path.join(folder, "none.txt")), "missing file", (plots.CurveError,))
        fails(lambda: plots.decibels([1.0, 0j]), "a point at exactly 0", (plots.CurveError,))
        for label, text in broken.items():
            path = os.path.join(folder, label.replace(" ", "_") + ".txt")
            with open(path, "w") as handle:
                handle.write(text)
            fails(lambda: plots.read_curve(path), label, (plots.CurveError,))


# Operating-range page

def openloop_case(corner, load, pm_deg, gm_db):
    return {"bench": "openloop", "corner": corner, "load": load, "note": "Schematic of hiprailbuffer_bias",
            "failed": None, "figures": {"pm_deg": pm_deg, "gain_margin_db": gm_db, "ugf_mhz": 4.5}}


def test_page():
    variant = records.Variant(records.DEFAULT_CONFIG)
    cases = [
        {"bench": "cmrange", "corner": "tt_1p20V_27C", "load": None, "note": "Schematic of hiprailbuffer_bias",
         "failed": None, "figures": {"cm_low_v": 0.111, "cm_high_v": 0.862}},
        {"bench": "cmrange", "corner": "ss_1p14V_m20C", "load": None, "note": None,
         "failed": "ngspice stopped", "figures": {}},
        openloop_case("tt_1p20V_27C", "0", 64.3, 25.2),
        openloop_case("ff_1p32V_85C", "200p", 48.5, 8.4),
        openloop_case("ss_1p14V_85C", "100p", 61.4, 6.1),
        openloop_case("ff_1p14V_85C_bcs", "150p", 40.0, 3.0),
        {"bench": "hold", "corner": "tt_1p20V_27C", "load": None, "note": "Schematic of hiprailbuffer_bias",
         "failed": None, "figures": {"error_mv": 0.1}},
    ]

    # Pick the same least margins from either order, and leave the crossing out of them
    for order in (cases, cases[::-1]):
        text = datasheet.page(order, variant, 0.0)
        if "least phase margin is 48.5 deg (ff_1p32V_85C, 200 pF)" not in text:
            raise AssertionError("the least phase margin is not ff_1p32V_85C at 200 pF")
        if "least gain margin is 6.1 dB (ss_1p14V_85C, 100 pF)" not in text:
            raise AssertionError("the least gain margin is not ss_1p14V_85C at 100 pF")
        if "falls below 50 deg at ff_1p32V_85C, 200 pF." not in text:
            raise AssertionError("the phase margin below 50 deg is not named")

    # Keep the failed run, the missing figure and the derived headroom
    text = datasheet.page(cases, variant, 0.0)
    lines = text.splitlines()
    typical = [line for line in lines if line.startswith("tt_1p20V_27C ")]
    input_row, supply_row = typical[0], typical[-1]
    if input_row.split()[3:] != ["111", "862", "338"]:
        raise AssertionError(f"the input range row reads {input_row}")
    failed_row = next(line for line in lines if line.startswith("ss_1p14V_m20C "))
    if failed_row.split()[3:] != ["failed", "failed", "missing"] or "ngspice stopped" not in text:
        raise AssertionError(f"the failed run is not shown: {failed_row}")
    if not supply_row.endswith("missing"):
        raise AssertionError(f"the missing supply current is not shown: {supply_row}")
    problems = datasheet.problems_of(cases)
    if not any("ngspice stopped" in problem for problem in problems) or \
            not any("idd_ua missing" in problem for problem in problems):
        raise AssertionError(f"problems {problems}")
    if records.exit_status(problems) != 1:
        raise AssertionError("a failed run must give exit 1")

    # Quote any other netlist note as signoff gave it
    other = datasheet.source_sentence([{"note": "Schematic of hiprailbuffer_bias, hiprailbuffer_core"}])
    if "'Schematic of hiprailbuffer_bias, hiprailbuffer_core'" not in other or "extracted" in other:
        raise AssertionError(f"note sentence {other}")


TESTS = [test_cmrange_window, test_cmrange_bad_input, test_curve, test_curve_bad_input, test_page]


def main():
    failed = 0
    print("datasheet records: cmrange bench, plot curves and page")
    for test in TESTS:
        try:
            test()
            print(f"  {test.__name__}: pass")
        except (AssertionError, RuntimeError, KeyError, ValueError, plots.CurveError, records.LogError) as error:
            print(f"  FAIL {test.__name__}: {error}")
            failed += 1
    print("datasheet: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
