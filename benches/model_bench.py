#!/usr/bin/env python3
"""hiprailbuffer model bench"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import records  # noqa: E402
import run  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "model")
STEP = 0.2


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise fit.FitError(f"${name} is not set; run this bench through signoff")
    return value


def write_spiceinit(folder):
    """Load the kit's compiled models with the settings of signoff's own runs, which a command
    bench is not given."""
    osdi = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(osdi, name)}"
              for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_top(folder):
    """Copy the top cell without its includes, since the netlist brings the leaf cells."""
    with open(os.path.join(ROOT, "circuit", "hiprailbuffer.sp")) as handle:
        lines = [line for line in handle if not line.lower().startswith(".include")]
    if not any(line.lower().startswith(".subckt hiprailbuffer ") for line in lines):
        raise fit.FitError("circuit/hiprailbuffer.sp has no subcircuit hiprailbuffer")
    with open(os.path.join(folder, "top.spice"), "w") as handle:
        handle.writelines(lines)


def simulate(name, folder):
    """Run one deck of benches/model in folder; return the path of the data it writes."""
    with open(os.path.join(DECKS, name + ".sp")) as handle:
        deck = handle.read()
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    progress(f"simulating {name}")
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True,
                            text=True, timeout=1200)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise fit.FitError(f"{name}: ngspice exited {result.returncode}; see {name}.log")
    try:
        records.read_log(log)
    except records.LogError as error:
        raise fit.FitError(f"{name}: ngspice failed ({error})") from None
    data = os.path.join(folder, name + ".txt")
    if not os.path.isfile(data):
        raise fit.FitError(f"{name}: ngspice wrote no {name}.txt")
    return data


def step_of(time, inp):
    """First and last input level, and the time of the first crossing of their midpoint."""
    start, stop = float(inp[0]), float(inp[-1])
    crossings = fit.crossing_times(time, inp, (start + stop) / 2)
    if not crossings:
        raise fit.FitError("the input has no step")
    return start, stop, crossings[0][0]


def main():
    folder = environment("SIGNOFF_DIR")
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(environment(name)):
            raise fit.FitError(f"${name} names no file")

    # Gather the header, the cells and the top in the run folder
    for name, target in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = os.environ[name]
        if os.path.abspath(source) != os.path.abspath(os.path.join(folder, target)):
            with open(source) as handle, open(os.path.join(folder, target), "w") as copy:
                copy.write(handle.read())
    write_spiceinit(folder)
    write_top(folder)

    # Fit the poles, the supply path, the slew rates and the output limits
    values = {}
    poles = fit.fit_openloop(*fit.complex_response(simulate("openloop", folder)))
    values.update(poles)
    values.update(fit.fit_supply(*fit.complex_response(simulate("supply", folder)), poles))
    time, inp, out = fit.two_signals(simulate("slew", folder))
    values.update(fit.slew_rates(time, inp, out))
    _, _, out = fit.two_signals(simulate("limits", folder))
    values.update(fit.output_limits(out, vdd))
    parameters = os.path.join(folder, "hiprailbuffer.params")
    fit.write_parameters(parameters, values, f"hiprailbuffer model, fitted at {corner}")
    progress("fitted " + ", ".join(f"{key} {value:.4g}" for key, value in values.items()))

    # Settle the transistors and the model on the same step
    time, inp, out = fit.two_signals(simulate("settle", folder))
    band = STEP * 1e-3
    transistor = run.settle_time(time, inp, out, band)
    steps = [step_of(time, inp)]
    progress("running the model")
    time, inp, out = run.simulate(parameters, os.path.join(folder, "model"), vdd=vdd,
                                  v_from=vdd / 2 - STEP, v_to=vdd / 2)
    model = run.settle_time(time, inp, out, band)
    steps.append(step_of(time, inp))

    # Hold both runs to the same step
    (start, stop, half), (model_start, model_stop, model_half) = steps
    if abs(start - model_start) > 1e-3 or abs(stop - model_stop) > 1e-3 or abs(half - model_half) > 1e-9:
        raise fit.FitError(f"the steps differ: transistors {start:.4f} to {stop:.4f} V at {half * 1e6:.5f} us, "
                           f"model {model_start:.4f} to {model_stop:.4f} V at {model_half * 1e6:.5f} us")

    error = 100 * abs(model - transistor) / transistor
    print(f"transistor_settle_us = {transistor * 1e6:.4f}")
    print(f"model_settle_us = {model * 1e6:.4f}")
    print(f"settle_error_pct = {error:.3f}")
    for key in ("ugf_mhz", "pm_deg", "fit_ugf_mhz", "fit_pm_deg", "psrr_100k_db", "fit_psrr_100k_db"):
        print(f"{key} = {values[key]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, run.ModelError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
