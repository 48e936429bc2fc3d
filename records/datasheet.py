#!/usr/bin/env python3
"""Operating range for the datasheet"""

import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import records

FIGURES = {
    "cmrange": ["cm_low_v", "cm_high_v"],
    "openloop": ["pm_deg", "gain_margin_db", "ugf_mhz"],
    "hold": ["idd_ua"],
}
LOADS = ["0", "20p", "100p", "150p", "200p"]
CROSSING_LOAD = "150p"


def out_folder(variant):
    return os.path.join(variant.work, "datasheet")


def fast_hot_crossing(variant):
    """The crossing of fast transistors, low supply, the highest temperature and best-case passives, or None."""
    corners = [corner for corner in variant.crossing_settings()["corner"]
               if corner["name"] in variant.crossing_corners and corner["process"] == "ff"
               and corner.get("res") == "bcs" and corner.get("cap") == "bcs"]
    if not corners:
        return None
    return min(corners, key=lambda corner: (corner["vdd"], -corner["temp"]))


def jobs(variant):
    """Every (bench, corner, load) run, in the order of the page."""
    found = [("cmrange", corner, None) for corner in variant.corners]
    found += [("openloop", corner, load) for corner in variant.corners for load in LOADS]
    crossing = fast_hot_crossing(variant)
    if crossing:
        found.append(("openloop", crossing["name"], CROSSING_LOAD))
    found += [("hold", corner, None) for corner in variant.corners]
    return found


def picofarads(load):
    """A load as the page writes it, such as '20 pF'."""
    return (load[:-1] if load.endswith("p") else load) + " pF"


def label(case):
    return f"{case['bench']} {case['corner']}" + (f" {case['load']}" if case["load"] else "")


def run_case(variant, job):
    """Run one bench at one corner and load, and read its figures."""
    bench, corner, load = job
    out = os.path.join(out_folder(variant), bench, corner + (f"_{load}" if load else ""))
    at = f"cload={load}" if load else None
    run = records.run_bench(bench, corner, out, variant.crossings, at=at)
    case = {"bench": bench, "corner": corner, "load": load, "figures": run["figures"],
            "note": records.netlist_note(run["output"]), "failed": run["failed"]}
    state = "failed: " + case["failed"] if case["failed"] else f"signoff exit {run['code']}"
    records.progress(f"{label(case)}: {state}")
    return case


def cell(case, figure, scale=1.0, digits=4):
    """One table entry: the figure, 'failed' or 'missing'."""
    if case["failed"]:
        return "failed"
    value = case["figures"].get(figure)
    return records.fmt(None if value is None else value * scale, digits)


def source_sentence(cases):
    """Say which cells ran from their schematic, as signoff reported it."""
    notes = sorted({case["note"] for case in cases if case["note"]})
    if notes == ["Schematic of hiprailbuffer_bias"]:
        return ("The figures come from the extracted core, with the bias block simulated from its schematic "
                "(signoff reported 'Schematic of hiprailbuffer_bias').")
    if not notes:
        return "signoff named no cell that ran from its schematic."
    return "signoff reported the netlists as follows: " + "; ".join(f"'{note}'" for note in notes) + "."


def input_section(cases, variant):
    settings = variant.corner_settings
    chosen = [case for case in cases if case["bench"] == "cmrange"]
    rows = []
    for case in chosen:
        corner = settings[case["corner"]]
        high = case["figures"].get("cm_high_v")
        below_vdd = None if case["failed"] or high is None else 1000 * (corner["vdd"] - high)
        rows.append([case["corner"], f"{corner['vdd']:.2f}", corner["temp"], cell(case, "cm_low_v", 1000),
                     cell(case, "cm_high_v", 1000), records.fmt(below_vdd)])
    text = records.heading("Input common-mode range", "-")
    text += f"""
The follower is driven through 1 kOhm and loads 100 pF and 20 kOhm to mid-rail, as in use. The input is swept from VSS to VDD in 1 mV steps, and the range is the span around mid-rail over which the output stays within 1 mV of the input. A point near a rail at which the error happens to pass through zero does not count, because the range must be contiguous. The 1 mV includes the systematic offset but no mismatch, so a part's own offset narrows or widens the range. {source_sentence(chosen)}

"""
    text += records.table(["Corner", "VDD (V)", "Temp (C)", "Lowest input (mV)", "Highest input (mV)",
                           "Headroom to VDD (mV)"], rows)
    text += """
Both ends are set by the input stage. At the top, the pair's VSG and the tail's VDSAT must fit below VDD. Above that the tail leaves saturation and its current falls as the input rises, until the loop gain no longer holds the error within 1 mV. At the bottom, the pair's drains sit at the VGS of the NMOS mirror, so the pair leaves saturation as its source follows the input down.
"""
    return text


def crossing_sentence(variant):
    """Name the crossing of the last row, when the variant has one."""
    crossing = fast_hot_crossing(variant)
    if crossing is None:
        return ""
    lowest = min(corner["vdd"] for corner in variant.corner_settings.values())
    supply = "low supply" if crossing["vdd"] == lowest else f"{records.volts(crossing['vdd'])} V"
    return (f"The last row is the crossing of fast transistors, {supply}, {crossing['temp']} C and best-case "
            f"passives that ``{variant.crossings}`` adds. ")


def load_section(cases, variant):
    limits = variant.settings
    chosen = [case for case in cases if case["bench"] == "openloop"]
    rows = [[case["corner"], picofarads(case["load"]),
             cell(case, "pm_deg"), cell(case, "gain_margin_db"), cell(case, "ugf_mhz")] for case in chosen]
    phase_row = next(row for row in limits["spec"] if row["name"] == "phase_margin")
    least = phase_row["min"]
    stated = " and ".join(picofarads(load) for load in phase_row["at"]["cload"])
    locked = [case for case in chosen if case["corner"] in variant.corners and not case["failed"]]
    margins = [(f"{case['corner']}, {picofarads(case['load'])}", case["figures"]["pm_deg"])
               for case in locked if "pm_deg" in case["figures"]]
    gains = [(f"{case['corner']}, {picofarads(case['load'])}", case["figures"]["gain_margin_db"])
             for case in locked if "gain_margin_db" in case["figures"]]
    low = [where for where, value in margins if value < least]

    text = records.heading("Stable load range", "-")
    text += f"""
The phase margin (PM), gain margin (GM) and unity-gain frequency (UGF) come from the openloop bench, which closes the loop at DC through 1 GH, opens it in AC and loads the output with 20 kOhm and the load shown (0 pF is a 0 F capacitor, which leaves the 20 kOhm alone). {crossing_sentence(variant)}{source_sentence(chosen)}

"""
    text += records.table(["Corner", "Load", "PM (deg)", "GM (dB)", "UGF (MHz)"], rows)
    text += "\n"
    count = records.spelled(len(variant.corners))
    if margins:
        where, value = records.worst(margins, "min")
        text += f"At the {count} corners the least phase margin is {records.fmt(value)} deg ({where})"
        if gains:
            gain_where, gain_value = records.worst(gains, "min")
            text += f", and the least gain margin is {records.fmt(gain_value)} dB ({gain_where})"
        text += ". "
    else:
        text += f"No phase margin was read at the {count} corners. "
    if low:
        text += f"The phase margin falls below {least:g} deg at {', '.join(low)}. "
    elif margins:
        text += f"Every phase margin at the {count} corners is at least {least:g} deg. "
    text += (f"Note that the specification's phase-margin row ({least:g} deg) states {stated} only, "
             "so the other loads are given for your information.\n")
    return text


def supply_section(cases, variant):
    limits = variant.settings
    settings = variant.corner_settings
    chosen = [case for case in cases if case["bench"] == "hold"]
    rows = [[case["corner"], f"{settings[case['corner']]['vdd']:.2f}", settings[case["corner"]]["temp"],
             cell(case, "idd_ua")] for case in chosen]
    current_row = next(row for row in limits["spec"] if row["name"] == "supply_current")
    text = records.heading("Supply current", "-")
    text += f"""
The supply current is taken from the hold bench, with the follower at mid-rail into 100 pF and 20 kOhm, averaged over the last 5 us. It includes the 5 uA reference current and its 10 MOhm. {source_sentence(chosen)}

"""
    text += records.table(["Corner", "VDD (V)", "Temp (C)", "IDD (uA)"], rows)
    text += (f"\nThe specification's supply-current row (at most {current_row['max']:g} uA) states "
             f"{', '.join(current_row['corners'])} only.\n")
    return text


def page(cases, variant, elapsed):
    text = records.heading("Operating range", "=")
    text += f"""
{variant.name} is a unity-gain follower. This page gives you the input range over which it follows, the loads that it drives stably, and its supply current, at the {records.spelled(len(variant.corners))} corners of the specification. Unless a table says otherwise, the follower runs from 5 uA of IREF with 10 MOhm in parallel.

This page is generated by ``{variant.command("datasheet-records")}`` (``python3 records/datasheet.py {variant.config}``) from {records.revision()}. Each bench was run by ``signoff sim {variant.crossings} BENCH --corner CORNER [--at cload=LOAD] --out DIR``, one corner and load a run. The {len(cases)} runs took {elapsed:.0f} s. A run that did not complete reads ``failed`` and is listed at the end of the page, and a figure that the bench did not print reads ``missing``.

"""
    text += input_section(cases, variant) + "\n"
    text += load_section(cases, variant) + "\n"
    text += supply_section(cases, variant)
    text += records.failed_section(cases)
    return text


def problems_of(cases):
    found = []
    for case in cases:
        if case["failed"]:
            found.append(f"{label(case)}: failed, {case['failed']}")
            continue
        for figure in FIGURES[case["bench"]]:
            if figure not in case["figures"]:
                found.append(f"{label(case)}: {figure} missing")
    return found


def main(arguments=None):
    _, options, variant, work = records.start(
        "Record the input range, the stable loads and the supply current of a variant.", jobs, arguments)
    out = out_folder(variant)
    if options.list:
        for bench, corner, load in work:
            records.progress(f"{bench} {corner}" + (f" {load}" if load else ""))
        records.progress(f"{len(work)} runs through {variant.crossings} in {out}, "
                         f"page {variant.page('operating_range.rst')}")
        return 0

    # Run every bench at every corner, two runs at a time
    started = time.monotonic()
    shutil.rmtree(out, ignore_errors=True)
    records.progress(f"{len(work)} runs in {out}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        cases = list(pool.map(lambda job: run_case(variant, job), work))

    # Write the page, then report what is missing
    records.write_page(variant, "operating_range.rst", page(cases, variant, time.monotonic() - started))
    return records.exit_status(problems_of(cases))


if __name__ == "__main__":
    sys.exit(main())
