#!/usr/bin/env python3
"""Benches at the corners and crossings"""

import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import records

BENCHES = {
    "openloop": ["gain_db", "ugf_mhz", "pm_deg", "gain_margin_db"],
    "hold": ["error_mv", "idd_ua"],
    "psrr": ["psrr_dc_db", "psrr_100k_db"],
    "swing": ["gain_low_db", "gain_high_db"],
}
# A load of 0 is a 0 F capacitor, which ngspice takes in AC and which leaves the 20 kOhm alone
LOADS = {"openloop": ["0", "20p", "100p", "150p", "200p"]}

# Margins held beyond the specification's rows: (bench, figure, load or None for every load, least value, label)
MARGINS = [
    ("openloop", "gain_margin_db", "100p", 8.0, "Gain margin with 100 pF, at least 8 dB"),
    ("openloop", "pm_deg", "100p", 55.0, "Phase margin with 100 pF, at least 55 deg"),
    ("openloop", "gain_margin_db", None, 6.0, "Gain margin at every load from 0 to 200 pF, at least 6 dB"),
    ("openloop", "pm_deg", None, 50.0, "Phase margin at every load from 0 to 200 pF, at least 50 deg"),
    ("psrr", "psrr_dc_db", None, 63.0, "Supply rejection at DC, at least 63 dB"),
]

# Least margins over the loads at each corner: (figure, least value, heading)
LOAD_MINIMA = [("pm_deg", 50.0, "PM"), ("gain_margin_db", 6.0, "GM")]


def out_folder(variant):
    return os.path.join(variant.work, "crossings")


def jobs(variant):
    """Every (bench, corner, load) run, each bench at every corner and crossing."""
    return [(bench, corner, load) for bench in BENCHES for corner in variant.all_corners
            for load in LOADS.get(bench, [None])]


def run_case(variant, job):
    """Run one bench at one corner and load, and read its figures and verdicts."""
    bench, corner, load = job
    out = os.path.join(out_folder(variant), bench, corner + (f"_{load}" if load else ""))
    at = f"cload={load}" if load else None
    run = records.run_bench(bench, corner, out, variant.crossings, at=at)
    output = run["output"]
    case = {"bench": bench, "corner": corner, "load": load, "figures": run["figures"],
            "verdicts": records.verdicts(output), "note": records.netlist_note(output),
            "phrases": records.verdict_phrases(output), "failed": run["failed"]}
    label = f"{bench} {corner}" + (f" {load}" if load else "")
    state = "failed: " + case["failed"] if case["failed"] else f"signoff exit {run['code']}"
    records.progress(f"{label}: {state}")
    return case


def corner_table(variant):
    settings = dict(variant.corner_settings)
    settings.update({corner["name"]: corner for corner in variant.crossing_settings()["corner"]})
    rows = []
    for name in variant.all_corners:
        corner = settings[name]
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}", corner["temp"],
                     corner.get("res", "typ"), corner.get("cap", "typ"), corner.get("hbt", "typ"),
                     "locked" if name in variant.corners else "crossing"])
    return records.table(["Corner", "Process", "VDD (V)", "Temp (C)", "res", "cap", "hbt", "Kind"], rows)


def verdict_cell(case, row):
    if case["failed"]:
        return "failed"
    verdict = case["verdicts"].get(row["name"])
    if verdict is None:
        return "no verdict"
    if not records.row_applies(row, case["corner"], case["load"]):
        return verdict + " (outside)"
    return verdict


def margin_cell(case, margin):
    bench, figure, load, least, _ = margin
    if case["bench"] != bench or (load is not None and case["load"] != load):
        return "-"
    if case["failed"]:
        return "failed"
    value = case["figures"].get(figure)
    if value is None:
        return "missing"
    return "met" if value >= least else "missed"


def bench_section(bench, cases, rows):
    columns = ["Corner"] + (["Load"] if bench in LOADS else []) + BENCHES[bench]
    columns += [row["name"] for row in rows]
    margins = [margin for margin in MARGINS if margin[0] == bench]
    columns += [f"{margin[1]} >= {margin[3]:g}" + (f" at {margin[2]}" if margin[2] else "") for margin in margins]
    lines = []
    for case in cases:
        line = [case["corner"]] + ([case["load"]] if bench in LOADS else [])
        if case["failed"]:
            line += ["failed"] * len(BENCHES[bench])
        else:
            line += [records.fmt(case["figures"].get(figure)) for figure in BENCHES[bench]]
        line += [verdict_cell(case, row) for row in rows]
        line += [margin_cell(case, margin) for margin in margins]
        lines.append(line)
    return records.table(columns, lines)


def margin_summary(cases):
    lines = []
    for bench, figure, load, least, label in MARGINS:
        values = [(case["corner"] + (f", {case['load']}" if case["load"] else ""), case["figures"][figure])
                  for case in cases
                  if case["bench"] == bench and (load is None or case["load"] == load)
                  and not case["failed"] and figure in case["figures"]]
        misses = [where for where, value in values if value < least]
        if not values:
            lines.append([label, "missing", "-", "missing"])
            continue
        where, value = records.worst(values, "min")
        state = "met" if not misses else f"missed at {len(misses)} of {len(values)}"
        lines.append([label, records.fmt(value), where, state])
    return records.table(["Margin", "Worst", "Where", "Status"], lines)


def load_minima(cases, figure):
    """For each corner, the least value of a figure over the loads and its load, with the count of loads read.

    Returns {corner: (load, value, read, run)}, where load and value are None when no load printed the figure.
    """
    runs, read, triples = {}, {}, []
    for case in cases:
        if case["bench"] != "openloop":
            continue
        runs[case["corner"]] = runs.get(case["corner"], 0) + 1
        value = None if case["failed"] else case["figures"].get(figure)
        if value is not None:
            read[case["corner"]] = read.get(case["corner"], 0) + 1
            triples.append((case["corner"], case["load"], value))
    least = records.worst_by_group(triples, "min") if triples else {}
    return {corner: least.get(corner, (None, None)) + (read.get(corner, 0), count) for corner, count in runs.items()}


def minima_state(value, least, read, count):
    if value is None or read < count:
        return f"{read} of {count} loads read"
    return "met" if value >= least else "missed"


def load_section(cases):
    minima = {figure: load_minima(cases, figure) for figure, _, _ in LOAD_MINIMA}
    columns = ["Corner"]
    for figure, least, label in LOAD_MINIMA:
        columns += [f"Least {label}", "Load", f"{label} >= {least:g}"]
    rows = []
    for corner in minima[LOAD_MINIMA[0][0]]:
        row = [corner]
        for figure, least, label in LOAD_MINIMA:
            load, value, read, count = minima[figure][corner]
            row += [records.fmt(value), load or "-", minima_state(value, least, read, count)]
        rows.append(row)
    text = "\n" + records.heading("Load range", "-")
    loads = [load.removesuffix("p") for load in LOADS["openloop"]]
    text += f"""
The openloop bench was run with {", ".join(loads[:-1])} and {loads[-1]} pF on the output (a load of 0 is a 0 F capacitor, which leaves the 20 kOhm alone). The table gives the least phase margin (PM, deg) and gain margin (GM, dB) over these loads at each corner, and the load at which each falls. A corner at which a load did not complete reads the count of loads read instead of a verdict.

"""
    return text + records.table(columns, rows)


def supply_sentence(rows):
    """Say at which supply the rows of a bench run it, when they state one."""
    supplies = sorted({row["at"]["vdd"] for row in rows if "vdd" in row.get("at", {})})
    if len(supplies) != 1:
        return ""
    supply = records.volts(supplies[0])
    bench = rows[0]["figure"].split(".")[0]
    return f"The {bench} rows state a {supply} V supply, so signoff runs this bench at {supply} V at every corner.\n\n"


def page(cases, variant, elapsed):
    limits = variant.settings
    notes = sorted({case["note"] for case in cases if case["note"]})
    phrases = sorted(set().union(*(case.get("phrases", set()) for case in cases)))
    text = records.heading("Corners and crossings", "=")
    text += f"""
This page is generated by ``{variant.command("crossings")}`` (``records/crossings.py``) from {records.revision()}. If you need to change it, edit the script and run the target again. Each bench was run by ``signoff sim {variant.crossings} BENCH --corner CORNER``, one corner and load a run. signoff reported the netlists as follows: {"; ".join(notes) if notes else "nothing"}. Its row verdicts read {", ".join(f"'{phrase}'" for phrase in phrases) if phrases else "nothing"}. The {len(cases)} runs took {elapsed:.0f} s.

The follower is run at the {records.spelled(len(variant.corners))} corners of the locked limits and at the crossings that the specification's ranges allow, which ``{variant.crossings}`` adds.

"""
    text += corner_table(variant)
    text += "\n" + records.heading("Project margins", "-")
    text += """
These margins are held beyond the specification's rows, at every corner and crossing.

"""
    text += margin_summary(cases)
    text += load_section(cases)
    for bench in BENCHES:
        rows = [row for row in limits["spec"] if row["figure"].startswith(bench + ".")]
        text += "\n" + records.heading(bench, "-") + "\n"
        text += supply_sentence(rows)
        text += bench_section(bench, [case for case in cases if case["bench"] == bench], rows)
    text += "\n" + records.heading("Reading the tables", "-")
    text += """
A row column holds signoff's verdict on that row for the run. ``signoff sim --corner`` judges every row of the bench at the corner and load given, so a verdict marked ``(outside)`` is for a corner or load that the row does not state, and does not count against it. A run that did not complete reads ``failed`` and is listed below, and a figure that the bench did not print reads ``missing``.
"""
    text += records.failed_section(cases)
    return text


def main(arguments=None):
    _, options, variant, work = records.start("Record the benches at the corners and crossings of a variant.", jobs,
                                              arguments)
    limits = variant.settings
    out = out_folder(variant)
    if options.list:
        for bench, corner, load in work:
            records.progress(f"{bench} {corner}" + (f" {load}" if load else ""))
        records.progress(f"{len(work)} runs through {variant.crossings} in {out}, page {variant.page('crossings.rst')}")
        return 0

    # Run every bench at every corner, two runs at a time
    started = time.monotonic()
    shutil.rmtree(out, ignore_errors=True)
    records.progress(f"{len(work)} runs in {out}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        cases = list(pool.map(lambda job: run_case(variant, job), work))

    # Write the page, then report what is missing
    records.write_page(variant, "crossings.rst", page(cases, variant, time.monotonic() - started))
    problems = []
    for case in cases:
        label = f"{case['bench']} {case['corner']}" + (f" {case['load']}" if case["load"] else "")
        if case["failed"]:
            problems.append(f"{label}: failed, {case['failed']}")
            continue
        for figure in BENCHES[case["bench"]]:
            if figure not in case["figures"]:
                problems.append(f"{label}: {figure} missing")
    for bench, figure, load, least, label in MARGINS:
        for case in cases:
            value = case["figures"].get(figure)
            if case["bench"] == bench and (load is None or case["load"] == load) and value is not None \
                    and value < least:
                records.progress(f"margin missed: {label}, {records.fmt(value)} at {case['corner']}")
    for case in cases:
        for row, verdict in case["verdicts"].items():
            if verdict == "missed":
                scope = [row_entry for row_entry in limits["spec"] if row_entry["name"] == row]
                outside = scope and not records.row_applies(scope[0], case["corner"], case["load"])
                records.progress(f"row missed{' (outside)' if outside else ''}: {row} at {case['corner']}"
                                 + (f" {case['load']}" if case["load"] else ""))
    return records.exit_status(problems)


if __name__ == "__main__":
    sys.exit(main())
