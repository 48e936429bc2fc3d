#!/usr/bin/env python3
"""Terminal voltages of every MOS device"""

import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy

import records
import saturation

# The kit states its thick-oxide (sg13_hv) parameters for a 3.3 V supply. Thin-oxide devices are held against the
# corner's own supply.
HV_RATING = 3.3
FLAG_MARGIN = 0.001

QUANTITIES = {"vgs": ("gate", "source"), "vds": ("drain", "source"), "vgd": ("gate", "drain"),
              "vbs": ("bulk", "source")}
LABELS = {"vgs": "VGS", "vds": "VDS", "vgd": "VGD", "vbs": "VBS"}
TERMINALS = ("drain", "gate", "source", "bulk")
RAW = "stress.raw"

# Feed the follower as the wake bench does: bond resistance on the supply, PD through 1 kOhm, mid-rail through
# 100 Ohm, INP through 1 kOhm, IREF from a PMOS mirror leg
MIRROR = """\
XMB1 irefd irefd vdd vdd sg13_hv_pmos w=16u l=1u ng=2
XMB2 iref irefd vdd vdd sg13_hv_pmos w=16u l=1u ng=2
"""

SETTLE = """\
* Supply through its bond resistance, PD held low through a logic driver's resistance
VSUP sup 0 {vdd}
RSUP sup vdd 0.5
RPD pd 0 1k

* Mid-rail source, and the input stepping 0.2 V up onto mid-rail at 1 us with a 5 ns edge
VMID mid_src 0 {vdd/2}
RMID mid_src mid 100
VIN in_src 0 PWL(0 {vdd/2 - 0.2} 1u {vdd/2 - 0.2} 1.005u {vdd/2})
RIN in_src inp 1k

* IREF from a PMOS mirror leg
IB irefd 0 5u
""" + MIRROR

WAKE = """\
* Supply ramped from 0 in 10 us through its bond resistance
VSUP sup 0 PWL(0 0 10u {vdd})
RSUP sup vdd 0.5

* PD high with the supply, low at 30 us and high again at 40 us, 1 ns edges
VPD pd_src 0 PWL(0 0 10u {vdd} 30u {vdd} 30.001u 0 40u 0 40.001u {vdd})
RPD pd_src pd 1k

* Mid-rail source and the input
VMID mid_src 0 PWL(0 0 10u {vdd/2})
RMID mid_src mid 100
RIN mid_src inp 1k

* IREF from a PMOS mirror leg, ramped with the supply
IB irefd 0 PWL(0 0 10u 5u)
""" + MIRROR

POWER_UP = """\
* Supply ramped from 0 in 10 us through its bond resistance, PD held low through a logic driver's resistance
VSUP sup 0 PWL(0 0 10u {vdd})
RSUP sup vdd 0.5
RPD pd 0 1k

* Mid-rail source and the input
VMID mid_src 0 PWL(0 0 10u {vdd/2})
RMID mid_src mid 100
RIN mid_src inp 1k

* IREF from a PMOS mirror leg, ramped with the supply
IB irefd 0 PWL(0 0 10u 5u)
""" + MIRROR

FOLLOWER = """\
* Follower into 20 kOhm and cload
XDUT vdd 0 inp out out iref pd hiprailbuffer
RL out mid 20k
CL out 0 {cload}
"""

BENCHES = {
    "stress_settle": {"label": "settle", "title": "0.2 V step onto mid-rail", "fixture": SETTLE,
                      "analysis": "tran 2n 6u", "loads": ["100p"],
                      "words": "0.2 V step onto mid-rail at 1 us with the supply on from the start, to 6 us"},
    "stress_wake": {"label": "wake", "title": "power-up, wake-up and power-down", "fixture": WAKE,
                    "analysis": "tran 2n 50u 0 5n", "loads": ["20p", "100p"],
                    "words": "supply ramped from 0 in 10 us with PD high, PD low at 30 us and high at 40 us, to 50 us"},
    "stress_power_up": {"label": "power-up", "title": "power-up with PD low", "fixture": POWER_UP,
                        "analysis": "tran 2n 20u 0 5n", "loads": ["20p", "100p"],
                        "words": "supply ramped from 0 in 10 us with PD low, to 20 us"},
}


# Corners and references

def stress_corners(variant):
    """The ff corners at the highest supply among them."""
    fast = [variant.corner_settings[name] for name in variant.corners
            if variant.corner_settings[name]["process"] == "ff"]
    if not fast:
        raise records.ConfigError(f"{variant.config} has no corner with process ff")
    top = max(corner["vdd"] for corner in fast)
    return [corner["name"] for corner in fast if corner["vdd"] == top]


def reference(device, supply):
    """The voltage that a device's figures are held against."""
    return HV_RATING if "_hv_" in device["model"] else supply


def above(device, value, supply):
    return abs(value) > reference(device, supply) + FLAG_MARGIN


# Decks

def out_folder(variant):
    return os.path.join(variant.work, "stress")


def nets(devices):
    return sorted({device[end] for device in devices for end in TERMINALS} - {"0"})


def control(devices, analysis):
    """The control lines that run one transient and write the terminal voltages of these devices."""
    probes = [f"v({net})" for net in nets(devices)]
    lines = ["set filetype=binary", "",
             "* Count the probed devices",
             f"let mos_devices = {len(devices)}",
             "print mos_devices",
             "",
             "* Save the terminals of every device and nothing else"]
    lines += ["save " + " ".join(probes[start:start + 8]) for start in range(0, len(probes), 8)]
    lines += [analysis, "",
              "* Keep the waveforms for the record",
              f"write {RAW}"]
    return lines


def deck(bench, devices, circuit="circuit", top=os.path.join("circuit", saturation.TOP_FILE)):
    """The deck of one transient for these devices."""
    setting = BENCHES[bench]
    lines = [f"* hiprailbuffer terminal voltages, {setting['title']}",
             f"* Generated by records/stress.py from {circuit}/*.sp; edit the script, not this deck",
             "",
             f".include {top}",
             ".param cload=100p",
             "",
             setting["fixture"],
             FOLLOWER,
             ".control"]
    lines += control(devices, setting["analysis"])
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Waveforms

def read_raw(path):
    """The vectors of an ngspice binary raw file of real data, as {name: array}, or raise LogError."""
    if not os.path.isfile(path):
        raise records.LogError(f"no waveform file {path}")
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise records.LogError(f"{path} has no binary data")

    # Read the header's counts and variable names
    fields, names, listing = {}, [], False
    for line in data[:marker].decode(errors="replace").splitlines():
        if listing and line.startswith("\t"):
            words = line.split()
            if len(words) < 2:
                raise records.LogError(f"{path}: variable line '{line.strip()}'")
            names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        listing = key.strip() == "Variables"
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise records.LogError(f"{path} has no variable or point count") from None
    if fields.get("Flags") != "real":
        raise records.LogError(f"{path} holds '{fields.get('Flags')}' data, not real")
    if len(names) != count or not names or names[0] != "time":
        raise records.LogError(f"{path} lists {len(names)} variables for {count}, starting {names[:1]}")
    if points < 2:
        raise records.LogError(f"{path} holds {points} points")

    # Read the points, which must fill the file and be finite
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise records.LogError(f"{path} holds {len(body)} bytes of data for {count} variables at {points} points")
    values = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    if not numpy.all(numpy.isfinite(values)):
        raise records.LogError(f"{path} holds a value that is not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


def level(waves, net):
    if net == "0":
        return numpy.zeros_like(waves["time"])
    try:
        return waves[f"v({net})"]
    except KeyError:
        raise records.LogError(f"the waveforms have no v({net})") from None


def extremes(devices, waves):
    """Each device's largest VGS, VDS, VGD and VBS in magnitude, as {name: {quantity: (signed volts, time)}}."""
    found = {}
    for device in devices:
        levels = {end: level(waves, device[end]) for end in TERMINALS}
        found[device["name"]] = {}
        for quantity, (plus, minus) in QUANTITIES.items():
            difference = levels[plus] - levels[minus]
            index = int(numpy.argmax(numpy.abs(difference)))
            found[device["name"]][quantity] = (float(difference[index]), float(waves["time"][index]))
    return found


def read_run(folder, devices):
    """The extremes of one run from its log and waveforms, or raise LogError."""
    text = records.read_log(os.path.join(folder, "run.log"))
    count = records.figures(text, folder).get("mos_devices")
    if count != len(devices):
        raise records.LogError(f"the log reports {count} devices, the circuit has {len(devices)}; the deck is stale")
    return extremes(devices, read_raw(os.path.join(folder, RAW)))


# Picks

def largest(cases):
    """The largest magnitude of each device's quantities over the runs that were read, as
    {name: {quantity: {"value", "time", "case"}}}."""
    found = {}
    for case in cases:
        if case["failed"]:
            continue
        for name, figures in case["extremes"].items():
            for quantity, (value, moment) in figures.items():
                best = found.setdefault(name, {}).get(quantity)
                if best is None or abs(value) > abs(best["value"]):
                    found[name][quantity] = {"value": value, "time": moment, "case": case}
    return found


def overall(picks, quantity):
    """The device with the largest magnitude of one quantity, and its pick."""
    pairs = [(name, figures[quantity]) for name, figures in picks.items() if quantity in figures]
    if not pairs:
        raise ValueError(f"no {quantity} was read")
    return max(pairs, key=lambda pair: abs(pair[1]["value"]))


def flagged(devices, picks):
    """Every (device, quantity, pick) above the device's reference."""
    found = []
    for device in devices:
        for quantity in QUANTITIES:
            pick = picks.get(device["name"], {}).get(quantity)
            if pick and above(device, pick["value"], pick["case"]["supply"]):
                found.append((device, quantity, pick))
    return found


# Runs

def jobs(variant):
    """Every (bench, corner, load) run."""
    return [(bench, corner, load) for bench in BENCHES for corner in stress_corners(variant)
            for load in BENCHES[bench]["loads"]]


def run_case(variant, devices, job):
    bench, corner, load = job
    out = os.path.join(out_folder(variant), bench, f"{corner}_{load}")
    code, output = records.simulate(bench, corner, out, variant.crossings, at=f"cload={load}", schematic=True)
    case = {"bench": bench, "corner": corner, "load": load, "supply": variant.corner_settings[corner]["vdd"],
            "extremes": {}, "failed": None, "note": records.netlist_note(output)}
    folders = [path for name, path in records.run_folders(out, bench).items() if records.sample_number(name) is None]
    try:
        if len(folders) != 1:
            raise records.LogError(f"{len(folders)} run folders; signoff: {records.last_line(output)}")
        case["extremes"] = read_run(folders[0], devices)
    except records.LogError as error:
        case["failed"] = str(error)
    label = f"{BENCHES[bench]['label']} {corner} {load}"
    records.progress(f"{label}: " + (f"failed, {case['failed']}" if case["failed"] else f"signoff exit {code}"))
    return case


# Page

def volts(value):
    return f"{abs(value):.3f}"


def beyond(pick):
    return f"{1000 * (abs(pick['value']) - pick['case']['supply']):+.0f}"


def where(pick):
    case = pick["case"]
    return (f"{BENCHES[case['bench']]['label']}, {case['load'].replace('p', ' pF')}, {case['corner']}, "
            f"{1e6 * pick['time']:.3f} us")


def reference_words(devices, variant):
    models = {device["model"] for device in devices}
    hv = any("_hv_" in model for model in models)
    lv = any("_hv_" not in model for model in models)
    words = []
    if hv:
        words.append(f"The sg13_hv devices are held against {HV_RATING:g} V, the supply for which the kit states "
                     "its thick-oxide parameters.")
    if lv:
        words.append("The sg13_lv devices are held against the corner's supply.")
    words.append(f"A figure more than {1000 * FLAG_MARGIN:g} mV above its reference is flagged.")
    return " ".join(words)


def page(devices, cases, elapsed, variant):
    corners = stress_corners(variant)
    supplies = sorted({variant.corner_settings[corner]["vdd"] for corner in corners})
    notes = sorted({case["note"] for case in cases if case["note"]})
    decks = ", ".join(f"``{variant.bench_deck(bench)}``" for bench in BENCHES)
    picks = largest(cases)
    by_name = {device["name"]: device for device in devices}

    text = records.heading("Terminal voltages", "=")
    text += f"""
This page is generated by ``{variant.command("stress")}`` (``records/stress.py``) from {records.revision()}. If you need to change it, edit the script and run the target again. The script writes {decks} from the devices in ``{variant.circuit}/*.sp`` and runs each by ``signoff sim {variant.crossings} BENCH --corner CORNER --at cload=LOAD --schematic`` at {" and ".join(corners)}, the fast corners at {records.volts(supplies[-1])} V. signoff reported the netlists as follows: {"; ".join(notes) if notes else "nothing"}. The {len(cases)} runs took {elapsed:.0f} s.

Each deck feeds the follower as the wake bench does. The supply comes through 0.5 Ohm, PD through 1 kOhm, mid-rail through 100 Ohm and INP through 1 kOhm, IREF comes from a leg of an sg13_hv_pmos mirror, and OUT drives 20 kOhm to mid-rail and the load to VSS. The mirror is the testbench's own and is not recorded.

"""
    text += records.table(["Bench", "Transient", "Loads"],
                          [[BENCHES[bench]["label"], BENCHES[bench]["words"],
                            ", ".join(load.replace("p", " pF") for load in BENCHES[bench]["loads"])]
                           for bench in BENCHES])
    text += f"""
VGS, VDS, VGD and VBS of every device are taken from the node voltages at every time point of each run. The tables give magnitudes, and the largest figure keeps the sign that it had (a PMOS that is on has a negative VGS). {reference_words(devices, variant)}

"""
    text += records.heading("Largest figures", "-") + "\n"
    rows = []
    for quantity in QUANTITIES:
        try:
            name, pick = overall(picks, quantity)
        except ValueError:
            rows.append([LABELS[quantity]] + ["missing"] * 6)
            continue
        device = by_name[name]
        limit = reference(device, pick["case"]["supply"])
        rows.append([LABELS[quantity], f"{pick['value']:+.3f}", f"{limit:.2f}",
                     "yes" if above(device, pick["value"], pick["case"]["supply"]) else "no", beyond(pick), name,
                     where(pick)])
    text += records.table(["Figure", "Largest (V)", "Reference (V)", "Above it", "Over VDD (mV)", "Device", "Where"],
                          rows)

    flags = flagged(devices, picks)
    text += "\n" + records.heading("Figures above the reference", "-") + "\n"
    if flags:
        count = len({device["name"] for device, _, _ in flags})
        text += (f"{records.spelled(count).capitalize()} of the {len(devices)} devices see a figure above their "
                 "reference. The over-VDD column gives the magnitude less the corner's supply, so a positive entry "
                 "is a figure beyond the rails.\n\n")
        text += records.table(["Device", "Figure", "Largest (V)", "Reference (V)", "Over VDD (mV)", "Where"],
                              [[device["name"], LABELS[quantity], f"{pick['value']:+.3f}",
                                f"{reference(device, pick['case']['supply']):.2f}", beyond(pick), where(pick)]
                               for device, quantity, pick in flags])
    else:
        text += "No device sees a figure above its reference in the runs that were read.\n"

    text += "\n" + records.heading("Every device", "-") + "\n"
    text += ("The largest magnitude of each figure over every run, in V, and where the device's largest figure "
             "was seen.\n\n")
    rows = []
    for device in devices:
        figures = picks.get(device["name"], {})
        cells = [volts(figures[quantity]["value"]) if quantity in figures else "missing" for quantity in QUANTITIES]
        top = max(figures.items(), key=lambda item: abs(item[1]["value"]), default=None)
        marks = [LABELS[quantity] for quantity in QUANTITIES if quantity in figures
                 and above(device, figures[quantity]["value"], figures[quantity]["case"]["supply"])]
        rows.append([device["name"], device["model"].removeprefix("sg13_")] + cells
                     + [", ".join(marks) or "-", f"{LABELS[top[0]]}, {where(top[1])}" if top else "missing"])
    text += records.table(["Device", "Model"] + [LABELS[quantity] for quantity in QUANTITIES]
                          + ["Above", "Largest at"], rows)

    text += "\n" + records.heading("Each run", "-") + "\n"
    text += "The device with the largest magnitude of each figure in each run, in V.\n\n"
    rows = []
    for case in cases:
        row = [BENCHES[case["bench"]]["label"], case["corner"], case["load"].replace("p", " pF")]
        if case["failed"]:
            rows.append(row + ["failed"] * len(QUANTITIES))
            continue
        for quantity in QUANTITIES:
            name, pick = overall(largest([case]), quantity)
            row.append(f"{volts(pick['value'])} {name} at {1e6 * pick['time']:.3f} us")
        rows.append(row)
    text += records.table(["Bench", "Corner", "Load"] + [LABELS[quantity] for quantity in QUANTITIES], rows)

    failed = [case for case in cases if case["failed"]]
    if failed:
        text += "\n" + records.heading("Failed runs", "-") + "\n"
        text += records.table(["Bench", "Corner", "Load", "Reason"],
                              [[BENCHES[case["bench"]]["label"], case["corner"], case["load"], case["failed"]]
                               for case in failed])
    return text


def main(arguments=None):
    parser = records.argument_parser("Record the largest terminal voltages of every MOS device of a variant.")
    options = parser.parse_args(arguments)
    variant = records.variant_of(parser, options.config)
    try:
        targets = {bench: variant.bench_deck(bench) for bench in BENCHES}
        work = jobs(variant)
    except records.ConfigError as error:
        parser.error(str(error))
    started = time.monotonic()

    # Find every MOS device and write the decks
    paths = saturation.circuit_files(variant)
    devices = saturation.flatten(saturation.read_subckts(paths), saturation.TOP, "xdut", saturation.TOP_NETS)
    if not devices:
        records.progress(f"no MOS device found in {variant.circuit}/")
        return 1
    if options.list:
        for bench, corner, load in work:
            records.progress(f"{BENCHES[bench]['label']} {corner} {load}")
        records.progress(f"{len(work)} runs of {', '.join(targets.values())} ({len(devices)} devices) through "
                         f"{variant.crossings} in {out_folder(variant)}, page {variant.page('stress.rst')}")
        return 0
    for bench, target in targets.items():
        if target.startswith("benches" + os.sep):
            records.progress(f"{variant.crossings} puts the generated deck {target} in benches/; it belongs in build/")
            return 1
        path = os.path.join(variant.root, target)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(deck(bench, devices, variant.circuit, saturation.top_file(variant)))
        records.progress(f"wrote {target} for {len(devices)} devices")

    # Run every transient, two runs at a time
    shutil.rmtree(out_folder(variant), ignore_errors=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        cases = list(pool.map(lambda job: run_case(variant, devices, job), work))

    # Write the page, then report
    records.write_page(variant, "stress.rst", page(devices, cases, time.monotonic() - started, variant))
    picks = largest(cases)
    by_name = {device["name"]: device for device in devices}
    for quantity in QUANTITIES:
        try:
            name, pick = overall(picks, quantity)
        except ValueError:
            continue
        limit = reference(by_name[name], pick["case"]["supply"])
        records.progress(f"largest {LABELS[quantity]}: {pick['value']:+.3f} V against {limit:.2f} V, {name}, "
                         f"{where(pick)}")
    flags = flagged(devices, picks)
    if flags:
        records.progress(f"{len({device['name'] for device, _, _ in flags})} device(s) above the reference:")
        for device, quantity, pick in flags:
            records.progress(f"  {device['name']} {LABELS[quantity]} {pick['value']:+.3f} V, {where(pick)}")
    problems = [f"{BENCHES[case['bench']]['label']} {case['corner']} {case['load']}: {case['failed']}"
                for case in cases if case["failed"]]
    return records.exit_status(problems)


if __name__ == "__main__":
    sys.exit(main())
