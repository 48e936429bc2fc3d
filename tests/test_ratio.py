#!/usr/bin/env python3
"""Tests of the ratio record's measurements"""

import glob
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "records"))
import ratio  # noqa: E402

SETUP = ratio.records.Variant(ratio.records.DEFAULT_CONFIG)

WORK = os.path.join(ROOT, "build", "tests", "ratio")
CASES = os.path.join(ROOT, "tests", "cases")


def device(name, diode=False):
    return {"name": name, "instance": "n.xdut." + name.lower() + ".nsg13", "diode": diode}


DEVICES = [device(ratio.M21), device(ratio.M22, diode=True)] + [device(name) for name in ratio.M23] \
    + [device(ratio.M24)]


def gm_values(gm21, gm22, gm23, gm24):
    """Probes as the log gives them, gm in S."""
    values = {}
    for name, value in [(ratio.M21, gm21), (ratio.M22, gm22), (ratio.M23[0], gm23),
                        (ratio.M23[1], gm23), (ratio.M24, gm24)]:
        values[f"@n.xdut.{name.lower()}.nsg13[gm]"] = value
    return values


def close(got, want, label):
    if abs(got - want) > 1e-9 * max(1.0, abs(want)):
        raise AssertionError(f"{label}: {got} against {want}")


def fails(action, kinds, label):
    try:
        action()
    except kinds as error:
        print(f"  {label}: failed as it must ({error})")
        return
    raise AssertionError(f"{label}: passed, but must fail")


def test_second_stage_gm():
    # Mirror 2:1 from the two M23 copies, so gm2 = 0.4 mS against gmf = 0.1 mS
    got = ratio.second_stage_gm(DEVICES, gm_values(0.2e-3, 0.1e-3, 0.1e-3, 0.1e-3))
    close(got["mirror"], 2.0, "mirror")
    close(got["gm2_ms"], 0.4, "gm2")
    close(got["gmf_ms"], 0.1, "gmf")
    close(got["ratio"], 4.0, "ratio")

    # Swap gm21 and gm24, which must move the ratio the other way
    got = ratio.second_stage_gm(DEVICES, gm_values(0.1e-3, 0.1e-3, 0.1e-3, 0.2e-3))
    close(got["ratio"], 1.0, "swapped ratio")

    # A weaker mirror diode raises the mirror ratio
    got = ratio.second_stage_gm(DEVICES, gm_values(0.1e-3, 0.05e-3, 0.1e-3, 0.1e-3))
    close(got["mirror"], 4.0, "mirror with a weak diode")
    print("  second-stage gm: known answers met")

    values = gm_values(0.2e-3, 0.1e-3, 0.1e-3, 0.1e-3)
    del values[f"@n.xdut.{ratio.M24.lower()}.nsg13[gm]"]
    fails(lambda: ratio.second_stage_gm(DEVICES, values), KeyError, "missing gm of M24")
    fails(lambda: ratio.second_stage_gm(DEVICES[:-1], gm_values(0.2e-3, 0.1e-3, 0.1e-3, 0.1e-3)),
          KeyError, "missing device M24")
    fails(lambda: ratio.second_stage_gm(DEVICES, gm_values(0.2e-3, 0.0, 0.1e-3, 0.1e-3)),
          ValueError, "zero gm of M22")


def test_smallest_margin():
    points = {ratio.M21: {"margin_mv": 40.0}, ratio.M22: {"margin_mv": -300.0},
              ratio.M23[0]: {"margin_mv": 12.5}, ratio.M24: {"margin_mv": 30.0}}
    name, value = ratio.smallest_margin(DEVICES, points)
    if (name, value) != (ratio.M23[0], 12.5):
        raise AssertionError(f"smallest margin {name} {value}, diodes must be left out")
    points[ratio.M24]["margin_mv"] = -1.0
    name, value = ratio.smallest_margin(list(reversed(DEVICES)), points)
    if (name, value) != (ratio.M24, -1.0):
        raise AssertionError(f"smallest margin in reverse order {name} {value}")
    fails(lambda: ratio.smallest_margin(DEVICES, {}), ValueError, "no operating point")
    print("  smallest margin: picked in both orders, diodes left out")


def test_exempt_devices():
    exempt = next(iter(ratio.saturation.NOT_SATURATED))
    devices = DEVICES + [device(exempt)]
    points = {ratio.M21: {"margin_mv": 40.0}, ratio.M23[0]: {"margin_mv": 12.5}, exempt: {"margin_mv": -80.0}}
    name, value = ratio.smallest_margin(devices, points)
    if (name, value) != (ratio.M23[0], 12.5):
        raise AssertionError(f"smallest margin {name} {value}, {exempt} must be left out")
    print(f"  exempt devices: {exempt} below VDSAT is left out")


def test_run_config():
    calls = []

    # Stand in for signoff and keep the arguments of each run
    def fake_run_bench(bench, corner, out, config, **options):
        calls.append(dict(options, config=config))
        return {"code": 0, "output": "", "folder": None, "figures": {"pm_deg": 60.0}, "failed": None}

    real_run_bench = ratio.records.run_bench
    ratio.records.run_bench = fake_run_bench
    try:
        ratio.run_sim(SETUP, ("built", WORK, "openloop", "tt_1p20V_27C", "20p"))
    finally:
        ratio.records.run_bench = real_run_bench
    if calls[0].get("config") != SETUP.config or calls[0].get("at") != "cload=20p":
        raise AssertionError(f"openloop ran with {calls[0]}")
    text = ratio.page([], 0.0, SETUP)
    if f"signoff sim {SETUP.config} BENCH" not in text:
        raise AssertionError(f"the page does not name {SETUP.config}")
    print(f"  runs: openloop and settle through {SETUP.config}, as the page says")


def margin_cases(phase_margins):
    """Openloop and settle runs of both circuits, every margin met but the variant's phase margins given."""
    cases = []
    for variant, _ in ratio.VARIANTS:
        for number, corner in enumerate(SETUP.corners):
            margin = phase_margins[number] if variant == "literal" else 60.0
            for load in ratio.LOADS:
                cases.append({"variant": variant, "bench": "openloop", "corner": corner, "load": load, "failed": None,
                              "note": None, "figures": {"pm_deg": margin, "gain_margin_db": 10.0}})
            cases.append({"variant": variant, "bench": "settle", "corner": corner, "load": None, "failed": None,
                          "note": None, "figures": {"settle_us": 1.0}})
    return cases


def test_margin_page():
    text = ratio.page(margin_cases([60.0, 52.0, 40.0, 60.0, 60.0]), 0.0, SETUP)
    if "The built circuit holds these margins at every corner" not in text:
        raise AssertionError("the page does not say that the built circuit holds its margins")
    for line in ("- Literal ratio: phase margin with 100 pF, at least 55 deg, missed at 2 of 5 corners, by 15 at ss_1p14V_85C",
                 "- Literal ratio: phase margin with 20 pF, at least 50 deg, missed at 1 of 5 corners, by 10 at ss_1p14V_85C"):
        if line not in text:
            raise AssertionError(f"the page lacks '{line}'")
    text = ratio.page([], 0.0, SETUP)
    if "holds these margins" in text or "could not be read" not in text:
        raise AssertionError("the page claims margins that were not read")
    print("  margin page: shortfalls counted and measured, no claim without runs")


def test_margin_state():
    cases = [(55.1, 55.0, "min", "met"), (54.9, 55.0, "min", "missed"), (55.0, 55.0, "min", "met"),
             (1.4, 1.5, "max", "met"), (1.6, 1.5, "max", "missed"), (None, 1.5, "max", "missing")]
    for value, bound, sense, want in cases:
        got = ratio.margin_state(value, bound, sense)
        if got != want:
            raise AssertionError(f"{value} against {sense} {bound}: {got}, not {want}")
    print("  margin states: met, missed and missing on both senses")


def test_patch():
    root = ratio.make_copy("literal", ratio.PATCH, base=WORK)
    text = "".join(open(path).read() for path in sorted(glob.glob(os.path.join(root, "circuit", "*.sp"))))
    about, added = ratio.patch_summary()
    for line in added:
        if line not in text:
            raise AssertionError(f"the copy lacks '{line}'")
    names = {line.split()[0] for line in added}
    if not {"XM21", "XM24"} <= names or not about.startswith("Variant"):
        raise AssertionError(f"patch summary: devices {sorted(names)}, '{about[:30]}'")
    devices = ratio.write_op_deck(root, SETUP)
    deck = open(os.path.join(root, SETUP.bench_deck("saturation"))).read()
    transient = deck.index("\ntran ")
    for name in [ratio.M21, ratio.M22, ratio.M24] + ratio.M23:
        instance = next(entry["instance"] for entry in devices if entry["name"] == name)
        if f"print @{instance}[gm]" not in deck:
            raise AssertionError(f"the deck does not print gm of {name}")
        if deck.index(f"print @{instance}[gm]") > transient:
            raise AssertionError(f"the deck prints gm of {name} after the transient, not at the operating point")
    print(f"  patch: applies to a copy and writes {len(added)} device lines")

    # Apply a patch whose removed line the circuit lacks
    fails(lambda: ratio.make_copy("literal_twice", os.path.relpath(garbled_patch(), ratio.records.ROOT), base=WORK),
          RuntimeError, "patch that does not match")


def garbled_patch():
    """The variant's patch with one removed line that the circuit does not have."""
    os.makedirs(WORK, exist_ok=True)
    path = os.path.join(WORK, "garbled.patch")
    lines = open(os.path.join(ROOT, ratio.PATCH)).read().splitlines(keepends=True)

    # Widen the first removed device line, which the circuit then lacks
    index = next(number for number, line in enumerate(lines) if line.startswith("-X"))
    if " w=" not in lines[index]:
        raise AssertionError(f"no width on the removed line '{lines[index].strip()}'")
    lines[index] = lines[index].replace(" w=", " w=1", 1)
    with open(path, "w") as handle:
        handle.write("".join(lines))
    return path


def main():
    failed = 0
    print("ratio record measurements")
    for test in (test_second_stage_gm, test_smallest_margin, test_exempt_devices, test_run_config,
                 test_margin_state, test_margin_page, test_patch):
        try:
            test()
        except (AssertionError, RuntimeError, KeyError, ValueError) as error:
            print(f"  FAIL {test.__name__}: {error}")
            failed += 1
    print("ratio: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
