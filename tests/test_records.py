#!/usr/bin/env python3
"""Tests of the design records' parsing and statistics"""

import contextlib
import glob
import io
import math
import os
import shutil
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "records"))
import crossings  # noqa: E402
import datasheet  # noqa: E402
import mismatch  # noqa: E402
import ratio  # noqa: E402
import records  # noqa: E402
import saturation  # noqa: E402
import stress  # noqa: E402
import wake_records  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
TYPICAL = "tt_1p20V_27C"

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
    for quantity, value in {"vds": 0.24, "vgs": 0.44, "vdss": 0.125, "vth": 0.39, "ids": -5e-6, "cgdol": 3e-14}.items():
        values[f"@n.xdut.xa.xm1.nsg13_lv_pmos[{quantity}]"] = value
    point = saturation.operating_point(device, values)
    close(point["margin_mv"], 115.0, 1e-6, "margin")
    close(point["overdrive_mv"], 50.0, 1e-6, "VSG - VTH")
    close(point["id_ua"], 5.0, 1e-9, "drain current")
    close(point["cgdol_ff"], 30.0, 1e-9, "gate-drain overlap")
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


def idle_result(corner, currents, op_scale=1.0, failed=None):
    """A saturation result with the given transient currents in uA, and operating points scaled from them."""
    names = saturation.OUTPUT_DEVICES + saturation.STACK_DEVICES
    return {"corner": corner, "failed": failed, "missing": [],
            "transient": {name: {"end_ua": value, "check_ua": value} for name, value in zip(names, currents)},
            "points": {name: {"id_ua": op_scale * value} for name, value in zip(names, currents)}}


def test_idle_current():
    # Check the ratio and its 25% on both sides of typical
    close(records.ratio_within(137.4, 110.0, 0.25)[0], 137.4 / 110.0, 1e-12, "ratio")
    for value, want in [(137.0, True), (138.0, False), (83.0, True), (82.0, False), (110.0, True)]:
        if records.ratio_within(value, 110.0, 0.25)[1] != want:
            raise AssertionError(f"{value} uA against 110 uA within 25% should be {want}")
    fails(lambda: records.ratio_within(100.0, 0.0, 0.25), "zero typical", (ValueError,))
    fails(lambda: records.ratio_within(-100.0, 110.0, 0.25), "negative current", (ValueError,))

    # Take MP and MN at every corner against typical, whatever the order
    results = [idle_result("ss_1p14V_m20C", [65.8, 66.0, 3.1, 4.0]),
               idle_result("tt_1p20V_27C", [110.0, 110.0, 3.7, 4.5]),
               idle_result("ff_1p32V_m20C", [137.0, 140.0, 4.0, 4.9], op_scale=1.02),
               idle_result("ff_1p32V_85C", [], failed="timestep too small")]
    for order in (results, results[::-1]):
        rows = {row["corner"]: row for row in saturation.idle_rows(order, TYPICAL)}
        close(rows["ss_1p14V_m20C"]["ratio"]["XCORE.XOUT.XMN"], 0.6, 1e-12, "MN ratio at ss")
        if rows["ss_1p14V_m20C"]["within"] is not False or rows["tt_1p20V_27C"]["within"] is not True:
            raise AssertionError("ss at 0.6 of typical must be outside, typical within")
        if rows["ff_1p32V_m20C"]["within"] is not False:
            raise AssertionError("MN at 1.27 of typical must put the corner outside, with MP within")
        close(rows["ff_1p32V_m20C"]["difference"], 2.0, 1e-9, "operating point against transient")
        close(rows["tt_1p20V_27C"]["difference"], 0.0, 1e-9, "equal operating point")
        if rows["ff_1p32V_85C"]["failed"] != "timestep too small":
            raise AssertionError("a failed corner is not kept")
    lines = saturation.idle_section(results, TYPICAL).splitlines()
    if not any(line.startswith("ff_1p32V_85C ") and line.split()[1] == "failed" for line in lines):
        raise AssertionError("the idle table hides the failed corner")
    if not any(line.startswith("ff_1p32V_m20C ") and line.split()[-1] == "2.00" for line in lines):
        raise AssertionError("the idle table hides the 2% difference")
    if "could be made at ff_1p32V_85C." not in " ".join(lines):
        raise AssertionError("the failed corner is not named under the idle table")

    # Give no ratio without a typical run
    rows = saturation.idle_rows([results[0], idle_result("tt_1p20V_27C", [], failed="no log")], TYPICAL)
    if rows[0]["within"] is not None or rows[0]["ratio"]:
        raise AssertionError(f"a ratio without typical: {rows[0]}")


def test_transient_currents():
    subckts = saturation.read_subckts(glob.glob(os.path.join(ROOT, "circuit", "*.sp")))
    devices = saturation.flatten(subckts, saturation.TOP, "xdut", saturation.TOP_NETS)
    deck = saturation.deck(devices)
    for name in ("tran_id_xcore_xout_xmp", "tran_id_xcore_xout_xmn", "tran_id_xcore_xclassab_xms1",
                 "tran_id_xcore_xclassab_xms2"):
        if f"print {name}" not in deck:
            raise AssertionError(f"the deck does not print {name}")
    log = "".join(f"tran_id_{key} = {value}\ntran_check_{key} = {value}\n" for key, value in
                  [("xcore_xout_xmp", "1.101e-04"), ("xcore_xout_xmn", "1.100e-04"),
                   ("xcore_xclassab_xms1", "3.71e-06"), ("xcore_xclassab_xms2", "4.53e-06")])
    currents = saturation.transient_currents(records.figures(log), devices)
    close(currents["XCORE.XOUT.XMP"]["end_ua"], 110.1, 1e-9, "MP in uA")
    close(currents["XCORE.XCLASSAB.XMS2"]["end_ua"], 4.53, 1e-9, "MS2 in uA")
    short = log.replace("tran_id_xcore_xout_xmn = 1.100e-04\n", "")
    fails(lambda: saturation.transient_currents(records.figures(short), devices), "missing MN current")
    fails(lambda: records.figures(log.replace("1.100e-04", "1.100e-04uA")), "garbled MN current")

    # Refuse a circuit without the output devices
    cell = saturation.read_subckts([os.path.join(CASES, "records_two_level.sp")])
    small = saturation.flatten(cell, "rec_top", "xdut", saturation.TOP_NETS)
    fails(lambda: saturation.deck(small), "no output stage", (KeyError,))


# Output devices at the rails

def rail_log(held, vdd=3.0, out_low=0.15, out_high=2.85, points=None):
    """A rail run's log, with each device's (ids, vdss) in A and V from points, keyed (hold, MP or MN)."""
    points = points or {}
    lines = [f"v(vdd) = {vdd}", f"v(mid) = {vdd / 2}", f"v(outl) = {out_low}", f"v(outh) = {out_high}",
             "v(xdutl.xcore.gp) = 2.0", "v(xdutl.xcore.gn) = 0.7", "v(xduth.xcore.gp) = 1.9",
             "v(xduth.xcore.gn) = 0.6"]
    for hold, devices in held.items():
        for device, short in zip(devices, ("MP", "MN")):
            current, vdsat = points.get((hold, short), (1e-4, 0.1))
            quantities = {"vds": 0.0, "vgs": 0.0, "vdss": vdsat, "vth": 0.5, "ids": current, "cgdol": 1e-14}
            lines += [f"@{device['instance']}[{name}] = {value}" for name, value in quantities.items()]
    return "\n".join(lines) + "\n"


def test_rails():
    with tempfile.TemporaryDirectory() as folder:
        variant = hv_project(folder)
        close(saturation.rail_supply(variant), 3.0, 0, "hv swing supply")
        fixture = records.bench_circuit(saturation.RAIL_SOURCE, variant.root)
        held = saturation.rail_devices(saturation.read_subckts(saturation.circuit_files(variant)), fixture)
        deck = saturation.rail_deck(held, fixture, variant.circuit).splitlines()
        if [line for line in deck if line.startswith(("op", "ac ", "tran "))] != ["op"]:
            raise AssertionError("the rail deck keeps an analysis of the swing bench")
        for line in ("XDUTL vdd 0 inpl innl outl irefl pd hiprailbuffer", "VSHL outl shl {0.15 - vdd/2}",
                     "print v(outh)", "print v(xdutl.xcore.gn)", "print @n.xduth.xcore.xout.xmp.nsg13_hv_pmos[vdss]"):
            if line not in deck:
                raise AssertionError(f"the rail deck lacks '{line}'")

        # Work VSD and VDS out from OUT at 3.0 V: MN at 150 mV against 120 mV, MP at 150 mV against 170 mV
        points = {("low", "MN"): (1.04e-4, 0.12), ("high", "MP"): (-1.6e-4, 0.17)}
        rows = saturation.rail_rows(records.probes(rail_log(held, points=points)), held, 3.0)
        mp, mn = saturation.OUTPUT_DEVICES
        low, high = rows["low"], rows["high"]
        close(low["points"][mn]["vds_mv"], 150.0, 1e-9, "MN VDS at the low rail")
        close(low["points"][mp]["vds_mv"], 2850.0, 1e-9, "MP VSD at the low rail")
        close(low["points"][mn]["margin_mv"], 30.0, 1e-9, "MN margin at the low rail")
        close(low["points"][mn]["id_ua"], 104.0, 1e-9, "MN current at the low rail")
        close(low["load_ua"], 67.5, 1e-9, "load current at the low rail")
        close(high["points"][mp]["vds_mv"], 150.0, 1e-9, "MP VSD at the high rail")
        close(high["points"][mp]["margin_mv"], -20.0, 1e-9, "MP margin at the high rail")
        close(high["points"][mn]["vds_mv"], 2850.0, 1e-9, "MN VDS at the high rail")
        if not low["saturated"] or high["saturated"] or not low["held"] or not high["held"]:
            raise AssertionError(f"saturated {low['saturated']}, {high['saturated']}; held {low['held']}, {high['held']}")
        shifted = saturation.rail_rows(records.probes(rail_log(held, out_high=2.8)), held, 3.0)
        if shifted["high"]["held"] or not shifted["low"]["held"]:
            raise AssertionError("OUT 50 mV off VDD - 0.15 V reads as held")
        fails(lambda: saturation.rail_rows(records.probes(rail_log(held, vdd=3.6)), held, 3.0), "run at 3.6 V")
        short = rail_log(held).replace("v(outh) = 2.85\n", "")
        fails(lambda: saturation.rail_rows(records.probes(short), held, 3.0), "no high output", (KeyError,))

        # Take the least margin of the carrying device in both orders, and skip a failed corner
        def result(corner, mn_vdsat, mp_vdsat, failed=None):
            log = rail_log(held, points={("low", "MN"): (1e-4, mn_vdsat), ("high", "MP"): (-1e-4, mp_vdsat)})
            return {"corner": corner, "failed": failed, "note": None,
                    "rows": {} if failed else saturation.rail_rows(records.probes(log), held, 3.0)}
        results = [result("ss_3p00V_m20C", 0.12, 0.17), result("ff_3p60V_85C", 0.138, 0.145),
                   result("tt_3p30V_27C", 0.0, 0.0, failed="timestep too small")]
        for order in (results, results[::-1]):
            corner, margin = saturation.rail_margins(order, "low")
            if corner != "ff_3p60V_85C":
                raise AssertionError(f"least MN margin at {corner}")
            close(margin, 12.0, 1e-9, "least MN margin")
            corner, margin = saturation.rail_margins(order, "high")
            if corner != "ss_3p00V_m20C":
                raise AssertionError(f"least MP margin at {corner}")
            close(margin, -20.0, 1e-9, "least MP margin")
        if saturation.rail_margins(results[2:], "low") is not None:
            raise AssertionError("a margin from a failed corner")
        text = saturation.rail_section(results, 3.0, variant)
        failed = [line for line in text.splitlines() if line.startswith("tt_3p30V_27C ")]
        if len(failed) != 2 or any(line.split().count("failed") != 9 for line in failed):
            raise AssertionError(f"the failed corner's rows: {failed}")
        if "67.5 uA" not in text or "below VDSAT at ss_3p00V_m20C (high)" not in text:
            raise AssertionError("the rail section misses the load current or the unsaturated MP")

        # Fail a run whose log is missing, garbled or short
        keep = records.simulate
        try:
            for logs, label in [({}, "no log"), ({None: rail_log(held).replace("3.0", "3.0x")}, "garbled log"),
                                ({None: short}, "short log"), ({None: rail_log(held) + "Error: bad\n"}, "error")]:
                records.simulate, variant.work = fake_signoff(logs), os.path.join(folder, label.replace(" ", "_"))
                run = saturation.run_rails(variant, ("ss_3p00V_m20C", held, 3.0))
                if not run["failed"] or run["rows"]:
                    raise AssertionError(f"{label}: the rail run reads as good")
            records.simulate, variant.work = fake_signoff({None: rail_log(held)}), os.path.join(folder, "good")
            if saturation.run_rails(variant, ("ss_3p00V_m20C", held, 3.0))["failed"]:
                raise AssertionError("a good rail run reads as failed")
        finally:
            records.simulate = keep

        # Refuse swing rows at two supplies
        write(folder, "two.toml", 'include = "signoff/hiprailbuffer_hv.toml"\n[[spec]]\nname = "extra"\n'
                                  'figure = "swing.gain_low_db"\nmin = 60\nat = {vdd = 3.3}\n')
        fails(lambda: saturation.rail_supply(records.Variant("two.toml", root=folder)), "two swing supplies",
              (records.ConfigError,))
    close(saturation.rail_supply(records.Variant(records.DEFAULT_CONFIG)), 1.14, 0, "1.2 V swing supply")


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


def test_regularized_gamma():
    # Check P(1, x) = 1 - exp(-x) and P(1/2, x) = erf(sqrt(x)) on both branches
    for x in (0.3, 1.5, 8.0):
        close(records.regularized_gamma(1.0, x), 1 - math.exp(-x), 1e-12, f"P(1, {x})")
        close(records.regularized_gamma(0.5, x), math.erf(math.sqrt(x)), 1e-12, f"P(1/2, {x})")
    close(records.regularized_gamma(3.0, 0.0), 0.0, 0, "P(3, 0)")
    fails(lambda: records.regularized_gamma(0.0, 1.0), "zero shape", (ValueError,))
    fails(lambda: records.regularized_gamma(2.0, -1.0), "negative x", (ValueError,))


def test_chi_square_quantile():
    # Compare with tabulated quantiles, to 3 decimals
    table = [(0.025, 49, 31.555), (0.975, 49, 70.222), (0.025, 199, 161.826), (0.975, 199, 239.960),
             (0.95, 1, 3.841), (0.025, 9, 2.700), (0.975, 9, 19.023), (0.5, 2, 1.386)]
    for probability, freedom, want in table:
        close(records.chi_square_quantile(probability, freedom), want, 0.0015, f"chi2({probability}, {freedom})")
    fails(lambda: records.chi_square_quantile(0.0, 9), "probability 0", (ValueError,))
    fails(lambda: records.chi_square_quantile(1.0, 9), "probability 1", (ValueError,))
    fails(lambda: records.chi_square_quantile(0.5, 0), "no degree of freedom", (ValueError,))


def test_sigma_interval():
    # Check a sigma of 2 mV from 50 and from 200 values against the tabulated quantiles
    low, high = records.sigma_interval(2.0, 50)
    close(low, 2.0 * math.sqrt(49 / 70.222), 1e-4, "lower bound of 50")
    close(high, 2.0 * math.sqrt(49 / 31.555), 1e-4, "upper bound of 50")
    low, high = records.sigma_interval(0.5, 200)
    close(low, 0.5 * math.sqrt(199 / 239.960), 1e-5, "lower bound of 200")
    close(high, 0.5 * math.sqrt(199 / 161.826), 1e-5, "upper bound of 200")
    if not low < 0.5 < high:
        raise AssertionError(f"interval {low} to {high} does not hold the sigma")
    fails(lambda: records.sigma_interval(1.0, 1), "one value", (ValueError,))
    fails(lambda: records.sigma_interval(-1.0, 50), "negative sigma", (ValueError,))


def test_worst():
    cases = [("ss", 61.0), ("ff", 70.5)]
    for order in (cases, cases[::-1]):
        if records.worst(order, "min") != ("ss", 61.0):
            raise AssertionError(f"least of {order}")
        if records.worst(order, "max") != ("ff", 70.5):
            raise AssertionError(f"greatest of {order}")
    fails(lambda: records.worst([], "min"), "empty pick", (ValueError,))
    fails(lambda: records.worst(cases, "mean"), "unknown sense", (ValueError,))


def test_worst_by_group():
    triples = [("ss", "20p", 61.0), ("ff", "0", 58.0), ("ss", "200p", 52.5), ("ff", "150p", 60.0)]
    for order in (triples, triples[::-1]):
        least = records.worst_by_group(order, "min")
        if least != {"ss": ("200p", 52.5), "ff": ("0", 58.0)}:
            raise AssertionError(f"least by group of {order}: {least}")
        greatest = records.worst_by_group(order, "max")
        if greatest != {"ss": ("20p", 61.0), "ff": ("150p", 60.0)}:
            raise AssertionError(f"greatest by group of {order}: {greatest}")
    fails(lambda: records.worst_by_group(triples, "median"), "unknown sense", (ValueError,))


def openloop_case(corner, load, pm_deg, gain_margin_db, failed=None):
    figures = {"pm_deg": pm_deg, "gain_margin_db": gain_margin_db}
    return {"bench": "openloop", "corner": corner, "load": load, "note": None, "failed": failed,
            "figures": {name: value for name, value in figures.items() if value is not None}, "verdicts": {}}


def test_load_minima():
    # Take each corner's least margins over the loads, in both orders
    cases = [openloop_case("tt_1p20V_27C", "0", 64.3, 25.2), openloop_case("tt_1p20V_27C", "200p", 57.5, 8.5),
             openloop_case("tt_1p20V_27C", "100p", 61.3, 12.7),
             openloop_case("ss_1p14V_m20C_bcs", "20p", 62.5, 18.3),
             openloop_case("ss_1p14V_m20C_bcs", "200p", 50.4, 5.0)]
    for order in (cases, cases[::-1]):
        phase = crossings.load_minima(order, "pm_deg")
        if phase != {"tt_1p20V_27C": ("200p", 57.5, 3, 3), "ss_1p14V_m20C_bcs": ("200p", 50.4, 2, 2)}:
            raise AssertionError(f"least phase margins {phase}")
        gain = crossings.load_minima(order, "gain_margin_db")
        if gain["ss_1p14V_m20C_bcs"] != ("200p", 5.0, 2, 2):
            raise AssertionError(f"least gain margin {gain}")
    text = crossings.load_section(cases)
    row = [line for line in text.splitlines() if line.startswith("ss_1p14V_m20C_bcs ")][0]
    if row.split()[3:] != ["met", "5", "200p", "missed"]:
        raise AssertionError(f"a gain margin of 5 dB against 6 dB does not read missed: {row}")

    # Read a corner with a failed load and one with a missing figure as incomplete
    broken = cases + [openloop_case("ff_1p32V_85C", "0", None, None, failed="timestep too small"),
                      openloop_case("ff_1p32V_85C", "200p", 51.6, 8.4),
                      openloop_case("ff_1p32V_m20C", "0", 64.0, None),
                      openloop_case("ff_1p32V_m20C", "200p", 54.7, 6.1)]
    phase = crossings.load_minima(broken, "pm_deg")
    if phase["ff_1p32V_85C"] != ("200p", 51.6, 1, 2):
        raise AssertionError(f"a failed load is not counted: {phase['ff_1p32V_85C']}")
    text = crossings.load_section(broken)
    for corner in ("ff_1p32V_85C", "ff_1p32V_m20C"):
        row = [line for line in text.splitlines() if line.startswith(corner + " ")][0]
        if "1 of 2 loads read" not in row:
            raise AssertionError(f"an incomplete corner reads as judged: {row}")
    margin = ("openloop", "gain_margin_db", None, 6.0, "every load")
    cells = [crossings.margin_cell(case, margin) for case in broken[-4:]]
    if cells != ["failed", "met", "missing", "met"]:
        raise AssertionError(f"margin cells {cells}")


def test_row_scope():
    limits = records.Variant(records.DEFAULT_CONFIG).settings
    rows = {row["name"]: row for row in limits["spec"]}
    checks = [("supply_current", "ff_1p32V_85C", None, False), ("supply_current", "tt_1p20V_27C", None, True),
              ("phase_margin", "ff_1p32V_85C", "150p", False), ("phase_margin", "ff_1p32V_85C", "20p", True),
              ("dc_gain", "ss_1p14V_m20C_bcs", "100p", True),
              ("gain_margin", "ff_1p32V_m20C", "200p", False), ("gain_margin", "ff_1p32V_m20C", "100p", True),
              ("load_range_gain_margin", "ff_1p32V_m20C", "150p", True),
              ("load_range_gain_margin", "ff_1p32V_m20C", "200p", True),
              ("load_range_gain_margin", "ff_1p32V_m20C", "100p", False)]
    for name, corner, load, want in checks:
        if records.row_applies(rows[name], corner, load) != want:
            raise AssertionError(f"{name} at {corner} {load}")


# Mismatch records

def fake_signoff(logs):
    """A stand-in for records.simulate that writes the given run logs, {seed or None: text}, and no others."""
    def simulate(bench, corner, out, config, at=None, samples=None, schematic=False):
        for sample, text in logs.items():
            if (sample is None) != (samples in (None, 0)):
                continue
            folder = os.path.join(out, "spec", bench, corner + (f"_sample_{sample}" if sample else ""))
            os.makedirs(folder)
            write(folder, "run.log", text)
        return 0, "Not a sign-off. Schematic of hiprailbuffer_bias; runs in build\n"
    return simulate


def test_current_spread():
    stats = mismatch.current_spread([210.0, 230.0, 220.0, 180.0], 220.0)
    close(stats["mean"], 210.0, 1e-9, "mean")
    close(stats["sigma"], math.sqrt(1400 / 3), 1e-9, "sigma")
    close(stats["three_sigma"], 210.0 + 3 * math.sqrt(1400 / 3), 1e-9, "mean + 3 sigma")
    if stats["above"] != 1:
        raise AssertionError(f"{stats['above']} above 220 uA, want 1 (220 itself is not above)")
    fails(lambda: mismatch.current_spread([200.0], 220.0), "one sample", (ValueError,))


def test_mismatch_netlists():
    drawn = records.Variant(records.DEFAULT_CONFIG)
    schematic_only = records.Variant("signoff/hiprailbuffer_hv.toml")
    if not drawn.drawn or schematic_only.drawn:
        raise AssertionError(f"drawn reads {drawn.drawn} for 1.2 V and {schematic_only.drawn} for hv")
    keys = [job[0] for job in mismatch.runs(drawn)]
    if keys != ["offset_extracted", "offset_schematic", "psrr"] or mismatch.current_run(drawn) != "offset_extracted":
        raise AssertionError(f"1.2 V runs {keys}, supply current from {mismatch.current_run(drawn)}")
    jobs = mismatch.runs(schematic_only)
    if [job[0] for job in jobs] != ["offset_schematic", "psrr"] or not all(job[4] for job in jobs):
        raise AssertionError(f"hv runs {jobs}, which must all be on the schematic")
    if mismatch.current_run(schematic_only) != "offset_schematic":
        raise AssertionError("the hv supply current is not taken from the schematic run")


def test_mismatch_samples():
    logs = {None: "offset_mv = 1.0e-01\nidd_ua = 1.9e+02\n",
            1: "offset_mv = 5.0e-01\nidd_ua = 2.0e+02\n",
            2: "offset_mv = 2.0e-01x\nidd_ua = 2.1e+02\n",
            3: "offset_mv = -3.0e-01\n",
            5: "offset_mv = 1.0e-01\nidd_ua = 2.3e+02\n"}
    variant = records.Variant(records.DEFAULT_CONFIG)
    keep = records.simulate
    with tempfile.TemporaryDirectory() as folder:
        records.simulate, variant.work = fake_signoff(logs), folder
        try:
            result = mismatch.run(variant, ("offset_extracted", "offset", TYPICAL, 5, False, ["offset_mv", "idd_ua"]))
        finally:
            records.simulate = keep
    if sorted(result["failed"]) != [2, 4]:
        raise AssertionError(f"failed seeds {sorted(result['failed'])}, want the garbled 2 and the absent 4")
    close(result["nominal"]["offset_mv"], 0.1, 1e-12, "nominal offset")
    if mismatch.missing_seeds(result, "idd_ua") != [2, 3, 4]:
        raise AssertionError(f"seeds missing idd_ua {mismatch.missing_seeds(result, 'idd_ua')}")
    if sorted(mismatch.values_of(result, "idd_ua", 3)) != [1]:
        raise AssertionError("seeds past the count were read")
    text = mismatch.failed_section([result])
    if "2.0e-01x" not in text or "no run folder" not in text:
        raise AssertionError(f"the failed seeds are not listed: {text}")
    current = mismatch.current_section([result], TYPICAL, variant).splitlines()
    if not any(line.startswith("1 to 5 ") and line.split()[3] == "2" for line in current):
        raise AssertionError(f"the supply current row does not read 2 of 5 seeds: {current}")
    table = mismatch.samples_section([result], TYPICAL)
    if not any(line.startswith("4 ") and "failed" in line for line in table.splitlines()):
        raise AssertionError("seed 4 does not read failed in the samples table")
    if not any(line.startswith("3 ") and "missing" in line for line in table.splitlines()):
        raise AssertionError("seed 3 does not read missing in the samples table")


# Pages keep failures

def test_crossings_page():
    variant = records.Variant(records.DEFAULT_CONFIG)
    good = {"bench": "psrr", "corner": "ss_1p14V_m20C", "load": None, "note": None, "failed": None,
            "figures": {"psrr_dc_db": 61.0}, "verdicts": {"psrr_dc": "met"}}
    broken = {"bench": "psrr", "corner": "tt_1p20V_27C", "load": None, "note": None,
              "failed": "ngspice stopped", "figures": {}, "verdicts": {}}
    text = crossings.page([good, broken], variant, 0.0)
    row = [line for line in text.splitlines() if line.startswith("ss_1p14V_m20C ")][-1]
    if "missing" not in row or "missed" not in row:
        raise AssertionError(f"the missing psrr_100k_db and the missed 63 dB margin are not shown: {row}")
    if "ngspice stopped" not in text:
        raise AssertionError("the failed run is not listed")
    if records.exit_status(["psrr tt: failed"]) != 1 or records.exit_status([]) != 0:
        raise AssertionError("exit status")


def test_kick_budget():
    # Work the charges out by hand: Cm1 x -V1, Cm2 x (VDD - X), overlaps x the gates' moves, Ck x VDD
    capacitors = {"Cm1": 4.0, "Cm2": 7.0, "Ck": 0.5}
    mp, mn = saturation.OUTPUT_DEVICES
    result = {"failed": None, "nodes": {"v1": 0.4, "x": 1.0, "gp": 0.8, "gn": 0.3, "vdd": 1.2},
              "points": {mp: {"cgdol_ff": 30.0}, mn: {"cgdol_ff": 20.0}}}
    budget = saturation.kick_budget(result, capacitors)
    want = {"Cm1": -1.6, "Cm2": 1.4, "MP": 0.012, "MN": -0.006, "Ck": 0.6}
    for name, value in want.items():
        close(budget["charges"][name], value, 1e-12, f"{name} charge")
    close(budget["total"], 0.406, 1e-12, "sum")
    close(budget["without_ck"], -0.194, 1e-12, "sum less Ck")
    close(budget["moves"][20], 406.0 / 31.5, 1e-9, "OUT at 20 pF")
    close(budget["moves"][100], 406.0 / 111.5, 1e-9, "OUT at 100 pF")

    # Refuse a missing level or a failed run
    for name in ("v1", "x", "gp", "gn", "vdd"):
        nodes = dict(result["nodes"], **{name: None})
        if saturation.kick_budget(dict(result, nodes=nodes), capacitors) is not None:
            raise AssertionError(f"a budget without {name}")
    if saturation.kick_budget(dict(result, failed="ngspice stopped"), capacitors) is not None:
        raise AssertionError("a budget from a failed run")

    # Write a failed corner as a row of missing figures beside a read one
    text = saturation.kick_section([dict(result, corner="good"), dict(result, corner="broken", failed="stopped")],
                                   capacitors)
    broken = [line for line in text.splitlines() if line.startswith("broken ")]
    good = [line for line in text.splitlines() if line.startswith("good ")]
    if len(broken) != 1 or broken[0].split().count("missing") != 13 or len(good) != 1 or "+0.406" not in good[0]:
        raise AssertionError(f"kick table rows: {good} {broken}")

    # Read the capacitors from their cap_cmim lines, and refuse a netlist without one of them
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "core.sp")
        write(folder, "core.sp", "XCM1 Z OUT cap_cmim w=20u l=10u ; note\nXCM2 X OUT cap_cmim w=10u l=10u\n"
                                 "XCK SLEEP OUT cap_cmim w=4u l=5u\n")
        found = saturation.kick_capacitors(path)
        close(found["Cm1"], 0.3, 1e-12, "Cm1")
        close(found["Cm2"], 0.15, 1e-12, "Cm2")
        close(found["Ck"], 0.03, 1e-12, "Ck")
        write(folder, "core.sp", "XCM1 Z OUT cap_cmim w=20u l=10u\nXCM2 X OUT cap_cmim w=10u l=10u\n")
        fails(lambda: saturation.kick_capacitors(path), "no Ck", (KeyError,))


# Configurations

HV_CONFIG = """\
include = "signoff/hiprailbuffer_hv.limits.toml"

[library]
cells = ["hiprailbuffer_bias", "hiprailbuffer_core"]
schematic = "circuit/hv/{cell}.sp"
"""

HV_CORE = """\
.subckt hiprailbuffer_core VDD VSS INP INN OUT BP BN BPC BNC BPS SLEEP SLEEPB
XOUT VDD VSS GP GN OUT output_stage_hv
XCLASSAB VDD VSS GP GN BN BPS classab_control_hv
.ends hiprailbuffer_core

.subckt output_stage_hv VDD VSS GP GN OUT
XMP OUT GP VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMN OUT GN VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
.ends output_stage_hv

.subckt classab_control_hv VDD VSS GP GN BN BPS
XMS1 GP BN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMS2 GN BPS VDD VDD sg13_hv_pmos w=2u l=2u ng=1
.ends classab_control_hv
"""

HV_BIAS = """\
.subckt hiprailbuffer_bias VDD VSS IREF PD BP BN BPC BNC BPS SLEEP SLEEPB
XMR BN BN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
.ends hiprailbuffer_bias
"""


def copy_into(folder, name):
    os.makedirs(os.path.dirname(os.path.join(folder, name)), exist_ok=True)
    shutil.copy(os.path.join(ROOT, name), os.path.join(folder, name))


def hv_project(folder):
    """A project in folder with the locked hv limits, the hv crossings, a stand-in hv configuration and small hv
    cells, so that the test does not follow the hv circuit as it is being written."""
    for name in ("signoff/hiprailbuffer_hv.limits.toml", "records/crossings_hv.toml", "circuit/hiprailbuffer.sp",
                 saturation.RAIL_SOURCE):
        copy_into(folder, name)
    write(os.path.join(folder, "signoff"), "hiprailbuffer_hv.toml", HV_CONFIG)
    os.makedirs(os.path.join(folder, "circuit", "hv"))
    write(os.path.join(folder, "circuit", "hv"), "hiprailbuffer_core.sp", HV_CORE)
    write(os.path.join(folder, "circuit", "hv"), "hiprailbuffer_bias.sp", HV_BIAS)
    return records.Variant("signoff/hiprailbuffer_hv.toml", root=folder)


def expect(got, want, label):
    if got != want:
        raise AssertionError(f"{label}: {got!r}, want {want!r}")


def test_known_configs():
    # Read the 1.2 V configuration and its crossings
    variant = records.Variant(records.DEFAULT_CONFIG)
    expect(variant.corners, ["tt_1p20V_27C", "ss_1p14V_m20C", "ss_1p14V_85C", "ff_1p32V_m20C", "ff_1p32V_85C"],
           "1.2 V corners")
    expect(variant.typical, "tt_1p20V_27C", "1.2 V typical")
    expect(variant.slow_cold, "ss_1p14V_m20C", "1.2 V slow cold corner")
    expect(variant.circuit, "circuit", "1.2 V circuit folder")
    expect(variant.page("crossings.rst"), "doc/crossings.rst", "1.2 V page")
    expect(variant.work, os.path.join(ROOT, "build", "records"), "1.2 V run folder")
    expect(variant.crossings, "records/crossings.toml", "1.2 V crossings")
    expect(variant.crossing_corners, ["ss_1p14V_m20C_bcs", "ff_1p14V_85C_bcs", "ff_1p14V_85C_wcs",
                                      "ff_1p32V_m20C_reswcs"], "1.2 V crossings")
    expect(variant.bench_deck("saturation"), "benches/saturation.sp", "1.2 V saturation deck")
    expect(variant.command("crossings"), "make crossings", "1.2 V command")
    close(saturation.headroom_budget_mv(variant), 545.0, 1e-9, "1.2 V headroom budget")

    # Read the hv limits and crossings through a stand-in configuration
    with tempfile.TemporaryDirectory() as folder:
        variant = hv_project(folder)
        expect(variant.corners, ["tt_3p30V_27C", "ss_3p00V_m20C", "ss_3p00V_85C", "ff_3p60V_m20C", "ff_3p60V_85C"],
               "hv corners")
        expect(variant.typical, "tt_3p30V_27C", "hv typical")
        expect(variant.slow_cold, "ss_3p00V_m20C", "hv slow cold corner")
        expect(variant.circuit, "circuit/hv", "hv circuit folder")
        expect(variant.page("saturation.rst"), "doc/hv/saturation.rst", "hv page")
        expect(variant.work, os.path.join(folder, "build", "hv", "records"), "hv run folder")
        expect(variant.crossings, "records/crossings_hv.toml", "hv crossings")
        expect(variant.crossing_corners, ["ss_3p00V_m20C_bcs", "ff_3p00V_85C_bcs", "ff_3p00V_85C_wcs",
                                          "ff_3p60V_m20C_reswcs"], "hv crossings")
        expect(variant.bench_deck("saturation"), "build/hv/saturation.sp", "hv saturation deck")
        expect(variant.command("saturation"), "make saturation CONFIG=signoff/hiprailbuffer_hv.toml", "hv command")
        close(saturation.headroom_budget_mv(variant), 1475.0, 1e-9, "hv headroom budget")
        swing = [row for row in variant.settings["spec"] if row["figure"].startswith("swing.")]
        if "a 3.0 V supply" not in crossings.supply_sentence(swing):
            raise AssertionError(f"swing supply: {crossings.supply_sentence(swing)}")

        # Write an hv deck from the variant's cells below the top cell of circuit/
        devices = saturation.flatten(saturation.read_subckts(saturation.circuit_files(variant)), saturation.TOP,
                                     "xdut", saturation.TOP_NETS)
        kinds = sorted((device["name"], device["polarity"]) for device in devices)
        expect(kinds, [("XBIAS.XMR", "nmos"), ("XCORE.XCLASSAB.XMS1", "nmos"), ("XCORE.XCLASSAB.XMS2", "pmos"),
                       ("XCORE.XOUT.XMN", "nmos"), ("XCORE.XOUT.XMP", "pmos")], "hv devices")
        deck = saturation.deck(devices, variant.circuit, saturation.top_file(variant))
        for line in ("* Generated by records/saturation.py from circuit/hv/*.sp; edit the script, not this deck",
                     ".include circuit/hiprailbuffer.sp", "print @n.xdut.xcore.xout.xmp.nsg13_hv_pmos[vdss]"):
            if line not in deck.splitlines():
                raise AssertionError(f"the hv deck lacks '{line}'")


def test_refused_configs():
    with tempfile.TemporaryDirectory() as folder:
        copy_into(folder, "signoff/hiprailbuffer.limits.toml")
        write(folder, "good.toml", 'include = "signoff/hiprailbuffer.limits.toml"\n'
                                   '[library]\nschematic = "circuit/{cell}.sp"\n')
        records.Variant("good.toml", root=folder)
        write(folder, "no_tt.toml", '[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.14\ntemp = -20\n'
                                    '[library]\nschematic = "circuit/{cell}.sp"\n')
        write(folder, "two_tt.toml", 'include = "signoff/hiprailbuffer.limits.toml"\n'
                                     '[[corner]]\nname = "tt_hot"\nprocess = "tt"\nvdd = 1.2\ntemp = 85\n'
                                     '[library]\nschematic = "circuit/{cell}.sp"\n')
        write(folder, "garbled.toml", '[[corner]\nname = "tt"\n')
        write(folder, "no_library.toml", 'include = "signoff/hiprailbuffer.limits.toml"\n')
        write(folder, "outside.toml", 'include = "signoff/hiprailbuffer.limits.toml"\n'
                                      '[library]\nschematic = "cells/{cell}.sp"\n')
        write(folder, "loop.toml", 'include = "loop.toml"\n')
        write(folder, "missing_include.toml", 'include = "signoff/none.limits.toml"\n')
        for name in ("no_tt.toml", "two_tt.toml", "garbled.toml", "no_library.toml", "outside.toml", "loop.toml",
                     "missing_include.toml", "none.toml"):
            fails(lambda: records.Variant(name, root=folder), name, (records.ConfigError,))
        try:
            records.Variant("no_tt.toml", root=folder)
        except records.ConfigError as error:
            if "tt" not in str(error):
                raise AssertionError(f"the message does not name the missing tt corner: {error}")

        # Refuse the hv crossings without its configuration
        copy_into(folder, "records/crossings_hv.toml")
        write(folder, "hv.toml", 'include = "signoff/hiprailbuffer.limits.toml"\n'
                                 '[library]\nschematic = "circuit/hv/{cell}.sp"\n')
        fails(lambda: records.Variant("hv.toml", root=folder).crossing_corners, "hv crossings without hv",
              (records.ConfigError,))

        # Refuse the ratio record on any variant but the 1.2 V one
        fails(lambda: ratio.check_config(records.Variant("hv.toml", root=folder)), "ratio on hv",
              (records.ConfigError,))
    ratio.check_config(records.Variant(records.DEFAULT_CONFIG))

    # Stop a record with a message, and exit 2, on a missing or garbled configuration
    with tempfile.TemporaryDirectory() as folder:
        garbled = write(folder, "garbled.toml", "include = \n")
        for config in (os.path.join(folder, "none.toml"), garbled):
            for module in (crossings, datasheet, mismatch, saturation, stress, wake_records, ratio):
                message = io.StringIO()
                with contextlib.redirect_stderr(message):
                    try:
                        module.main(["--list", config])
                    except SystemExit as stop:
                        if stop.code != 2 or os.path.basename(config) not in message.getvalue():
                            raise AssertionError(f"{module.__name__} stopped with {stop.code}: {message.getvalue()}")
                        continue
                raise AssertionError(f"{module.__name__} ran on {config}")


def test_case_lists():
    variant = records.Variant(records.DEFAULT_CONFIG)
    runs = crossings.jobs(variant)
    expect(len(runs), 72, "1.2 V crossings runs")
    expect(sorted({corner for _, corner, _ in runs}), sorted(variant.all_corners), "1.2 V crossings corners")
    expect(datasheet.jobs(variant)[30], ("openloop", "ff_1p14V_85C_bcs", "150p"), "1.2 V datasheet crossing")
    expect(len(datasheet.jobs(variant)), 36, "1.2 V datasheet runs")
    expect([(key, corner) for key, _, corner, *_ in mismatch.runs(variant)],
           [("offset_extracted", TYPICAL), ("offset_schematic", TYPICAL), ("psrr", "ss_1p14V_m20C")],
           "1.2 V mismatch runs")
    expect(sorted({corner for _, corner, _ in wake_records.jobs(variant)}), ["ss_1p14V_m20C", TYPICAL],
           "1.2 V wake corners")

    with tempfile.TemporaryDirectory() as folder:
        variant = hv_project(folder)
        runs = crossings.jobs(variant)
        expect(len(runs), 72, "hv crossings runs")
        expect(sorted({corner for _, corner, _ in runs}), sorted(variant.all_corners), "hv crossings corners")
        expect(datasheet.jobs(variant)[30], ("openloop", "ff_3p00V_85C_bcs", "150p"), "hv datasheet crossing")
        expect(mismatch.runs(variant)[-1][2], "ss_3p00V_m20C", "hv psrr corner")
        expect(sorted({corner for _, corner, _ in wake_records.jobs(variant)}), ["ss_3p00V_m20C", "tt_3p30V_27C"],
               "hv wake corners")

    # List the runs of the 1.2 V records from their command lines
    for module in (crossings, datasheet, mismatch, saturation, stress, wake_records, ratio):
        listing = io.StringIO()
        with contextlib.redirect_stdout(listing):
            code = module.main(["--list", records.DEFAULT_CONFIG])
        last = listing.getvalue().splitlines()[-1]
        if code != 0 or "runs" not in last:
            raise AssertionError(f"{module.__name__} --list: exit {code}, '{last}'")


TESTS = [test_saturation_margin, test_operating_point, test_flatten, test_idle_current, test_transient_currents,
         test_logs, test_signoff_output, test_statistics, test_regularized_gamma, test_chi_square_quantile,
         test_sigma_interval, test_worst, test_worst_by_group, test_load_minima, test_row_scope, test_current_spread,
         test_mismatch_netlists, test_mismatch_samples, test_crossings_page, test_kick_budget, test_known_configs, test_refused_configs,
         test_case_lists, test_rails]


def main():
    failed = 0
    print("design records: parsing and statistics")
    for test in TESTS:
        try:
            test()
            print(f"  {test.__name__}: pass")
        except (AssertionError, KeyError, ValueError, records.LogError, records.ConfigError) as error:
            print(f"  FAIL {test.__name__}: {error}")
            failed += 1
    print("records: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
