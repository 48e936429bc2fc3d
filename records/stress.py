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

# Each deck is a bench's own circuit up to its control section, so the record follows the benches. The settle
# bench holds its 100 pF itself, and the wake bench takes the load from the parameter cload.
BENCHES = {
    "stress_settle": {"label": "settle", "title": "0.2 V step onto mid-rail", "source": "benches/settle.sp",
                      "pd_low": False, "cload": False, "analysis": "tran 2n 6u", "loads": ["100p"],
                      "words": "0.2 V step onto mid-rail at 1 us with the supply on from the start, to 6 us"},
    "stress_wake": {"label": "wake", "title": "power-up, wake-up and power-down", "source": "benches/wake.sp",
                    "pd_low": False, "cload": True, "analysis": "tran 2n 50u 0 5n", "loads": ["20p", "100p"],
                    "words": "supply ramped from 0 in 10 us with PD high, PD low at 30 us and high at 40 us, to 50 us"},
    "stress_power_up": {"label": "power-up", "title": "power-up with PD low", "source": "benches/wake.sp",
                        "pd_low": True, "cload": True, "analysis": "tran 2n 20u 0 5n", "loads": ["20p", "100p"],
                        "words": "the wake bench's supply ramp from 0 in 10 us with PD held low, to 20 us"},
}
PD_LOW = ["* Hold PD low through a logic driver's resistance", "RPD pd 0 1k"]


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


def fixture(bench, root=records.ROOT):
    """The lines of the bench's deck after its title and before its control section, with PD held low where the
    record asks for it, or raise ConfigError."""
    setting = BENCHES[bench]
    path = os.path.join(root, setting["source"])
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise records.ConfigError(f"no deck {setting['source']} for {bench}: {error}") from None
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not ends:
        raise records.ConfigError(f"{setting['source']} has no .control section")
    body = lines[1:ends[0]]
    if setting["pd_low"]:
        sources = [index for index, line in enumerate(body) if line.startswith("VPD ")]
        drivers = [index for index, line in enumerate(body) if line.startswith("RPD ")]
        if len(sources) != 1 or len(drivers) != 1:
            raise records.ConfigError(f"{setting['source']} has no single VPD and RPD to hold PD low")
        first = sources[0] - 1 if sources[0] > 0 and body[sources[0] - 1].startswith("*") else sources[0]
        body = body[:first] + body[sources[0] + 1:drivers[0]] + PD_LOW + body[drivers[0] + 1:]
    return body


def dut_nets(lines, ports):
    """The bench's nets on the ports of its one XDUT line, as flatten() takes them."""
    found = [line.split() for line in lines if line.upper().startswith("XDUT ")]
    if len(found) != 1 or len(found[0]) != len(ports) + 2:
        raise records.ConfigError(f"the deck has {len(found)} XDUT lines, or one that does not fit {len(ports)} "
                                  "ports")
    return dict(zip(ports, (word.lower() for word in found[0][1:-1])))


def bench_devices(subckts, lines):
    """Every MOS device of the follower, with its nodes named as the bench's deck names them."""
    return saturation.flatten(subckts, saturation.TOP, "xdut", dut_nets(lines, subckts[saturation.TOP][0]))


def deck(bench, devices, lines, circuit="circuit"):
    """The deck of one transient: the bench's circuit, then the control lines for these devices."""
    text = [f"* hiprailbuffer terminal voltages, {BENCHES[bench]['title']}",
            f"* Generated by records/stress.py from {BENCHES[bench]['source']} and {circuit}/*.sp; "
            "edit the script, not this deck"]
    text += lines + [".control"] + control(devices, BENCHES[bench]["analysis"]) + [".endc", ".end", ""]
    return "\n".join(text)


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
    """Run one transient and read it; devices maps each bench to its devices."""
    bench, corner, load = job
    out = os.path.join(out_folder(variant), bench, f"{corner}_{load}")
    at = f"cload={load}" if BENCHES[bench]["cload"] else None
    code, output = records.simulate(bench, corner, out, variant.crossings, at=at, schematic=True)
    case = {"bench": bench, "corner": corner, "load": load, "supply": variant.corner_settings[corner]["vdd"],
            "extremes": {}, "failed": None, "note": records.netlist_note(output)}
    folders = [path for name, path in records.run_folders(out, bench).items() if records.sample_number(name) is None]
    try:
        if len(folders) != 1:
            raise records.LogError(f"{len(folders)} run folders; signoff: {records.last_line(output)}")
        case["extremes"] = read_run(folders[0], devices[bench])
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

Each deck is the circuit of its bench (``benches/settle.sp`` or ``benches/wake.sp``) up to the bench's control section, with the power-up deck holding PD low through 1 kOhm in place of the wake bench's PD source. The wake bench's IREF comes from a leg of an sg13_hv_pmos mirror, which is the testbench's own and is not recorded.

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

    text += records.failed_section([dict(case, bench=BENCHES[case["bench"]]["label"]) for case in cases])
    return text


def main(arguments=None):
    parser, options, variant, work = records.start(
        "Record the largest terminal voltages of every MOS device of a variant.", jobs, arguments)
    started = time.monotonic()

    # Find every MOS device and write the decks
    subckts = saturation.read_subckts(saturation.circuit_files(variant))
    try:
        targets = {bench: variant.bench_deck(bench) for bench in BENCHES}
        fixtures = {bench: fixture(bench, variant.root) for bench in BENCHES}
        devices = {bench: bench_devices(subckts, fixtures[bench]) for bench in BENCHES}
    except records.ConfigError as error:
        parser.error(str(error))
    circuit_devices = devices[next(iter(BENCHES))]
    if not circuit_devices:
        records.progress(f"no MOS device found in {variant.circuit}/")
        return 1
    if options.list:
        for bench, corner, load in work:
            records.progress(f"{BENCHES[bench]['label']} {corner} {load}")
        records.progress(f"{len(work)} runs of {', '.join(targets.values())} ({len(circuit_devices)} devices) through "
                         f"{variant.crossings} in {out_folder(variant)}, page {variant.page('stress.rst')}")
        return 0
    for bench, target in targets.items():
        if target.startswith("benches" + os.sep):
            records.progress(f"{variant.crossings} puts the generated deck {target} in benches/; it belongs in build/")
            return 1
        path = os.path.join(variant.root, target)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(deck(bench, devices[bench], fixtures[bench], variant.circuit))
        records.progress(f"wrote {target} for {len(devices[bench])} devices")

    # Run every transient, two runs at a time
    shutil.rmtree(out_folder(variant), ignore_errors=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        cases = list(pool.map(lambda job: run_case(variant, devices, job), work))

    # Write the page, then report
    records.write_page(variant, "stress.rst", page(circuit_devices, cases, time.monotonic() - started, variant))
    picks = largest(cases)
    by_name = {device["name"]: device for device in circuit_devices}
    for quantity in QUANTITIES:
        try:
            name, pick = overall(picks, quantity)
        except ValueError:
            continue
        limit = reference(by_name[name], pick["case"]["supply"])
        records.progress(f"largest {LABELS[quantity]}: {pick['value']:+.3f} V against {limit:.2f} V, {name}, "
                         f"{where(pick)}")
    flags = flagged(circuit_devices, picks)
    if flags:
        records.progress(f"{len({device['name'] for device, _, _ in flags})} device(s) above the reference:")
        for device, quantity, pick in flags:
            records.progress(f"  {device['name']} {LABELS[quantity]} {pick['value']:+.3f} V, {where(pick)}")
    problems = [f"{BENCHES[case['bench']]['label']} {case['corner']} {case['load']}: {case['failed']}"
                for case in cases if case["failed"]]
    return records.exit_status(problems)


if __name__ == "__main__":
    sys.exit(main())
