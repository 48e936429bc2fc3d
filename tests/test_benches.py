#!/usr/bin/env python3
"""Known-answer tests of the settle, psrr, hold, swing, powerdown and wake benches"""

import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "records"))
import ngspice_tt  # noqa: E402
from checks import expect_failure  # noqa: E402

BENCHES = os.path.join(ROOT, "benches")
CASES = os.path.join(ROOT, "tests", "cases")
WORK = os.path.join(ROOT, "build", "tests", "benches")

# Keep every ngspice run on one thread
os.environ["OMP_NUM_THREADS"] = "1"

# Bench stimulus and loads, as in the decks
VDD = 1.2
RLOAD = 20e3
RMID = 100.0
SETTLE_STEP_V = 0.2
SETTLE_EDGE_S = 5e-9
SETTLE_BAND_V = 200e-6
SETTLE_EDGE_AT_S = 1e-6
SETTLE_FINAL_S = (5.5e-6, 6e-6)
HOLD_IREF_A = 5e-6
HOLD_RREF = 10e6
HOLD_RAMPS = [(0.6, 0.0, 10e-6), (0.01, 40e-6, 5e-9)]
HOLD_WINDOW_S = (55e-6, 60e-6)
SWING_L = 1e9
SWING_C = 1.0
SWING_FREQ = 1.0
PSRR_FREQS = {"psrr_dc_db": 1.0, "psrr_100k_db": 100e3}
WAKE_FALL_S = 30e-6
WAKE_RISE_S = 40e-6
WAKE_EDGE_S = 1e-9
WAKE_STOP_S = 50e-6
WAKE_BAND_V = 1e-3

# Values inside the test cells
CELL_RREF = 100e3
SETTLE_C = 1e-12
SETTLE_LOOP_GAIN = 1e6
PSRR_SCALE = 2e-3
PSRR_R1 = 10e3
PSRR_R2 = 10e3
PSRR_C1 = 318.31e-12
WAKE_RON = 1.0
WAKE_RX = 100e3


def options():
    with open(os.path.join(ROOT, "signoff", "hiprailbuffer.toml"), "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def run(bench, cell_file, cell, name, required):
    """Run one bench deck around a test cell, with signoff's options, and return its figures."""
    return ngspice_tt.run_bench(os.path.join(BENCHES, bench + ".sp"), os.path.join(CASES, cell_file + ".sp"),
                                cell, os.path.join(WORK, bench, name), required, options=options())


def compare(label, got, want, tolerances):
    """Print each figure against its hand answer and raise on any beyond its tolerance."""
    shown = ", ".join(f"{key} {got[key]:.6g}/{want[key]:.6g}" if key in got else f"{key} missing/{want[key]:.6g}"
                      for key in want)
    print(f"    {label}: {shown}")
    off = [key for key in want if key not in got or abs(got[key] - want[key]) > tolerances[key]]
    if off:
        raise AssertionError(f"{label}: {', '.join(off)} off")


def absent(label, got, names):
    present = [name for name in names if name in got]
    print(f"    {label}: {', '.join(names)} not printed, as required" if not present else
          f"    {label}: {', '.join(present)} printed")
    if present:
        raise AssertionError(f"{label}: {', '.join(present)} printed, but must be missing")


def attempt(problems, action, *arguments):
    """Run one case, printing and keeping its failure so the other cases still run."""
    try:
        action(*arguments)
    except (AssertionError, RuntimeError) as error:
        print(f"    FAIL {error}")
        problems.append(str(error))


def verdict(problems):
    if problems:
        raise AssertionError(f"{len(problems)} case(s) failed")


def fails(label, action):
    expect_failure(label, action, indent="    ")


def bad_input(problems, bench, cell, required):
    """A missing cell file and a cell that ngspice rejects must both raise."""
    garbled = "kat_garbled" if isinstance(cell, str) else {name: "kat_garbled" for name in cell}
    attempt(problems, fails, "missing cell", lambda: run(bench, "kat_none", cell, "missing_cell", required))
    attempt(problems, fails, "garbled cell", lambda: run(bench, "kat_garbled", garbled, "garbled_cell", required))


# settle

def ramp_tail(tau, edge, elapsed):
    """What is left, per volt, of the first-order lag behind a linear ramp, this long after it began."""
    return tau / edge * (math.exp(-(elapsed - edge) / tau) - math.exp(-elapsed / tau))


def last_exit(error, start, stop, band, steps=100000):
    """The last time between start and stop at which |error| falls through band, or None."""
    grid = [start + (stop - start) * count / steps for count in range(steps + 1)]
    found = None
    for early, late in zip(grid, grid[1:]):
        if abs(error(early)) >= band > abs(error(late)):
            found = (early, late)
    if found is None:
        return None
    low, high = found
    for _ in range(60):
        middle = (low + high) / 2
        if abs(error(middle)) >= band:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def settle_expected(tau):
    # The cell integrates gm (INP - OUT) into C with R across it (gm R = 1e6), so the loop has one pole
    # at tau_loop = R C / (1 + gm R). No current flows in the 1 kOhm source resistance, so INP is the
    # 5 ns ramp itself. Past the ramp the error is step k exp(-(t - t0) / tau_loop), with
    # k = tau_loop / edge (exp(edge / tau_loop) - 1), and it leaves the band at t0 + tau_loop ln(step k / band),
    # counted here from the ramp's midpoint.
    gm = SETTLE_C / tau
    resistance = SETTLE_LOOP_GAIN / gm
    tau_loop = resistance * SETTLE_C / (1 + gm * resistance)
    step = SETTLE_STEP_V * SETTLE_LOOP_GAIN / (1 + SETTLE_LOOP_GAIN)
    k = ramp_tail(tau_loop, SETTLE_EDGE_S, 0.0)
    return {"settle_us": 1e6 * (tau_loop * math.log(step * k / SETTLE_BAND_V) - SETTLE_EDGE_S / 2)}


def settle_doublet_expected(tau_fast, tau_slow, tail):
    # OUT = (1 + tail) F - tail S, F and S being INP through tau_fast and tau_slow, so past the ramp
    # the error is step (tail k_slow exp(-t / tau_slow) - (1 + tail) k_fast exp(-t / tau_fast)) from the
    # edge. It crosses zero and leaves the band last on the slow tail. The deck's final value, the mean
    # from 5.5 to 6 us, carries what is left of the tail, so the band is taken about that.
    terms = [(-(1 + tail), tau_fast), (tail, tau_slow)]

    def error(time):
        return sum(SETTLE_STEP_V * weight * ramp_tail(tau, SETTLE_EDGE_S, time) for weight, tau in terms)

    start, stop = (when - SETTLE_EDGE_AT_S for when in SETTLE_FINAL_S)
    final = sum(SETTLE_STEP_V * weight * ramp_tail(tau, SETTLE_EDGE_S, 0.0) * tau
                * (math.exp(-start / tau) - math.exp(-stop / tau)) for weight, tau in terms) / (stop - start)
    leave = last_exit(lambda time: error(time) - final, SETTLE_EDGE_S, start, SETTLE_BAND_V)
    return {"settle_us": 1e6 * (leave - SETTLE_EDGE_S / 2)}


def settle_case(tau):
    got = run("settle", "kat_settle_pole", f"kat_settle_pole tau={tau:g}", f"tau_{tau * 1e9:g}n", ("settle_us",))
    compare(f"tau {tau * 1e9:g} ns", got, settle_expected(tau), {"settle_us": 0.5e-3})


def settle_doublet(tau_fast, tau_slow, tail):
    cell = f"kat_settle_doublet tau_fast={tau_fast:g} tau_slow={tau_slow:g} tail={tail:g}"
    got = run("settle", "kat_settle_doublet", cell, "doublet", ("settle_us",))
    compare(f"doublet {tau_fast * 1e9:g} ns and {tau_slow * 1e9:g} ns", got,
            settle_doublet_expected(tau_fast, tau_slow, tail), {"settle_us": 0.5e-3})


def test_settle():
    # Check two poles a factor of 2 apart, to 0.5 ns, so that timing from either end of the edge fails
    problems = []
    for tau in (100e-9, 200e-9):
        attempt(problems, settle_case, tau)

    # Give the error a zero crossing before a slow tail, so only the last exit is right
    attempt(problems, settle_doublet, 50e-9, 0.5e-6, 5e-3)
    bad_input(problems, "settle", "kat_settle_pole", ("settle_us",))
    verdict(problems)


# psrr

def psrr_expected():
    # OUT = INP + H VDD, H = scale R2 / (R2 + R1 / (1 + s R1 C1)), a lead with its zero at
    # 1 / (2 pi R1 C1) = 50 kHz and its pole at twice that, 1e-3 at DC and 2e-3 at high frequency
    want = {}
    for name, freq in PSRR_FREQS.items():
        s = 2j * math.pi * freq
        gain = PSRR_SCALE * PSRR_R2 / (PSRR_R2 + PSRR_R1 / (1 + s * PSRR_R1 * PSRR_C1))
        want[name] = -20 * math.log10(abs(gain))
    return want


def psrr_case():
    got = run("psrr", "kat_psrr_lead", "kat_psrr_lead", "lead", tuple(PSRR_FREQS))
    compare("lead network", got, psrr_expected(), {name: 0.01 for name in PSRR_FREQS})


def test_psrr():
    problems = []
    attempt(problems, psrr_case)
    bad_input(problems, "psrr", "kat_psrr_lead", tuple(PSRR_FREQS))
    verdict(problems)


# hold

def hold_error(offset, tau):
    # OUT = offset + INP through tau. Past each input ramp (amplitude, start, edge) the lag is
    # amplitude k exp(-(t - start) / tau), and since it only decays the worst |OUT - INP| of the
    # window lies at one of its ends.
    def error(time):
        return offset - sum(amplitude * ramp_tail(tau, edge, time - start) for amplitude, start, edge in HOLD_RAMPS)
    return max(abs(error(time)) for time in HOLD_WINDOW_S)


def hold_expected(follower20, follower100):
    # The sense of the 100 pF follower also carries its IREF pin, where 5 uA plus the 10 MOhm branch
    # from VDD meet the cell's 100 kOhm: v = (5 uA + VDD / 10 MOhm) / (1 / 100 kOhm + 1 / 10 MOhm).
    # The 0.5 Ohm bond drop moves that by under 1 pA.
    v_iref = (HOLD_IREF_A + VDD / HOLD_RREF) / (1 / CELL_RREF + 1 / HOLD_RREF)
    worst = max(hold_error(follower["offset"], follower["tau"]) for follower in (follower20, follower100))
    return {"error_mv": 1e3 * worst, "idd_ua": 1e6 * (follower100["idd"] + v_iref / CELL_RREF)}


HOLD_CASES = [
    # name, then offset, lag and supply current of the 20 pF and of the 100 pF follower
    ("worse_on_20p", {"offset": -3e-3, "tau": 3e-6, "idd": 80e-6}, {"offset": 1.5e-3, "tau": 1e-9, "idd": 150e-6}),
    ("worse_on_100p", {"offset": 1e-3, "tau": 1e-9, "idd": 150e-6}, {"offset": -2.5e-3, "tau": 3e-6, "idd": 80e-6}),
]


def hold_case(name, follower20, follower100):
    cells = {instance: "kat_hold_offset " + " ".join(f"{key}={value:g}" for key, value in follower.items())
             for instance, follower in (("XDUT20", follower20), ("XDUT100", follower100))}
    got = run("hold", "kat_hold_offset", cells, name, ("error_mv", "idd_ua"))
    compare(name.replace("_", " "), got, hold_expected(follower20, follower100), {"error_mv": 1e-3, "idd_ua": 0.01})


def test_hold():
    problems = []
    for case in HOLD_CASES:
        attempt(problems, hold_case, *case)
    bad_input(problems, "hold", {"XDUT20": "kat_hold_offset", "XDUT100": "kat_hold_offset"}, ("error_mv", "idd_ua"))
    attempt(problems, fails, "no cell for XDUT100",
            lambda: run("hold", "kat_hold_offset", {"XDUT20": "kat_hold_offset"}, "one_cell", ("error_mv", "idd_ua")))
    cells = {"XDUT20": "kat_hold_offset", "XDUT100": "kat_hold_offset", "XDUT50": "kat_hold_offset"}
    attempt(problems, fails, "cell for an instance not in the deck",
            lambda: run("hold", "kat_hold_offset", cells, "extra_cell", ("error_mv", "idd_ua")))
    verdict(problems)


# swing

def swing_expected(gain_low, gain_high):
    # At 1 Hz the 1 GH and 1 F feed back beta = 1 / (1 - w^2 L C), about -2.5e-11, so the bench reads
    # A / (1 + A beta). The cell's small-signal gain is gain_low below mid-rail and gain_high above.
    omega = 2 * math.pi * SWING_FREQ
    beta = 1 / (1 - omega ** 2 * SWING_L * SWING_C)
    return {"gain_low_db": 20 * math.log10(abs(gain_low / (1 + gain_low * beta))),
            "gain_high_db": 20 * math.log10(abs(gain_high / (1 + gain_high * beta)))}


def swing_case(gain_low, gain_high):
    got = run("swing", "kat_swing_gain", f"kat_swing_gain gain_low={gain_low:g} gain_high={gain_high:g}",
              f"gains_{gain_low}_{gain_high}", ("gain_low_db", "gain_high_db"))
    compare(f"gains {gain_low:g} low, {gain_high:g} high", got, swing_expected(gain_low, gain_high),
            {"gain_low_db": 0.01, "gain_high_db": 0.01})


def swing_clamped():
    got = run("swing", "kat_swing_gain", "kat_swing_gain gain_low=1000 gain_high=10000 out_min=0.3", "clamped",
              ("gain_high_db",))
    compare("clamped at 0.3 V", got, {"gain_high_db": swing_expected(1000, 10000)["gain_high_db"]},
            {"gain_high_db": 0.01})
    absent("clamped at 0.3 V", got, ("gain_low_db",))


def test_swing():
    problems = []
    for gains in ((1000, 10000), (31623, 3162)):
        attempt(problems, swing_case, *gains)

    # Clamp OUT at 0.3 V, so the low follower is not held and only the high gain may print
    attempt(problems, swing_clamped)
    bad_input(problems, "swing", "kat_swing_gain", ("gain_low_db", "gain_high_db"))
    verdict(problems)


# powerdown

def powerdown_expected(idd_off, iref):
    # PD stays high, so the cell draws idd_off from VDD, and the mirror leg can give more than iref,
    # so the pin rises near VDD and carries exactly iref
    return {"pd_current_ua": 1e6 * (idd_off + iref), "pd_vdd_ua": 1e6 * idd_off, "pd_iref_ua": 1e6 * iref}


def powerdown_case(name, idd_off, iref):
    cell = f"kat_pd_draw idd_on=200u idd_off={idd_off:g} iref={iref:g}"
    got = run("powerdown", "kat_pd_draw", cell, name, ("pd_current_ua",))
    compare(name.replace("_", " "), got, powerdown_expected(idd_off, iref),
            {"pd_current_ua": 1e-3, "pd_vdd_ua": 1e-3, "pd_iref_ua": 1e-3})


def test_powerdown():
    problems = []
    for case in (("iref_2u", 1.5e-6, 2e-6), ("iref_open", 0.8e-6, 0.0)):
        attempt(problems, powerdown_case, *case)
    bad_input(problems, "powerdown", "kat_pd_draw", ("pd_current_ua",))
    verdict(problems)


# wake

def wake_expected(kicks, sleep_kick, sleep_tau):
    # While PD is high each X is held at its kick through the 1 Ohm switch into 100 kOhm. From PD's
    # 50% point OUT = INP + X1 + X2, each decaying at its own tau, so one kick leaves the 1 mV band
    # tau ln(X0 / 1 mV) later. OUT is an ideal source, so the kick against mid-rail is the largest |X|
    # less the share of RMID in the load's divider.
    held = WAKE_RX / (WAKE_RX + WAKE_RON)
    divider = RLOAD / (RLOAD + RMID)
    awake = WAKE_RISE_S - WAKE_FALL_S

    def error(time):
        return sum(kick * held * math.exp(-time / tau) for kick, tau in kicks)

    grid = [awake * count / 100000 for count in range(100001)]
    want = {"wake_kick_mv": 1e3 * divider * max(abs(error(time)) for time in grid)}
    if max(abs(error(time)) for time in grid if time >= awake - 1e-6) <= WAKE_BAND_V:
        leave = last_exit(error, 0.0, awake, WAKE_BAND_V)
        want["wake_us"] = 0.0 if leave is None else 1e6 * leave

    # From PD's rise OUT = INP + Y, a high-pass of the 1 ns edge that peaks at the edge's end at
    # sleep_kick r, r = sleep_tau / edge (1 - exp(-edge / sleep_tau)), less what is left of the fall
    ramp = sleep_tau / WAKE_EDGE_S * (1 - math.exp(-WAKE_EDGE_S / sleep_tau))
    peak = sleep_kick * ramp * (1 - math.exp(-(WAKE_RISE_S - WAKE_FALL_S) / sleep_tau))
    want["sleep_kick_mv"] = 1e3 * peak * divider

    # Over the run's last microsecond Y has decayed from the end of the edge, and INP carries no current,
    # so the end error is Y itself without the divider
    start = WAKE_STOP_S - 1e-6 - (WAKE_RISE_S + WAKE_EDGE_S / 2)
    want["end_error_mv"] = 1e3 * peak * math.exp(-start / sleep_tau)
    return want


WAKE_CASES = [
    # name, the wake kicks as (kick, tau), sleep kick, sleep tau
    ("settles", [(50e-3, 0.5e-6)], 20e-3, 1e-6),
    ("slow", [(30e-3, 1e-6)], 40e-3, 0.3e-6),
    ("crosses_back", [(50e-3, 0.2e-6), (-10e-3, 1e-6)], 20e-3, 1e-6),
    ("inside_band", [(0.5e-3, 0.5e-6)], 20e-3, 1e-6),
    ("never_settles", [(50e-3, 5e-6)], 20e-3, 1e-6),
    ("slow_sleep", [(50e-3, 0.5e-6)], 20e-3, 5e-6),
]


def wake_case(name, kicks, sleep_kick, sleep_tau):
    names = [("kick", "tau"), ("kick2", "tau2")]
    cell = "kat_wake_kick " + " ".join(f"{kick_name}={kick:g} {tau_name}={tau:g}"
                                       for (kick_name, tau_name), (kick, tau) in zip(names, kicks))
    cell += f" sleep_kick={sleep_kick:g} sleep_tau={sleep_tau:g}"
    got = run("wake", "kat_wake_kick", cell, name, ("wake_kick_mv", "sleep_kick_mv"))
    want = wake_expected(kicks, sleep_kick, sleep_tau)
    label = name.replace("_", " ")
    compare(label, got, want, {"wake_us": 1e-3, "wake_kick_mv": 0.03, "sleep_kick_mv": 0.03, "end_error_mv": 0.01})
    if "wake_us" not in want:
        absent(label, got, ("wake_us",))


def test_wake():
    problems = []
    for case in WAKE_CASES:
        attempt(problems, wake_case, *case)
    bad_input(problems, "wake", "kat_wake_kick", ("wake_kick_mv", "sleep_kick_mv"))
    verdict(problems)


TESTS = [test_settle, test_psrr, test_hold, test_swing, test_powerdown, test_wake]


def main():
    failed = 0
    print("settle, psrr, hold, swing, powerdown and wake benches against known answers (measured/expected)")
    for test in TESTS:
        print(f"  {test.__name__[5:]}")
        try:
            test()
            print(f"  {test.__name__}: pass")
        except (AssertionError, RuntimeError) as error:
            print(f"  FAIL {test.__name__}: {error}")
            failed += 1
    print("benches: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
