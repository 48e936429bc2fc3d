#!/usr/bin/env python3
"""Tests of the buffer model and its settle measure"""

import math
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import run  # noqa: E402

TYPICAL = os.path.join(ROOT, "model", "typical.params")
SETTLE_TAUS = math.log(1000)

BASE = {
    "a0_db": "97",
    "f1_hz": "67",
    "f2_hz": "12e6",
    "f3_hz": "40e6",
    "sr_rise_v_per_us": "5",
    "sr_fall_v_per_us": "5",
    "out_high_v": "0.05",
    "out_low_v": "0.05",
    "supply_in": "-3e-4",
    "supply_zero_hz": "-8e4",
    "supply_out": "0.28",
    "supply_out_hz": "2e6",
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

        rows = "".join(f"{index * 1e-7:.9e} 0.4 0.4\n" for index in range(1, 61))
        time, inp, out = run.read_wave(wave("good.txt", rows), 6e-6)
        close(time[-1], 6e-6, 1e-15, "last time")
        fails(lambda: run.read_wave(os.path.join(folder, "none.txt")), "missing wave")
        fails(lambda: run.read_wave(wave("empty.txt", "")), "empty wave")
        fails(lambda: run.read_wave(wave("two.txt", rows + "6.1e-6 0.4\n")), "two columns")
        fails(lambda: run.read_wave(wave("text.txt", rows + "6.1e-6 0.4 high\n")), "a word")
        fails(lambda: run.read_wave(wave("nan.txt", rows + "6.1e-6 0.4 nan\n")), "nan")
        fails(lambda: run.read_wave(wave("back.txt", rows + "1e-6 0.4 0.4\n")), "time running backwards")
        fails(lambda: run.read_wave(wave("short.txt", rows), 8e-6), "wave that ends early")


# Model

def test_single_pole(folder):
    params = write_params(folder, "single.params", SINGLE_POLE)
    tau = 1 / (2 * math.pi * 1e6 * (1 + 1e-4))
    settles = []
    for v_from, v_to in ((0.6, 0.61), (0.61, 0.6)):
        time, inp, out = run.simulate(params, folder, v_from=v_from, v_to=v_to)
        settles.append(run.settle_time(time, inp, out, 1e-3 * abs(v_to - v_from)))
        print(f"    {v_from} V to {v_to} V: {settles[-1] * 1e9:.2f} ns against "
              f"{SETTLE_TAUS * tau * 1e9:.2f} ns")
    relative(settles[0], SETTLE_TAUS * tau, 0.03, "single-pole settle")
    relative(settles[1], settles[0], 0.01, "reversed step")


def test_slew(folder):
    params = write_params(folder, "slew.params", dict(BASE, sr_rise_v_per_us="0.5", sr_fall_v_per_us="1.25"))
    for v_from, v_to, want in ((0.4, 0.6, 0.5), (0.6, 0.4, 1.25)):
        time, inp, out = run.simulate(params, folder, v_from=v_from, v_to=v_to)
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
        time, inp, out = run.simulate(params, folder, v_from=v_from, v_to=v_to, t_step=2e-6, t_stop=5e-6)
        error = np.abs(v_to - out)
        start = level_time(time, error, 0.2, 2e-6)
        stop = level_time(time, error, 0.01, 2e-6)
        print(f"    {v_from} V to {v_to} V: 0.2 V to 0.01 V of error in {(stop - start) * 1e9:.1f} ns "
              f"against {want * 1e9:.1f} ns (a hard clamp gives {hard * 1e9:.1f} ns)")
        relative(stop - start, want, 0.02, f"soft slew from {v_from} V to {v_to} V")


def test_output_limits(folder):
    params = write_params(folder, "limits.params", dict(BASE, out_high_v="0.07", out_low_v="0.03"))
    for vdd, v_to, want in ((1.32, 1.31, 1.25), (1.2, 0.01, 0.03)):
        time, inp, out = run.simulate(params, folder, vdd=vdd, v_from=0.6, v_to=v_to)
        final = out[-1]
        print(f"    {v_to} V at {vdd} V supply: stops at {final:.6f} V against {want} V")
        close(final, want, 1e-9, f"limit toward {v_to} V")
        beyond = out.max() - want if v_to > 0.6 else want - out.min()
        if beyond > 1e-12:
            raise AssertionError(f"the output passes the limit toward {v_to} V by {beyond:.3g} V")

        # Leave the limit without wind-up
        time, inp, out = run.simulate(params, folder, vdd=vdd, v_from=v_to, v_to=0.6)
        delay = level_time(time, out, want + math.copysign(0.01, 0.6 - want), 1e-6) - 1.0025e-6
        print(f"    back from {v_to} V: 10 mV off the limit {delay * 1e9:.1f} ns after the input's 50% point")
        if not 0 < delay < 50e-9:
            raise AssertionError(f"the output leaves the limit {delay * 1e9:.1f} ns after the input")


def test_supply_path(folder):
    # Referred to the input, a supply step moves OUT by supply_in times the step, with its sign
    for supply_in, vdd_step in ((-1e-2, 0.05), (3e-4, -0.06)):
        settings = dict(BASE, supply_in=str(supply_in), supply_out="0")
        params = write_params(folder, "supply.params", settings)
        time, inp, out = run.simulate(params, folder, v_from=0.6, v_to=0.6, vdd_step=vdd_step)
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
        time, inp, out = run.simulate(params, folder, v_from=0.6, v_to=0.6, vdd_step=0.05, t_edge=ramp)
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
        time, inp, out = run.simulate(params, folder, v_from=0.6, v_to=0.6, vdd_step=0.05, t_edge=1e-9)
        before = window_mean(time, out, 0.5e-6, 1e-6)
        deviation = out - before
        peak = deviation[np.argmax(np.abs(deviation))]
        shift = window_mean(time, out, 5.5e-6, 6e-6) - before
        a0 = 10 ** (float(BASE["a0_db"]) / 20)
        print(f"    supply_out {supply_out:g}, 50 mV step in 1 ns: peak {peak * 1e3:.3f} mV, "
              f"final {shift * 1e6:.3f} uV")
        relative(peak, supply_out * 0.05, 0.05, f"supply step through supply_out {supply_out:g}")
        close(shift, supply_out * 0.05 / (1 + a0), 2e-6, f"supply step held by the loop, {supply_out:g}")


def test_parameter_file(folder):
    missing = dict(BASE)
    del missing["supply_out"]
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
        ("third.params", dict(BASE, f3_hz="1e7"), "", "f2_hz"),
        ("top.params", dict(BASE, f3_hz="2e12"), "", "f3_hz"),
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


TESTS = [test_settle_exponential, test_settle_last_exit, test_settle_first_crossing, test_settle_failures,
         test_wave_file]
MODEL_TESTS = [test_single_pole, test_slew, test_soft_slew, test_output_limits, test_supply_path, test_parameter_file,
               test_script]


def main():
    failed = 0
    print("model: settle measure and behavioural model", flush=True)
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
