#!/usr/bin/env python3
"""Datasheet plots at typical"""

import bisect
import cmath
import math
import os
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "records"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402
import records  # noqa: E402
import run as model_run  # noqa: E402

CONFIG = "signoff/hiprailbuffer.toml"
CORNER = "tt_1p20V_27C"
SOURCE = "Extracted core, bias block from its schematic, at tt, 1.2 V, 27 C"
OUT = os.path.join(ROOT, "build", "records", "plots")

# 700 x 450 pixels
SIZE = (7.0, 4.5)
DPI = 100


class CurveError(Exception):
    """A curve file that is missing, garbled or disagrees with the printed figures"""


# Curve files

def read_curve(path):
    """Read a wrdata file of one complex vector, as (frequency, values), or raise CurveError."""
    if not os.path.isfile(path):
        raise CurveError(f"no curve {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0][0] != "frequency" or len(lines[0]) != 3:
        raise CurveError(f"{path}: the first line must name frequency and one complex vector")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3:
            raise CurveError(f"{path}, line {number}: {len(fields)} fields, not 3")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path}, line {number}: '{' '.join(fields)}' is not three numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise CurveError(f"{path}, line {number}: {' '.join(fields)}")
        rows.append(row)
    if len(rows) < 2:
        raise CurveError(f"{path}: {len(rows)} points")
    frequency = [row[0] for row in rows]
    if frequency[0] <= 0 or any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise CurveError(f"{path}: the frequencies do not rise from above 0 Hz")
    return frequency, [complex(row[1], row[2]) for row in rows]


def decibels(values):
    if any(value == 0 for value in values):
        raise CurveError("a point of the curve is exactly 0")
    return [20 * math.log10(abs(value)) for value in values]


def phase_degrees(values):
    """Unwrapped phase from the first point, as the bench's cph gives it."""
    phases = [cmath.phase(values[0])]
    for value in values[1:]:
        step = cmath.phase(value) - phases[-1]
        phases.append(phases[-1] + step - 2 * math.pi * round(step / (2 * math.pi)))
    return [math.degrees(phase) for phase in phases]


def at_frequency(frequency, curve, point):
    """The curve at one frequency, interpolated on a log frequency axis."""
    if not frequency[0] <= point <= frequency[-1]:
        raise CurveError(f"{point:g} Hz is outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    upper = min(max(bisect.bisect_left(frequency, point), 1), len(frequency) - 1)
    lower = upper - 1
    fraction = math.log(point / frequency[lower]) / math.log(frequency[upper] / frequency[lower])
    return curve[lower] + fraction * (curve[upper] - curve[lower])


def agree(label, got, want, tolerance):
    """Check that the curve gives the printed figure."""
    if abs(got - want) > tolerance:
        raise CurveError(f"{label}: the curve gives {got:.4g}, the bench printed {want:.4g}")


# Runs

def run(bench, at=None, log="run.log"):
    """Run one bench at typical and return its printed figures, run folder and netlist note."""
    out = os.path.join(OUT, bench)
    shutil.rmtree(out, ignore_errors=True)
    result = records.run_bench(bench, CORNER, out, CONFIG, at=at, log=log)
    records.progress(f"{bench} {CORNER}{' ' + at if at else ''}: signoff exit {result['code']}")
    if result["failed"]:
        raise CurveError(f"{bench}: {result['failed']}")
    note = records.netlist_note(result["output"])
    if note is None or "hiprailbuffer_core" in note:
        raise CurveError(f"{bench}: signoff did not run the extracted core ({note or 'no netlist note'})")
    return result["figures"], result["folder"], note


def needed(found, names, bench):
    missing = [name for name in names if name not in found]
    if missing:
        raise CurveError(f"{bench} printed no {', '.join(missing)}")
    return [found[name] for name in names]


# Plots

def pyplot():
    # Imported here so that the curve checks run where matplotlib is not installed
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(figure, name):
    path = os.path.join(ROOT, "doc", name)
    figure.savefig(path, dpi=DPI)
    records.progress(f"wrote doc/{name}: {os.path.getsize(path) // 1024} kB")


def openloop_plot(frequency, loop, ugf_mhz, pm_deg, gm_db):
    plt = pyplot()
    gain = decibels(loop)
    phase = phase_degrees(loop)
    ugf = ugf_mhz * 1e6

    # Draw gain over phase on one frequency axis
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    upper.semilogx(frequency, gain, color="tab:blue")
    upper.axhline(0, color="gray", linewidth=0.8)
    upper.set_ylabel("Gain (dB)")
    lower.semilogx(frequency, phase, color="tab:red")
    lower.axhline(-180, color="gray", linewidth=0.8)
    lower.set_ylabel("Phase (deg)")
    lower.set_ylim(-270, 10)
    lower.set_yticks([-270, -180, -90, 0])
    lower.set_xlabel("Frequency (Hz)")

    # Mark the unity-gain frequency and the phase margin
    for axis in (upper, lower):
        axis.axvline(ugf, color="gray", linestyle="--", linewidth=0.8)
        axis.grid(True, which="major", linewidth=0.3)
    upper.annotate(f"UGF {ugf_mhz:.2f} MHz", (ugf, 0), xytext=(8, 12), textcoords="offset points")
    lower.annotate("", xy=(ugf, pm_deg - 180), xytext=(ugf, -180),
                   arrowprops={"arrowstyle": "<->", "color": "black"})
    lower.annotate(f"PM {pm_deg:.1f} deg", (ugf, -180 + pm_deg / 2), xytext=(8, 0),
                   textcoords="offset points", va="center")
    upper.set_title(f"Open-loop gain with 100 pF and 20 kOhm (GM {gm_db:.1f} dB)\n{SOURCE}", fontsize=10)
    figure.tight_layout()
    save(figure, "openloop_100pf.png")
    plt.close(figure)


def psrr_plot(frequency, supply_gain, at_100k, least):
    plt = pyplot()
    rejection = [-value for value in decibels(supply_gain)]

    # Draw the rejection with the 100 kHz point and the specification's line
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency, rejection, color="tab:blue", marker=".", markersize=4)
    axis.axhline(least, color="tab:red", linestyle="--", linewidth=1)
    axis.annotate(f"specification, at least {least:g} dB at 100 kHz", (frequency[0], least),
                  xytext=(4, 4), textcoords="offset points", color="tab:red")
    axis.axvline(100e3, color="gray", linestyle="--", linewidth=0.8)
    axis.plot([100e3], [at_100k], "o", color="black")
    axis.annotate(f"{at_100k:.1f} dB at 100 kHz", (100e3, at_100k), xytext=(-8, -14),
                  textcoords="offset points", ha="right")
    axis.set_ylim(0, max(rejection) + 10)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Supply rejection (dB)")
    axis.grid(True, which="major", linewidth=0.3)
    axis.set_title(f"Supply rejection, follower into 100 pF and 20 kOhm\n{SOURCE}", fontsize=10)
    figure.tight_layout()
    save(figure, "psrr.png")
    plt.close(figure)


def settle_plot(transistor, model, transistor_us, model_us):
    plt = pyplot()

    # Draw both steps, and below them their error against the final level
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for (time, level), label, color in ((transistor, f"transistors, settled in {transistor_us:.3f} us", "tab:blue"),
                                        (model, f"model, settled in {model_us:.3f} us", "tab:orange")):
        final = sum(v for t, v in zip(time, level) if t >= time[-1] - 0.5e-6) / \
            sum(1 for t in time if t >= time[-1] - 0.5e-6)
        shown = [(t * 1e6 - 1, v) for t, v in zip(time, level) if 0.9e-6 <= t <= 1.6e-6]
        upper.plot([point[0] for point in shown], [point[1] for point in shown], color=color, label=label)
        lower.plot([point[0] for point in shown], [(point[1] - final) * 1e3 for point in shown], color=color)
    lower.axhspan(-0.2, 0.2, color="gray", alpha=0.2)
    lower.set_ylim(-2, 2)
    upper.set_ylabel("OUT (V)")
    lower.set_ylabel("Error (mV)")
    lower.set_xlabel("Time from the input's edge (us), band of 0.1% shaded")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    upper.legend(loc="lower right")
    upper.set_title("0.2 V step onto mid-rail into 100 pF and 20 kOhm\n"
                    "Transistors (extracted core, bias from its schematic) and model, tt, 1.2 V, 27 C",
                    fontsize=10)
    figure.tight_layout()
    save(figure, "settle_model.png")
    plt.close(figure)


def main():
    limits = records.Variant(CONFIG).settings
    least = next(row["min"] for row in limits["spec"] if row["name"] == "psrr_100k")
    problems = []

    # Open loop with 100 pF
    try:
        found, folder, note = run("openloop", at="cload=100p")
        ugf_mhz, pm_deg, gm_db = needed(found, ["ugf_mhz", "pm_deg", "gain_margin_db"], "openloop")
        frequency, loop = read_curve(os.path.join(folder, "openloop.txt"))
        agree("gain at the unity-gain frequency", at_frequency(frequency, decibels(loop), ugf_mhz * 1e6), 0.0, 0.1)
        agree("phase margin", 180 + at_frequency(frequency, phase_degrees(loop), ugf_mhz * 1e6), pm_deg, 0.5)
        records.progress(f"openloop: {note}")
        openloop_plot(frequency, loop, ugf_mhz, pm_deg, gm_db)
    except (CurveError, records.LogError) as error:
        problems.append(f"openloop: {error}")

    # Supply rejection
    try:
        found, folder, note = run("psrr")
        (at_100k,) = needed(found, ["psrr_100k_db"], "psrr")
        frequency, supply_gain = read_curve(os.path.join(folder, "psrr.txt"))
        agree("rejection at 100 kHz", -at_frequency(frequency, decibels(supply_gain), 100e3), at_100k, 0.05)
        records.progress(f"psrr: {note}")
        psrr_plot(frequency, supply_gain, at_100k, least)
    except (CurveError, records.LogError) as error:
        problems.append(f"psrr: {error}")

    # Settle step of the transistors and of the model
    try:
        found, folder, note = run("model", log="command.log")
        transistor_us, model_us = needed(found, ["transistor_settle_us", "model_settle_us"], "model")
        time, _, out = fit.two_signals(os.path.join(folder, "settle.txt"))
        wave = model_run.read_wave(os.path.join(folder, "model_settle", model_run.WAVE))
        settle_plot((list(time), list(out)), (list(wave.time), list(wave.out)), transistor_us, model_us)
    except (CurveError, records.LogError, fit.FitError, model_run.ModelError) as error:
        problems.append(f"model: {error}")

    return records.exit_status(problems)


if __name__ == "__main__":
    sys.exit(main())
