#!/usr/bin/env python3
"""Known-answer test of the bias_step bench"""

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "records"))
import ngspice_tt  # noqa: E402
from checks import expect_failure  # noqa: E402

DECK = os.path.join(ROOT, "benches", "bias_step.sp")
CASES = os.path.join(ROOT, "tests", "cases")
WORK = os.path.join(ROOT, "build", "tests", "bias_step")

# Bench stimulus and the test cells' values
STEP_A = 0.5e-6
EDGE_S = 1e-9
RREF_BENCH = 10e6
RREF_CELL = 100e3
RLC = {"r": 159.15, "l": 253.3e-9, "c": 10e-12}
RC = {"r": 1e3, "c": 10e-12}

# Bench limits
OVERSHOOT_TOL_PCT = 0.3
STEP_TOL = 0.01


def run_bias_step(deck, cell_file, cell, csrc, name):
    """Run the bench deck around a test cell and return its printed figures."""
    return ngspice_tt.run_bench(deck, cell_file, cell, os.path.join(WORK, name), ("bn_step_mv", "overshoot_pct"),
                                params={"csrc": csrc})


def expected(shape, sign, csrc):
    """Step of BN in mV and its overshoot in percent, integrated by RK4 from the cell's own equations."""
    parallel = 1 / (1 / RREF_CELL + 1 / RREF_BENCH)

    def drive(time, state):
        current = STEP_A * min(max(time / EDGE_S, 0.0), 1.0)
        if csrc:
            return state[0], (current - state[0] / parallel) / csrc
        return current * parallel, 0.0

    def derivative(time, state):
        node, node_rate = drive(time, state)
        source = sign * node
        if shape == "second_order":
            current, voltage = state[1], state[2]
            return [node_rate, (source - RLC["r"] * current - voltage) / RLC["l"], current / RLC["c"]]
        return [node_rate, (source - state[1]) / (RC["r"] * RC["c"])]

    # Integrate 200 ns at 2 ps, 20 times the slowest cell's time constant
    step = 2e-12
    state = [0.0, 0.0, 0.0] if shape == "second_order" else [0.0, 0.0]
    peak = 0.0
    for count in range(100000):
        time = count * step
        k1 = derivative(time, state)
        k2 = derivative(time + step / 2, [x + step / 2 * k for x, k in zip(state, k1)])
        k3 = derivative(time + step / 2, [x + step / 2 * k for x, k in zip(state, k2)])
        k4 = derivative(time + step, [x + step * k for x, k in zip(state, k3)])
        state = [x + step / 6 * (a + 2 * b + 2 * c + d) for x, a, b, c, d in zip(state, k1, k2, k3, k4)]
        peak = max(peak, sign * state[-1])
    final = sign * STEP_A * parallel
    return 1000 * final, 100 * (sign * peak - final) / final


CASES_RUN = [
    # name, cell, shape, sign of BN's step, csrc
    ("second_order", "kat_bias_second_order", "second_order", 1, 0.0),
    ("inverted", "kat_bias_inverted", "second_order", -1, 0.0),
    ("first_order", "kat_bias_first_order", "first_order", 1, 0.0),
    ("second_order_csrc", "kat_bias_second_order", "second_order", 1, 20e-15),
]


def check_case(name, cell, shape, sign, csrc):
    want_step, want_overshoot = expected(shape, sign, csrc)
    got = run_bias_step(DECK, os.path.join(CASES, cell + ".sp"), cell, f"{csrc * 1e15:g}f", name)
    problems = []
    if abs(got["bn_step_mv"] / want_step - 1) > STEP_TOL:
        problems.append("bn_step_mv")
    if abs(got["overshoot_pct"] - want_overshoot) > OVERSHOOT_TOL_PCT:
        problems.append("overshoot_pct")
    print(f"  {name}: bn_step_mv {got['bn_step_mv']:.4g}/{want_step:.4g}, "
          f"overshoot_pct {got['overshoot_pct']:.4g}/{want_overshoot:.4g}")
    if problems:
        raise AssertionError(f"{name}: {', '.join(problems)} off")


def short_deck():
    """The deck with its transient ending before the final window."""
    folder = os.path.join(WORK, "short")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "bias_step_short.sp")
    text = open(DECK).read()
    if "tran 0.1n 2u 0 0.1n" not in text:
        raise AssertionError("the deck's tran line has changed; update the short-deck test")
    with open(path, "w") as handle:
        handle.write(text.replace("tran 0.1n 2u 0 0.1n", "tran 0.1n 1u 0 0.1n"))
    return path


def main():
    failed = 0

    # Check the test's own integration on the textbook case first
    zeta = RLC["r"] / 2 * math.sqrt(RLC["c"] / RLC["l"])
    textbook = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    print(f"bias_step test cell: damping {zeta:.4f}, step-input overshoot {textbook:.2f}%")
    if abs(zeta - 0.5) > 0.001 or abs(textbook - 16.3) > 0.05:
        print("  FAIL the second-order cell's values do not give a damping of 0.5")
        failed += 1

    print("bias_step bench against known responses")
    for case in CASES_RUN:
        try:
            check_case(*case)
        except (AssertionError, RuntimeError) as error:
            print(f"  FAIL {error}")
            failed += 1

    print("bias_step bench on bad input")
    cell = os.path.join(CASES, "kat_bias_second_order.sp")
    checks = [
        ("missing deck", lambda: run_bias_step(os.path.join(WORK, "none.sp"), cell,
                                               "kat_bias_second_order", "0", "missing")),
        ("missing cell", lambda: run_bias_step(DECK, os.path.join(CASES, "none.sp"),
                                               "kat_bias_second_order", "0", "nocell")),
        ("missing node BN", lambda: run_bias_step(DECK, os.path.join(CASES, "kat_bias_no_bn.sp"),
                                                  "kat_bias_no_bn", "0", "no_bn")),
        ("BN does not move", lambda: run_bias_step(DECK, os.path.join(CASES, "kat_bias_flat.sp"),
                                                   "kat_bias_flat", "0", "flat")),
        ("short transient", lambda: run_bias_step(short_deck(), cell,
                                                  "kat_bias_second_order", "0", "short")),
    ]
    for label, action in checks:
        try:
            expect_failure(label, action)
        except AssertionError as error:
            print(f"  FAIL {error}")
            failed += 1

    print("bias_step: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
