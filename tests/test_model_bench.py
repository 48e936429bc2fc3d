#!/usr/bin/env python3
"""Model bench tests"""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import model_bench  # noqa: E402
import run  # noqa: E402
from checks import Checklist  # noqa: E402

BENCH = os.path.join(ROOT, "benches", "model_bench.py")
CASES = os.path.join(ROOT, "tests", "cases")

CHECKS = Checklist("test_model_bench", (fit.FitError,))
check, fails, failures = CHECKS.check, CHECKS.fails, CHECKS.failures


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def bench_exit(environ):
    """Run the bench as signoff would, with only the given variables; return the code and stdout."""
    keep = {key: value for key, value in os.environ.items() if key in ("PATH", "HOME", "LANG")}
    result = subprocess.run([sys.executable, BENCH], env=dict(keep, **environ), cwd=ROOT, capture_output=True,
                            text=True, timeout=600)
    return result.returncode, result.stdout, result.stderr


with tempfile.TemporaryDirectory() as folder:
    header = write(folder, "given_header.spice", "* header\n")
    netlist = write(folder, "given_cells.spice", "* cells\n")
    good = {"PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), "SIGNOFF_DIR": folder,
            "SIGNOFF_CORNER": "tt_1p20V_27C", "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": header,
            "SIGNOFF_NETLIST": netlist}

    # Environment that signoff hands the bench
    config = model_bench.settings(good)
    check("the environment reads back", config["folder"] == folder and config["vdd"] == 1.2
          and config["header"] == header and config["netlist"] == netlist)
    for name in model_bench.ENVIRONMENT:
        fails(f"missing ${name} fails", lambda: model_bench.settings({k: v for k, v in good.items() if k != name}))
        fails(f"empty ${name} fails", lambda: model_bench.settings(dict(good, **{name: ""})))
    for text in ("1.2V", "nan", "0", "12"):
        fails(f"$SIGNOFF_VDD of '{text}' fails", lambda: model_bench.settings(dict(good, SIGNOFF_VDD=text)))

    # Supply of the hv variant
    hv = dict(good, SIGNOFF_CORNER="ss_3p00V_m20C", SIGNOFF_VDD="3.0")
    config = model_bench.settings(hv)
    check("the hv supply reads back", config["vdd"] == 3.0 and config["corner"] == "ss_3p00V_m20C",
          f"{config['vdd']} V at {config['corner']}")
    for text in ("3.3 V", "33", "-3.3"):
        fails(f"$SIGNOFF_VDD of '{text}' fails", lambda: model_bench.settings(dict(hv, SIGNOFF_VDD=text)))
    fails("a missing header file fails",
          lambda: model_bench.settings(dict(good, SIGNOFF_HEADER=os.path.join(folder, "none.spice"))))
    fails("a missing netlist file fails",
          lambda: model_bench.settings(dict(good, SIGNOFF_NETLIST=os.path.join(folder, "none.spice"))))
    fails("a missing run folder fails",
          lambda: model_bench.settings(dict(good, SIGNOFF_DIR=os.path.join(folder, "none"))))

    # Hold both runs to the same step, in either order
    step = (0.4, 0.6, 1.0025e-6)
    model_bench.same_step(step, step)
    check("equal steps pass", True)
    for label, other in (("start", (0.402, 0.6, 1.0025e-6)), ("end", (0.4, 0.598, 1.0025e-6)),
                         ("time", (0.4, 0.6, 1.0045e-6)), ("direction", (0.6, 0.4, 1.0025e-6))):
        fails(f"steps of another {label} fail", lambda: model_bench.same_step(step, other))
        fails(f"steps of another {label} fail, swapped", lambda: model_bench.same_step(other, step))
    hv_step = (1.45, 1.65, 1.0025e-6)
    model_bench.same_step(hv_step, hv_step)
    check("equal steps onto the 3.3 V mid-rail pass", True)
    fails("a step onto the 1.2 V mid-rail against the 3.3 V one fails", lambda: model_bench.same_step(hv_step, step))
    model_bench.same_wake(10.0005e-6, 10.0005e-6)
    fails("PD falling 2 ns apart fails", lambda: model_bench.same_wake(10.0005e-6, 10.0025e-6))
    fails("PD falling 2 ns apart fails, swapped", lambda: model_bench.same_wake(10.0025e-6, 10.0005e-6))
    check("error of 0.55 against 0.5 is 10%", abs(model_bench.error_pct(0.55, 0.5, "settling") - 10) < 1e-9)
    check("error of 0.45 against 0.5 is 10%", abs(model_bench.error_pct(0.45, 0.5, "settling") - 10) < 1e-9)
    fails("an error against a transistor figure of 0 fails", lambda: model_bench.error_pct(0.5, 0.0, "wake"))

    # The parameter file that the bench writes holds exactly the keys that the model reads
    with open(os.path.join(ROOT, "model", "hiprailbuffer.sv")) as handle:
        listed = re.search(r"names = '\{(.*?)\};", handle.read(), re.S)
    model_keys = re.findall(r'"(\w+)"', listed.group(1)) if listed else []
    check("the fit writes every key that the model reads",
          sorted(model_keys) == sorted(fit.KEYS) and "q2" in model_keys,
          f"{len(model_keys)} keys in the model, {len(fit.KEYS)} written")
    typical = {}
    with open(os.path.join(ROOT, "model", "typical.params")) as handle:
        for line in handle:
            if "=" in line and not line.startswith("#"):
                key, value = line.split("=")
                typical[key.strip()] = float(value)
    written = os.path.join(folder, "written.params")
    fit.write_parameters(written, typical, "hiprailbuffer model, written by the test")
    wave = run.simulate(written, os.path.join(folder, "written"), vdd=3.3)
    settle = run.settle_time(wave.time, wave.inp, wave.out, 0.2e-3)
    check("the model runs at 3.3 V on a file that the fit wrote", 0.05e-6 < settle < 5e-6, f"{settle * 1e6:.4f} us")
    fails("a fitted set without q2 fails", lambda: fit.write_parameters(
        written, {key: value for key, value in typical.items() if key != "q2"}, "no q2"), (KeyError,))

    # Decks that fail or write no usable data
    fails("a deck writing no data fails", lambda: model_bench.simulate("model_no_data", folder, CASES))
    fails("a deck that ngspice stops fails", lambda: model_bench.simulate("model_error", folder, CASES))
    data = model_bench.simulate("model_one_signal", folder, CASES)
    fails("a deck writing one signal for two fails", lambda: fit.two_signals(data))
    fails("a missing deck fails", lambda: model_bench.simulate("model_none", folder, CASES), (OSError,))

    # The whole bench exits non-zero without printing a figure
    cases = [("without $SIGNOFF_DIR", {k: v for k, v in good.items() if k != "SIGNOFF_DIR"}),
             ("without $SIGNOFF_VDD", {k: v for k, v in good.items() if k != "SIGNOFF_VDD"}),
             ("with a missing header", dict(good, SIGNOFF_HEADER=os.path.join(folder, "none.spice"))),
             ("with a missing netlist", dict(good, SIGNOFF_NETLIST=os.path.join(folder, "none.spice"))),
             ("with cells that hold no buffer", good)]
    for label, environ in cases:
        code, stdout, stderr = bench_exit(environ)
        check(f"the bench {label} exits non-zero", code != 0 and "=" not in stdout,
              f"exit {code}, {stderr.strip().splitlines()[-1] if stderr.strip() else 'no message'}")

if failures:
    print(f"test_model_bench: {len(failures)} failed: {', '.join(failures)}")
    sys.exit(1)
print("test_model_bench: all passed")
