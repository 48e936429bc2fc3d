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
from checks import Checklist  # noqa: E402

CHECKS = Checklist("test_fit", (fit.FitError,))
check, fails, failures = CHECKS.check, CHECKS.fails, CHECKS.failures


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


# Recover a known pair and third pole, the pair above the third pole and below it
frequency = np.logspace(0, 9, 451)
for a0_db, f1, f2, q2, f3 in ((97.0, 70.0, 20e6, 2.0, 8e6), (80.0, 500.0, 6e6, 0.8, 30e6),
                              (97.0, 70.0, 30e6, 0.3, 12e6)):
    response = fit.open_loop(frequency, 10 ** (a0_db / 20), f1, f2, q2, f3)
    result = fit.fit_openloop(frequency, response)
    detail = ", ".join(f"{key} {result[key]:.4g}" for key in ("a0_db", "f1_hz", "f2_hz", "q2", "f3_hz"))
    check(f"pair {f2:g} Hz with q2 {q2:g} and pole {f3:g} Hz come back", near(result["a0_db"], a0_db, 0.001)
          and near(result["f1_hz"], f1, 0.01) and near(result["f2_hz"], f2, 0.01) and near(result["q2"], q2, 0.02)
          and near(result["f3_hz"], f3, 0.01), detail)
    check(f"fitted phase margin matches at {a0_db:g} dB",
          abs(result["fit_pm_deg"] - result["pm_deg"]) < 0.2,
          f"{result['fit_pm_deg']:.2f} against {result['pm_deg']:.2f} deg")

# Recover a dominant pole below the sweep's first point, as at 3.3 V
low_pole = fit.open_loop(frequency, 10 ** (138 / 20), 0.5, 20e6, 2.0, 8e6)
result = fit.fit_openloop(frequency, low_pole)
check("A0 and a dominant pole at 0.5 Hz come back from a sweep that starts at 1 Hz",
      abs(result["a0_db"] - 138) < 0.01 and near(result["f1_hz"], 0.5, 0.005),
      f"{result['a0_db']:.3f} dB, {result['f1_hz']:.4g} Hz")
a0, f1 = fit.dominant_pole(frequency, low_pole)
check("the gain-bandwidth of a pole below the sweep is A0 f1", near(a0 * f1, 10 ** (138 / 20) * 0.5, 0.001),
      f"{a0 * f1 / 1e6:.4f} MHz")

# Follow three real poles, two of them as a pair below q2 = 0.5
middle = math.sqrt(15e6 * 60e6)
real_poles = fit.open_loop(frequency, 10 ** (97 / 20), 70.0, middle, middle / 75e6, 1e8)
result = fit.fit_openloop(frequency, real_poles)
check("three real poles are followed", result["fit_rms_error"] < 1e-3 and result["q2"] < 0.5,
      f"q2 {result['q2']:.4g}, error {result['fit_rms_error']:.2g}")

# Hold q2 to 3 where a sharper pair lies above the band
sharp = fit.open_loop(frequency, 10 ** (97 / 20), 70.0, 20e6, 6.0, 8e6)
result = fit.fit_openloop(frequency, sharp)
check("a pair of q2 6 above the band is fitted with q2 of 3 at most", result["q2"] <= 3 + 1e-9,
      f"q2 {result['q2']:.4g}")

# Single pole: phase margin 90 degrees, unity gain at A0 f1
response = fit.open_loop(frequency, 1e4, 100.0, 1e12, 0.5, 1e12)
check("unity-gain frequency of one pole", near(fit.unity_crossing(frequency, response), 1e6, 0.005))
check("phase margin of one pole", abs(fit.phase_margin(frequency, response) - 90) < 0.5)

# Refuse responses that are not an amplifier's
good = fit.open_loop(frequency, 10 ** (97 / 20), 70.0, 20e6, 2.0, 8e6)
fails("inverted gain fails", lambda: fit.fit_openloop(frequency, -good))
fails("gain below 0 dB fails", lambda: fit.fit_openloop(frequency, good * 1e-6))
fails("no 0 dB crossing fails", lambda: fit.fit_openloop(frequency[:200], good[:200]))
fails("sweep from 1 kHz fails", lambda: fit.fit_openloop(frequency[150:], good[150:]))
fails("sweep from 20 Hz fails", lambda: fit.fit_openloop(frequency[65:], good[65:]))
too_low = fit.open_loop(frequency, 10 ** (150 / 20), 0.05, 20e6, 2.0, 8e6)
fails("a dominant pole twenty times below the sweep's start fails", lambda: fit.fit_openloop(frequency, too_low))
s_axis = 1j * frequency
doublet = good * (1 + s_axis / 6) / (1 + s_axis / 3)
fails("a doublet in the first decade fails", lambda: fit.fit_openloop(frequency, doublet))
broken = np.where(frequency == frequency[3], np.nan, good)
fails("a nan in the first decade fails", lambda: fit.fit_openloop(frequency, broken))

# Refuse a pair sharper than the fit may follow near the crossing
ringing = fit.open_loop(frequency, 10 ** (97 / 20), 70.0, 10e6, 8.0, 8e6)
fails("a pair of q2 8 at twice the unity-gain frequency fails", lambda: fit.fit_openloop(frequency, ringing))

# Supply paths: both gains with their signs, and both corners
poles = {"a0_db": 97.0, "f1_hz": 70.0, "f2_hz": 33e6, "q2": 1.5, "f3_hz": 13e6}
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

# Supply paths against the follower's gain written from its loop and both paths in rad/s
def follower_supply(frequency, a0_db, f1, f2, q2, f3, supply_in, zero, supply_out, corner):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    w1, w2, w3, wz, wo = (2 * math.pi * value for value in (f1, f2, f3, zero, corner))
    gain = 10 ** (a0_db / 20) * w1 * w2 ** 2 * w3 / ((s + w1) * (s * s + s * w2 / q2 + w2 ** 2) * (s + w3))
    referred = supply_in * w3 * (s + wz) / (wz * (s + w3))
    direct = supply_out * s / (s + wo)
    return (gain * referred + direct) / (1 + gain)


cases = (dict(poles, supply_in=-3e-4, supply_zero_hz=-8e4, supply_out=0.28, supply_out_hz=2e6),
         dict(poles, supply_in=1e-3, supply_zero_hz=3e4, supply_out=-0.1, supply_out_hz=5e5))
for case in cases:
    expected = follower_supply(sweep, case["a0_db"], case["f1_hz"], case["f2_hz"], case["q2"], case["f3_hz"],
                               case["supply_in"], case["supply_zero_hz"], case["supply_out"], case["supply_out_hz"])
    evaluated = fit.closed_loop_supply(sweep, poles, case)
    worst = float(np.max(np.abs(evaluated / expected - 1)))
    check(f"the fit's supply gain matches the follower's, supply_in {case['supply_in']:g}", worst < 1e-9,
          f"worst relative difference {worst:.2g}")

    # At DC only the referred path is left, held by the loop
    a0 = 10 ** (case["a0_db"] / 20)
    dc = complex(fit.closed_loop_supply([1e-3], poles, case)[0])
    check(f"DC supply gain is supply_in A0 / (1 + A0), supply_in {case['supply_in']:g}",
          near(dc.real, case["supply_in"] * a0 / (1 + a0), 1e-6) and abs(dc.imag) < 1e-6 * abs(dc.real),
          f"{dc:.6g}")

    # Recover the paths from the follower's own gain
    result = fit.fit_supply(sweep, expected, poles)
    keys = ("supply_in", "supply_zero_hz", "supply_out", "supply_out_hz")
    check(f"supply paths come back from the follower's gain, supply_in {case['supply_in']:g}",
          all(near(result[key], case[key], 0.03) for key in keys),
          ", ".join(f"{key} {result[key]:.4g} against {case[key]:.4g}" for key in keys))

# A doubled corner or zero, or a swapped sign, moves the gain well off the follower's
base = cases[0]
reference = follower_supply(sweep, base["a0_db"], base["f1_hz"], base["f2_hz"], base["q2"], base["f3_hz"],
                            base["supply_in"], base["supply_zero_hz"], base["supply_out"], base["supply_out_hz"])
for key, factor in (("supply_out_hz", 2), ("supply_zero_hz", 2), ("supply_out", -1), ("supply_in", -1)):
    changed = dict(base, **{key: base[key] * factor})
    apart = float(np.max(np.abs(fit.closed_loop_supply(sweep, poles, changed) / reference - 1)))
    check(f"{key} times {factor} is seen", apart > 0.1, f"largest relative change {apart:.3g}")

# Open loop: the last downward crossing is the unity-gain frequency, as in the openloop bench
bumped = fit.open_loop(frequency, 1e4, 100.0, 1e12, 0.5, 1e12) * (1 + 5 * np.exp(-np.log(frequency / 3e6) ** 2 / 0.02))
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

# Output limits on the 3.3 V supply, each above the 0.6 V that half of 1.2 V allows
sweep = np.linspace(0, 3.3, 661)
out = np.clip(sweep, 0.7, 2.4)
result = fit.output_limits(out, 3.3)
check("output limits at 3.3 V", near(result["out_low_v"], 0.7, 1e-6) and near(result["out_high_v"], 0.9, 1e-6),
      f"{result['out_low_v']:.4f}, {result['out_high_v']:.4f}")
fails("a 3.3 V sweep read against a 1.2 V supply fails", lambda: fit.output_limits(out, 1.2))
fails("an output above VDD at 3.3 V fails", lambda: fit.output_limits(sweep + 0.1, 3.3))
fails("an output stuck at mid-rail at 3.3 V fails", lambda: fit.output_limits(1.65 + 0 * sweep, 3.3))

# Bias delay: from PD's falling 50% point to BP's last exit from 1 mV of its final level
time = np.arange(0, 20001) * 1e-9
pd = np.interp(time, [0, 10e-6, 10.001e-6, 20e-6], [1.2, 1.2, 0, 0])
for start, final, name in ((1.2, 0.8, "falling like BP"), (0.0, 0.35, "rising like BN")):
    line = np.where(time < 10.1e-6, start, final + (start - final) * np.exp(-(time - 10.1e-6) / 50e-9))
    result = fit.wake_delay(time, pd, line)
    want = (0.1e-6 + 50e-9 * math.log(abs(start - final) / 1e-3) - 0.5e-9) * 1e6
    check(f"bias delay of a line {name}", abs(result["wake_delay_us"] - want) < 1e-5,
          f"{result['wake_delay_us']:.6f} against {want:.6f} us")
line = np.where(time < 10.1e-6, 1.2, 0.8 + 0.4 * np.exp(-(time - 10.1e-6) / 50e-9))
fails("a line that PD never clamped fails", lambda: fit.wake_delay(time, pd, np.full(time.size, 0.8)))
fails("PD held high fails", lambda: fit.wake_delay(time, np.full(time.size, 1.2), line))
fails("PD starting low fails", lambda: fit.wake_delay(time, 1.2 - pd, line))
fails("PD rising again fails", lambda: fit.wake_delay(time, np.where(time > 15e-6, 1.2, pd), line))
fails("a line still moving at the end fails", lambda: fit.wake_delay(time, pd, line + 1e4 * (time - 10e-6) * (time > 10e-6)))
fails("a nan in the line fails", lambda: fit.wake_delay(time, pd, np.where(time == time[15000], np.nan, line)))
fails("unequal lengths fail", lambda: fit.wake_delay(time, pd[:-1], line))

# Bias delay with PD switching the 3.3 V supply
pd_hv = pd * 3.3 / 1.2
line = np.where(time < 10.1e-6, 3.3, 2.5 + 0.8 * np.exp(-(time - 10.1e-6) / 50e-9))
result = fit.wake_delay(time, pd_hv, line)
want = (0.1e-6 + 50e-9 * math.log(0.8 / 1e-3) - 0.5e-9) * 1e6
check("bias delay with PD at 3.3 V", abs(result["wake_delay_us"] - want) < 1e-5,
      f"{result['wake_delay_us']:.6f} against {want:.6f} us")
fails("PD held at 3.3 V fails", lambda: fit.wake_delay(time, np.full(time.size, 3.3), line))

# Supply currents asleep and awake, on an uneven time axis
uneven = np.sort(np.concatenate([time, np.linspace(0, 20e-6, 7001)[1:-1] + 0.3e-9]))
pd_uneven = np.interp(uneven, time, pd)
current = np.where(uneven < 10e-6, 0.012e-6, 180e-6) + np.where(uneven > 10e-6, 5e-6 * np.exp(-(uneven - 10e-6) / 0.5e-6), 0)
result = fit.supply_currents(uneven, pd_uneven, current)
check("supply currents asleep and awake", near(result["pd_current_ua"], 0.012, 1e-6) and near(result["idd_ua"], 180, 1e-6),
      f"{result['pd_current_ua']:.6g} and {result['idd_ua']:.6g} uA")
fails("a supply current of the wrong sign fails", lambda: fit.supply_currents(uneven, pd_uneven, -current))
fails("a supply current higher asleep fails", lambda: fit.supply_currents(uneven, pd_uneven, current[::-1]))
fails("a supply current without PD falling fails", lambda: fit.supply_currents(uneven, 0 * pd_uneven + 1.2, current))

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
    table = fit.signals(write(folder, "three.txt", " 0 1 0 2 0 3\n 1 4 1 5 1 6\n 2 7 2 8 2 9\n"), 3)
    check("three signals on one scale read back", all(np.array_equal(got, want) for got, want in
                                                     zip(table, ([0, 1, 2], [1, 4, 7], [2, 5, 8], [3, 6, 9]))))
    fails("three signals read as two fail", lambda: fit.signals(write(folder, "three.txt", " 0 1 0 2 0 3\n" * 3), 2))
    fails("three signals on two scales fail", lambda: fit.signals(
        write(folder, "skew.txt", " 0 1 0 2 1 3\n 1 4 1 5 2 6\n 2 7 2 8 3 9\n"), 3))
    fails("signals on two scales fail", lambda: fit.two_signals(
        write(folder, "scales.txt", " 0 0 1 0\n 1 0 2 0\n 2 0 3 0\n")))
    fails("signals 8 ns apart fail", lambda: fit.two_signals(
        write(folder, "apart.txt", " 0 0 8e-9 0\n 1e-6 0 1.008e-6 0\n 2e-6 0 2.008e-6 0\n")))

if failures:
    print(f"test_fit: {len(failures)} failed: {', '.join(failures)}")
    sys.exit(1)
print("test_fit: all passed")
