#!/usr/bin/env python3
"""Model fit tests"""

import math
import os
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402

failures = []


def check(name, condition, detail=""):
    print(f"test_fit: {'ok  ' if condition else 'FAIL'} {name}" + (f" ({detail})" if detail else ""),
          flush=True)
    if not condition:
        failures.append(name)


def fails(name, action):
    try:
        action()
    except fit.FitError as error:
        check(name, True, str(error))
    else:
        check(name, False, "no error raised")


def near(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected)


def ramp(points):
    """Piecewise-linear wave on a 1 ns grid through (time, level) points."""
    times, levels = zip(*points)
    time = np.arange(times[0], times[-1], 1e-9)
    return time, np.interp(time, times, levels)


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# Recover three known poles
frequency = np.logspace(0, 9, 451)
for a0_db, f1, f2, f3 in ((97.0, 70.0, 15e6, 60e6), (80.0, 500.0, 30e6, 8e6)):
    response = fit.three_poles(frequency, 10 ** (a0_db / 20), f1, f2, f3)
    result = fit.fit_openloop(frequency, response)
    low, high = sorted((f2, f3))
    detail = ", ".join(f"{key} {result[key]:.4g}" for key in ("a0_db", "f1_hz", "f2_hz", "f3_hz"))
    check(f"poles {f1:g}, {f2:g}, {f3:g} Hz come back", near(result["a0_db"], a0_db, 0.001)
          and near(result["f1_hz"], f1, 0.01) and near(result["f2_hz"], low, 0.02)
          and near(result["f3_hz"], high, 0.02), detail)
    check(f"fitted phase margin matches at {a0_db:g} dB",
          abs(result["fit_pm_deg"] - result["pm_deg"]) < 0.2,
          f"{result['fit_pm_deg']:.2f} against {result['pm_deg']:.2f} deg")

# Single pole: phase margin 90 degrees, unity gain at A0 f1
response = fit.three_poles(frequency, 1e4, 100.0, 1e12, 1e12)
check("unity-gain frequency of one pole", near(fit.unity_crossing(frequency, response), 1e6, 0.005))
check("phase margin of one pole", abs(fit.phase_margin(frequency, response) - 90) < 0.5)

# Refuse responses that are not an amplifier's
good = fit.three_poles(frequency, 10 ** (97 / 20), 70.0, 15e6, 60e6)
fails("inverted gain fails", lambda: fit.fit_openloop(frequency, -good))
fails("gain below 0 dB fails", lambda: fit.fit_openloop(frequency, good * 1e-6))
fails("no 0 dB crossing fails", lambda: fit.fit_openloop(frequency[:200], good[:200]))
fails("sweep from 1 kHz fails", lambda: fit.fit_openloop(frequency[150:], good[150:]))

# Supply paths: both gains with their signs, and both corners
poles = {"a0_db": 97.0, "f1_hz": 70.0, "f2_hz": 13e6, "f3_hz": 33e6}
sweep = np.logspace(0, 7, 141)
for supply in ({"supply_in": -3e-4, "supply_zero_hz": -8e4, "supply_out": 0.28, "supply_out_hz": 2e6},
               {"supply_in": 1e-3, "supply_zero_hz": 3e4, "supply_out": -0.1, "supply_out_hz": 5e5}):
    for sign in (1, -1):
        path = sign * fit.closed_loop_supply(sweep, poles, supply)
        result = fit.fit_supply(sweep, path, poles)
        matched = all(near(result[key], sign * supply[key] if key in ("supply_in", "supply_out") else supply[key], 0.03)
                   for key in supply)
        check(f"supply paths {supply['supply_in']:g} (zero {supply['supply_zero_hz']:g} Hz) and "
              f"{supply['supply_out']:g} ({supply['supply_out_hz']:g} Hz), sign {sign:+d}, come back", matched,
              ", ".join(f"{key} {result[key]:.4g}" for key in supply))
falling = 1e-3 / (1 + 1j * sweep / 2e4)
fails("a supply path with a pole fails", lambda: fit.fit_supply(sweep, falling, poles))
fails("supply gain above 1 fails", lambda: fit.fit_supply(sweep, 2 + 0 * sweep, poles))
fails("supply sweep ending at 1 MHz fails", lambda: fit.fit_supply(sweep[:121], falling[:121], poles))

# Open loop: a complex pair that three real poles can't follow fails
s_axis = 1j * frequency
pair = 10 ** (97 / 20) / ((1 + s_axis / 70) * (1 + s_axis / (0.8 * 2e7) + (s_axis / 2e7) ** 2))
fails("a peaked pair with Q 0.8 fails", lambda: fit.fit_openloop(frequency, pair))

# Open loop: the last downward crossing is the unity-gain frequency, as in the openloop bench
bumped = fit.three_poles(frequency, 1e4, 100.0, 1e12, 1e12) * (1 + 5 * np.exp(-np.log(frequency / 3e6) ** 2 / 0.02))
crossing = fit.unity_crossing(frequency, bumped)
check("the last of three crossings is taken", 3e6 < crossing < 4e6, f"{crossing / 1e6:.3f} MHz")

# Slew rates: each edge keeps its own rate, in either order
for rise, fall in ((2.0, 5.0), (5.0, 2.0)):
    inp_time, inp = ramp([(0, 0.2), (1e-6, 0.2), (1.001e-6, 1.0), (4e-6, 1.0), (4.001e-6, 0.2),
                          (7e-6, 0.2)])
    out_time, out = ramp([(0, 0.2), (1e-6, 0.2), (1e-6 + 0.8 / rise * 1e-6, 1.0), (4e-6, 1.0),
                          (4e-6 + 0.8 / fall * 1e-6, 0.2), (7e-6, 0.2)])
    result = fit.slew_rates(out_time, np.interp(out_time, inp_time, inp), out)
    check(f"rise {rise:g} and fall {fall:g} V/us, rise first",
          near(result["sr_rise_v_per_us"], rise, 0.01) and near(result["sr_fall_v_per_us"], fall, 0.01),
          f"{result['sr_rise_v_per_us']:.3f}, {result['sr_fall_v_per_us']:.3f}")
    result = fit.slew_rates(out_time, np.interp(out_time, inp_time, 1.2 - inp), 1.2 - out)
    check(f"fall {rise:g} and rise {fall:g} V/us, fall first",
          near(result["sr_fall_v_per_us"], rise, 0.01) and near(result["sr_rise_v_per_us"], fall, 0.01),
          f"{result['sr_rise_v_per_us']:.3f}, {result['sr_fall_v_per_us']:.3f}")

# Slew rates: the first edge of each direction counts, in either order
for first, second in ((2.0, 4.0), (4.0, 2.0)):
    points = [(0, 0.2), (1e-6, 0.2), (1.001e-6, 1.0), (3e-6, 1.0), (3.001e-6, 0.2), (5e-6, 0.2),
              (5.001e-6, 1.0), (7e-6, 1.0), (7.001e-6, 0.2), (9e-6, 0.2)]
    out_points = [(0, 0.2), (1e-6, 0.2), (1e-6 + 0.8e-6 / first, 1.0), (3e-6, 1.0),
                  (3.2e-6, 0.2), (5e-6, 0.2), (5e-6 + 0.8e-6 / second, 1.0), (7e-6, 1.0),
                  (7.2e-6, 0.2), (9e-6, 0.2)]
    inp_time, inp = ramp(points)
    out_time, out = ramp(out_points)
    result = fit.slew_rates(out_time, np.interp(out_time, inp_time, inp), out)
    check(f"first rising edge {first:g} V/us before {second:g}",
          near(result["sr_rise_v_per_us"], first, 0.01), f"{result['sr_rise_v_per_us']:.3f}")

# Slew rates: the first falling edge counts, in either order
for first, second in ((2.0, 4.0), (4.0, 2.0)):
    points = [(0, 1.0), (1e-6, 1.0), (1.001e-6, 0.2), (3e-6, 0.2), (3.001e-6, 1.0), (5e-6, 1.0),
              (5.001e-6, 0.2), (7e-6, 0.2), (7.001e-6, 1.0), (9e-6, 1.0)]
    out_points = [(0, 1.0), (1e-6, 1.0), (1e-6 + 0.8e-6 / first, 0.2), (3e-6, 0.2),
                  (3.2e-6, 1.0), (5e-6, 1.0), (5e-6 + 0.8e-6 / second, 0.2), (7e-6, 0.2),
                  (7.2e-6, 1.0), (9e-6, 1.0)]
    inp_time, inp = ramp(points)
    out_time, out = ramp(out_points)
    result = fit.slew_rates(out_time, np.interp(out_time, inp_time, inp), out)
    check(f"first falling edge {first:g} V/us before {second:g}",
          near(result["sr_fall_v_per_us"], first, 0.01), f"{result['sr_fall_v_per_us']:.3f}")

# Slew rates: an output that does not follow fails
inp_time, inp = ramp([(0, 0.2), (1e-6, 0.2), (1.001e-6, 1.0), (4e-6, 1.0), (4.001e-6, 0.2), (7e-6, 0.2)])
fails("a flat output fails", lambda: fit.slew_rates(inp_time, inp, 0.6 + 0 * inp))
fails("one edge only fails", lambda: fit.slew_rates(inp_time[:3500], inp[:3500], inp[:3500]))

# Output limits, the sweep read either way
sweep = np.linspace(0, 1.2, 241)
out = np.clip(sweep, 0.03, 1.15)
for name, values in (("rising", out), ("falling", out[::-1])):
    result = fit.output_limits(values, 1.2)
    check(f"output limits, {name} sweep", near(result["out_low_v"], 0.03, 1e-6)
          and near(result["out_high_v"], 0.05, 1e-6), f"{result['out_low_v']:.4f}, {result['out_high_v']:.4f}")
fails("an output above VDD fails", lambda: fit.output_limits(sweep + 0.1, 1.2))
fails("an output stuck at mid-rail fails", lambda: fit.output_limits(0.6 + 0 * sweep, 1.2))

# Simulation output files
with tempfile.TemporaryDirectory() as folder:
    rows = "".join(f" {f:.6e} {v.real:.6e} {v.imag:.6e}\n" for f, v in zip(frequency, good))
    frequency_read, response_read = fit.complex_response(write(folder, "good.txt", rows))
    check("a wrdata file reads back", np.allclose(frequency_read, frequency)
          and np.allclose(response_read, good, rtol=1e-5))
    fails("a missing file fails", lambda: fit.complex_response(os.path.join(folder, "none.txt")))
    fails("an empty file fails", lambda: fit.complex_response(write(folder, "empty.txt", "")))
    fails("a line of text fails", lambda: fit.complex_response(
        write(folder, "text.txt", rows + "Error: simulation interrupted\n")))
    fails("a short line fails", lambda: fit.complex_response(write(folder, "short.txt", rows + " 1 2\n")))
    fails("a nan fails", lambda: fit.complex_response(write(folder, "nan.txt", rows + " 2e9 nan 0\n")))
    fails("falling frequencies fail", lambda: fit.complex_response(
        write(folder, "order.txt", "".join(reversed(rows.splitlines(True))))))
    fails("signals on two scales fail", lambda: fit.two_signals(
        write(folder, "scales.txt", " 0 0 1 0\n 1 0 2 0\n 2 0 3 0\n")))
    fails("signals 8 ns apart fail", lambda: fit.two_signals(
        write(folder, "apart.txt", " 0 0 8e-9 0\n 1e-6 0 1.008e-6 0\n 2e-6 0 2.008e-6 0\n")))

if failures:
    print(f"test_fit: {len(failures)} failed: {', '.join(failures)}")
    sys.exit(1)
print("test_fit: all passed")
