#!/usr/bin/env python3
"""Tests of the design records' parsing and statistics"""

import math
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import crossings  # noqa: E402
import mismatch  # noqa: E402
import records  # noqa: E402
import saturation  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")

LOG = """\
Circuit: * run at tt, 1.2 v, 27 c
No. of Data Rows : 901
gain_db = 9.6230198581e+01
pm_deg = 5.7943050492e+01
psrr_dc_db          =  6.103505e+01
gain_db = 9.7e+01
v(xdut.xcore.xin.tail) = 9.521000e-01
@n.xdut.xcore.xin.xm0.nsg13_lv_pmos[vdss] = 1.247000e-01
Note: Simulation executed from .control section
"""

SIGNOFF_OUTPUT = """\
hold ff_1p32V_85C: error_mv=0.062183, idd_ua=231.69
row hold, met on the schematic: 0.06218318 mV (at most 1) at ff_1p32V_85C
row supply_current, missed on the schematic: 231.6894 uA (at most 220) at ff_1p32V_85C
Not a sign-off. Schematic of hiprailbuffer_bias, hiprailbuffer_core; runs in build/x/spec
"""


def close(got, want, tolerance, label):
    if abs(got - want) > tolerance:
        raise AssertionError(f"{label}: {got} against {want}")


def fails(action, label, kinds=(records.LogError,)):
    try:
        action()
    except kinds:
        return
    raise AssertionError(f"{label}: passed, but must fail")


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# Operating point

def test_saturation_margin():
    # Check a PMOS with source at 1.2 V, drain at 0.6 V, VDSAT 138 mV
    close(records.saturation_margin_mv("pmos", 0.6, 1.2, 0.138), 462.0, 1e-6, "PMOS VSD - VDSAT")
    close(records.saturation_margin_mv("nmos", 0.6, 0.0, 0.132), 468.0, 1e-6, "NMOS VDS - VDSAT")
    close(records.saturation_margin_mv("pmos", 1.1, 1.2, 0.150), -50.0, 1e-6, "PMOS below VDSAT")
    close(records.gate_source("pmos", 0.6, 1.0), 0.4, 1e-12, "PMOS VSG")
    fails(lambda: records.saturation_margin_mv("pmos", 0.6, 1.2, -0.138), "negative VDSAT", (ValueError,))
    fails(lambda: records.drain_source("bjt", 0.6, 1.2), "unknown polarity", (ValueError,))


def test_operating_point():
    device = {"name": "XA.XM1", "instance": "n.xdut.xa.xm1.nsg13_lv_pmos", "polarity": "pmos",
              "drain": "xdut.d", "gate": "xdut.g", "source": "vdd", "diode": False}
    values = {"v(xdut.d)": 0.9, "v(xdut.g)": 0.7, "v(vdd)": 1.14}
    for quantity, value in {"vds": 0.24, "vgs": 0.44, "vdss": 0.125, "vth": 0.39, "ids": -5e-6}.items():
        values[f"@n.xdut.xa.xm1.nsg13_lv_pmos[{quantity}]"] = value
    point = saturation.operating_point(device, values)
    close(point["margin_mv"], 115.0, 1e-6, "margin")
    close(point["overdrive_mv"], 50.0, 1e-6, "VSG - VTH")
    close(point["id_ua"], 5.0, 1e-9, "drain current")
    del values["v(xdut.d)"]
    fails(lambda: saturation.operating_point(device, values), "missing node", (KeyError,))


def test_flatten():
    subckts = saturation.read_subckts([os.path.join(CASES, "records_two_level.sp")])
    nets = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "out", "out": "out", "iref": "iref"}
    devices = {device["name"]: device for device in saturation.flatten(subckts, "rec_top", "xdut", nets)}
    if sorted(devices) != ["XN2", "XSUB.XN1", "XSUB.XP1"]:
        raise AssertionError(f"devices {sorted(devices)}")
    inner = devices["XSUB.XP1"]
    if inner["instance"] != "n.xdut.xsub.xp1.nsg13_lv_pmos" or inner["polarity"] != "pmos":
        raise AssertionError(f"XSUB.XP1 is {inner}")
    if (inner["drain"], inner["source"], inner["diode"]) != ("xdut.mid", "vdd", True):
        raise AssertionError(f"XSUB.XP1 nodes {inner}")
    joined = devices["XSUB.XN1"]
    if (joined["drain"], joined["gate"], joined["source"], joined["diode"]) != ("xdut.mid", "inp", "0", False):
        raise AssertionError(f"XSUB.XN1 nodes {joined}")
    fails(lambda: saturation.flatten(subckts, "no_such_cell", "xdut", nets), "unknown cell", (KeyError,))


# Logs and signoff output

def test_logs():
    with tempfile.TemporaryDirectory() as folder:
        found = records.figures(records.read_log(write(folder, "good.log", LOG)))
        close(found["gain_db"], 97.0, 1e-9, "last gain_db")
        close(found["psrr_dc_db"], 61.03505, 1e-9, "psrr_dc_db")
        if "error_mv" in found:
            raise AssertionError("a figure that was not printed was read")
        probed = records.probes(LOG)
        close(probed["@n.xdut.xcore.xin.xm0.nsg13_lv_pmos[vdss]"], 0.1247, 1e-12, "vdss probe")
        close(probed["v(xdut.xcore.xin.tail)"], 0.9521, 1e-12, "node probe")
        fails(lambda: records.read_log(os.path.join(folder, "none.log")), "missing log")
        fails(lambda: records.read_log(write(folder, "empty.log", "\n")), "empty log")
        fails(lambda: records.read_log(write(folder, "error.log", LOG + "Error: no such vector v(x)\n")),
              "ngspice error")
        fails(lambda: records.read_log(write(folder, "abort.log", "doAnalyses: run simulation(s) aborted\n")),
              "aborted run")
        fails(lambda: records.figures("gain_db = 9.6e+01x\n"), "garbled number")
        fails(lambda: records.figures("pm_deg = nan\n"), "nan")
        records.read_log(write(folder, "figure.log", "error_mv = 2.29e-01\n"))


def test_signoff_output():
    found = records.verdicts(SIGNOFF_OUTPUT)
    if found != {"hold": "met", "supply_current": "missed"}:
        raise AssertionError(f"verdicts {found}")
    note = records.netlist_note(SIGNOFF_OUTPUT)
    if note != "Schematic of hiprailbuffer_bias, hiprailbuffer_core":
        raise AssertionError(f"note {note}")
    line = "psrr ss_1p14V_m20C mismatch: psrr_dc_db=59.542..61.261(sigma 0.861), psrr_100k_db=58.145..59.373(sigma 0.614)"
    spread = mismatch.signoff_spread(line)
    if spread != {"psrr_dc_db": (59.542, 61.261, 0.861), "psrr_100k_db": (58.145, 59.373, 0.614)}:
        raise AssertionError(f"spread {spread}")


# Statistics and picks

def test_statistics():
    stats = records.statistics([2, 4, 4, 4, 5, 5, 7, 9])
    close(stats["mean"], 5.0, 1e-12, "mean")
    close(stats["sigma"], math.sqrt(32 / 7), 1e-12, "sample sigma")
    close(stats["min"], 2, 0, "min")
    close(stats["max"], 9, 0, "max")
    close(records.statistics([-3.0, -1.0])["mean"], -2.0, 1e-12, "negative mean")
    fails(lambda: records.statistics([1.0]), "one sample", (ValueError,))


def test_worst():
    cases = [("ss", 61.0), ("ff", 70.5)]
    for order in (cases, cases[::-1]):
        if records.worst(order, "min") != ("ss", 61.0):
            raise AssertionError(f"least of {order}")
        if records.worst(order, "max") != ("ff", 70.5):
            raise AssertionError(f"greatest of {order}")
    fails(lambda: records.worst([], "min"), "empty pick", (ValueError,))
    fails(lambda: records.worst(cases, "mean"), "unknown sense", (ValueError,))


def test_row_scope():
    limits = records.load_limits()
    rows = {row["name"]: row for row in limits["spec"]}
    checks = [("supply_current", "ff_1p32V_85C", None, False), ("supply_current", "tt_1p20V_27C", None, True),
              ("phase_margin", "ff_1p32V_85C", "150p", False), ("phase_margin", "ff_1p32V_85C", "20p", True),
              ("dc_gain", "ss_1p14V_m20C_bcs", "100p", True)]
    for name, corner, load, want in checks:
        if records.row_applies(rows[name], corner, load) != want:
            raise AssertionError(f"{name} at {corner} {load}")


# Pages keep failures

def test_crossings_page():
    limits = records.load_limits()
    config = {"corner": limits["corner"]}
    good = {"bench": "psrr", "corner": "ss_1p14V_m20C", "load": None, "note": None, "failed": None,
            "figures": {"psrr_dc_db": 61.0}, "verdicts": {"psrr_dc": "met"}}
    broken = {"bench": "psrr", "corner": "tt_1p20V_27C", "load": None, "note": None,
              "failed": "ngspice stopped", "figures": {}, "verdicts": {}}
    text = crossings.page([good, broken], limits, config, 0.0)
    row = [line for line in text.splitlines() if line.startswith("ss_1p14V_m20C ")][-1]
    if "missing" not in row or "missed" not in row:
        raise AssertionError(f"the missing psrr_100k_db and the missed 63 dB margin are not shown: {row}")
    if "ngspice stopped" not in text:
        raise AssertionError("the failed run is not listed")
    if records.exit_status(["psrr tt: failed"]) != 1 or records.exit_status([]) != 0:
        raise AssertionError("exit status")


TESTS = [test_saturation_margin, test_operating_point, test_flatten, test_logs, test_signoff_output,
         test_statistics, test_worst, test_row_scope, test_crossings_page]


def main():
    failed = 0
    print("design records: parsing and statistics")
    for test in TESTS:
        try:
            test()
            print(f"  {test.__name__}: pass")
        except (AssertionError, KeyError, ValueError, records.LogError) as error:
            print(f"  FAIL {test.__name__}: {error}")
            failed += 1
    print("records: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
