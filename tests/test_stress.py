#!/usr/bin/env python3
"""Tests of the stress record"""

import contextlib
import io
import os
import shutil
import sys
import tempfile

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "records"))
sys.path.insert(0, os.path.join(ROOT, "tests"))
from checks import expect_failure  # noqa: E402
import ngspice_tt  # noqa: E402
import records  # noqa: E402
import saturation  # noqa: E402
import stress  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
WORK = os.path.join(ROOT, "build", "tests", "stress")
HV_CONFIG = "signoff/hiprailbuffer_hv.toml"

# Both devices of the test cell are driven from ideal sources, so every figure is known
PAIR_NETS = {"vdd": "vdd", "vss": "0", "a": "a", "b": "b", "c": "c"}
PAIR_SOURCES = """\
VVDD vdd 0 1.2
VA a 0 PWL(0 0.2 1u 0.2 2u 1.0 3u 0.2)
VB b 0 PWL(0 0.6 4u 1.1)
VC c 0 0.3
XDUT vdd 0 a b c stress_pair
"""
# (signed volts, time in us) of each figure
PAIR_EXTREMES = {
    "XN1": {"vgs": (0.8, 4.0), "vds": (0.7, 2.0), "vgd": (0.9, 4.0), "vbs": (-0.3, 0.0)},
    "XP1": {"vgs": (-1.0, 0.0), "vds": (-0.9, 0.0), "vgd": (0.7, 2.0), "vbs": (-0.6, 0.0)},
}
BENCHES_ANALYSIS = {"stress_settle": "tran 2n 6u", "stress_wake": "tran 2n 50u 0 5n",
                    "stress_power_up": "tran 2n 20u 0 5n"}


def close(got, want, tolerance, label):
    if abs(got - want) > tolerance:
        raise AssertionError(f"{label}: {got} against {want}")


def write(folder, name, data):
    path = os.path.join(folder, name)
    with open(path, "wb" if isinstance(data, bytes) else "w") as handle:
        handle.write(data)
    return path


def pair_devices():
    subckts = saturation.read_subckts([os.path.join(CASES, "stress_two_devices.sp")])
    return saturation.flatten(subckts, "stress_pair", "xdut", PAIR_NETS)


def raw_file(names, rows, flags="real", points=None):
    """A binary raw file as ngspice writes it, with time first."""
    lines = ["Title: * test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header = ("\n".join(lines) + "\nBinary:\n").encode()
    return header + numpy.array(rows, dtype="<f8").tobytes()


# Known answer

def test_known_deck():
    devices = pair_devices()
    names = sorted(device["name"] for device in devices)
    if names != ["XN1", "XP1"]:
        raise AssertionError(f"devices {names}")
    folder = os.path.join(WORK, "pair")
    shutil.rmtree(folder, ignore_errors=True)
    deck = (ngspice_tt.header("stress two-device known-answer run")
            + f".include {os.path.join(CASES, 'stress_two_devices.sp')}\n" + PAIR_SOURCES
            + ".control\n" + "\n".join(stress.control(devices, "tran 10n 4u")) + "\n.endc\n.end\n")
    code, _ = ngspice_tt.run(folder, deck, 120)
    if code != 0:
        raise AssertionError(f"ngspice exited {code}")
    found = stress.read_run(folder, devices)
    for name, figures in PAIR_EXTREMES.items():
        for quantity, (value, moment) in figures.items():
            got_value, got_time = found[name][quantity]
            close(got_value, value, 1e-6, f"{name} {quantity}")
            close(1e6 * got_time, moment, 1e-6, f"{name} {quantity} time in us")
    print(f"    XN1 VGS {found['XN1']['vgs'][0]:+.3f} V, XP1 VGS {found['XP1']['vgs'][0]:+.3f} V, as worked out")

    # Refuse the run once its waveforms lack a terminal
    waves = stress.read_raw(os.path.join(folder, stress.RAW))
    del waves["v(c)"]
    expect_failure("waveforms without v(c)", lambda: stress.extremes(devices, waves), (records.LogError,), "    ")


# Picks

def case(bench, corner, extremes, failed=None, supply=3.6):
    return {"bench": bench, "corner": corner, "load": "100p", "supply": supply, "failed": failed,
            "extremes": extremes, "note": None}


def test_largest():
    first = case("stress_wake", "ff_3p60V_85C", {"XA": {"vgs": (-3.2, 30e-6), "vds": (1.0, 1e-6)},
                                                 "XB": {"vgs": (2.0, 2e-6), "vds": (3.5, 40e-6)}})
    second = case("stress_settle", "ff_3p60V_m20C", {"XA": {"vgs": (3.1, 5e-6), "vds": (-1.5, 2e-6)},
                                                     "XB": {"vgs": (-2.5, 1e-6), "vds": (3.4, 3e-6)}})
    broken = case("stress_power_up", "ff_3p60V_85C", {"XA": {"vgs": (9.0, 1e-6)}}, failed="timestep too small")
    for order in ([first, second, broken], [broken, second, first]):
        picks = stress.largest(order)
        expect = {("XA", "vgs"): (-3.2, first), ("XA", "vds"): (-1.5, second), ("XB", "vgs"): (-2.5, second),
                  ("XB", "vds"): (3.5, first)}
        for (name, quantity), (value, source) in expect.items():
            pick = picks[name][quantity]
            if pick["value"] != value or pick["case"] is not source:
                raise AssertionError(f"{name} {quantity}: {pick['value']} from {pick['case']['bench']}")
        name, pick = stress.overall(picks, "vds")
        if (name, pick["value"]) != ("XB", 3.5):
            raise AssertionError(f"largest VDS {name} {pick['value']}")
        name, pick = stress.overall(picks, "vgs")
        if (name, pick["value"], pick["time"]) != ("XA", -3.2, 30e-6):
            raise AssertionError(f"largest VGS {name} {pick['value']}")
    expect_failure("no run read", lambda: stress.overall(stress.largest([broken]), "vgs"), (ValueError,), "    ")


def test_references():
    hv = {"name": "XM", "model": "sg13_hv_nmos"}
    lv = {"name": "XM", "model": "sg13_lv_pmos"}
    for device, value, supply, want in [(hv, 3.30, 3.6, False), (hv, -3.31, 3.6, True), (hv, 3.2, 3.0, False),
                                        (lv, 1.32, 1.32, False), (lv, -1.33, 1.32, True), (lv, 1.25, 1.14, True)]:
        if stress.above(device, value, supply) != want:
            raise AssertionError(f"{device['model']} at {value} V, supply {supply} V: above should be {want}")
    picks = stress.largest([case("stress_wake", "ff_3p60V_85C", {"XM": {"vgs": (3.4, 1e-6), "vds": (3.2, 1e-6)}})])
    flags = [(device["name"], quantity) for device, quantity, _ in stress.flagged([hv], picks)]
    if flags != [("XM", "vgs")]:
        raise AssertionError(f"flags {flags}")


# Logs and waveforms

def test_bad_runs():
    devices = pair_devices()
    time_points = [[0.0, 0.2, 0.6, 0.3, 1.2], [1e-6, 1.0, 0.7, 0.3, 1.2]]
    names = ["time", "v(a)", "v(b)", "v(c)", "v(vdd)"]
    log = "mos_devices = 2\nNote: Simulation executed from .control section\n"
    with tempfile.TemporaryDirectory() as folder:
        expect_failure("no log", lambda: stress.read_run(folder, devices), (records.LogError,), "    ")
        write(folder, "run.log", log)
        expect_failure("no waveforms", lambda: stress.read_run(folder, devices), (records.LogError,), "    ")
        write(folder, stress.RAW, raw_file(names, time_points))
        found = stress.read_run(folder, devices)
        close(found["XN1"]["vds"][0], 0.7, 1e-12, "XN1 VDS from a written file")
        close(found["XN1"]["vds"][1], 1e-6, 1e-18, "time of XN1 VDS from a written file")

        # Refuse a failed, stale or garbled run
        write(folder, "run.log", log + "Error: no such vector v(x)\n")
        expect_failure("ngspice error", lambda: stress.read_run(folder, devices), (records.LogError,), "    ")
        write(folder, "run.log", log.replace("= 2", "= 3"))
        expect_failure("stale deck", lambda: stress.read_run(folder, devices), (records.LogError,), "    ")
        write(folder, "run.log", log.replace("= 2", "= 2x"))
        expect_failure("garbled count", lambda: stress.read_run(folder, devices), (records.LogError,), "    ")
        write(folder, "run.log", log)
        good = raw_file(names, time_points)
        path = os.path.join(folder, stress.RAW)
        for label, data in [("truncated data", good[:-3]), ("no binary section", good.replace(b"Binary:", b"Data:")),
                            ("complex data", raw_file(names, time_points, flags="complex")),
                            ("wrong point count", raw_file(names, time_points, points=3)),
                            ("no point count", good.replace(b"No. Points: 2\n", b"")),
                            ("one point", raw_file(names, time_points[:1])),
                            ("not a number", raw_file(names, [time_points[0], [1e-6, 1.0, float("nan"), 0.3, 1.2]])),
                            ("time not first", raw_file(names[1:] + names[:1], time_points)),
                            ("no v(c)", raw_file(names[:3] + names[4:], [row[:3] + row[4:] for row in time_points]))]:
            write(folder, stress.RAW, data)
            expect_failure(label, lambda: stress.read_run(folder, devices), (records.LogError,), "    ")
        os.remove(path)
        expect_failure("removed waveforms", lambda: stress.read_raw(path), (records.LogError,), "    ")


# Decks and configurations

def test_decks():
    for config, corners in [(records.DEFAULT_CONFIG, ["ff_1p32V_m20C", "ff_1p32V_85C"]),
                            (HV_CONFIG, ["ff_3p60V_m20C", "ff_3p60V_85C"])]:
        variant = records.Variant(config)
        if stress.stress_corners(variant) != corners:
            raise AssertionError(f"{config}: corners {stress.stress_corners(variant)}")
        subckts = saturation.read_subckts(saturation.circuit_files(variant))
        for bench in stress.BENCHES:
            target = variant.bench_deck(bench)
            if not target.startswith(variant.build + os.sep):
                raise AssertionError(f"{config}: {bench} deck {target} is outside {variant.build}/")
            lines = stress.fixture(bench)
            devices = stress.bench_devices(subckts, lines)
            text = stress.deck(bench, devices, lines, variant.circuit).splitlines()
            source = stress.BENCHES[bench]["source"]
            generated = (f"* Generated by records/stress.py from {source} and {variant.circuit}/*.sp; "
                         "edit the script, not this deck")
            for line in (generated, ".include circuit/hiprailbuffer.sp", f"let mos_devices = {len(devices)}",
                         f"write {stress.RAW}", BENCHES_ANALYSIS[bench]):
                if line not in text:
                    raise AssertionError(f"{config}: the {bench} deck lacks '{line}'")
            if [line for line in text if line.startswith(("tran ", "ac ", "op"))] != [BENCHES_ANALYSIS[bench]]:
                raise AssertionError(f"{config}: the {bench} deck keeps an analysis of its bench")
            saved = {word for line in text if line.startswith("save ") for word in line.split()[1:]}
            if saved != {f"v({net})" for net in stress.nets(devices)}:
                raise AssertionError(f"{config}: the {bench} deck saves {len(saved)} nodes")
            supply = next(device["source"] for device in devices if device["name"] == "XCORE.XOUT.XMP")
            if supply != ("vdd_dut" if source.endswith("wake.sp") else "vdd"):
                raise AssertionError(f"{config}: MP's source is {supply} in the {bench} deck")
        print(f"    {config}: {len(devices)} devices, corners {', '.join(corners)}")

    # Hold PD low in the power-up deck, in place of the wake bench's PD source
    lines = stress.fixture("stress_power_up")
    if any(line.startswith("VPD ") for line in lines) or "RPD pd 0 1k" not in lines:
        raise AssertionError("the power-up deck does not hold PD low")
    if stress.fixture("stress_wake")[:3] != lines[:3]:
        raise AssertionError("the power-up deck does not start as the wake bench does")

    # Refuse a bench without a control section or without one PD source to replace
    with tempfile.TemporaryDirectory() as folder:
        os.makedirs(os.path.join(folder, "benches"))
        write(os.path.join(folder, "benches"), "settle.sp", "* title\nVSUP vdd 0 1\n.end\n")
        expect_failure("no control section", lambda: stress.fixture("stress_settle", folder),
                       (records.ConfigError,), "    ")
        write(os.path.join(folder, "benches"), "wake.sp", "* title\nRPD pd 0 1k\n.control\n.endc\n")
        expect_failure("no PD source", lambda: stress.fixture("stress_power_up", folder), (records.ConfigError,),
                       "    ")
        expect_failure("two XDUT lines",
                       lambda: records.instance_nets(["XDUT a b hiprailbuffer"] * 2, "XDUT", ["x", "y"]),
                       (records.ConfigError,), "    ")
        expect_failure("XDUT short of a port",
                       lambda: records.instance_nets(["XDUT a hiprailbuffer"], "XDUT", ["x", "y"]),
                       (records.ConfigError,), "    ")
        nets = records.instance_nets(["* XDUT in a comment", "xdut A b hiprailbuffer"], "XDUT", ["x", "y"])
        if nets != {"x": "a", "y": "b"}:
            raise AssertionError(f"XDUT's nets read {nets}")


def test_command_line():
    # List both variants' runs
    for config in (records.DEFAULT_CONFIG, HV_CONFIG):
        listing = io.StringIO()
        with contextlib.redirect_stdout(listing):
            code = stress.main(["--list", config])
        lines = listing.getvalue().splitlines()
        if code != 0 or len(lines) != 11 or not lines[-1].startswith("10 runs"):
            raise AssertionError(f"--list {config}: exit {code}, {lines[-1:]}")


TESTS = [test_known_deck, test_largest, test_references, test_bad_runs, test_decks, test_command_line]


def main():
    failed = 0
    print("stress record")
    for test in TESTS:
        print(f"  {test.__name__}")
        try:
            test()
            print(f"  {test.__name__}: pass")
        except (AssertionError, KeyError, ValueError, OSError, records.LogError, records.ConfigError) as error:
            print(f"  FAIL {test.__name__}: {error}")
            failed += 1
    print("stress: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
