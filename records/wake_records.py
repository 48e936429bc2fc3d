#!/usr/bin/env python3
"""Wake-up records for the datasheet"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import records

# PD sequences beside the rows' own, as settings of the wake deck
SEQUENCES = [
    ("rows", "PD low at 30 us and high at 40 us, as the rows run it", []),
    ("ripple", "the same with a 50 mV, 10 MHz square on the supply", ["ripple=50m"]),
    ("power_up", "PD low 50 ns after the supply ramp ends", ["t_wake=10.05u"]),
    ("short_wake", "PD low for 0.3 us only, then high", ["t_sleep=30.3u"]),
    ("short_sleep", "PD high for 0.3 us only at 40 us, then low again", ["t_wake2=40.3u"]),
]
LOADS = ["20p", "100p"]
FIGURES = ["wake_us", "wake_kick_mv", "sleep_kick_mv", "end_error_mv"]


def out_folder(variant):
    return os.path.join(variant.work, "wake")


def jobs(variant):
    """Every (sequence, corner, load) run, at typical and at the slow cold corner."""
    corners = [variant.typical, variant.slow_cold]
    return [(sequence, corner, load) for sequence in SEQUENCES for corner in corners for load in LOADS]


def run_case(variant, job):
    """Run the wake deck for one sequence, corner and load."""
    sequence, corner, load = job
    out = os.path.join(out_folder(variant), sequence[0], f"{corner}_{load}")
    run = records.run_bench("wake", corner, out, variant.crossings, at=[f"cload={load}"] + sequence[2])
    case = {"bench": "wake", "sequence": sequence[0], "corner": corner, "load": load,
            "figures": run["figures"], "failed": run["failed"], "note": records.netlist_note(run["output"])}
    records.progress(f"wake {sequence[0]} {corner} {load}: " + (case["failed"] or f"signoff exit {run['code']}"))
    return case


def page(cases, seconds):
    text = records.heading("Wake-up records", "=") + "\n"
    text += ("The wake deck runs the follower through the PD sequences below, at 20 pF and 100 pF, at typical and "
             "at the slow cold corner, where the wake kick is largest. Each run feeds IREF from a PMOS mirror leg "
             "and PD through 1 kOhm with 1 ns edges. The wake-up time is read only when OUT is within 1 mV of INP "
             "in the last microsecond before PD rises, so a sequence that sleeps again before it has woken shows "
             "'missing' there. The end error is the largest distance of OUT from INP over the last microsecond "
             "of the run.\n\n")
    text += records.table(["Sequence", "What PD does"], [[name, words] for name, words, _ in SEQUENCES])
    text += "\n"
    rows = []
    for case in cases:
        values = ["failed"] * len(FIGURES) if case["failed"] else [records.fmt(case["figures"].get(name))
                                                                   for name in FIGURES]
        rows.append([case["sequence"], case["corner"], case["load"].replace("p", " pF")] + values)
    text += records.table(["Sequence", "Corner", "Load", "Wake (us)", "Wake kick (mV)", "Sleep kick (mV)",
                           "End error (mV)"], rows)
    notes = sorted({case["note"] for case in cases if case["note"]})
    text += ("\nThe runs took {:.0f} s on {}. ".format(seconds, records.revision()) +
             ("signoff reported: " + "; ".join(notes) + ".\n" if notes else "\n"))
    text += records.failed_section(cases)
    return text


def main(arguments=None):
    _, options, variant, work = records.start("Record the wake-up of a variant under other PD sequences.", jobs,
                                              arguments)
    if options.list:
        for sequence, corner, load in work:
            records.progress(f"wake {sequence[0]} {corner} {load}")
        records.progress(f"{len(work)} runs through {variant.crossings} in {out_folder(variant)}, "
                         f"page {variant.page('wake.rst')}")
        return 0

    start = time.time()
    with ThreadPoolExecutor(max_workers=4) as pool:
        cases = list(pool.map(lambda job: run_case(variant, job), work))
    records.write_page(variant, "wake.rst", page(cases, time.time() - start))
    problems = [f"{case['sequence']} {case['corner']} {case['load']}: {case['failed']}" for case in cases
                if case["failed"]]
    return records.exit_status(problems)


if __name__ == "__main__":
    sys.exit(main())
