#!/usr/bin/env python3
"""hiprailbuffer model bench"""

import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "records"))

import fit  # noqa: E402
import records  # noqa: E402
import run  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "model")
STEP = 0.2
SINE_V = 10e-3
SINE_HZ = 100e3
SINE_START = 5e-6
SINE_STOP = 25e-6
LOAD_TAU = 20e3 * 100e-12
PD_FALL = 10e-6
WAKE_STOP = 20e-6
WAKE_BAND = 1e-3
ENVIRONMENT = ("PDK_ROOT", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def settings(environ):
    """The run folder, corner, supply, header and netlist that signoff hands the bench."""
    found = {}
    for name in ENVIRONMENT:
        value = environ.get(name)
        if not value:
            raise fit.FitError(f"${name} is not set; run this bench through signoff")
        found[name] = value
    try:
        vdd = float(found["SIGNOFF_VDD"])
    except ValueError:
        vdd = math.nan
    if not 0.5 < vdd < 5:
        raise fit.FitError(f"$SIGNOFF_VDD is '{found['SIGNOFF_VDD']}', not a supply in volts")
    if not os.path.isdir(found["SIGNOFF_DIR"]):
        raise fit.FitError(f"$SIGNOFF_DIR names no folder: {found['SIGNOFF_DIR']}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(found[name]):
            raise fit.FitError(f"${name} names no file: {found[name]}")
    return {"folder": found["SIGNOFF_DIR"], "corner": found["SIGNOFF_CORNER"], "vdd": vdd,
            "header": found["SIGNOFF_HEADER"], "netlist": found["SIGNOFF_NETLIST"], "pdk": found["PDK_ROOT"]}


def write_spiceinit(folder, pdk):
    """Load the kit's compiled models with the settings of signoff's own runs, which a command
    bench is not given."""
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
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


def prepare(config):
    """Gather the header, the cells and the top in the run folder."""
    folder = config["folder"]
    for source, target in ((config["header"], "header.spice"), (config["netlist"], "cells.spice")):
        if os.path.abspath(source) != os.path.abspath(os.path.join(folder, target)):
            with open(source) as handle, open(os.path.join(folder, target), "w") as copy:
                copy.write(handle.read())
    write_spiceinit(folder, config["pdk"])
    write_top(folder)


def simulate(name, folder, decks=DECKS):
    """Run one deck of decks in folder; return the path of the data it writes."""
    with open(os.path.join(decks, name + ".sp")) as handle:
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


def same_step(transistor, model):
    """Fail unless both (start, stop, midpoint time) steps agree to 1 mV and 1 ns."""
    (start, stop, half), (model_start, model_stop, model_half) = transistor, model
    if abs(start - model_start) > 1e-3 or abs(stop - model_stop) > 1e-3 or abs(half - model_half) > 1e-9:
        raise fit.FitError(f"the steps differ: transistors {start:.4f} to {stop:.4f} V at {half * 1e6:.5f} us, "
                           f"model {model_start:.4f} to {model_stop:.4f} V at {model_half * 1e6:.5f} us")


def same_wake(transistor, model):
    """Fail unless PD falls at the same time (s) in both runs, to 1 ns."""
    if abs(transistor - model) > 1e-9:
        raise fit.FitError(f"PD falls at {transistor * 1e6:.5f} us on the transistors and "
                           f"{model * 1e6:.5f} us in the model")


def error_pct(model, transistor, name):
    if not transistor > 0:
        raise fit.FitError(f"the transistors' {name} is {transistor:g}, so the model's error has no scale")
    return 100 * abs(model - transistor) / transistor


def fit_model(config):
    """Fit the poles, the supply path, the slew rates, the output limits, the supply currents and the
    bias delay; return the parameter file and the fitted values."""
    folder = config["folder"]
    values = {}
    poles = fit.fit_openloop(*fit.complex_response(simulate("openloop", folder)))
    values.update(poles)
    values.update(fit.fit_supply(*fit.complex_response(simulate("supply", folder)), poles))
    time, inp, out = fit.two_signals(simulate("slew", folder))
    values.update(fit.slew_rates(time, inp, out))
    _, _, out = fit.two_signals(simulate("limits", folder))
    values.update(fit.output_limits(out, config["vdd"]))
    time, pd, bp, current = fit.signals(simulate("bias_wake", folder), 3)
    values.update(fit.wake_delay(time, pd, bp))
    values.update(fit.supply_currents(time, pd, current))
    parameters = os.path.join(folder, "hiprailbuffer.params")
    fit.write_parameters(parameters, values, f"hiprailbuffer model, fitted at {config['corner']}")
    progress("fitted " + ", ".join(f"{key} {value:.4g}" for key, value in values.items()))
    return parameters, values


def compare_steps(config, parameters):
    """Settle the transistors and the model on the same step."""
    folder, vdd = config["folder"], config["vdd"]
    transistor = fit.two_signals(simulate("settle", folder))
    progress("running the model's step")
    wave = run.simulate(parameters, os.path.join(folder, "model_settle"), vdd=vdd, v_from=vdd / 2 - STEP, v_to=vdd / 2,
                        load_tau=LOAD_TAU)
    model = (wave.time, wave.inp, wave.out)
    same_step(step_of(*transistor[:2]), step_of(*model[:2]))

    figures = {}
    for name, step in (("transistor", transistor), ("model", model)):
        figures[f"{name}_settle_us"] = run.settle_time(*step, STEP * 1e-3) * 1e6
        figures[f"{name}_settle1_us"] = run.settle_time(*step, STEP * 1e-2) * 1e6
        figures[f"{name}_overshoot_pct"] = run.overshoot_pct(*step)
    figures["settle_error_pct"] = error_pct(figures["model_settle_us"], figures["transistor_settle_us"],
                                            "settling")
    figures["settle_rms_mv"] = run.settle_rms(transistor, model) * 1e3
    return figures


def model_psrr(config, parameters):
    """The model's own supply rejection, from a sine on its VDD with INP held at mid-rail."""
    vdd = config["vdd"]
    progress("running the model with a sine on VDD")
    wave = run.simulate(parameters, os.path.join(config["folder"], "model_sine"), vdd=vdd, v_from=vdd / 2,
                        v_to=vdd / 2, t_stop=SINE_STOP, vdd_sine=SINE_V, sine_hz=SINE_HZ, load_tau=LOAD_TAU)
    return {"model_psrr_100k_db": run.psrr_db(wave, SINE_HZ, SINE_START)}


def compare_wake(config, parameters):
    """Wake the transistors and the model from power-down with INP at mid-rail."""
    folder, vdd = config["folder"], config["vdd"]
    time, pd, inp, out = fit.signals(simulate("wake", folder), 3)
    transistor = run.wake_time(time, pd, inp, out, WAKE_BAND)
    transistor_fall = fit.pd_fall(time, pd)
    progress("running the model's wake")
    wave = run.simulate(parameters, os.path.join(folder, "model_wake"), vdd=vdd, v_from=vdd / 2, v_to=vdd / 2,
                        t_stop=WAKE_STOP, pd_rise=0, pd_fall=PD_FALL, load=vdd / 2, load_tau=LOAD_TAU)
    model = run.wake_time(wave.time, wave.pd, wave.inp, wave.out, WAKE_BAND)
    same_wake(transistor_fall, fit.pd_fall(wave.time, wave.pd))
    return {"transistor_wake_us": transistor * 1e6, "model_wake_us": model * 1e6,
            "wake_error_pct": error_pct(model, transistor, "wake-up time")}


def main(environ):
    try:
        config = settings(environ)
        prepare(config)
        parameters, values = fit_model(config)
        figures = compare_steps(config, parameters)
        figures.update(model_psrr(config, parameters))
        figures.update(compare_wake(config, parameters))
    except (fit.FitError, run.ModelError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for key in ("transistor_settle_us", "model_settle_us", "settle_error_pct"):
        print(f"{key} = {figures[key]:.4f}")
    for key in ("ugf_mhz", "pm_deg", "fit_ugf_mhz", "fit_pm_deg", "psrr_100k_db", "fit_psrr_100k_db"):
        print(f"{key} = {values[key]:.4g}")
    for key in ("model_psrr_100k_db", "transistor_overshoot_pct", "model_overshoot_pct", "transistor_settle1_us",
                "model_settle1_us", "settle_rms_mv", "transistor_wake_us", "model_wake_us", "wake_error_pct"):
        print(f"{key} = {figures[key]:.4f}")
    for key in ("wake_delay_us", "idd_ua", "pd_current_ua"):
        print(f"{key} = {values[key]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ))
