#!/usr/bin/env python3
"""Mismatch spread of offset, supply current and supply rejection"""

import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import records

NETLISTS = {"offset_extracted": "extracted core", "offset_schematic": "schematic"}

# The offset row's own sample count in the locked limits, and the supply current against its row
ROW_SAMPLES = 50
CURRENT_SAMPLES = 50
CURRENT_LIMIT_UA = 220.0

# Least DC supply rejection that the project holds itself to
PSRR_DC_MARGIN_DB = 63.0

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
SPREAD = re.compile(rf"(\w+)=({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)")


def out_folder(variant):
    return os.path.join(variant.work, "mismatch")


def runs(variant):
    """The runs, longest first: (key, bench, corner, samples, schematic, figures).

    A variant whose core is not drawn yet has its schematic only, so its offset runs once."""
    offsets = [("offset_schematic", "offset", variant.typical, 200, True, ["offset_mv", "idd_ua"])]
    if variant.drawn:
        offsets.insert(0, ("offset_extracted", "offset", variant.typical, 200, False, ["offset_mv", "idd_ua"]))
    return offsets + [("psrr", "psrr", variant.slow_cold, 20, not variant.drawn, ["psrr_dc_db", "psrr_100k_db"])]


def current_run(variant):
    """The run whose supply current the project judges: the extracted core where there is one."""
    return "offset_extracted" if variant.drawn else "offset_schematic"


def netlist_words(variant):
    return "the extracted core" if variant.drawn else "the schematic"


def signoff_spread(output):
    """signoff's own summary of the samples, as {figure: (least, greatest, sigma)}."""
    found = {}
    for line in output.splitlines():
        if " mismatch: " in line:
            for match in SPREAD.finditer(line):
                found[match.group(1)] = tuple(float(match.group(index)) for index in (2, 3, 4))
    return found


def run(variant, job):
    """Run the nominal circuit and the samples of one bench, and read every log."""
    key, bench, corner, samples, schematic, names = job
    out = os.path.join(out_folder(variant), key)
    result = {"key": key, "bench": bench, "corner": corner, "count": samples, "schematic": schematic,
              "names": names, "nominal": {}, "samples": {}, "failed": {}, "notes": set(), "signoff": {}}

    # Run the nominal circuit
    code, output = records.simulate(bench, corner, os.path.join(out, "nominal"), variant.crossings, samples=0,
                                    schematic=schematic)
    result["notes"].add(records.netlist_note(output))
    folders = records.run_folders(os.path.join(out, "nominal"), bench)
    nominal = [folder for name, folder in folders.items() if records.sample_number(name) is None]
    try:
        if len(nominal) != 1:
            raise records.LogError(f"{len(nominal)} nominal run folders; signoff: {records.last_line(output)}")
        result["nominal"] = records.figures(records.read_log(os.path.join(nominal[0], "run.log")), nominal[0])
    except records.LogError as error:
        result["failed"]["nominal"] = str(error)

    # Run the samples
    code, output = records.simulate(bench, corner, os.path.join(out, "samples"), variant.crossings,
                                    samples=samples, schematic=schematic)
    result["notes"].add(records.netlist_note(output))
    result["signoff"] = signoff_spread(output)
    for name, folder in records.run_folders(os.path.join(out, "samples"), bench).items():
        sample = records.sample_number(name)
        if sample is None:
            continue
        try:
            result["samples"][sample] = records.figures(records.read_log(os.path.join(folder, "run.log")), folder)
        except records.LogError as error:
            result["failed"][sample] = str(error)
    for sample in range(1, samples + 1):
        if sample not in result["samples"] and sample not in result["failed"]:
            result["failed"][sample] = f"no run folder; signoff: {records.last_line(output)}"
    result["notes"].discard(None)
    records.progress(f"{key}: {len(result['samples'])} of {samples} samples read, "
                     f"{len(result['failed'])} failed, signoff exit {code}")
    return result


def values_of(result, name, count=None):
    """{seed: value} of one figure over seeds 1 to count (all by default) that printed it."""
    last = result["count"] if count is None else count
    return {sample: figures[name] for sample, figures in result["samples"].items()
            if sample <= last and name in figures}


def missing_seeds(result, name, count=None):
    last = result["count"] if count is None else count
    return sorted(set(range(1, last + 1)) - set(values_of(result, name, count)))


def spread(values):
    """Statistics of the values with the 95% interval of their sigma, or None when too few."""
    if len(values) < 2:
        return None
    stats = records.statistics(list(values))
    stats["low"], stats["high"] = records.sigma_interval(stats["sigma"], len(values))
    stats["count"] = len(values)
    return stats


def current_spread(values, limit):
    """The supply current's spread against its limit: statistics, mean + 3 sigma and the count above it."""
    stats = spread(values)
    if stats is None:
        raise ValueError(f"{len(values)} supply currents are too few for a spread")
    stats["three_sigma"] = stats["mean"] + 3 * stats["sigma"]
    stats["above"] = sum(1 for value in values if value > limit)
    return stats


def limit_row(limits, bench, name, corner):
    """The first binding row on this figure that states this corner, or None."""
    for row in limits["spec"]:
        if row["figure"] == f"{bench}.{name}" and not row.get("stretch") and records.row_applies(row, corner):
            return row
    return None


def outside(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def interval_text(stats):
    return f"{stats['low']:.3f} to {stats['high']:.3f}"


# Page

def offset_section(results, count, typical, variant):
    low, high = records.sigma_interval(1.0, ROW_SAMPLES)
    if variant.drawn:
        runs_sentence = (f"It was run at {typical} on the schematic (``--schematic``) and on the extracted core, "
                         f"with {count} samples each.")
        extraction_sentence = ("The extraction gives one device a finger, so the kit's mismatch draws of a seed "
                               "land on other devices than in the schematic, and only the two distributions compare.")
    else:
        runs_sentence = (f"It was run at {typical} on the schematic (``--schematic``) with {count} samples, "
                         "because this core is not drawn yet.")
        extraction_sentence = ""
    text = records.heading("Input offset", "-")
    text += f"""
The offset bench ramps the supply from 0 in 1 us, holds INP at mid-rail through 1 kOhm with 100 pF and 20 kOhm on the output, and averages OUT - INP over 9 to 10 us. {runs_sentence} Sigma is the sample standard deviation (n - 1), and its interval is the 95% confidence interval for a normal population (chi-square with n - 1 degrees of freedom).

The offset row in CI (at most 2 mV) is judged on {ROW_SAMPLES} samples, which are seeds 1 to {ROW_SAMPLES} of the run on {netlist_words(variant)}. A sigma from {ROW_SAMPLES} samples carries about {100 / math.sqrt(2 * (ROW_SAMPLES - 1)):.0f}% of uncertainty (one standard error), and its 95% interval spans {100 * (low - 1):.0f}% to +{100 * (high - 1):.0f}% of the sigma. {extraction_sentence}

"""
    rows = []
    for result in results:
        if result["key"] not in NETLISTS:
            continue
        nominal = result["nominal"].get("offset_mv")
        for last in sorted({min(ROW_SAMPLES, result["count"]), result["count"]}):
            stats = spread(values_of(result, "offset_mv", last).values())
            seeds = f"1 to {last}"
            if stats is None:
                rows.append([NETLISTS[result["key"]], seeds, records.fmt(nominal)] + ["missing"] * 5)
                continue
            rows.append([NETLISTS[result["key"]], seeds, records.fmt(nominal), f"{stats['count']}",
                         f"{stats['mean']:.3f}", f"{stats['sigma']:.3f}", interval_text(stats),
                         f"{stats['min']:.3f} to {stats['max']:.3f}"])
    text += records.table(["Netlist", "Seeds", "Nominal (mV)", "Read", "Mean (mV)", "Sigma (mV)",
                           "Sigma, 95% (mV)", "Range (mV)"], rows)

    # Compare the two netlists over all their samples
    full = {result["key"]: spread(values_of(result, "offset_mv").values()) for result in results
            if result["key"] in NETLISTS}
    extracted, schematic = full.get("offset_extracted"), full.get("offset_schematic")
    if extracted and schematic:
        overlap = extracted["high"] >= schematic["low"] and schematic["high"] >= extracted["low"]
        text += (f"\nThe extracted sigma is {extracted['sigma'] / schematic['sigma']:.2f} times the schematic's. "
                 + ("Their 95% intervals overlap, so the samples do not show that the layout changes the offset.\n"
                    if overlap else
                    "Their 95% intervals do not overlap.\n"))
    return text


def current_section(results, typical, variant):
    text = "\n" + records.heading("Supply current", "-")
    result = next((result for result in results if result["key"] == current_run(variant)), None)
    total = result["count"] if result else CURRENT_SAMPLES
    count = min(CURRENT_SAMPLES, total)
    text += f"""
The supply current (``idd_ua``, IREF and its 10 MOhm included) is averaged by the offset bench over the same microsecond as the offset, at {typical} on {netlist_words(variant)}. The project holds mean + 3 sigma over seeds 1 to {count} to at most {CURRENT_LIMIT_UA:.0f} uA, the limit of the supply-current row. All {total} seeds are given as well, because their spread is the better estimate.

"""
    rows = []
    for last in sorted({count, total}):
        values = values_of(result, "idd_ua", last) if result else {}
        if len(values) < 2:
            rows.append([f"1 to {last}", f"{len(values)}"] + ["missing"] * 8)
            continue
        stats = current_spread(list(values.values()), CURRENT_LIMIT_UA)
        state = "met" if stats["three_sigma"] <= CURRENT_LIMIT_UA else "missed"
        rows.append([f"1 to {last}", f"{stats['count']}", records.fmt(result["nominal"].get("idd_ua")),
                     f"{stats['mean']:.1f}", f"{stats['sigma']:.2f}", f"{stats['low']:.2f} to {stats['high']:.2f}",
                     f"{stats['three_sigma']:.1f}", f"{stats['min']:.1f} to {stats['max']:.1f}",
                     f"{stats['above']}", state])
    text += records.table(
        ["Seeds", "Read", "Nominal (uA)", "Mean (uA)", "Sigma (uA)", "Sigma, 95% (uA)", "Mean + 3 sigma (uA)",
         "Range (uA)", f"Above {CURRENT_LIMIT_UA:.0f} uA", "Status"], rows)
    return text


def psrr_section(results, limits, variant):
    text = "\n" + records.heading("Supply rejection", "-")
    rows = []
    margins = []
    for result in results:
        if result["bench"] != "psrr":
            continue
        text += f"""
The psrr bench was run at {result['corner']}, the slow cold corner, on {netlist_words(variant)} with {result['count']} samples.

"""
        for name in result["names"]:
            values = values_of(result, name)
            stats = spread(values.values())
            row = limit_row(limits, result["bench"], name, result["corner"])
            beyond = "-" if row is None else f"{sum(outside(row, value) for value in values.values())}"
            if stats is None:
                rows.append([name, records.fmt(result["nominal"].get(name))] + ["missing"] * 5
                            + [f"{len(values)} of {result['count']}", beyond])
                continue
            rows.append([name, records.fmt(result["nominal"].get(name)), f"{stats['mean']:.2f}",
                         f"{stats['sigma']:.3f}", interval_text(stats), f"{stats['min']:.2f}", f"{stats['max']:.2f}",
                         f"{len(values)} of {result['count']}", beyond])

        # Project margin on DC rejection
        values = list(values_of(result, "psrr_dc_db").items())
        if not values:
            margins.append(f"No sample at {result['corner']} printed psrr_dc_db, so the margin is missing.\n")
            continue
        sample, value = records.worst(values, "min")
        below = sum(1 for _, figure in values if figure < PSRR_DC_MARGIN_DB)
        margins.append(f"The worst sample at {result['corner']} is seed {sample} with {value:.2f} dB, and {below} "
                       f"of {len(values)} samples are below the {PSRR_DC_MARGIN_DB:.0f} dB that the project holds "
                       "itself to.\n")
    text += records.table(["Figure", "Nominal (dB)", "Mean (dB)", "Sigma (dB)", "Sigma, 95% (dB)", "Least (dB)",
                           "Greatest (dB)", "Samples", "Beyond row"], rows)
    text += ("\nBeyond row counts the samples outside the limit of the figure's row in the locked limits. "
             "signoff judges no mismatch on these rows, so the count is a guide.\n\n")
    text += "".join(margins)
    return text


def samples_section(results, typical):
    text = "\n" + records.heading("Samples", "-")
    offsets = [result for result in results if result["key"] in NETLISTS]
    if offsets:
        text += "\nOffset (mV) and supply current (uA) of every seed at " + typical + ".\n\n"
        header = ["Seed"]
        for result in offsets:
            header += [f"Offset, {NETLISTS[result['key']]}", f"IDD, {NETLISTS[result['key']]}"]
        lines = []
        for sample in range(1, max(result["count"] for result in offsets) + 1):
            line = [sample]
            for result in offsets:
                figures = result["samples"].get(sample)
                if figures is None:
                    line += ["failed" if sample in result["failed"] else "-"] * 2
                    continue
                offset, current = figures.get("offset_mv"), figures.get("idd_ua")
                line += ["missing" if offset is None else f"{offset:.4f}",
                         "missing" if current is None else f"{current:.2f}"]
            lines.append(line)
        text += records.table(header, lines)
    for result in results:
        if result["key"] in NETLISTS:
            continue
        text += f"\n{result['bench']} at {result['corner']}:\n\n"
        lines = []
        for sample in range(1, result["count"] + 1):
            figures = result["samples"].get(sample)
            if figures is None:
                lines.append([sample] + ["failed"] * len(result["names"]))
                continue
            lines.append([sample] + [records.fmt(figures.get(name)) for name in result["names"]])
        text += records.table(["Seed"] + result["names"], lines)
    return text


def failed_section(results):
    failures = [(result["key"], sample, reason) for result in results
                for sample, reason in sorted(result["failed"].items(), key=lambda item: str(item[0]))]
    if not failures:
        return "\nEvery run completed and printed its figures.\n"
    text = "\n" + records.heading("Failed runs", "-") + "\n"
    return text + records.table(["Run", "Seed", "Reason"], [[key, sample, reason] for key, sample, reason in failures])


def page(results, variant, elapsed, reduced):
    notes = sorted(set().union(*(result["notes"] for result in results)))
    text = records.heading("Mismatch", "=")
    text += f"""
This page is generated by ``{variant.command("mismatch")}`` (``records/mismatch.py``) from {records.revision()}. If you need to change it, edit the script and run the target again. Each run is ``signoff sim {variant.crossings} BENCH --corner CORNER --samples N``, with ``--schematic`` for the schematic, which runs N mismatch samples whose seeds signoff fixes (1 to N), and the nominal circuit with ``--samples 0``. signoff reported the netlists as follows: {"; ".join(notes) if notes else "nothing"}. The runs took {elapsed:.0f} s, two at a time.
"""
    if reduced:
        text += f"\nThis page was written with ``--samples {reduced}``, fewer samples than the record holds.\n"
    text += "\n"
    count = max((result["count"] for result in results if result["key"] in NETLISTS), default=0)
    text += offset_section(results, count, variant.typical, variant)
    text += current_section(results, variant.typical, variant)
    text += psrr_section(results, variant.settings, variant)
    text += samples_section(results, variant.typical)
    text += failed_section(results)
    return text


def main(arguments=None):
    parser, options, variant, planned = records.start(
        "Record the mismatch spread at typical and at the slow cold corner.", runs, arguments,
        lambda parser: parser.add_argument("--samples", type=int,
                                           help="run at most this many samples of every bench, for a quick check"))
    if options.samples is not None and options.samples < 2:
        parser.error("--samples must be at least 2")
    jobs = [(key, bench, corner, min(samples, options.samples or samples), schematic, names)
            for key, bench, corner, samples, schematic, names in planned]
    out = out_folder(variant)
    if options.list:
        for key, bench, corner, samples, schematic, names in jobs:
            records.progress(f"{key}: {bench} {corner}, nominal and {samples} samples"
                             + (", schematic" if schematic else ""))
        records.progress(f"{sum(job[3] + 1 for job in jobs)} runs through {variant.crossings} in {out}, "
                         f"page {variant.page('mismatch.rst')}")
        return 0

    # Run the samples, two benches at a time
    started = time.monotonic()
    shutil.rmtree(out, ignore_errors=True)
    records.progress(f"{sum(job[3] + 1 for job in jobs)} runs in {out}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: run(variant, job), jobs))

    # Compare with signoff's own summary
    for result in results:
        for name in result["names"]:
            stats = spread(values_of(result, name).values())
            theirs = result["signoff"].get(name)
            if stats and theirs and not missing_seeds(result, name):
                if abs(stats["sigma"] - theirs[2]) > 0.01 * abs(theirs[2]) + 1e-3:
                    records.progress(f"note: {result['key']} {name}: sigma {stats['sigma']:.4g} here, "
                                     f"{theirs[2]:.4g} from signoff")

    # Write the page, then report
    reduced = options.samples if any(job[3] < full[3] for job, full in zip(jobs, planned)) else None
    records.write_page(variant, "mismatch.rst", page(results, variant, time.monotonic() - started, reduced))
    problems = []
    for result in results:
        for name in result["names"]:
            stats = spread(values_of(result, name).values())
            if stats:
                records.progress(f"{result['key']} {name}: mean {stats['mean']:.4g}, sigma {stats['sigma']:.3g} "
                                 f"({stats['low']:.3g} to {stats['high']:.3g}), min {stats['min']:.4g}, "
                                 f"max {stats['max']:.4g}, {stats['count']} samples")
            problems += [f"{result['key']} seed {sample}: {name} missing"
                         for sample in missing_seeds(result, name) if sample not in result["failed"]]
            if "nominal" not in result["failed"] and name not in result["nominal"]:
                problems.append(f"{result['key']} nominal: {name} missing")
        problems += [f"{result['key']} {sample}: failed, {reason}" for sample, reason in result["failed"].items()]
    current = next(result for result in results if result["key"] == current_run(variant))
    for last in sorted({min(CURRENT_SAMPLES, current["count"]), current["count"]}):
        values = values_of(current, "idd_ua", last)
        if len(values) >= 2:
            stats = current_spread(list(values.values()), CURRENT_LIMIT_UA)
            records.progress(f"supply current over seeds 1 to {last}: mean + 3 sigma {stats['three_sigma']:.1f} uA "
                             f"against {CURRENT_LIMIT_UA:.0f} uA, {stats['above']} above")
    return records.exit_status(problems)


if __name__ == "__main__":
    sys.exit(main())
