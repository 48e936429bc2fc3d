#!/usr/bin/env python3
"""Tests of the buffer model and its measures"""

import math
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402
import run  # noqa: E402

TYPICAL = os.path.join(ROOT, "model", "typical.params")
SETTLE_TAUS = math.log(1000)

BASE = {
    "a0_db": "97",
    "f1_hz": "67",
    "f2_hz": "40e6",
    "q2": "0.5",
    "f3_hz": "12e6",
    "sr_rise_v_per_us": "5",
    "sr_fall_v_per_us": "5",
    "out_high_v": "0.05",
    "out_low_v": "0.05",
    "supply_in": "-3e-4",
    "supply_zero_hz": "-8e4",
    "supply_out": "0.28",
    "supply_out_hz": "2e6",
    "idd_ua": "180",
    "pd_current_ua": "0.01",
    "wake_delay_us": "0.35",
}

SINGLE_POLE = dict(BASE, a0_db="80", f1_hz="100", f2_hz="1e11", f3_hz="1e11",
                   sr_rise_v_per_us="1e4", sr_fall_v_per_us="1e4", supply_in="0", supply_out="0")


def close(got, want, tolerance, label):
    if not abs(got - want) <= tolerance:
        raise AssertionError(f"{label}: {got:.6g} against {want:.6g}")


def relative(got, want, tolerance, label):
    close(got, want, tolerance * abs(want), label)


def fails(action, label, needles=()):
    try:
        action()
    except run.ModelError as error:
        for needle in needles:
            if needle not in str(error):
                raise AssertionError(f"{label}: the message does not name {needle}: {error}")
        return str(error)
    raise AssertionError(f"{label}: passed, but must fail")


def write_params(folder, name, settings=BASE, extra=""):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("# test settings\n\n")
        for key, value in settings.items():
            handle.write(f"{key} = {value}\n")
        handle.write(extra)
    return path


def step_wave(direction=1, tau=100e-9, start=0.4, size=0.2):
    """Return a 1 ns grid, a 5 ns input edge at 1 us and an exponential output from its 50% point."""
    time = np.arange(0, 6001) * 1e-9
    low, high = start, start + direction * size
    inp = np.interp(time, [0, 1e-6, 1.005e-6, 6e-6], [low, low, high, high])
    t50 = 1.0025e-6
    out = np.where(time < t50, low, high - (high - low) * np.exp(-(time - t50) / tau))
    return time, inp, out, t50


def bump(time, centre, width, height):
    """Return a triangle of the given height and half-width."""
    return height * np.clip(1 - np.abs(time - centre) / width, 0, None)


def level_time(time, values, level, after):
    """Return the first time after a given time that values pass level, interpolated."""
    side = values >= level
    index = np.nonzero((side[:-1] != side[1:]) & (time[:-1] >= after))[0]
    if index.size == 0:
        raise AssertionError(f"the output never passes {level}")
    return run.crossing(time, values, level, index[0])


def window_mean(time, values, start, stop):
    chosen = (time >= start) & (time <= stop)
    return float(np.mean(values[chosen]))


# Settle measure on known waves

def test_settle_exponential():
    tau = 100e-9
    for direction, name in ((1, "rising"), (-1, "falling")):
        time, inp, out, _ = step_wave(direction, tau)
        settle = run.settle_time(time, inp, out, 200e-6)
        relative(settle, SETTLE_TAUS * tau, 0.01, f"{name} settle")
        print(f"    {name}: {settle * 1e9:.2f} ns against {SETTLE_TAUS * tau * 1e9:.2f} ns")


def test_settle_last_exit():
    band = 200e-6
    for direction in (1, -1):
        time, inp, out, t50 = step_wave(direction, 20e-9)
        for first, second in ((3.0, 1.5), (1.5, 3.0)):
            rung = out + bump(time, 2.0e-6, 50e-9, first * band) - bump(time, 3.0e-6, 50e-9, second * band)
            want = 3.0e-6 + 50e-9 * (1 - 1 / second) - t50
            close(run.settle_time(time, inp, rung, band), want, 1e-10,
                  f"last exit, bumps of {first} and {second} bands, direction {direction}")


def test_settle_first_crossing():
    tau = 100e-9
    time = np.arange(0, 6001) * 1e-9
    corners = np.array([0, 1.000, 1.004, 1.020, 1.024, 1.030, 1.034, 6.0]) * 1e-6
    for direction in (1, -1):
        low, high = 0.5 - direction * 0.1, 0.5 + direction * 0.1
        inp = np.interp(time, corners, [low, low, high, high, low, low, high, high])
        out = np.where(time < 1.002e-6, low, high - (high - low) * np.exp(-(time - 1.002e-6) / tau))
        relative(run.settle_time(time, inp, out, 200e-6), SETTLE_TAUS * tau, 0.01,
                 f"first of two crossings, direction {direction}")


def test_settle_failures():
    time, inp, out, _ = step_wave()
    band = 200e-6
    ramp = np.interp(time, [0, 1e-6, 6e-6], [0.4, 0.4, 0.6])
    fails(lambda: run.settle_time(time, inp, ramp, band), "output still moving")
    ringing = 0.6 + 0.01 * np.sin(2 * np.pi * 5e6 * time)
    fails(lambda: run.settle_time(time, inp, ringing, band), "output that never enters the band")
    slow = np.where(time < 1e-6, 0.4, 0.6 - 0.2 * np.exp(-(time - 1e-6) / 1e-6))
    fails(lambda: run.settle_time(time, inp, slow, band), "wave that ends before settling")
    fails(lambda: run.settle_time(time, np.full(time.size, 0.4), out, band), "input without a step")
    fails(lambda: run.settle_time(time, inp, np.full(time.size, 0.6), band), "output without a step")
    fails(lambda: run.settle_time(time[:-1], inp, out, band), "unequal lengths")
    fails(lambda: run.settle_time([], [], [], band), "empty wave")
    fails(lambda: run.settle_time(time[time < 0.3e-6], inp[time < 0.3e-6], out[time < 0.3e-6], band),
          "wave shorter than the final window")
    broken = out.copy()
    broken[3000] = np.nan
    fails(lambda: run.settle_time(time, inp, broken, band), "nan in the output")
    fails(lambda: run.settle_time(time[::-1], inp, out, band), "time running backwards")
    fails(lambda: run.settle_time(time, inp.astype(str).astype(object) + "V", out, band), "text")
    fails(lambda: run.settle_time(time, inp, out, -band), "negative band")


def test_wave_file():
    with tempfile.TemporaryDirectory() as folder:
        def wave(name, text):
            path = os.path.join(folder, name)
            with open(path, "w") as handle:
                handle.write(text)
            return path

        rows = "".join(f"{index * 1e-7:.9e} 0.4 0.4 1.2 0 1.8e-4\n" for index in range(1, 61))
        read = run.read_wave(wave("good.txt", rows), 6e-6)
        close(read.time[-1], 6e-6, 1e-15, "last time")
        close(read.idd[-1], 1.8e-4, 1e-15, "supply current")
        fails(lambda: run.read_wave(os.path.join(folder, "none.txt")), "missing wave")
        fails(lambda: run.read_wave(wave("empty.txt", "")), "empty wave")
        fails(lambda: run.read_wave(wave("three.txt", rows + "6.1e-6 0.4 0.4\n")), "three columns")
        fails(lambda: run.read_wave(wave("text.txt", rows + "6.1e-6 0.4 high 1.2 0 0\n")), "a word")
        fails(lambda: run.read_wave(wave("nan.txt", rows + "6.1e-6 0.4 nan 1.2 0 0\n")), "nan")
        fails(lambda: run.read_wave(wave("back.txt", rows + "1e-6 0.4 0.4 1.2 0 0\n")), "time running backwards")
        fails(lambda: run.read_wave(wave("short.txt", rows), 8e-6), "wave that ends early")


# Model

def test_single_pole(folder):
    params = write_params(folder, "single.params", SINGLE_POLE)
    tau = 1 / (2 * math.pi * 1e6 * (1 + 1e-4))
    settles = []
    for v_from, v_to in ((0.6, 0.61), (0.61, 0.6)):
        time, inp, out, *_ = run.simulate(params, folder, v_from=v_from, v_to=v_to)
        settles.append(run.settle_time(time, inp, out, 1e-3 * abs(v_to - v_from)))
        print(f"    {v_from} V to {v_to} V: {settles[-1] * 1e9:.2f} ns against "
              f"{SETTLE_TAUS * tau * 1e9:.2f} ns")
    relative(settles[0], SETTLE_TAUS * tau, 0.03, "single-pole settle")
    relative(settles[1], settles[0], 0.01, "reversed step")


def test_slew(folder):
    params = write_params(folder, "slew.params", dict(BASE, sr_rise_v_per_us="0.5", sr_fall_v_per_us="1.25"))
    for v_from, v_to, want in ((0.4, 0.6, 0.5), (0.6, 0.4, 1.25)):
        time, inp, out, *_ = run.simulate(params, folder, v_from=v_from, v_to=v_to)
        start = out[time < 1e-6][-1]
        first = level_time(time, out, start + 0.2 * (v_to - v_from), 1e-6)
        second = level_time(time, out, start + 0.6 * (v_to - v_from), 1e-6)
        rate = 0.4 * abs(v_to - v_from) / (second - first) * 1e-6
        print(f"    {v_from} V to {v_to} V: {rate:.4f} V/us against {want} V/us")
        relative(rate, want, 0.03, f"slew from {v_from} V to {v_to} V")


def test_soft_slew(folder):
    # One pole with its rate held softly, dx/dt = SR tanh(wu e / SR), takes
    # ln(sinh(wu ea / SR) / sinh(wu eb / SR)) / wu from an error ea to eb, about 7% more than a hard clamp
    settings = dict(SINGLE_POLE, sr_rise_v_per_us="1", sr_fall_v_per_us="1")
    params = write_params(folder, "soft.params", settings)
    unity = 2 * math.pi * 100 * 10 ** (80 / 20)
    per_volt = unity / 1e6
    want = math.log(math.sinh(per_volt * 0.2) / math.sinh(per_volt * 0.01)) / unity
    hard = (0.2 - 1 / per_volt) / 1e6 + math.log(1 / per_volt / 0.01) / unity
    for v_from, v_to in ((0.3, 0.6), (0.6, 0.3)):
        time, inp, out, *_ = run.simulate(params, folder, v_from=v_from, v_to=v_to, t_step=2e-6, t_stop=5e-6)
        error = np.abs(v_to - out)
        start = level_time(time, error, 0.2, 2e-6)
        stop = level_time(time, error, 0.01, 2e-6)
        print(f"    {v_from} V to {v_to} V: 0.2 V to 0.01 V of error in {(stop - start) * 1e9:.1f} ns "
              f"against {want * 1e9:.1f} ns (a hard clamp gives {hard * 1e9:.1f} ns)")
        relative(stop - start, want, 0.02, f"soft slew from {v_from} V to {v_to} V")


def test_output_limits(folder):
    params = write_params(folder, "limits.params", dict(BASE, out_high_v="0.07", out_low_v="0.03"))
    for vdd, v_to, want in ((1.32, 1.31, 1.25), (1.2, 0.01, 0.03)):
        time, inp, out, *_ = run.simulate(params, folder, vdd=vdd, v_from=0.6, v_to=v_to)
        final = out[-1]
        print(f"    {v_to} V at {vdd} V supply: stops at {final:.6f} V against {want} V")
        close(final, want, 1e-9, f"limit toward {v_to} V")
        beyond = out.max() - want if v_to > 0.6 else want - out.min()
        if beyond > 1e-12:
            raise AssertionError(f"the output passes the limit toward {v_to} V by {beyond:.3g} V")

        # Leave the limit without wind-up
        time, inp, out, *_ = run.simulate(params, folder, vdd=vdd, v_from=v_to, v_to=0.6)
        delay = level_time(time, out, want + math.copysign(0.01, 0.6 - want), 1e-6) - 1.0025e-6
        print(f"    back from {v_to} V: 10 mV off the limit {delay * 1e9:.1f} ns after the input's 50% point")
        if not 0 < delay < 50e-9:
            raise AssertionError(f"the output leaves the limit {delay * 1e9:.1f} ns after the input")


def test_supply_path(folder):
    # Referred to the input, a supply step moves OUT by supply_in times the step, with its sign
    for supply_in, vdd_step in ((-1e-2, 0.05), (3e-4, -0.06)):
        settings = dict(BASE, supply_in=str(supply_in), supply_out="0")
        params = write_params(folder, "supply.params", settings)
        time, inp, out, *_ = run.simulate(params, folder, v_from=0.6, v_to=0.6, vdd_step=vdd_step)
        shift = window_mean(time, out, 5.5e-6, 6e-6) - window_mean(time, out, 0.5e-6, 1e-6)
        want = supply_in * vdd_step
        print(f"    supply_in {supply_in:g}, supply step {vdd_step} V: {shift * 1e6:.4f} uV "
              f"against {want * 1e6:.4f} uV")
        relative(shift, want, 0.02, f"supply step through supply_in {supply_in:g}")

    # Ramp the supply so that the zero shows, either sign, less the lag of the pole and the loop
    ramp = 2e-6
    for zero in (30e3, -30e3):
        settings = dict(BASE, supply_in="0.01", supply_zero_hz=str(zero), supply_out="0")
        params = write_params(folder, "supply.params", settings)
        time, inp, out, *_ = run.simulate(params, folder, v_from=0.6, v_to=0.6, vdd_step=0.05, t_edge=ramp)
        shift = np.interp(1e-6 + ramp, time, out) - window_mean(time, out, 0.5e-6, 1e-6)
        a0 = 10 ** (float(settings["a0_db"]) / 20)
        lead = (1 / zero - 1 / float(settings["f3_hz"])) / (2 * math.pi)
        lag = 1 / (2 * math.pi * float(settings["f1_hz"]) * (1 + a0))
        want = 0.01 * 0.05 * (1 + (lead - lag) / ramp)
        print(f"    end of a {ramp * 1e6:.0f} us supply ramp, zero at {zero:g} Hz: {shift * 1e6:.3f} uV "
              f"against {want * 1e6:.3f} uV")
        relative(shift, want, 0.01, f"supply ramp through a zero at {zero:g} Hz")

    # Straight to the output, a fast step passes at once and the loop then takes it out
    for supply_out in (0.5, -0.3):
        settings = dict(BASE, supply_in="0", supply_out=str(supply_out), supply_out_hz="1e6")
        params = write_params(folder, "supply.params", settings)
        time, inp, out, *_ = run.simulate(params, folder, v_from=0.6, v_to=0.6, vdd_step=0.05, t_edge=1e-9)
        before = window_mean(time, out, 0.5e-6, 1e-6)
        deviation = out - before
        peak = deviation[np.argmax(np.abs(deviation))]
        shift = window_mean(time, out, 5.5e-6, 6e-6) - before
        a0 = 10 ** (float(BASE["a0_db"]) / 20)
        print(f"    supply_out {supply_out:g}, 50 mV step in 1 ns: peak {peak * 1e3:.3f} mV, "
              f"final {shift * 1e6:.3f} uV")
        relative(peak, supply_out * 0.05, 0.05, f"supply step through supply_out {supply_out:g}")
        close(shift, supply_out * 0.05 / (1 + a0), 2e-6, f"supply step held by the loop, {supply_out:g}")


def without(key):
    settings = dict(BASE)
    del settings[key]
    return settings


def test_parameter_file(folder):
    missing = without("supply_out")
    cases = [
        ("text.params", BASE, "the gain is high\n", "line"),
        ("word.params", dict(BASE, a0_db="ninety"), "", "a0_db"),
        ("unit.params", dict(BASE, a0_db="97 dB"), "", "a0_db"),
        ("nan.params", dict(BASE, f2_hz="nan"), "", "f2_hz"),
        ("empty.params", dict(BASE, out_low_v=""), "", "out_low_v"),
        ("missing.params", missing, "", "supply_out"),
        ("repeated.params", BASE, "f1_hz = 70\n", "f1_hz"),
        ("unknown.params", BASE, "f4_hz = 1e9\n", "f4_hz"),
        ("gain.params", dict(BASE, a0_db="250"), "", "a0_db"),
        ("high.params", dict(BASE, out_high_v="0.7"), "", "out_high_v"),
        ("low.params", dict(BASE, out_low_v="-0.01"), "", "out_low_v"),
        ("fall.params", dict(BASE, sr_fall_v_per_us="0"), "", "sr_fall_v_per_us"),
        ("rise.params", dict(BASE, sr_rise_v_per_us="2e4"), "", "sr_rise_v_per_us"),
        ("input.params", dict(BASE, supply_in="0.2"), "", "supply_in"),
        ("output.params", dict(BASE, supply_out="-3"), "", "supply_out"),
        ("zero.params", dict(BASE, supply_zero_hz="0.5"), "", "supply_zero_hz"),
        ("corner.params", dict(BASE, supply_out_hz="0"), "", "supply_out_hz"),
        ("order.params", dict(BASE, f1_hz="2e7"), "", "f1_hz"),
        ("second.params", dict(BASE, f2_hz="50"), "", "f2_hz"),
        ("third.params", dict(BASE, f3_hz="50"), "", "f3_hz"),
        ("no_q2.params", without("q2"), "", "q2"),
        ("q2_zero.params", dict(BASE, q2="0"), "", "q2"),
        ("q2_low.params", dict(BASE, q2="0.05"), "", "q2"),
        ("q2_high.params", dict(BASE, q2="11"), "", "q2"),
        ("q2_nan.params", dict(BASE, q2="nan"), "", "q2"),
        ("q2_unit.params", dict(BASE, q2="2 Q"), "", "q2"),
        ("top2.params", dict(BASE, f2_hz="2e12"), "", "f2_hz"),
        ("top.params", dict(BASE, f3_hz="2e12"), "", "f3_hz"),
        ("no_idd.params", without("idd_ua"), "", "idd_ua"),
        ("no_sleep.params", without("pd_current_ua"), "", "pd_current_ua"),
        ("no_delay.params", without("wake_delay_us"), "", "wake_delay_us"),
        ("idd_word.params", dict(BASE, idd_ua="high"), "", "idd_ua"),
        ("delay_unit.params", dict(BASE, wake_delay_us="0.3us"), "", "wake_delay_us"),
        ("sleep_nan.params", dict(BASE, pd_current_ua="nan"), "", "pd_current_ua"),
        ("idd_zero.params", dict(BASE, idd_ua="0"), "", "idd_ua"),
        ("idd_high.params", dict(BASE, idd_ua="2e4"), "", "idd_ua"),
        ("sleep_negative.params", dict(BASE, pd_current_ua="-0.1"), "", "pd_current_ua"),
        ("sleep_above.params", dict(BASE, pd_current_ua="200"), "", "pd_current_ua"),
        ("delay_negative.params", dict(BASE, wake_delay_us="-0.1"), "", "wake_delay_us"),
        ("delay_long.params", dict(BASE, wake_delay_us="2e3"), "", "wake_delay_us"),
    ]
    for name, settings, extra, key in cases:
        path = write_params(folder, name, settings, extra)
        message = fails(lambda: run.simulate(path, folder), name, (name, key))
        code = re.search(r"vvp exited with (-?\d+)", message)
        if not code or int(code.group(1)) == 0:
            raise AssertionError(f"{name}: vvp did not exit non-zero: {message}")
    fails(lambda: run.simulate(os.path.join(folder, "none.params"), folder), "missing file", ("none.params",))

    # Accept comments, blank lines and unspaced keys
    path = os.path.join(folder, "unspaced.params")
    with open(path, "w") as handle:
        handle.write("\n".join(f"{key}={value}" for key, value in BASE.items()) + "\n# end\n\n")
    run.simulate(path, folder)
    print(f"    {len(cases) + 1} bad files failed, the unspaced file ran")


def test_script(folder):
    good = subprocess.run([sys.executable, os.path.join(ROOT, "model", "run.py"), TYPICAL,
                           "--vdd", "1.2", "--from", "0.4", "--to", "0.6", "--folder", folder],
                          capture_output=True, text=True)
    found = re.fullmatch(r"model_settle_us = (\S+)\n", good.stdout)
    if good.returncode != 0 or not found:
        raise AssertionError(f"run.py on the example file: {good.returncode} {good.stdout}{good.stderr}")
    settle = float(found.group(1))
    if not 0.05 < settle < 5:
        raise AssertionError(f"run.py printed {settle} us")
    print(f"    typical.params: model_settle_us = {settle}")
    bad = subprocess.run([sys.executable, os.path.join(ROOT, "model", "run.py"),
                          os.path.join(folder, "none.params"), "--folder", folder],
                         capture_output=True, text=True)
    if bad.returncode == 0 or "model_settle_us" in bad.stdout:
        raise AssertionError("run.py passed on a missing parameter file")


def second_order(time, t50, zeta, natural_hz, start, size):
    """Return the step response of a second-order system without zeros, from t50."""
    wn = 2 * math.pi * natural_hz
    root = math.sqrt(1 - zeta ** 2)
    x = np.clip(time - t50, 0, None)
    return start + size * (1 - np.exp(-zeta * wn * x) * (np.cos(wn * root * x) + zeta / root * np.sin(wn * root * x)))


def expected_overshoot(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def kick_wave(height=5e-3, tau=100e-9, kick_at=10.2e-6):
    """Return a 1 ns grid to 20 us, PD falling at 10 us over 1 ns, INP at mid-rail and OUT kicked by
    height at kick_at, decaying with tau."""
    time = np.arange(0, 20001) * 1e-9
    pd = np.interp(time, [0, 10e-6, 10.001e-6, 20e-6], [1.2, 1.2, 0, 0])
    inp = np.full(time.size, 0.6)
    out = inp + np.where(time < kick_at, 0, height * np.exp(-(time - kick_at) / tau))
    return time, pd, inp, out, 10.0005e-6


def run_plain(folder, *plusargs):
    """Run the compiled testbench with the given plusargs only; return the code and the output."""
    run.compile_model(folder)
    result = subprocess.run(["vvp", "-n", run.IMAGE] + list(plusargs), cwd=folder, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


# Further measures on known waves

def test_settle_one_percent():
    tau = 80e-9
    for direction in (1, -1):
        time, inp, out, _ = step_wave(direction, tau)
        settle = run.settle_time(time, inp, out, 0.01 * 0.2)
        relative(settle, math.log(100) * tau, 0.005, f"1% settle, direction {direction}")
        print(f"    direction {direction:+d}: {settle * 1e9:.2f} ns against {math.log(100) * tau * 1e9:.2f} ns")


def test_overshoot_measure():
    time = np.arange(0, 20001) * 1e-9
    for zeta in (0.5, 0.3):
        for direction in (1, -1):
            start, size = 0.6 - direction * 0.1, direction * 0.2
            inp = np.interp(time, [0, 0.9975e-6, 1.0025e-6, 20e-6], [start, start, start + size, start + size])
            out = second_order(time, 1.0025e-6, zeta, 1e6, start, size)
            got, want = run.overshoot_pct(time, inp, out), expected_overshoot(zeta)
            print(f"    damping {zeta}, direction {direction:+d}: {got:.4f}% against {want:.4f}%")
            relative(got, want, 0.002, f"overshoot at damping {zeta}, direction {direction}")

    # Give no overshoot for an exponential approach
    for direction in (1, -1):
        time, inp, out, _ = step_wave(direction)
        close(run.overshoot_pct(time, inp, out), 0.0, 1e-12, f"exponential, direction {direction}")

    # Fail on waves without a usable step
    time, inp, out, _ = step_wave()
    fails(lambda: run.overshoot_pct(time, inp, np.full(time.size, 0.4)), "output without a step")
    fails(lambda: run.overshoot_pct(time, inp, 0.8 - out), "output stepping the other way")
    fails(lambda: run.overshoot_pct(time, np.full(time.size, 0.4), out), "input without a step")
    fails(lambda: run.overshoot_pct(time[:-1], inp, out), "unequal lengths")
    broken = out.copy()
    broken[4000] = np.inf
    fails(lambda: run.overshoot_pct(time, inp, broken), "infinity in the output")
    fails(lambda: run.overshoot_pct(time, inp.astype(str).astype(object) + "V", out), "text")


def test_settle_rms_measure():
    first_tau, second_tau, size = 100e-9, 150e-9, 0.2

    def integral(a, b, span):
        return (a / 2 * (1 - math.exp(-2 * span / a)) + b / 2 * (1 - math.exp(-2 * span / b))
                - 2 * a * b / (a + b) * (1 - math.exp(-span * (a + b) / (a * b))))

    span = 6e-6 - 1.0025e-6
    want = size * math.sqrt(integral(first_tau, second_tau, span) / span)
    for direction in (1, -1):
        first = step_wave(direction, first_tau)[:3]
        second = step_wave(direction, second_tau)[:3]
        for label, pair in (("in order", (first, second)), ("swapped", (second, first))):
            got = run.settle_rms(*pair)
            print(f"    direction {direction:+d}, {label}: {got * 1e3:.4f} mV against {want * 1e3:.4f} mV")
            relative(got, want, 0.002, f"RMS difference, direction {direction}, {label}")

    # Approach from the other side, which adds the errors
    time, inp, out, _ = step_wave(1, first_tau)
    above = 2 * 0.6 - step_wave(1, second_tau)[2]
    above[time < 1.0025e-6] = out[time < 1.0025e-6]
    opposite = size * math.sqrt((first_tau / 2 + second_tau / 2 + 2 * first_tau * second_tau / (first_tau + second_tau))
                                / span)
    got = run.settle_rms((time, inp, out), (time, inp, above))
    print(f"    errors of opposite sign: {got * 1e3:.3f} mV against about {opposite * 1e3:.3f} mV")
    relative(got, opposite, 0.05, "RMS difference of errors of opposite sign")

    # Fail on steps that can't be compared
    rising, falling = step_wave(1)[:3], step_wave(-1)[:3]
    fails(lambda: run.settle_rms(rising, falling), "opposite steps")
    fails(lambda: run.settle_rms(rising, (rising[0][:-1], rising[1], rising[2])), "unequal lengths")
    fails(lambda: run.settle_rms(rising, (rising[0], np.full(rising[0].size, 0.4), rising[2])), "no step")
    broken = rising[2].copy()
    broken[10] = np.nan
    fails(lambda: run.settle_rms(rising, (rising[0], rising[1], broken)), "nan")


def test_phasor_measure():
    time = np.arange(0, 50001) * 1e-9
    for amplitude, phase in ((0.01, 0.7), (2e-5, -2.0)):
        signal = 0.3 + 2e3 * time + amplitude * np.cos(2 * math.pi * 1e5 * time + phase)
        got = run.phasor(time, signal, 1e5, 5e-6)
        print(f"    {amplitude:g} V at {phase:+.2f} rad: {abs(got):.6g} V at {np.angle(got):+.5f} rad")
        relative(abs(got), amplitude, 1e-4, f"amplitude {amplitude:g}")
        close(float(np.angle(got)), phase, 1e-4, f"phase {phase}")

    # Take the gain from VDD to OUT
    angle = 2 * math.pi * 1e5 * time
    wave = run.Wave(time, np.full(time.size, 0.6), 0.6 + 1e-5 * np.sin(angle - math.pi / 4),
                    1.2 + 0.01 * np.sin(angle), np.zeros(time.size), np.zeros(time.size))
    gain = run.supply_gain(wave, 1e5, 5e-6)
    relative(abs(gain), 1e-3, 1e-4, "supply gain")
    close(math.degrees(np.angle(gain)), -45.0, 0.01, "supply gain's phase")
    close(run.psrr_db(wave, 1e5, 5e-6), 60.0, 1e-3, "supply rejection")

    # Fail on a wave that can't carry the sine
    fails(lambda: run.phasor(time, signal, 1e5, 45e-6), "less than a period")
    fails(lambda: run.phasor(time[::1000], signal[::1000], 1e5, 5e-6), "ten samples a period")
    fails(lambda: run.phasor(time, signal, 0.0, 5e-6), "no frequency")
    fails(lambda: run.phasor(time, signal[:-1], 1e5, 5e-6), "unequal lengths")
    broken = signal.copy()
    broken[20000] = np.nan
    fails(lambda: run.phasor(time, broken, 1e5, 5e-6), "nan")
    flat = wave._replace(vdd=np.full(time.size, 1.2))
    fails(lambda: run.supply_gain(flat, 1e5, 5e-6), "supply without a sine")


def test_wake_measure():
    band = 1e-3
    for height in (5e-3, -5e-3):
        time, pd, inp, out, fall = kick_wave(height)
        want = 10.2e-6 + 100e-9 * math.log(5) - fall
        got = run.wake_time(time, pd, inp, out, band)
        print(f"    kick of {height * 1e3:+.0f} mV: {got * 1e9:.3f} ns against {want * 1e9:.3f} ns")
        close(got, want, 1e-11, f"wake after a kick of {height * 1e3:+.0f} mV")

    # Take the last exit, in either order of the bumps
    time, pd, inp, _, fall = kick_wave()
    for first, second in ((3.0, 1.5), (1.5, 3.0)):
        out = inp + bump(time, 11e-6, 50e-9, first * band) - bump(time, 12e-6, 50e-9, second * band)
        want = 12e-6 + 50e-9 * (1 - 1 / second) - fall
        close(run.wake_time(time, pd, inp, out, band), want, 1e-11, f"bumps of {first} and {second} bands")

    # Give 0 for an output that stays in the band after PD falls, whatever it did asleep
    out = inp + bump(time, 5e-6, 50e-9, 10e-3) + 0.5e-3
    close(run.wake_time(time, pd, inp, out, band), 0.0, 0, "output inside the band")

    # Fail on a wave that can't give a wake time
    time, pd, inp, out, _ = kick_wave()
    fails(lambda: run.wake_time(time, np.full(time.size, 1.2), inp, out, band), "PD held high")
    fails(lambda: run.wake_time(time, 1.2 - pd, inp, out, band), "PD starting low")
    again = np.where(time > 15e-6, 1.2, pd)
    fails(lambda: run.wake_time(time, again, inp, out, band), "PD rising again")
    fails(lambda: run.wake_time(time, pd, inp, out + 2e-3 * (time > 10e-6), band), "output that never returns")
    short = time < 10.3e-6
    fails(lambda: run.wake_time(time[short], pd[short], inp[short], out[short], band), "wave ending after PD falls")
    fails(lambda: run.wake_time(time, pd, inp[:-1], out, band), "unequal lengths")
    broken = out.copy()
    broken[12000] = np.nan
    fails(lambda: run.wake_time(time, pd, inp, broken, band), "nan")
    fails(lambda: run.wake_time(time, pd, inp, out, -band), "negative band")


# Known answers of the model

def two_pole_settings(f2, f3, q2=0.5):
    """A follower of unity-gain frequency 200 kHz with the pair at f2 and the pole at f3."""
    return dict(BASE, a0_db="140", f1_hz="0.02", f2_hz=f"{f2:g}", q2=f"{q2:g}", f3_hz=f"{f3:g}",
                sr_rise_v_per_us="1e4", sr_fall_v_per_us="1e4", supply_in="0", supply_out="0")


def pair_overshoot(settings):
    """Overshoot (%) of the follower's step with A = A0 / ((1 + s/w1) (1 + s/(q2 w2) + (s/w2)^2)),
    summed from its partial fractions with s in units of w2."""
    a0 = 10 ** (float(settings["a0_db"]) / 20)
    w1, w2, q2 = 2 * math.pi * float(settings["f1_hz"]), 2 * math.pi * float(settings["f2_hz"]), float(settings["q2"])
    closed = np.polyadd(np.polymul([w2 / w1, 1], [1, 1 / q2, 1]), [a0])
    poles = np.roots(closed)
    slope = np.polyder(closed)
    time = np.linspace(0, 40e-6, 400001)
    parts = a0 / (poles * np.polyval(slope, poles)) * np.exp(poles * w2 * time[:, None])
    final = a0 / (1 + a0)
    step = np.real(final + parts.sum(axis=1))
    return 100 * (float(np.max(step)) - final) / final


def check_damping(folder, name, settings, second_hz):
    """Step the follower both ways from mid-rail, where it starts, and hold its overshoot to the
    second-order answer within 1%."""
    a0 = 10 ** (float(settings["a0_db"]) / 20)
    w1, w2 = 2 * math.pi * float(settings["f1_hz"]), 2 * math.pi * second_hz
    zeta = (w1 + w2) / (2 * math.sqrt(w1 * w2 * (1 + a0)))
    want = expected_overshoot(zeta)
    params = write_params(folder, name, settings)
    for v_from, v_to in ((0.6, 0.61), (0.6, 0.59)):
        time, inp, out, *_ = run.simulate(params, folder, v_from=v_from, v_to=v_to, t_edge=1e-10, t_stop=20e-6)
        got = run.overshoot_pct(time, inp, out)
        print(f"    {v_from} V to {v_to} V: overshoot {got:.4f}% against {want:.4f}% (damping {zeta:.6f})")
        relative(got, want, 0.01, f"overshoot from {v_from} V to {v_to} V")


def test_pair_overshoot(folder):
    # Take q2 below, at and above 0.5, where the pair steps by its own formula
    for q2 in (0.3, 0.5, 2.0):
        settings = two_pole_settings(6e5, 1e11, q2)
        want = pair_overshoot(settings)
        params = write_params(folder, "pair.params", settings)
        for v_from, v_to in ((0.6, 0.61), (0.6, 0.59)):
            # Run 40 us, since the loop's pair at q2 = 2 decays with 3.6 us
            time, inp, out, *_ = run.simulate(params, folder, v_from=v_from, v_to=v_to, t_edge=1e-10, t_stop=40e-6)
            got = run.overshoot_pct(time, inp, out)
            print(f"    pair at 600 kHz, q2 {q2:g}, {v_from} V to {v_to} V: overshoot {got:.4f}% against {want:.4f}%")
            relative(got, want, 0.01, f"overshoot with q2 {q2:g} from {v_from} V to {v_to} V")


def test_third_pole_damping(folder):
    check_damping(folder, "third.params", two_pole_settings(1e11, 2e5), 2e5)


def test_supply_corner(folder):
    # Slow the loop to 100 Hz so that only the direct path moves OUT within a microsecond
    for supply_out in (0.5, -0.3):
        settings = dict(BASE, a0_db="100", f1_hz="1e-3", f2_hz="1e11", f3_hz="1e11", supply_in="0",
                        supply_out=str(supply_out), supply_out_hz="1e6")
        params = write_params(folder, "corner.params", settings)
        wave = run.simulate(params, folder, v_from=0.6, v_to=0.6, vdd_step=0.05, t_edge=1e-10, t_stop=2e-6,
                            write_every=1)
        step_at = level_time(wave.time, wave.vdd, 1.2 + 0.025, 0.5e-6)
        tau = 1 / (2 * math.pi * 1e6)
        before = window_mean(wave.time, wave.out, 0.5e-6, 1e-6)
        got = np.interp(step_at + tau, wave.time, wave.out) - before
        want = supply_out * 0.05 * math.exp(-1)
        print(f"    supply_out {supply_out:g}: {got * 1e3:.4f} mV one time constant after the step against "
              f"{want * 1e3:.4f} mV")
        relative(got, want, 0.005, f"direct path one time constant after the step, supply_out {supply_out:g}")


def test_supply_sine(folder):
    poles = {key: float(BASE[key]) for key in ("a0_db", "f1_hz", "f2_hz", "q2", "f3_hz")}
    supply = {key: float(BASE[key]) for key in ("supply_in", "supply_zero_hz", "supply_out", "supply_out_hz")}
    params = write_params(folder, "sine.params", BASE)

    # Run 10 kHz at a 1 ns step, which the poles near 10 MHz allow, to keep the run short
    for frequency, dt, start, stop in ((1e6, 1e-10, 3e-6, 5e-6), (1e5, 1e-10, 5e-6, 25e-6), (1e4, 1e-9, 10e-6, 110e-6)):
        wave = run.simulate(params, folder, v_from=0.6, v_to=0.6, t_stop=stop, dt=dt, vdd_sine=0.01,
                            sine_hz=frequency)
        got = run.supply_gain(wave, frequency, start)
        want = complex(fit.closed_loop_supply([frequency], poles, supply)[0])
        apart = math.degrees(abs(np.angle(got / want)))
        print(f"    {frequency / 1e3:g} kHz: {abs(got):.5g} at {math.degrees(np.angle(got)):.2f} deg against "
              f"{abs(want):.5g} at {math.degrees(np.angle(want)):.2f} deg")
        relative(abs(got), abs(want), 0.01, f"supply gain at {frequency:g} Hz")
        if apart > 1:
            raise AssertionError(f"supply gain at {frequency:g} Hz is {apart:.2f} deg off the fit's")


def test_power_down(folder):
    settings = dict(SINGLE_POLE, idd_ua="150", pd_current_ua="0.02", wake_delay_us="0.5")
    params = write_params(folder, "sleep.params", settings)
    for tau in (1e-6, 0.4e-6):
        wave = run.simulate(params, folder, v_from=0.4, v_to=0.4, pd_rise=2e-6, load=0.6, load_tau=tau)
        asleep = level_time(wave.time, wave.pd, 0.6, 1e-6)
        start = np.interp(asleep, wave.time, wave.out)
        got = np.interp(asleep + tau, wave.time, wave.out)
        want = 0.6 - (0.6 - start) * math.exp(-1)
        print(f"    load time constant {tau * 1e6:g} us: {got:.6f} V one time constant into power-down "
              f"against {want:.6f} V")
        close(got, want, 0.002 * abs(0.6 - start), f"relaxing toward the load, {tau * 1e6:g} us")
        close(float(np.max(np.abs(wave.idd[wave.time < 1.9e-6] - 150e-6))), 0, 1e-15, "IDD awake")
        close(float(np.max(np.abs(wave.idd[wave.time > 2.1e-6] - 0.02e-6))), 0, 1e-18, "IDD asleep")

    # Fail without a load time constant, or with a garbled one
    for plusargs, label in (((), "missing"), (("+load_tau_us=2us",), "with a unit"), (("+load_tau_us=0",), "zero")):
        code, output = run_plain(folder, f"+params={params}", *plusargs)
        if code == 0 or "load_tau_us" not in output:
            raise AssertionError(f"a load time constant {label} passed: {code} {output.strip()}")


def test_wake(folder):
    settings = dict(SINGLE_POLE, idd_ua="150", pd_current_ua="0.02", wake_delay_us="0.5")
    params = write_params(folder, "wake.params", settings)
    tau = 1 / (2 * math.pi * 1e6 * (1 + 1e-4))
    fall = 2e-6 + 0.5e-9

    # Wake from the load's return, and from wherever the load left OUT
    for load, load_tau, was in ((0.6, 100e-6, 0.6), (0.7, 0.1e-6, 0.7)):
        wave = run.simulate(params, folder, v_from=0.4, v_to=0.4, t_stop=4e-6, pd_rise=0, pd_fall=2e-6,
                            load=load, load_tau=load_tau, write_every=1)
        before = wave.time < fall + 0.5e-6 - 1e-9
        held = float(np.max(np.abs(wave.out[(wave.time > 1.9e-6) & before] - was)))
        if held > 1e-4:
            raise AssertionError(f"OUT moves {held * 1e3:.3f} mV off {was} V before the bias delay ends")
        halfway = level_time(wave.time, wave.out, (was + 0.4) / 2, fall)
        driven = halfway - tau * math.log(2)
        print(f"    from {was} V: OUT driven from {(driven - fall) * 1e9:.2f} ns after PD falls against 500 ns")
        close(driven - fall, 0.5e-6, 1e-9, f"bias delay from {was} V")
        # Allow no more than the first 0.1 ns step of the pole's approach from where OUT was
        jump = float(np.max(np.abs(np.diff(wave.out))))
        if jump > abs(was - 0.4) * 1e-10 / tau * 1.01:
            raise AssertionError(f"OUT jumps by {jump * 1e3:.3f} mV in one step, so the states did not start from OUT")
        switched = wave.time[np.nonzero(wave.idd > 1e-6)[0][0]]
        close(switched - fall, 0.5e-6, 1e-9, "IDD's switch to the active current")


def test_hv_supply(folder):
    # Hold limits above 0.6 V, which half of 1.2 V would refuse, on the 3.3 V supply
    params = write_params(folder, "hv.params", dict(BASE, out_high_v="0.9", out_low_v="0.7"))
    for v_to, want in ((3.29, 2.4), (0.01, 0.7)):
        time, inp, out, *_ = run.simulate(params, folder, vdd=3.3, v_from=1.65, v_to=v_to)
        print(f"    {v_to} V at 3.3 V supply: stops at {out[-1]:.6f} V against {want} V")
        close(out[-1], want, 1e-9, f"limit toward {v_to} V at 3.3 V")

    # Step 0.2 V onto mid-rail by default, from run.py and from the testbench alone
    wave = run.simulate(params, folder, vdd=3.3)
    code, output = run_plain(folder, f"+params={params}", "+load_tau_us=2", "+vdd=3.3")
    if code != 0:
        raise AssertionError(f"the testbench at +vdd=3.3 exited {code}: {output.strip()}")
    plain = run.read_wave(os.path.join(folder, run.WAVE), 6e-6)
    for label, steps in (("run.py", wave), ("testbench", plain)):
        print(f"    {label} default step at 3.3 V: {steps.inp[0]:.4f} V to {steps.inp[-1]:.4f} V")
        close(steps.inp[0], 1.45, 1e-9, f"{label} default step start at 3.3 V")
        close(steps.inp[-1], 1.65, 1e-9, f"{label} default step end at 3.3 V")

    # Refuse a limit above half the supply at either supply, and a garbled one at 3.3 V
    cases = [("high_at_1v2.params", 1.2, dict(BASE, out_high_v="0.9"), "out_high_v"),
             ("low_at_1v2.params", 1.2, dict(BASE, out_low_v="0.7"), "out_low_v"),
             ("high_at_3v3.params", 3.3, dict(BASE, out_high_v="1.7"), "out_high_v"),
             ("low_at_3v3.params", 3.3, dict(BASE, out_low_v="1.66"), "out_low_v"),
             ("word_at_3v3.params", 3.3, dict(BASE, out_high_v="0.9 V"), "out_high_v"),
             ("negative_at_3v3.params", 3.3, dict(BASE, out_low_v="-0.01"), "out_low_v")]
    for name, vdd, settings, key in cases:
        path = write_params(folder, name, settings)
        message = fails(lambda: run.simulate(path, folder, vdd=vdd), name, (name, key))
        reason = [line.strip() for line in message.splitlines() if key in line][-1]
        print(f"    {name} at {vdd} V: {reason}")

    # Run the script at 3.3 V with its default step, which must settle as the same step does above
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "run.py"), params, "--vdd", "3.3",
                             "--folder", folder], capture_output=True, text=True)
    found = re.fullmatch(r"model_settle_us = (\S+)\n", result.stdout)
    if result.returncode != 0 or not found:
        raise AssertionError(f"run.py at 3.3 V: {result.returncode} {result.stdout}{result.stderr}")
    want = run.settle_time(wave.time, wave.inp, wave.out, 0.2e-3) * 1e6
    print(f"    run.py at 3.3 V: model_settle_us = {found.group(1)} against {want:.6g}")
    relative(float(found.group(1)), want, 1e-5, "run.py's settling at 3.3 V")


TESTS = [test_settle_exponential, test_settle_last_exit, test_settle_first_crossing, test_settle_failures,
         test_wave_file, test_settle_one_percent, test_overshoot_measure, test_settle_rms_measure, test_phasor_measure,
         test_wake_measure]
MODEL_TESTS = [test_single_pole, test_slew, test_soft_slew, test_output_limits, test_supply_path,
               test_pair_overshoot, test_third_pole_damping, test_supply_corner, test_supply_sine,
               test_power_down, test_wake, test_parameter_file, test_script, test_hv_supply]


def main():
    failed = 0
    print("model: measures and behavioural model", flush=True)
    with tempfile.TemporaryDirectory() as folder:
        for test in TESTS + MODEL_TESTS:
            print(f"  {test.__name__}", flush=True)
            try:
                if test in MODEL_TESTS:
                    test(folder)
                else:
                    test()
                print(f"  {test.__name__}: pass", flush=True)
            except (AssertionError, run.ModelError) as error:
                print(f"  FAIL {test.__name__}: {error}", flush=True)
                failed += 1
    print("model: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
