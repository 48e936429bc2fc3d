"""ngspice runs at the typical corner, outside signoff"""

import os
import shutil
import subprocess

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")

TYPICAL = {"vdd": 1.2, "temp": 27}


def header(title, corner=TYPICAL, hv=False):
    """The models and settings of a typical corner, with the sg13_hv models only when asked for."""
    models = os.path.join(KIT, "models")
    lines = [f"* {title}, tt, {corner['vdd']:g} V, {corner['temp']:g} C",
             f".lib {models}/cornerMOSlv.lib mos_tt"]
    if hv:
        lines.append(f".lib {models}/cornerMOShv.lib mos_tt")
    lines += [f".lib {models}/cornerRES.lib res_typ",
              f".lib {models}/cornerCAP.lib cap_typ",
              f".temp {corner['temp']:g}",
              f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines) + "\n"


def run(folder, text, timeout):
    """Write text as run.sp in folder, run ngspice there, keep run.log; return the code and log."""
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(KIT, ".spiceinit"), folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    return result.returncode, log


def dut_line(words, cell):
    """An XDUT instance line with its hiprailbuffer word replaced by the test cell."""
    if isinstance(cell, str):
        replacement = cell
    else:
        cells = {name.upper(): text for name, text in cell.items()}
        replacement = cells.get(words[0].upper())
        if replacement is None:
            raise RuntimeError(f"no cell given for {words[0]}")
    if [word.lower() for word in words].count("hiprailbuffer") != 1:
        raise RuntimeError(f"{words[0]} does not instantiate hiprailbuffer once")
    return " ".join(replacement if word.lower() == "hiprailbuffer" else word for word in words)


def run_bench(deck, cell_file, cell, folder, required, params=None, options=None, timeout=300):
    """Run a bench deck at typical around a test cell in place of hiprailbuffer, and return its figures.

    cell goes in place of hiprailbuffer on every instance line whose name starts XDUT. It is either one
    text for all of them or a dict from instance name to text, and the text may carry instance
    parameters after the subcircuit name. params replaces the deck's own .param lines by name. A missing
    file, an instance with no cell, a failed run, an unreadable log or a missing figure raises RuntimeError.
    """
    import records

    if not os.path.isfile(deck):
        raise RuntimeError(f"no deck {deck}")
    if not os.path.isfile(cell_file):
        raise RuntimeError(f"no cell {cell_file}")
    params = params or {}
    lines = []
    placed = []
    for line in open(deck).read().splitlines()[1:]:
        if line.startswith(".include circuit/"):
            continue
        words = line.split()
        if len(words) == 2 and words[0] == ".param" and words[1].split("=")[0] in params:
            name = words[1].split("=")[0]
            line = f".param {name}={params[name]}"
        if words and words[0].upper().startswith("XDUT"):
            line = dut_line(words, cell)
            placed.append(words[0].upper())
        lines.append(line)
    if not placed:
        raise RuntimeError(f"{deck} has no XDUT instance")
    if not isinstance(cell, str):
        unused = sorted(set(name.upper() for name in cell) - set(placed))
        if unused:
            raise RuntimeError(f"{deck} has no instance {', '.join(unused)}")

    # Load the sg13_hv models only where the deck or the cell uses them
    body = "\n".join(lines) + open(cell_file).read()
    text = header(f"{os.path.basename(deck)} known-answer run", hv="sg13_hv_" in body.lower())
    if options:
        text += f".option {options}\n"
    text += f".include {os.path.abspath(cell_file)}\n" + "\n".join(lines) + "\n"
    code, _ = run(folder, text, timeout)
    if code != 0:
        raise RuntimeError(f"ngspice exited {code}")
    try:
        found = records.figures(records.read_log(os.path.join(folder, "run.log")))
    except records.LogError as error:
        raise RuntimeError(str(error)) from None
    missing = [key for key in required if key not in found]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not printed")
    return found
