#!/usr/bin/env python3
"""Second-stage ratio of the built circuit and of the literal-ratio variant"""

import glob
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import records
import saturation

PATCH = "records/variants/literal_ratio.patch"
VARIANTS = [("built", None), ("literal", PATCH)]
LABELS = {"built": "As built", "literal": "Literal ratio"}
LOADS = ["20p", "100p"]

# Devices of the second stage, by the names of the saturation table
M21 = "XCORE.XSECOND.XM21"
M22 = "XCORE.XSECOND.XM22"
M23 = ["XCORE.XSECOND.XM23A", "XCORE.XSECOND.XM23B"]
M24 = "XCORE.XSECOND.XM24"

# Margins that the built circuit holds: (bench, figure, load, bound, sense, label)
MARGINS = [
    ("openloop", "pm_deg", "100p", 55.0, "min", "Phase margin with 100 pF, at least 55 deg"),
    ("openloop", "gain_margin_db", "100p", 8.0, "min", "Gain margin with 100 pF, at least 8 dB"),
    ("openloop", "pm_deg", "20p", 50.0, "min", "Phase margin with 20 pF, at least 50 deg"),
    ("settle", "settle_us", None, 1.5, "max", "Settling, at most 1.5 us"),
]


def out_folder(setup):
    return os.path.join(setup.work, "ratio")


def check_config(setup):
    """Refuse any configuration but the one whose circuit the patch is written for."""
    if setup.config != records.DEFAULT_CONFIG:
        raise records.ConfigError(f"{PATCH} is written for the circuit of {records.DEFAULT_CONFIG}, "
                                  f"so the ratio record runs on that configuration only, not on {setup.config} "
                                  f"({setup.circuit}/)")


# Copies of the project

def project_files():
    """The tracked files and the untracked ones that git does not ignore."""
    result = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=records.ROOT,
                            capture_output=True, text=True, check=True)
    return sorted({line for line in result.stdout.splitlines() if line})


def make_copy(variant, patch, base):
    """Copy the project's tracked files into a fresh folder and apply the variant's patch."""
    root = os.path.join(base, variant, "project")
    shutil.rmtree(root, ignore_errors=True)
    for name in project_files():
        source = os.path.join(records.ROOT, name)
        if os.path.isfile(source):
            os.makedirs(os.path.dirname(os.path.join(root, name)), exist_ok=True)
            shutil.copy2(source, os.path.join(root, name))
    if patch:
        result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", os.path.abspath(os.path.join(records.ROOT, patch))],
                                cwd=root, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"{patch} does not apply: {(result.stdout + result.stderr).strip()}")
    return root


def write_op_deck(root, setup):
    """Write the copy's operating-point deck, with gm of every device, and return its devices."""
    paths = sorted(glob.glob(os.path.join(root, setup.circuit, "*.sp")))
    devices = saturation.flatten(saturation.read_subckts(paths), saturation.TOP, "xdut", saturation.TOP_NETS)
    text = saturation.deck(devices, setup.circuit, saturation.top_file(setup))
    gm_lines = "\n* Print each device's transconductance\n"
    gm_lines += "".join(f"print @{device['instance']}[gm]\n" for device in devices)

    # Print gm before the power-up transient, after which @...[gm] reads its last time point
    if text.count("\nop\n") != 1 or text.count("\ntran ") != 1:
        raise RuntimeError("the operating-point deck has no single op and tran")
    at = text.index("\ntran ")
    at = text.rindex("\n\n", 0, at) + 1
    with open(os.path.join(root, setup.bench_deck("saturation")), "w") as handle:
        handle.write(text[:at] + gm_lines + text[at:])
    return devices


# Measurements

def second_stage_gm(devices, values):
    """gm2 = gm(M21) (gm(M23A) + gm(M23B)) / gm(M22) and gmf = gm(M24), in mS, or raise KeyError."""
    instance = {device["name"]: device["instance"] for device in devices}

    def gm(name):
        if name not in instance:
            raise KeyError(f"no device {name}")
        value = values[f"@{instance[name]}[gm]"]
        if value <= 0:
            raise ValueError(f"gm of {name} is {value}")
        return 1e3 * value

    mirror = sum(gm(name) for name in M23) / gm(M22)
    gm2 = gm(M21) * mirror
    gmf = gm(M24)
    return {"gm21_ms": gm(M21), "mirror": mirror, "gm2_ms": gm2, "gmf_ms": gmf, "ratio": gm2 / gmf}


def must_saturate(device):
    return not device["diode"] and device["name"] not in saturation.NOT_SATURATED


def smallest_margin(devices, points):
    """The device that must be saturated with the least VDS - VDSAT, as (name, mV)."""
    cases = [(device["name"], points[device["name"]]["margin_mv"]) for device in devices
             if must_saturate(device) and device["name"] in points]
    return records.worst(cases, "min")


def margin_state(value, bound, sense):
    if value is None:
        return "missing"
    held = value >= bound if sense == "min" else value <= bound
    return "met" if held else "missed"


# Runs

def run_sim(setup, job):
    variant, root, bench, corner, load = job
    out = os.path.join(out_folder(setup), variant, bench, corner + (f"_{load}" if load else ""))
    run = records.run_bench(bench, corner, out, setup.config, at=f"cload={load}" if load else None,
                            schematic=True, root=root)
    case = {"variant": variant, "bench": bench, "corner": corner, "load": load,
            "figures": run["figures"], "failed": run["failed"], "note": records.netlist_note(run["output"])}
    label = f"{variant} {bench} {corner}" + (f" {load}" if load else "")
    records.progress(f"{label}: " + ("failed: " + case["failed"] if case["failed"] else f"signoff exit {run['code']}"))
    return case


def run_op(setup, job):
    variant, root, devices, corner = job
    out = os.path.join(out_folder(setup), variant, "op", corner)
    run = records.run_bench("saturation", corner, out, setup.crossings, schematic=True, root=root)
    case = {"variant": variant, "bench": "op", "corner": corner, "load": None, "failed": run["failed"],
            "gm": None, "points": {}, "least": None, "note": records.netlist_note(run["output"])}
    try:
        if case["failed"]:
            raise records.LogError(case["failed"])
        text = records.read_log(os.path.join(run["folder"], "run.log"))
        if records.figures(text).get("mos_devices") != len(devices):
            raise records.LogError("the log's device count differs from the copy's circuit/")
        values = records.probes(text, run["folder"])
        case["points"] = {device["name"]: saturation.operating_point(device, values) for device in devices}
        case["gm"] = second_stage_gm(devices, values)
        case["least"] = smallest_margin(devices, case["points"])
    except (records.LogError, KeyError, ValueError) as error:
        case["failed"] = str(error)
    state = "failed: " + case["failed"] if case["failed"] else f"gm2/gmf {case['gm']['ratio']:.3f}"
    records.progress(f"{variant} op {corner}: {state}")
    return case


# Page

def find(cases, variant, bench, corner, load=None):
    for case in cases:
        if (case["variant"], case["bench"], case["corner"], case["load"]) == (variant, bench, corner, load):
            return case
    return None


def figure(cases, variant, bench, corner, load, name):
    case = find(cases, variant, bench, corner, load)
    if case is None or case["failed"]:
        return None
    return case["figures"].get(name)


def patch_summary():
    """The patch's own description and the device lines it writes."""
    with open(os.path.join(records.ROOT, PATCH)) as handle:
        lines = handle.read().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("diff "))
    about = " ".join(line.strip() for line in lines[:start] if line.strip())
    added = [line[1:].split(";")[0].strip() for line in lines[start:]
             if line.startswith("+") and not line.startswith("+++")]
    return about, added


def page(cases, elapsed, setup):
    notes = sorted({case["note"] for case in cases if case["note"]})
    about, added = patch_summary()
    count = records.spelled(len(setup.corners))
    text = records.heading("Second-stage ratio", "=")
    text += f"""
This page is generated by ``{setup.command("ratio")}`` (``records/ratio.py``) from {records.revision()}. If you need to change it, edit the script or the patch and run the target again. The script copies the project twice, applies ``{PATCH}`` to the second copy, and runs each bench by ``signoff sim {setup.config} BENCH --corner CORNER --schematic`` in each copy (the saturation deck from ``{setup.crossings}``), two runs at a time. Both circuits are simulated from their schematics, because the variant changes devices of the drawn core and ``@...[gm]`` needs the schematic. signoff reported the netlists as follows: {"; ".join(notes) if notes else "nothing"}. The {len(cases)} runs took {elapsed:.0f} s.

gm2 is gm(M21) times the small-signal mirror ratio (gm(M23A) + gm(M23B)) / gm(M22), and gmf is gm(M24), both from the operating point of the follower at mid-rail with 100 pF and 20 kOhm (the saturation deck). The specification writes k = gm2/gmf = 2.

"""
    text += records.heading("The variant", "-") + "\n" + about + "\n\nIts device lines:\n\n"
    text += "".join(f"- ``{line}``\n" for line in added)

    text += "\n" + records.heading("Margins", "-")
    rows, states, shortfalls = [], {variant: [] for variant, _ in VARIANTS}, []
    for bench, name, load, bound, sense, label in MARGINS:
        row = [label]
        for variant, _ in VARIANTS:
            values = [(corner, figure(cases, variant, bench, corner, load, name)) for corner in setup.corners]
            found = [(corner, value) for corner, value in values if value is not None]
            if len(found) < len(values):
                row += ["missing", "-", "missing"]
                states[variant].append("missing")
                continue
            corner, value = records.worst(found, sense)
            state = margin_state(value, bound, sense)
            row += [records.fmt(value), corner, state]
            states[variant].append(state)
            if state == "missed":
                missed = sum(margin_state(each, bound, sense) == "missed" for _, each in found)
                shortfalls.append(f"- {LABELS[variant]}: {label[0].lower() + label[1:]}, missed at {missed} of "
                                  f"{len(found)} corners, by {records.fmt(abs(value - bound))} at {corner}\n")
        rows.append(row)
    built = states[VARIANTS[0][0]]
    if all(state == "met" for state in built):
        text += "\nThe built circuit holds these margins at every corner."
    elif "missed" in built:
        text += "\nThe built circuit misses some of these margins."
    else:
        text += "\nSome of the built circuit's margins could not be read."
    text += f" Each entry gives the worst value over the {count} corners.\n\n"
    text += records.table(["Margin", "Built", "Where", "Status", "Variant", "Where", "Status"], rows)
    if shortfalls:
        text += "\nThese margins are missed, each by the worst corner's distance from its bound:\n\n" + "".join(shortfalls)

    text += "\n" + records.heading("Ratio and saturation", "-")
    text += "\ngm in mS, the smallest VDS - VDSAT of a device that must be saturated in mV.\n\n"
    rows = []
    for variant, _ in VARIANTS:
        for corner in setup.corners:
            case = find(cases, variant, "op", corner)
            if case is None or case["failed"]:
                rows.append([LABELS[variant], corner] + ["failed"] * 5 + ["-"])
                continue
            gm = case["gm"]
            name, margin = case["least"]
            rows.append([LABELS[variant], corner, f"{gm['gm2_ms']:.4f}", f"{gm['gmf_ms']:.4f}", f"{gm['ratio']:.3f}",
                         f"{gm['mirror']:.3f}", f"{margin:.1f}", name])
    text += records.table(["Circuit", "Corner", "gm2", "gmf", "gm2/gmf", "Mirror", "Least margin", "Device"], rows)

    text += "\n" + records.heading("Runs", "-")
    text += "\nPhase and gain margin in deg and dB, unity-gain frequency in MHz, 0.1% settling of the 0.2 V step in us.\n\n"
    rows = []
    for variant, _ in VARIANTS:
        for corner in setup.corners:
            row = [LABELS[variant], corner]
            for load in LOADS:
                row += [records.fmt(figure(cases, variant, "openloop", corner, load, name))
                        for name in ("pm_deg", "gain_margin_db", "ugf_mhz")]
            row.append(records.fmt(figure(cases, variant, "settle", corner, None, "settle_us")))
            rows.append(row)
    text += records.table(["Circuit", "Corner", "PM 20p", "GM 20p", "UGF 20p", "PM 100p", "GM 100p", "UGF 100p",
                           "Settle"], rows)
    text += records.failed_section(cases)
    return text


def main(arguments=None):
    parser = records.argument_parser("Record the built second stage against the variant at the literal ratio.")
    options = parser.parse_args(arguments)
    setup = records.variant_of(parser, options.config)
    try:
        check_config(setup)
        setup.bench_deck("saturation")
    except records.ConfigError as error:
        parser.error(str(error))
    out = out_folder(setup)
    if options.list:
        for variant, patch in VARIANTS:
            records.progress(f"{variant}: " + (f"copy with {patch}" if patch else "copy as built") + ", "
                             + ", ".join(f"openloop {load}" for load in LOADS) + ", settle and op at "
                             + ", ".join(setup.corners))
        records.progress(f"{len(VARIANTS) * len(setup.corners) * (len(LOADS) + 2)} runs through {setup.config} "
                         f"and {setup.crossings} in {out}, page {setup.page('ratio.rst')}")
        return 0
    started = time.monotonic()

    # Copy the project, patch the variant and write each copy's operating-point deck
    shutil.rmtree(out, ignore_errors=True)
    jobs, op_jobs = [], []
    for variant, patch in VARIANTS:
        root = make_copy(variant, patch, out)
        devices = write_op_deck(root, setup)
        records.progress(f"{variant}: copy in {root}, {len(devices)} MOS devices")
        for corner in setup.corners:
            jobs += [(variant, root, "openloop", corner, load) for load in LOADS]
            jobs.append((variant, root, "settle", corner, None))
            op_jobs.append((variant, root, devices, corner))

    # Run everything, two runs at a time
    records.progress(f"{len(jobs) + len(op_jobs)} runs in {out}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        cases = (list(pool.map(lambda job: run_op(setup, job), op_jobs))
                 + list(pool.map(lambda job: run_sim(setup, job), jobs)))

    # Write the page, then report
    records.write_page(setup, "ratio.rst", page(cases, time.monotonic() - started, setup))
    problems = []
    for case in cases:
        label = f"{case['variant']} {case['bench']} {case['corner']}" + (f" {case['load']}" if case["load"] else "")
        if case["failed"]:
            problems.append(f"{label}: failed, {case['failed']}")
    for variant, _ in VARIANTS:
        for bench, name, load, bound, sense, label in MARGINS:
            for corner in setup.corners:
                value = figure(cases, variant, bench, corner, load, name)
                if value is None:
                    problems.append(f"{variant} {bench} {corner}: {name} missing")
                elif margin_state(value, bound, sense) == "missed":
                    records.progress(f"{variant}: {label} missed at {corner} ({records.fmt(value)})")
    return records.exit_status(problems)


if __name__ == "__main__":
    sys.exit(main())
