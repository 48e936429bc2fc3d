#!/usr/bin/env python3
"""Buffer model runs and measures"""

import argparse
import collections
import math
import os
import re
import subprocess
import sys

import numpy as np

import fit

MODEL = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(MODEL)
SOURCES = [os.path.join(MODEL, "hiprailbuffer.sv"), os.path.join(MODEL, "hiprailbuffer_tb.sv")]
IMAGE = "hiprailbuffer_tb.vvp"
WAVE = "wave.txt"

FAILURE = re.compile(r"^(FATAL|ERROR|WARNING)\b|hiprailbuffer(_tb)?: ")
FINISHED = re.compile(r"\$finish called at")
FINAL_WINDOW = 0.5e-6
STEP = 0.2


class ModelError(Exception):
    """A model run or a settle measure that failed"""


def compile_model(folder):
    """Compile the model and testbench into folder, every time, since it takes 0.1 s."""
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, IMAGE)
    command = ["iverilog", "-g2012", "-s", "hiprailbuffer_tb", "-o", image] + SOURCES
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed") from None
    if result.returncode != 0:
        if os.path.exists(image):
            os.remove(image)
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


Wave = collections.namedtuple("Wave", "time inp out vdd pd idd")


def read_wave(path, t_stop=None):
    """Return the written wave (time, inp, out, vdd, pd, idd), or raise ModelError."""
    try:
        wave = Wave(*fit.read_columns(path, len(Wave._fields)).T)
    except fit.FitError as error:
        raise ModelError(str(error)) from None
    if len(wave.time) < 10:
        raise ModelError(f"{path}: only {len(wave.time)} rows")
    if np.any(np.diff(wave.time) <= 0):
        raise ModelError(f"{path}: time does not increase")
    if t_stop is not None and abs(wave.time[-1] - t_stop) > 0.01 * t_stop:
        raise ModelError(f"{path}: ends at {wave.time[-1]:.4g} s, not {t_stop:.4g} s")
    return wave


def simulate(params_path, folder, vdd=1.2, v_from=None, v_to=None, t_step=1e-6, t_edge=5e-9, t_stop=6e-6,
             vdd_step=0.0, dt=1e-10, write_every=10, vdd_sine=0.0, sine_hz=1e5, pd_rise=None, pd_fall=None,
             load=None, load_tau=2e-6):
    """Run the testbench in folder and return its wave.

    The input steps from v_from to v_to, by default 0.2 V up onto mid-rail as the settle bench
    steps it. PD rises at pd_rise (0 for high from the start) and falls at pd_fall, with 1 ns
    edges; None leaves out the edge. The load returns to load (mid-rail by default) with the time
    constant load_tau.
    """
    if v_to is None:
        v_to = vdd / 2
    if v_from is None:
        v_from = vdd / 2 - STEP
    image = compile_model(folder)
    wave = os.path.join(folder, WAVE)
    if os.path.exists(wave):
        os.remove(wave)

    plusargs = {
        "params": os.path.abspath(params_path),
        "wave": WAVE,
        "vdd": repr(float(vdd)),
        "vdd_step": repr(float(vdd_step)),
        "vdd_sine_v": repr(float(vdd_sine)),
        "vdd_sine_hz": repr(float(sine_hz)),
        "v_from": repr(float(v_from)),
        "v_to": repr(float(v_to)),
        "t_step_us": repr(t_step * 1e6),
        "t_edge_ns": repr(t_edge * 1e9),
        "t_stop_us": repr(t_stop * 1e6),
        "load_tau_us": repr(load_tau * 1e6),
        "dt_ns": repr(round(dt * 1e12) / 1e3),
        "write_every": str(int(write_every)),
    }
    for name, value in (("pd_rise_us", pd_rise), ("pd_fall_us", pd_fall)):
        if value is not None:
            plusargs[name] = repr(value * 1e6)
    if load is not None:
        plusargs["load"] = repr(float(load))
    command = ["vvp", "-n", IMAGE] + [f"+{name}={value}" for name, value in plusargs.items()]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("vvp is not installed") from None

    # Fail on the exit code, a message, or a run that never finished
    output = result.stdout + result.stderr
    messages = [line.strip() for line in output.splitlines() if FAILURE.search(line.strip())]
    if result.returncode != 0 or messages or not FINISHED.search(output):
        raise ModelError(f"vvp exited with {result.returncode}:\n{output.strip()}")
    return read_wave(wave, t_stop)


def crossing(time, values, level, index):
    """Interpolate the time at which values pass level between index and index + 1."""
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def checked(*signals, names="time, inp and out"):
    try:
        return fit.checked_wave(*signals, names=names)
    except fit.FitError as error:
        raise ModelError(str(error)) from None


def step_points(time, inp, out, final_window=FINAL_WINDOW):
    """The step's direction, the input's first 50% point in it, and the output there and at the end.

    The output's final level is its mean over the last window.
    """
    direction = np.sign(inp[-1] - inp[0])
    if direction == 0:
        raise ModelError("the input has no step")
    half = (inp[0] + inp[-1]) / 2
    above = direction * (inp - half) >= 0
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    if starts.size == 0:
        raise ModelError("the input never crosses its 50% point")
    t50 = crossing(time, inp, half, starts[0])

    # Average the final output over the last window
    if time[-1] - time[0] < final_window or np.count_nonzero(time >= time[-1] - final_window) < 2:
        raise ModelError("the wave is shorter than the final window")
    final = fit.window_mean(time, out, time[-1] - final_window, time[-1])
    return direction, t50, float(np.interp(t50, time, out)), final


def settle_time(time, inp, out, band, final_window=FINAL_WINDOW):
    """Return the time from the input's 50% point to the output's last exit from the band."""
    time, inp, out = checked(time, inp, out)
    if not (band > 0 and math.isfinite(band)):
        raise ModelError(f"band {band} must be above 0")
    _, t50, _, final = step_points(time, inp, out, final_window)

    # Find the last exit from the band
    try:
        t_exit = fit.last_exit(time, np.abs(out - final), band, time[0], final_window)
    except fit.FitError as error:
        raise ModelError(str(error)) from None
    if t_exit is None:
        raise ModelError("the output never leaves the band")
    if t_exit < t50:
        raise ModelError("the output settles before the input's 50% point")
    return t_exit - t50


def overshoot_pct(time, inp, out, final_window=FINAL_WINDOW):
    """Return the output's greatest excursion past its final level after the input's 50% point, in
    % of the output's step; 0 for an output that never passes it."""
    time, inp, out = checked(time, inp, out)
    direction, t50, start, final = step_points(time, inp, out, final_window)
    size = direction * (final - start)
    if not size > 0:
        raise ModelError("the output does not follow the input's step")
    beyond = direction * (out[time >= t50] - final)
    return 100 * max(0.0, float(np.max(beyond))) / size


def settle_rms(first, second, final_window=FINAL_WINDOW, points=20001):
    """Return the RMS difference (V) of two steps' errors from their own final levels, each timed
    from its input's 50% point, over the span that both waves cover. Each step is (time, inp, out)."""
    errors, spans = [], []
    for time, inp, out in (first, second):
        time, inp, out = checked(time, inp, out)
        direction, t50, _, final = step_points(time, inp, out, final_window)
        errors.append((direction, t50, time, out - final))
        spans.append(time[-1] - t50)
    if errors[0][0] != errors[1][0]:
        raise ModelError("the two steps go in opposite directions")
    span = min(spans)
    grid = np.linspace(0, span, points)
    first_error, second_error = (np.interp(t50 + grid, time, error) for _, t50, time, error in errors)
    square = (first_error - second_error) ** 2
    return math.sqrt(float(np.sum((square[1:] + square[:-1]) / 2 * np.diff(grid))) / span)


def phasor(time, signal, frequency, start):
    """Return the complex amplitude A of signal at frequency from start to the end, where the
    signal is an offset and a drift plus Re(A exp(j 2 pi f t)). Whole periods are taken."""
    time, signal = checked(time, signal, names="time and the signal")
    if not (frequency > 0 and math.isfinite(frequency)):
        raise ModelError(f"frequency {frequency} must be above 0")
    periods = math.floor((time[-1] - start) * frequency + 1e-9)
    if start < time[0] or periods < 1:
        raise ModelError(f"the wave holds no whole period of {frequency:g} Hz after {start * 1e6:.4g} us")
    stop = start + periods / frequency
    chosen = (time >= start) & (time <= stop + 1e-15)
    if np.count_nonzero(chosen) < 20 * periods:
        raise ModelError(f"fewer than 20 samples a period at {frequency:g} Hz")
    t, values = time[chosen], signal[chosen]
    angle = 2 * math.pi * frequency * t
    centred = (t - (start + stop) / 2) * frequency
    basis = np.vstack([np.ones_like(t), centred, np.cos(angle), np.sin(angle)]).T
    (_, _, cosine, sine), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(cosine, -sine)


def supply_gain(wave, frequency, start):
    """Return OUT's complex gain from VDD at frequency, from a wave with a sine on VDD."""
    supply = phasor(wave.time, wave.vdd, frequency, start)
    if abs(supply) < 1e-6:
        raise ModelError(f"the supply carries no sine at {frequency:g} Hz")
    return phasor(wave.time, wave.out, frequency, start) / supply


def psrr_db(wave, frequency, start):
    gain = abs(supply_gain(wave, frequency, start))
    if gain == 0:
        raise ModelError("OUT does not follow the supply at all")
    return -20 * math.log10(gain)


def wake_time(time, pd, inp, out, band, final_window=FINAL_WINDOW):
    """Return the time from PD's falling 50% point to OUT's last exit from a band around INP;
    0 for an output that stays inside it."""
    time, pd, inp, out = checked(time, pd, inp, out, names="time, pd, inp and out")
    try:
        fall = fit.pd_fall(time, pd)
        exit_time = fit.last_exit(time, np.abs(out - inp), band, fall, final_window)
    except fit.FitError as error:
        raise ModelError(str(error)) from None
    return 0.0 if exit_time is None else exit_time - fall


def main():
    parser = argparse.ArgumentParser(description="Run the buffer model's step and print its settling")
    parser.add_argument("params")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--from", dest="v_from", type=float, help="default 0.2 V below mid-rail")
    parser.add_argument("--to", dest="v_to", type=float, help="default mid-rail")
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "model"))
    arguments = parser.parse_args()
    v_to = arguments.vdd / 2 if arguments.v_to is None else arguments.v_to
    v_from = arguments.vdd / 2 - STEP if arguments.v_from is None else arguments.v_from
    try:
        wave = simulate(arguments.params, arguments.folder, vdd=arguments.vdd, v_from=v_from, v_to=v_to)
        settle = settle_time(wave.time, wave.inp, wave.out, 1e-3 * abs(v_to - v_from))
    except ModelError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    print(f"model_settle_us = {settle * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
