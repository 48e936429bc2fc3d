#!/usr/bin/env python3
"""Buffer model runs and settling"""

import argparse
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


def read_wave(path, t_stop=None):
    """Return time, inp and out from a written wave, or raise ModelError."""
    try:
        time, inp, out = fit.read_columns(path, 3).T
    except fit.FitError as error:
        raise ModelError(str(error)) from None
    if len(time) < 10:
        raise ModelError(f"{path}: only {len(time)} rows")
    if np.any(np.diff(time) <= 0):
        raise ModelError(f"{path}: time does not increase")
    if t_stop is not None and abs(time[-1] - t_stop) > 0.01 * t_stop:
        raise ModelError(f"{path}: ends at {time[-1]:.4g} s, not {t_stop:.4g} s")
    return time, inp, out


def simulate(params_path, folder, vdd=1.2, v_from=0.4, v_to=0.6, t_step=1e-6, t_edge=5e-9, t_stop=6e-6,
             vdd_step=0.0, dt=1e-10, write_every=10):
    """Run the step testbench in folder and return time, inp and out."""
    image = compile_model(folder)
    wave = os.path.join(folder, WAVE)
    if os.path.exists(wave):
        os.remove(wave)

    plusargs = {
        "params": os.path.abspath(params_path),
        "wave": WAVE,
        "vdd": repr(float(vdd)),
        "vdd_step": repr(float(vdd_step)),
        "v_from": repr(float(v_from)),
        "v_to": repr(float(v_to)),
        "t_step_us": repr(t_step * 1e6),
        "t_edge_ns": repr(t_edge * 1e9),
        "t_stop_us": repr(t_stop * 1e6),
        "dt_ns": repr(round(dt * 1e12) / 1e3),
        "write_every": str(int(write_every)),
    }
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


def settle_time(time, inp, out, band, final_window=FINAL_WINDOW):
    """Return the time from the input's 50% point to the output's last exit from the band."""
    try:
        time, inp, out = (np.asarray(values, dtype=float) for values in (time, inp, out))
    except (TypeError, ValueError):
        raise ModelError("the wave is not numeric") from None
    if time.ndim != 1 or time.shape != inp.shape or time.shape != out.shape or time.size < 3:
        raise ModelError("time, inp and out must be equal 1-D arrays of three samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(inp)) and np.all(np.isfinite(out))):
        raise ModelError("the wave has a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ModelError("time does not increase")
    if not (band > 0 and math.isfinite(band)):
        raise ModelError(f"band {band} must be above 0")

    # Find the first 50% crossing in the step's direction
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
    window = time >= time[-1] - final_window
    if time[-1] - time[0] < final_window or np.count_nonzero(window) < 2:
        raise ModelError("the wave is shorter than the final window")
    span = time[window]
    final = np.sum((out[window][1:] + out[window][:-1]) / 2 * np.diff(span)) / (span[-1] - span[0])

    # Find the last exit from the band
    error = np.abs(out - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        raise ModelError("the output never leaves the band")
    last = outside[-1]
    if last == time.size - 1:
        raise ModelError("the output never settles into the band")
    t_exit = crossing(time, error, band, last)
    if t_exit >= time[-1] - final_window:
        raise ModelError(f"the wave ends before settling (last exit at {t_exit * 1e6:.4g} us)")
    if t_exit < t50:
        raise ModelError("the output settles before the input's 50% point")
    return t_exit - t50


def main():
    parser = argparse.ArgumentParser(description="Run the buffer model's step and print its settling")
    parser.add_argument("params")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--from", dest="v_from", type=float, default=0.4)
    parser.add_argument("--to", dest="v_to", type=float, default=0.6)
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "model"))
    arguments = parser.parse_args()
    try:
        time, inp, out = simulate(arguments.params, arguments.folder, vdd=arguments.vdd,
                                  v_from=arguments.v_from, v_to=arguments.v_to)
        settle = settle_time(time, inp, out, 1e-3 * abs(arguments.v_to - arguments.v_from))
    except ModelError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    print(f"model_settle_us = {settle * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
